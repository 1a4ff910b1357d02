Layout of the core
==================

yq_core is drawn by layout/yq_core.py, a klayout.db script on the sky130A layers, and ``make
layout`` writes build/gds/yq_core.gds. The script reads the devices, their sizes and their nets
from cells/yq_core.spice and cells/yq_core_cell.spice. Its own tables set only the placement: the
order of the transistor fingers in the two rows, the MIM row and the tracks that are kept apart.
A device added to the schematic must be added to a row, or the script stops, and a port added to
the subcircuit gets its label on its track.

Floorplan
---------

From the bottom up, the block holds:

- the MIM row, nine slots of 18 um, with line A (m4) below it and line B (m4) above it;
- the VSS tap strip with its m1 rail;
- the NMOS row, every finger with its source and drain columns brought to the top and its gate
  contact above the diffusion;
- the channel, 36 rows of m3 tracks at 0.7 um pitch;
- the PMOS row, upside down, with its gate contacts toward the channel;
- the VDD tap strip and rail inside the n-well.

NMOS terminals rise to their tracks on m2 and PMOS terminals fall to theirs on m4, so no drop
crosses another. A net whose span does not overlap another's shares its track row, NMOS-side
nets below and PMOS-side nets above. Terminals on a row's own rail go straight to the rail on
m1, and both rails reach their tracks past the right end of the rows. The block is 382 x 81 um,
32252 um2 as LVS gives it.

Source and drain contacts sit 0.46 um from the gate, wider than the rules need, so that the m3
and m4 landing pads of neighbouring terminals keep a 0.7 um pitch. Each device of a matched
group is split into two fingers of W/2; the others are single fingers, except the two 15 x 15 um
decoupling devices on VCP and VCN, which are split so that every diffusion stays within 15 um of
its tap.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - VSS
     - m1
     - bottom rail, under the NMOS row
   * - VDD
     - m1
     - top rail, over the PMOS row
   * - IB, VK, VKR, HOLD, XA, XB
     - m3
     - left end of the net's track

Matching
--------

- MIM units. The row is D A B B K A A B D, where A and B are the three 15.8 um units of cells a
  and b, K the kick pair and D a dummy with both plates on VSS. A sits at 1, 5 and 6 and B at 2,
  3 and 7, so both cells have their centroid on the kick pair. Every top plate is strapped by an
  m4 comb, the units of cell a reach line A and those of cell b line B, and all bottom plates are
  one m3 plate on VSS, strapped up to the VSS rail at every unit.
- Kick pair. XCK (HOLD over VCA) and XCKD (VSS over VCB) are 1 x 1 um units on m3 islands of
  their own in the centre slot, turned 180 degrees from each other.
- Transistor groups. A group is drawn as written and then mirrored (ABCD DCBA), with a dummy at
  each end, so every device of it has its centroid at the group's centre. Each mirror device
  sits beside its cascode. The groups are the input pairs of both cells and their replicas
  (XQR1, XQY), the output pairs, forcing devices and their replicas (XQO2, XQO1a, XQO1b, XQF2),
  the steering pairs (XSR, XSK and the replicas' pairs), the steering tails (XST), the tau
  sources with their replicas (XMPT, XRMT), the gain sources (XPK, XRPK), the cross mirrors on
  COMBA and COMBB (XPX of both cells, XA1 to XA3, XB1, XB3), the NT mirror, and the I_B sinks
  (XNB, XNP, XS2a, XS2b, XNCP).
- Dummies have every terminal on their rail. LVS drops them, so the schematic carries none.
- State nodes. VCA and VCB take the lowest tracks, each between two m3 shields on VSS over its
  whole length, and rise from lines A and B at the left end of the rows. Both see the same
  neighbours and only 5 fF of each other. QN, which only a small sink holds, has a track of its
  own, because a shared row put 13 fF between QN and DK of one cell and none on the other's.

Balance of the halves
---------------------

The cells bench compares the loop's two halves (a cell with the path into it) at the loop
frequency. With the first placements the extracted core gave 0.70 degrees and 0.54% between the
halves at tt, against 0.01 degrees and -0.17% on the schematic, and a placement that shortened
the signal nets further gave 1.04 degrees and 5.3%. The causes were unequal loads on the nodes
of the two halves and couplings that one cell had and the other did not. The shields and QN's
own track took the lag difference to 0.05 degrees but left 0.83% of gain.

We then measured the halves' sensitivity to 10 fF added on each node of the extracted netlist of
commit eaf8bee (cells bench, tt, 2.8 uA):

.. list-table::
   :header-rows: 1

   * - Node
     - half_lag_diff per 10 fF
     - half_gain_diff per 10 fF
   * - VCA, VCB
     - -0.27, +0.27 degrees
     - +0.05, -0.05%
   * - COMBA, COMBB
     - -0.41, +0.40 degrees
     - -0.08, +0.09%
   * - DRA, DRB
     - -0.45, +0.45 degrees
     - +0.83, -0.82%
   * - NT
     - -0.35 degrees
     - -0.03%

About 11 fF on COMBA and 9 fF on DRB cancel both differences, so their tracks run on past their
last drop, by 55 um and 45 um (BALLAST in the script). The result, as extracted, is within the
project's rows at every corner:

.. list-table:: Halves, cells bench, extracted core
   :header-rows: 1

   * - Corner
     - half_gain_diff
     - half_lag_diff
     - f_loop at 2.8 uA
     - f_loop, schematic
   * - tt
     - 0.23%
     - 0.09 degrees
     - 4.40 MHz
     - 5.24 MHz
   * - ss_cold
     - 0.13%
     - 0.13 degrees
     - 4.15 MHz
     - 4.82 MHz
   * - ss_hot
     - 0.23%
     - 0.11 degrees
     - 3.59 MHz
     - 4.19 MHz
   * - ff_hot
     - 0.38%
     - 0.08 degrees
     - 4.50 MHz
     - 5.48 MHz

These are ``signoff sim signoff/yamquad.toml cells --corner CORNER --samples 0 -j 1``, nominal
devices, with the drawn core of commit f06b440 and, for the last
column, ``--schematic``. The ballast is fitted to this bench. Mismatch was not run on the drawn
core.

Checks
------

``signoff run signoff/yq_core.toml -j 2`` on commit 41f9cc3 (extracted core, all four corners of
the limits file):

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck or in Magic's full rules
   * - lvs
     - 151 devices and 8 ports match, after dummies are dropped and fingers merged
   * - pex
     - 2838 fF of wiring capacitance over all nets, capacitance only
   * - spec, core_f_top
     - met, 5.49 MHz at ss_hot, the lowest of the four corners
   * - faults
     - swapped_risers caught by lvs

The wiring on each state node is far above the 50 fF that the schematic assumed: 149 fF on VCA
and 152 fF on VCB, of which the shields, the risers and lines A and B are a large part. The
other nodes of the loop carry 20 to 130 fF each (COMBA and COMBB 128 fF, DK of each cell about
65 fF, DRA 49 fF and DRB 71 fF with its ballast, NT 46 fF).

The core bench (benches/core.sp) holds yq_core alone at I_B = 5 uA from a source of 50 MOhm and
100 fF, with VK 15 mV below VKR, where the loop gain is a little over one at tt, and releases
HOLD with a 5 ns edge. It reads four cycles of XA from the second rising crossing after the
release.

.. list-table:: core.f_mhz
   :header-rows: 1

   * - Corner
     - Extracted
     - Schematic
   * - tt
     - 6.52 MHz
     - 8.33 MHz
   * - ss_cold
     - 6.37 MHz
     - 7.91 MHz
   * - ss_hot
     - 5.49 MHz
     - 6.78 MHz
   * - ff_hot
     - 5.93 MHz
     - 8.58 MHz

The schematic column is ``signoff sim signoff/yq_core.toml core --corner CORNER --schematic``.
At ss_cold the core decays slowly after the kick, and at ff_hot it reaches its class-A limit
within two cycles, so that corner's figure is taken partly on a clipped waveform. The wiring
costs the core 20 to 30% of its frequency. At ss_hot the margin over 5 MHz is 10%, against the
40% that the plan's top-frequency budget counted on.

Whole circuit with the drawn core
---------------------------------

signoff/yamquad.toml gives yq_core its layout, so the chip's benches simulate the extracted core.
``signoff sim signoff/yamquad.toml osc2m --corner tt --samples 0 -j 1`` gave, against the same
bench on the schematic (``--schematic``):

.. list-table:: osc2m, tt
   :header-rows: 1

   * - Figure
     - Extracted core (f06b440)
     - Schematic
   * - f_mhz
     - 1.945
     - 2.002
   * - amp_ua (I, Q)
     - 0.987, 0.994
     - 0.989, 0.993
   * - thd_pct (I, Q)
     - 1.68, 4.32
     - 0.49, 1.53
   * - quad_err_deg
     - 2.50
     - 0.79
   * - start_peak_ua
     - 2.14
     - 1.48
   * - dc_ua
     - -0.083, -0.081
     - -0.089, -0.082

The chip still starts, settles and holds its amplitude, but the extracted core misses the
quadrature row at tt and doubles the distortion, although the halves agree within 0.1 degrees
in the cells bench. To tell the wiring's total load from its couplings, we reran that osc2m deck
with ngspice on copies of its run folder, once with every extracted capacitance halved and once
with every coupling between two nets other than the rails moved to ground on both nets:

.. list-table:: osc2m, tt, extracted capacitances changed by hand
   :header-rows: 1

   * - Case
     - quad_err_deg
     - thd_pct (I, Q)
     - start_peak_ua
   * - as extracted
     - 2.50
     - 1.68, 4.32
     - 2.14
   * - halved
     - 1.85
     - 1.27, 3.27
     - 2.08
   * - couplings to ground
     - 2.22
     - 1.33, 4.08
     - 2.11

The quadrature error and the distortion follow the total load on the loop's nodes, and the
couplings add little. The start peak hardly moves with the wiring, so it comes from another
difference between the drawn and the schematic core, which is not traced yet. Both stand in
signoff/pending.

The top bench probes the cells' inner nets by their extracted names (xa_sy for xa.sy), so it
runs only with the drawn core. ``signoff sim signoff/yamquad.toml top --samples 0`` on commit
3230a07 (tt with -j 1, the other corners with -j 2) gave:

.. list-table:: top, drawn core
   :header-rows: 1

   * - Corner
     - f_mhz
     - vds_margin_mv
     - settle_cycles
     - start_peak_ua
     - dc_ua
   * - tt
     - 6.53
     - 488
     - 85.8
     - 2.04 to 2.23
     - -0.08
   * - ss_cold
     - 6.15
     - 301
     - 75.0
     - 1.48 to 1.52
     - -0.24 to -0.27
   * - ss_hot
     - 5.38
     - 387
     - 80.7
     - 1.58 to 1.70
     - -0.16 to -0.18
   * - ff_hot
     - 6.57
     - 446
     - 228
     - 3.59 to 3.63
     - +0.14

The schematic core gave 8.06 MHz at tt and 6.63 MHz at ss_hot and clipped at ss_cold, where the
drawn core now settles. f_top and the headroom row are met at all four corners; the start peak,
the settling at ff_hot and the output DC are not.
