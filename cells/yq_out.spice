.subckt yq_out VDD VSS XIN IBX INN IS IOUT RP RM ON HOLD

* REFERENCE GATE
* Both pairs take VREF on one side (the output pair through the DC loop's VS), so its value
* cancels, but S1 and S2 follow it and with them the drain voltage of every pair device. XRP's
* current runs from 1.2 to 2.7 uA over the supply, so VREF sits on two weak-inversion diodes and
* moves 75 mV from 1.62 to 1.98 V. On one strong-inversion diode it moved 200 mV, and the output
* DC with it.
XRP VREF OFFI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ 1.2 to 2.7 uA while a range is selected
XRN VREF VREF VRM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.90 as=2.90 pd=20.58 ps=20.58  $ low V_T keeps S2 low enough for XQO at 1.62 V
XRM VRM VRM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.90 as=2.90 pd=20.58 ps=20.58

* INPUT PAIR
* XQA carries I_B + i, forced by XFA; XQB is the I_B diode, so its gate falls by n V_T ln(X / I_B).
XQA XIN VREF S1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ IC under 1 at 5 uA
XFA S1 XSH VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ wide, so XSH sits low
* S1 rises to 0.45 V at 5 nA, so XFA is driven through a follower that keeps XIN a V_GS higher.
XFF VDD XIN XSH VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ low V_T leaves the core's output copy in saturation at ss_cold and 1.62 V
XFT XSH VRM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ follower sink, half the VREF current
* XCB holds XSH on XIN when XIN falls faster than XFT can pull XSH down. Without it, at X below
* half of IBX, the follower cut off on every fall of XIN and the loop relaxed at about 25 MHz: S1
* rose to VREF, IBX slewed to VDD and the output fell to zero, so a clipped core read as a small
* one. The follower keeps its V_GS in operation, so the capacitor carries no signal.
XCB XIN XSH sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7                                            $ 0.15 pF
XQB IBX IBX S1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* While X is still below I_B at a start, S1 has no sink and IBX would rise to VDD, which turns
* the output sink around. The clamp lets I_B into XIN instead; in operation IBX and XIN differ
* by under 0.1 V and it carries nothing.
XCL IBX IBX XIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT PAIR
* XQN is forced to I_N; every device on IBX at S2 carries I_N, and XQO carries I_N X / I_B.
XQN INN IBX S2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58        $ twice the input pair for I_N = 2 I_B at 2 MHz
* XFN is driven through a follower, so INN sits a V_GS above its gate. With INN on the gate
* itself, XQN's drain fell to within 0.1 V of S2 at ff_hot and 1.98 V, the pair left I_N
* unforced, and the output carried 11% of second harmonic.
XFN S2 FG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLF VDD INN FG VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLS FG VRM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58       $ half the VREF current
* XCI damps the forcing loop through XLF and XFN. Without it the stage alone gave 0.92% THD at
* 2 MHz and 1.9% at 5 MHz at tt, and a core clipped to zero came out of clipping with INN and FG
* overshooting, S2 pulled down and XQO spiking to 28 uA. 1 pF damped it too far (0.91% at 2 MHz).
XCI INN VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8                                             $ 0.5 pF
XKF FG OFFI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQO PO VS S2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58          $ gate trimmed by the DC loop
XQS1 PS IBX S2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58      $ I_N sink, takes the DC out of IOUT
XQS2 Y IBX S2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XQS3 Y IBX S2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* DC LOOP
* The rectifier reads a DC of RP - RM as amplitude, and device mismatch puts the core's DC point
* up to half of I_B off IBX. The OTA nulls the mean of RP - RM on VS, so the stage divides by the
* core's own DC point. RP + RM is 2 I_N, so the pair nulls the arithmetic mean, not a log mean.
XDD IS IS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58            $ I_B / 16
XDT TS IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ slow tail, I_B / 64
XDF TF IS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58           $ fast tail, 3 I_B / 16
XDS TS HOLD TF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ acquires within the hold
XDP VS RP TS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ RP above RM pulls VS down
XDM DM RM TS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDL1 DM DM VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDL2 VS DM VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* C_S sits between VS and VREF, so VS follows VREF out of standby and over the supply and holds
* only the trim. Its bottom plate is on VREF, the lower impedance. In standby the switch parks
* the trim at zero.
XDC1 VS VREF sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4                                           $ 7.5 pF in three units
XDC2 VS VREF sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
XDC3 VS VREF sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
XDK VS OFFI VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT MIRRORS
* l=1: the push copy's drain follows the pin and the supply, not its diode, and a quarter of the
* area doubles the sigma of the output's DC. With w=2 l=0.5 only 4 of 20 mismatch samples gave a
* 2 MHz oscillation in osc2m's tuning stretch, against 9 of 20 with these sizes (two runs a few
* commits apart). The four gates on PO, charged through the diode, add some third harmonic.
XPO PO PO VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPI D PO VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ pushes I_N + i_out against the I_N sink
XPP RP PO VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPY Y PO VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* I_N SINK
* XQO's drain is PO, a PMOS V_GS below VDD, and at l=0.5 its current moves about 20% per volt
* of V_DS. With XQS1 draining into the pin at 0.9 V, the two differed by the supply's change,
* and the output DC ran from -0.32 uA at 1.62 V to +0.12 uA at 1.98 V. XQS1 now drains into
* XPS, a twin of XPO, so both sit at one V_DS at every supply. Half of it crosses to a cascoded
* mirror of gain two into the pin, which saves 2 uA a stage; every ratio is a count of units,
* because a w=2 diode against a w=4 copy gave 2.75 in place of 2. XCS filters the sink to DC,
* because S2 carries the signal and the unfiltered copy added 0.5% of h2 at ss_cold.
XPSA PS PS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSB PS PS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS2 ND2 PS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCS PS VDD sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                            $ 2 pF
XNDC ND2 ND2 ND1 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XND ND1 ND1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNOCA D ND2 NO1 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ holds NO1 at the diode's voltage
XNOCB D ND2 NO1 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNOA NO1 ND1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNOB NO1 ND1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

XYD Y Y VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ supplies 2 I_N - I_o
XPM RM Y VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STANDBY
* With every range open I_B, X and I_N are zero, so every node of both pairs is parked at a
* rail. Each switch is off in operation, and the ones on XIN and IBX have l=1 so that their
* leakage stays well under the 1.6 nA range.
XNO1 OFF ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNO2 OFF ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNH1 HOLD_N HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNH2 HOLD_N HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The parks wait for HS, so on the way into standby the pin is steered away first.
XNP1 ONI OFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNP2 ONI HS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNP3 ONI OFF NPS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNP4 NPS HS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNP5 OFFI ONI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNP6 OFFI ONI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKR VREF OFFI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKX XIN OFFI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKH XSH OFFI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK1 S1 OFFI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK2 S2 OFFI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKO PO ONI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKY Y ONI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKS PS ONI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT STEERING
* While HOLD is high the stage runs, but the joined push and pull drains D are steered from the
* pin to MID near VDD / 2, so the core starts, I_B rises and the normalizer settles behind an
* open pin. Only the difference current crosses the switches. At the release the steering
* gates slew over about 50 ns, so the charge of D reaches the pin spread out. They switch to
* MID within a few nanoseconds when HOLD rises, ahead of the delayed parking of I_N and I_B.
* The pin switches are wide because the signal crosses them. At w=0.42 D swung up to 175 mV
* off the pin at ss_cold and 1.62 V, where the PMOS is all but off, and the I_N sink and the
* push copy lost current to that swing (5.2% THD from the stage alone).
XSON D HS_N IOUT VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSOP D HS IOUT VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSMN D HS MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSMP D HS_N MID VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRM1 VDD MID VSS sky130_fd_pr__res_xhigh_po_0p35 l=175                                        $ 1 MOhm each
XRM2 MID VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=175
XHP1 HS HOLD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHN1 HS HOLD_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ slow release edge
XHC1 HS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XHP2 HS_N HS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHN2 HS_N HS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHC2 HS_N VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* WIRE LOADS
Cwx XIN VSS 20f
Cwb IBX VSS 20f
.ends
