Design failures
===============

Each note gives a failure met while building the first cut, its cause and the fix that the
design now carries. Runs are schematic runs at the typical corner.

Core clipped instead of settling
--------------------------------

The first whole-circuit runs grew until the class-A core clipped. The cells carried large
mirrors and loop devices whose nodes lag the state node, so each cell had more than 15 degrees
of excess phase at its -3 dB point and the loop needed a larger gain swing than the steering
pair gave. The loop devices and mirrors were shrunk and the steering pair widened. The lag is
still there (DR12 in the design review) and must be budgeted when the devices grow for matching.

Gain steering with the wrong sign
---------------------------------

The steering pair first took its current from the wrong side, so a rising VK lowered k and the
amplitude loop had positive feedback. The pair now takes (0.4 I_B)(1 - tanh) back from a fixed
1.4 I_B on the DK node, so VK above VKR raises k.

Output stage out of headroom
----------------------------

With the forcing device of yq_out's input pair driven from XIN directly, the input node had too
little headroom on the lowest range, where the shared source S1 rises to 0.45 V at 5 nA. The
forcing device is now driven through a source follower that keeps XIN a V_GS above its gate.

Preset too weak to reach its level
----------------------------------

The first preset sourced a current that tracked I_B onto the 24 pF of C_AGC and moved VK by
only a few tens of millivolts within the hold. A follower with a tail taken from the reference
replaced it.

Detector read the core's DC shift as amplitude
----------------------------------------------

In the osc2m run the core stayed silent after HOLD released, with both outputs about 0.5 to
1 uA off zero. Below k = 1 the DC point of the loop moves away from I_B (the fixed point of
the two cells is 2h I_B / (1 + h^2) with h = 2k - 1), the rectifier reads that offset as
amplitude, and the integrator stops. During HOLD the proportional path also read the offset of
the quenched core and lifted VKR, and the preset, referred to a separate copy of the silent VKR,
ended 60 mV below it. The preset follower now takes VKR itself through a 2:1 input pair, so VK
starts n V_T ln 2 above VKR whatever VKR has reached, its tail is 4 IR so that it slews C_AGC
within the hold, and the proportional path is off while HOLD is high. A dead core can still
fall into the offset state. The modes and recover benches show whether it restarts, and a
detector that ignores the DC shift is listed as pending.

Rectifier built class AB
------------------------

The plan asks for a class-A full-wave rectifier. The first cut idles each diode and its copy at
IQ = INR / 128 and conducts one side at a time, which is class AB. Its mean is within 3% of the
ideal at the typical corner except at half amplitude on 10 kHz (3.0% high), from the rectifier
alone. The choice stays open until the amp_10k and amp_200k rows are met.

Controller image runs once a process
------------------------------------

The tuning pass first used alterparam and reset. After a reset the Icarus image of yq_ctrl in
d_cosim refuses to run again ("This VVP simulation has already run and can not be reused"),
and the controller's inputs come back as zero, so the second run had no controller. Every
tuned bench now stops the transient at the end of the tuning stretch, alters ITUNE and resumes,
and EN falls and rises again after the stop so that the chip restarts at the tuned current.

Tuning formula inverted
-----------------------

The first tuned benches scaled ITUNE by the measured over the wanted frequency, and osc2m ran
at 3.19 MHz. ITUNE is now scaled by the wanted over the measured frequency.

Amplitude 16% low
-----------------

Once the core started, osc2m and amp5m settled at 0.84 uA at tt against 1 uA. The detector
reference was set at 14/11 IREF, the ideal 4/pi of a perfect rectifier, and the rectifier and
normalizer copies read low by about that much. One more unit in the reference mirror makes it
16/11 IREF, and both benches now read 1.02 to 1.03 uA at tt. The error at 200 kHz and 10 kHz is
not covered by this trim.

Tuning stretch too short at the slow corners
--------------------------------------------

osc2m at ss_hot stopped with no frequency. The tuning stretch counted 40 rising zero crossings
after 16 us within a 40 us stop, which needs more than 1.67 MHz, and the core runs slower there
at the first-guess ITUNE. osc2m and openloop now count crossings 20 to 30 and amp5m crossings
10 to 30. amp200k now reads its ten cycles later in a longer stretch, after the start
transient, which took it from 228 kHz to 214 kHz. It still runs 7% high, because its amplitude
has not settled when the cycles are read.

Cells bench found no cell under signoff
---------------------------------------

The cells bench instanced yq_core_cell, which lived inside cells/yq_core.spice. signoff copies
only the listed cells that a deck instances, so the run stopped at "unknown subckt". The cell
now has its own file and is a listed cell.

Standby operating point at ss_hot
---------------------------------

With EN low the controller opens every range switch, so I_B and every copy of it are zero and
the tail and clamp nodes of yq_agc float between devices that are off. At ss_hot the first
operating point of top, osc2m and amp5m failed with a singular matrix at the clamp reference
diode and "timestep too small" at the clamp tail. That diode was 0.42 um wide and 20 um long,
and a plain ngspice run at ss rejects the kit's bin for that size as fatal (Pclm below zero).
The diode is now 8 um long like the VKR diode, at ten times the fixed current, which keeps VCLH
n V_T ln 10 above a silent VKR as before. Every run also gives each node 1 TOhm to ground through
ngspice's rshunt option, which moves the smallest bias current (1.6 nA) by under 0.1%. Defining
the floating nodes in standby in the circuit itself is listed as pending.

Core dies after the kick at ss_cold
-----------------------------------

At ss_cold the top bench showed a burst after the kick that decayed within two microseconds,
and the outputs then sat 1.3 uA and 1.7 uA below zero. The operating point showed the cause.
yq_out holds its input node XIN two gate-source drops above ground (the follower and the forcing
device), which at ss_cold and 1.62 V put XIN at 1.53 V and left the core's output copy with
0.09 V across it, in triode. The bias-restoring steering pair tried first (a second pair that
adds 2 (I_B - I_K) to each cell's output) did not help, because the DC shift was not the cause,
and was not kept. The forcing device is now four times wider and the follower is a low-V_T
device (nfet_01v8_lvt), so top oscillates at ss_cold (7.95 MHz at 5 uA) and osc2m keeps its
typical amplitude.

Outputs drove the loads in standby
----------------------------------

With EN low the range switches are open and I_B is zero, but I_N still came from IREF, so each
normalizer multiplied by I_N / I_B with nothing below it and drove about 25 uA into its load (tt,
osc2m before EN). Each open phase of a range change did the same in spikes up to 30 uA. A NOR of
the four range selects now opens the I_N reference and pulls the I_N copies off while no range is
selected, which leaves 0.66 uA at the outputs in standby. A negative spike of about 25 uA is left
at each enable, while I_B rises behind an I_N that is already on, and is listed as pending.

Amplitude-loop overshoot
------------------------

agcstep overshoots 44.5% on the upward ASTEP step and 48.3% on the downward one at tt, against
20%. Two attempts were run on agcstep at tt. Halving the integrator tail (zero at half the
frequency) gave 18.2% and 38.0%. Doubling the proportional tail without its fixed part raised
VKR so far that the core stopped. Neither was kept, because the slower integrator lengthens a
settle count that already misses.

Later the integrator tail went to 3 I_B/64 for the start, and agcstep gave 22.9% (up) and 20.0%
(down) at tt at commit 112bf02, agcstep16 20.9% and 97.6% at tt at commit 8178975
(`signoff sim signoff/yamquad.toml BENCH --corner tt -j 1 --samples 0`, schematic). Three
attempts on the proportional tail, each with its fixed part lowered by the rise of the pair's
balanced share so that the running VKR current stays at I_B/16:

- 3 I_B/64 (commit 324919d): agcstep 16.6% and 18.7% (on 112bf02's other cells), agcstep16 10.0%
  and 12.7%, but top settled in 116.9 cycles at tt, 164.4 at ss_cold and 141.9 at ss_hot (82.3 at
  ff_hot). The proportional path now catches the start at about 65% of the amplitude, and the rest
  follows the PI zero at about f/210, some 33 cycles a time constant. A 5:3 preset follower brought
  tt to 52.1 cycles but ff_hot to 123.3 with a largest output of 1.90 uA, and a 2:1 follower left
  ss_cold at 140.0 cycles.
- 5 I_B/128 (a scratch copy of 8178975): agcstep 17.1% and 19.3%, agcstep16 15.6% and 43.7% at tt.
- I_B/32, as built: the figures above.

The settle count is kept, so both rows stay pending. The down step on divide-by-16 is the one that
needs the proportional gain; the start needs a preset that lands near the final amplitude at
every corner, so that the PI tail is short.

CI took 69 minutes
------------------

The first whole run of .ci/run took 4165 s on eight cores against the 30-minute aim. Each deck
stepped at most a 250th of its period, and the wrapper buffered CLK with two transistor inverters,
whose switching at every clock edge took more time points and Newton iterations than the held
core. The decks now step at most a hundredth of the period, and the controller's pins reach its
bridge through 1 kOhm alone. At tt the figures moved by 1.5% or less, except top's settle count
(228 to 181 cycles) and agcstep's overshoot (47% to 52%), which depend on where the loop's
ringing crosses its band (doc/benches.rst).

Headroom window caught a restart at ss_cold
-------------------------------------------

The top bench took the least V_DS of the translinear devices over a fixed 25 us to 45 us. At
ss_cold the first start after the HOLD release dies within about 2 us, VK climbs for some 15 us,
and the core starts again with a burst that takes the input device of cell A to 36 mV. With the
earlier wrapper the burst fell 5 us later and its least V_DS happened to clear 4 kT/q by 0.5 mV;
with the new one the margin read -58 mV, while the settled oscillation keeps 315 mV. The window
measured the start-up, not the running stack. The measure now takes the least V_DS from the
cycle where the amplitude has settled (the settle count's own point) to the end of the run, and
prints the least from the HOLD release beside it as vds_margin_start_mv, which is negative at
every corner (-170 mV at tt): the kick and the first cycles of every start drive the stack out
of saturation, part of the start-up that the settle row lists.

Mismatch samples that stop after the start
------------------------------------------

The commits that the notes on this fault name after c0e2740 (6d8087e, 47d7764, 8f075bf, a331248,
246981c, 0d8e3d0, d3ddc3c and 464f714) belong to a line of work that reached main in fewer
commits, 100a699 to 0bd6c16; each note says which circuit its runs had. The circuit of d3ddc3c
and 464f714 is that of 24f7b3c.

In the CI run of commit 5a8a65d, 7 of the 20 mismatch samples of osc2m at tt gave no oscillation in
the 40 us tuning stretch, and at e992a29 5 of 20. top over the same 20 samples at tt (`signoff sim
signoff/yamquad.toml top --corner tt --samples 20`, commit c0e2740, extracted core) oscillated and
settled in 10. Of the other ten, three stopped after a start that overshot and sat at a DC output
for the rest of the run, one crawled back, five squegged (the core died, VK crept up for some
20 us, the core restarted with VK well above its unity point, overshot and died again), and one
latched in a clipped relaxation.

Operating points of the whole circuit with VK forced against VKR, at the same seeds (a scratch
deck with the bench's instance order, so that the draws match; the dead sample's DC and IDET
matched its transient), showed the cause. Mismatch puts the core's DC point at 0.51 to 1.67 of
IBX, the output stage carries that as up to 1.4 uA of DC, and the rectifier reads |DC| as
amplitude. In the stopped samples the dead core's DC alone read as the reference or more, so the
amplitude loop settled with the core dead. In the squegging ones it read lower but slowed the
integrator while the core was silent. The same sample decks with a behavioural integrator that
nulled the DC of RP - RM settled in nine of the ten.

The tenth was yq_out's input loop, next note. Each yq_out now carries the output DC loop
(doc/output_dc_loop.rst), and the row top_mismatch_amp runs top over the 20 samples at tt. At
commit 6d8087e every sample oscillated and settled, in 59 to 151 cycles, but osc2m latched
clipped at ss_cold (the notes after the next).

Output stage input loop relaxing at low X
-----------------------------------------

Sample 13 of the run above latched: X_A sat at 0.47 of IBX, and during the hold the current into
yq_out's XIN relaxed at about 30 MHz while the core's own nodes stayed still. After the release
the core clipped in a relaxation at 5.6 MHz while IDET read about IR, so the amplitude loop held
it there. The stage alone (a scratch deck, ideal X and IBX at 5 uA, tt, schematic) relaxed for X
at 0.47 of IBX and below and was stable at 0.7 and above: XIN fell faster than XFT could pull XSH
down, the follower XFF cut off, S1 rose to VREF, IBX slewed to VDD and the output fell to zero.
0.3 pF from XIN to VSS stopped it down to X of 0.2 IBX but slowed the loop with X and raised the
stage's THD at 2 MHz from 0.49% to 1.20% (outstage, tt); a four times wider XFT stopped it at four
times the follower's current. 0.15 pF from XIN to XSH (XCB) holds XSH on XIN when the follower
lets go, carries no signal while it follows, and holds the stage stable for X from 0.1 IBX at
5 uA and 0.3 uA at tt, ss_cold, ss_hot and ff_hot (scratch deck), with the stage's THD unchanged
(0.48% at tt).

Fast tail acquiring the held core's DC
--------------------------------------

The output DC loop of commit 6d8087e had a fast tail of 3 I_B/16 that ran while HOLD was high, to
acquire the trim within the hold. In the CI run of 8f075bf osc2m at ss_cold latched in a clipped
oscillation at 1.76 and 2.17 uA, with 20 to 28% THD, 16.8 degrees of quadrature error and 0.34 uA
of DC, and amp5m at ff_hot rose to 1.10 to 1.11 uA. The held core's DC point is not the running
one's: at ss_cold the trim that the fast tail acquired differed from the running trim by 8 to
9 mV, so the stage's gain at the release was about 15% low, the amplitude loop wound VK up while
the output grew, and the start overshot into a clipped oscillation that held. Scratch copies of
osc2m at ss_cold (schematic blocks, extracted core): XQO's gate back on VREF still latched;
without XCB it settled; without the fast tail it settled at 1.06 uA with 1.61% and 4.12% THD and
2.34 degrees.

The fast tail was then taken out (commit a331248). The CI run of 47d7764 showed why it is needed:
every start then ran on the untrimmed DC, top at ss_cold latched clipped at 0.71 and 2.18 uA
with 0.38 uA of DC, VK winding up and a headroom of -181 mV, top at ss_hot settled only in 164
cycles after 13 us at +2.6 and -1.0 uA, and agcstep at ss_cold gave no step. The fast tail is
back. With the rectifier of the next note osc2m at ss_cold settles with it (`signoff sim
signoff/yamquad.toml top osc2m amp5m --corner tt,ss_cold,ss_hot,ff_hot --samples 0`, commit
0d8e3d0, extracted core): 0.99 uA, 1.48% and 3.84% THD, 2.19 degrees, at most 1.28 uA from EN,
and top settles in 91.2, 64.3, 92.3 and 87.7 cycles at tt, ss_cold, ss_hot and ff_hot.

Clipped sample held by the larger pedestal
------------------------------------------

While the fast tail was out, top over the 20 samples at tt (`signoff sim signoff/yamquad.toml
top --corner tt --samples 20`, the worktree of 246981c less the fast tail, extracted core)
settled in 19 samples, in 56 to 285 cycles. Sample 20 overshot at the start to 4 uA and stayed in a clipped
oscillation at 2.10 and 2.24 uA, with VK 73 mV below VKR and drifting down by 8 mV in 40 us. The
amplitude loop saw IDET at only 1.08 IR, under the fast attack's 1.35 IR. With the rectifier's
branch currents written out (a copy of that sample's deck), the max circuits' copies gave 3.45 uA
(I) and 3.11 uA (Q) and the pedestal replica 5.02 uA. The replica was a max circuit with
(RP + RM) / 2 of I on one side and of Q on the other, so it took 2.2 times the larger of the two
sums off IDET. In this sample the Q sum ran at 3.26 uA against 3.83 for I, and clipping swung
both sums by about 0.45 uA, so the replica took about 1.1 uA more than the two phases' own
pedestals: IDET read 1.53 uA where the two phases' rectified means give about 2.65 uA.

The replica's two drains are now joined, so it carries the mean of the two sums, the pedestal of
both phases; at equal sums it is the same circuit as before. The output copies of all three max
circuits go from 1.1 to 9/8 of the max (w=4.5), which pulls the amplitude down about 2%; with
the fast tail the amplitude at ff_hot had reached 1.11 uA. At commit a331248, without the fast
tail, top over the 20 samples at tt settled in every sample, in 71 to 287 cycles; at 0d8e3d0,
with it, see doc/output_dc_loop.rst, Runs.

Sample 20 clipped at 2 MHz beyond the steering range
----------------------------------------------------

osc2m over the same 20 samples at tt (`signoff sim signoff/yamquad.toml osc2m --corner tt
--samples 20`, commit a331248, extracted core) oscillates in every sample, but sample 20 stays in
a clipped oscillation at 1.82 and 1.92 uA with 10.4 and 12.9% THD after both starts, while the
other 19 give 0.57 to 1.57 uA. A copy of its deck with VK, VKR and the rectifier's inputs
written out shows IDET at about 2.1 uA, well over IR, and the fast attack pulling VK down at
about 6 mV/us from 12 to 36 us, to 160 mV under VKR, with the output still clipped. In top the
same sample settles only with VK about 150 mV under VKR. Its halves carry so much more gain than
the nominal ones that the fully steered pair does not bring the loop gain below one at 2 MHz.
The halves' gain spread comes from loop devices of 6 um2 against the 250 um2 that the matching
budget needs (signoff/pending, cell_gain_match). yq_core comes before the output stages in the
netlist, so its draws do not move with them: at commit 0d8e3d0 the same run gives 0.32 to 18.8
degrees over the 20, the other 19 give 0.50 to 1.50 uA, and sample 20 again stays clipped, at
1.51 and 2.30 uA with 10.1 and 11.7% THD. The steering range is now wider (next note).

Steering range for the gain spread
----------------------------------

With a tail of 0.6 I_B against a fixed 1.3 I_B the steering pair spans k of 0.77 to 1.30 (a DC
sweep of the pair at 2.4 uA and tt, 3.1 per volt at balance). Two wider ranges were run, each
with every tail that moves VK or VKR scaled by the inverse of the rise in k_v, so that the
amplitude loop's gains in k stay put. Changing the core's sizes reorders its extracted netlist,
so each run draws a new set of 20 chips and a sample number does not name the same chip across
these runs.

- Tail I_B against 1.5 I_B (k 0.54 to 1.50, 5.5 per volt) with a 5:4 preset pair. top at tt
  settled in 31 cycles with a start peak of 1.05 uA, and at ff_hot in 81 cycles. At ss_cold the
  core decayed after the release, grew 8 us later, overshot to 2.3 uA and stayed clipped, with
  0.38 uA of DC and VK still rising at the end of the run (settle 174 cycles, headroom -181 mV).
  osc2m over 20 samples at tt: 5 samples gave no oscillation in the tuning stretch and one
  relaxed at 0.23 MHz. In copies of two of their decks with VK, VKR, IDET and IR written out,
  IDET stayed up to 60 mV under IR, so the loop raised VK, but at about 1 mV/us from a release
  where the kick on VKR had left VK 16 to 22 mV under VKR; one sample started 110 us after the
  release with VK 45 mV over VKR. The same kick costs 1.75 times more k at this k_v, and XCQ
  sized to null it (2.3, 2.5 and 2.7 um in a copy of one deck) left VK 1 mV under VKR 3 us
  after the release and that sample still silent.
- Tail 0.8 I_B against 1.4 I_B (k 0.65 to 1.40, 4.4 per volt), 4:3 preset pair as before. This
  is built (commit d3ddc3c, drawn core). osc2m over the 20 samples at tt (`signoff sim
  signoff/yamquad.toml osc2m --corner tt --samples 20`): every sample oscillates and settles, at
  0.57 to 1.36 uA, with 0.90 to 14.9 degrees. Sample 20 of this draw starts at 3.7 uA and
  settles with Q flattened at -0.55 uA, 10.5 and 12.1% THD; sample 7 settles at 1.31 and
  1.33 uA with a kink in Q near -0.2 uA and 9.6% THD. top at tt, ss_cold and ff_hot
  (`--samples 0`) settles in 86, 58 and 85 cycles with start peaks of 1.96, 1.09 and 2.92 uA.
  top over the 20 samples at tt was stopped after the nominal run and samples 1 to 7: each
  settles, in 65 to 129 cycles, at 0.63 to 1.29 uA, with start peaks up to 3.37 uA. The CI run
  of commit 464f714 ran the whole row (next note).

Sample 12 of top squegs
-----------------------

In the CI runs of commits 464f714 and 660a1e8, top over the 20 samples at tt (row
top_mismatch_amp) gives a settled amplitude in 19 samples (660a1e8: 0.63 to 1.29 uA, 65 to 185
cycles). Sample 12 squegs in both: after its start the core dies out, grows again about 9 us
later to 1.4 to 1.7 uA and dies again, to the end of the run, and its outputs carry about 0.2
and 0.12 uA of DC between the bursts.

A copy of its deck (seed 12, the circuit of commit 24f7b3c, KLU) with IDET, IR, the attack's
switch and both output DC loops' trims written out shows the cycle, read in 1 us windows:

- The chip's unity point lies near 15 mV under VKR, as the nominal chip's does. Each burst grows
  while the integrator is still lifting VK, and peaks with VK about 10 mV under VKR.
- The peak reads above 1.35 IR, so the fast attack (3 I_B/32 on 24 pF, about 20 mV/us at 5 uA)
  runs for 0.3 to 1 us and takes VK to about 30 mV under VKR, 15 mV under the unity point.
- With the core silent the detector still reads about 0.4 IR: V(IDET) sits 31 to 34 mV under
  V(IR). The integrator's pair is then far from full swing and lifts VK at only 2.7 mV/us, so
  the core decays for about 5 us, down to 0.01 uA, before VK is back at its unity point.
- The next burst grows from 0.01 uA, which takes some 3 us more, and VK passes its unity point
  by about 5 mV before the detector sees it: the start overshoots and the attack fires again.

Each output DC loop holds its trim (VS 8 and 13 mV under VREF) through the cycle, so the silent
reading is the rectifier's own error, its copies against its pedestal replica and the loops'
offsets, which this run does not separate. The cycle needs both the attack's dip under the unity
point and the slow lift.

The same copy on the circuit of commit 453b303 (sample 12, tt) squegs as before, and shows where
the silent reading comes from: with the core silent, the I phase's rectifier diodes sit 4.2 mV
apart (RPI under RMI) and the Q phase's 0.3 mV, so the I output DC loop's offset and the
rectifier's copies leave a DC on the rectifier's input that reads as amplitude. Copies with the
attack's tail grounded and at half its width settle at 0.82 and 0.78 uA, the halved one within
about 15 us of EN. In 0.5 us windows, the start's overshoot at 8.5 us runs the attack at full
width for about 1.5 us and leaves VK 32 mV under VKR, and the core falls to 0.01 uA; at half width
the attack runs for about 2.5 us, VK reaches 27 mV under VKR, the core falls to 0.17 uA, and it
grows back, peaking at 1.08 uA before it settles, without firing the attack again.

A first mend, the attack's tail at 3 I_B/64 (commit 7f961dd), was run and taken out again in
64b5709. top over the 20 samples at tt (`signoff sim signoff/yamquad.toml top --corner tt
--samples 20`, commit 7f961dd, drawn core) settled in every sample, in 65 to 138 cycles, at 0.63
to 1.29 uA, and the nominal chip in 80.3 cycles at tt and 57.2, 79.1 and 85.1 at ss_cold, ss_hot
and ff_hot (86.2, 58.2, 86.0 and 85.6 with the full attack); recover settled in 62 to 82 cycles
and modes in 75 to 83. But the CI run of ccacd88, stopped after its amp200k, amp5m, osc2m, top
and agcstep runs, gave amp200k 1.113 and 1.118 uA at ff_hot, over the 1.1 uA of amp_200k, which
the full attack holds (1.05 uA in the CI run of 660a1e8): at ff_hot the attack, not the
integrator, ends each rise of the amplitude (Attack holding the amplitude at ff_hot), so a weaker
attack raises it. The squeg needs a mend that leaves the attack's level at ff_hot alone, or an
integrator whose offset at ff_hot is found and removed first.

Fix: the attack's tail at 3 I_B/48. Copies of the decks that signoff writes (the project's
.spiceinit in each run folder, drawn core) give, at 3 I_B/48: top sample 12 at tt settles in 168
cycles at 0.82 and 0.78 uA after one more burst, in which the core falls to 0.3 uA and does not
die; amp200k at ff_hot 1.084 and 1.085 uA and amp5m at ff_hot 1.079 and 1.087 uA, under 1.1; the
nominal top at ff_hot settles in 84.8 cycles. An attack graded with the detector's excess over
1.45 IR (a mirror of the excess driving the attack's switch, up to the same tail) was run first,
in copies without that .spiceinit: it settled sample 12 but put amp200k at ff_hot at 0.74 uA,
because on divide-by-16 its current at the threshold, which does not scale with I_B, outweighs the
integrator's tail there; it was not kept. `signoff sim signoff/yamquad.toml top --corner tt
--samples 20` on the fixed circuit (commit 97ff8c7, drawn core) settles all 20 samples, in 44 to
150 cycles, at 0.68 to 1.32 uA; sample 12 settles in 125 cycles at 0.71 and 0.68 uA (its
agc devices draw other mismatch than in the copy above, because devices were added to yq_agc).

Narrower forcing device for headroom
------------------------------------

While the headroom window still caught the restart burst at ss_cold, a narrower XQF1 (the device
that forces the input current through XQR1) was tried, to lift each cell's input node DR by a few
tens of mV. Three sizes were run (w=3 and w=2 at l=0.5, w=3 at l=1). The cells bench read a lower
low-pass gain at tt (0.943 and 0.929 at w=3 and w=2, against 0.960), 0.86 to 0.88 at ss_cold,
the long device raised the excess phase to 21.4 degrees at ff_hot, and top at ss_cold gave fewer
than 10 cycles with all three. The loop gain at ss_cold appears to have no margin for a smaller
forcing device, so XQF1 stays at w=6 l=0.5; the headroom was a fault of the window (see above).

amp10k misses 10 kHz at ss_cold
-------------------------------

At ss_cold the tuning stretch reads 9.2 kHz between 707 us and 1034 us, from about 190 us after the
HOLD release at 517 us, while the output is still clipped (-2.5 to +1.9 uA). After the retune the
clipped output decays over milliseconds and the frequency drifts up to 12.8 kHz at the end of the
run, where the amplitude is read (1.80 to 1.83 uA). The tuning reads the frequency of a core that
has not settled. No fix is made yet: the settling of the amplitude loop on the slow ranges is the
cause, and a longer tuning stretch would only hide it at a large CPU cost.

Matching trial with copies of another length
--------------------------------------------

The first four-times sizing tried for matching (commit 719f548, reverted in ef9de9e) drew the tau
and gain sources at 16/2 and 20.8/2 while their reference XPB stayed at 8/1. The same W/L at
another length has another threshold, so I_tau fell from 2.8 to 2.0 uA and f_loop from 5.10 to
3.45 MHz, which first read as the cost of the area. The second trial (cc32918) scaled every copy
on PB together with XPB, and the cells bench's own copies with them.

Harmonic distortion at 2 MHz
----------------------------

osc2m at tt gave 0.76% THD on I and 1.81% on Q against 1% (`signoff sim signoff/yamquad.toml osc2m
--corner tt -j 1 --samples 0` on commit 10abdbf, schematic), at 1.12 uA of output and a modulation
index of 0.64 in the core. To find where each harmonic enters, we ran the deck of that run with 0 V
sources in series with XA and XB, with the drains of XQO, XPI, XQS1 and XQN in yq_out and with the
output pair, input device and XQO2 of each cell, and with the state, reference and output nodes
saved. That instrumented deck is not kept in the repository. The table gives the harmonics in % of
the fundamental over the last 8 cycles, before (10abdbf) and after (71a96de) the fix below, both at
tt.

================================  ============  ============  ============  ============
Point (I / Q)                     h2            h3            h4            THD
================================  ============  ============  ============  ============
state current 2k I_LP, before     2.34 / 1.83   0.23 / 0.15   0.13 / 0.16   2.35 / 1.84
state current 2k I_LP, after      2.21 / 1.73   0.20 / 0.14   0.12 / 0.14   2.22 / 1.74
class-A copy XA / XB, before      1.12 / 1.79   0.10 / 0.30   0.18 / 0.12   1.14 / 1.82
class-A copy XA / XB, after       1.06 / 1.68   0.09 / 0.27   0.16 / 0.11   1.08 / 1.71
normalizer output XQO, before     1.25 / 2.22   0.21 / 0.41   0.18 / 0.12   1.28 / 2.26
normalizer output XQO, after      1.10 / 2.01   0.20 / 0.39   0.15 / 0.12   1.13 / 2.05
output pin, before                0.27 / 1.65   0.62 / 0.73   0.34 / 0.04   0.76 / 1.81
output pin, after                 0.85 / 1.75   0.30 / 0.46   0.18 / 0.09   0.92 / 1.81
================================  ============  ============  ============  ============

The state currents and the core's copies carry most of the second harmonic, so it enters in yq_core
(see below). The output stage adds the same error to both phases, 0.88% of h2 and 0.67% of h3
before the fix, taken as the difference of the harmonic phasors at the pin and at XA or XB. That h2
lies nearly opposite to the h2 of XA and cancels most of it on I. The h2 of XB lies 115 degrees
away, so Q keeps it. This is the whole difference between I and Q, because the two stages, their
loads and the rectifier's inputs are alike. The fifth harmonic stays under 0.12% at every point.

The outstage bench drives both stages and the rectifier from ideal class-A inputs at the plan's
operating point (I_B = 1.1 uA, I_N = 2 uA, m = 0.5, 2 MHz), so every harmonic at its pins is the
stage's own. It and copies of it with single nodes held by ideal sources (not kept) split the
stage's error:

- The input pair runs at 2.4 times the inversion coefficient of the output pair (W/L 8 at 1.1 uA
  against W/L 32 at 1.8 uA), which expands the law. With the drain of XQO and the IBX node held
  ideal this gives 1.2% of h2 at the normalizer output at m = 0.64.
- The drain of XQO is PO, which swings 50 mV with the log of the current, and its drain-induced
  barrier lowering compresses the law by about two thirds as much. The two largely cancel, so
  matching the inversion coefficients alone (XQA and XQB at w=8) raised h2 and was not kept.
- The diode of the output mirror (four w=4 l=1 PMOS gates on PO) is charged through a conductance
  that follows the signal. This was about half of the stage's h3.
- The pin switches (w=0.42) put about 30 kOhm between D and the pin at tt, and far more at ss_cold
  and 1.62 V, where their PMOS is all but off. D swung 55 mV at tt and up to 175 mV at ss_cold (m =
  0.64), and the I_N sink and the push copy lost current to that swing.

The fix is in yq_out: the output mirror is w=2 l=0.5 (same W/L, a quarter of the gate area) and the
pin switches are w=8. The mirror keeps its W/L and the switches carry only the output, so the
supply current of the stage is as before (not measured). The stage alone gives, from `signoff sim
signoff/yamquad.toml outstage --corner C -j 1 --samples 0` on commit f293dba, and with the same
bench on the cells of 10abdbf for the figures before (THD with h2 and h3, in %):

=========  =====================  =====================
Corner     Before                 After
=========  =====================  =====================
tt         0.66 (0.56, 0.33)      0.37 (0.32, 0.18)
ss_cold    5.21 (2.51, 2.84)      0.23 (0.19, 0.10)
ss_hot     1.84 (1.82, 0.08)      0.32 (0.25, 0.19)
ff_hot     0.66 (0.57, 0.33)      0.20 (0.05, 0.19)
=========  =====================  =====================

In the whole circuit the stage now adds 0.22% of h2 and 0.32% of h3 to each phase, in place of
0.88% and 0.67%. I rose from 0.76% to 0.92%, because the stage no longer cancels the h2 of XA. The
stage still misses its 0.2% share at tt. The h2 left is the balance of the expansion against the
drain modulation of XQO, and holding the V_DS of XQO (which needs a lower VREF to leave room for a
cascode) is the next step. A first try, with cascodes gated by INN on XQN, XQO and the I_N sinks
and a low-V_T mirror to lift PO, gave 1.96% at tt in the stage bench and an output DC of 0.42 uA,
and was not kept. The stage's gain is 0.90, so the amplitude loop runs the core at m = 0.56 for 1
uA out.

The second harmonic that is left comes from yq_core and grows with the core's modulation index.
With 0.3 uA added into IDET in the instrumented deck, the output fell to 0.86 uA (m = 0.48) and the
copies gave 0.80% (XA) and 1.36% (XB) of h2, so Q misses 1% even at the plan's m = 0.5. Each cell's
I_K (the current of XQO2) carries 12 to 14 nA at f, 1.2 to 1.4% of its value. Since I_K multiplies
the state, that alone is worth about 0.65% of h2 (half the ripple, an estimate). We expect the
cause in the capacitance of DK, which the forcing of XQO2 moves with the signal, but did not
isolate it. Each cell's VR carries 0.7 mV at f, but 10 pF on VRA and VRB cut that to 0.11 mV and
left the h2 of the copies as it was (1.14% and 1.82% against 1.06% and 1.68%), so VR is not the
cause. The amplitude loop is not a cause either: VK carries 3.5 uV at 4f, a ripple of about 1e-5 in
k. The rectifier reaches the outputs only through VK and was left alone.

osc2m at the other corners (same command, 10abdbf before, 71a96de after, f293dba for ss_hot) gave
0.61% and 1.12% at ff_hot before, 0.98% and 1.19% after. At ss_cold and ss_hot the outputs clip at
about -2 and +1.7 uA both before and after, with the amplitude loop out of control (THD 17 to 83%
at ss_cold before and 17 to 75% after, and at ss_hot no figure before and 104 to 160% after). That
is a fault of the core and the amplitude loop at the slow corners, not of the output stage. The
change moved the output DC at ff_hot from 0.17 uA to 0.23 uA against 0.1 uA (the osc2m_dc row was
missed before), and at tt from -0.092 uA to -0.070 uA. At tt top and amp5m were run before
(10abdbf) and after (f293dba). top settled in 150 cycles against 146 before, with the start peak at
3.78 uA against 4.10 uA and the same 8.04 MHz. amp5m tuned itself to 4.92 MHz and read 1.09 to 1.10
uA at 298 uW, where before its tuning stretch gave 6.30 MHz at a lower ITUNE and 1.52 to 1.71 uA,
so the two are not alike. The mismatch samples and the other benches were not run.

Controller clocked twice on a clock edge
----------------------------------------

The first benches bridged the controller's inputs with a band from 0.4 to 0.6 VDD. Where a time
point fell inside the band the bridge passed an unknown value, and Icarus took 0 to x and x to 1
as two rising edges. The controller then counted up to twice as fast as its clock, and HOLD fell
5.25 us after EN at a 1 ns step, where the RTL gives 11.25 us. Every printed row passed. The
bridge now has a single threshold at half the supply, and a project test compares the
co-simulated edges with the RTL's at two steps.

No 10 kHz cycles at the typical corner
--------------------------------------

amp10k at tt on commit 40e6f07 (schematic, tuning stretch with VK, VKR and both state nodes
written out) shows the cause. In standby VKR sat at 0.917 V and the preset held VK 24 mV above
it. HOLD fell 1.25 us after EN, long before the divide-by-64 bias of about 6 nA had settled, and
VKR then fell with the log of its new current to 0.396 V within about 100 us. VK is moved only
by the integrator, whose tail of I_B/16 (about 0.4 nA) slews the 24 pF of C_AGC at about
37 mV/ms, so VK stayed about 0.2 V above VKR for milliseconds. k sat at its top, the core
latched with both outputs clipped at +4.5 and +5.2 uA, and the tuning stretch found no zero
crossing. ss_hot and ff_hot were not rerun for this note. The fix is the release of DR21: VKR
biased in standby, and HOLD released only when the I_B timer has run and VK is at its preset.

Preset set for the first-cut cell's gain
----------------------------------------

The 5:2 preset follower held VK 34 mV above VKR, a loop gain k g of 1.08 with the first-cut
cell's g of 0.960. The rebuilt core's halves have a gain of 1.056 at k = 1 (cells bench, tt), and
the running core settles about 11 mV below VKR, so the preset started the core 45 mV above its
operating point, at k g near 1.19. top at tt (schematic, commit 10abdbf with the merged blocks)
showed both outputs clipped at -4.1 and +3.0 uA from the release, a fall to 0.5 uA as the fast
attack pulled VK down, and 146 cycles to settle. A 4:3 follower holds VK about 12 mV above VKR,
k g near 1.08 at tt; the same run then settled in 54 cycles with a largest output of 1.15 uA.

Standby leg of VKR ending at the release
----------------------------------------

amp5m's first stretch at tt (2.56 uA on divide-by-1, about 5 MHz; a copy of the deck that signoff
wrote, with VK, VKR and the timer nodes written out) started at 3.3 uA. The leg that holds VKR at
its 5 uA level in standby ended 1.1 us after HOLD fell, as the I_B timer of about six cycles ran
out at that frequency. VKR fell 32 mV to its own level after VK had been preset, the follower (a
time constant of about 0.5 us on C_AGC) did not follow in time, and the core started at k g near
1.15. The leg now ends after about 0.6 us, the follower's output mirrors are doubled, and the
timer runs about ten cycles; the same probe then started without overshoot.

Preset that does not follow the halves' gain over the corners
-------------------------------------------------------------

The preset holds VK a fixed 12 mV above VKR, but the halves' gain at k = 1 runs from 0.99 at
ss_cold to 1.12 at ff_hot (cells bench, schematic, commit 8813681), so the loop gain at the
release runs from about 1.03 to 1.16. At ff_hot the core grows about 2.6 times a cycle, faster
than the amplitude loop can follow. osc2m at ff_hot (a copy of the deck that signoff wrote at
commit 8813681, tuning stretch with VK and VKR written out) clipped at -1.8 and +2.7 uA from the
release, the fast attack and the integrator then drove VK 18 mV below its operating point, and
the core fell to about 0.1 uA with the outputs offset by +0.22 uA, so they stopped crossing zero
and the tuning stretch found no frequency. At ss_cold the start is slow instead, the integrator
winds VK up by about 20 mV while the core grows, and the core then overshoots to 2.4 uA (top).
No fix is made yet: the preset step must follow the halves' gain, for example from a replica of a
half at the loop's operating point, and the planned fix was not designed in this round.

The halves' gain follows the supply, not the process. The cells bench with the halves' gains
printed (a copy of the bench, `--at vdd=1.62,1.8,1.98`, worktree at 112bf02, schematic) gives
1.008, 1.056 and 1.100 at tt, 0.990, 1.041 and 1.086 at ss_cold and 1.031, 1.075 and 1.116 at
ff_hot. The cause is the drain of each cell's output pair XQO1a and XQO1b, which is COMB, a PMOS
gate voltage below VDD, while XQO2 drains into DK at a fixed voltage. Three attempts were run:

- Low-V_T cascodes (w=24 l=0.5) between COMB and XQO1a/XQO1b and between CR and XRO1a/XRO1b,
  gated by VR, in a scratch copy of yq_core_cell. The halves' gain then moves 1.8% over the
  supply, but falls to 0.857 to 0.872 at tt, f_loop falls from 5.10 to 4.15 MHz and the excess
  phase rises from 15.9 to 21.4 degrees, because the cascode leaves XQO1 about 0.1 V of V_DS.
- The same cascodes gated by DK and DKR. The halves' gain then runs from 0.948 to 0.977 over the
  three corners and supplies (1.1% over the supply at tt), the excess phase is 16.7 degrees at tt
  and f_loop is 4.38 MHz. This is the change to make in yq_core, with the output pair's width
  trimmed back to a gain near 1.05; the preset's 4:3 follower would then need its step set again.
- A replica of the gain path at a quarter of the core's currents, in a scratch deck: a 1.3 I_B
  source, the steering pair, XQO2 with its forcing device and XQO1 into a PMOS diode at COMB's
  current density, all from IT. Its unity point came within 1 mV at tt, 7 mV at ss_cold and 15 mV
  at ff_hot of the unity point estimated from the cells bench's halves' gains with k_v at 2.5 per
  volt. With its I_K source at l=1 it
  followed the supply 1.5 times too strongly, and at l=4 it is closer but still over-tracks at
  ff_hot. The servo that would hold VK at the replica's k g of 1.08 through the hold was not built.

Output mirror: headroom at ss_cold against matching
---------------------------------------------------

The output mirrors of yq_out were taken from w=4 l=1 to w=2 l=0.5 for third harmonic, and back.
In the signoff run of commit 8813681 (w=2 l=0.5, schematic) top at ss_cold settled in 98.9
cycles, but osc2m at ff_hot found no oscillation in its tuning stretch and only 4 of 20 osc2m
mismatch samples at tt did. In the run of d3a2c58 (w=4 l=1) osc2m ran at every corner and 9 of the
first 16 samples oscillated, but top at ss_cold (1.62 V, 0 C) started into clipping at about
-2.7 and +2.3 uA and stayed there: VK sat 7 to 9 mV above VKR for the whole run, and the outputs'
extra zero crossings read as 22.4 MHz. With the same start the l=0.5 mirrors, whose lower
threshold leaves more V_DS, let the amplitude loop pull the core back; at l=1 the copies into
the rectifier appear to run out of headroom while clipped, so IDET no longer reads the
amplitude and the loop holds the latched state. This was read from the waveforms of top, not
from the rectifier's own nodes. No size was found that does both in the time left; a start that
does not overshoot (the preset note above) and a rectifier copy that keeps its V_DS when clipped
are the fixes to try.

Integrator tails starved at the cold corner
-------------------------------------------

With standard-threshold integrator and proportional pairs (nfet_01v8, W/L 24 in weak inversion),
the shared tails of both pairs kept only about 50 mV of drain voltage under the detector input at
ss_cold and 1.62 V, read from the operating point of a copy of the top deck at that corner on the
tree before commit 8813681 (schematic). The tail devices left saturation, the integrator's current
collapsed, and after a start that overshot into clipping the loop no longer pulled VK down, so the
clipped core was left alone. The pairs are now nfet_01v8_lvt at the same sizes, which gives the
tails about a threshold's difference more headroom; the mirrors above them were already
low-threshold. The latch at ss_cold that remains is a different fault (see the output mirror note).

Faster start against the amplitude step
---------------------------------------

The integrator tail XTI went from I_B/32 to 3 I_B/64 (commit 616c133) to shorten the start, and
top at tt settled in 41.9 cycles in the signoff run of commit d3a2c58. The same change raises the
integrator gain by half and moves the PI zero up against the crossover, so the phase margin thins.
agcstep at tt overshoots 23.1% on the upward step and 20.4% on the downward one in that run,
against 12.6% and 10.7% with I_B/32 and a settle count of 87.8 cycles in the run before the change.
The two rows pull the tail in opposite directions. A start that begins at the right loop gain
(a preset that follows the halves' gain) would let the tail go back to I_B/32, and the row
stays open until then.

Tuning stretch ended inside the hold at 10 kHz
----------------------------------------------

Once the hold ended on the I_B timer (about ten core cycles on every range), the release at
10 kHz came about 1 ms after EN. amp10k still took its tuning period from the first crossings after
the EN edge and stopped its tuning stretch before the release, so the crossings it counted came
from the held core and the bench reported no oscillation (DR20). The tuning stretch now measures
three periods from 1.3 ms and ends at 2 ms, and the measured stretch runs 100 cycles after its own
EN edge (commit d3a2c58).

Main job failing CI on a missed row
-----------------------------------

signoff sim exits with status 1 whenever a row of the bench it runs is missed, whether or not the
row is in signoff/pending. The first .ci/run on a clean clone of commit 6707c47 therefore stopped at
`make main`, where osc2m misses thd at tt, and never reached signoff run. .ci/run now prints the
main job's status and goes on; signoff run judges every row of that bench against the pending list
(commit 7fb5d2a).

Ten kilohertz run outlasting its time limit
-------------------------------------------

In the CI run of commit 7fb5d2a the amp10k runs at tt, ss_cold and ss_hot ended about 30 minutes
after they started without a waveform, so the bench gave no figure and CI took 4163 s. The record
is 12.1 ms, and a profile of its first 400 us at tt took 29.6 time points a microsecond: every
corner of the clock pulse is a breakpoint, after which ngspice restarts from a tenth of its last
step, and with 5 ns edges each edge cost about 15 points while the core at 10 kHz needs about one
point a microsecond. Edges of 50 ns took 22.6 points a microsecond in the same profile. The bench
clock now has 50 ns edges placed so that they cross VDD/2 at the times of the old ones, and
amp10k may run for 50 minutes. `signoff sim signoff/yamquad.toml amp10k --corner tt` on the tree
after that change (schematic, with six other simulations sharing the eight cores) took 31 minutes
and gave the bench's first figures: 10.8 kHz, 0.83 uA, a settled DC of 0.04 uA and a start peak
of 2.0 uA.

Output DC following the supply
------------------------------

The settled output DC ran from about -0.3 uA at 1.62 V to +0.3 uA at 1.98 V in the signoff run of
d3a2c58, and the rectifier read it as amplitude. We ran yq_out alone at its operating point (X and
IBX at 2.8 uA, I_N at 2 uA, the pin at 0.9 V through 20 kOhm, HOLD low) with the supply at 1.62,
1.8 and 1.98 V at each corner, schematic, in a scratch operating-point deck that is not kept. The
pin DC was -0.26, -0.12 and +0.03 uA at tt, -0.32 uA at ss_cold and 1.62 V and +0.12 uA at ff_hot
and 1.98 V. There were two causes:

- XQO drains into PO, a PMOS gate voltage below VDD, while the I_N sink XQS1 drained into the pin
  at 0.9 V. The pair devices move about 7% for 0.3 V of V_DS, and at l=2 with the same W/L they
  still moved 7% from 0.3 to 0.7 V, so a longer device does not help. At tt XQO ran from 1.63 to
  1.87 uA over the supply while XQS1 stayed near 1.86 uA.
- VREF sat on one diode in strong inversion, fed by XRP, whose current runs from 1.2 to 2.7 uA over
  the supply. VREF, S1 and S2 moved 0.2 V, and the input pair's V_DS with them. With VREF held by
  an ideal source the supply dependence halved.

XQS1 now drains into XPS, a twin of XPO, so the two sit at one V_DS at every supply, and half of
its current crosses to a cascoded NMOS mirror of gain two into the pin. 2 pF on PS filter the sink
to DC. VREF sits on two low-V_T diodes in weak inversion and moves 75 mV over the supply. The same
deck then gives -0.019 to -0.033 uA at every corner and supply. Tried and not kept:

- Low-V_T cascodes gated by VREF on XQO and the sinks, with a low-V_T output mirror for headroom.
  The DC held within 0.1 uA, but the stage alone gave 1.6% to 4.9% of h2 at tt (outstage), because
  the drain modulation of XQO no longer cancels the expansion of the input pair.
- The replica sink without its capacitor. The stage alone gave 1.24% of h2 at ss_cold against
  0.79% before, because S2 carries the signal into XQS1.
- A half-width copy (a w=2 diode against a w=4 copy) for the gain of two. It gave 2.75 and a DC of
  -0.66 uA, so every ratio is now a count of units.

The stage alone (`signoff sim signoff/yamquad.toml outstage --corner C -j 1 --samples 0`) gives a
THD of 0.92% at tt, 0.88% at ss_cold, 0.93% at ss_hot and 0.75% at ff_hot at commit 112bf02,
against 0.89%, 0.84%, 1.03% and 0.67% at 7fb5d2a, and 0.49%, 0.28%, 0.35% and 0.32% at 8178975
with the damping of INN described below. The whole circuit at 112bf02 (same command, top
and amp5m, schematic) gives a settled DC of -0.007 to +0.004 uA in amp5m at tt, -0.008 to +0.003
uA at ff_hot, and +0.010 to +0.030 uA in top at ss_cold.

Where the start clipped, as at ff_hot, top then gave spikes up to 6.7 uA (3.5 uA at d3a2c58). The
stage alone with its input clipped at zero (a copy of outstage with X = max(0, I_B (1 + 1.5 sin)),
not kept) showed the cause: while X is zero, IBX rises to a clamp V_GS above XIN and takes INN
down, and on the way out INN and FG overshoot, XFN pulls S2 down and XQO spikes to 28 uA at tt.
With the old VREF diode the same test gave 2.4 uA, and a capacitor on VREF did not help, so the
new VREF makes the spike larger, but the forcing loop through XLF and XFN is the part that rings. 0.5 pF on INN damps it: the spike falls to
4.1 uA at tt, and the stage's THD at 2 MHz and m = 0.5 falls as well. At commit 8178975 top at
ff_hot gives a largest output of 2.29 uA and settles in 99.2 cycles.

Rectifier pedestal following the supply
---------------------------------------

With the output DC fixed, top at ss_cold (a copy of the worktree with an earlier form of the new yq_out and
the old yq_rect, with IDET, IR and the rectifier's nodes written out) still settled at -1.18 and +1.65 uA,
with VK 8.7 mV above VKR and IDET equal to IR. The loop was not latched: the rectifier read a
1.4 uA output as the reference. yq_rect alone (RP and RM at 2 uA with 5 MHz of A in antiphase on
both phases, IDET held at 0.53 V, schematic, a scratch deck that is not kept) gave IDET as a
straight line in A over 0.5 to 1.4 uA of 1.22 A + 0.04 uA at tt, 1.10 A - 0.36 uA at ss_cold and
1.30 A + 0.41 uA at ff_hot. The winning drain of each max circuit sits two PMOS gate voltages
below VDD, 0.15 V at ss_cold and 1.2 V at ff_hot, while the output copies drain into IDET near
0.5 V. The pedestal in the max circuit's output therefore moves with the supply, and the plain
copies that took the mean (RP + RM) / 2 off IDET did not follow it.

A replica max circuit now takes the pedestal off. It is fed with (RP + RM) / 2 of I on one side and
of Q on the other, in which the signal cancels, so it carries the pedestal with the same errors. The
output copies are 1.1 times the max, which sets the amplitude against IR. The same deck gives an
offset under 0.08 uA and IDET at A = 1 uA of 1.28 uA at tt, 1.13 at ss_cold, 1.21 at ss_hot and
1.38 at ff_hot. The remaining spread of the gain, about 10%, comes from the same drain. (The
copies are now 9/8 of the max and the replica's drains are joined: Clipped sample held by the
larger pedestal.) Tried and not kept: four times the width in the max devices and the followers (ss_cold unchanged), output
mirrors at l=4 (VCI starved at ss_hot), and a replica at half scale with w=1 copies, whose narrow
devices left -0.42 uA of offset. The replica costs 4 uA, and the I_N sinks of yq_out 2 uA.

At commit 112bf02 (`signoff sim signoff/yamquad.toml BENCH --corner C -j 1 --samples 0`,
schematic) top at ss_cold settles in 77.1 cycles at 7.71 MHz with a headroom of 294 mV and a
largest output of 1.34 uA, and amp5m reads 0.99 uA at tt at 309.5 uW and 1.09 uA at ff_hot.

Drawn core below 5 MHz
----------------------

The first drawing of yq_core gave every net one track across a 400 um row and put each cascode
far from its mirror device, so most nets spanned 150 to 350 um of m3 with drops of 30 to 50 um.
The extracted core ran at 4.76 MHz at tt in the core bench, against 8.3 MHz on the schematic,
and found no frequency at ss_cold and ss_hot. With the extracted capacitances kept on the state
nodes alone the core ran at 7.1 MHz, and with all but those at 5.1 MHz, so most of the loss was
on the other nodes of the loop, with DK the most sensitive for each femtofarad. Each mirror device now sits beside its cascode, nets whose spans do not overlap
share a track, the rows are ordered for short signal nets, and neighbouring fingers of a unit
share one drop. The core bench gives 5.49 MHz at ss_hot (doc/layout.rst).

Halves of the drawn core set apart by couplings
-----------------------------------------------

A placement chosen only for short signal nets gave the extracted halves 5.3% of gain difference
and 1.04 degrees of lag difference at tt. The packing of the tracks had put QN, which only a
small sink holds, beside DK of cell a for a long run (13 fF) and nowhere near DK of cell b, and
had set VCA and VCB beside different neighbours. QN now has a track of its own, each state node
runs between two shields on VSS, and ballast track on COMBA and DRB evens the remaining loads
(doc/layout.rst, Balance of the halves).

Quadrature and distortion set by the drawn core's wiring
--------------------------------------------------------

With the one-row drawing the chip's osc2m at tt gave 2.50 degrees of quadrature error and 1.68%
and 4.32% of THD, against 0.79 degree and 0.49% and 1.53% on the schematic, although the halves
agreed within 0.1 degree in the cells bench. Removing the extracted capacitances of one group of
nets at a time showed that COMB, the replicas and DK carry the effect, and the state nodes and
bias nets none of it. Most of their wiring was in drops: every finger sat on its rail side, so a
narrow device's drop crossed the height of the widest one, beside its neighbours' drops. The
block is now folded into two tiers with every finger on the channel edge of its row, COMB, DK and
the replicas each in one tier, and the two cells' nets off neighbouring tracks. osc2m gives 1.56
degrees and 0.93% and 3.57% at tt (doc/layout.rst, Whole circuit with the drawn core).

Power over its row with the drawn core
--------------------------------------

In the CI run of commit e992a29 amp5m drew 343 uW at tt against the 320 uW row, which the
schematic met at 296 uW (d3a2c58). The extracted core runs at 6.70 MHz at 5 uA in top at tt,
against 8.06 MHz on the schematic, so amp5m's tuning pass asks for about 17% more I_B to reach
5 MHz, and every copy of I_B grows with it. The rectifier's pedestal replica and yq_out's I_N sinks
add about 6 uA. No fix is made yet: shorter wiring on the loop's nodes, or bias taken out of the
blocks that do not set the frequency, are the two ways left.

Circuit fault lost when the core was drawn
------------------------------------------

The planted fault uncascoded_copy patches cells/yq_core.spice. Once yq_core had its layout key,
every bench simulated the extracted netlist, so the patch no longer reached the cells bench, whose
runs then gave no half_gain (ngspice could not divide by the missing test current), and signoff
reported the fault as not caught in the CI run of e992a29. The fault is listed in signoff/pending
until it is moved to the layout script or to a block that is not drawn.

CI over its two hours
---------------------

CI must end within 120 minutes. With the 20 samples of top for top_mismatch_amp the CI run of the
mismatch mends did not: with eight runs at once on eight cores each top run took 22 minutes and
each osc2m run 13, so the 24 runs of each bench alone took about 850 core-minutes, and a copy of
agcstep at tt (1 ns steps) did not finish within signoff's 30 minutes beside eight other runs.
Most time points were set by the largest steps (a hundredth of the period) and, on the slow
ranges, by the clock's breakpoints, not by the circuit. The solver is now KLU (25% less CPU for
the same time points), the decks at divide-by-1 step at most a fiftieth of the period, the clock
is a sine without breakpoints, and the two signoff configurations run side by side. The figures
that the larger steps move are in the commit that made them (660a1e8): at tt top's amplitude
fell 0.9% and its frequency 0.1%, and osc2m's THD and quadrature moved by 0.02% or less and
0.01 degrees.

Tuned benches ran at the wrong frequency
----------------------------------------

The tuned benches stop after a first stretch, alter ITUNE to the scaled value and resume. With
the pulse clock the altered ITUNE did not hold: a copy of osc2m at tt with V(ITUNE) written out
showed V(ITUNE) back at its first value after the resume, and the chip ran at 1.79 MHz, as in
the CI runs of osc2m at tt before. The same deck with the sine clock keeps the
tuned ITUNE and runs at 1.96 MHz. Which of ngspice's steps drops the alteration was not found.
amp5m, amp200k, amp10k and openloop tune the same way and were not checked one by one; amp10k's
earlier runs printed 9.8 to 11.5 kHz. Their figures before commit 660a1e8 are not known to come
from the named frequency.

Tuning stretch that finds no crossings
--------------------------------------

In the CI run of commit 660a1e8 (sine clock, 10 ns steps) four of the 20 osc2m samples at tt
(5, 12, 14 and 18) printed "no oscillation in the tuning stretch", where all 20 had oscillated
in the run of 464f714. A copy of sample 5's deck with the early exit taken out and VK, VKR, IDET,
IR and the core's copies written out shows a core that does oscillate: it starts at 1.1 and
1.4 uA, dips to 0.26 uA at 20 to 24 us and settles at 1.19 and 0.98 uA by 36 us. The I output
carries -0.65 uA of DC from 12 to 20 us and -0.3 uA at 34 us, so while the amplitude is under
the DC it does not cross zero, and the stretch, which counts zero crossings 20 to 30 after
16 us, does not find the 30th before 40 us. The bench, not the core, misses these samples; the
tuning stretch needs crossings of the output's mean, and the output's DC during the start is the
design's own error (the settled DC rows judge only the end of the run).

Fix: osc2m's stretch counts ten periods between upward crossings of the I output's mean over 30
to 40 us, and quits when the output swings less than 0.2 uA there (commit ccacd88). A first fix
counted the upward zero crossings of the output's slope (commit 7f961dd); in clipped starts the
troughs came two to a period, and samples 14 and 16 tuned to 1.71 and 1.02 MHz. The mean's
crossings, read from the same records, give ten even periods in the nominal run and samples 2,
5, 13, 14 and 16, and samples 14 and 16 then run at 1.956 MHz. amp5m, amp200k and amp10k still
count zero crossings of the output.

Attack holding the amplitude at ff_hot
--------------------------------------

osc2m at ff_hot printed 1.00 uA at commit 453b303 and 1.08 uA at 7f961dd (`signoff sim
signoff/yamquad.toml osc2m --corner ff_hot`, drawn core), with one tuned ITUNE (1.150 uA) and
the same slow swing of the amplitude: per cycle, over the last 12 cycles, I runs from 0.99 to
1.13 uA at 453b303 and from 1.07 to 1.12 uA at 7f961dd, and the figure, the mean of the last five, depends on where they fall. A copy of
the ff_hot deck at 7f961dd with VK, VKR, IDET, IR and the attack's switch written out, read in
2 us windows from 60 to 130 us, shows why: VK sits 32 mV under VKR, V(IDET) sits 16 to 19 mV
over V(IR), and the attack's switch turns on about once every 8 us. The integrator balances
with the detector well over its reference, near the attack's level, so the attack, not the
integrator, ends each rise of the amplitude. A scratch deck of yq_agc alone (IT 1.25 uA, IR
1 uA, VK held 12 mV over VKR, IDET swept) puts the integrator's balance at IDET = 1.12 IR at tt,
0.96 at ss_cold, 1.07 at ss_hot and 1.34 at ff_hot, where ML sits 0.72 V over VK (0.27 V at tt):
the pair's drains and the mirror's sides sit at different voltages. Cascodes on the pair with
their gates on VKR and mirrors of l = 8 bring it to 1.00 to 1.06 in the same deck, but the offset
now partly cancels the rectifier's own spread over the corners (amp5m reads 1.01 uA at ss_cold
and 0.97 at tt with balances of 0.96 and 1.12), so removing it alone would spread amp_5m over the
corners; it is not built. The function row holds at ff_hot
with either figure; amp10k at ff_hot (1.86 to 1.90 uA in the CI run of 660a1e8) may share the
cause.

Sample 18 starting late at 2 MHz
--------------------------------

In the CI run of commit ccacd88, whose attack was at 3 I_B/64 (Sample 12 of top squegs), osc2m
over the 20 samples at tt tunes and measures 19 samples; sample 18 quits in the tuning stretch,
where its I output swings 0.015 uA peak to peak over 30 to 40 us. A copy of its deck on that
circuit, run to 130 us at the first ITUNE with EN held high and VK, VKR, IDET and IR written out,
shows a chip that starts late and then settles:

- It settles with VK 15.4 mV above VKR, at 0.70 and 0.84 uA: its halves carry less gain than the
  nominal chip's, whose VK settles about 15 mV under VKR, and its unity point lies above the
  preset of 12 mV.
- Within 1 us of the release (about 9 us) VK falls from 13 mV above VKR to 4.5 mV under it (VK
  and VKR were not read apart; doc/amplitude_loop.rst gives a kick on VKR at the release), so the
  kicked core (0.3 and 0.45 uA at 10 us) decays. The attack stays off from the release until
  the first peak near 55 us.
- The silent detector reads about 0.28 IR (V(IDET) 44 mV under V(IR)), and the integrator lifts
  VK by about 0.7 mV/us. VK passes 24 mV above VKR at 40 us; the core grows from 45 us, peaks at
  1.35 uA near 55 us and settles by about 100 us, some 170 cycles after EN.

The CI run of commit 64b5709, with the attack back at full width, gives the same in sample 18
(0.015 uA peak to peak over 30 to 40 us) and figures in the other 19. The tuning stretch reads
30 to 40 us and finds the core still silent. The chip oscillates and
settles, but not within the stretch, and so not within the 100 cycles of the settle row.

A copy of its deck on commit 64b5709 (the project's .spiceinit in the run folder, VK and VKR
written out apart) shows the release: VKR rises by 20 mV (0.952 to 0.972 V) as HOLDC falls and
relaxes over about 3 us, so VK - VKR goes from 12.5 mV to 5.5 mV under zero, and the kicked core
(0.27 uA) dies within 3 us; VK - VKR then climbs at about 0.7 mV/us and is about 21 mV at 38 us.
The same copy at 3 I_B/48 gives the same. On commit 97ff8c7 (`signoff sim signoff/yamquad.toml
osc2m --corner tt --samples 20`, drawn core) sample 18 still quits in the stretch, and the other
19 give 1.23 to 14.7 degrees at 0.55 to 1.44 uA. The 2 MHz setting's integrator tail (9 I_B/256
at about 1 uA) lifts C_AGC by at most 1.5 mV/us, and this chip needs VK some 24 mV over a silent
VKR, twice the preset's step. A smaller kick on VKR alone leaves it under that point; a preset
that follows the halves' gain (preset_tracking) is the candidate, and it is not built.

With the attack at half width, sample 20 starts clipped and is still clipped from 30 to 40 us,
so its stretch reads the clipped core's period and tunes it to 1.70 MHz; with the full attack
(64b5709) it tunes to 1.95 MHz. Its halves carry so much more gain that VK must
fall far under VKR (Sample 20 clipped at 2 MHz beyond the steering range); in the same run its
output stays clipped for about 30 to 35 us after each EN, and it settles at 1.36 and 0.77 uA
with 10.6 and 12.2% THD. VK was not written out in that run.

Start from 0 V released far under the preset
--------------------------------------------

A start from 0 V at the top setting (powerup: the supply ramped in 1 us through 0.5 Ohm and 2 nH
with 100 pF on the chip, no initial condition, RST_N released at 1.7 us, EN tied high) did not
oscillate within 45 us. A copy of that deck on the circuit before the fix (tt, drawn core, VK and
VKR written out) shows why: through reset AGC_ON is low, and the loop-disable tie, closed whenever
AGC_ON was low, held VK and C_AGC (24 pF) at VKR. VKR, which the standby leg lifts with about
0.2 uA, then carried C_AGC with it and both crawled up from VSS at about 6 mV/us. When HOLD fell,
the preset follower's input pair sat far below its range, its comparator read the starved tail as
ready, and the timer alone released the core at about 7.3 us with VK some 0.8 V under VKR (0.96 V
once VKR had settled); the integrator then lifts VK at about 6 mV/us, and the core is still
silent at the end of the run.

Fix: the tie closes only while the core runs with AGC_ON low (Loop still acting with AGC_EN low).
Through reset and every hold the follower alone presets VK, and VKR comes up on the standby leg
without C_AGC. Copies of the powerup deck on the fixed circuit (tt and the three other corners)
release the core with VK 24 to 29 mV over VKR at the fall of HOLDC. In the CI run of commit
97ff8c7 (drawn core) powerup settles in 114.9 cycles from RST_N at tt, 75.2 at ss_cold, 108.2 at
ss_hot and 115.1 at ff_hot, and powerup_en at tt 101.6 cycles after EN. The start is now set by
the follower's slew of C_AGC from 0 V: VKR is up about 2.3 us after the RST_N release, the
follower lifts VK at about 0.36 V/us and overshoots its preset by about 80 mV, and the hold ends
about 6.3 us after RST_N, against some 2 us for a start from standby. powerup_settle and
powerup_en_settle stay in signoff/pending. Output mirrors of sixteen in the follower (slew about
0.7 V/us) rang by up to 200 mV after the slew; they released the core later at tt (115.5 cycles)
and at ff_hot with VK some 35 mV under VKR, and were not kept.

A controller whose synchronizers fill while the reset is released, so that a pin held through
reset is seen on the sequencer's first clock, two clocks earlier, was run in the same copies: it
moved the release by about one cycle, because the follower's slew, not the controller, sets it,
and it was not kept.

Loop still acting with AGC_EN low
---------------------------------

With AGC_EN low the amplitude loop went on regulating. The tie was one nfet_01v8 with its gate at
VDD and its body at VSS between two nodes near 1.1 V, which hardly conducts, while the
integrator's tail and the fast attack were gated by RUN alone. In copies of the disable benches
on that circuit (figures below) ASTEP still raised the amplitude by 10.7% after AGC_EN fell, and
from power-up the integrator and the attack pulled VK and VKR together down to 0.17 V. The
openloop bench prints only the amplitude, which does not tell a disabled loop from a regulating
one.

Fix: a transmission gate ties VK to VKR while the core runs with AGC_ON low; the integrator's tail
and the attack each get a series switch on AGC_ON, and the proportional pair's detector input is
switched to IR, so nothing of the loop moves VK or VKR. The preset now gates the release with
AGC_ON low as well, so the tie closes on a preset C_AGC. The rows disable_tie, disable_astep,
disable_run_tie and disable_run_astep (signoff/yamquad.toml) read the largest |VK - VKR| from 1 us
after the release and the amplitude's change after ASTEP, from power-up (disable) and with AGC_EN
dropped while the loop runs (disable_run), and disable_vkr reads VKR at the end of the power-up
run. Copies of both decks at tt (drawn core): on the circuit before the fix, from power-up VK and
VKR sat together at 0.17 V, pulled down by the integrator and the attack, and the core clipped at
2.4 uA; after AGC_EN fell VK ended 15 mV under VKR (25.8 mV at most) and ASTEP raised the
amplitude by 10.7%. On the fixed circuit: 1.76 mV, VKR at 1.118 V and -0.19% from power-up, and
2.21 mV and -0.45% after AGC_EN falls; the open core clips at about 2.0 uA.
