gietally zero_input: net integrator current with no input, by the +-I_cal method
* After the supply ramp, 1 uA for 6 us; the packets that follow leave INT mid-range by 12 us.
* Then the input is -I_cal = -2 nA (INT rises) to 40 us and +I_cal (INT falls) to 70 us.
* benches/measure.py fits each slope over the last 20 us of its phase, only where INT is 0.3 V
* from both rails, and gives I_net = I_cal (s+ + s-) / (s+ - s-); the run fails unless
* s+ < 0 < s-.
.param trise=1u
.include $ROOT/benches/harness.sp
ISRC VCM IIN pwl(0 1u 6u 1u 6.1u -2n 40u -2n 40.1u 2n)
VTEST TEST_SRC 0 0
VATEST ATEST_SRC 0 0
.control
set num_threads=1
save v(x1.int) v(pulse)
tran 10n 70u 0 50n
set wr_singlescale
set wr_vecnames
wrdata zero_input.txt v(x1.int) v(pulse)
.endc
.end
