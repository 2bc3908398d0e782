* gietally_refsink: reference sink and bias copies of I_REF.
* IREF (2 uA in) sets a low-voltage cascoded NMOS mirror of 0.5 uA units: I_SINK 4 units,
* IB 2, IOS 1, ICMP 1. I_SINK is always on, steered to IIN while PULSE_INT and TESTB, else
* to VCM, by a make-before-break switch pair. Budget: I_SINK/I_OS within 2% (3 sigma),
* output resistance >= 1 GOhm, leakage into IIN <= 40 pA at 70 C; bias legs 3 uA of VDD.
.subckt gietally_refsink VDD VSS IREF IIN VCM PULSE_INT TESTB IOS ICMP IB

* ---- reference leg: IREF into A; R drops 0.3 V from A (cascode gates) to B (mirror gates)
* low-voltage cascode bias: 2 uA x 150 kOhm = 0.3 V gives the mirror 0.4 V of V_DS (V_DSAT about 0.1 V), for its r_o
XRLV IREF B VSS sky130_fd_pr__res_high_po w=0.35 l=160
* reference cascode, W/L = 4: weak inversion at 2 uA, so its low V_GS leaves the mirror its V_DS; L = 4 for r_o
XMC0 B IREF X0 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* reference mirror, four unit devices (W*L = 40 um2 each: sigma(V_T) about 0.5 mV, I_SINK/I_OS 3 sigma about 1.5%)
XM0A X0 B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0B X0 B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0C X0 B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0D X0 B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- I_SINK, 4 units = 2 uA: the packet's charge source, matched to I_OS
XMS1 XS B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 XS B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 XS B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4 XS B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink cascode, same density as XMC0: output resistance 1.2-1.5 GOhm over corners (refsink bench)
XMCS S IREF XS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- steering: S to IIN while P is high, to the dump (VCM) while Q is high; both sit near
* 0.6 V, so S hardly moves. Short switches: little channel charge (about 1 fC, constant per packet)
XMSWI IIN P S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSWD VCM Q S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- make-before-break: ONB = NAND(PULSE_INT, TESTB); ON = not ONB;
* P = NAND(ONB, QD), Q = NAND(ON, PD); PD, QD are P and Q through two inverters, so each
* switch turns off only after the other is on: S always has a path and I_SINK never stops
XMN_A1 ONB PULSE_INT NA1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN_A2 NA1 TESTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP_A1 ONB PULSE_INT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP_A2 ONB TESTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN_I0 ON ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP_I0 ON ONB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* P = NAND(ONB, QD)
XMN_P1 P ONB NP1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN_P2 NP1 QD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP_P1 P ONB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP_P2 P QD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Q = NAND(ON, PD)
XMN_Q1 Q ON NQ1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN_Q2 NQ1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP_Q1 Q ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP_Q2 Q PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* overlap delays, two inverters each; L = 0.5 makes the overlap a few ns at fast
XMN_PD1 PDB P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP_PD1 PDB P VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN_PD2 PD PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP_PD2 PD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN_QD1 QDB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP_QD1 QDB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN_QD2 QD QDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP_QD2 QD QDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- bias copies for the other blocks: each pulls its current out of a PMOS diode there
* IB, 2 units = 1.0 uA to the integrator
XMB1 XB B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 XB B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCB IB IREF XB VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* IOS, 1 unit = 0.5 uA to the one-shot's ramp: the packet's other mirror side
XMO1 XO B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCO IOS IREF XO VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ICMP, 1 unit = 0.5 uA to the one-shot's comparator
XMK1 XK B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCK ICMP IREF XK VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire load estimates, removed once drawn
CW_S S VSS 10f
CW_P P VSS 2f
CW_Q Q VSS 2f
.ends gietally_refsink
