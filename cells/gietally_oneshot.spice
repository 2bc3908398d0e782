* gietally_oneshot: the charge packet's timer. TRIG low fires PULSE_INT and PULSE for
* T_P = C_OS*VCM/I_OS (0.5 uA ramps C_OS to VCM), then holds off t_OFF (~0.38 us) and re-fires
* while TRIG stays low. C_OS = C_BASE + the trim array, set by TRIM6..TRIM0 (code 64 when open).
.subckt gietally_oneshot VDD VSS TRIG VCM IOS ICMP PULSE_INT PULSE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

*** bias: the two pins, each a diode PMOS; long L for low lambda
* I_OS diode: 0.5 uA pulled out by the reference sink; its copy sets the ramp. 40/8 (320 um2) in all:
* W/L 5 for a low V_SG (1.09 V at slow, where 8/16 took 1.25 V), so that IOS sits high enough for the
* sink's IOS cascode and mirror to keep 100 mV over V_DSAT; the area holds the diode-to-ramp copy at
* 0.78% (1 sigma, 30 seeds at tt, as with 8/16). Written as the eight 5/8 fingers that are drawn
* (interleaved with the ramp copy's), so that each finger takes its own model bin and mismatch draw
XMOD1 IOS IOS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOD2 IOS IOS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOD3 IOS IOS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOD4 IOS IOS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOD5 IOS IOS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOD6 IOS IOS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOD7 IOS IOS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOD8 IOS IOS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* I_CMP diode: 0.5 uA pulled out by the reference sink; biases the comparator. Two 4/4 fingers, as
* drawn: the same model bin as the tail's and the off-timer's 4/4 fingers, so the copies keep their ratio
XMCD1 ICMP ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCD2 ICMP ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

*** ramp: a current-starved inverter charges C_OS with a cascoded copy of I_OS
* ramp source, same size as the diode: 1:1 copy of I_OS; its match to the diode sets the packet. Eight
* 5/8 fingers, as drawn
XMPR1 rs IOS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPR2 rs IOS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPR3 rs IOS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPR4 rs IOS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPR5 rs IOS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPR6 rs IOS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPR7 rs IOS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPR8 rs IOS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* dummies, gate, drain and source on VDD: one at each end of both mirror rows (drawn as a cross-coupled
* quad of 5/8 fingers), so that every XMOD and XMPR finger sees the same diffusion and poly on both sides
XMDU1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDU2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDU3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDU4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascode, lvt with its gate on IOS: holds rs ~0.46 V below VDD at slow so I_ramp does not follow VDD
XMPC rc IOS rs VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* starving switch, minimum: small source node, little charge dumped on C_OS at the start
XMPS ramp ctl rc VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* idle dump, on while the latch is idle: I_OS keeps flowing and holds rc near 0 V, the ramp's own
* start, so no charge that depends on the idle time (the packet rate) is dumped onto C_OS at the start
XMND rc ctl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset switch, short and 1 um wide: C_OS to 0.1% in a few ns (spec 200 ns)
XMNS ramp ctl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* C_BASE, the fixed part of C_OS: one plate, so it spreads with the cap corner as the kit's large MIMs do
* (-12% / +13%); 16.9 x 16.9 (about 585 fF) puts 500 kHz near code 60 at typical on the drawn leaf (its array
* adds about 45 fF of plate and wiring to the ramp), leaving the upper codes
* for the fast parts whose small units shrink most
XCOS ramp VSS sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9

*** ---- TRIM ARRAY ----
* 127 unit MIMs of 1 x 1 um (2.0 / 2.6 / 3.5 fF at cap low / typical / high), bit k = 2^k units; each step
* moves T_P by about one unit over C_OS, 0.2-0.55%. Top plate on the bit's switch (bk), bottom plate on the
* ramp: an off bit's floating plate then carries only its m4 and the switch's junction (each carry adds the
* lower bits' share), while the m3 plates' substrate capacitance sits on the ramp, the same at every code
XCA0_0 b0 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA1_0 b1 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA1_1 b1 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA2_0 b2 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA2_1 b2 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA2_2 b2 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA2_3 b2 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA3_0 b3 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA3_1 b3 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA3_2 b3 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA3_3 b3 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA3_4 b3 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA3_5 b3 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA3_6 b3 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA3_7 b3 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA4_0 b4 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA4_1 b4 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA4_2 b4 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA4_3 b4 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA4_4 b4 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA4_5 b4 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA4_6 b4 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA4_7 b4 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA4_8 b4 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA4_9 b4 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA4_10 b4 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA4_11 b4 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA4_12 b4 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA4_13 b4 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA4_14 b4 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA4_15 b4 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_0 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_1 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_2 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_3 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_4 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_5 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_6 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_7 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_8 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_9 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_10 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_11 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_12 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_13 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_14 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_15 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_16 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_17 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_18 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_19 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_20 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_21 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_22 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_23 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_24 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_25 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_26 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_27 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_28 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_29 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_30 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5_31 b5 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_0 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_1 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_2 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_3 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_4 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_5 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_6 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_7 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_8 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_9 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_10 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_11 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_12 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_13 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_14 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_15 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_16 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_17 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_18 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_19 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_20 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_21 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_22 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_23 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_24 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_25 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_26 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_27 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_28 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_29 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_30 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_31 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_32 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_33 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_34 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_35 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_36 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_37 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_38 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_39 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_40 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_41 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_42 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_43 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_44 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_45 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_46 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_47 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_48 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_49 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_50 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_51 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_52 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_53 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_54 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_55 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_56 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_57 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_58 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_59 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_60 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_61 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_62 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6_63 b6 ramp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* bit switches, one per bit, minimum width for the least junction on an off bit's floating plate (each carry
* adds the lower bits' junctions); l = 0.5 cuts the off leakage that would move a floating plate's charge
* with the packet rate. On: 169 fF of bit 6 at 0.1 uA drops about 2 mV, the same every packet
XMSW6 b6 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSW5 b5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSW4 b4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSW3 b3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSW2 b2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSW1 b1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSW0 b0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** ---- TRIM PULLS ----
* code 64 while the pins are open: current sources of about 26 nA copied from I_CMP, so they stop with the
* bias and draw nothing once a pin is driven to their own level
* TRIM6 up: 0.42/4 against the I_CMP diode's two 4/4 (1/19 of 0.5 uA)
XMPU6 TRIM6 ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the pull-downs' reference: the same copy into an NMOS diode
XMPDR npd ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNDR npd npd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* TRIM5..TRIM0 down, 1:1 copies of the diode
XMPD5 TRIM5 npd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD4 TRIM4 npd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD3 TRIM3 npd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD2 TRIM2 npd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD1 TRIM1 npd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD0 TRIM0 npd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** comparator: lvt PMOS pair, ramp against VCM, mirror load, NMOS gain stage
* tail, two copies of I_CMP (1 uA), four 4/4 fingers as drawn: gm of the pair sets the comparator's lag behind the ramp
XMT1 tail ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 tail ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 tail ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 tail ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair, lvt, 8 um2 each for a ~2 mV offset sigma; weak inversion for the most gm per uA
XM1 x1 ramp tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 x2 VCM tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascodes, gates at VSS: hide the pair's drain capacitance from the fast node d2
XMC1 d1 VSS x1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2 d2 VSS x2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mirror load, long for match; its gates sit on the slow, small-swing node d1
XMN1 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output side 10% narrower: d2 leaves VSS ~4 mV early, a lead that offsets part of the ~20 ns lag
XMN2 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=2 ad=0.261 as=0.261 pd=2.38 ps=2.38
* gain stage, lvt, 1 um wide: trips at d2 ~0.4 V against its 62 nA load, ~4 fF on d2
XMCS co d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* its load, an eighth of I_CMP: flows only after the trip, until C_OS is reset
XMCL co ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** logic: TRIG low and ready sets the latch, the comparator resets it
* TRIG buffer: tn high asks for a pulse
XMNTI tn TRIG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPTI tn TRIG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* comparator output buffer: rb low ends the pulse; first stage trips high (~1.1 V), co need not fall far
XMNCB1 cmp co VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPCB1 cmp co VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNCB2 rb cmp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPCB2 rb cmp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* set: TRIG low and the off-time over
XMNSNA sb tn nSN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNSNB nSN rdy VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPSNA sb tn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPSNB sb rdy VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NAND latch: q high is the pulse; set dominates nothing, set and reset never overlap
XMNLQA q sb nLQ VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNLQB nLQ qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPLQA q sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPLQB q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNLBA qb rb nLB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNLBB nLB q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPLBA qb rb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPLBB qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ramp control: high holds C_OS at 0 V
XMNCT ctl q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPCT ctl q VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* buffered pulse state for the off-timer
XMNQD qd ctl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPQD qd ctl VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

*** off-timer: a half-size copy of I_CMP charges C_OFF from the end of the pulse
* 0.25 uA from the comparator's bias, not from I_OS: at 600 kHz C_OFF is still charging when the
* next ramp starts, and its drain's swing, coupled into the I_OS gate, moved the ramp current by 1.7%
XMPF rf ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* starving switch and reset: C_OFF is held at 0 V for the whole pulse
XMPFS coff qd rf VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNFS coff qd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* C_OFF: t_OFF ~ (C_OFF + XMPRD1's gate + wiring) * V_trip / 0.25 uA; 7.165 x 7.165 (about 105 fF)
* centres t_OFF in 300-450 ns on the drawn leaf: 311-439 ns over the three corners and five
* crossings, 11 ns from either end (oneshot bench, extracted; the schematic alone reads 5% shorter)
XCOFF coff VSS sky130_fd_pr__cap_mim_m3_1 w=7.165 l=7.165
* threshold inverter nfet, long: little crowbar current while C_OFF ramps through it
XMNRD1 rdyb coff VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* threshold inverter pfet, 0.42/14: weak, so the trip sits below VDD/2 and follows VDD less; its
* 50 fF of gate is a quarter of C_OFF that does not follow the MIM's spread (with a 1 um pfet
* t_OFF spanned 300-480 ns, proportional to C_MIM x VDD)
XMPRD1 rdyb coff VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNRD2 rdy rdyb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPRD2 rdy rdyb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

*** outputs: PULSE_INT and PULSE from separate chains; PULSE's load never reaches PULSE_INT
* PULSE_INT: two inverters from q, sized for ~10 fF
XMNPI1 pib q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPPI1 pib q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNPI2 PULSE_INT pib VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPPI2 PULSE_INT pib VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* PULSE: three inverters from qb, taper x4, last stage drives 15 pF in ~10 ns
XMNPO1 po1 qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPPO1 po1 qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNPO2 po2 po1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPPO2 po2 po1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNPO3 PULSE po2 VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XMPPO3 PULSE po2 VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
.ends gietally_oneshot
