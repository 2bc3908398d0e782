gietally full_scale: frequency at 1 uA
* Supply ramp 1 us; the loop's first packet (about 3 us) lifts INT above the detector's lower
* threshold with no input, then 1 uA steps on at 8 us: an input on before that first packet drove
* INT low and the loop paid the charge back at its top rate until 18 us (slow, 1.98 V). Periods
* are regular from the second packet after the step (10 us). PULSE carries the counter's load plus
* {cpulse} (default 1 aF; the R6 run sets 15 pF to show that the packet does not see the pin).
* benches/measure.py reads f over the whole periods in 11-21 us (four or five), and the spread of
* PULSE_INT's widths over the same packets (every packet whole, none ended early).
.param trise=1u cpulse=1e-18
.include $ROOT/benches/harness.sp
ISRC VCM IIN dc 1u pwl(0 0 8u 0 8.1u 1u)
VTEST TEST_SRC 0 0
VATEST ATEST_SRC 0 0
CPULSE PULSE 0 {cpulse}
.control
set num_threads=1
save v(pulse) v(x1.pulse_int)
tran 10n 21u 0 20n
set wr_singlescale
set wr_vecnames
wrdata full_scale.txt v(pulse) v(x1.pulse_int)
.endc
.end
