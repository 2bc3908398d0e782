gietally full_scale: frequency at 1 uA
* Supply ramp 1 us, 1 uA on from t = 0. PULSE carries the counter's load plus {cpulse}
* (default 1 aF; the R6 run sets 15 pF to show that the packet does not see the pin).
* benches/measure.py reads f over the whole periods in 40-70 us (the first 25-32 us pay back the charge
* that the input left on IIN while the supply ramped); T_P is PULSE_INT's width.
.param trise=1u cpulse=1e-18
.include $ROOT/benches/harness.sp
ISRC VCM IIN 1u
VTEST TEST_SRC 0 0
VATEST ATEST_SRC 0 0
CPULSE PULSE 0 {cpulse}
.control
set num_threads=1
save v(pulse) v(x1.pulse_int) v(vdd)
tran 10n 70u 0 20n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran tp_s trig v(x1.pulse_int) val=$&half rise=5 targ v(x1.pulse_int) val=$&half fall=5
let t_p_ns = tp_s * 1e9
echo "t_p_ns = $&t_p_ns"
set wr_singlescale
set wr_vecnames
wrdata full_scale.txt v(pulse)
.endc
.end
