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

CPU times are single-thread user times at the typical corner, measured with the ten benches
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
     - 5 uA on divide-by-1 for 45 us from EN
     - f_mhz, settle_cycles, vds_margin_mv, vds_margin_start_mv
     - 3 min 56 s
   * - osc2m
     - tuned to 2 MHz on divide-by-1, 130 us
     - amp_ua, thd_pct, quad_err_deg, f_mhz
     - 2 min 40 s
   * - amp5m
     - tuned to 5 MHz on divide-by-1, 68 us, with the supply current
     - amp_ua, p_uw, f_khz
     - 2 min 58 s
   * - amp200k
     - tuned to 200 kHz on divide-by-16, 982 us
     - amp_ua, f_khz
     - 3 min 28 s
   * - amp10k
     - tuned to 10 kHz on divide-by-64, 11.9 ms
     - amp_ua, f_khz
     - 2 min 52 s, ended after the tuning stretch
   * - agcstep
     - 5 uA on divide-by-1, ASTEP up at 40 us and down at 70 us
     - overshoot_pct
     - 8 min 34 s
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
       (I_B = 1.1 uA, I_N = 2 uA, m = 0.5 at every corner), 6 us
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
