yamquad amplitude at 10 kHz on divide-by-64
.include cells/yamquad.spice
.include benches/yamquad_chip.inc
.param itune=0.33u

* SUPPLIES AND REFERENCES
Vdd VDD 0 {vdd}
Vbench VB 0 {vdd}
Itune VB ITUNE {itune}
Iref VB IREF 1u

* LOGIC
* EN rises at 2 us for the tuning stretch, falls at 2.0002 ms and rises again at 2.0032 ms for
* the measured start-up at the tuned ITUNE. The hold timer runs about ten core cycles, 1 ms here.
Xclock CLK RST_N yamquad_clock
Ven EN_SRC 0 pwl(0 0 2u 0 2.005u {vdd} 2000.2u {vdd} 2000.205u 0 2003.2u 0 2003.205u {vdd})
Ren EN_SRC EN 1k
Ragc AGC_EN VDD 1k
Rrange0 RANGE0 VDD 1k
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
* Three cycles after 1.3 ms are enough, because the frequency follows I_B long before the
* amplitude settles. HOLD is released near 1.05 ms at tt. The controller image runs once a process, so the run stops, takes the
* new ITUNE and goes on.
stop when time = 2000u
* The largest time step is a fifth of the 1 us clock period, so that every clock crossing falls
* between two time points (a five-hundredth of the 100 us period).
tran 0.2u 12.1m 0 0.2u
* A failed measure leaves the zero in place, and the run ends there.
let tfirst = 0
let tlast = 0
meas tran tfirst when i(Vli)=0 rise=2 td=1300u
meas tran tlast when i(Vli)=0 rise=5 td=1300u
if tlast = 0
  echo "no oscillation in the tuning stretch"
  quit
end
let itune_tuned = 0.33u * 10e3 * (tlast - tfirst) / 3
echo "tuned ITUNE $&itune_tuned"
alter Itune dc = $&itune_tuned

* MEASURED STRETCH
* HOLD releases near 3.05 ms, and the record ends 100 cycles after the second EN edge. With a
* record of 13.5 ms the runs ended about 30 minutes after they started, with no waveform.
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
