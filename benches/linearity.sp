gietally linearity: settled frequency at 20 nA, 0.25, 0.5, 1.0 and 1.2 uA
* One run: supply ramp 1 us, then the input steps up through the five currents with 1 us
* edges. benches/measure.py takes each frequency over whole periods in its window (see the
* bench's post line) and the INL against the endpoint line in % of f(1 uA).
* 20 nA over 20-270 us: after the start-up burst, one settled period at least (as benches/steps.sp)
.param trise=1u
.include $ROOT/benches/harness.sp
ISRC VCM IIN pwl(0 20n 270u 20n 271u 0.25u 320u 0.25u 321u 0.5u 350u 0.5u 351u 1u 370u 1u 371u 1.2u)
VTEST TEST_SRC 0 0
VATEST ATEST_SRC 0 0
.control
set num_threads=1
save v(pulse)
tran 10n 390u 0 20n
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(pulse)
.endc
.end
