.subckt yq_agc VDD VSS IDET IR IRX IT HOLD AGC_ON ASTEP VK VKR

* DETECTOR AND REFERENCE
XDD IDET IDET VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ log of the detector current
XDR IR IR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ matched log of the reference
XSA IRX ASTEP IR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ASTEP adds the 10% leg
XSB IRX ASTEP_N IDUMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDX IDUMP IDUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ keeps the leg's source saturated

* TAIL MIRRORS
* IT arrives as I_B/4 and is split in eighths, so every rate below follows the tuning.
XTD IT IT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ eight units of w=1
XTI TIS IT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ integrator tail, I_B/16
XTS TI HOLD_N TIS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ integrator off while held
XTP TPS IT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ proportional tail, I_B/16
XTPH TP HOLD_N TPS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off while held, so a quenched core leaves VKR alone
XTF PF IT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ fixed part of the VKR current
XTC TC IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ clamp tail, twice the integrator tail

* INTEGRATOR OTA
XI1 ML IR TI VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI2 VK IDET TI VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ a large detector current pulls VK down
XI3 ML ML VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI4 VK ML VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCA1 VK VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7                                   $ C_AGC, 24 pF in six units, puts the PI zero near f/70
XCA2 VK VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XCA3 VK VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XCA4 VK VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XCA5 VK VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XCA6 VK VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* PROPORTIONAL PATH
* The detector side of this pair raises VKR, which lowers the core's gain at once.
* Half of its current is added as a fixed part, so VKR moves by n V_T / 4 per unit of ln A.
XP1 VDD IR TP VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 PD IDET TP VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3 PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4 VKR PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF1 PF PF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF2 VKR PF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKD VKR VKR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ narrow, lifts VKR above the steering pair's V_GS
XCR VKR VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                       $ ripple pole near f/3

* PRESET
* While held, a follower with a 2:1 input pair holds VK a fixed step above VKR (34 mV at tt),
* whatever VKR has reached, so the core starts with gain to spare. Its tail comes from the
* reference, so C_AGC slews at the same rate (about 40 mV/us at tt) on every range.
XB1 BM VKR BT VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ twice XB2
XB2 VK VK BT VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB3 BM BM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB4 VK BM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBT BTS IR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ follower tail, 4 IR
XBS BT HOLD BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOOP DISABLE
XSO VK AGC_OFF VKR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* UPPER CLAMP
* A dead core drives VK up. Past VCLH this pair takes twice the integrator's current off VK.
XC1 VK VK TC VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2 VDD VCLH TC VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF4 VCLH PF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=41.58 ps=41.58   $ ten times the fixed VKR current
XHD VCLH VCLH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ as the VKR diode, so VCLH sits n V_T ln 10 above a silent VKR

* INVERTERS
XNA1 ASTEP_N ASTEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA2 ASTEP_N ASTEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNO1 AGC_OFF AGC_ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNO2 AGC_OFF AGC_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XNH1 HOLD_N HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNH2 HOLD_N HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE LOADS
Cwk VK VSS 30f
Cwr VKR VSS 30f
.ends
