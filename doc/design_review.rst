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
     - CLK is 1 MHz in every bench. Each bench's CPU time is recorded in doc/benches.rst.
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
