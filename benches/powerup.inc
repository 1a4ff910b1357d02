* POWER-UP FROM 0 V
* The supply ramps from 0 V to VDD in 1 us through 0.5 Ohm and 2 nH, with 100 pF on the chip.
* The run starts from zero on every node (tran ... uic), with no operating point. ITUNE (5 uA,
* divide-by-1) and IREF (1 uA) come from current sources with 100 MOhm and 1 pF, RST_N is
* released at 1.7 us, and CLK is the bench's 1 MHz clock. A deck sets EN and the logic column
* that its settle count starts from.
Vsupply VSRC 0 pwl(0 0 1u {vdd})
Rsupply VSRC VSL 0.5
Lsupply VSL VDD 2n
Cchip VDD 0 100p
Vbench VB 0 {vdd}
Itune VB ITUNE 5u
Rtune ITUNE 0 100meg
Ctune ITUNE 0 1p
Iref VB IREF 1u
Rref IREF 0 100meg
Cref IREF 0 1p

Vclk CLK_SRC 0 sin({vdd/2} {vdd/2} 1meg 0 0 -90.9)
Rclk CLK_SRC CLK 1k
Vrst RST_SRC 0 pwl(0 0 1.7u 0 1.705u {vdd})
Rrst RST_SRC RST_N 1k
Ragc AGC_EN VDD 1k
Rrange0 RANGE0 0 1k
Rrange1 RANGE1 0 1k
Rastep ASTEP 0 1k

Xchip VDD 0 ITUNE IREF IOUTI IOUTQ CLK RST_N EN RANGE0 RANGE1 AGC_EN ASTEP yamquad_chip
Vmid MID 0 0.9
Vli IOUTI LI 0
Rli LI MID 20k
Vlq IOUTQ LQ 0
Rlq LQ MID 20k
