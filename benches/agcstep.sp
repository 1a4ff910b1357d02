yamquad amplitude-loop step response at 5 uA on divide-by-1
.include cells/yamquad.spice
.include benches/yamquad_chip.inc

* SUPPLIES AND REFERENCES
Vdd VDD 0 {vdd}
Vbench VB 0 {vdd}
Itune VB ITUNE 5u
Iref VB IREF 1u

* LOGIC
* ASTEP raises the detector reference by 10% at 40 us and drops it at 70 us, with I_N unchanged.
Xclock CLK RST_N yamquad_clock
Ven EN_SRC 0 pwl(0 0 2u 0 2.005u {vdd})
Ren EN_SRC EN 1k
Ragc AGC_EN VDD 1k
Rrange0 RANGE0 0 1k
Rrange1 RANGE1 0 1k
Vastep ASTEP_SRC 0 pwl(0 0 40u 0 40.005u {vdd} 70u {vdd} 70.005u 0)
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
* The largest time step is a fiftieth of the 150 ns period.
tran 3n 100u 0 3n
let iouti = i(Vli)
let ioutq = i(Vlq)
let en = v(EN)
let hold = v(xchip.xcore.holdc)
let astep = v(ASTEP)
set wr_singlescale
set wr_vecnames
wrdata waves.txt iouti ioutq en hold astep
.endc
.end
