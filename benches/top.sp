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
Ven EN_SRC 0 pwl(0 0 2u 0 2.005u {vdd})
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
save i(Vli) i(Vlq) v(EN) v(xchip.hold) v(ASTEP) v(VT)
save v(xchip.xcore.xcore.dra) v(xchip.xcore.xcore.xa.sy) v(xchip.xcore.xcore.vca) v(xchip.xcore.xcore.xa.dk)
save v(xchip.xcore.xcore.xa.so) v(xchip.xcore.xcore.comba) v(xchip.xcore.xcore.drb) v(xchip.xcore.xcore.xb.sy)
save v(xchip.xcore.xcore.vcb) v(xchip.xcore.xcore.xb.dk) v(xchip.xcore.xcore.xb.so) v(xchip.xcore.xcore.combb)
tran 1n 45u 0 1n

* HEADROOM
* Drain-source voltages of the translinear devices of both cells over the settled stretch.
let vds_qr_a = v(xchip.xcore.xcore.dra) - v(xchip.xcore.xcore.xa.sy)
let vds_qy_a = v(xchip.xcore.xcore.vca) - v(xchip.xcore.xcore.xa.sy)
let vds_qo2_a = v(xchip.xcore.xcore.xa.dk) - v(xchip.xcore.xcore.xa.so)
let vds_qo1_a = v(xchip.xcore.xcore.comba) - v(xchip.xcore.xcore.xa.so)
let vds_qr_b = v(xchip.xcore.xcore.drb) - v(xchip.xcore.xcore.xb.sy)
let vds_qy_b = v(xchip.xcore.xcore.vcb) - v(xchip.xcore.xcore.xb.sy)
let vds_qo2_b = v(xchip.xcore.xcore.xb.dk) - v(xchip.xcore.xcore.xb.so)
let vds_qo1_b = v(xchip.xcore.xcore.combb) - v(xchip.xcore.xcore.xb.so)
meas tran m1 min vds_qr_a from=25u to=45u
meas tran m2 min vds_qy_a from=25u to=45u
meas tran m3 min vds_qo2_a from=25u to=45u
meas tran m4 min vds_qo1_a from=25u to=45u
meas tran m5 min vds_qr_b from=25u to=45u
meas tran m6 min vds_qy_b from=25u to=45u
meas tran m7 min vds_qo2_b from=25u to=45u
meas tran m8 min vds_qo1_b from=25u to=45u
meas tran vt_avg avg v(VT) from=25u to=45u
compose vds_each values $&m1 $&m2 $&m3 $&m4 $&m5 $&m6 $&m7 $&m8
let vds_least = vecmin(vds_each)
let vds_margin_mv = 1000 * (vds_least - 4 * vt_avg)
echo "vds_margin_mv = $&vds_margin_mv"

let iouti = i(Vli)
let ioutq = i(Vlq)
let en = v(EN)
let hold = v(xchip.hold)
let astep = v(ASTEP)
set wr_singlescale
set wr_vecnames
wrdata waves.txt iouti ioutq en hold astep
.endc
.end
