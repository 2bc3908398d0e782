gietally supply: mean VDD current at 1 uA
* Supply ramp 1 us; 1 uA steps on at 8 us, after the loop's first packet, as in the full_scale
* bench (on from t = 0, the loop first paid back the charge that the input left on IIN while the
* supply ramped, until 25-32 us); PULSE loaded as the counter loads it. The rail's current includes
* I_REF, which the bench draws from VDD. benches/measure.py averages it over the whole PULSE
* periods in 11-23 us.
.param trise=1u
.include $ROOT/benches/harness.sp
ISRC VCM IIN dc 1u pwl(0 0 8u 0 8.1u 1u)
VTEST TEST_SRC 0 0
VATEST ATEST_SRC 0 0
.control
set num_threads=1
save v(pulse) i(vddsrc)
tran 10n 23u 0 20n
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(pulse) i(vddsrc)
.endc
.end
