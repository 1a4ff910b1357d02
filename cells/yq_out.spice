.subckt yq_out VDD VSS XIN IBX INN IOUT RP RM

* REFERENCE GATE
* Both pairs take VREF on one side, so its value cancels and it needs no accuracy.
XRP VREF VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ about 1 uA, always on
XRN VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPUT PAIR
* XQA carries I_B + i, forced by XFA; XQB is the I_B diode, so its gate falls by n V_T ln(X / I_B).
XQA XIN VREF S1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ IC under 1 at 5 uA
XFA S1 XSH VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ wide, so XSH sits low
* S1 rises to 0.45 V at 5 nA, so XFA is driven through a follower that keeps XIN a V_GS higher.
XFF VDD XIN XSH VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ low V_T leaves the core's output copy in saturation at ss_cold and 1.62 V
XFT XSH VREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ follower sink, a copy of the VREF current
XQB IBX IBX S1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT PAIR
* XQN is forced to I_N; every device on IBX at S2 carries I_N, and XQO carries I_N X / I_B.
XQN INN IBX S2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58        $ twice the input pair for I_N = 2 I_B at 2 MHz
XFN S2 INN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQO PO VREF S2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XQS1 IOUT IBX S2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58      $ I_N sink, takes the DC out of IOUT
XQS2 Y IBX S2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XQS3 Y IBX S2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* OUTPUT MIRRORS
XPO PO PO VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPI IOUT PO VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ pushes I_N + i_out against the I_N sink
XPP RP PO VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPY Y PO VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XYD Y Y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ supplies 2 I_N - I_o
XPM RM Y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
Cwx XIN VSS 20f
Cwb IBX VSS 20f
.ends
