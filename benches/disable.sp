yamquad with AGC_EN low from power-up, top setting
.include cells/yamquad.spice
.include benches/yamquad_chip.inc
.include benches/powerup.inc

* AGC_EN is held low from 0 V and EN is tied high, so the core starts with the amplitude loop
* disabled. ASTEP rises at 25 us: a disabled loop leaves the amplitude where it was.
Ren EN VDD 1k
Vagcoff AGC_EN 0 0
Vstep ASTEP 0 pwl(0 0 25u 0 25.005u {vdd})

.control
set num_threads=1
save i(Vli) i(Vlq) v(ASTEP) v(xchip.xcore.holdc) v(xchip.xcore.vk) v(xchip.xcore.vkr)
* The largest time step is a fiftieth of the 150 ns period.
tran 3n 45u 0 3n uic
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
