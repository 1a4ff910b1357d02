* Two log-domain all-pass cells closed in a quadrature loop
.subckt yq_core VDD VSS IB VK VKR HOLD XA XB

* BIAS
* The I_B diode and its copy to PB sit under cascodes, so PB follows IB at every supply and
* every I_B. VCN comes from IB alone, so the cascodes cannot hold the bias off.
XNB DNB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6     $ I_B reference diode
XNBC IB VCN DNB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP DNP IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNPC PB VCN DNP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB DPB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ PMOS reference, wide for headroom at 1.62 V
XPBC PB VCP DPB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* One VR diode a cell. A shared VR carried each cell's signal into the other through the pair
* capacitances, a cross-coupling that read as 4 degrees of lag between the halves at 5 MHz.
XPRA DPRA PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRAC VRA VCP DPRA VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRA VRA VRA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6     $ W/L a sixth of a pair device
XPRB DPRB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRBC VRB VCP DPRB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRB VRB VRB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

* CASCODE BIAS
* Each bias device has a sixteenth of its cascodes' W/L, so the mirror devices under the cascodes
* sit about 0.1 V from their rail in weak inversion and more in strong.
XNCP VCP IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPCP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCN VCN VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCN VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
* VCP and VCN are common to both halves, and the cascodes' gate capacitance carries each cell's
* signal onto them. About 2 pF on each keeps that cross-coupling under 0.1% of gain.
XBPP VDD VCP VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XBPN VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* CELLS
Xa VDD VSS DRA COMBA VCA VRA IB PB VCP VK VKR QN yq_core_cell
Xb VDD VSS DRB COMBB VCB VRB IB PB VCP VK VKR QN yq_core_cell

* A TO B
XA1 DA1 COMBA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA1C DRB VCP DA1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2 DA2 COMBA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2C COMBB VCP DA2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The B-to-A path turns round through NT and its cascodes, which lag it by about 2 degrees at
* 5 MHz. A common-gate pole of the same kind on each cascode source of this path lags it alike, and
* both scale with I_B.
XLA1 VSS DA1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.15 l=2.15 ad=0.62 as=0.62 pd=4.88 ps=4.88
XLA2 VSS DA2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.15 l=2.15 ad=0.62 as=0.62 pd=4.88 ps=4.88
XA3 DA3 COMBA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA3C XA VCP DA3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 2 I_B SINK ON COMBB
* Cell B sinks 2 I_B from COMBB. In cell A the same sink would cancel the 2 I_B of the inverted
* input's copy on COMBA, so both are left out there. Every I_B that sets the DC point is a whole
* unit of XNB or XPB under a cascode, at the drain voltage of its diode.
XS2a DS2A IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XS2aC COMBB VCN DS2A VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2b DS2B IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XS2bC COMBB VCN DS2B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* B TO A, INVERTED AS 2 I_B - X_B
XB3 DB3 COMBB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB3C XB VCP DB3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB1 DB1 COMBB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB1C NT VCP DB1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT DN NT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNTC NT VCN DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1 DT1 NT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1C DRA VCN DT1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2 DT2 NT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2C COMBA VCN DT2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2a DP2A PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2aC DRA VCP DP2A VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2b DP2B PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2bC DRA VCP DP2B VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOAD DUMMIES
* Off devices give each DR and COMB node the same drain loads as its twin, so the two cells
* see the same node capacitances.
XDRB1 DRB VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as XP2aC and XP2bC
XDRB2 DRB VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDRB3 DRB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ as XT1C
XDRA1 DRA VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ as XA1C
XDCA1 COMBA VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as XA2C
XDCA2 COMBA VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as XS2aC and XS2bC
XDCA3 COMBA VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDCB1 COMBB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as XT2C

* QUENCH RELEASE
* While HOLD is high QN sits at the V_GS of I_B and each quench device takes 0.4 I_B off k. On
* release a sink of about I_B / 16 lets QN down at a rate that follows I_B, so the quench fades
* over about a cycle. A step would reach COMB from the cell's own pair at once and from its
* replica only through the replica's mirror, and that difference kicked the core to almost its
* whole amplitude.
XQB1 DQB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQB1C QB VCP DQB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQB2 QB QB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XQP QB HOLD QN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQD QN IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58

* STATE HOLD
* While HOLD is high each state node is tied to its VR, which is its DC point within a millivolt,
* so the state nodes come up with the bias and never lag it. Off, the switch sees only the swing
* of VC about VR, with its gate 0.6 V below both.
XHA VRA HOLD VCA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHB VRB HOLD VCB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* START KICK
XCK HOLD VCA sky130_fd_pr__cap_mim_m3_1 w=1 l=1                                   $ 1.8 V x 2 fF on 2.2 pF, with the state switches, moves I_LP by about 8 %
XCKD VSS VCB sky130_fd_pr__cap_mim_m3_1 w=1 l=1                                   $ the kick's load, on VCB
.ends
