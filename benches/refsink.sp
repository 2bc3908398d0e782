gietally refsink bench: mirror ratio, output resistance, leakage into IIN, bias copies, headroom
* Bench sources: IREF 2 uA from VDD; IIN and VCM held by sources so their currents read the sink.
* Each bias pin sinks its current out of a copy of the PMOS diode that sits on it in the core,
* fed from VLD (its own VDD-level source, so the diodes' current is no part of the sink's figures);
* a 0 V source in series reads each pin's current. Headroom is read from node voltages only (no
* device probe: the bench also runs on the extracted leaf); V_DSAT margins are in refsink_vdsat.sp.
VDD VDD 0 {vdd}
VLD VLD 0 {vdd}
IREF VDD IREF 2u
VIIN IIN 0 0.6
VVCM VCM 0 0.6
VPI PULSE_INT 0 {vdd}
VTB TESTB 0 {vdd}
* I_OS load: the one-shot's XMOD, eight pfet_01v8 5/8 fingers (its gate also drives the ramp copy: no DC)
XLOS1 DOS DOS VLD VLD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLOS2 DOS DOS VLD VLD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLOS3 DOS DOS VLD VLD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLOS4 DOS DOS VLD VLD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLOS5 DOS DOS VLD VLD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLOS6 DOS DOS VLD VLD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLOS7 DOS DOS VLD VLD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLOS8 DOS DOS VLD VLD sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
VIOS DOS IOS 0
* I_CMP load: the one-shot's XMCD, two pfet_01v8 4/4 fingers
XLCMP1 DCMP DCMP VLD VLD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLCMP2 DCMP DCMP VLD VLD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
VICMP DCMP ICMP 0
* I_B load: the integrator's XMPB, pfet_01v8_lvt 8/4
XLB DB DB VLD VLD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
VIB DB IB 0
X1 VDD 0 IREF IIN VCM PULSE_INT TESTB IOS ICMP IB gietally_refsink
.control
set num_threads=1
* sink steered to IIN at 0.60 V: the currents into each pin (positive = pulled into the sink);
* each figure is kept in a variable because every op starts a new plot
op
let t = -i(viin)*1e6
set isink_ua = $&t
let t = i(vios)*1e6
set ios_ua = $&t
let t = i(vicmp)*1e6
set icmp_ua = $&t
let t = i(vib)*1e6
set ib_ua = $&t
let t = (-i(viin)/i(vios)/4 - 1)*100
set ratio_err_pct = $&t
let t = v(iref)*1000
set viref_mv = $&t
let t = v(x1.x0)*1000
set vx0_mv = $&t
* pin voltages that the PMOS diodes set
let t = v(ios)*1000
set vios_mv = $&t
let t = v(icmp)*1000
set vicmp_mv = $&t
let t = v(ib)*1000
set vib_mv = $&t
* headroom, V_DS of each output's cascode (pin, or S for I_SINK, to mirror drain) and of its mirror (mirror drain)
let t = (v(x1.s) - v(x1.xs))*1000
set vds_cas_sink_mv = $&t
let t = v(x1.xs)*1000
set vds_mir_sink_mv = $&t
let t = (v(ios) - v(x1.xo))*1000
set vds_cas_os_mv = $&t
let t = v(x1.xo)*1000
set vds_mir_os_mv = $&t
* ICMP has no cascode: its mirror unit's drain is the pin
let t = v(icmp)*1000
set vds_mir_cmp_mv = $&t
let t = (v(ib) - v(x1.xb))*1000
set vds_cas_b_mv = $&t
let t = v(x1.xb)*1000
set vds_mir_b_mv = $&t
* output resistance at IIN, 0.55 V to 0.65 V
alter viin dc = 0.55
op
let t = i(viin)
set i1 = $&t
alter viin dc = 0.65
op
let t = 0.1/($i1 - i(viin))/1e9
set rout_gohm = $&t
* steered to the dump, IIN 10 mV above VCM (an OTA offset's worth): leakage into IIN
alter vpi dc = 0
alter viin dc = 0.61
op
let t = -i(viin)*1e12
set leak_iin_pa = $&t
let t = -i(vvcm)*1e6
set idump_ua = $&t
echo "i_sink_ua = $isink_ua"
echo "i_dump_ua = $idump_ua"
echo "i_os_ua = $ios_ua"
echo "i_cmp_ua = $icmp_ua"
echo "i_b_ua = $ib_ua"
echo "ratio_err_pct = $ratio_err_pct"
echo "rout_gohm = $rout_gohm"
echo "leak_iin_pa = $leak_iin_pa"
echo "v_iref_mv = $viref_mv"
echo "v_x0_mv = $vx0_mv"
echo "v_ios_mv = $vios_mv"
echo "v_icmp_mv = $vicmp_mv"
echo "v_ib_mv = $vib_mv"
echo "vds_cas_sink_mv = $vds_cas_sink_mv"
echo "vds_mir_sink_mv = $vds_mir_sink_mv"
echo "vds_cas_os_mv = $vds_cas_os_mv"
echo "vds_mir_os_mv = $vds_mir_os_mv"
echo "vds_mir_cmp_mv = $vds_mir_cmp_mv"
echo "vds_cas_b_mv = $vds_cas_b_mv"
echo "vds_mir_b_mv = $vds_mir_b_mv"
.endc
.end
