.subckt yamquad VDD VSS ITUNE IREF IOUTI IOUTQ RSEL0 RSEL1 RSEL2 RSEL3 HOLD AGC_ON ASTEP

* BIAS
Xbias VDD VSS ITUNE IREF RSEL0 RSEL1 RSEL2 RSEL3 IB IBXI IBXQ IT INI INQ INR IR IRX ISI ISQ ON yq_bias

* OSCILLATOR
* The core takes the gated hold, which ends on the later of the I_B timer and VK at its preset.
Xcore VDD VSS IB VK VKR HOLDC XA XB yq_core

* OUTPUT STAGES
Xouti VDD VSS XA IBXI INI ISI IOUTI RPI RMI ON HOLDC yq_out
Xoutq VDD VSS XB IBXQ INQ ISQ IOUTQ RPQ RMQ ON HOLDC yq_out

* AMPLITUDE LOOP
Xrect VDD VSS RPI RMI RPQ RMQ INR IDET ON yq_rect
Xagc VDD VSS IDET IR IRX IT HOLD AGC_ON ASTEP VK VKR HOLDC yq_agc

.ends
