gietally startup: settling from power-up and from test mode, at 0.5 uA
* The supply ramps over 10 us with 0.5 uA on from t = 0. TEST = 1 from 80 us to 290 us
* with ATEST at 0 V (the detector asks all the time), then from 360 us to 570 us with
* ATEST at VDD (it never asks); each time the input keeps flowing and the clamp holds IIN.
* benches/measure.py gives, for power-up and each TEST release, the time until every
* period is within 1% of the final one; t_settle_us is the largest.
.param trise=10u
.include $ROOT/benches/harness.sp
ISRC VCM IIN 0.5u
VTEST TEST_SRC 0 pwl(0 0 80u 0 80.01u {vdd} 290u {vdd} 290.01u 0 360u 0 360.01u {vdd} 570u {vdd} 570.01u 0)
VATEST ATEST_SRC 0 pwl(0 0 300u 0 300.01u {vdd})
.control
set num_threads=1
save v(pulse) v(iin) v(x1.int)
tran 10n 640u 0 20n
let dev = abs(v(iin) - 0.6)
let iin_excursion_mv = vecmax(dev) * 1000
echo "iin_excursion_mv = $&iin_excursion_mv"
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(pulse)
.endc
.end
