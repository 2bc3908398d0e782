gietally overrange: input ramp from 0 to 3 uA, twice full scale and more
* The loop cannot balance above about 1.5 uA: the one-shot re-fires after each t_OFF while
* the detector still asks, so the rate saturates near 1/(T_P + t_OFF) and must never fall;
* the IIN clamp holds the sense node. The ramp runs from 10 us to 100 us, 3 uA held to 110 us.
* benches/measure.py gives the largest fall of the rate between nine 10-us windows (whole
* periods in each) over 20-110 us, and the rate at 3 uA; the deck prints how far
* IIN left VCM.
.param trise=1u
.include $ROOT/benches/harness.sp
ISRC VCM IIN pwl(0 0 10u 0 100u 3u)
VTEST TEST_SRC 0 0
VATEST ATEST_SRC 0 0
.control
set num_threads=1
save v(pulse) v(iin) v(vcm)
tran 10n 110u 0 20n
let dev = abs(v(iin) - v(vcm))
let iin_excursion_mv = vecmax(dev) * 1000
echo "iin_excursion_mv = $&iin_excursion_mv"
set wr_singlescale
set wr_vecnames
wrdata overrange.txt v(pulse)
.endc
.end
