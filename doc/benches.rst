Benches
=======

Every bench is a plain ngspice deck in benches/ that includes the top level and the chip wrapper
of benches/yamquad_chip.inc. The wrapper feeds the controller's pins through 1 kOhm with 5 ns
edges straight to the bridge of yq_ctrl, which runs from its RTL through d_cosim with Icarus, and
drives the analog control lines through two inverters of the kit. ASTEP reaches yq_agc through
two inverters. CLK is 1 MHz, and the outputs drive 20 kOhm to 0.9 V. yamquad.measure reads each
deck's waveform file and prints the figures.

Each deck's largest time step is about a hundredth of the period that it runs at. On the slow
ranges the clock sets the step instead: every clock edge is a breakpoint, after which ngspice
starts again from a short step. The first 200 us of amp10k at tt, with the core held, take about
29 time points a clock cycle (ngspice's rusage, on the deck that signoff wrote, cut to 200 us). An earlier
wrapper put two inverters of the kit on CLK; they took 1.8 times those time points and 3.3 times
the Newton iterations, and were taken out. With that wrapper, osc2m at tt with a largest step of
5 ns in place of 2 ns moved the amplitude by 0.03%, THD from 1.67% to 1.65% and the quadrature
error from 3.24 to 3.25 degrees, and took 159 s of CPU in place of 267 s.

A bench that must run at a named frequency tunes itself. It runs a first stretch at a guessed
ITUNE, stops, scales ITUNE by the wanted over the measured frequency, and resumes. EN falls and
rises again after the stop, so the measured stretch starts the chip from standby at the tuned
current. A reset between the stretches is not possible, because the Icarus image runs once a
process.

CPU times are single-thread user times at the typical corner of the first cut (commit 5a8a65d),
except outstage, and were not measured again for the rebuilt blocks. They were measured with the ten benches
running at once on eight cores, from `signoff sim signoff/yamquad.toml BENCH --corner tt --samples 0` on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 12 50 20 18

   * - Bench
     - What it runs
     - Figures
     - CPU time
   * - top
     - 5 uA on divide-by-1, EN at 6 us once the controller's synchronizers have filled, 49 us
     - f_mhz, settle_cycles, release_cycles, dc_ua, start_peak_ua, vds_margin_mv,
       vds_margin_start_mv, amp_ua (each phase once settled)
     - 3 min 56 s
   * - osc2m
     - tuned to 2 MHz on divide-by-1, 130 us
     - amp_ua, thd_pct, quad_err_deg, f_mhz, dc_ua, start_peak_ua
     - 2 min 40 s
   * - amp5m
     - tuned to 5 MHz on divide-by-1, 68 us, with the supply current
     - amp_ua, p_uw, f_khz, dc_ua, start_peak_ua
     - 2 min 58 s
   * - amp200k
     - tuned to 200 kHz on divide-by-16, 982 us
     - amp_ua, f_khz, dc_ua, start_peak_ua
     - 3 min 28 s
   * - amp10k
     - tuned to 10 kHz on divide-by-64, 12.1 ms (tuning stretch to 2 ms)
     - amp_ua, f_khz, dc_ua, start_peak_ua
     - 2 min 52 s, ended after the tuning stretch
   * - agcstep
     - 5 uA on divide-by-1, ASTEP up at 40 us and down at 70 us
     - overshoot_pct
     - 8 min 34 s
   * - agcstep16
     - the same step at 5 uA on divide-by-16
     - overshoot_pct
     - not measured
   * - openloop
     - tuned with the loop on, then AGC_EN low, 108 us
     - amp_ua
     - 2 min 33 s
   * - cells
     - each all-pass cell alone at 2.8 uA, operating point and AC, then yq_core at k = 1 with a
       test current into one state node at a time
     - tau, gain and excess phase of each cell, gain and phase difference of the loop's halves
     - 1.3 s a run
   * - outstage
     - both output stages and the rectifier alone, from ideal class-A inputs at 2 MHz
       (I_B = 1.1 uA, I_N = 2 uA, m = 0.5 at every corner) that start from I_B after 1 us, 7 us
     - amp_ua, thd_pct, h2_pct to h5_pct
     - 7 s a run
   * - modes
     - start-up, divide-by-4 from 60 us to 300 us, AGC_EN low from 360 us to 420 us
     - settle_cycles, amp_ua, VK range
     - 8 min 45 s
   * - recover
     - EN, ITUNE and IREF each lost and returned
     - settle_cycles, amp_ua, VK range
     - 5 min 6 s

The amp10k run ends after its tuning stretch at tt, ss_hot and ff_hot, because the core gives no
10 kHz cycles there. At ss_cold it oscillates after tuning and runs the whole 11.9 ms: 1554 s of
CPU in a separate run of that corner, the longest run of CI, set by the 1 MHz clock edges. A tuned bench whose tuning
stretch finds no oscillation quits at once, so that a dead corner costs only that stretch.

The whole of .ci/run on a fresh clone of commit 5a8a65d took 1683 s (28 minutes) on eight cores,
ran 44 tests and ended SIGNOFF OPEN; the signoff run took 1662 s, and amp10k at ss_cold was the
one run left in its last minutes. The first whole run, with the earlier wrapper and steps,
took 4165 s (69 minutes), and amp10k at ss_cold then ran into signoff's 30-minute time-out.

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
release, with the DC and peak of XA. A run at tt takes 19 s, extraction included. With the drawn core,
top takes 7 min 40 s at tt (commit 3230a07, one core) in place of the schematic's time above.

top also runs at the 20 mismatch samples of tt for the row top_mismatch_amp. With eight runs at
once on eight cores, each took 9 to 11 minutes (the output DC loop's first cut with Sparse, drawn core), about 25 minutes of
wall time for the 20 in CI.
