gietally zero_input: net integrator current with no input, by the +-I_cal method
* After the supply ramp, 1 uA for 6 us leaves INT mid-range just after a packet. Then the
* input is -I_cal = -2 nA (INT rises) from 6 us to 160 us and +I_cal (INT falls) from 160 us
* to 280 us. benches/measure.py fits both slopes only where INT is 0.3 V from both rails and
* gives I_net = I_cal (s+ + s-) / (s+ - s-); the run fails unless s+ < 0 < s-.
.param trise=1u
.include $ROOT/benches/harness.sp
ISRC VCM IIN pwl(0 1u 6u 1u 6.1u -2n 160u -2n 160.1u 2n)
VTEST TEST_SRC 0 0
VATEST ATEST_SRC 0 0
.control
set num_threads=1
save v(x1.int) v(pulse)
tran 10n 280u 0 50n
set wr_singlescale
set wr_vecnames
wrdata zero_input.txt v(x1.int) v(pulse)
.endc
.end
