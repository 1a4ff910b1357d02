yamquad start from power-up with EN raised right after the reset, top setting
.include cells/yamquad.spice
.include benches/yamquad_chip.inc
.include benches/powerup.inc

* EN rises 2 us after the RST_N release, and the settle count starts there.
Ven EN_SRC 0 pwl(0 0 3.7u 0 3.705u {vdd})
Ren EN_SRC EN 1k

.control
set num_threads=1
save i(Vli) i(Vlq) v(EN) v(xchip.xcore.holdc) v(xchip.xcore.vk) v(xchip.xcore.vkr)
* The largest time step is a fiftieth of the 150 ns period.
tran 3n 47u 0 3n uic
let iouti = i(Vli)
let ioutq = i(Vlq)
let start = v(EN)
let hold = v(xchip.xcore.holdc)
let vk = v(xchip.xcore.vk)
let vkr = v(xchip.xcore.vkr)
set wr_singlescale
set wr_vecnames
wrdata waves.txt iouti ioutq start hold vk vkr
.endc
.end
