# yamquad

yamquad is a tunable quadrature sine source for bioimpedance spectroscopy on SKY130. Two
log-domain first-order all-pass cells of nfet_01v8 in weak inversion, one non-inverting and one
inverting, are closed in a loop that oscillates where each cell shifts by 90 degrees. A tuning
current sets the cells' bias I_B and so the frequency, f = I_B / (2 pi C n V_T), from 10 kHz to
5 MHz over four ranges. An amplitude loop holds the gain of the loop at one, and a translinear
output stage divides each phase by I_B so that the output peak follows IREF and not the tuning.
A small controller sequences the range mirrors and the hold of the amplitude loop.

This is the first cut: every block is transistor level, and the whole circuit oscillates at 2 MHz
at all four corners. Corners, mismatch, layout, the behavioural model and the controller's own bench
are not done yet. Everything that is not met or not built is listed in `signoff/pending`.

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
loads), with yq_ctrl acting through d_cosim, from `signoff run signoff/yamquad.toml` in .ci/run
on a fresh clone of commit 5a8a65d (build/signoff/yamquad/spec/table.md). The typical corner is
tt, 1.8 V and 27 C. The three other corners are ss_cold and ss_hot at 1.62 V and ff_hot at
1.98 V. No extracted layout exists yet. Amplitudes are given as the range of the two phases, and
the other rows as the worst value at each corner.

| Row | Specification | Bench | tt | ss_cold, ss_hot, ff_hot | Status |
|---|---|---|---|---|---|
| function_tt | 0.5 to 1.5 uA at 2 MHz, tt | osc2m | 1.02 uA (I), 1.03 uA (Q) at 2.04 MHz | | met |
| function | 0.5 to 1.5 uA at 2 MHz | osc2m | 1.02 to 1.03 uA | 0.77 to 0.78, 0.89 to 0.90, 1.30 to 1.31 uA | met |
| f_top | at least 5 MHz at 5 uA | top | 8.37 MHz | 7.95, 6.88, 8.52 MHz | met |
| power | at most 320 uW at 5 MHz, tt | amp5m | 208 uW | | met |
| headroom | V_DS margin at least 0 | top | 478 mV | 315, 387, 434 mV | met, once settled |
| amp_5m | 0.9 to 1.1 uA | amp5m | 1.01 to 1.02 uA at 4.97 MHz | 0.79, 0.93 to 0.95, 1.31 uA | missed at ss_cold and ff_hot |
| amp_200k | 0.9 to 1.1 uA | amp200k | 2.15 to 2.21 uA at 215 kHz | 1.10, 1.13, 5.69 to 5.79 uA | missed |
| amp_10k | 0.9 to 1.1 uA | amp10k | no 10 kHz oscillation | 1.80 to 1.83 uA at 12.8 kHz, none, none | missed |
| thd | at most 1% | osc2m | 1.09% (I), 1.65% (Q) | 1.72, 1.49, 7.25% | missed |
| quad_err | at most 2 degrees | osc2m | 3.25 degrees | 1.22, 2.23, 5.88 degrees | missed |
| quad_err_mismatch | at most 2 degrees, 20 samples | osc2m | 7 samples without oscillation, the rest 0.59 to 17.7 degrees | | missed |
| settle | at most 100 cycles from EN | top | 181 cycles | 290, 214, 171 cycles | missed |
| agc_stability | at most 20% overshoot | agcstep | 52.2% | 84.5, 47.4, 46.6% | missed |
| f_top_stretch | 10 MHz (stretch), tt | top | 8.37 MHz | | printed |

The headroom row takes the least V_DS of the core's translinear devices once the amplitude has
settled. From the HOLD release, start-up included, the least margin is negative at every corner
(-170 mV at tt, vds_margin_start_mv), because the kick and the first cycles of every start drive
the stack out of saturation; this belongs to the start-up that the settle row lists.

The project's own rows, at tt unless named: each cell's tau is 0.93 of n V_T C_MIM / I_B (cells),
its excess phase 13.4 to 17.2 degrees over the four corners against 20, its low-pass gain 0.960
against its feed-forward path, and over 20 samples the cells' tau and gain
match have sigmas of 4.45% and 10.3% against 0.8% each. The recover bench restarts after EN,
ITUNE and IREF are lost and return, at 1.00 to 1.07 uA within 74 to 109 cycles. The modes bench
settles within 106 to 110 cycles after start-up, the return to divide-by-1 and AGC_EN, but not
within 120 cycles after the change to divide-by-4.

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

The project needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with NumPy and pytest, and
the `signoff` command. The kit is found under `$PDK_ROOT`.

    make main    # whole circuit at tt, 2 MHz: frequency, amplitude, THD and quadrature
    make test    # measurement tests

`make signoff` runs `signoff run signoff/yamquad.toml` over every corner, and `.ci/run` does
all of the above from a fresh checkout. The benches are listed with their CPU times in
doc/benches.rst, the design review in doc/design_review.rst and the failures met while building
in doc/failures.rst. `make matching` splits the mismatch of the loop's halves by device group, as
recorded in doc/matching.rst.
