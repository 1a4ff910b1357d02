yamquad amplitude-loop step response at 5 uA on divide-by-16
.include cells/yamquad.spice
.include benches/yamquad_chip.inc

* SUPPLIES AND REFERENCES
Vdd VDD 0 {vdd}
Vbench VB 0 {vdd}
Itune VB ITUNE 5u
Iref VB IREF 1u

* LOGIC
* I_B is 0.31 uA and the core runs near 0.55 MHz, so each stretch below holds about 120 cycles.
* ASTEP raises the detector reference by 10% at 280 us and drops it at 500 us.
Xclock CLK RST_N yamquad_clock
Ven EN_SRC 0 pwl(0 0 2u 0 2.005u {vdd})
Ren EN_SRC EN 1k
Ragc AGC_EN VDD 1k
Rrange0 RANGE0 0 1k
Rrange1 RANGE1 VDD 1k
Vastep ASTEP_SRC 0 pwl(0 0 280u 0 280.005u {vdd} 500u {vdd} 500.005u 0)
Rastep ASTEP_SRC ASTEP 1k

* CHIP AND LOADS
Xchip VDD 0 ITUNE IREF IOUTI IOUTQ CLK RST_N EN RANGE0 RANGE1 AGC_EN ASTEP yamquad_chip
Vmid MID 0 0.9
Vli IOUTI LI 0
Rli LI MID 20k
Vlq IOUTQ LQ 0
Rlq LQ MID 20k

.control
set num_threads=1
save i(Vli) i(Vlq) v(EN) v(xchip.xcore.holdc) v(ASTEP) v(xchip.xcore.vk) v(xchip.xcore.vkr)
save v(xchip.xcore.idet) v(xchip.xcore.ir)
* The largest time step is about a hundredth of the 1.8 us period.
tran 18n 720u 0 18n
let iouti = i(Vli)
let ioutq = i(Vlq)
let en = v(EN)
let hold = v(xchip.xcore.holdc)
let astep = v(ASTEP)
let vk = v(xchip.xcore.vk)
let vkr = v(xchip.xcore.vkr)
let detector_v = v(xchip.xcore.idet) - v(xchip.xcore.ir)
set wr_singlescale
set wr_vecnames
wrdata waves.txt iouti ioutq en hold astep vk vkr detector_v
.endc
.end
