* gietally_refsink: reference sink and bias copies of I_REF.
* IREF (2 uA in) sets a low-voltage cascoded NMOS mirror of 0.5 uA units: I_SINK 4 units,
* IB 2, IOS 1, ICMP 1 (ICMP without a cascode: see its copy). I_SINK is always on, steered to
* IIN while PULSE_INT and TESTB, else to VCM, by a make-before-break switch pair. Budget:
* I_SINK/I_OS within 2% (3 sigma; about 2.4% from 10 seeds), output resistance >= 1 GOhm,
* leakage into IIN <= 40 pA at 70 C; bias legs 3 uA of VDD. Headroom: the mirror drains (X0,
* XS, XO, XB) sit at V_DSAT + 130-188 mV and the sink cascode at V_DSAT + 135-224 mV over all
* corners and crossings, the IOS cascode at V_DSAT + 132 mV or more (refsink_vdsat bench).
.subckt gietally_refsink VDD VSS IREF IIN VCM PULSE_INT TESTB IOS ICMP IB

* ---- reference leg: IREF (cascode gates) through R to B (mirror gates)
* low-voltage cascode bias: 2 uA x 100 kOhm = 0.2 V (0.16-0.24 V over res corners and temperature);
* X0 = IR + V_GS(mirror) - V_GS(cascode) = 0.31-0.40 V: the mirror's V_DSAT (0.18-0.21 V) + 130 mV at least,
* and S (0.58 V) still 135 mV over the sink cascode's V_DSAT. IR is the spread's main term (0.26-0.39 V at
* the former 160 kOhm put X0 at 0.34-0.46 V), so it is kept small and the cascode gives X0 the rest
XRLV IREF B VSS sky130_fd_pr__res_high_po w=0.35 l=100
* reference cascode, W/L = 16: deep weak inversion at 2 uA, its V_GS 0.14-0.17 V below the mirror's so less of
* X0 rests on R, and its V_DSAT is 49-61 mV; L = 4 for r_o. All cascodes share its density (X0 = XS = XO = XB)
XMC0 B IREF X0 VSS sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* reference mirror, four unit devices (W*L = 40 um2 each); I_SINK/I_OS sigma 0.79% over 10 seeds at tt
* (refsink bench), so 3 sigma about 2.4%: over the 2% budget with this unit (a 10-seed estimate)
XM0A X0 B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0B X0 B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0C X0 B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0D X0 B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- I_SINK, 4 units = 2 uA: the packet's charge source, matched to I_OS
XMS1 XS B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 XS B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 XS B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4 XS B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink cascode, same density as XMC0: output resistance 1.32-2.18 GOhm over corners and crossings (refsink bench)
XMCS S IREF XS VSS sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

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
* overlap delays, two inverters each, L = 0.5: P and Q overlap 0.6-1.1 ns at their VDD/2 crossings
* (extracted, 1.62 V, fast and slow; a scratch transient of the leaf)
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
* IB cascode, same density as XMC0; the lvt diode holds IB near 0.9 V at slow, room to spare
XMCB IB IREF XB VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* IOS, 1 unit = 0.5 uA to the one-shot's ramp: the packet's other mirror side
XMO1 XO B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IOS cascode, same density as XMC0 so XO = XS and the ratio holds. 100 mV over V_DSAT on it and on its
* unit needs IOS at about 0.51 V at slow: the one-shot's 40/8 diode (eight 5/8 fingers) puts IOS at
* 0.54 V there (an 8/16 diode held it at 0.37 V, and this cascode in triode); 132 mV over V_DSAT at slow,
* more at every other corner and crossing (refsink_vdsat bench)
XMCO IOS IREF XO VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ICMP, 1 unit = 0.5 uA to the one-shot's comparator, no cascode: its 8/4 diode puts ICMP at 0.48 V at slow,
* where a cascode at the common X0 kept 73 mV over its V_DSAT; alone, the unit keeps 0.30 V over V_DSAT. I_CMP
* then follows V(ICMP) - X0 by about 0.3% per 100 mV (+1.1% at tt, +1.6% at fast): only a comparator bias
XMK1 ICMP B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- dummy units of the mirror array: gate, source and drain on VSS, so they carry no current (LVS drops them
* as shorted dummies, here and in the layout); listed so that schematic and layout hold the same devices
* dummy at the array's bottom end, beside XMK1: the end unit sees a neighbour at the array's pitch, as every unit does
XMD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy at the array's top end, beside a reference unit, for the same reason
XMD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends gietally_refsink
