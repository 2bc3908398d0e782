gietally hysteresis: detector thresholds on the internal node, and as a tester reads them
* TEST = 1 throughout, so ATEST drives DET_IN through the test mux's gate.
* 1. Static thresholds on the internal node: ATEST ramps at 1 mV/us up through the whole window
*    where V_H can lie, then down through V_L's (VDD/2 - 60 mV to VDD/2 + 140 mV); a threshold
*    is DET_IN where DET_OUT crosses VDD/2. The whole circuit has no DC solution while the
*    one-shot re-fires, so the sweep is this slow ramp: the detector bench shows a 1 mV/us ramp
*    within 0.3 mV of a DC sweep of the detector alone.
* 2. The tester's view: ATEST ramps at 10 mV/us over the same window; a threshold is ATEST at
*    DTEST's 50% edge, with 15 pF on DTEST (the harness's tester load).
* test_offset_mv is the larger of the rising and falling differences from the static thresholds.
.param trise=1u
.include $ROOT/benches/harness.sp
ISRC VCM IIN 0
VTEST TEST_SRC 0 {vdd}
.param wlo={vdd/2-0.06} whi={vdd/2+0.14}
VATEST ATEST_SRC 0 pwl(0 {wlo} 5u {wlo} 205u {whi} 210u {whi} 410u {wlo} 420u {wlo} 440u {whi} 450u {whi} 470u {wlo})
.control
set num_threads=1
save v(atest) v(x1.det_in) v(x1.det_out) v(dtest) v(vdd)
tran 20n 470u 0 50n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran vh_v find v(x1.det_in) when v(x1.det_out)=$&half rise=1 from=5u to=210u
meas tran vl_v find v(x1.det_in) when v(x1.det_out)=$&half fall=1 from=210u to=410u
meas tran vh_test_v find v(atest) when v(dtest)=$&half rise=1 from=420u to=450u
meas tran vl_test_v find v(atest) when v(dtest)=$&half fall=1 from=450u to=470u
let vh_mv = vh_v * 1000
let vl_mv = vl_v * 1000
let hyst_mv = (vh_v - vl_v) * 1000
let vh_test_mv = vh_test_v * 1000
let vl_test_mv = vl_test_v * 1000
let test_offset_mv = max(abs(vh_test_v - vh_v), abs(vl_test_v - vl_v)) * 1000
echo "vh_mv = $&vh_mv"
echo "vl_mv = $&vl_mv"
echo "hyst_mv = $&hyst_mv"
echo "vh_test_mv = $&vh_test_mv"
echo "vl_test_mv = $&vl_test_mv"
echo "test_offset_mv = $&test_offset_mv"
.endc
.end
