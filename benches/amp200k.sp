yamquad amplitude at 200 kHz on divide-by-16
.include cells/yamquad.spice
.include benches/yamquad_chip.inc
.param itune=1.64u

* SUPPLIES AND REFERENCES
Vdd VDD 0 {vdd}
Vbench VB 0 {vdd}
Itune VB ITUNE {itune}
Iref VB IREF 1u

* LOGIC
* EN rises at 2 us for the tuning stretch, falls at 340.2 us and rises again at 343.2 us for the
* measured start-up at the tuned ITUNE.
Xclock CLK RST_N yamquad_clock
Ven EN_SRC 0 pwl(0 0 2u 0 2.005u {vdd} 340.2u {vdd} 340.205u 0 343.2u 0 343.205u {vdd})
Ren EN_SRC EN 1k
Ragc AGC_EN VDD 1k
Rrange0 RANGE0 0 1k
Rrange1 RANGE1 VDD 1k
Rastep ASTEP 0 1k

* CHIP AND LOADS
Xchip VDD 0 ITUNE IREF IOUTI IOUTQ CLK RST_N EN RANGE0 RANGE1 AGC_EN ASTEP yamquad_chip
Vmid MID 0 0.9
Vli IOUTI LI 0
Rli LI MID 20k
Vlq IOUTQ LQ 0
Rlq LQ MID 20k

.control
set num_threads=1
save i(Vli) i(Vlq) v(EN) v(xchip.xcore.holdc) v(ASTEP)

* TUNING STRETCH
* The frequency is read late in the stretch, after the start-up transient. The controller image
* runs once a process, so the run stops, takes the new ITUNE and goes on.
stop when time = 340u
* The largest time step is a hundredth of the 5 us period.
tran 50n 982u 0 50n
* A failed measure leaves the zero in place, and the run ends there.
let tfirst = 0
let tlast = 0
meas tran tfirst when i(Vli)=0 rise=3 td=240u
meas tran tlast when i(Vli)=0 rise=13 td=240u
if tlast = 0
  echo "no oscillation in the tuning stretch"
  quit
end
let itune_tuned = 1.64u * 200e3 * (tlast - tfirst) / 10
echo "tuned ITUNE $&itune_tuned"
alter Itune dc = $&itune_tuned

* MEASURED STRETCH
* HOLD releases near 477 us and 100 cycles take 500 us.
resume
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
