yamquad with AGC_EN dropped while the loop runs, top setting
.include cells/yamquad.spice
.include benches/yamquad_chip.inc

* SUPPLIES AND REFERENCES
Vdd VDD 0 {vdd}
Vbench VB 0 {vdd}
Itune VB ITUNE 5u
Iref VB IREF 1u

* LOGIC
* EN rises at 6 us and the loop settles; AGC_EN falls at 24 us, which holds and releases the core
* once more, and ASTEP rises at 44 us, once the open core has settled to its own level. A
* disabled loop leaves the amplitude where it was.
Xclock CLK RST_N yamquad_clock
Ven EN_SRC 0 pwl(0 0 6u 0 6.005u {vdd})
Ren EN_SRC EN 1k
Vagc AGC_SRC 0 pwl(0 {vdd} 24u {vdd} 24.005u 0)
Ragc AGC_SRC AGC_EN 1k
Rrange0 RANGE0 0 1k
Rrange1 RANGE1 0 1k
Vstep ASTEP 0 pwl(0 0 44u 0 44.005u {vdd})

* CHIP AND LOADS
Xchip VDD 0 ITUNE IREF IOUTI IOUTQ CLK RST_N EN RANGE0 RANGE1 AGC_EN ASTEP yamquad_chip
Vmid MID 0 0.9
Vli IOUTI LI 0
Rli LI MID 20k
Vlq IOUTQ LQ 0
Rlq LQ MID 20k

.control
set num_threads=1
save i(Vli) i(Vlq) v(ASTEP) v(xchip.xcore.holdc) v(xchip.xcore.vk) v(xchip.xcore.vkr)
* The largest time step is a fiftieth of the 150 ns period.
tran 3n 64u 0 3n
let iouti = i(Vli)
let ioutq = i(Vlq)
let astep = v(ASTEP)
let hold = v(xchip.xcore.holdc)
let vk = v(xchip.xcore.vk)
let vkr = v(xchip.xcore.vkr)
set wr_singlescale
set wr_vecnames
wrdata waves.txt iouti ioutq astep hold vk vkr
.endc
.end
