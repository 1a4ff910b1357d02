yq_ctrl through the bench wrapper's bridges, EN edge and a range change
* The test replaces MAXSTEP, CORNERLIB and the include paths before it runs this deck.
.param vdd=1.8
.lib CORNERLIB tt
.include ROOT/benches/yamquad_chip.inc

Vdd VDD 0 {vdd}
Xclock CLK RST_N yamquad_clock
Ven EN_SRC 0 pwl(0 0 4u 0 4.005u {vdd})
Ren EN_SRC EN 1k
Ragc AGC_EN VDD 1k
Vrange0 RANGE0_SRC 0 pwl(0 0 10.3u 0 10.305u {vdd})
Rrange0 RANGE0_SRC RANGE0 1k
Rrange1 RANGE1 0 1k
Xctrl VDD 0 CLK RST_N EN AGC_EN RANGE1 RANGE0 RSEL0 RSEL1 RSEL2 RSEL3 HOLD AGC_ON yamquad_controller

.control
set num_threads=1
tran 1n 18u 0 MAXSTEP
let hold = v(HOLD)
let rsel0 = v(RSEL0)
let rsel1 = v(RSEL1)
set wr_singlescale
set wr_vecnames
wrdata WAVES hold rsel0 rsel1
.endc
.end
