Matching of the core
====================

The loop's two halves (a cell with the path into it) are compared at the loop frequency by the
cells bench. Where the amplitude loop holds the loop gain at one, X_B lags X_A by exactly the lag
of half B, and since the two lags add to 180 degrees the quadrature error is half the difference
of the halves' lags. The halves' gain difference only sets the ratio of the two amplitudes, and
reaches the phase through the steering that it moves. Both differences are almost all random:
the nominal core gives -0.17% and 0.01 degrees. This note splits their sigma by device group and
asks what sizing or trim would hold the worst of 20 samples within 2 degrees.

Method
------

We take a linear sensitivity to each device's own mismatch variable and scale it by the sigma
that the kit draws:

- Every transistor of yq_core and of both yq_core_cell instances (143 transistors) has its
  threshold offset (delvto, the parameter that the kit's mismatch moves) set to +2 mV and
  -2 mV in turn, and each of the 8 MIM units has its capacitance set to plus and minus 1%.
  The central difference is the sensitivity.
- The circuit is the cells bench's whole core: an ideal I_B of 2.8 uA, both outputs held at
  0.9 V, a test current into one state node and then the other. Each case gives the halves'
  gain and lag at the frequency where the loop phase is -180 degrees.
- Each sensitivity is multiplied by the device's sigma from the matching constants of the kit's
  combined continuous models, which are the ones that sampled runs draw from. A transistor's
  delvto has a sigma of 3.356 mV um / sqrt(WL) for nfet_01v8, times the model's geometry factor
  (1.11 at 12/0.5, 1.29 at 2/0.5), and 5.856 mV um / sqrt(WL) for pfet_01v8. A MIM unit has
  0.47% um / sqrt(area), which is 0.03% for a 15.8 um unit.
- Devices are drawn independently, so the contributions add in variance, root sum of squares
  within a group and over all groups.
- The figures are taken at two steerings. VK = VKR (k = 1) is the cells bench's point and is
  compared with its samples. At VK - VKR = -16.4 mV the nominal loop gain is one, as the
  amplitude loop holds it, and the quadrature sigma is taken there. The second point carries the
  gain difference's share through k.

The sensitivity is taken on the threshold, so no gm/I enters it. The table gives
sigma(dI/I) = (gm/I) sigma(VT) from the operating point for reference. The kit's mismatch files
under libs.tech/ngspice also vary voff (7 mV um for nfet_01v8) and the oxide. Sampled runs of
signoff do not draw them, and neither does this note.

Run
---

``make matching`` runs ``python3 -m yamquad.matching --out build/matching --jobs 2``. It writes
the run folders and the netlist includes beside a copy of benches/matching.sp, prints the group
tables and leaves devices_*.csv and groups_*.csv. The figures below come from commit d319901
(a rerun at 666fa25 prints the same figures), schematic, tt, 27 C, 1.8 V, in about 5 minutes on
two cores. The samples are ``signoff sim signoff/yamquad.toml cells --corner tt -j 2``
(20 samples) on the same cells.

Groups
------

Sigma of each group at 2.8 uA and tt. half_gain_diff and half_lag_diff are at k = 1 as the cells
bench prints them, and the quadrature column is half the half_lag_diff sigma at the settled k.
Shares are of the variance. Sizes are per device, and gm/I and sigma(dI/I) are for the group's
main device, or its largest in a mixed group.

.. list-table::
   :header-rows: 1
   :widths: 20 18 9 7 7 8 12 12 12

   * - Group
     - Devices (both cells)
     - W/L (um)
     - WL (um2)
     - gm/I (1/V)
     - sigma dI/I
     - half_gain (share)
     - half_lag (share)
     - quadrature (share)
   * - input pairs
     - XQR1, XQY, XQF1
     - 12/0.5
     - 6
     - 22.2
     - 3.4%
     - 6.99% (12%)
     - 3.49 deg (23%)
     - 1.82 deg (23%)
   * - output pairs
     - XQO2, XQO1a, XQO1b, XQF2
     - 12/0.5
     - 6
     - 22.2
     - 3.4%
     - 6.07% (9%)
     - 3.22 deg (20%)
     - 1.68 deg (20%)
   * - NT mirror
     - XNT, XT1, XT2
     - 2/0.5
     - 1
     - 17.3
     - 7.4%
     - 7.46% (14%)
     - 2.93 deg (17%)
     - 1.61 deg (18%)
   * - A-to-B copies
     - XA1, XA2
     - 4/0.5
     - 2
     - 14.0
     - 5.8%
     - 4.22% (4%)
     - 2.96 deg (17%)
     - 1.55 deg (17%)
   * - gain sources (I_K)
     - XPK
     - 10.4/1
     - 10.4
     - 14.3
     - 2.6%
     - 4.62% (5%)
     - 2.60 deg (13%)
     - 1.42 deg (14%)
   * - replica cells
     - XRMD to XRST
     - as their twins
     -
     -
     -
     - 0.92% (0.2%)
     - 1.66 deg (5%)
     - 0.79 deg (4%)
   * - replica mirrors
     - XRXa, XRXb, XRGa, XRGb
     - 4/0.5
     - 2
     - 14.1
     - 5.8%
     - 0.64% (0.1%)
     - 1.19 deg (3%)
     - 0.56 deg (2%)
   * - steering pairs and tails
     - XSR, XSK, XST
     - 8/1, 4.8/2
     - 8, 9.6
     - 23.1
     - 2.9%
     - 1.11% (0.3%)
     - 0.62 deg (0.7%)
     - 0.37 deg (0.9%)
   * - VR diodes
     - XPRA, XNRA, XPRB, XNRB
     - 8/1, 4/1
     - 8, 4
     - 14.2
     - 2.9%
     - 0.14% (0%)
     - 0.60 deg (0.7%)
     - 0.28 deg (0.6%)
   * - COMB diodes
     - XPX
     - 4/0.5
     - 2
     - 14.0
     - 5.8%
     - 6.18% (9%)
     - 0.47 deg (0.4%)
     - 0.23 deg (0.4%)
   * - tau sources (I_tau)
     - XMPT
     - 8/1
     - 8
     - 14.2
     - 2.9%
     - 4.44% (5%)
     - 0.43 deg (0.4%)
     - 0.24 deg (0.4%)
   * - PB copies into DRA
     - XP2a, XP2b
     - 8/1
     - 8
     - 14.2
     - 2.9%
     - 0.21% (0%)
     - 0.41 deg (0.3%)
     - 0.19 deg (0.3%)
   * - B-to-NT copy
     - XB1
     - 4/0.5
     - 2
     - 14.0
     - 5.8%
     - 4.32% (5%)
     - 0.08 deg (0%)
     - 0.05 deg (0%)
   * - output copies
     - XA3, XB3
     - 4/0.5
     - 2
     - 14.0
     - 5.8%
     - 12.21% (36%)
     - 0.07 deg (0%)
     - 0.03 deg (0%)
   * - cascodes
     - 38 devices
     - 4/0.5, 2/0.5
     - 2, 1
     - 17.8
     - 7.7%
     - 0.61% (0.1%)
     - 0.25 deg (0.1%)
     - 0.13 deg (0.1%)
   * - MIMs
     - XC1, XC2, XC3
     - 15.8/15.8
     - 250
     -
     - 0.03% of C
     - 0.00%
     - 0.01 deg
     - 0.01 deg
   * - the rest
     - I_B reference, 2 I_B sinks, cascode bias, phase-lag loads, off devices
     -
     -
     -
     -
     - 0.02%
     - 0.04 deg
     - 0.02 deg
   * - all
     - 151 devices
     -
     -
     -
     -
     - 20.2%
     - 7.22 deg
     - 3.80 deg

At the settled k the halves give 20.3% and 7.60 degrees, a little more than at k = 1, so the gain
difference's share through k is about 5% of the quadrature sigma. By position, cell A's devices
hold 46% of the lag variance, cell B's 19% and yq_core's own 35%. Cell A is the more sensitive
cell (its output pair moves the lag 0.64 degrees per 1% against 0.45 in cell B).

The steering tails have since grown from 4.8/2 to 6.4/2 and the gain sources from 10.4/1 to
11.2/1. ``make matching`` on the circuit of commit 24f7b3c (schematic, tt) gives 20.3% and 7.40 degrees at k = 1
and 20.4% and 7.67 degrees (3.83 degrees of quadrature) at the settled k; the steering group's
share of the lag variance goes from 0.7% to 1.3%. The table above is not retyped.

Check against the samples
-------------------------

The 20 samples give 20.1% and 6.35 degrees against the predicted 20.2% and 7.22 degrees. A sigma
from 20 samples lies within 0.73 to 1.26 times the true sigma nine times in ten, so both agree
within the sampling error. We also read back every device's drawn delvto and capacitance from
each of the 20 sampled decks (a print of each device appended to a copy of the deck and run
again) and put those draws into the linear model. It follows the samples one by one with a
correlation of 0.994 in half_lag_diff and 0.993 in half_gain_diff, and residuals of 0.77 degrees
and 2.4% sigma. Over those 20 draws the model gives 6.00 degrees and 19.3%, so the samples drew
low, and 7.2 degrees is the better estimate of the population. The largest gain differences come
out 10% to 20% under the samples because the gain ratio is not linear in the offsets.

The expected worst of 20 draws is 2.17 sigma, so the random part alone gives a worst of about
8.2 degrees of quadrature, and 3 sigma is 11.4 degrees.

What counts
-----------

- The devices that set the cell's low-pass gain against its feed-forward path dominate. These
  are the translinear pairs (XQR1 against XQY, XQO2 against XQO1), the XA1:XA2 ratio into
  cell B and the XT1:XT2 ratio into cell A. Together they hold 77% of the lag variance.
- I_K counts. One percent of XPK moves half_lag_diff by 0.89 degrees in cell A and 0.64 in
  cell B (0.44 and 0.32 degrees of quadrature, where the architecture gives 0.29).
- I_tau counts much less, as the architecture predicts to first order. One percent of XMPT
  moves it by 0.16 and 0.04 degrees, a fifth and a twentieth of I_K's figure.
- The MIMs count by sensitivity but not by the kit's draw. One percent of a cell's C moves
  half_lag_diff by 0.50 degrees (0.25 degrees of quadrature), but the kit's MIM sigma is 0.03% for
  a unit, which gives 0.01 degrees.
- The output copies XA3 and XB3 hold 36% of the half_gain_diff variance and nothing of the lag.
  They scale one output against the other and cancel around the loop, so part of the half_gain
  row measures the outputs' amplitude ratio and not the loop.
- The COMB diodes, the B-to-NT copy and the tau sources move the gain by 4% to 6% each and the
  lag little.
- The I_B reference, the 2 I_B sinks, the cascode bias, the phase-lag loads and the off devices
  do not count.

Sizing
------

A worst of 20 within 2 degrees needs a quadrature sigma near 0.5 degrees (3 sigma of 1.5 degrees
beside the systematic part), so a half_lag_diff sigma of 1.0 degree, against 7.6 today. That is
58 times less variance. At a fixed inversion level the variance goes as 1/WL. The gain and tau
sources, the PB copies, the steering pairs and the replica have their gates on bias nodes and can
grow at little cost, but they hold only 23% of the variance. The pairs, the copies off COMB and
the NT mirror hold the other 77% and need 44 times their area even if the first set were perfect.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 50

   * - Group
     - Today
     - 44 times the area
     - Cost, with the gate capacitance from the operating point and poles from the gates alone
   * - input and output pairs
     - 12/0.5
     - 80/3.3
     - VC carries 51 fF of gates, which would become 2.2 pF against the 0.6 pF budget. C goes
       from about 1.6 to 3.8 pF, so f_loop falls from 5.10 to about 2.2 MHz at 2.8 uA.
   * - COMB diodes and copies
     - 4/0.5
     - 27/3.3
     - COMBA carries 38 fF of gates, which would become 1.7 pF. The mirror pole falls from
       164 MHz to 3.7 MHz, 54 degrees of lag at 5 MHz.
   * - NT mirror
     - 2/0.5
     - 13/3.3
     - NT carries 15 fF of gates, which would become 0.66 pF. The pole falls from 514 MHz to
       12 MHz, 23 degrees of lag.

The cell_lag row allows 20 degrees against 15.9 today, so none of these fits. The limit is not
the area but the current. For a copy whose gate node carries N gates of c_g per um2 and whose
pole f_p is set by those gates, sigma(dI/I) = A_VT sqrt(2 pi f_p N c_g (gm/I) / I) for any WL.
The state node's gate budget is a fixed fraction of C, which follows I_B / f. At a fixed
frequency and fixed lags the core's mismatch variance therefore goes as 1/I_B, and a 58 times
smaller variance needs about 58 times the core's 45 uA, far beyond the 320 uW of the whole IP.

We tried a four-times sizing at the same W/L (commit cc32918, reverted in cf30521): the pairs and
their replicas at 24/1, XPK and XRPK at 20.8/2, the tau sources, the replica's PB copies and every
PB copy of yq_core (XPB, XPRA, XPRB, XP2a, XP2b, XQB1) at 16/2, the COMB diodes, their copies and
the replica mirrors at 8/1, and the NT mirror at 4/1. The cells bench's own bias copies followed
(XPB, XPR, XPA, XPB2 at 16/2, XOA and XOB at 8/1). Nominal runs are
``signoff sim signoff/yamquad.toml cells --corner tt -j 1 --samples 0``, the samples as above.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Today (d319901)
     - Trial (cc32918)
     - Row
   * - gates on VC, COMBA, NT
     - 51, 38, 15 fF
     - 210, 150, 62 fF
     -
   * - f_loop_mhz
     - 5.10
     - 4.70
     -
   * - cell_lag (excess_a_deg)
     - 15.9
     - 31.0
     - at most 20
   * - tau_over_mim
     - 0.989
     - 0.973
     - 0.9 to 1.1
   * - half_gain_diff_pct, nominal
     - -0.17
     - -0.48
     - within 0.5
   * - half_lag_diff_deg, nominal
     - 0.01
     - -2.98
     - within 0.3
   * - half_gain_diff sigma, predicted and 20 samples
     - 20.2%, 20.1%
     - 10.6%, 10.2%
     -
   * - half_lag_diff sigma, predicted and 20 samples
     - 7.22, 6.35 deg
     - 3.50, 3.04 deg
     -
   * - quadrature sigma, settled k
     - 3.80 deg
     - 2.00 deg
     -

Four times the area halves the sigma as Pelgrom says, and costs 15 degrees of excess lag, most
of it at the pairs' shared sources and at COMB. The nominal lag difference also leaves its row,
because the NT path now lags more than the XLA loads make up for. The trial predicts a worst of
20 near 4.3 degrees, so area cannot close the quadrature within the cell_lag row.

Quadrature servo
----------------

The architecture's servo trims one cell's whole share of I_B (I_K and I_tau together). From the
sensitivities, 1% of that share moves the quadrature by 0.37 degrees in cell A and 0.34 in cell
B, so the architecture's 1.4 degrees per 5% is about right. To cover 3 sigma of today's random
part (11.4 degrees) plus the systematic error, the trim needs a range of at least plus and minus
34% of one cell's share, or 17% with the four-times sizing (6.0 degrees). The mean of
sign(I) sign(Q) is blind to a comparator offset to first order, because the offset moves both
edges of one square wave apart symmetrically, but it reads a delay difference between the I and
Q sign detectors directly. A residual of 0.5 degrees at 5 MHz is 0.28 ns.

Not run
-------

- No transient confirms that the quadrature of osc2m follows half the lag difference, and osc2m
  was not run with mismatch.
- The sensitivities are taken at 2.8 uA only, near 5 MHz. The lag part of each sensitivity falls
  with the frequency, so the mix changes on the lower ranges.
- Only tt was run. The trim's linearity out to 34% was not checked.
- Layout gradients are not modelled. The common-centroid placement removes the linear gradient
  but leaves the random part that this note covers.
