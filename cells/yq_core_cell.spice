.subckt yq_core_cell VDD VSS DR COMB VC VR NB PB VK VKR HOLD

* INPUT PAIR
XQR1 DR VR SY VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ IC 0.3 at 5 uA
XQY VC VC SY VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XQF1 SY DR VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ forces XQR1 to carry the input

* STATE NODE
XMPT VC PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ tau source
XC1 VC VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2 VC VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3 VC VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* OUTPUT PAIR
XQO2 DK VC SO VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XQO1a COMB VR SO VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ two halves give 2 I_LP
XQO1b COMB VR SO VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XQF2 SO DK VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ forces XQO2 to carry I_K

* GAIN STEERING
XPK DK PB VDD VDD sky130_fd_pr__pfet_01v8 w=10.4 l=1 ad=3.02 as=3.02 pd=21.4 ps=21.4  $ fixed 1.3 I_B
XSR DK VKR ST VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6      $ takes back (0.3 I_B)(1 - tanh)
XSK VDD VK ST VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XST ST NB VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.39 as=1.39 pd=10.2 ps=10.2       $ tail 0.6 I_B
XQQ DK HOLD QS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6     $ quench switch
XQS QS NB VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.93 as=0.93 pd=7.0 ps=7.0       $ 0.4 I_B off k, so the preset core stays quiet while held

* COMBINATION
XPX COMB COMB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ supplies 2 I_LP - I_in
.ends
