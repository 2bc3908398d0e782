gietally detector_delay: threshold crossing at the detector input to PULSE, at full-scale slope
* 1. The static lower threshold V_L of this very instance: TEST = 1, a DC sweep of ATEST
*    downwards, read where DET_OUT crosses VDD/2.
* 2. TEST = 0, 1 uA in from the supply ramp on: INT, and DET_IN behind the test mux, fall at
*    0.2 V/us; the delay runs from DET_IN crossing V_L to PULSE rising through VDD/2, taken
*    at the fourth packet.
.param trise=1u
.include $ROOT/benches/harness.sp
ISRC VCM IIN 1u
VTEST TEST_SRC 0 {vdd}
VATEST ATEST_SRC 0 0
.control
set num_threads=1
op
let t = v(vdd)/2
set half = $&t
let t = v(vdd)/2 + 0.25
set hi = $&t
let t = v(vdd)/2 - 0.25
set lo = $&t
dc vatest $hi $lo -0.2m
meas dc vl_v when v(x1.det_out)=$half fall=1
let t = vl_v
set vl = $&t
alter vtest dc = 0
save v(x1.det_in) v(pulse)
tran 5n 12u 0 5n
meas tran tcross_s when v(x1.det_in)=$vl fall=4
let t = tcross_s
set tc = $&t
meas tran tedge_s when v(pulse)=$half rise=1 td=$tc
let t_ns = (tedge_s - tcross_s) * 1e9
let vl_mv = vl_v * 1000
echo "vl_mv = $&vl_mv"
echo "t_ns = $&t_ns"
.endc
.end
