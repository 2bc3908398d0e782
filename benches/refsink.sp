gietally refsink bench: mirror ratio, output resistance, leakage into IIN, bias copies
* Bench sources: IREF 2 uA from VDD; IIN and VCM held by sources so their currents read
* the sink; bias pins held where the consumers' PMOS diodes put them (VDD - 0.7 V).
VDD VDD 0 {vdd}
IREF VDD IREF 2u
VIIN IIN 0 0.6
VVCM VCM 0 0.6
VPI PULSE_INT 0 {vdd}
VTB TESTB 0 {vdd}
VIOS IOS 0 {vdd-0.7}
VICMP ICMP 0 {vdd-0.7}
VIB IB 0 {vdd-0.7}
X1 VDD 0 IREF IIN VCM PULSE_INT TESTB IOS ICMP IB gietally_refsink
.control
set num_threads=1
* sink steered to IIN: the currents out of each pin (positive = pulled into the sink);
* each figure is kept in a variable because every op starts a new plot
op
let t = -i(viin)*1e6
set isink_ua = $&t
let t = -i(vios)*1e6
set ios_ua = $&t
let t = -i(vicmp)*1e6
set icmp_ua = $&t
let t = -i(vib)*1e6
set ib_ua = $&t
let t = (i(viin)/i(vios)/4 - 1)*100
set ratio_err_pct = $&t
let t = v(iref)*1000
set viref_mv = $&t
let t = v(x1.x0)*1000
set vx0_mv = $&t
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
.endc
.end
