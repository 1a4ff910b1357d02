.subckt yq_core_cell VDD VSS DR COMB VC VR NB PB VCP VK VKR QN

* INPUT PAIR
XQR1 DR VR SY VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ IC 0.3 at 5 uA
XQY VC VC SY VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XQF1 SY DR VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ forces XQR1 to carry the input

* STATE NODE
XMPT DMPT PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ tau source
XMPTC VC VCP DMPT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1 VC VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2 VC VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3 VC VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* OUTPUT PAIR
XQO2 DK VC SO VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XQO1a COMB VR SO VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ two halves give 2 k I_LP
XQO1b COMB VR SO VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XQF2 SO DK VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ forces XQO2 to carry I_K

* GAIN STEERING
* k = 1 + 0.4 tanh(dV / 2 n V_T) spans about 0.65 to 1.4 at tt. A tail of 0.6 I_B (0.77 to 1.30)
* left a mismatch sample clipped at 2 MHz with the pair fully steered. A larger tail raises
* dk/dVK, so the fixed kicks on VKR at the release cost more k and weak samples start late.
XPK DPK PB VDD VDD sky130_fd_pr__pfet_01v8 w=11.2 l=1 ad=3.25 as=3.25 pd=22.98 ps=22.98  $ fixed 1.4 I_B
XPKC DK VCP DPK VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.5 ad=1.62 as=1.62 pd=11.78 ps=11.78
XSR DK VKR ST VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6      $ takes back (0.4 I_B)(1 - tanh)
XSK VDD VK ST VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XST ST NB VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38   $ tail 0.8 I_B
XQS DK QN VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=7.0 ps=7.0       $ quench, 0.4 I_B off k while held

* REPLICA
* A copy of the cell held at its DC point: input I_B, state node at its DC value and the same
* steering from VK, VKR and QN. Its output pair carries 2 k g I_B, which a mirror gives back to
* COMB, so the steering acts on 2 k (I_LP - g I_B) and the DC point stays at I_B for every k and
* every g. Each replica device is drawn in common centroid with its twin above.
XRMD DRMD PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRMDC DRR VCP DRMD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRR1 DRR VR SYR VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRY VCR VCR SYR VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRF1 SYR DRR VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRMT DRMT PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRMTC VCR VCP DRMT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRO2 DKR VCR SOR VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRO1a CR VR SOR VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRO1b CR VR SOR VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRF2 SOR DKR VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRPK DRPK PB VDD VDD sky130_fd_pr__pfet_01v8 w=11.2 l=1 ad=3.25 as=3.25 pd=22.98 ps=22.98
XRPKC DKR VCP DRPK VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.5 ad=1.62 as=1.62 pd=11.78 ps=11.78
XRSR DKR VKR STR VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRSK VDD VK STR VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRST STR NB VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XRQS DKR QN VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=7.0 ps=7.0

* Two cascoded units of XPX in parallel take it, so CR sits at the DC voltage of COMB.
XRXa DCR CR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRXb DCR CR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRXCa CR VCP DCR VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRXCb CR VCP DCR VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRGa DG CR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRGb DG CR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRGCa COMB VCP DG VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRGCb COMB VCP DG VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMBINATION
* The diode and every copy of it sit under a cascode from VCP, so they share one drain voltage.
XPX DP COMB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ supplies 2 I_B + 2 k (I_LP - g I_B) - I_in
XPXC COMB VCP DP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
