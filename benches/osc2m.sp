yamquad whole circuit at 2 MHz on divide-by-1
.include cells/yamquad.spice
.include benches/yamquad_chip.inc
.param itune=1.02u

* SUPPLIES AND REFERENCES
Vdd VDD 0 {vdd}
Vbench VB 0 {vdd}
Itune VB ITUNE {itune}
Iref VB IREF 1u

* LOGIC
Xclock CLK RST_N yamquad_clock
* EN rises at 2 us for the tuning stretch, falls at 40.2 us and rises again at 43.2 us for the
* measured start-up at the tuned ITUNE.
Ven EN_SRC 0 pwl(0 0 2u 0 2.005u {vdd} 40.2u {vdd} 40.205u 0 43.2u 0 43.205u {vdd})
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
save i(Vli) i(Vlq) v(EN) v(xchip.xcore.holdc) v(ASTEP)

* TUNING STRETCH
* f follows I_B, so the first 40 us at the first guess scale ITUNE to 2 MHz. The controller image
* runs once a process, so the run stops, takes the new ITUNE and goes on, and EN restarts the chip.
stop when time = 40u
* The largest time step is a fiftieth of the 500 ns period.
tran 10n 130u 0 10n
* The stretch counts ten periods between upward crossings of the I output's mean over 30 to
* 40 us, which carry none of its DC: while a mismatched core's output DC exceeds its amplitude
* during the start, the output itself does not cross zero. A failed measure leaves the zero in
* place, and the run ends there, as it does when the output swings less than 0.2 uA.
let tfirst = 0
let tlast = 0
let swing = 0
let level = 0
meas tran swing pp i(Vli) from=30u to=40u
meas tran level avg i(Vli) from=30u to=40u
meas tran tfirst when i(Vli)=$&level rise=1 td=30u
meas tran tlast when i(Vli)=$&level rise=11 td=30u
if swing < 0.2u
  echo "no oscillation in the tuning stretch"
  quit
end
if tlast = 0
  echo "no oscillation in the tuning stretch"
  quit
end
let itune_tuned = 1.02u * 2e6 * (tlast - tfirst) / 10
echo "tuned ITUNE $&itune_tuned"
alter Itune dc = $&itune_tuned

* MEASURED STRETCH
* HOLD releases near 53 us and the last 50 us hold 100 cycles.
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
