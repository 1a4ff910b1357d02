yamquad start from power-up with EN tied high, top setting
.include cells/yamquad.spice
.include benches/yamquad_chip.inc
.include benches/powerup.inc

* EN is tied to the chip's supply, so the controller finds it high as its synchronizers fill,
* and the settle count starts at the RST_N release.
Ren EN VDD 1k

.control
set num_threads=1
save i(Vli) i(Vlq) v(RST_N) v(EN) v(xchip.xcore.holdc) v(xchip.xcore.vk) v(xchip.xcore.vkr)
* The largest time step is a fiftieth of the 150 ns period.
tran 3n 45u 0 3n uic
let iouti = i(Vli)
let ioutq = i(Vlq)
let start = v(RST_N)
let hold = v(xchip.xcore.holdc)
let vk = v(xchip.xcore.vk)
let vkr = v(xchip.xcore.vkr)
set wr_singlescale
set wr_vecnames
wrdata waves.txt iouti ioutq start hold vk vkr
.endc
.end
