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
XNCP VCP IB 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPCP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CELL A
* The cell's input takes I_B from a copy of the core's input source and the test current. COMB
* gets back the replica's DC, so a sink of I_B leaves XPX at its current in the core.
XPA DRA PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Iina 0 DRA dc 0 ac 1
Istep 0 DRA {0.01 * ib}
Xa VDD 0 DRA COMBA VCA VR IB PB VCP VK VK HOLD yq_core_cell
Icomba COMBA 0 {ib}
XOA DOA COMBA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOAC OUTA VCP DOA VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Voa OUTA 0 0.6

* CELL B
XPB2 DRB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Iinb 0 DRB dc 0 ac 1
Xb VDD 0 DRB COMBB VCB VR IB PB VCP VK VK HOLD yq_core_cell
Icombb COMBB 0 {ib}
XOB DOB COMBB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOBC OUTB VCP DOB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vob OUTB 0 0.6

* WHOLE CORE
* The loop's two halves, each a cell with the path into it, in yq_core at k = 1. A test current
* into one state node leaves the other half's ratio of output copies free of it.
Iibc VDD IBC {ib}
Xcore VDD 0 IBC VK VK HOLD XCA XCB yq_core
Vxa XCA 0 0.9
Vxb XCB 0 0.9
Iinja 0 xcore.vca dc 0 ac 0
Iinjb 0 xcore.vcb dc 0 ac 0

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

* HALVES OF THE LOOP
* Half B runs from X_A to X_B, half A from X_B to X_A with the inversion taken out. The loop
* oscillates where their phases add to -180 degrees, and the halves are compared there.
alter Iinja ac = 1
ac lin 4001 100k 20meg
let half_b = i(Vxb) / i(Vxa)
set half_b_plot = $curplot
alter Iinja ac = 0
alter Iinjb ac = 1
ac lin 4001 100k 20meg
let half_a = -i(Vxa) / i(Vxb)
let half_b = {$half_b_plot}.half_b
let loop_deg = 180 / pi * cph(half_a * half_b)
let lag_a = 180 / pi * cph(half_a)
let lag_b = 180 / pi * cph(half_b)
let mag_a = mag(half_a)
let mag_b = mag(half_b)
meas ac f_loop when loop_deg=-180
meas ac phase_a find lag_a at=f_loop
meas ac phase_b find lag_b at=f_loop
meas ac gain_half_a find mag_a at=f_loop
meas ac gain_half_b find mag_b at=f_loop
let half_gain_diff_pct = 100 * (gain_half_a / gain_half_b - 1)
let half_lag_diff_deg = phase_a - phase_b
let f_loop_mhz = f_loop / 1e6
echo "f_loop_mhz = $&f_loop_mhz"
echo "half_gain_diff_pct = $&half_gain_diff_pct"
echo "half_lag_diff_deg = $&half_lag_diff_deg"
.endc
.end
