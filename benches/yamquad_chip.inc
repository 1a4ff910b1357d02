* CONTROLLER IMAGE
* d_cosim opens the Icarus image from the simulator's working directory, which is the
* run folder under signoff and the project root in a plain run. The build therefore
* writes the model card yq_ctrl_image with the image's absolute path next to the image.
.include build/cosim/yq_ctrl_cosim.inc

* BENCH CLOCK
* CLK at 1 MHz, a sine from 0 to VDD through 1 kOhm, crossing VDD/2 rising at 0.2525 us and
* falling at 0.7525 us, 5.7 V/us at the crossing. RST_N is released at 1 us. A pulse source puts
* a breakpoint at each of its corners, after which ngspice restarts from a tenth of its last
* step: the pulse clock with 50 ns edges cost about 30 time points a clock period, most of a
* 10 kHz run. A sine has no corners, so each deck's largest step sets its time points, and no
* deck steps at more than a fifth of the clock period. With the pulse clock, osc2m at tt
* also lost the ITUNE that its tuning stretch set: V(ITUNE) was back at its first value after
* the resume, and the chip ran at 1.79 MHz in place of 2; with the sine it runs at 1.96 MHz.
.subckt yamquad_clock CLK RST_N
Vclk CLK_SRC 0 sin({vdd/2} {vdd/2} 1meg 0 0 -90.9)
Rclk CLK_SRC CLK 1k
Vrst RST_SRC 0 pwl(0 0 1u 0 1.005u {vdd})
Rrst RST_SRC RST_N 1k
.ends yamquad_clock

.subckt yamquad_chip_inverter A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice the n width for balanced edges
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum device
.ends yamquad_chip_inverter

.subckt yamquad_chip VDD VSS ITUNE IREF IOUTI IOUTQ CLK RST_N EN RANGE0 RANGE1 AGC_EN ASTEP

* INPUT BUFFERS
* The controller's own pins go straight to its bridge. A logic input of a few fF behind 1 kOhm
* would add only picoseconds to the 5 ns edges, and a pair of transistor inverters on CLK took
* 1.8 times the time points and 3.3 times the Newton iterations over the first 200 us of amp10k.
* ASTEP drives switches of yq_agc and keeps its two inverters.
XASTEP_A ASTEP ASTEP_N VDD VSS yamquad_chip_inverter
XASTEP_B ASTEP_N ASTEP_BUF VDD VSS yamquad_chip_inverter

* CONTROLLER
Xctrl VDD VSS CLK RST_N EN AGC_EN RANGE1 RANGE0 RSEL0 RSEL1 RSEL2 RSEL3 HOLD AGC_ON yamquad_controller

* ANALOG TOP
Xcore VDD VSS ITUNE IREF IOUTI IOUTQ RSEL0 RSEL1 RSEL2 RSEL3 HOLD AGC_ON ASTEP_BUF yamquad

.ends yamquad_chip

.subckt yamquad_controller VDD VSS CLK RST_N EN AGC_EN RANGE1 RANGE0 RSEL0 RSEL1 RSEL2 RSEL3 HOLD AGC_ON

* BRIDGES
* One threshold at VDD/2. A bridge with a band between in_low and in_high passes UNKNOWN while
* an edge is inside it, and Icarus counts 0 to x and x to 1 as two rising edges, so a clock
* edge resolved in the band clocked the controller twice.
ATO_LOGIC [CLK RST_N EN AGC_EN RANGE1 RANGE0]
+ [clk_d rst_n_d en_d agc_en_d range1_d range0_d] yamquad_chip_adc
.model yamquad_chip_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p

* The leftmost node of each list is the top bit of the wrapper's vector.
ACTRL [clk_d rst_n_d en_d agc_en_d range1_d range0_d]
+ [rsel3_d rsel2_d rsel1_d rsel0_d hold_n_d agc_on_d] yq_ctrl_image

ATO_ANALOG [rsel3_d rsel2_d rsel1_d rsel0_d hold_n_d agc_on_d]
+ [RSEL3_DAC RSEL2_DAC RSEL1_DAC RSEL0_DAC HOLD_N_DAC AGC_ON_DAC] yamquad_chip_dac
.model yamquad_chip_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1e-15 t_rise=1n t_fall=1n

* OUTPUT BUFFERS
XRSEL0_A RSEL0_DAC RSEL0_N VDD VSS yamquad_chip_inverter
XRSEL0_B RSEL0_N RSEL0 VDD VSS yamquad_chip_inverter
XRSEL1_A RSEL1_DAC RSEL1_N VDD VSS yamquad_chip_inverter
XRSEL1_B RSEL1_N RSEL1 VDD VSS yamquad_chip_inverter
XRSEL2_A RSEL2_DAC RSEL2_N VDD VSS yamquad_chip_inverter
XRSEL2_B RSEL2_N RSEL2 VDD VSS yamquad_chip_inverter
XRSEL3_A RSEL3_DAC RSEL3_N VDD VSS yamquad_chip_inverter
XRSEL3_B RSEL3_N RSEL3 VDD VSS yamquad_chip_inverter
* HOLD arrives inverted from the wrapper and takes one more stage.
XHOLD_I HOLD_N_DAC HOLD_DAC VDD VSS yamquad_chip_inverter
XHOLD_A HOLD_DAC HOLD_N VDD VSS yamquad_chip_inverter
XHOLD_B HOLD_N HOLD VDD VSS yamquad_chip_inverter
XAGC_ON_A AGC_ON_DAC AGC_ON_N VDD VSS yamquad_chip_inverter
XAGC_ON_B AGC_ON_N AGC_ON VDD VSS yamquad_chip_inverter

.ends yamquad_controller
