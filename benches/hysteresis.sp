gietally hysteresis: detector thresholds on the internal node, and as a tester reads them
* TEST = 1 throughout, so ATEST drives DET_IN through the test mux's gate. Two transients:
* 1. The tester's view: ATEST ramps at 10 mV/us up then down over the window where the
*    thresholds can lie (VDD/2 - 150 mV to VDD/2 + 200 mV, wide enough for the sf and fs crossings); a tester's threshold is ATEST at
*    DTEST's 50% edge, with 15 pF on DTEST (the harness's tester load). The same ramp gives
*    first readings of the internal thresholds (DET_IN at DET_OUT's VDD/2 crossing).
* 2. Static thresholds on the internal node: ATEST is brought fast to 15 mV short of each first
*    reading, then ramps at 1 mV/us for 30 mV through it (up through V_H, then down through
*    V_L). The whole circuit has no DC solution while the one-shot re-fires, so this slow ramp
*    stands for the DC sweep: the detector bench shows a 1 mV/us ramp within 0.6 mV of a DC
*    sweep of the detector alone, and the 10 mV/us readings lie within a few mV of the static
*    ones, well inside the 15 mV.
* test_offset_mv is the larger of the rising and falling differences between the tester's
* thresholds and the static ones.
.param trise=1u
.include $ROOT/benches/harness.sp
ISRC VCM IIN 0
VTEST TEST_SRC 0 {vdd}
.param wlo={vdd/2-0.15} whi={vdd/2+0.2}
VATEST ATEST_SRC 0 pwl(0 {wlo} 5u {wlo} 40u {whi} 42u {whi} 77u {wlo})
.control
set num_threads=1
save v(atest) v(x1.det_in) v(x1.det_out) v(dtest) v(vdd)
* ---- 1: the tester's 10 mV/us ramps ----
tran 10n 77u 0 20n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran vh_test_v find v(atest) when v(dtest)=$&half rise=1 from=5u to=42u
meas tran vl_test_v find v(atest) when v(dtest)=$&half fall=1 from=42u to=77u
meas tran vh_first_v find v(x1.det_in) when v(x1.det_out)=$&half rise=1 from=5u to=42u
meas tran vl_first_v find v(x1.det_in) when v(x1.det_out)=$&half fall=1 from=42u to=77u
* values that the next transient uses are kept as control variables: vectors live in one plot
let x = vh_test_v
set vht = $&x
let x = vl_test_v
set vlt = $&x
* the window's foot from the settled supply (at t = 0 the supply is still off and ATEST clamped)
let x = v(vdd)[length(v(vdd)) - 1] / 2 - 0.15
set wlo = $&x
let x = vh_first_v - 0.015
set a1 = $&x
let x = vh_first_v + 0.015
set a2 = $&x
let x = vl_first_v + 0.015
set b1 = $&x
let x = vl_first_v - 0.015
set b2 = $&x
* ---- 2: static thresholds, 1 mV/us through each first reading ----
alter @vatest[pwl] = [ 0 $wlo 5u $wlo 6u $a1 36u $a2 37u $b1 67u $b2 ]
tran 10n 67u 0 20n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran vh_v find v(x1.det_in) when v(x1.det_out)=$&half rise=1 from=6u to=36u
meas tran vl_v find v(x1.det_in) when v(x1.det_out)=$&half fall=1 from=37u to=67u
let vh_mv = vh_v * 1000
let vl_mv = vl_v * 1000
let hyst_mv = (vh_v - vl_v) * 1000
let vh_test_mv = $vht * 1000
let vl_test_mv = $vlt * 1000
let test_offset_mv = max(abs($vht - vh_v), abs($vlt - vl_v)) * 1000
echo "vh_mv = $&vh_mv"
echo "vl_mv = $&vl_mv"
echo "hyst_mv = $&hyst_mv"
echo "vh_test_mv = $&vh_test_mv"
echo "vl_test_mv = $&vl_test_mv"
echo "test_offset_mv = $&test_offset_mv"
.endc
.end
