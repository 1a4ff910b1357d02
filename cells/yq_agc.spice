.subckt yq_agc VDD VSS IDET IR IRX IT HOLD AGC_ON ASTEP VK VKR HOLDC

* DETECTOR AND REFERENCE
* Both logs stay in weak inversion (IC about 0.1 at 1.45 uA), so the detector reads n V_T per unit of ln A.
XDD IDET IDET VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XDR IR IR VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSA IRX ASTEP IR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ASTEP adds the 10% leg
XSB IRX ASTEP_N IDUMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDX IDUMP IDUMP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ keeps the leg's switch saturated

* TAIL MIRRORS
* IT arrives as I_B/4 and is split in units of I_B/32, so every rate below follows the tuning.
* The tails that move VK and VKR are sized for the core's steering tail of 0.8 I_B, which gives
* dk/dVK = 0.2 / (n V_T) at balance in weak inversion; a change of that tail scales all of them alike.
XTD IT IT VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58     $ eight units of w=2
XTI TIS IT VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.65 as=0.65 pd=5.08 ps=5.08     $ integrator tail, 9 I_B/256
XTS TI RUN TIA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTS2 TIA AGC_ON TIS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ off with the loop disabled
* The proportional tail runs through the hold, since the preset follows VKR. A tail switched at the
* release kicked VKR by 30 mV.
XTP TP IT VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.44 as=0.44 pd=3.58 ps=3.58       $ proportional tail, 3 I_B/128
XTF PF IT VSS VSS sky130_fd_pr__nfet_01v8 w=3.25 l=4 ad=0.94 as=0.94 pd=7.08 ps=7.08     $ fixed part of the VKR current, 13 I_B/256
XTC TC IT VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=4 ad=1.31 as=1.31 pd=9.58 ps=9.58       $ clamp tail, twice the integrator tail
XTT TM IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ hold timer, I_B/16
XTU TU IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ preset timer, I_B/16

* INTEGRATOR OTA
* The pairs run in weak inversion at W/L 24 and take low-threshold devices: with nfet_01v8 their
* tails kept only 50 mV under the detector at ss_cold and 1.62 V, and the starved integrator left
* a clipped core alone. Short pairs and low-threshold mirrors keep the detector and mirror poles
* above 4 MHz at 5 uA.
XI1 ML IR TI VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XI2 VK IDET TI VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58      $ a large detector current pulls VK down
XI3 ML ML VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI4 VK ML VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCA1 VK VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7                                   $ C_AGC, 24 pF in six units, puts the PI zero near f/170
XCA2 VK VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XCA3 VK VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XCA4 VK VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XCA5 VK VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XCA6 VK VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* FAST ATTACK
* A core that starts clipped reads as 1.5 to 2.5 times the reference, and the integrator alone
* would unwind C_AGC for hundreds of cycles. Above about 1.35 IR this path sinks another
* 3 I_B/48 from VK, which also clips a start overshoot. At 3 I_B/32 it took VK of a mismatched
* chip some 15 mV under its unity point after the start's overshoot, the silent core decayed
* before the integrator lifted VK back, and the chip squegged; at 3 I_B/64 it let the amplitude
* at 200 kHz and ff_hot, which the attack sets there, rise over 1.1 uA.
* It stays off at the loop's operating point and in a 10% reference step.
XAD ATN IDET VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ IDET / 8
XAR ATR IR VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ 1.2 IR / 8
XAP1 ATR ATR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAP2 ATN ATR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAI1 ATK ATN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAI2 ATK ATN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAT AS IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 3 I_B/48
XAS1 AS2 ATK AS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAS2 VK RUN AS3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAS3 AS3 AGC_ON AS2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ off with the loop disabled

* PROPORTIONAL PATH
* The detector side of this pair raises VKR, which lowers the core's gain at once. VKR sits on
* two stacked weak-inversion diodes, which keep the gain at 2 n V_T per unit of ln I and lift
* VKR far enough above the steering pair's V_GS for its tail. The stack carries I_B/16 at the
* operating point, of which the pair's half-tail is 3 I_B/256, so VKR moves by about 0.19 n V_T
* per unit of ln A.
XP1 VDD IR TP VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP2 PD PG TP VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XPG1 PG AGC_ON IDET VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ the detector, or IR with the loop disabled
XPG2 PG AGC_OFF IR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 PD PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4 VKR PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF1 PF PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF2 VKR PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKD VKR VKR KS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ IC about 0.15 at 5 uA
XKS KS KS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCR VKR VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                         $ ripple pole near f/4 with the gates on VKR

* STANDBY BIAS OF VKR
* With IT at zero the reference holds VKR where the preset core at 5 uA on divide-by-1 puts it,
* so a start at the top setting needs no slewing of C_AGC. The leg stays on for about 0.6 us after
* HOLD falls and gives only what the fixed part still lacks, so VKR does not dip while IT rises.
* It must end well inside the hold timer: at 1.1 us it ended as a 5 MHz timer ran out, VKR fell
* 32 mV after VK had been preset, and the core started at k g near 1.15 and clipped at 3.3 uA.
XSN1 SBS IR VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=2 ad=1.86 as=1.86 pd=13.0 ps=13.0    $ IR / 6.25, the held VKR current at 5 uA
XSN2 SBP LEG SBS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP1 SBP SBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP2 VKR SBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP3 SBP PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ takes the fixed part off the leg
XLD1 LD HOLD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLD2 LD IR VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ IR / 8
XCL LD VSS sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XLG1 LEG_N LD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLG2 LEG_N LD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLG3 LEG LEG_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLG4 LEG LEG_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PRESET
* While the core is held, a symmetric OTA with a 4:3 input pair holds VK at n V_T ln 4/3, about
* 12 mV, above VKR; where that puts the start against the running core at each corner is in
* doc/amplitude_loop.rst, Preset. The pair stays in weak inversion and its 3-sigma offset of about
* 4 mV moves k by about 0.018. Its tail is IR from the
* reference and its output mirrors give 8, so it settles C_AGC with about 0.25 us and slews it at
* about 0.5 V/us on every range. With mirrors of 4 it trailed a moving VKR by 20 mV at a 5 MHz
* release.
XB1 BM VKR BT VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58      $ four units
XB2 BN VK BT VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58       $ three units
XB3 BM BM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ low-threshold loads keep the pair saturated at 1.62 V
XB4A VK BM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ output mirrors of eight units
XB4B VK BM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB4C VK BM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB4D VK BM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB4E VK BM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB4F VK BM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB4G VK BM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB4H VK BM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB5 BN BN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB6 BO BN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB7 BO BO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB8A VK BO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB8B VK BO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB8C VK BO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB8D VK BO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB8E VK BO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB8F VK BO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB8G VK BO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB8H VK BO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The mirrors are switched off at their gates together, so the follower leaves no charge on VK.
* BT rises about 0.3 V when the tail opens and lifts VKR through XB1. The falling HOLDC takes
* the same charge back through XCQ. The kick left on VKR at the release is +10 to +17 mV at 2 and
* 5 MHz, which only slows the start; at 2.8 x 2.8 um it turned to -24 mV at 2 MHz and the core
* overshot to 1.6 uA.
XCQ HOLDC VKR sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XBK1 BM HOLDC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBK2 BN HOLDC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBK3 BO RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBT BTS IR VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58     $ IR
XBS BT HOLDC BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRESET COMPARATOR
* Each side's current is copied against 0.575 of the tail, so AT needs VK within about 11 mV
* of its preset. A tail starved at the lowest settings reads as ready, and the timer
* alone then ends the hold.
XW1 LOW BM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ VK low when this side wins
XW2 WLD IR VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=2 ad=6.67 as=6.67 pd=46.58 ps=46.58
XW3 HIGH BN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW4 WHD IR VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=2 ad=6.67 as=6.67 pd=46.58 ps=46.58
XW5 LOW HOLDC WLD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW6 HIGH HOLDC WHD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW7 LOW RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ defined while running
XW8 HIGH RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* HOLD TIMER
* Precharged while HOLD is high, then discharged by I_B/16, so the hold ends after the same
* number of core cycles (about ten) on every range, and later if the bias is still rising. Ten
* leave VKR settled behind the standby leg and VK behind the follower at the top setting.
XTR TM HOLD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, so its leakage only delays
XCT TM VSS sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9

* PRESET TIMER
* VK passes through the window while it tracks a moving VKR, so READY needs it inside for
* about three core cycles without a break. At 5 uA that is 0.35 us, longer than the comparator
* nodes take to turn.
XUR1 TU AT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUR2 TU HOLD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCU TU VSS sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4

* RELEASE LOGIC
* HOLDC rises with HOLD and falls on the later of the timer and READY, through a latch that
* HOLD resets. Slow inputs enter through long devices to keep the crossing current small.
XTN1 DONE TM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTN2 DONE TM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRN1 RNA LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRN2 AT HIGH RNA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRN3 AT LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRN4 AT HIGH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAT1 STAY TU VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAT2 STAY TU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAT3 STAY_N STAY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAT4 STAY_N STAY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* READY waits for the preset with the loop disabled too: the tie closes only once the core runs.
XRD1 READY STAY_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRD3 READY STAY_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSE1 SET_N DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSE2 SET_N READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSE3 SET_N HOLD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSE4 SET_N DONE SE1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XSE5 SE1 READY SE2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XSE6 SE2 HOLD_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* latch, RELEASED set by SET_N and cleared by HOLD
XLA1 RELEASED SET_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLA2 RELEASED HELD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLA3 RELEASED SET_N LA1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLA4 LA1 HELD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLB1 HELD HOLD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLB2 HELD RELEASED VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLB3 HELD HOLD_N LB1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLB4 LB1 RELEASED VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* drivers, HOLDC for the core and RUN for the loop
XHR1 RUN HELD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHR2 RUN HELD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHC1 HOLDC RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XHC2 HOLDC RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* LOOP DISABLE
* With AGC_ON low and the core running, a transmission gate ties VK to VKR, and the integrator's
* tail, the attack and the proportional pair's detector input (XTS2, XAS3, XPG1 and XPG2) are
* off, so nothing of the loop moves VK or VKR. Through reset, standby and every hold the tie is
* open and the preset follower sets VK: a tie there dragged C_AGC to a VKR near VSS after
* power-up, and the core was released far under its preset.
XTE1 TIE_N AGC_OFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTE2 TIE_N RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTE3 TIE_N AGC_OFF TE1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTE4 TE1 RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTE5 TIE TIE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTE6 TIE TIE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSO VK TIE VKR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSOP VK TIE_N VKR VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ conducts at VK near 1.1 V, where the nfet alone hardly did

* UPPER CLAMP
* A dead core drives VK up. Past VCLH this pair takes twice the integrator's current off VK.
* VCLH sits on a replica of the VKR stack at 1/64 of its W/L, 2 n V_T ln 64 (0.3 V) above a
* silent VKR, so the clamp draws under 0.2% of its tail at the operating point.
XC1 VK VK TC VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2 VDD VCLH TC VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF4 VCLH PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHD VCLH VCLH HS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHS HS HS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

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
