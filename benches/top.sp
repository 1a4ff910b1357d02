yamquad top frequency at 5 uA on divide-by-1
.include cells/yamquad.spice
.include benches/yamquad_chip.inc

* SUPPLIES AND REFERENCES
Vdd VDD 0 {vdd}
Vbench VB 0 {vdd}
Itune VB ITUNE 5u
Iref VB IREF 1u
Bvt VT 0 v = 8.617e-5 * (temper + 273.15)

* LOGIC
Xclock CLK RST_N yamquad_clock
Ven EN_SRC 0 pwl(0 0 6u 0 6.005u {vdd})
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
* The core is simulated as extracted, a flat netlist in which a cell's inner net xa.sy is named
* xa_sy, so the schematic core (--schematic) no longer has these nets.
save i(Vli) i(Vlq) v(EN) v(xchip.xcore.holdc) v(xchip.hold) v(ASTEP) v(VT)
save v(xchip.xcore.vk) v(xchip.xcore.vkr)
save v(xchip.xcore.xcore.dra) v(xchip.xcore.xcore.xa_sy) v(xchip.xcore.xcore.vca) v(xchip.xcore.xcore.xa_dk)
save v(xchip.xcore.xcore.xa_so) v(xchip.xcore.xcore.comba) v(xchip.xcore.xcore.drb) v(xchip.xcore.xcore.xb_sy)
save v(xchip.xcore.xcore.vcb) v(xchip.xcore.xcore.xb_dk) v(xchip.xcore.xcore.xb_so) v(xchip.xcore.xcore.combb)
* The largest time step is a fiftieth of the 150 ns period.
tran 3n 49u 0 3n

* HEADROOM
* Drain-source voltages of the translinear devices of both cells. The measure takes the least of
* them once the amplitude has settled, and from the HOLD release, less 4 kT/q.
let vds_qr_a = v(xchip.xcore.xcore.dra) - v(xchip.xcore.xcore.xa_sy)
let vds_qy_a = v(xchip.xcore.xcore.vca) - v(xchip.xcore.xcore.xa_sy)
let vds_qo2_a = v(xchip.xcore.xcore.xa_dk) - v(xchip.xcore.xcore.xa_so)
let vds_qo1_a = v(xchip.xcore.xcore.comba) - v(xchip.xcore.xcore.xa_so)
let vds_qr_b = v(xchip.xcore.xcore.drb) - v(xchip.xcore.xcore.xb_sy)
let vds_qy_b = v(xchip.xcore.xcore.vcb) - v(xchip.xcore.xcore.xb_sy)
let vds_qo2_b = v(xchip.xcore.xcore.xb_dk) - v(xchip.xcore.xcore.xb_so)
let vds_qo1_b = v(xchip.xcore.xcore.combb) - v(xchip.xcore.xcore.xb_so)
let vt = v(VT)

let iouti = i(Vli)
let ioutq = i(Vlq)
let en = v(EN)
let hold = v(xchip.xcore.holdc)
let hold_request = v(xchip.hold)
let vk = v(xchip.xcore.vk)
let vkr = v(xchip.xcore.vkr)
let astep = v(ASTEP)
set wr_singlescale
set wr_vecnames
wrdata waves.txt iouti ioutq en hold hold_request vk vkr astep vt vds_qr_a vds_qy_a vds_qo2_a vds_qo1_a vds_qr_b vds_qy_b vds_qo2_b vds_qo1_b
.endc
.end
