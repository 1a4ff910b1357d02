Quadrature loop (plan, not built)
=================================

Why
---

The matching run (doc/matching.rst, ``make matching``, schematic, tt) predicts a quadrature sigma
of 3.8 degrees at 2.8 uA, about 8.2 degrees for the worst of 20 samples, against the 2-degree row
at 2 MHz. The ratios that set each cell's low-pass gain against its feed-forward path carry most
of it. Closing it by area needs about 44 times the area of the pairs and the COMB and NT mirrors,
which puts picofarads on VC and COMB and breaks cell_lag and f_top; a four-times trial gave
31 degrees of cell lag. The loop below trims the quadrature in operation instead. Nothing of it is
built yet.

Law
---

The product sign(I) sign(Q) has a mean of zero at exactly 90 degrees and moves by 1/90 of its full
scale per degree. Trimming one cell's whole share of I_B, its I_K and I_tau together, leaves k
alone and moves the quadrature by about 0.35 degrees per 1% (matching run). Trimming I_tau alone
moves f and k but not the phase, to first order.

Blocks
------

``yq_quad`` (new, one file), between the core's class-A copies and the core's bias:

- Sign detectors. Two current comparators, one a phase, each comparing a spare class-A copy of
  the core's output (I_B + x, a fourth unit beside XA3 and XB3) with a copy of I_B, the DC point.
  Both are drawn alike, with the same loads, and each drives two minimum inverters. A delay
  difference between them reads as phase: 0.5 degree at 5 MHz is 0.28 ns, so each delay is kept
  near 2 ns at 5 uA and matched to 14%.
- Phase detector. An XOR of the two signs, high while the signs differ. Its duty is
  0.5 + e/180 for a phase error of e degrees.
- Charge pump. The XOR steers I_Q = I_B / 33 between the two sides of a differential pump on
  C_Q (2 pF MIM). Every two cycles the pump's two load sources swap sides, and the comparators
  swap their I and Q roles with them, so an up-down imbalance of the pump and a delay difference
  of the comparators both average out instead of setting a quadrature error of their own (45
  degrees per unit of imbalance). The ripple at 2f is about 1 mV peak at every setting.
- Trim. V_CQ against a mid-supply reference drives a weak-inversion pair, not degenerated, whose
  tail is 0.34 I_B, so the full trim of plus or minus 0.34 I_B spans a few n V_T of V_CQ and
  the trim gain, 0.34 / (2 n V_T), is the same on every range. Its output adds to the current of
  a separate reference diode pair (PBA and NBA) that biases every I_B copy of cell A: tau source,
  gain source, steering tail and replica. Cell B takes a matched reference pair (PBB, NBB)
  carrying plain I_B, so the two cells keep equal bias node loads.
- Freeze. The pump is off while HOLDC is high and while IDET is below IR / 2 (a comparator of the
  kind of the fast attack), since a held or dead core gives a constant product that would run the
  trim to its end. C_Q is tied to the reference in standby, so every start begins from no trim.
- Acquisition. For about 60 cycles after the release the pump runs at four times I_Q, a time
  constant of about 18 cycles, so that the worst sample's 8 degrees fall below 0.5 degree about
  50 cycles after the release, inside the 100 cycles of the settle row.

Loop
----

With a trim gain of 0.34 / (2 n V_T) per volt and 35 degrees of quadrature per unit of trim, the
loop is an integrator whose rate follows I_Q / C_Q; with I_Q = I_B / 33 and C_Q = 2 pF, close to
the cells' 2.2 pF, it is about omega0 / 450 on every range, because I_Q and omega0 both follow
I_B: a time constant of about 70 cycles, 35 us at 2 MHz, and 18 cycles in acquisition. The
oscillator answers a trim within a few cycles, so the loop has one dominant pole; the amplitude
loop, at a crossover near f/36, follows the gain that the trim moves. The step bench shows both
on every range.

Comparator delay
----------------

At a zero crossing the decision node is charged by a ramp of the signal, so its delay is about
sqrt(2 C V / (x omega)): 7 to 23 ns at 5 MHz for a 5 to 10 fF node, 13 to 41 degrees, not the
2 ns first assumed. The delay is budgeted in degrees. A low-impedance current preamplifier with
a small swing on its input node shortens it, and the chopping above cancels what is left of the
difference between the two comparators to first order.

Cost and tests
--------------

At least 2.7 I_B in all: the comparators (at least one I_B branch each), the pump, the trim, the
second reference pair and the IDET comparator, about 14 uA or 24 uW at 5 uA, inside the 320 uW
row. The trim takes the place of area, so the core keeps its sizes and its lags.

- osc2m over the 20 mismatch samples (quad_err_mismatch), with the measured stretch started after
  the acquisition. Twenty samples of about 130 cycles each run in parallel; a longer sweep is a
  make target.
- A step bench (qstep) at 10 kHz, 200 kHz and 5 MHz: cell A's I_K trimmed by 10% in a copy; the
  error falls within 0.3 degree without overshoot beyond 10%, which shows the loop's stability.
- A planted up-down imbalance of 5% in the pump must move the quadrature by under 0.2 degree.
- top runs with the loop live, at every corner and on the worst mismatch sample, and keeps
  settle within 100 cycles.

The plan was reviewed once, by a reader who had only the specification and this plan; its five
findings are DR24 to DR28 in doc/design_review.rst, and this text carries their fixes.

First cut, not taken into the design
------------------------------------

A first cut of the loop was built and run on the schematic at tt (commits 78139a6 and 9525c1f on
the branch ``quad``, `signoff sim signoff/yamquad.toml BENCH --corner tt`). It has the sign
detectors, the XOR, a single-ended pump on 2.3 pF, a ripple filter and the trim of cell A's share
through its own reference pair, but no chopping and no acquisition phase. It is not in the design,
because it breaks a met row and does not mend the rows it is for:

- osc2m's nominal quadrature error stays at 0.78 degrees, and 9 of the 20 mismatch samples
  oscillate, as without the loop. Four settle between 0.41 and 0.94 degrees, one is at 2.59 degrees
  and still moving when the record ends, and four run clipped (THD 15 to 31%) at 2.1 to 30
  degrees. The samples that fail do so at the start, which the loop cannot mend.
- amp5m's supply power rises from 296 to 355 uW against the 320 uW row. Part of it is the loop's
  own bias, and part the higher ITUNE that the tuning pass asks for once the trim has moved.
- At 5 MHz the pump settles at a duty of 0.458 and takes about 45% off cell A's share, so the loop
  holds the phases about 7 degrees from quadrature. The pump's tail is short of V_DS there; this
  was not confirmed.
- The cells' reference ratios drift with the current, and the start is sensitive to them: shares
  7% high gave a start peak of 2.25 uA.

The starts of the failing samples come first (see the output DC and rectifier notes in
doc/failures.rst, whose fixes came after this cut and were not run with it). A second cut needs a
power budget taken from elsewhere in the chip, a pump with headroom at 5 MHz, and the chopping.
