# yamquad

yamquad is a tunable quadrature sine source for bioimpedance spectroscopy on SKY130. Two
log-domain first-order all-pass cells of nfet_01v8 in weak inversion, one non-inverting and one
inverting, are closed in a loop that oscillates where each cell shifts by 90 degrees. A tuning
current sets the cells' bias I_B and so the frequency, f = I_B / (2 pi C n V_T), from 10 kHz to
5 MHz over four ranges. An amplitude loop holds the gain of the loop at one, and a translinear
output stage divides each phase by I_B so that the output peak follows IREF and not the tuning.
A small controller sequences the range mirrors and the hold of the amplitude loop.

Every block is transistor level, and the whole circuit runs at all four corners with its
controller. The blocks were rebuilt after a review of the first cut (doc/design_review.rst, DR14
to DR23): the core's steering acts on the signal only and both halves of its loop are built
alike, the hold ends in the circuit, the amplitude loop runs in weak inversion, and the outputs are
parked in standby. The mismatch run predicts a quadrature sigma of 3.8 degrees (doc/matching.rst),
which area cannot close; a quadrature loop is planned and reviewed (doc/quadrature_loop.rst) but
not built. The core is drawn, checked and extracted (doc/layout.rst), and the chip's benches now
simulate its extracted netlist. The behavioural model and the controller's own bench are not
built. Everything that is not met or not built is listed in `signoff/pending`.

## Block diagram

```
 ITUNE -> yq_bias --IB, divide by 1/4/16/64--> yq_core --XA, XB (I_B + i)--> yq_out (x2) --> IOUTI, IOUTQ
          |   IBX (I_B) -----------------------------------------------------^   i I_N / I_B
 IREF --> |   I_N = 2 IREF, IR, IT = I_B / 4                                 |
          +--> yq_agc <-- IDET <-- yq_rect <-- copies of I_N +/- i ----------+
               OTA, PI, clamp, preset --VK, VKR--> yq_core (gain steering)
 CLK RST_N EN RANGE[1:0] AGC_EN --> yq_ctrl (RTL) --> RSEL[3:0] to yq_bias, HOLD and AGC_ON to yq_agc
 ASTEP (test) --> yq_agc (detector reference +10%)
```

| Block | File | Content |
|---|---|---|
| yq_bias | cells/yq_bias.spice | tuning mirror of 64 units in groups of 1, 4, 16, 64 behind switches; copies of I_B, IR, IT, and of I_N while a range is selected |
| yq_core | cells/yq_core.spice | two cells closed in a loop, the cross mirrors and the start kick |
| yq_core_cell | cells/yq_core_cell.spice | one log-domain all-pass cell with its MIM state capacitor and gain steering |
| yq_out | cells/yq_out.spice | translinear normalizer and output mirrors, one for each phase |
| yq_rect | cells/yq_rect.spice | full-wave current rectifier of both phases |
| yq_agc | cells/yq_agc.spice | log detector, integrator OTA on C_AGC, proportional path, preset, clamp |
| yamquad | cells/yamquad.spice | top level, wiring only |
| yq_ctrl | rtl/yq_ctrl.sv | synchronizers and the range and hold sequence |

## Results

Every figure below comes from the schematic (transistor netlists with junction areas and wire
loads), with yq_ctrl acting through d_cosim, from `signoff run signoff/yamquad.toml` on a fresh
clone of commit d3a2c58 (build/signoff/yamquad). The typical corner is tt, 1.8 V and 27 C. The
three other corners are ss_cold and ss_hot at 1.62 V and ff_hot at 1.98 V. They predate the
drawn core, whose first figures are in doc/layout.rst. Amplitudes are given as the range of the two phases, and the other rows as the worst
value at each corner.

| Row | Specification | Bench | tt | ss_cold, ss_hot, ff_hot | Status |
|---|---|---|---|---|---|
| function_tt | 0.5 to 1.5 uA at 2 MHz, tt | osc2m | 0.99 uA (I and Q) at 2.00 MHz | | met |
| function | 0.5 to 1.5 uA at 2 MHz | osc2m | 0.99 uA | 1.32 to 1.33, 1.08 to 1.09, 0.73 to 0.74 uA | met |
| f_top | at least 5 MHz at 5 uA | top | 8.06 MHz | no figure (clipped, latched), 6.63, 8.19 MHz | missed at ss_cold |
| power | at most 320 uW at 5 MHz, tt | amp5m | 296 uW | | met |
| headroom | V_DS margin at least 0 | top | 476 mV | no figure, 372, 438 mV | missed at ss_cold |
| amp_5m | 0.9 to 1.1 uA | amp5m | 0.97 to 0.98 uA at 4.94 MHz | 1.34 to 1.35, 1.08 to 1.09, 0.81 uA | missed at ss_cold and ff_hot |
| amp_200k | 0.9 to 1.1 uA | amp200k | 1.05 to 1.06 uA at 200 kHz | 0.68 to 1.03 uA at 419 kHz, 1.19 to 1.20, 0.58 uA | missed at ss_cold, ss_hot and ff_hot |
| amp_10k | 0.9 to 1.1 uA | amp10k | no figure (record of 13.5 ms, see below) | no figure, no figure, no 10 kHz oscillation | missed |
| thd | at most 1% | osc2m | 0.47% (I), 1.55% (Q) | 3.52, 1.69, 0.76% | missed at tt, ss_cold and ss_hot |
| quad_err | at most 2 degrees | osc2m | 0.78 degree | 1.84, 0.96, 0.29 degree | met |
| quad_err_mismatch | at most 2 degrees, 20 samples | osc2m | 9 of 20 samples oscillate in the tuning stretch, 0.17 to 15.1 degrees | | missed |
| settle | at most 100 cycles from EN | top | 41.9 cycles | no figure, 80.5, 160 cycles | missed at ss_cold and ff_hot |
| agc_stability | at most 20% overshoot | agcstep | 23.1% | 96.7, 27.1, 22.7% | missed at every corner |
| open_loop | printed, AGC_EN low | openloop | 1.60 to 2.23 uA | 1.33 to 1.34, 1.24 to 1.39, 2.41 to 2.57 uA | printed (stretch) |
| f_top_stretch | 10 MHz (stretch), tt | top | 8.06 MHz | | printed (stretch) |

The project's own rows (signoff/yamquad.toml), from the same run: top releases HOLD 14.1 cycles
after EN at tt (13.0 to 15.1 at the other corners where it runs). The settled output DC is
-0.07 to -0.09 uA at tt in every bench, but -0.15 to -0.32 uA at ss_cold and ss_hot and +0.13 to
+0.30 uA at ff_hot; the DC follows the supply (doc/benches.rst, Crossings) and the detector reads
it as amplitude, which spreads the amplitude rows. The largest output from EN is 1.03 to 1.05 uA
in top and amp5m at tt and 1.45 uA in osc2m, 1.83 uA in amp200k at tt, and 2.6 to 3.5 uA at
ff_hot, where the preset starts the core too fast (doc/failures.rst). The cells bench gives tau at 0.87 to 1.12 of n V_T C_MIM / I_B over the corners, excess
phase 13.7 to 17.3 degrees against 20, a low-pass gain of 0.954 at tt against the 0.97 row, and
halves that differ by -0.15 to -0.17% in gain and -0.05 to 0.09 degree in lag at every corner;
over 20 samples the cells' tau and gain match have sigmas of 3.71% and 11.4%. agcstep16 gives 22
to 40% on the up step and up to 132% on the down step. recover restarts within 64 to 95 cycles at
0.98 to 0.99 uA after EN, ITUNE and IREF are lost and return. The modes bench settles within 64 to 92 cycles at
0.98 to 1.07 uA after start-up, divide-by-4, the return to divide-by-1 and AGC_EN. amp10k ran with
a record of 13.5 ms in this run: at tt, ss_cold and ss_hot it tuned to 0.29 to 0.36 uA and then
ended about 30 minutes after it started without a waveform, and at ff_hot it found no 10 kHz
oscillation in the tuning stretch. The record is now 12.1 ms, and the CI run prints its figures.

Only SIGNOFF PASS from `signoff run` signs the design off. The project is at SIGNOFF OPEN, and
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
| EN | in | | low is standby with the mirrors off and the loop preset |
| AGC_EN | in | | low disables the amplitude loop |
| ASTEP | in | | test input, raises the detector reference by 10% |
| CLK, RST_N | in | 1 MHz | controller clock and reset |

## Use

The project needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with pip, and the `signoff`
command. The kit is found under `$PDK_ROOT`. Both commands below first install the Python
packages of requirements.txt (NumPy, pytest) and build the controller's Icarus image.

    make test    # measurement and controller tests
    make main    # whole circuit at tt, 2 MHz: frequency, amplitude, THD and quadrature

`make signoff` runs `signoff run signoff/yamquad.toml` over every corner, and `.ci/run` does
all of the above from a fresh checkout. The benches are listed with their CPU times in
doc/benches.rst, the design review in doc/design_review.rst and the failures met while building
in doc/failures.rst. `make matching` splits the mismatch of the loop's halves by device group, as
recorded in doc/matching.rst. `make crossings` runs cells and top at five corner crossings beyond the
signoff corners, recorded in doc/benches.rst. Both run outside CI.
