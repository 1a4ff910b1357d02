* Two log-domain all-pass cells closed in a quadrature loop
.subckt yq_core VDD VSS IB VK VKR HOLD XA XB

* BIAS
XNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6      $ I_B reference diode
XNP PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ PMOS reference, wide for headroom at 1.62 V
XPR VR PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNR VR VR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6       $ W/L a sixth of a pair device

* CELLS
Xa VDD VSS DRA COMBA VCA VR IB PB VK VKR HOLD yq_core_cell
Xb VDD VSS DRB COMBB VCB VR IB PB VK VKR HOLD yq_core_cell

* A TO B
XA1 DRB COMBA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2 COMBB COMBA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA3 XA COMBA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* B TO A, INVERTED AS 2 I_B - X_B
XB3 XB COMBB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB1 NT COMBB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT NT NT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1 DRA NT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2 COMBA NT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2a DRA PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP2b COMBA PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* START KICK
XCK HOLD VCA sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                   $ 1.8 V x 8 fF on 2.2 pF moves I_LP by about 20 %

* WIRE LOADS
Cwa VCA VSS 50f
Cwb VCB VSS 50f
.ends
