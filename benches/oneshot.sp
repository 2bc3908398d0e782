* oneshot bench: gietally_oneshot T_P, t_OFF, TRIG delay, reset, supply; 15 pF on a twin's PULSE
* supplies: X1 (10 fF on PULSE) and X2 (15 pF on PULSE) have separate VDD sources
VDD1 vdd1 0 {vdd}
VDD2 vdd2 0 {vdd}
* VCM: 0.60 V through 1 kOhm, one per instance
VCMS vcms 0 0.6
RCM1 vcms vcm1 1k
RCM2 vcms vcm2 1k
* bias sinks: 0.5 uA pulled out of IOS and ICMP (stands in for the reference sink)
IOS1 ios1 0 0.5u
ICMP1 icmp1 0 0.5u
IOS2 ios2 0 0.5u
ICMP2 icmp2 0 0.5u
* TRIG: 5 ns edges; low 100 ns once every 2 us (1, 3, 5, 7 us), then held low 9-13.5 us
VTRIG trig 0 PWL(0 {vdd} 1u {vdd} 1.005u 0 1.1u 0 1.105u {vdd}
+ 3u {vdd} 3.005u 0 3.1u 0 3.105u {vdd} 5u {vdd} 5.005u 0 5.1u 0 5.105u {vdd}
+ 7u {vdd} 7.005u 0 7.1u 0 7.105u {vdd} 9u {vdd} 9.005u 0 13.5u 0 13.505u {vdd})
* TRIM code {trim} for both instances, static pins through 1 kOhm
.param trim=64
VTRIM6 trim6s 0 {vdd * (floor(trim / 64) - 2 * floor(trim / 128))}
VTRIM5 trim5s 0 {vdd * (floor(trim / 32) - 2 * floor(trim / 64))}
VTRIM4 trim4s 0 {vdd * (floor(trim / 16) - 2 * floor(trim / 32))}
VTRIM3 trim3s 0 {vdd * (floor(trim / 8) - 2 * floor(trim / 16))}
VTRIM2 trim2s 0 {vdd * (floor(trim / 4) - 2 * floor(trim / 8))}
VTRIM1 trim1s 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
VTRIM0 trim0s 0 {vdd * (floor(trim) - 2 * floor(trim / 2))}
RTRIM6 trim6s trim6 1k
RTRIM5 trim5s trim5 1k
RTRIM4 trim4s trim4 1k
RTRIM3 trim3s trim3 1k
RTRIM2 trim2s trim2 1k
RTRIM1 trim1s trim1 1k
RTRIM0 trim0s trim0 1k
X1 vdd1 0 trig vcm1 ios1 icmp1 pint1 pulse1 trim6 trim5 trim4 trim3 trim2 trim1 trim0 gietally_oneshot
X2 vdd2 0 trig vcm2 ios2 icmp2 pint2 pulse2 trim6 trim5 trim4 trim3 trim2 trim1 trim0 gietally_oneshot
* trim_steps = 1: after the main run, T_P at code 0 and at each bit alone (the trim_step rows);
* 2: also at codes 31, 63, 95 and 96, the carries timed directly (make carries)
.param trim_steps=0
VSTEPS steps_flag 0 {trim_steps}
* PULSE_INT loads: 5 fF plus a minimum inverter input
CPI1 pint1 0 5f
XLN1 li1 pint1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP1 li1 pint1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CPI2 pint2 0 5f
XLN2 li2 pint2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP2 li2 pint2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* PULSE loads: X1 a minimum inverter input plus 10 fF; X2 15 pF (tester)
CPO1 pulse1 0 10f
XLN3 lo1 pulse1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP3 lo1 pulse1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CPO2 pulse2 0 15p

.control
set num_threads=1
save v(trig) v(pint1) v(pulse1) v(pint2) v(x1.ramp) v(vcm1) vdd1#branch v(steps_flag)
tran 1n 13.5u 0 2n
let vh = v(trig)[0] / 2
* TRIG falling to PULSE_INT rising, second TRIG pulse (3 us)
meas tran t_trig_s trig v(trig) val=$&vh fall=2 targ v(pint1) val=$&vh rise=2
* PULSE_INT, PULSE and the 15 pF twin's PULSE_INT width, second pulse
meas tran tr2_s when v(pint1)=$&vh rise=2
meas tran tf2_s when v(pint1)=$&vh fall=2
meas tran pr2_s when v(pulse1)=$&vh rise=2
meas tran pf2_s when v(pulse1)=$&vh fall=2
meas tran qr2_s when v(pint2)=$&vh rise=2
meas tran qf2_s when v(pint2)=$&vh fall=2
* comparator trip on the second pulse: the ramp's peak, where the trip resets C_OS
meas tran vramp_co_v max v(x1.ramp) from=3u to=4.5u
meas tran vcm_co_v find v(vcm1) at=3.5u
* held low from 9 us: fifth pulse, its fall, and the re-firing (sixth rise)
meas tran tf5_s when v(pint1)=$&vh fall=5
meas tran tr6_s when v(pint1)=$&vh rise=6
meas tran tf6_s when v(pint1)=$&vh fall=6
meas tran tr7_s when v(pint1)=$&vh rise=7
let t200 = tf5_s + 200n
let tpre = tr6_s - 3n
meas tran vramp_200_v find v(x1.ramp) at=$&t200
meas tran vramp_pre_v find v(x1.ramp) at=$&tpre
* supply: two whole 2 us periods of TRIG pulsed low (3-7 us)
meas tran iavg_a avg vdd1#branch from=3u to=7u
let t_p_ns = (tf2_s - tr2_s) * 1e9
* an off bit's floating plate: the re-fired pulse (after t_OFF) against the one after 2 us
let t_p_refire_shift_pct = ((tf6_s - tr6_s) - (tf2_s - tr2_s)) / (tf2_s - tr2_s) * 100
let t_p_pulse_ns = (pf2_s - pr2_s) * 1e9
let t_p_15p_shift_pct = ((qf2_s - qr2_s) - (tf2_s - tr2_s)) / (tf2_s - tr2_s) * 100
let t_off_ns = (tr6_s - tf5_s) * 1e9
let t_off2_ns = (tr7_s - tf6_s) * 1e9
let t_trig_ns = t_trig_s * 1e9
let ramp_reset_mv = vramp_pre_v * 1000
let ramp_200ns_mv = vramp_200_v * 1000
let idd_ua = -iavg_a * 1e6
let ramp_end_mv = (vramp_co_v - vcm_co_v) * 1000
echo "t_p_ns = $&t_p_ns"
echo "t_p_pulse_ns = $&t_p_pulse_ns"
echo "t_p_15p_shift_pct = $&t_p_15p_shift_pct"
echo "t_off_ns = $&t_off_ns"
echo "t_off2_ns = $&t_off2_ns"
echo "t_trig_ns = $&t_trig_ns"
echo "ramp_reset_mv = $&ramp_reset_mv"
echo "ramp_200ns_mv = $&ramp_200ns_mv"
echo "idd_ua = $&idd_ua"
echo "ramp_end_mv = $&ramp_end_mv"
echo "t_p_refire_shift_pct = $&t_p_refire_shift_pct"
let do_steps = v(steps_flag)[0]
set steps = $&do_steps

* ---- TRIM STEPS ----
* T_P of X1's first pulse at code 0 and with each bit alone, and with trim_steps = 2 at the major
* carries' codes 31, 63, 95 and 96 too, printed as `trim_code CODE SECONDS`; benches/trim_steps.py
* (the bench's post) sums the bits for every code step and sets the carries against them
if $steps > 0.5
  set half = $&vh
  set codes = ( 0 1 2 4 8 16 32 64 )
  if $steps > 1.5
    set codes = ( 0 1 2 4 8 16 32 64 31 63 95 96 )
  end
  foreach code $codes
    alterparam trim = $code
    reset
    tran 1n 2.6u 0 2n
    meas tran ra_s when v(pint1)=$half rise=1
    meas tran fa_s when v(pint1)=$half fall=1
    let dt = fa_s - ra_s
    echo "trim_code $code $&dt"
  end
end
.endc
.end
