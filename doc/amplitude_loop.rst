Amplitude loop
==============

The amplitude loop holds the output peak at IREF by steering the gain k of both cells. The
rectifier's mean IDET is compared with the reference IR in the log domain: both currents enter
diodes in weak inversion (XDD, XDR), so the voltage between them is n V_T ln(IDET/IR). An
integrating OTA (XI1, XI2) drives VK on C_AGC, and a proportional pair (XP1, XP2) lifts VKR
through a stack of two diodes in weak inversion (XKD, XKS). Both pairs are nfet_01v8_lvt, which
keeps their tails in saturation under the detector at ss_cold and 1.62 V. The core's steering
pair compares VK with VKR. Its tail is 0.8 I_B against a fixed 1.4 I_B, so
k = 1 + 0.4 tanh((VK - VKR) / 2 n V_T) spans about 0.6 to 1.4 (0.65 to 1.40 in a DC sweep of the
pair alone at 2.4 uA and tt, a scratch deck, with 4.4 per volt at balance). Every tail and every
diode current of the loop except the detector's is a copy of I_B, so the loop's corners sit at fixed fractions of the oscillation frequency on
every range.

Detector
--------

Each phase's rectifier is a class-A max circuit of RP = I_N + i and RM = I_N - i, whose output
copies give 9/8 max(RP, RM) into IDET. A replica max circuit whose two drains are joined takes
(RP + RM) / 2 of I and of Q, so it carries the mean pedestal of both phases with the same drain
voltages and none of the signal, and a mirror takes it off IDET. With the drains apart the replica
took the larger of the two phases' sums, and a phase whose sum ran low read under its amplitude
(Design failures, Clipped sample held by the larger pedestal). The winning drain of a max circuit sits two
PMOS gate voltages below VDD, so a pedestal taken off by plain copies moved with the supply
(Design failures, Rectifier pedestal following the supply). A DC on either phase reads as
amplitude, so the output DC loop in each yq_out holds the mean of RP - RM at zero
(doc/output_dc_loop.rst). yq_rect alone, with ideal inputs at
5 MHz on both phases, I_N of 2 uA and IDET held at 0.53 V (a scratch deck, schematic, the rectifier
as built in commit 681a5ce), gives:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - A (uA)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 0.01
     - 0.08
     - 0.10
     - 0.07
     - 0.05
   * - 0.5
     - 0.63
     - 0.55
     - 0.58
     - 0.69
   * - 1.0
     - 1.31
     - 1.15
     - 1.24
     - 1.41
   * - 1.4
     - 1.85
     - 1.64
     - 1.77
     - 1.99

IDET is given in uA. The ideal, 9/8 times (2/pi) A for each of the two phases, is 1.43 uA at
A = 1 uA. The gain still spreads by about 10% over the corners, because the output copies drain
into IDET while the max circuit's own devices drain at the supply-dependent node.

Loop model
----------

We use the envelope model of the architecture and small-signal figures of the transistors:

- Plant. The envelope obeys d(ln A)/dt = omega0 (K - 1)/(K + 1) with K = (k g)^2, so near
  K = 1 a change of VK - VKR gives d(ln A)/dt = omega0 g k_v (VK - VKR), where
  k_v = dk/d(VK - VKR) and omega0 is 2 pi f.
- Detector. One unit of ln A moves the XDD gate by I_D/g_m of XDD, close to n V_T.
- Integrator. XI1 and XI2, with a tail of 9 I_B/256, turn that voltage into a current on C_AGC
  (24 pF), which gives the integral gain and, against the proportional gain, the zero.
- Proportional path. XP2's share of 3 I_B/128 is mirrored into the VKR stack, whose resistance
  is the sum of 1/g_m of XKD and XKS. A fixed part of 13 I_B/256 keeps the pair's output near
  its middle, so VKR moves by about 0.19 n V_T per unit of ln A.
- Ripple pole. The VKR stack against the capacitance on VKR (XCR, the follower's XB1 and the
  core's steering gates) filters the 4f ripple of IDET.

The loop gain is L(s) = (omega0 g k_v / s) C(s), where C(s) is the change of VK - VKR for one
unit of ln IDET. C(s) was taken from an AC run of yq_agc at its operating point, with the core's
steering gates on VK and VKR and VK held at its preset for DC only (1 GH to the preset). It
contains the detector node, the mirror poles and the ripple pole. k_v was taken from the
operating point of yq_core with VK stepped by 1 mV at the preset. f at 5 uA is the top bench
of the first-cut core (8.37 MHz at tt, 7.95 at ss_cold, 6.88 at ss_hot, 8.52 at ff_hot), and
on divide-by-16 it is scaled from it by g_m/I_D of the state-node device. g is 0.960, the
cells bench at tt, at every corner. The rectifier and the output stages are outside C(s).

Operating points
----------------

g_m U_T / I_D of the loop devices at tt, with the detector balanced, from the operating point at
commit 10abdbf (schematic), when both pairs were nfet_01v8 with I_B/64 a side. The pairs are now
nfet_01v8_lvt, the integrator's with 3 I_B/128 a side, and the figures were not taken again. The weak-inversion
limit is 1/n, about 0.71. The first cut had 0.24 for XKD and 0.40 for XDD and XDR at 5 uA.

.. list-table::
   :header-rows: 1
   :widths: 22 30 16 16 16

   * - Device
     - Role
     - Size (um)
     - 5 uA, divide-by-1
     - 0.31 uA, divide-by-16
   * - XDD, XDR
     - detector and reference logs, 1.45 uA
     - 40 / 2
     - 0.60
     - 0.60
   * - XI1, XI2
     - integrator pair, 9 I_B/512 a side
     - 24 / 1
     - 0.68
     - 0.72
   * - XP1, XP2
     - proportional pair, 3 I_B/256 a side
     - 24 / 1
     - 0.68
     - 0.72
   * - XKD
     - upper VKR diode, I_B/16
     - 8 / 2
     - 0.63
     - 0.69
   * - XKS
     - lower VKR diode, I_B/16
     - 8 / 2
     - 0.60
     - 0.65
   * - XSR (core)
     - steering pair, 0.4 I_B
     - 8 / 1
     - 0.62
     - 0.69

Loop figures
------------

From the AC runs described above, at commit 10abdbf, schematic, every corner, with both tails at
I_B/32. The runs were not kept. K_P is the change of VKR for one unit of ln A well below the
ripple pole.

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 10 10 12 12 12 10

   * - Corner
     - Range
     - f (MHz)
     - k_v (1/V)
     - K_P (mV)
     - Zero
     - Crossover
     - Ripple pole
     - Margin (deg)
   * - tt
     - 1
     - 8.37
     - 2.51
     - 11.2
     - f/210
     - f/36
     - f/5.9
     - 65.7
   * - ss_cold
     - 1
     - 7.95
     - 2.59
     - 10.3
     - f/224
     - f/38
     - f/6.3
     - 66.6
   * - ss_hot
     - 1
     - 6.88
     - 2.36
     - 12.7
     - f/218
     - f/34
     - f/6.1
     - 66.6
   * - ff_hot
     - 1
     - 8.52
     - 2.37
     - 12.7
     - f/191
     - f/34
     - f/6.0
     - 64.6
   * - tt
     - 16
     - 0.60
     - 2.52
     - 10.5
     - f/189
     - f/38
     - f/5.3
     - 68.3
   * - ss_cold
     - 16
     - 0.58
     - 2.58
     - 9.6
     - f/205
     - f/41
     - f/5.8
     - 68.8
   * - ss_hot
     - 16
     - 0.48
     - 2.40
     - 12.0
     - f/215
     - f/35
     - f/5.4
     - 69.1
   * - ff_hot
     - 16
     - 0.60
     - 2.41
     - 11.4
     - f/168
     - f/36
     - f/4.7
     - 67.6

The integrator's tail was then raised to 3 I_B/64 to shorten the start, which moves the zero up 1.5
times, to about f/140, an estimate scaled from the table, since the AC runs were not repeated.
The steering tail has since grown from 0.6 to 0.8 I_B, which raises k_v by 4/3 (3.1 to 4.4 per
volt in the DC sweep at 2.4 uA), and every tail that moves VK or VKR is 3/4 of what it was, so
the loop's gains in k, and with them the table's fractions of f, are meant to stay as they were;
the AC runs were not repeated for this either.
The crossover and the margin hold their fractions of f on both ranges and every corner, because
every gain is a ratio of currents in weak inversion. The zero
is read where the integral and proportional parts are equal, on a grid of 20 points a decade. The first
cut's estimate was a crossover near f/6 with about 21 degrees. With the ripple pole near f/5,
the 13% 4f ripple of IDET moves k by about 0.004% (AC run at 4f, tt and ss_hot).

Start and step
--------------

At commit 8178975 (`signoff sim signoff/yamquad.toml BENCH --corner C -j 1 --samples 0`,
schematic) the whole circuit gives:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - top settle (cycles)
     - largest output (uA)
     - f (MHz)
     - settled DC (uA)
   * - tt
     - 50.9
     - 0.97
     - 8.06
     - -0.025 to -0.011
   * - ss_cold
     - 76.1
     - 1.16
     - 7.71
     - -0.029 to -0.008
   * - ss_hot
     - 77.7
     - 0.92
     - 6.65
     - -0.030 to -0.016
   * - ff_hot
     - 99.2
     - 2.29
     - 8.16
     - -0.031 to -0.018

amp5m reads 0.98 uA at tt at 309.4 uW, 1.02 to 1.03 uA at ss_cold and 1.09 to 1.10 uA at ff_hot,
where its largest output from EN is 1.72 uA. agcstep overshoots 22.9% (up) and 20.0% (down) at tt
(commit 112bf02, which differs only in the capacitor on INN), and agcstep16 20.9% and 97.6% at
tt. Both miss 20%. A proportional tail of 3 I_B/64 met both at tt but lengthened the start to
117 to 164 cycles (Design failures, Amplitude-loop overshoot), so it was not kept.

Hold and release
----------------

yq_ctrl asks for a hold with HOLD: at once when EN falls, and for two clocks on a range change,
while every range switch is open. HOLD falls as soon as EN rises. yq_agc turns this request into
HOLDC, the hold of the core, which rises with HOLD and falls on the later of two conditions:

- Timer. TM is precharged while HOLD is high and then discharged by I_B/16 from IT. Its swing to
  the threshold of a long inverter, about 1.1 V on 0.2 pF, takes about ten core cycles on every
  range, because both the discharge current and the core's frequency follow I_B. While the bias
  is still rising, IT is small and the timer runs late, never early.
- Preset. The preset follower's two branch currents are each compared with 0.575 of its tail. AT
  is high while neither side exceeds that, which holds VK within about 11 mV of its preset. A
  second timer (TU, about three cycles) must run out while AT stays high, because VK passes
  through the window while it tracks a moving VKR. A follower whose tail is starved at the
  lowest settings reads as ready, and the timer then decides alone.

A latch set by the two conditions and cleared by HOLD drives HOLDC. The release is gated in the
circuit and waits for no clock. The preset condition is needed with AGC_ON low too, because the
loop-disable tie closes only once the core runs.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Node
     - Follows
     - Used by
   * - HOLD
     - request
     - TM and TU precharge, standby bias of VKR, latch reset
   * - HOLDC
     - gated hold
     - core quench and start kick (yq_core's HOLD port), preset follower and comparator tails
   * - RUN
     - inverse of HOLDC
     - integrator tail and fast attack (both also gated by AGC_ON), comparator pull-downs,
       loop-disable tie

The proportional tail runs through the hold. A tail switched at the release kicked VKR by
about 30 mV at 5 uA, and the preset follower tracks VKR whatever the proportional path puts
there. The follower's mirrors are turned off at their gates when HOLDC falls, so it leaves no
charge on VK. Its tail node rises about 0.3 V when the tail opens and lifts VKR through XB1's
gate; XCQ takes the same charge back from VKR on the falling HOLDC. The kick left on VKR at the
release is 13 mV at 5 uA and 50 mV at 1.6 nA, where it decays within a fifth of a cycle.

Loop disable
------------

With AGC_ON low the loop is open once the core runs: a transmission gate (XSO, XSOP) ties VK to
VKR while RUN is high, the integrator's tail and the attack are switched off (XTS2, XAS3), and the
proportional pair's detector input is switched from IDET to IR (XPG1, XPG2), so the pair stays
balanced and VKR no longer follows the amplitude. The core then runs at k for VK = VKR: in
the disable benches at 5 uA it clips at about 2 uA, and in openloop at 2 MHz one phase clips at
tt and the core dies at ss_cold (CI run of 97ff8c7). Through reset, standby and every hold the tie is
open and the preset follower sets VK as with the loop on. A tie that closed whenever AGC_ON was
low held C_AGC at a VKR near VSS through the reset after power-up, and one nfet with its gate at
VDD hardly conducted at 1.1 V (Design failures, Loop still acting with AGC_EN low, and Start from
0 V released far under the preset).

Standby
-------

IR flows in standby, because the reference mirror of yq_bias is not switched by RSEL. While HOLD
is high, a leg from IR (IR/6.25, 0.17 uA) keeps the VKR stack where the held core at 5 uA on
divide-by-1 puts it, and the preset follower, whose tail is IR, keeps VK at its preset above it.
Neither node has to be restored after EN. The leg stays on for about 0.6 us after HOLD falls (LD,
discharged by IR/8) and gives only what the fixed part of the VKR current still lacks, so VKR
does not dip while IT comes up. At lower tunings VKR then settles to its own level and the
follower slews VK after it, at about 0.5 V/us, within the timer's ten cycles. The leg must end
well inside the timer at the top of each range (Design failures, Standby leg of VKR ending at the
release).

Preset
------

The loop gain of the two cells is (k g)^2, and the plan sets the preset as a loop gain near 1.08;
the fixed step gives more at tt and ff_hot. The
follower's input pair is four units against three in weak inversion, which holds VK at
n V_T ln 4/3, about 12 mV, above VKR. The halves' gain at k = 1 follows the supply: a copy of the
cells bench that prints the halves' gains (`--at vdd=1.62,1.8,1.98`, commit 112bf02, schematic)
gives 1.008, 1.056 and 1.100 at tt, 0.990 at ss_cold and 1.62 V and 1.116 at ff_hot and 1.98 V.
The running core settles with VK at +1.9 mV from VKR at ss_cold, -15.1 mV at tt and -32.7 mV at
ff_hot (top on the circuit of commit 24f7b3c, the steering tail of 0.8 I_B, drawn core, mean of the last 3 us). The
fixed preset therefore starts the core about 10, 27 and 45 mV above its operating point, a loop
gain near 1.09 at ss_cold, 1.25 at tt and 1.45 at ff_hot with k_v at 4.4 per volt (linear in VK, so
the last is high). At tt and ff_hot the start
overshoots (signoff/pending, top_start_peak). A preset that follows the halves' gain needs a core whose halves' gain does not
follow the supply, or a replica of a half. Both were measured in scratch copies and neither is
built (Design failures, Preset that does not follow the halves' gain over the corners).

The follower's offset was estimated by hand from the kit's mismatch coefficients for the 5:2
pair (about 3.4 mV um for nfet_01v8, and 5 mV um taken for pfet_01v8_lvt): 1.4 mV sigma, of
which 0.5 mV from the input pair. Three sigma, about 4 mV, moves k by about 0.018. No Monte
Carlo run was made, and the 4:3 pair (64 and 48 um2) was not estimated again.

Fast attack and clamp
---------------------

A core that starts clipped, or a preset well above what the core needs, leaves the loop far from
its operating point, and the integrator alone moves VK at 9 I_B/256 on 24 pF. A current comparator
(IDET/8 against 1.2 IR/8, about 1.35 IR with its mirror errors) switches a further 3 I_B/48 onto
VK while the detector reads above that level, so VK falls up to 2.8 times faster. It is off while the
core is held, at the loop's operating point and in the agcstep reference steps (10%). At
3 I_B/32 it took a mismatched chip's VK some 15 mV under its unity point after the start's
overshoot; the silent core's detector still reads 0.3 to 0.4 IR, so the integrator lifted VK back
too slowly and the chip squegged. At 3 I_B/64 the amplitude at 200 kHz and ff_hot, which the
attack sets there, rose over 1.1 uA (Design failures, Sample 12 of top squegs).

The upper clamp takes twice the integrator's current off VK above VCLH, which sits on a replica
of the VKR stack at 1/64 of its W/L: 2 n V_T ln 64, 0.3 V, above a silent VKR in weak inversion,
and more at 5 uA, where the narrow replica is in moderate inversion. Its pair then draws under
0.2% of its tail at the operating point. The lower clamp is not built.
