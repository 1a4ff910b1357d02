yamquad restart after EN, ITUNE and IREF are lost and return, 2 MHz setting
.include cells/yamquad.spice
.include benches/yamquad_chip.inc

* SUPPLIES AND REFERENCES
* ITUNE is lost from 123 us to 133 us and IREF from 193 us to 203 us.
Vdd VDD 0 {vdd}
Vbench VB 0 {vdd}
Itune VB ITUNE pwl(0 1.02u 123u 1.02u 123.1u 0 133u 0 133.1u 1.02u)
Iref VB IREF pwl(0 1u 193u 1u 193.1u 0 203u 0 203.1u 1u)

* LOGIC
* EN rises at 2 us and is low from 60 us to 63 us. EVENT is high over each window that an
* event opens.
Xclock CLK RST_N yamquad_clock
Ven EN_SRC 0 pwl(0 0 2u 0 2.005u {vdd} 60u {vdd} 60.005u 0 63u 0 63.005u {vdd})
Ren EN_SRC EN 1k
Ragc AGC_EN VDD 1k
Rrange0 RANGE0 0 1k
Rrange1 RANGE1 0 1k
Rastep ASTEP 0 1k
Vevent EVENT 0 pwl(0 0 2u 0 2.005u {vdd} 59.9u {vdd} 60u 0 63u 0 63.005u {vdd} 122.9u {vdd}
+ 123u 0 133u 0 133.005u {vdd} 192.9u {vdd} 193u 0 203u 0 203.005u {vdd})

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
* The largest time step is a fiftieth of the 500 ns period.
tran 10n 263u 0 10n

* AMPLITUDE CONTROL
* VK and its distance from VKR over the run after the first hold, for a runaway or a stuck loop.
let vk_v = v(xchip.xcore.vk)
let vk_less_vkr_v = v(xchip.xcore.vk) - v(xchip.xcore.vkr)
meas tran vk_min_v min vk_v from=20u to=263u
meas tran vk_max_v max vk_v from=20u to=263u
meas tran vk_less_vkr_min_v min vk_less_vkr_v from=20u to=263u
meas tran vk_less_vkr_max_v max vk_less_vkr_v from=20u to=263u

let iouti = i(Vli)
let ioutq = i(Vlq)
let event = v(EVENT)
set wr_singlescale
set wr_vecnames
wrdata waves.txt iouti ioutq event
.endc
.end
