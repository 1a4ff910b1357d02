.subckt yq_rect VDD VSS RPI RMI RPQ RMQ INR IDET ON

* WIRE LOADS
CRPI RPI VSS 20f
CRMI RMI VSS 20f
CRPQ RPQ VSS 20f
CRMQ RMQ VSS 20f
CIDET IDET VSS 20f

* TAIL BIAS
XDR1 INR INR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDR2 INR INR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBC PT INR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ INR / 4
XPT PT PT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* I PHASE
* Each input lands on a diode of four units. Two units copy half of it into the max circuit and
* one more feeds the pedestal replica below.
XDPI1 RPI RPI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ unit 2x2, about 0.5 uA
XDPI2 RPI RPI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPI3 RPI RPI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPI4 RPI RPI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMI1 RMI RMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMI2 RMI RMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMI3 RMI RMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMI4 RMI RMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPI1 NPI RPI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPI2 NPI RPI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCMI1 NMI RMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCMI2 NMI RMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPI NPR RPI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRMI NPR RMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Class-A max of the two halves. Both input devices share the gate VCI, which the follower of
* the lower drain sets so that the larger half flows in saturation. The other drain rises and
* its follower turns off, so the output copy carries the larger half alone. Each clamp holds
* the losing drain within a V_T of the winner, which shortens the hand-over at the crossings
* (IDET falls 12% from 2 to 9 MHz with it).
XWPI NPI VCI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ unit 4x2, low V_T leaves NPI room above the copies
XWMI NMI VCI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFPI VSS NPI VCI VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ follower of the lower drain
XFMI VSS NMI VCI VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPI NPI NMI VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLMI NMI NPI VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTI VCI PT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ tail INR, slews VCI at 9 MHz
XOI1 IDET VCI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=2 ad=1.31 as=1.31 pd=9.58 ps=9.58   $ 9/8 max(RP, RM), sets the amplitude against IR
XOI2 IDET VCI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=2 ad=1.31 as=1.31 pd=9.58 ps=9.58

* Q PHASE
XDPQ1 RPQ RPQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPQ2 RPQ RPQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPQ3 RPQ RPQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPQ4 RPQ RPQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMQ1 RMQ RMQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMQ2 RMQ RMQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMQ3 RMQ RMQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMQ4 RMQ RMQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPQ1 NPQ RPQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPQ2 NPQ RPQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCMQ1 NMQ RMQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCMQ2 NMQ RMQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPQ NPR RPQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRMQ NPR RMQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWPQ NPQ VCQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWMQ NMQ VCQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFPQ VSS NPQ VCQ VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFMQ VSS NMQ VCQ VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPQ NPQ NMQ VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLMQ NMQ NPQ VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTQ VCQ PT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOQ1 IDET VCQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=2 ad=1.31 as=1.31 pd=9.58 ps=9.58
XOQ2 IDET VCQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=2 ad=1.31 as=1.31 pd=9.58 ps=9.58

* PEDESTAL REPLICA
* A copy of either max circuit whose two drains are joined and take (RP + RM) / 2 of I and of Q,
* so it carries the mean pedestal of both phases with their errors and none of the signal. Joined
* drains give the mean of the two phases' sums, not the larger: with separate halves a Q sum 15%
* under the I sum (mismatch, or a clipped core whose sums swing) took 2.2 times the larger off
* IDET, and a clipped sample read 1.08 IR and stayed clipped. The joined clamps stay off and load
* NPR as in the max circuits. The winning drain sits
* two PMOS gate voltages below VDD, from 0.15 V at ss_cold to 1.2 V at ff_hot, while IDET sits
* near 0.5 V. With the mean taken off by plain copies on IDET, the drain difference left a
* pedestal error of -0.36 uA at ss_cold and +0.41 uA at ff_hot.
XWPR NPR VCR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWMR NPR VCR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFPR VSS NPR VCR VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFMR VSS NPR VCR VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPR NPR NPR VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLMR NPR NPR VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTR VCR PT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOR1 DR VCR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=2 ad=1.31 as=1.31 pd=9.58 ps=9.58
XOR2 DR VCR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=2 ad=1.31 as=1.31 pd=9.58 ps=9.58
XNR DR DR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNP1 IDET DR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ one pedestal a phase
XNP2 IDET DR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STANDBY
* With every range open the inputs and INR are zero, so the gates are parked at the rails.
XNO1 OFF ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNO2 OFF ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKPI RPI OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKMI RMI OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKPQ RPQ OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKMQ RMQ OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKD IDET OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKT PT ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKCI VCI ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKCQ VCQ ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKNPI NPI ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKNMI NMI ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKNPQ NPQ ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKNMQ NMQ ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKCR VCR ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKNPR NPR ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKNMR NPR ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
