Output DC loop
==============

Each yq_out holds the mean of RP equal to the mean of RM, so the rectifier sees no DC and a
silent core reads as silent. RP = I_o and RM = 2 I_N - I_o are the rectifier's inputs. A
five-transistor OTA takes its gates from the rectifier's input diodes on RP and RM and integrates
the difference on C_S, which sits between VS and VREF. VS is the gate of the output pair's device
XQO, and the input pair keeps VREF, so

    I_o = I_N (X / IBX) exp((VS - VREF) / n V_T)

and the loop settles at VS - VREF = n V_T ln(IBX / mean X): the stage divides by the core's own
DC point in place of IBX. RP + RM is 2 I_N, so any odd transfer of the pair has a zero mean only
where the mean of RP - RM is zero, and the loop nulls the arithmetic mean, not a log mean. The
amplitude loop sees the trim as a gain change inside its own loop.

Commit 6d8087e had this loop and yq_out as they are now, with the rectifier before its replica's
drains were joined; 0d8e3d0 had this loop, yq_out and yq_rect as they are now (commit 681a5ce)
with the narrower steering range of c0e2740. These commits, and a331248 and 47d7764 below (the
loop without its fast tail), are not in main's history (Design failures, Mismatch samples that
stop after the start).

Why
---

The rectifier reads each phase as max(I_N + i, I_N - i) - I_N, which is |i|, so a DC current d
on a phase reads as amplitude: a silent core gives IDET = 9/8 (|d_I| + |d_Q|). With device
mismatch the core's DC point is far from I_B. Operating points of the whole circuit at tt with VK
forced against VKR (extracted core, the kit's mismatch at the seeds of the 20-sample run, a
scratch deck, before this loop) put the class-A copies XA and XB at 0.51 to 1.67 of IBX over the
first ten samples, with output DC currents up to 1.4 uA. With VK from 0.12 V below VKR to 0.04 V
above it, the DC alone read as 1.15 to 2.0 uA of IDET in three of those ten, about or above the
reference (a dead sample settled where it read 1.30 uA), and as 1.05 to 1.29 uA in a fourth. A
start that overshoots is pulled below unity loop gain by the fast attack, the core dies, and the
amplitude loop then settles on the dead core's DC. Where the DC reads lower it still slows the
integrator while the core is silent, and the core squegs.

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Device
     - Size (um)
     - Role
   * - XDD
     - 8 / 4
     - diode of IS, I_B/16 from yq_bias (XOSI, XOSQ)
   * - XDT
     - 2 / 4
     - slow tail, I_B/64
   * - XDF, XDS
     - 24 / 4, switch
     - fast tail, 3 I_B/16, while HOLD (the core's gated hold) is high
   * - XDP, XDM
     - 4 / 4, low V_T
     - pair on RP (drain VS) and RM; RP above RM pulls VS down
   * - XDL1, XDL2
     - 4 / 4
     - PMOS mirror
   * - XDC1 to XDC3
     - 7.5 pF
     - C_S, top plate on VS, bottom plate on VREF
   * - XDK
     - 0.42 / 1
     - parks VS on VREF while no range is selected (OFFI)

The pair's drains sit a PMOS gate voltage and VS below VDD, where VREF is about 1.0 V, so both
pair devices stay saturated at 1.62 V. C_S between VS and VREF lets VS follow VREF out of
standby and over the supply, and holds only the trim. The trim is parked at zero in standby and
in the two clocks of a range change, and the fast tail acquires the held core's DC point within
the hold of about ten cycles.

The held core's DC point is not the running one's: at ss_cold the acquired trim differs from the
running trim by 8 to 9 mV, so the stage's gain at the release is about 15% low and the start
overshoots. With the rectifier of commit 6d8087e that start latched osc2m at ss_cold in a clipped
oscillation. With the pedestal replica's drains joined and the copies at 9/8 (yq_rect), osc2m at
ss_cold peaks at 1.28 uA from EN and settles at 0.99 uA (Runs, below). Without the fast tail
(commit a331248) every start runs on the untrimmed DC, and in its CI run top latched clipped at
ss_cold and settled in 164 cycles at ss_hot (Design failures, Fast tail acquiring the held core's
DC).

Loop figures
------------

A DC error d of I_o gives V_RP - V_RM = 2 n V_T d / I_N with the rectifier's diodes in weak
inversion, the OTA turns that into (I_t / 2 n V_T) times as much current, and VS moves I_o by
I_N / n V_T per volt. The loop is one integrator,

    omega_s = I_t / (n V_T C_S)

At 5 uA on divide-by-1 (6.7 MHz, extracted core), the slow tail gives omega_s of about omega0 /
150, a time constant of about 24 cycles, and with the fast tail about 1.8 cycles. Both tails and
omega0 follow I_B, so the ratios hold on every range. The figures below are by hand from the
kit's parameters, except where a run is named.

- Trim range. X / IBX from 0.51 to 1.67 needs VS - VREF from +25 mV to -19 mV.
- Ripple. The OTA integrates the signal at f on C_S, a gain ripple of about m / 150, which puts
  about 0.2% of second harmonic on each output at m = 0.5.
- Offset. About 2 mV of pair and mirror offset leaves about 0.07 uA of DC on RP - RM.
- Leakage. At 10 kHz the slow tail is about 120 pA, and 5 pA on VS at ff_hot leaves a DC of
  about 4% of I_N.
- Power. IS and the slow tail take about 0.16 I_B for both stages, 0.6 uA at 5 MHz.

The loop nulls the DC at RP and RM. The pin's DC also carries the mismatch of the push copy XPI
against XPP and of the sink chain against XQS2 and XQS3, which the loop does not see.

Runs
----

Operating points of both stages and the rectifier with X at 0.6 of IBX on one phase and 1.6 on
the other (a scratch deck of yq_out and yq_rect, commit 6d8087e, schematic, I_B of 5 uA and
7.5 nA at tt, ss_cold and ff_hot) leave -0.06 to +0.08 uA of DC at the pins, with VS - VREF at
15 to 30 mV either way and at least 0.41 V across each pair device.

The stage alone (`signoff sim signoff/yamquad.toml outstage --corner C --samples 0`, commit
6d8087e, schematic) gives a THD of 0.47% at tt, 0.41% at ss_cold, 0.32% at ss_hot and 0.28% at
ff_hot, against 0.49%, 0.28%, 0.35% and 0.32% at c0e2740.

top over the 20 mismatch samples at tt (`signoff sim signoff/yamquad.toml top --corner tt
--samples 20`, commit 0d8e3d0, extracted core, schematic for the other blocks) oscillates and
settles in every sample, in 68 to 234 cycles, at 0.63 to 1.44 uA and 5.99 to 7.22 MHz, with a
settled pin DC of -0.38 to +0.32 uA. The largest output from EN runs from 1.07 to 5.70 uA over
the samples; the start peak rows are open.
At commit 6d8087e, with the replica's drains apart, the same run settled in 59 to 151 cycles at
0.66 to 1.71 uA. At c0e2740 10 of the 20 stopped or never settled, and the pin DC of the ten
that settled ran from -0.71 to +0.76 uA.
