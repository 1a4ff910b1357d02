# yamquad

yamquad is a tunable quadrature sine source for bioimpedance spectroscopy on SKY130. Two
log-domain first-order all-pass cells of nfet_01v8 in weak inversion, one non-inverting and one
inverting, are closed in a loop that oscillates where each cell shifts by 90 degrees. A tuning
current sets the cells' bias I_B and so the frequency, f = I_B / (2 pi C n V_T), from 10 kHz to
5 MHz over four ranges. An amplitude loop holds the gain of the loop at one, and a translinear
output stage divides each phase by the core's DC point so that the output peak follows IREF and
not the tuning. A DC loop in each output stage finds that DC point, so that the outputs and the
rectifier carry no DC from the core's mismatch (doc/output_dc_loop.rst).
A small controller sequences the range mirrors and the hold of the amplitude loop.

Every block is transistor level, and the whole circuit runs at all four corners with its
controller. The blocks were rebuilt after a review of the first cut (doc/design_review.rst, DR14
to DR23): the core's steering acts on the signal only and both halves of its loop are built
alike, the hold ends in the circuit, the amplitude loop runs in weak inversion, and the outputs are
parked in standby. The mismatch run predicts a quadrature sigma of 3.8 degrees (doc/matching.rst),
which area cannot close; a quadrature loop is planned and reviewed, and its first cut was built
and left out of the design (doc/quadrature_loop.rst). The core is drawn, checked and extracted (doc/layout.rst, doc/plots/yq_core_layout.png), and
the chip's benches simulate its extracted netlist. The behavioural model and the controller's own bench are not
built. Everything that is not met or not built is listed in `signoff/pending`.

## Block diagram

```
 ITUNE -> yq_bias --IB, divide by 1/4/16/64--> yq_core --XA, XB (I_B + i)--> yq_out (x2) --> IOUTI, IOUTQ
          |   IBX (I_B), I_B/16 -----------------------------------------------^   i I_N / mean X
 IREF --> |   I_N = 2 IREF, IR, IT = I_B / 4                                 |
          +--> yq_agc <-- IDET <-- yq_rect <-- copies of I_N +/- i ----------+
               OTA, PI, clamp, preset --VK, VKR--> yq_core (gain steering)
 CLK RST_N EN RANGE[1:0] AGC_EN --> yq_ctrl (RTL) --> RSEL[3:0] to yq_bias, HOLD and AGC_ON to yq_agc
 ASTEP (test) --> yq_agc (detector reference +10%)
```

| Block | File | Content |
|---|---|---|
| yq_bias | cells/yq_bias.spice | tuning mirror of 64 units in groups of 1, 4, 16, 64 behind switches; copies of I_B, IR, IT, I_B/16 for the output DC loops, and of I_N while a range is selected |
| yq_core | cells/yq_core.spice | two cells closed in a loop, the cross mirrors and the start kick |
| yq_core_cell | cells/yq_core_cell.spice | one log-domain all-pass cell with its MIM state capacitor and gain steering |
| yq_out | cells/yq_out.spice | translinear normalizer, output mirrors and output DC loop, one for each phase |
| yq_rect | cells/yq_rect.spice | full-wave current rectifier of both phases |
| yq_agc | cells/yq_agc.spice | log detector, integrator OTA on C_AGC, proportional path, fast attack, preset, clamp, loop-disable tie |
| yamquad | cells/yamquad.spice | top level, wiring only |
| yq_ctrl | rtl/yq_ctrl.sv | synchronizers and the range and hold sequence |

## Results

Every figure below comes from `signoff run signoff/yamquad.toml` in the CI run of commit 97ff8c7
on a fresh clone (build/signoff/yamquad, 7325 s for the whole of .ci/run, which shared the cores with other runs for its first 40 minutes), with yq_ctrl acting
through d_cosim. The commit after it adds the row disable_vkr, whose figure is read from a copy of
the disable deck on the same circuit, and changes documents.
yq_core is simulated from its extracted layout (Magic, capacitance only,
doc/layout.rst) and every other block from its schematic. The typical corner is tt, 1.8 V and
27 C; ss_cold and ss_hot run at 1.62 V and ff_hot at 1.98 V. Amplitudes are the range of the two
phases, and the other rows the worst value at each corner.

| Row | Specification | Bench | tt | ss_cold, ss_hot, ff_hot | Status |
|---|---|---|---|---|---|
| function_tt | 0.5 to 1.5 uA at 2 MHz, tt | osc2m | 1.00 uA at 1.97 MHz | | met |
| function | 0.5 to 1.5 uA at 2 MHz | osc2m | 1.00 uA | 0.99 to 1.00, 0.96 to 0.97, 1.03 to 1.04 uA | met |
| f_top | at least 5 MHz at 5 uA | top | 6.69 MHz | 6.42, 5.53, 6.71 MHz | met |
| power | at most 320 uW at 5 MHz, tt | amp5m | 350 uW | | missed |
| headroom | least V_DS of the core's translinear devices less 4 kT/q, at least 0 | top | 489 mV | 311, 392, 425 mV | met |
| settle | at most 100 cycles from EN | top | 84.4 cycles, with EN raised once VK has reached its preset | 48.3, 84.3, 84.7 cycles | met from standby; from 0 V with EN tied high the start takes 114.9 cycles from the RST_N release at tt (powerup, below) |
| amp_5m | 0.9 to 1.1 uA | amp5m | 0.97 to 0.98 uA at 4.77 MHz | 1.01 to 1.02, 0.94 to 0.95, 1.08 to 1.09 uA | met |
| amp_200k | 0.9 to 1.1 uA | amp200k | 1.07 uA at 200 kHz | 1.06 to 1.07, 1.06, 1.09 uA | met |
| amp_10k | 0.9 to 1.1 uA | amp10k | 1.02 uA at 10.4 kHz | no figure, 1.02, 1.86 to 1.91 uA | missed at ss_cold and ff_hot |
| thd | at most 1% | osc2m | 1.44% (I), 3.46% (Q) | 4.12, 3.45, 2.82% | missed |
| quad_err | at most 2 degrees | osc2m | 1.54 degrees | 2.28, 1.60, 1.06 degrees | missed at ss_cold |
| quad_err_mismatch | at most 2 degrees, 20 samples | osc2m | 19 samples give 1.23 to 14.7 degrees at 0.55 to 1.44 uA; sample 18 gives none: its start dies after the release and it is still silent in the tuning stretch (Design failures, Sample 18 starting late at 2 MHz) | | missed |
| agc_stability | at most 20% overshoot | agcstep | 15.4% | 14.3, 16.4, 16.4% | met |
| open_loop | printed, AGC_EN low | openloop | 1.11 to 2.01 uA | 0.0002, 1.91 to 2.01, 1.36 to 2.34 uA | printed: the open core clips or dies |
| f_top_stretch | 10 MHz (stretch), tt | top | 6.69 MHz | | printed (stretch) |

In amp10k at ss_cold the tuning stretch finds no frequency: the core oscillates from the hold's
end, but I carries -0.36 uA of DC against 0.22 uA of amplitude at 2 ms and does not cross zero (a
copy of that run's deck to 2 ms with its nets written out).

The project's own rows (signoff/yamquad.toml), from the same run: top releases HOLD 11.3 to 12.6
cycles after EN. The settled output DC is within 0.06 uA in top, osc2m, amp5m and amp200k at every
corner, and in amp10k within 0.03 uA at tt and ss_hot and 0.10 uA at ff_hot. The largest output
from EN is 1.03 to 1.26 uA at ss_cold in top, osc2m, amp5m and amp200k; at the other corners and
in amp10k the larger phase reaches 1.54 to 3.78 uA, because the preset does not follow the
halves' gain. In top over the 20 mismatch samples at tt (top_mismatch_amp, met) every sample
settles, in 44 to 150 cycles, at 0.68 to 1.32 uA. A start from 0 V (powerup: supply ramped in
1 us, RST_N released at 1.7 us, EN tied high) settles in 114.9 cycles from RST_N at tt, 75.2 at
ss_cold, 108.2 at ss_hot and 115.1 at ff_hot, and with EN raised 2 us after the reset
(powerup_en) in 101.6 cycles from EN at tt: both rows are missed, because the preset follower
must slew C_AGC up from VSS first (Design failures, Start from 0 V released far under the
preset). With AGC_EN low VK stays within 1.76 mV of VKR from power-up (disable) and 2.21 mV after
AGC_EN falls while the loop runs (disable_run), and ASTEP moves the amplitude by -0.19% and
-0.45%: the loop is off, and the open core clips at about 2 uA. disable_vkr, added after that run,
reads VKR at 1.118 V at the end of a copy of the disable deck on the same circuit. agcstep16, on
divide-by-16, gives 17 to 27% on the up step and 17 to 108% on the down step. The cells bench
figures are those of the CI run of 660a1e8 (the core and cells are unchanged): tau at 0.87 to 1.12
of n V_T C_MIM / I_B over the corners, excess phase 13.7 to 17.3 degrees against 20, a low-pass
gain of 0.942 at tt against the 0.97 row, drawn halves that differ by -0.29 to -0.07% in gain and
-0.20 to 0.20 degree in lag, and sigmas of 3.71% in tau and 11.5% in gain over its 20 samples.
recover, at the 2 MHz setting with each of EN, ITUNE and IREF lost on its own and returned,
restarts within 66 to 84 cycles at 0.99 to 1.00 uA. The modes bench settles within 79 to 86
cycles at 0.99 to 1.06 uA after start-up, divide-by-4, the return to divide-by-1 and AGC_EN.
signoff counts the planted fault uncascoded_copy as caught by half_gain, because every patched
cells run gives no figure at all, not because half_gain moves (signoff/pending, fault_circuit).

signoff/yq_core.toml signs off the drawn core alone. In the same CI run it gave SIGNOFF PASS: DRC,
LVS and extraction pass, core_f_top is met at every corner (extracted), the area is 28959 um2,
and the planted layout fault swapped_risers is caught by LVS.

yamquad's run in that CI run ends SIGNOFF OPEN: 25 of 48 spec items pass, and every failing row
is pending.

Only SIGNOFF PASS from `signoff run` signs the design off, and the design is not signed off.
`signoff/pending` lists every row that is not met and every part that is not built, with the
best figure so far.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | single supply, 0 to 70 C |
| ITUNE | current in | 0.1 to 5 uA | tuning current |
| IREF | current in | 1 uA | amplitude reference, output peak equals IREF |
| IOUTI, IOUTQ | current out | 1 uA peak | quadrature outputs into 20 kOhm to 0.9 V |
| RANGE[1:0] | in | 00 to 11 | I_B = ITUNE / 1, 4, 16, 64 |
| EN | in | | low is standby with the mirrors off and the loop preset. Raised once VK has reached its preset (a few us after reset), the start settles within the settle row; from 0 V with EN tied high or raised right after reset it takes longer: 114.9 cycles from the RST_N release and 101.6 cycles from an EN raised 2 us after it, at tt (powerup, powerup_en; signoff/pending) |
| AGC_EN | in | | low disables the amplitude loop: once the core runs VK is tied to VKR, and the integrator, the fast attack and the proportional path are off, so the core runs open (it clips at tt) |
| ASTEP | in | | test input, raises the detector reference by 10% |
| CLK, RST_N | in | 1 MHz | controller clock and reset |

## Use

The project needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with pip, and the `signoff`
command. The kit is found under `$PDK_ROOT`. Both commands below first install the Python
packages of requirements.txt (NumPy, pytest) and build the controller's Icarus image.

    make test    # measurement and controller tests
    make main    # whole circuit at tt, 2 MHz: frequency, amplitude, THD and quadrature

`make layout` draws yq_core into build/gds, and `make layout-plot` redraws its picture in
doc/plots. `make signoff` runs `signoff run` on signoff/yamquad.toml and signoff/yq_core.toml
over every corner. `.ci/run` runs `make test`, `make layout` and both signoff runs side by side
from a fresh checkout; it leaves out `make main`, whose osc2m run at tt signoff runs and judges. The benches are listed with their run times in
doc/benches.rst, the design review in doc/design_review.rst and the failures met while building
in doc/failures.rst. `make matching` splits the mismatch of the loop's halves by device group, as
recorded in doc/matching.rst. `make crossings` runs cells and top at five corner crossings beyond the
signoff corners, recorded in doc/benches.rst. Both run outside CI.
