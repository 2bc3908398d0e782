gietally model bench: the integrator's parameters for the real-number model
* What the model takes from the integrator: its feedback capacitor C_F, the virtual ground's offset
* V_OS and its error per ampere into C_F (R_VG, the OTA's finite gain at the loop's frequencies), the
* sense node's net current with no input (I_0, into IIN positive) and INT's range (V_INT_MIN,
* V_INT_MAX), where the loop's charge goes to the IIN clamp instead.
* The integrator is fed as in the core and loaded by its real neighbours: the reference sink steered
* to its dump (PULSE_INT low), the one-shot idle (TRIG high) on the sink's bias pins, the test mux
* and the detector on INT. The sources are the harness's (VCM through its output resistance and
* decoupling, I_REF with its own resistance, the input source's resistance and capacitance); their
* values come from benches/harness.sp as .params, set by model/bench.py.
* 1. DC: a switch holds INT at IIN + 0.3 V (near V_L): the source in series carries the sense
*    node's net current with no input, I_0 = -i(VFB); V(IIN) - V(VCM) there is V_OS.
* 2. The switch opens at 1 us with INT at IIN + 0.9 V, and the input steps to +1 uA: INT falls at
*    1 uA / C_F. At 4 us the input steps to -1 uA, a step of 2 uA into C_F as the sink's packet
*    makes: V(IIN) - V(VCM) settles from +R_VG to -R_VG times 1 uA, 63% of the way in TAU_VG (the
*    loop's settling), and INT rises to its upper rail. At 16 us the input steps to +1 uA again:
*    IIN comes back from the clamp, and INT falls to its lower rail.
*    C_F = 2 uA / (s_up - s_down), each slope from 1.1 V to 1.4 V (1 us or more after a step); at
*    INT = 1.25 V on either ramp V(IIN) - V(VCM) = V_OS +- R_VG * 1 uA.
.param vset=0.3
VDD VDD 0 {vdd}
* VCM: the bench's 0.60 V through its output resistance and decoupling
VCMSRC VCM_SRC 0 {vcm_v}
RVCM VCM_SRC VCM {r_vcm}
CVCM VCM 0 {c_vcm}
* I_REF from the rail, with its output resistance and wire
IREFSRC VDD IREF {i_ref}
RIREF VDD IREF {r_iref}
CIREF IREF 0 {c_iref}
* the input: a current from VCM into IIN, with the source's resistance and capacitance to VCM
ISRC VCM IIN pwl(0 0 1u 0 1.001u 1u 4u 1u 4.001u -1u 16u -1u 16.001u 1u 40u 1u)
RSRC IIN VCM {r_src}
CSRC IIN VCM {c_src}
* DC feedback for the operating point: INT = IIN + vset through a switch that opens at 1 us
VCTL CTL 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
SFB INT FB CTL 0 swfb
VFB FB IIN {vset}
.model swfb sw vt={vdd/2} vh=0.1 ron=10 roff=1e15
* test: off; the test mux drives DET_IN from INT and makes TESTB for the sink
VTEST TEST 0 0
XINT VDD 0 VCM IIN INT IB gietally_integrator
XMUX VDD 0 TEST INT DET_IN 0 DET_OUT DTEST TESTB gietally_testmux
XDET VDD 0 DET_IN DET_OUT gietally_detector
* the reference sink steered to its dump, its bias pins on the idle one-shot
VPI PULSE_INT 0 0
XREF VDD 0 IREF IIN VCM PULSE_INT TESTB IOS ICMP IB gietally_refsink
XOS VDD 0 VDD VCM IOS ICMP OS_PULSE_INT OS_PULSE VDD 0 0 0 0 0 0 gietally_oneshot
CDTEST DTEST 0 15p
.control
set num_threads=1
* 1. the operating point with no input
op
let i0 = -i(vfb)*1e12
let x = (v(iin) - v(vcm))*1e3
set v_os_mv = $&x
let x = v(int)
set v_int_op_v = $&x
echo "i_0_pa = $&i0"
* 2. the ramps, INT started higher
alterparam vset=0.9
reset
save v(int) v(iin) v(vcm)
tran 10n 40u 0 @TMAX@
meas tran td1_s when v(int)=1.4 fall=1
meas tran td2_s when v(int)=1.1 fall=1
meas tran tu1_s when v(int)=1.1 rise=1
meas tran tu2_s when v(int)=1.4 rise=1
meas tran iin_dn_v find v(iin) when v(int)=1.25 fall=1
meas tran vcm_dn_v find v(vcm) when v(int)=1.25 fall=1
meas tran iin_up_v find v(iin) when v(int)=1.25 rise=1
meas tran vcm_up_v find v(vcm) when v(int)=1.25 rise=1
meas tran int_max_v max v(int) from=13u to=16u
meas tran int_min_v min v(int) from=36u to=40u
let s_dn = -0.3/(td2_s - td1_s)
let s_up = 0.3/(tu2_s - tu1_s)
* 1 uA, the input's steps above
let c_f_pf = 2*1e-6/(s_up - s_dn)*1e12
let e_dn = iin_dn_v - vcm_dn_v
let e_up = iin_up_v - vcm_up_v
let r_vg_kohm = (e_dn - e_up)/(2*1e-6)/1e3
let v_os_ramp_mv = (e_dn + e_up)/2*1e3
* the settling of the virtual ground after the 2 uA step at 4 us: 63% of the way from e_dn to e_up
let e63 = e_dn + 0.632*(e_up - e_dn)
let ev = v(iin) - v(vcm)
meas tran t63_s when ev=$&e63 fall=1 from=4u to=6u
let tau_vg_ns = (t63_s - 4e-6)*1e9
let v_int_min_v = int_min_v
let v_int_max_v = int_max_v
let slope_down_v_per_us = s_dn/1e6
let slope_up_v_per_us = s_up/1e6
echo "v_os_mv = $v_os_mv"
echo "v_int_op_v = $v_int_op_v"
echo "c_f_pf = $&c_f_pf"
echo "r_vg_kohm = $&r_vg_kohm"
echo "v_os_ramp_mv = $&v_os_ramp_mv"
echo "tau_vg_ns = $&tau_vg_ns"
echo "v_int_min_v = $&v_int_min_v"
echo "v_int_max_v = $&v_int_max_v"
echo "slope_down_v_per_us = $&slope_down_v_per_us"
echo "slope_up_v_per_us = $&slope_up_v_per_us"
.endc
.end
