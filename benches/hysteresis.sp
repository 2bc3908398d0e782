gietally hysteresis: static detector thresholds, and the same thresholds as a tester reads them
* TEST = 1 throughout, so ATEST drives DET_IN through the test mux.
* 1. Static thresholds on the internal node: a DC sweep of ATEST up and then down (no current
*    flows through the gate at DC, so DET_IN = ATEST), read where DET_OUT crosses VDD/2.
* 2. The tester's view: ATEST ramps at 10 mV/us up through V_H and down through V_L; a
*    threshold is ATEST at DTEST's 50% edge, with 15 pF on DTEST (the harness's tester load).
* test_offset_mv is the larger of the rising and falling differences.
.param trise=1n
.include $ROOT/benches/harness.sp
ISRC VCM IIN 0
VTEST TEST_SRC 0 {vdd}
.param vlo={vdd/2-0.25} vhi={vdd/2+0.25}
VATEST ATEST_SRC 0 pwl(0 {vlo} 2u {vlo} 52u {vhi} 54u {vhi} 104u {vlo})
.control
set num_threads=1
op
let t = v(vdd)/2
set half = $&t
let t = v(vdd)/2 - 0.25
set lo = $&t
let t = v(vdd)/2 + 0.25
set hi = $&t
dc vatest $lo $hi 0.2m
meas dc vh_v when v(x1.det_out)=$half rise=1
dc vatest $hi $lo -0.2m
meas dc vl_v when v(x1.det_out)=$half fall=1
save v(atest) v(dtest)
tran 20n 104u 0 20n
meas tran vh_test_v find v(atest) when v(dtest)=$half rise=1
meas tran vl_test_v find v(atest) when v(dtest)=$half fall=1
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
