Benches
=======

Every bench is a plain ngspice deck in benches/ that includes the top level and the chip wrapper
of benches/yamquad_chip.inc. The wrapper feeds the controller's pins through 1 kOhm with 5 ns
edges straight to the bridge of yq_ctrl, which runs from its RTL through d_cosim with Icarus, and
drives the analog control lines through two inverters of the kit. ASTEP reaches yq_agc through
two inverters. CLK is a 1 MHz sine from 0 to VDD, and the outputs drive 20 kOhm to 0.9 V. yamquad.measure reads each
deck's waveform file and prints the figures.

Each deck at divide-by-1 steps at most a fiftieth of its period at tt: 3 ns in top and agcstep,
10 ns in osc2m, openloop, modes and recover. amp5m steps at most 2 ns, amp200k 50 ns and agcstep16
18 ns, a hundredth of their periods, and amp10k 0.2 us, a fifth of the clock period, so that the
controller sees every clock crossing. ngspice solves with KLU ([spice] options in
signoff/yamquad.toml). The clock is a sine (benches/yamquad_chip.inc): a pulse clock's corners are
breakpoints, after which ngspice starts again from a short step, and with 50 ns edges they cost
about 29 time points a clock cycle, most of a slow-range run. The larger steps moved top at tt by
-0.9% in amplitude and -0.1% in frequency and left its settle count at 86.2 cycles; osc2m at tt
moved by 0.02% or less in THD and 0.01 degree in quadrature (copies of the decks that signoff
wrote, commit 660a1e8's message). An earlier wrapper put two inverters of the kit on CLK; they
took 1.8 times the time points and 3.3 times the Newton iterations, and were taken out.

A bench that must run at a named frequency tunes itself. It runs a first stretch at a guessed
ITUNE, stops, scales ITUNE by the wanted over the measured frequency, and resumes. EN falls and
rises again after the stop, so the measured stretch starts the chip from standby at the tuned
current. A reset between the stretches is not possible, because the Icarus image runs once a
process.

Times are wall times of one run in the CI run of commit 660a1e8 (extracted core, eight runs at
once on eight cores), from the run folders' times; the ranges span the corners and samples. The
powerup and disable benches' times come from the CI run of commit 97ff8c7, which shared the cores
with other runs for its first 40 minutes.

.. list-table::
   :header-rows: 1
   :widths: 12 50 20 18

   * - Bench
     - What it runs
     - Figures
     - Wall time
   * - top
     - 5 uA on divide-by-1, EN at 6 us once the controller's synchronizers have filled, 49 us
     - f_mhz, settle_cycles, release_cycles, dc_ua, start_peak_ua, vds_margin_mv,
       vds_margin_start_mv, amp_ua (each phase once settled)
     - 6.0 to 7.6 min
   * - powerup
     - 5 uA on divide-by-1 from 0 V: the supply ramped in 1 us through 0.5 Ohm and 2 nH with
       100 pF on the chip, no initial condition (uic), RST_N released at 1.7 us, EN tied high,
       45 us; ITUNE and IREF from sources with 100 MOhm and 1 pF (benches/powerup.inc)
     - f_mhz, release_cycles, preset_mv (VK - VKR at the release), settle_cycles from RST_N,
       amp_ua
     - 6 to 7 min
   * - powerup_en
     - the same start with EN raised 2 us after the RST_N release, 47 us
     - the same, settle_cycles from EN
     - 7 min
   * - disable
     - the same start with AGC_EN low and EN tied high, ASTEP up at 25 us, 45 us
     - vk_dev_mv (largest abs(VK - VKR) from 1 us after the release), astep_pct (the amplitude's
       change after ASTEP)
     - 10 min
   * - disable_run
     - as top, AGC_EN falls at 24 us while the loop runs and ASTEP rises at 44 us, 64 us
     - the same
     - 12 min
   * - osc2m
     - tuned to 2 MHz on divide-by-1, 130 us
     - amp_ua, thd_pct, quad_err_deg, f_mhz, dc_ua, start_peak_ua
     - 1.6 to 8.8 min (under 2 where the tuning stretch finds no crossings)
   * - amp5m
     - tuned to 5 MHz on divide-by-1, 68 us, with the supply current
     - amp_ua, p_uw, f_khz, dc_ua, start_peak_ua
     - 12 to 13 min
   * - amp200k
     - tuned to 200 kHz on divide-by-16, 982 us
     - amp_ua, f_khz, dc_ua, start_peak_ua
     - 11 to 12 min
   * - amp10k
     - tuned to 10 kHz on divide-by-64, 12.1 ms (tuning stretch to 2 ms)
     - amp_ua, f_khz, dc_ua, start_peak_ua
     - 41 to 46 min; 8.6 min at ss_cold, which ends after its tuning stretch
   * - agcstep
     - 5 uA on divide-by-1, ASTEP up at 40 us and down at 70 us
     - overshoot_pct
     - 14 to 15 min
   * - agcstep16
     - the same step at 5 uA on divide-by-16
     - overshoot_pct
     - 15 to 17 min
   * - openloop
     - tuned with the loop on, then AGC_EN low, 108 us
     - amp_ua
     - 6 to 9 min
   * - cells
     - each all-pass cell alone at 2.8 uA, operating point and AC, then yq_core at k = 1 with a
       test current into one state node at a time
     - tau, gain and excess phase of each cell, gain and phase difference of the loop's halves
     - 6 to 9 s a run
   * - outstage
     - both output stages and the rectifier alone, from ideal class-A inputs at 2 MHz
       (I_B = 1.1 uA, I_N = 2 uA, m = 0.5 at every corner) that start from I_B after 1 us, 7 us
     - amp_ua, thd_pct, h2_pct to h5_pct
     - 7 s a run (commit f293dba); not run in CI, where no row reads it
   * - modes
     - start-up, divide-by-4 from 60 us to 300 us, AGC_EN low from 360 us to 420 us
     - settle_cycles, amp_ua, VK range
     - 22 min
   * - recover
     - EN, ITUNE and IREF each lost and returned
     - settle_cycles, amp_ua, VK range
     - 12 min

A tuned bench whose tuning stretch finds no oscillation quits at once, so that a dead corner
costs only that stretch. osc2m counts upward crossings of the I output's mean over 30 to 40 us.
amp5m, amp200k and amp10k count its zero crossings, so they also quit when the core runs but the
output's DC exceeds its amplitude (Design failures, Tuning stretch that finds no crossings), as
amp10k at ss_cold does.

The whole of .ci/run on a fresh clone of commit 660a1e8 took 5883 s (98 minutes) on eight cores,
against CI's limit of 120 minutes; yamquad's spec check took 5820 s, and agcstep16's four runs,
queued last, ended it. Earlier whole runs: 1683 s at 5a8a65d (schematic), 5250 s at e992a29
(drawn core), and over two hours with the 20 samples of top before the changes above (Design
failures, CI over its two hours).

Crossings
---------

`make crossings` runs cells and top at five crossings beyond the four signoff corners
(benches/crossings.toml), outside CI. Run on commit 8813681, schematic, in build/crossings of a
fresh clone. Each top figure is for both phases where two are printed.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 12 12 12 11 11

   * - Crossing
     - f (MHz)
     - settle (cycles)
     - start peak (uA)
     - DC (uA)
     - halves' gain at k = 1
     - half gain diff (%)
     - half lag diff (deg)
   * - ss, 0 C, 1.98 V
     - 7.76
     - 74.4
     - 1.87, 1.92
     - +0.05, +0.04
     - 1.086
     - -0.147
     - -0.033
   * - ff, 70 C, 1.62 V
     - 8.16
     - 77.5
     - 1.11, 1.12
     - -0.14, -0.15
     - 1.031
     - -0.186
     - 0.056
   * - ff, 0 C, 1.98 V
     - 9.53
     - 96.0
     - 2.07, 2.09
     - +0.07, +0.06
     - 1.101
     - -0.183
     - -0.067
   * - ss, 70 C, 1.62 V, passives low
     - 7.96
     - 59.8
     - 1.20, 1.21
     - -0.14, -0.16
     - 1.040
     - -0.129
     - 0.075
   * - ff, 70 C, 1.98 V, passives high
     - 6.80
     - 161
     - 2.69, 2.72
     - +0.19, +0.19
     - 1.093
     - -0.179
     - -0.087

No block stops working at a crossing, and the halves stay within their rows at every one. Two
figures follow the supply rather than the process: the halves' gain at k = 1 (0.99 at ss, 0 C,
1.62 V against 1.086 at 1.98 V; 1.03 at ff, 70 C, 1.62 V against 1.12 at 1.98 V) and the settled
DC of the outputs (-0.14 to -0.30 uA at 1.62 V, +0.04 to +0.19 uA at 1.98 V). Both point to a
device whose drain follows the supply. The gain's spread is what spreads the preset's loop gain
and makes the starts at 1.98 V overshoot (start peak 1.9 to 2.7 uA, settle 161 cycles with slow
passives); those cases are covered by the settle, _dc and _start_peak rows at ff_hot and ss_cold
and listed in signoff/pending, not added as rows of their own.

The drawn core's own bench
--------------------------

benches/core.sp holds yq_core alone, from signoff/yq_core.toml, on its extracted netlist: I_B of
5 uA from a source of 50 MOhm and 100 fF, VK and VKR from 0.75 V through 20 kOhm with VK 15 mV
below VKR, HOLD released through 1 kOhm with a 5 ns edge at 2 us, and XA and XB into 0.9 V
through 1 kOhm. It prints f_mhz over four cycles of XA from the second rising crossing after the
release, with the DC and peak of XA. A run at tt takes 19 s, extraction included.

top also runs at the 20 mismatch samples of tt for the row top_mismatch_amp, 6 to 7.6 minutes
each in the CI run of 660a1e8.
