yamquad amplitude and supply power at 5 MHz on divide-by-1
.include cells/yamquad.spice
.include benches/yamquad_chip.inc
.param itune=2.56u

* SUPPLIES AND REFERENCES
Vdd VDD 0 {vdd}
Vbench VB 0 {vdd}
Itune VB ITUNE {itune}
Iref VB IREF 1u

* LOGIC
* EN rises at 2 us for the tuning stretch, falls at 30.2 us and rises again at 33.2 us for the
* measured start-up at the tuned ITUNE.
Xclock CLK RST_N yamquad_clock
Ven EN_SRC 0 pwl(0 0 2u 0 2.005u {vdd} 30.2u {vdd} 30.205u 0 33.2u 0 33.205u {vdd})
Ren EN_SRC EN 1k
Ragc AGC_EN VDD 1k
Rrange0 RANGE0 0 1k
Rrange1 RANGE1 0 1k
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
save i(Vli) i(Vlq) i(Vdd) v(VDD) v(EN) v(xchip.xcore.holdc) v(ASTEP)

* TUNING STRETCH
* The controller image runs once a process, so the run stops, takes the new ITUNE and goes on.
stop when time = 30u
* The largest time step is a hundredth of the 200 ns period.
tran 2n 68u 0 2n
* A failed measure leaves the zero in place, and the run ends there.
let tfirst = 0
let tlast = 0
meas tran tfirst when i(Vli)=0 rise=10 td=16u
meas tran tlast when i(Vli)=0 rise=30 td=16u
if tlast = 0
  echo "no oscillation in the tuning stretch"
  quit
end
let itune_tuned = 2.56u * 5e6 * (tlast - tfirst) / 20
echo "tuned ITUNE $&itune_tuned"
alter Itune dc = $&itune_tuned

* MEASURED STRETCH
* HOLD releases near 45 us and 100 cycles take 20 us.
resume
meas tran idd avg i(Vdd) from=62u to=68u
let p_uw = -1e6 * idd * v(VDD)[0]
echo "p_uw = $&p_uw"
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
