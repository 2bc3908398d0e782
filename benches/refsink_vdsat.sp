gietally refsink_vdsat bench: each output cascode's and mirror device's V_DS over its V_DSAT
* Bench sources: IREF 2 uA from VDD; IIN and VCM held by sources so their currents read the sink.
* Each bias pin sinks its current out of a copy of the PMOS diode that sits on it in the core,
* fed from VLD (its own VDD-level source, so the diodes' current is no part of the sink's figures);
* a 0 V source in series reads each pin's current. Same loading as refsink.sp; V_DSAT comes from
* device probes, so this deck runs on the schematic only (signoff sim ... --schematic).
* Margin = V_DS (node voltages) - V_DSAT (BSIM4 vdsat) of each device, sink steered to IIN at 0.60 V.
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
op
* sink cas: XMCS
let vds = (v(x1.s) - v(x1.xs))*1000
let vdsat = @m.x1.xmcs.msky130_fd_pr__nfet_01v8[vdsat]*1000
let t = vdsat
set vdsat_cas_sink_mv = $&t
let m_cas_sink = vds - vdsat
let t = m_cas_sink
set margin_cas_sink_mv = $&t
* sink mir: XMS1, XMS2, XMS3, XMS4; the smallest margin of the units
let vds = v(x1.xs)*1000
let vdsat = @m.x1.xms1.msky130_fd_pr__nfet_01v8[vdsat]*1000
let vdsat = max(vdsat, @m.x1.xms2.msky130_fd_pr__nfet_01v8[vdsat]*1000)
let vdsat = max(vdsat, @m.x1.xms3.msky130_fd_pr__nfet_01v8[vdsat]*1000)
let vdsat = max(vdsat, @m.x1.xms4.msky130_fd_pr__nfet_01v8[vdsat]*1000)
let t = vdsat
set vdsat_mir_sink_mv = $&t
let m_mir_sink = vds - vdsat
let t = m_mir_sink
set margin_mir_sink_mv = $&t
* os cas: XMCO
let vds = (v(ios) - v(x1.xo))*1000
let vdsat = @m.x1.xmco.msky130_fd_pr__nfet_01v8[vdsat]*1000
let t = vdsat
set vdsat_cas_os_mv = $&t
let m_cas_os = vds - vdsat
let t = m_cas_os
set margin_cas_os_mv = $&t
* os mir: XMO1
let vds = v(x1.xo)*1000
let vdsat = @m.x1.xmo1.msky130_fd_pr__nfet_01v8[vdsat]*1000
let t = vdsat
set vdsat_mir_os_mv = $&t
let m_mir_os = vds - vdsat
let t = m_mir_os
set margin_mir_os_mv = $&t
* cmp mir: XMK1, no cascode: its drain is the pin
let vds = v(icmp)*1000
let vdsat = @m.x1.xmk1.msky130_fd_pr__nfet_01v8[vdsat]*1000
let t = vdsat
set vdsat_mir_cmp_mv = $&t
let m_mir_cmp = vds - vdsat
let t = m_mir_cmp
set margin_mir_cmp_mv = $&t
* b cas: XMCB
let vds = (v(ib) - v(x1.xb))*1000
let vdsat = @m.x1.xmcb.msky130_fd_pr__nfet_01v8[vdsat]*1000
let t = vdsat
set vdsat_cas_b_mv = $&t
let m_cas_b = vds - vdsat
let t = m_cas_b
set margin_cas_b_mv = $&t
* b mir: XMB1, XMB2; the smallest margin of the units
let vds = v(x1.xb)*1000
let vdsat = @m.x1.xmb1.msky130_fd_pr__nfet_01v8[vdsat]*1000
let vdsat = max(vdsat, @m.x1.xmb2.msky130_fd_pr__nfet_01v8[vdsat]*1000)
let t = vdsat
set vdsat_mir_b_mv = $&t
let m_mir_b = vds - vdsat
let t = m_mir_b
set margin_mir_b_mv = $&t
* ref cas: XMC0
let vds = (v(x1.b) - v(x1.x0))*1000
let vdsat = @m.x1.xmc0.msky130_fd_pr__nfet_01v8[vdsat]*1000
let t = vdsat
set vdsat_cas_ref_mv = $&t
let m_cas_ref = vds - vdsat
let t = m_cas_ref
set margin_cas_ref_mv = $&t
* ref mir: XM0A, XM0B, XM0C, XM0D; the smallest margin of the units
let vds = v(x1.x0)*1000
let vdsat = @m.x1.xm0a.msky130_fd_pr__nfet_01v8[vdsat]*1000
let vdsat = max(vdsat, @m.x1.xm0b.msky130_fd_pr__nfet_01v8[vdsat]*1000)
let vdsat = max(vdsat, @m.x1.xm0c.msky130_fd_pr__nfet_01v8[vdsat]*1000)
let vdsat = max(vdsat, @m.x1.xm0d.msky130_fd_pr__nfet_01v8[vdsat]*1000)
let t = vdsat
set vdsat_mir_ref_mv = $&t
let m_mir_ref = vds - vdsat
let t = m_mir_ref
set margin_mir_ref_mv = $&t
* the smallest margin over every output cascode and mirror device (the reference's included)
let mm = m_cas_sink
let mm = min(mm, m_mir_sink)
let mm = min(mm, m_cas_os)
let mm = min(mm, m_mir_os)
let mm = min(mm, m_mir_cmp)
let mm = min(mm, m_cas_b)
let mm = min(mm, m_mir_b)
let mm = min(mm, m_cas_ref)
let mm = min(mm, m_mir_ref)
let t = mm
set min_margin_mv = $&t
* the same without the IOS cascode, whose room the one-shot's I_OS diode sets (design notes)
let mo = m_cas_sink
let mo = min(mo, m_mir_sink)
let mo = min(mo, m_mir_os)
let mo = min(mo, m_mir_cmp)
let mo = min(mo, m_cas_b)
let mo = min(mo, m_mir_b)
let mo = min(mo, m_cas_ref)
let mo = min(mo, m_mir_ref)
let t = mo
set min_margin_but_cas_os_mv = $&t
echo "vdsat_cas_sink_mv = $vdsat_cas_sink_mv"
echo "vdsat_mir_sink_mv = $vdsat_mir_sink_mv"
echo "vdsat_cas_os_mv = $vdsat_cas_os_mv"
echo "vdsat_mir_os_mv = $vdsat_mir_os_mv"
echo "vdsat_mir_cmp_mv = $vdsat_mir_cmp_mv"
echo "vdsat_cas_b_mv = $vdsat_cas_b_mv"
echo "vdsat_mir_b_mv = $vdsat_mir_b_mv"
echo "vdsat_cas_ref_mv = $vdsat_cas_ref_mv"
echo "vdsat_mir_ref_mv = $vdsat_mir_ref_mv"
echo "margin_cas_sink_mv = $margin_cas_sink_mv"
echo "margin_mir_sink_mv = $margin_mir_sink_mv"
echo "margin_cas_os_mv = $margin_cas_os_mv"
echo "margin_mir_os_mv = $margin_mir_os_mv"
echo "margin_mir_cmp_mv = $margin_mir_cmp_mv"
echo "margin_cas_b_mv = $margin_cas_b_mv"
echo "margin_mir_b_mv = $margin_mir_b_mv"
echo "margin_cas_ref_mv = $margin_cas_ref_mv"
echo "margin_mir_ref_mv = $margin_mir_ref_mv"
echo "min_margin_mv = $min_margin_mv"
echo "min_margin_but_cas_os_mv = $min_margin_but_cas_os_mv"
.endc
.end
