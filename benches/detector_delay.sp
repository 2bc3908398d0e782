gietally detector_delay: threshold crossing at the detector input to PULSE, at full-scale slope
* Two transients:
* 1. A first reading of the lower threshold: TEST = 1, ATEST ramps down at 10 mV/us from
*    VDD/2 + 200 mV to VDD/2 - 150 mV; V_L is near DET_IN where DET_OUT falls through VDD/2.
* 2. The static V_L of this very instance: TEST = 1, ATEST brought fast to 15 mV above the first
*    reading, then down at 1 mV/us for 30 mV through it (the whole circuit has no DC solution
*    while the one-shot re-fires; the detector bench shows a 1 mV/us ramp within 0.6 mV of a DC
*    sweep). Then TEST = 0 from 38 us and 1 uA in from 40 us: INT, and DET_IN behind the test
*    mux, fall at 0.2 V/us; the delay runs from DET_IN crossing V_L to PULSE rising through
*    VDD/2, taken at the sixth packet after the input starts.
.param trise=1u
.include $ROOT/benches/harness.sp
ISRC VCM IIN pwl(0 0 40u 0 41u 1u)
VTEST TEST_SRC 0 pwl(0 {vdd} 38u {vdd} 38.01u 0)
VATEST ATEST_SRC 0 pwl(0 {vdd/2+0.2} 5u {vdd/2+0.2} 40u {vdd/2-0.15})
.control
set num_threads=1
save v(x1.det_in) v(x1.det_out) v(pulse) v(vdd) v(atest)
* ---- 1: first reading at 10 mV/us ----
tran 10n 40u 0 20n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran vl_first_v find v(x1.det_in) when v(x1.det_out)=$&half fall=1 from=5u to=40u
* the window's top from the settled supply (at t = 0 the supply is still off and ATEST clamped)
let x = v(vdd)[length(v(vdd)) - 1] / 2 + 0.2
set whi = $&x
let x = vl_first_v + 0.015
set a1 = $&x
let x = vl_first_v - 0.015
set a2 = $&x
* ---- 2: static V_L at 1 mV/us, then the loop at full-scale slope ----
alter @vatest[pwl] = [ 0 $whi 5u $whi 6u $a1 36u $a2 ]
tran 10n 68u 0 20n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran vl_v find v(x1.det_in) when v(x1.det_out)=$&half fall=1 from=6u to=36u
let t = vl_v
set vl = $&t
meas tran tcross_s when v(x1.det_in)=$vl fall=6 from=40u
let t = tcross_s
set tc = $&t
meas tran tedge_s when v(pulse)=$&half rise=1 td=$tc
let t_ns = (tedge_s - tcross_s) * 1e9
let vl_mv = vl_v * 1000
echo "vl_mv = $&vl_mv"
echo "t_ns = $&t_ns"
.endc
.end
