yamquad output stages and rectifier alone, from ideal class-A inputs at 2 MHz
.include cells/yamquad.spice
* I_B for 2 MHz at tt on divide-by-1, I_N = 2 IREF, and the modulation index of the plan.
.param ib=1.1u in=2u m=0.5 f=2e6

* SUPPLIES AND REFERENCES
Vdd VDD 0 {vdd}
Von ON 0 {vdd}
Vhold HOLD 0 0
Ibi VDD IBXI {ib}
Ibq VDD IBXQ {ib}
Ini VDD INI {in}
Inq VDD INQ {in}
Inr VDD INR {in}
Isi VDD ISI {ib/16}
Isq VDD ISQ {ib/16}

* INPUTS
* The core's class-A copies I_B + m I_B sin, in quadrature and free of distortion, so every
* harmonic at the pins is the stages' own. Each starts from I_B, Q a quarter period after I, so
* the operating point holds I_B on both and the stages' DC loops start with no trim.
Ixa VDD XA dc {ib} sin({ib} {m*ib} {f} 1u 0 0)
Ixb VDD XB dc {ib} sin({ib} {m*ib} {f} {1u + 0.25/f} 0 0)

* STAGES
Xouti VDD 0 XA IBXI INI ISI IOUTI RPI RMI ON HOLD yq_out
Xoutq VDD 0 XB IBXQ INQ ISQ IOUTQ RPQ RMQ ON HOLD yq_out
Xrect VDD 0 RPI RMI RPQ RMQ INR IDET ON yq_rect
* IDET into the amplitude loop's input diode, held at its settled voltage
Vdet IDET 0 0.5

* LOADS
Vmid MID 0 0.9
Vli IOUTI LI 0
Rli LI MID 20k
Vlq IOUTQ LQ 0
Rlq LQ MID 20k

.control
set num_threads=1
save i(Vli) i(Vlq)
* The largest time step is a five-hundredth of the period, and the last 8 of 12 cycles are read.
tran 1n 7u 0 1n
let iouti = i(Vli)
let ioutq = i(Vlq)
set wr_singlescale
set wr_vecnames
wrdata waves.txt iouti ioutq
.endc
.end
