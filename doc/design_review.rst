Design review
=============

The plan was read against the specification before any circuit was drawn, by readers who had no
part in it. They worked concrete cases by hand from the kit's model cards and ran no simulation.
A second reading added two cases on the loop's signal nodes and on the settle count. Each finding
below is kept with its failing case, its severity, the fix that the design now carries (or the
reason that it does not yet), and the test or run that covers it. Figures named here come from
the schematic at the typical corner, in the runs that the last column names, unless a line says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - A translinear loop of stacked devices on the common substrate obeys
       I1^n I2 = I3^n I4, which moves tau by n and adds about 2% of second harmonic in each cell
       and about 3% in the normalizer.
     - serious
     - Every loop in yq_core, yq_core_cell and yq_out is built from pairs that share a source.
       The cells bench reads tau at 0.93 of n V_T C_MIM / I_B (the remainder is gate and wire
       capacitance on the state node), not n times off.
     - cells bench, row cell_tau; thd, amp_10k and amp_200k rows
   * - DR2
     - At ss_cold and 1.62 V a branch with a stacked device and body effect needs 1.7 to 2.0 V.
     - serious
     - One V_GS per branch and sinks in moderate inversion. Once the amplitude has settled,
       the top bench reads a smallest V_DS of 478 mV above 4 V_T for the core's translinear
       devices at tt and 315 mV at ss_cold, the worst corner. From the HOLD release the least
       is negative at every corner (vds_margin_start_mv), as the start drives the stack out of
       saturation; that is listed under the settle row.
     - headroom row (top.vds_margin_mv) at every corner
   * - DR3
     - The cells' tau and low-pass gain are ratios of weak-inversion currents, so 0.8% match
       each needs loop devices of about 250 um2, whose gates then load the state node.
     - serious
     - Not met by the first cut. Its loop devices are 6 um2, so the cells bench reads a sigma
       of 4.5% in tau and 10% in gain over 20 samples. Enlarging them is the next step, and the
       lag that this adds is DR12.
     - rows cell_tau_match, cell_gain_match, quad_err_mismatch (pending)
   * - DR4
     - At ss_hot the kit's n of 1.42, moderate inversion and high MIM leave 5.1 to 5.6 MHz
       with the gates that DR3 needs, not the planned 8.3 MHz.
     - serious
     - C is counted as the whole state-node capacitance (three MIM units of 15.8 um, 1.5 pF).
       The top bench reads 8.37 MHz at 5 uA at tt, 6.88 MHz at ss_hot, 7.95 MHz at ss_cold and
       8.52 MHz at ff_hot.
     - f_top row at every corner; f_top_stretch printed
   * - DR5
     - A preset loop gain of 1.3 grows the envelope fivefold a cycle, clips the core in two
       cycles and leaves the integrator a long unwind.
     - serious
     - The core is quenched (k lowered by 0.4 I_B) while HOLD is high, and a follower presets
       VK n V_T ln 2 above VKR, about k = 1.1 at release, with the start kick on VCA.
     - settle row; modes and recover benches
   * - DR6
     - A 10% IREF step moves I_N and the detector reference together, so the agcstep bench
       could not fail.
     - serious
     - The detector reference has its own 10% leg, switched by ASTEP, and agcstep steps it up
       and down with I_N unchanged.
     - agc_stability row (agcstep.overshoot_pct)
   * - DR7
     - A type-2 envelope loop with 60 degrees of margin still overshoots 24%, and its
       proportional path passes the 4f ripple of IDET into k.
     - serious
     - Zero near f/70 from C_AGC, ripple pole near f/3 on VKR. The first cut does not yet
       place the crossover, and its settle count is long (see the settle row).
     - agc_stability and thd rows
   * - DR8
     - With the oscillator dead, the OTA drives VK far past the steering range, and the unwind
       takes hundreds of cycles.
     - moderate
     - An upper clamp holds VK below VCLH, AGC_EN changes restart the hold sequence, and reset
       holds HOLD high. The lower clamp is not built yet and is listed as pending.
     - modes and recover benches print vk_min_v, vk_max_v and VK - VKR
   * - DR9
     - amp10k with a 20 MHz clock needs 1.6 million time points, near signoff's time-out.
     - serious
     - CLK is 1 MHz in every bench. Each bench's run time is recorded in doc/benches.rst.
     - CI wall time printed by .ci/run
   * - DR10
     - Leakage on VK at ff_hot and 10 kHz holds a gain error of 8 I_L / I_B.
     - moderate
     - VK carries only gates, one switch junction and the OTA output. Not yet checked at
       ff_hot.
     - amp_10k row at ff_hot
   * - DR11
     - A hold fixed in clocks at 20 MHz releases during the bias transient at 0.1 uA on
       divide-by-64.
     - moderate
     - CLK 1 MHz and a hold of 8 x 4^code clocks (512 us on divide-by-64). The modes run at
       0.1 uA on divide-by-64 takes tens of milliseconds of simulated time and is not built
       yet.
     - pending key modes_slow
   * - DR12
     - The top-frequency budget counted only the state node, but each cell also has mirror and
       source nodes that run at about I_B. A node of 1.2 pF lags 0.5 tau, and two such nodes a
       cell leave 3.9 MHz at ss_hot.
     - serious
     - Confirmed: the cells bench reads 13.4 to 17.2 degrees of excess phase at the -3 dB
       point of a cell at 2.8 uA over the four corners (15.8 at tt). The first cut keeps its loop
       devices and mirrors small, so f_top is met at every corner (6.88 MHz at ss_hot), but
       every signal node's lag must enter the budget when DR3 enlarges them. Still open.
     - row cell_lag (at most 20 degrees, every corner); f_top row
   * - DR13
     - The settle count started at HOLD release, which no pin shows, and hid the synchronizer,
       the open phase and the hold, about 100 cycles at 8.9 MHz.
     - serious
     - The top bench counts from the last rising edge of EN, and yq_ctrl skips the open phase
       when EN rises. A hold timer charged by I_B is not built yet and is listed as pending.
     - settle row (top.settle_cycles); pending key hold_timer

The first cut was then read as a whole by one reader with no part in it, who worked cases by hand
from the netlists, the kit's figures and the waveforms of the CI run of 6001bfa on a clean clone.
Two findings were confirmed by short simulations before the reading ended (DR14 and DR17); the
others rest on hand estimates and the CI figures. Figures in the fix column come from the runs
that the last column names.

DR24 to DR28 come from a reading of the quadrature-loop plan (doc/quadrature_loop.rst) by one
reader who had only the specification and that plan and worked its cases by hand, with no
simulation. The plan now carries their fixes; the loop is not built.

DR29 is a fault found in the mismatch runs of the whole circuit. DR30 to DR33 come from a reading
of the output DC loop's plan (doc/output_dc_loop.rst) by one reader who had the specification,
the plan and the netlists that it changes, worked its cases by hand and checked some in small
decks of the stage's parts, not of the whole circuit. The built loop carries their fixes.

DR34 to DR36 are faults found in runs of the whole circuit. Their fixes in yq_agc were read
before they were built by one reader who had only the specification and a page on the changed
loop, worked cases by hand and ran nothing. Of its five findings, one changed the circuit (the
preset now gates the release with the loop disabled too), one is the miss that powerup shows
(the follower's slew of C_AGC from 0 V), and three were not taken: the comparator's branches
sit at half the tail each at the preset, not at 4/7; the attack at 3 I_B/48 was run on both of
its failing cases; and the disable rows count from the fall of HOLDC, not of HOLD.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR14
     - The bench's adc_bridge had in_low = 0.4 vdd and in_high = 0.6 vdd. A time point inside
       that band passes UNKNOWN, and Icarus counts 0 to x and x to 1 as two rising edges, so the
       controller ran at up to twice its clock. HOLD fell 5.25 us after EN in top (1 ns step)
       against 11.25 us from the RTL alone, and top's settle count was taken with it.
     - serious
     - The bridge has one threshold at VDD/2. The project test runs yq_ctrl through the bench
       wrapper at 1 ns and 5 ns steps and requires every HOLD and RSEL edge within 10 ns of the
       RTL's own bench in Icarus. The same test with the old bridge gives a HOLD rise at
       12254 ns against 13252.5 ns, so the fault is caught.
     - tests/test_controller.py (make test)
   * - DR15
     - EN to HOLD release took 11.25 us at 1 MHz through the controller (two synchronizer clocks,
       the step into SETTLE and eight hold clocks), 94 of the 100 cycles that the settle row
       allows from EN at tt and 77 at ss_hot. The eight clocks were sized for ITUNE = 0.1 uA.
     - serious
     - EN gates RSEL and the hold request in yq_ctrl directly, so the bias starts at the EN edge.
       The core's hold ends in the circuit on the later of a timer discharged by I_B/16 (about
       ten core cycles on every range) and VK at its preset (DR21). In the signoff run of
       commit 8813681 (schematic), top releases HOLD 14.1 cycles after EN and settles 42.9
       cycles after EN at tt; settle is 98.9 at ss_cold, 81.6 at ss_hot and 160 at ff_hot, where
       the start overshoots (DR22).
     - settle row (top.settle_cycles) at every corner; top.release_cycles; tests/test_controller.py
   * - DR16
     - The quench moved k while held and the class-A loop's DC point moved with k, so every start
       left the state 0.9 I_B from its new DC point: output spikes of 17 to 26 uA at EN, bursts
       of 7 to 13 uA after the release, clipping for over 100 cycles at 200 kHz, and a settled
       DC of -0.55 to +0.26 uA that the detector read as amplitude.
     - serious
     - The steering acts on the signal only, against a replica of each cell held at its DC point
       that carries 2 k g I_B, so the DC point stays at I_B for every k and g. While held, each
       state node is tied to its own VR, the output pins are steered to mid-supply and the
       outputs are parked in standby; the rectifier is class A about each phase's own mean.
       Project rows on the settled DC (dc_ua, within 0.1 uA) and on the largest output from EN
       (start_peak_ua, at most 1.5 uA) for osc2m, amp5m, amp200k, amp10k and top. In the signoff run of commit 8813681 the
       settled DC is -0.06 to -0.07 uA at tt (top and osc2m) but -0.14 to -0.30 uA at ss_cold and
       ss_hot and +0.19 uA at ff_hot, and the starts overshoot at ss_cold and ff_hot, so those
       rows stay open. The outputs are zero in standby and while held.
       The common-centroid drawing of the replica waits for the layout.
     - rows top_dc, osc2m_dc, amp5m_dc, amp200k_dc, amp10k_dc and the five _start_peak rows
   * - DR17
     - The two halves of the loop were built differently (uncascoded l = 0.5 cross mirrors into
       nodes at different voltages, the extra NT node in one direction), so the quadrature error
       followed the supply: 1.22 to 5.88 degrees with no mismatch.
     - serious
     - Every diode and its copies sit under cascodes from VCP and VCN at one drain voltage, each
       cell has its own VR, each node carries load dummies to match its twin, and the A-to-B path
       carries a lag device for the NT node of the other. The cells bench now measures the gain
       and lag of each half at the loop frequency: -0.171% and 0.011 degree at tt, -0.163% and
       0.091 at ss_cold, -0.146% and 0.058 at ss_hot, -0.156% and -0.053 at ff_hot. The planted
       fault uncascoded_copy (XA2 without its cascode) gives -1.22% and 7.6 degrees at tt and is
       caught by half_gain.
     - rows half_gain and half_lag (cells bench); fault uncascoded_copy; make crossings
   * - DR18
     - The cross mirrors and pairs, 1 to 6 um2 in weak inversion, give several degrees of
       quadrature sigma, and closing it by area puts picofarads on the signal nodes.
     - serious
     - Run: make matching (doc/matching.rst), one device moved at a time and scaled by the kit's
       sigma. The input pairs, output pairs, NT mirror, A-to-B copies and gain sources carry 13
       to 23% of the lag variance each; I_tau and the MIMs count little, as predicted. Predicted
       quadrature sigma 3.8 degrees, worst of 20 about 8.2. A four-times sizing halved the sigma
       but moved cell_lag from 15.9 to 31.0 degrees, and 44 times the area would be needed. The
       quadrature loop of doc/quadrature_loop.rst is planned and reviewed (DR24 to DR28), not
       built, so quad_err_mismatch stays open.
     - make matching; quad_err_mismatch row (osc2m, 20 samples); pending quad_servo
   * - DR19
     - The amplitude loop's diodes and pairs ran near IC 2 to 9 at 5 uA, so the proportional gain
       was 4.6 times its design value, with crossover near f/6 and about 21 degrees of margin,
       and the loop slowed on the lower ranges.
     - serious
     - Every loop device is in weak inversion on every range (g_m U_T / I_D of 0.60 to 0.72 at
       5 uA and 0.31 uA), and every tail is a fraction of I_B. doc/amplitude_loop.rst gives the
       crossover (f/34 to f/41) and margin (64 to 69 degrees) at each corner on divide-by-1 and
       divide-by-16, from AC runs of yq_agc with the first-cut core's f and g. agcstep16 adds the
       step on divide-by-16 as a project row.
     - agc_stability row (agcstep); project row agcstep16; doc/amplitude_loop.rst
   * - DR20
     - amp10k gave no 10 kHz cycles at tt, ss_hot and ff_hot, and left the core clipped at tt.
     - moderate
     - Cause found at tt (doc/failures.rst, No 10 kHz cycles at the typical corner): HOLD fell
       long before the divide-by-64 bias had settled, VKR then fell by 0.5 V with its new
       current, and the integrator's 0.4 nA could not move C_AGC after it, so k sat at its top.
       The release of DR21 holds VKR and VK through the hold. A probe of amp10k at tt
       (commit 8813681, schematic) then showed VKR and VK settled and the release 1 ms after
       EN, ten core cycles, which the bench's tuning stretch had not allowed for; the bench now
       tunes from 1.3 to 2 ms. In the run of d3a2c58 ff_hot still found no 10 kHz oscillation,
       and the other corners ended without a figure, so the row stays open.
     - amp_10k row at every corner
   * - DR21
     - The hold ended before VKR and C_AGC were back: VKR fell toward VSS in standby, and a
       release with VK far above VKR clipped the core and then let the lower clamp hold it dead.
     - serious
     - VKR is biased in standby from IR, at the level that the held core at 5 uA puts it, and the
       preset follower holds VK above it, so neither has to be restored after EN. yq_agc turns
       the hold request into HOLDC, which falls on the later of the I_B timer and a comparator
       that sees VK at its preset for three cycles; the release waits for no clock. The standby
       leg must end well inside the timer: at 1.1 us it ended as a 5 MHz timer ran out, VKR fell
       32 mV after VK was preset and the core clipped at 3.3 uA (probe of amp5m's first stretch
       at tt). It now ends after about 0.6 us, the follower's mirrors are doubled and the timer
       runs about ten cycles.
     - top.release_cycles; settle row; the _start_peak rows
   * - DR22
     - The preset took k = 1.05 against g = 0.960, a loop gain of 1.008, so a kicked core grew
       1.05 times a cycle; a preset 0.6 mV low would decay.
     - moderate
     - The preset is set as a loop gain. A 4:3 follower holds VK about 12 mV above VKR, with a
       3-sigma offset of about 4 mV (0.018 in k). With the steering tail of 0.8 I_B the core
       settles 15 mV below VKR at tt, so the release starts it at a loop gain near 1.25 (1.09 at
       ss_cold, 1.45 at ff_hot), which the _start_peak rows judge at each corner (pending).
     - settle row; the _start_peak rows at every corner
   * - DR23
     - THD reached 1.65% on Q against 1.09% on I at tt and 7.25% at ff_hot, and harmonics move
       the zero crossings that the quadrature error is read from.
     - moderate
     - Cause found harmonic by harmonic in copies of osc2m at tt with a zero-volt source at each
       point of the path (doc/failures.rst, Harmonic distortion at 2 MHz). The second harmonic
       enters in yq_core (1.06% on XA and 1.68% on XB at a modulation of 0.62), the third and
       fourth mostly in yq_out, whose own distortion hid the core's second harmonic on I by
       cancelling it, which made Q look worse. yq_out now has an output mirror with a quarter of
       the gate area and wide pin switches; alone (outstage bench) it gives 0.37% at tt against
       0.66% and 0.23% at ss_cold against 5.21%. The core's second harmonic, thought to come from
       the signal on each cell's I_K, is not fixed, so the row stays open.
     - thd row (osc2m) at every corner
   * - DR24
     - Quadrature loop plan: an up-down imbalance of the charge pump sets its own quadrature
       error, 0.45 degree per 1%, and at 1.62 V the pump's sources see drain voltages 0.8 V
       apart over the trim range.
     - serious
     - A differential pump whose load sources swap sides every two cycles, with the comparators'
       I and Q roles swapped at the same time; the pump and comparators join the mismatch set;
       a planted 5% imbalance must move the quadrature by under 0.2 degree.
     - plan only (doc/quadrature_loop.rst); pending quad_servo
   * - DR25
     - Quadrature loop plan: a degenerated trim pair cannot track I_B over 3200:1 (2.3 GOhm at
       1.6 nA), so the loop at 10 kHz would run faster than the amplitude loop.
     - serious
     - An undegenerated weak-inversion trim pair, whose gain 0.34 / (2 n V_T) holds on every
       range, with I_Q cut to I_B/33; a step bench at 10 kHz, 200 kHz and 5 MHz.
     - plan only; pending quad_servo
   * - DR26
     - Quadrature loop plan: every start begins with no trim, and the worst sample is still
       2.7 degrees off 100 cycles after EN, while the plan proposed to show settle on a frozen
       trim.
     - moderate
     - An acquisition phase at four times I_Q for about 60 cycles after the release; top runs with
       the loop live at every corner and on the worst mismatch sample.
     - plan only; pending quad_servo
   * - DR27
     - Quadrature loop plan: 20 samples of five servo time constants each take 25 to 50 minutes
       of CPU, at or over the CI aim.
     - moderate
     - The acquisition phase cuts each sample to about 130 cycles; the samples run in parallel,
       and a longer sweep is a make target.
     - plan only; pending quad_servo
   * - DR28
     - Quadrature loop plan: a comparator's delay at a zero crossing is 7 to 23 ns at 5 MHz, not
       2 ns, so 0.5 degree needs a delay match of 1.2 to 4%; the current count left out the
       comparators and the second reference pair.
     - moderate
     - The delay is budgeted in degrees, with a low-impedance current preamplifier and the
       chopping of DR24; at least 2.7 I_B is carried in the power budget.
     - plan only; pending quad_servo
   * - DR29
     - Mismatch moves the core's DC point up to I_B/2, which the rectifier reads as amplitude:
       10 of 20 top samples stopped.
     - serious
     - Output DC loop in each yq_out; XCB; joined pedestal replica; steering range 0.65 to 1.4.
     - top_mismatch_amp; osc2m samples
   * - DR30
     - The plan's PMOS-input sense OTA left its VS-side device 0.04 to 0.20 V at 5 uA, because
       VREF sits at 0.93 to 1.03 V, and reversed it at 10 kHz, so the loop settled with up to
       2 uA of DC.
     - serious
     - A low-threshold NMOS pair under a PMOS mirror. Both pair devices keep at least 0.41 V at
       tt, ss_cold and ff_hot, at 5 uA and 7.5 nA (doc/output_dc_loop.rst, Runs).
     - outstage at every corner; top_mismatch_amp
   * - DR31
     - C_S to VSS, parked on VREF, which standby holds at VSS: VREF would wake in 3 to 11 us
       against a hold of about 2 us at 5 MHz, and a grounded C_S lets the supply move the gain.
     - serious
     - C_S sits between VS and VREF, with the park switch across it.
     - settle at every corner
   * - DR32
     - Parking at every hold discards the trim, and the slow loop (24 cycles) leaves the start
       with the untrimmed DC, read as up to 2 uA of IDET.
     - serious
     - The trim is parked only while no range is selected, and a fast tail of 3 I_B/16 acquires
       the held core's DC within the hold (about 1.8 cycles).
     - settle; function at ss_cold; top_mismatch_amp
   * - DR33
     - The plan left the OTA's pin assignment open, and a wrong one latches; it also gave the trim
       range with the wrong sign.
     - minor
     - RP drives the pair device on VS. VS - VREF is n V_T ln(IBX / mean X), +25 to -19 mV.
     - every bench (a wrong sign latches the stage)
   * - DR34
     - After a start overshoot the attack (3 I_B/32) took a mismatched chip's VK 15 mV under its
       unity point; its silent detector reads 0.4 IR, so VK recovered too slowly: it squegged.
     - serious
     - Attack at 3 I_B/48.
     - top_mismatch_amp; amp_200k at ff_hot
   * - DR35
     - Power-up with EN high: the disable tie held C_AGC at a VKR near VSS through reset, and the
       core was released some 0.8 V under VKR and stayed silent.
     - serious
     - The tie closes only while the core runs with AGC_ON low.
     - powerup, powerup_en
   * - DR36
     - With AGC_EN low a weak tie, the integrator and the attack still acted: VK up to 26 mV off
       VKR, and ASTEP raised the amplitude 10.7%.
     - minor
     - Transmission-gate tie; integrator, attack and proportional input switched by AGC_ON.
     - disable, disable_run
