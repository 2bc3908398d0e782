gietally hysteresis: detector thresholds on the internal node, and as a tester reads them
* TEST = 1 throughout, so ATEST drives DET_IN through the test mux's gate. Three transients,
* each ramp slower and narrower than the last, around the readings of the one before:
* 1. First readings: ATEST ramps at 100 mV/us down then up over the window where the
*    thresholds can lie (VDD/2 - 150 mV to VDD/2 + 200 mV, wide enough for the sf and fs
*    crossings); DET_IN at DET_OUT's VDD/2 crossing.
* 2. The tester's view: ATEST ramps at 10 mV/us through 25 mV around each first reading; a
*    tester's threshold is ATEST at DTEST's 50% edge, with 15 pF on DTEST (the harness's tester
*    load). The same ramps give second readings of the internal thresholds.
* 3. Static thresholds on the internal node: ATEST ramps at 1 mV/us through 6 mV around each
*    second reading. The whole circuit has no DC solution while the one-shot re-fires, so this
*    slow ramp stands for the DC sweep: the detector bench shows a 1 mV/us ramp within 0.6 mV
*    of a DC sweep of the detector alone.
* Each transient powers up with DET_IN above V_H, ramps down through V_L, then steps below V_H
* and ramps up through it. From V_L's crossing to V_H's the one-shot re-fires at its top rate
* and the steps are short: falling ramps end a few mV past V_L, rising ones start a few mV short
* of V_H after a 0.4 us hold.
* test_offset_mv is the larger of the rising and falling differences between the tester's
* thresholds and the static ones.
* default charge tolerance (1e-14 C) in place of 1e-15: the thresholds move under 0.03 mV
* against margins of 13.7 and 3.5 mV, at 1.4 times the cost (both in the design notes)
.options chgtol=1e-14
.param trise=1u
.include $ROOT/benches/harness.sp
ISRC VCM IIN 0
VTEST TEST_SRC 0 {vdd}
.param wlo={vdd/2-0.15} whi={vdd/2+0.2}
VATEST ATEST_SRC 0 pwl(0 0 1u {whi} 2u {whi} 5.5u {wlo} 9u {whi})
.control
set num_threads=1
save v(atest) v(x1.det_in) v(x1.det_out) v(dtest) v(vdd)

* ---- 1: first readings, 100 mV/us down then up over the window ----
* ATEST rises with the supply, so DET_IN is above V_H once it is up
tran 10n 9u 0 20n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran vl_first_v find v(x1.det_in) when v(x1.det_out)=$&half fall=1 from=2u to=5.5u
meas tran vh_first_v find v(x1.det_in) when v(x1.det_out)=$&half rise=1 from=5.5u to=9u
* values that the next transients use are kept as control variables: vectors live in one plot
let x = v(vdd)[length(v(vdd)) - 1] / 2 + 0.2
set whi = $&x
* 100 mV/us reads V_L low and V_H high by the detector's delay (about 10 mV at slow): the
* windows reach 20 mV beyond each first reading on its threshold's side, 5 mV on the other
let x = vl_first_v + 0.02
set a1 = $&x
let x = vl_first_v - 0.005
set a2 = $&x
let x = vh_first_v - 0.02
set b1 = $&x
let x = vh_first_v + 0.005
set b2 = $&x

* ---- 2: the tester's 10 mV/us ramps through each first reading ----
alter @vatest[pwl] = [ 0 0 1u $whi 2u $whi 2.1u $a1 3u $a1 5.5u $a2 5.6u $b1 6u $b1 8.5u $b2 ]
tran 10n 8.5u 0 20n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran vl_test_v find v(atest) when v(dtest)=$&half fall=1 from=3u to=5.5u
meas tran vh_test_v find v(atest) when v(dtest)=$&half rise=1 from=6u to=8.5u
meas tran vl_second_v find v(x1.det_in) when v(x1.det_out)=$&half fall=1 from=3u to=5.5u
meas tran vh_second_v find v(x1.det_in) when v(x1.det_out)=$&half rise=1 from=6u to=8.5u
let x = vl_test_v
set vlt = $&x
let x = vh_test_v
set vht = $&x
* 10 mV/us reads within 2 mV of the static thresholds, late likewise: 4 mV beyond each
* second reading on its threshold's side, 2 mV on the other
let x = vl_second_v + 0.004
set c1 = $&x
let x = vl_second_v - 0.002
set c2 = $&x
let x = vh_second_v - 0.004
set d1 = $&x
let x = vh_second_v + 0.002
set d2 = $&x

* ---- 3: static thresholds, 1 mV/us through each second reading ----
alter @vatest[pwl] = [ 0 0 1u $whi 2u $whi 2.1u $c1 3u $c1 9u $c2 9.1u $d1 9.5u $d1 15.5u $d2 ]
tran 10n 15.5u 0 20n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran vl_v find v(x1.det_in) when v(x1.det_out)=$&half fall=1 from=3u to=9u
meas tran vh_v find v(x1.det_in) when v(x1.det_out)=$&half rise=1 from=9.5u to=15.5u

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
