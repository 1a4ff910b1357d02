quadrature sine pair for the measurement fixture
* Run as "ngspice -b ngspice45_quadrature.sp" in this folder; it writes ngspice45_quadrature.txt.
II 0 ni SIN(0 1u 2meg 1u 0 0)
IQ 0 nq SIN(0 0.9u 2meg 1u 0 88)
RI ni 0 20k
RQ nq 0 20k
VE nenable 0 PULSE(0 1.8 0.95u 1n 1n 1 2)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 12u 0 10n
let iouti = v(ni)/20k
let ioutq = v(nq)/20k
let en = v(nenable)
wrdata ngspice45_quadrature.txt iouti ioutq en
.endc
.end
