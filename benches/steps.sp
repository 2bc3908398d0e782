gietally steps: the whole circuit converting 20 nA, 0.5 uA and 1.2 uA
* Supply ramp 1 us; input on from t = 0 at 20 nA, 0.5 uA from 400 us, 1.2 uA from 450 us,
* each step with a 1 us edge. PULSE is written out; benches/measure.py takes the settled
* frequency of each step from whole periods: 20 nA over 100-400 us, 0.5 uA over 410-450 us,
* 1.2 uA over 455-480 us, and the gain ratio f(1.2 uA)/f(0.5 uA) against 2.4.
.param trise=1u
.include $ROOT/benches/harness.sp
ISRC VCM IIN pwl(0 20n 400u 20n 401u 0.5u 450u 0.5u 451u 1.2u)
VTEST TEST_SRC 0 0
VATEST ATEST_SRC 0 0
.control
set num_threads=1
save v(pulse) v(x1.int) v(x1.pulse_int) v(vdd)
tran 10n 480u 0 20n
* T_P, PULSE_INT's width at 0.5 uA, explains the gain: f = I_IN / (I_SINK T_P)
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran tpr_s when v(x1.pulse_int)=$&half rise=1 td=420u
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
