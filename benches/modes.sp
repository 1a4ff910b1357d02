yamquad range change and amplitude-loop restart while running, 2 MHz setting
.include cells/yamquad.spice
.include benches/yamquad_chip.inc

* SUPPLIES AND REFERENCES
Vdd VDD 0 {vdd}
Vbench VB 0 {vdd}
Itune VB ITUNE 1.02u
Iref VB IREF 1u

* LOGIC
* EN rises at 2 us, RANGE0 selects divide-by-4 from 60 us to 300 us, and AGC_EN is low from
* 360 us to 420 us. EVENT is high over each window that an event opens.
Xclock CLK RST_N yamquad_clock
Ven EN_SRC 0 pwl(0 0 2u 0 2.005u {vdd})
Ren EN_SRC EN 1k
Vagc AGC_SRC 0 pwl(0 {vdd} 360u {vdd} 360.005u 0 420u 0 420.005u {vdd})
Ragc AGC_SRC AGC_EN 1k
Vrange0 RANGE0_SRC 0 pwl(0 0 60u 0 60.005u {vdd} 300u {vdd} 300.005u 0)
Rrange0 RANGE0_SRC RANGE0 1k
Rrange1 RANGE1 0 1k
Rastep ASTEP 0 1k
Vevent EVENT 0 pwl(0 0 2u 0 2.005u {vdd} 59.9u {vdd} 60u 0 60.005u {vdd} 299.9u {vdd} 300u 0
+ 300.005u {vdd} 359.9u {vdd} 360u 0 420u 0 420.005u {vdd})

* CHIP AND LOADS
Xchip VDD 0 ITUNE IREF IOUTI IOUTQ CLK RST_N EN RANGE0 RANGE1 AGC_EN ASTEP yamquad_chip
Vmid MID 0 0.9
Vli IOUTI LI 0
Rli LI MID 20k
Vlq IOUTQ LQ 0
Rlq LQ MID 20k

.control
set num_threads=1
save i(Vli) i(Vlq) v(EVENT) v(xchip.xcore.vk) v(xchip.xcore.vkr)
* The largest time step is a fiftieth of the 500 ns period on divide-by-1.
tran 10n 480u 0 10n

* AMPLITUDE CONTROL
* VK and its distance from VKR over the run after the first hold, for a runaway or a stuck loop.
let vk_v = v(xchip.xcore.vk)
let vk_less_vkr_v = v(xchip.xcore.vk) - v(xchip.xcore.vkr)
meas tran vk_min_v min vk_v from=20u to=480u
meas tran vk_max_v max vk_v from=20u to=480u
meas tran vk_less_vkr_min_v min vk_less_vkr_v from=20u to=480u
meas tran vk_less_vkr_max_v max vk_less_vkr_v from=20u to=480u

let iouti = i(Vli)
let ioutq = i(Vlq)
let event = v(EVENT)
set wr_singlescale
set wr_vecnames
wrdata waves.txt iouti ioutq event
.endc
.end
