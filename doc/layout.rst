Layout of the core
==================

yq_core is drawn by layout/yq_core.py, a klayout.db script on the sky130A layers, and ``make
layout`` writes build/gds/yq_core.gds. The script reads the devices, their sizes and their nets
from cells/yq_core.spice and cells/yq_core_cell.spice. Its own tables set only the placement: the
order of the transistor fingers in the four rows of the two tiers, the MIM row, the tracks that
are kept apart and the ballast. A device added to the schematic must be added to a row of one
tier, or the script stops. A net that the addition places in both tiers gets a riser in the
crossing column, and a port added to the subcircuit gets its label on its track, so a new group
of devices is one line in a tier's table.

Floorplan
---------

The block is folded into two tiers over the MIM row (doc/plots/yq_core_layout.png, drawn by
``make layout-plot`` from the GDS of commit e992a29). From the bottom up it holds:

- the MIM row, nine slots of 18 um, with line A (m4) below it and line B (m4) above it;
- the lower tier: VSS tap strip and rail, NMOS row, a channel of 27 m3 tracks at 0.7 um pitch,
  and the PMOS row, upside down;
- the VDD tap strip and rail, shared by the two PMOS rows in one n-well;
- the upper tier, drawn as a mirror image of the lower one: PMOS row, a channel of 34 tracks,
  NMOS row and its own VSS rail.

The lower tier holds the input pairs with their replicas and forcing devices, the tau sources,
the steering tails, the I_B diodes and cascode bias, the VR diodes, the state switches, the
quench release and the decoupling devices. The
upper tier holds the output pairs, the steering pairs, the quench devices, the NT mirror, the
2 I_B sinks on COMBB, the cross mirrors on COMBA and COMBB, the replicas' mirrors into COMB and
the gain sources. COMB, DK, SO, NT and every net of a replica's output side therefore stay within
one tier. The nets found in both tiers (17: bias nets, the state nodes, the replicas' state
nodes, DRA and DRB, ST and STR) rise on m4 through a column that both PMOS rows keep free; the
script finds them and gives each a riser. VSS of the upper tier joins the lower rail on m2 past
the right end of the rows.

Every finger sits with its channel-side edge on its row's edge, so a drop starts at the channel
whatever the finger's width. Tracks nearest a row go to the nets with the most drops on that
side, and nets of cell a and cell b are kept off neighbouring tracks and neighbouring risers where
the packing allows. The block is 208 um wide over the rows and 101 um high, 28845 um2 as LVS
gives it with the ballast plate.

NMOS terminals rise to their tracks on m2 and PMOS terminals fall to theirs on m4, so no drop
crosses another. A net whose span does not overlap another's shares its track row. Terminals on
a row's own rail go straight to the rail on m1, and both rails reach their tracks past the right
end of the rows. Source and drain contacts sit 0.46 um from the gate, wider than the rules need,
so that the m3 and m4 landing pads of neighbouring terminals keep a 0.7 um pitch. Each device of
a matched group is split into two fingers of W/2; the others are single fingers, except the two
15 x 15 um decoupling devices on VCP and VCN, which are split so that every diffusion stays within
15 um of its tap.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - VSS
     - m1
     - bottom rail, under the lower NMOS row
   * - VDD
     - m1
     - shared rail between the two PMOS rows
   * - IB, VK, VKR, HOLD, XA, XB
     - m3
     - left end of the net's track in the lower tier, or in the upper tier for a net that has
       no track below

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
  COMBA and COMBB (XPX of both cells, XA1 to XA3, XB1, XB3), the NT mirror, the 2 I_B sinks
  (XS2a, XS2b) and the I_B diodes (XNB, XNP, XNCP). The sinks sit beside the output pairs in the
  upper tier and the diodes in the lower tier. The sinks are therefore in common centroid with
  each other but not with the diodes. They are 16 um2 devices, so their random mismatch is far
  above what a gradient over the height of the block adds, and it moves only the DC point of
  cell b.
- Dummies have every terminal on their rail. LVS drops them, so the schematic carries none.
- State nodes. In the lower tier VCA and VCB take the lowest tracks, each between two m3 shields
  on VSS over its whole length, and rise from lines A and B at the left end of the rows. In the
  upper tier they are plain tracks to the output pairs' gates. QN, which only a small sink
  holds, has a track of its own in the lower tier, because a shared row once put 13 fF between
  QN and DK of one cell and none on the other's.

Balance of the halves
---------------------

The cells bench compares the loop's two halves (a cell with the path into it) at the loop
frequency. The one-row drawing needed ballast on COMBA and DRB to bring them within the project's
rows. The two-tier drawing, before any ballast, gave +1.19% and -1.28 degrees at tt. We measured
the halves' response to 10 fF from one node to VSS, added to the extracted netlist in a copy of
the bench's run folder and run with ngspice (cells bench, tt, 2.8 uA, drawing of commit 260cb90
with a trial ballast of track on DRB and VCB):

.. list-table::
   :header-rows: 1

   * - Node
     - half_gain_diff per 10 fF
     - half_lag_diff per 10 fF
   * - a.DK, b.DK
     - +0.57, -0.59%
     - -0.54, +0.56 degrees
   * - DRB
     - -0.81%
     - +0.46 degrees
   * - COMBB
     - +0.07%
     - +0.41 degrees
   * - DA1, DB1
     - -0.47, 0.00%
     - +0.39, -0.33 degrees
   * - SO, CR, DKR of either cell
     - under 0.04%
     - under 0.01 degree

Only b.DK moves both figures in the ratio that the unballasted drawing needs, and its track
already ends near the right end of the upper tier. It therefore runs on past the rows into an m3
plate 64 um long and 4 um wide over an m2 plate on VSS (BALLAST in the script), which adds about
32 fF. DK is the third most sensitive node of the loop in the whole circuit (next section), so
the ballast has a cost there. As extracted:

.. list-table:: Halves, cells bench, extracted core
   :header-rows: 1

   * - Corner
     - half_gain_diff
     - half_lag_diff
     - f_loop at 2.8 uA
   * - tt
     - -0.23%
     - -0.01 degrees
     - 4.54 MHz
   * - ss_cold
     - -0.17%
     - 0.20 degrees
     - 4.27 MHz
   * - ss_hot
     - -0.05%
     - 0.08 degrees
     - 3.70 MHz
   * - ff_hot
     - -0.28%
     - -0.19 degrees
     - 4.66 MHz

These are ``signoff sim signoff/yamquad.toml cells --corner CORNER --samples 0 -j 1``, nominal
devices, on the drawing of commit e9989a7. The ballast is fitted to this bench, and a plate of
60 um gave -0.31 degrees at ff_hot. Mismatch was not run on the drawn core.

Checks
------

``signoff run signoff/yq_core.toml -j 2`` on commit 7ef5388 (extracted core, all four corners of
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
     - 1923 fF of wiring capacitance over all nets, capacitance only (2838 fF in the one-row
       drawing)
   * - spec, core_f_top
     - met, 5.66 MHz at ss_hot, the lowest of the four corners
   * - faults
     - swapped_risers caught by lvs

.. list-table:: Wiring capacitance of the loop's nodes, extracted, fF
   :header-rows: 1

   * - Node
     - One row (f06b440)
     - Two tiers (7ef5388)
   * - VCA, VCB
     - 149, 152
     - 143, 147
   * - COMBA, COMBB
     - 128, 128
     - 82, 78
   * - DRA, DRB
     - 49, 71
     - 52, 65
   * - a.DK, b.DK
     - 65, 63
     - 46, 80 (34 of ballast)
   * - a.SO, b.SO
     - 32, 31
     - 26, 24
   * - NT
     - 46
     - 17
   * - a.CR, b.CR
     - 51, 52
     - 39, 39
   * - a.DKR, b.DKR
     - 84, 74
     - 45, 39
   * - a.VCR, b.VCR
     - 61, 53
     - 54, 50
   * - VCP, VCN
     - 306, 131
     - 157, 68

Most of the saving came from the drops, not from the tracks. In the one-row drawing every finger
sat on its rail side, so a narrow device's drop crossed the height of the widest one before it
reached the channel, beside its neighbours' drops at 0.7 um. Track length costs about 0.08 fF/um
by comparison. The state nodes keep their shields and lose little, which is harmless here: the
whole circuit does not respond to their wiring (next section) and core_f_top is met.

The core bench (benches/core.sp) holds yq_core alone at I_B = 5 uA from a source of 50 MOhm and
100 fF, with VK 15 mV below VKR, where the loop gain is a little over one at tt, and releases
HOLD with a 5 ns edge. It reads four cycles of XA from the second rising crossing after the
release.

.. list-table:: core.f_mhz
   :header-rows: 1

   * - Corner
     - Two tiers (7ef5388)
     - One row (41f9cc3)
     - Schematic
   * - tt
     - 6.86 MHz
     - 6.52 MHz
     - 8.33 MHz
   * - ss_cold
     - 6.55 MHz
     - 6.37 MHz
     - 7.91 MHz
   * - ss_hot
     - 5.66 MHz
     - 5.49 MHz
     - 6.78 MHz
   * - ff_hot
     - 6.53 MHz
     - 5.93 MHz
     - 8.58 MHz

The schematic column is ``signoff sim signoff/yq_core.toml core --corner CORNER --schematic``.
At ss_cold the core decays slowly after the kick, and at ff_hot it reaches its class-A limit
within two cycles, so that corner's figure is taken partly on a clipped waveform. At ss_hot the
margin over 5 MHz is 13%, against the 40% that the plan's top-frequency budget counted on. Most
of the remaining loss is on the state nodes, whose wiring the drawing did not shorten.

Whole circuit with the drawn core
---------------------------------

signoff/yamquad.toml gives yq_core its layout, so the chip's benches simulate the extracted core.
With the one-row drawing (commit f06b440), ``signoff sim signoff/yamquad.toml osc2m --corner tt
--samples 0 -j 1`` missed the quadrature row and doubled the distortion against the same bench on
the schematic (``--schematic``), although the halves agreed within 0.1 degree in the cells bench.

Nets that matter
~~~~~~~~~~~~~~~~

To find the nets whose wiring moves the figures, we reran that osc2m deck with ngspice on copies
of its run folder (tt, nominal devices), each time with every extracted capacitance of yq_core
that touches one group of nets removed, couplings to other nets included. The last row instead
sets the junction areas and perimeters of the extracted devices to the schematic's values.

.. list-table:: osc2m, tt, one-row drawing with one group of extracted capacitances removed
   :header-rows: 1

   * - Nets
     - Removed
     - quad_err_deg
     - thd_pct (I, Q)
     - start_peak_ua
   * - none (as extracted)
     - 0 fF
     - 2.50
     - 1.68, 4.32
     - 2.14
   * - COMBA, COMBB
     - 247 fF
     - 1.49
     - 1.23, 3.38
     - 2.30
   * - the replicas' nets (18)
     - 513 fF
     - 1.51
     - 1.56, 3.97
     - 2.05
   * - a.DK, b.DK
     - 127 fF
     - 1.75
     - 1.61, 3.56
     - 2.06
   * - DRA, DRB
     - 118 fF
     - 2.09
     - 1.95, 5.02
     - 1.87
   * - a.SO, b.SO
     - 63 fF
     - 2.13
     - 1.64, 4.13
     - 2.12
   * - VRA, VRB
     - 182 fF
     - 2.57
     - 1.64, 4.19
     - 2.05
   * - VCA, VCB
     - 296 fF
     - 2.62
     - 1.83, 4.38
     - 2.13
   * - a.SY, b.SY
     - 41 fF
     - 2.87
     - 1.75, 4.42
     - 2.11
   * - VCP, VCN
     - 435 fF
     - 2.87
     - 1.56, 3.89
     - 2.13
   * - NT
     - 46 fF
     - 3.41
     - 1.37, 4.24
     - 2.19
   * - every net
     - 2838 fF
     - 0.97
     - 0.69, 1.77
     - 2.09
   * - junctions as in the schematic
     - none
     - 2.42
     - 1.68, 4.15
     - 2.11

COMB, the replicas and DK carry the effect, and the gains roughly add up. The state nodes, which
hold most of the wiring, do not matter, and neither do the bias nets. Some loads help: without
NT's wiring the quadrature error rises to 3.4 degrees, and without DR's the distortion rises,
because those loads offset lags elsewhere in the loop. With no wiring at all the drawn core
comes within 0.2 degree and 0.25% of the schematic, so the devices as drawn (junction areas
included) cost little. The start peak barely moves in any case.

Two-tier drawing
~~~~~~~~~~~~~~~~

The same osc2m command, once a drawing step had been committed:

.. list-table:: osc2m, tt, extracted core
   :header-rows: 1

   * - Drawing
     - wiring_fF
     - quad_err_deg
     - thd_pct (I, Q)
     - start_peak_ua
   * - one row (f06b440)
     - 2838
     - 2.50
     - 1.68, 4.32
     - 2.14
   * - two tiers, fingers on the channel edge (47e6ccc)
     - 1955
     - 1.98
     - 1.30, 3.41
     - 2.10
   * - 2 I_B sinks beside the output pairs (48d924f)
     - 1876
     - 1.99
     - 0.78, 3.29
     - 2.10
   * - cells kept off neighbouring tracks (260cb90)
     - 1894
     - 0.80
     - 1.29, 3.46
     - 2.20
   * - b.DK ballast, 64 um (e9989a7, as 7ef5388)
     - 1923
     - 1.56
     - 0.93, 3.57
     - 2.22
   * - schematic
     - none
     - 0.79
     - 0.49, 1.53
     - 1.48

The drawing of 260cb90 gave the lowest quadrature error, but its halves were 1.19% and 1.28
degrees apart in the cells bench, outside the project's rows, and the ballast that brings them
back costs 0.8 degree in osc2m. The final drawing gave, in full:

.. list-table:: osc2m, tt, drawing of 7ef5388
   :header-rows: 1

   * - Figure
     - Extracted core
     - Schematic
   * - f_mhz
     - 1.951
     - 2.002
   * - amp_ua (I, Q)
     - 0.990, 0.995
     - 0.989, 0.993
   * - thd_pct (I, Q)
     - 0.93, 3.57
     - 0.49, 1.53
   * - quad_err_deg
     - 1.56
     - 0.79
   * - start_peak_ua
     - 2.11, 2.22
     - 1.48
   * - dc_ua
     - -0.079, -0.080
     - -0.089, -0.082

The outputs settle to 1.0 uA peak within about 30 us of the release of HOLD and hold it to the
end of the record. The quadrature row is met at tt with the drawn core. The distortion of Q is
still more than twice the schematic's, and with no wiring at all it would be 1.77%, so wiring
alone cannot bring Q under the 1% row. The start peak is unchanged by the drawing and is not
traced yet.

The same bench at the other corners (``--corner ss_cold,ss_hot,ff_hot --samples 0 -j 2``, drawing
of 7ef5388):

.. list-table:: osc2m, drawing of 7ef5388
   :header-rows: 1

   * - Corner
     - amp_ua (I, Q)
     - thd_pct (I, Q)
     - quad_err_deg
     - start_peak_ua
     - dc_ua
   * - ss_cold
     - 1.32, 1.34
     - 2.64, 6.57
     - 2.86
     - 1.61
     - -0.29 to -0.31
   * - ss_hot
     - 1.09, 1.09
     - 0.79, 3.95
     - 1.92
     - 2.11
     - -0.18
   * - ff_hot
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure

At ff_hot the core starts with a peak near 3.4 uA, and the amplitude loop then pulls the gain
down until the outputs swing only -0.1 to +0.5 uA at 30 to 40 us, so the output never crosses
zero in the tuning stretch and the bench stops there (waveform of a rerun of the deck that writes
the outputs at 40 us). On the schematic that corner gave 0.73 uA. This is the start and preset
problem that signoff/pending already holds for ff_hot (settle, start peak), made worse by the
drawn core; the quadrature error at ss_cold is 2.86 degrees against 1.84 on the schematic. The
same ss_cold deck rerun with ngspice on the extracted core of 260cb90, which has no ballast, gave
2.03 degrees and 3.01% and 6.64%, so the ballast that balances the halves costs about 0.8 degree
at ss_cold as at tt. All of these stand in signoff/pending.

Top bench, one-row drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~

The top bench probes the cells' inner nets by their extracted names (xa_sy for xa.sy), so it
runs only with the drawn core. It has not been rerun on the two-tier drawing. ``signoff sim
signoff/yamquad.toml top --samples 0`` on commit 3230a07 (tt with -j 1, the other corners with
-j 2) gave:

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
one-row drawing settled. f_top and the headroom row are met at all four corners; the start peak,
the settling at ff_hot and the output DC are not.
