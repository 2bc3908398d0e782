gietally steps: the whole circuit converting 20 nA, 0.5 uA and 1.2 uA
* Supply ramp 1 us; input on from t = 0 at 20 nA, 0.5 uA from 270 us, 1.2 uA from 320 us,
* each step with a 1 us edge. PULSE is written out; benches/measure.py takes the settled
* frequency of each step from whole periods: 20 nA over 20-270 us, 0.5 uA over 280-320 us,
* 1.2 uA over 325-350 us, and the gain ratio f(1.2 uA)/f(0.5 uA) against 2.4.
* 20 nA window: the start-up burst ends by 10 us with INT at most one packet above the upper
* threshold, so the first period is at most 1 + hysteresis / packet step (about 1.2) settled
* ones; 270 us still holds one settled period after it at the longest (slow, 3 sigma).
.param trise=1u
.include $ROOT/benches/harness.sp
ISRC VCM IIN pwl(0 20n 270u 20n 271u 0.5u 320u 0.5u 321u 1.2u)
VTEST TEST_SRC 0 0
VATEST ATEST_SRC 0 0
.control
set num_threads=1
save v(pulse) v(x1.int) v(x1.pulse_int) v(vdd)
tran 10n 350u 0 20n
* T_P, PULSE_INT's width at 0.5 uA, explains the gain: f = I_IN / (I_SINK T_P)
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran tpr_s when v(x1.pulse_int)=$&half rise=1 td=290u
let t = tpr_s
set tr = $&t
meas tran tpf_s when v(x1.pulse_int)=$&half fall=1 td=$tr
let t_p_ns = (tpf_s - tpr_s) * 1e9
echo "t_p_ns = $&t_p_ns"
set wr_singlescale
set wr_vecnames
wrdata steps.txt v(pulse) v(x1.int)
.endc
.end
