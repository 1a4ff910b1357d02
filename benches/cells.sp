yamquad all-pass cells alone, small signal
.include cells/yamquad.spice
.param ib=2.8u

* BIAS
Vdd VDD 0 {vdd}
Iib VDD IB {ib}
Vsteer VK 0 0.75
Vhold HOLD 0 0
XNB IB IB 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNP PB IB 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPR VR PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNR VR VR 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

* CELL A
* The cell's input takes I_B from a copy of the core's input source and the test current.
XPA DRA PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Iina 0 DRA dc 0 ac 1
Istep 0 DRA {0.01 * ib}
Xa VDD 0 DRA COMBA VCA VR IB PB VK VK HOLD yq_core_cell
XOA OUTA COMBA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Voa OUTA 0 0.6

* CELL B
XPB2 DRB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Iinb 0 DRB dc 0 ac 1
Xb VDD 0 DRB COMBB VCB VR IB PB VK VK HOLD yq_core_cell
XOB OUTB COMBB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vob OUTB 0 0.6

.control
set num_threads=1

* SLOPE OF THE STATE NODE
* n V_T is the fall of the state node for a 1% rise of the input.
op
let vca_up = v(VCA)
set vca_up = $&vca_up
alter Istep dc = 0
op
let vca_0 = v(VCA)
set vca_0 = $&vca_0

* LOW-PASS GAIN AND TAU
ac dec 100 10k 300meg
let nvt = ($vca_0 - $vca_up) / ln(1.01)
let ha = i(Voa)
let hb = i(Vob)
let ha_db = db(ha)
let hb_db = db(hb)
let ha_deg = 180 / pi * cph(ha)
let hb_deg = 180 / pi * cph(hb)
let level_a = ha_db[0] - 3.0103
let level_b = hb_db[0] - 3.0103
meas ac fa when ha_db=$&level_a fall=1
meas ac fb when hb_db=$&level_b fall=1
meas ac pa find ha_deg at=$&fa
meas ac pb find hb_deg at=$&fb

let tau_a_ns = 1e9 / (2 * pi * fa)
let tau_b_ns = 1e9 / (2 * pi * fb)
let nvt_mv = 1000 * nvt
let tau_over_mim = tau_a_ns * 1e-9 * 2.8e-6 / (nvt * 1.498e-12)
let gain_a = mag(ha[0]) / 2
let gain_b = mag(hb[0]) / 2
let excess_a_deg = -45 - pa
let excess_b_deg = -45 - pb
let tau_mismatch_pct = 200 * (tau_a_ns - tau_b_ns) / (tau_a_ns + tau_b_ns)
let gain_mismatch_pct = 200 * (gain_a - gain_b) / (gain_a + gain_b)
echo "tau_a_ns = $&tau_a_ns"
echo "tau_b_ns = $&tau_b_ns"
echo "nvt_mv = $&nvt_mv"
echo "tau_over_mim = $&tau_over_mim"
echo "gain_a = $&gain_a"
echo "gain_b = $&gain_b"
echo "excess_a_deg = $&excess_a_deg"
echo "excess_b_deg = $&excess_b_deg"
echo "tau_mismatch_pct = $&tau_mismatch_pct"
echo "gain_mismatch_pct = $&gain_mismatch_pct"
.endc
.end
