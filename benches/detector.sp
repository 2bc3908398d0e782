gietally detector bench: static thresholds, hysteresis, crowbar, supply, delays
* IN is driven from INT through the test mux transmission gate (R_on up to 20 kOhm).
* OUT drives the one-shot TRIG input and the DTEST buffer: two minimum inverters and 5 fF of wire.

* the detector's own supply (its current is the figure); the load has its own
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
* IN source: a DC part for the sweeps and a PWL part for the transients (altered below)
VIN ins vx 0
VTR vx 0 pwl(0 0 1 0)
RMUX ins in 20k

XDUT vdd 0 in out gietally_detector

* load: one-shot TRIG and DTEST buffer inputs, minimum inverters
XLN1 l1 out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP1 l1 out vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN2 l2 out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP2 l2 out vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wire from the detector to the one-shot and the test mux
CWOUT out 0 5f

* OUT must switch once per threshold crossing: each transient counts OUT's crossings of VDD/2
* (one each in the three timed ramps, two in the threshold check), and extra_edges is the number
* beyond those five. Charge that the feedback device's channel gives or takes from node A when
* B moves can make OUT chatter near a threshold at a slow ramp; the first crossing, which the
* delays read, does not show it.

* branch of the bistable region: the sign-off ngspice runs in HSPICE compatibility, where each DC
* point is solved afresh and forgets the last; a nodeset on the feedback node B picks the branch.
* B low (MP3 on) is IN coming from below; B at VDD is IN coming from above.
.param b_init=0
.nodeset v(xdut.b)={b_init}

.control
set num_threads=1
save v(vdd) v(in) v(out) i(vdd)
* values that later analyses use are kept as control variables (set): vectors (let) live in one plot only
op
let vd = v(vdd)
set vd = $&vd
let x = vd/2
set vhalf = $&x
* idd_low_ua and idd_high_ua are read at the ends of INT's range, 0.3 V and VDD - 0.3 V
let x = vd - 0.3
set vhi = $&x
set vlo = 0.3
* the sweeps run 50 mV past the reading points, so that a reading never falls on an end
let x = vd - 0.25
set shi = $&x
set slo = 0.25

* ---- static thresholds: DC sweep of IN up (branch from below), then down (branch from above) ----
dc vin $slo $shi 0.25m
meas dc vh_v find v(in) when v(out)=$vhalf rise=1
meas dc idd_lo_a find i(vdd) at=$vlo
set vh = $&vh_v
let x = -1e6*idd_lo_a
set idd_low_ua = $&x
alterparam b_init=$vd
reset
dc vin $shi $slo -0.25m
meas dc vl_v find v(in) when v(out)=$vhalf fall=1
meas dc idd_hi_a find i(vdd) at=$vhi
set vl = $&vl_v
let x = -1e6*idd_hi_a
set idd_high_ua = $&x
* crowbar: IN midway between the thresholds, coming from above (the down sweep)
let x = ($vh + $vl)/2
meas dc idd_mid_a find i(vdd) at=$&x
let x = -1e6*idd_mid_a
set crowbar_ua = $&x
let x = 1000*$vh
set vh_mv = $&x
let x = 1000*$vl
set vl_mv = $&x
let x = 1000*($vh - $vl)
set hyst_mv = $&x

* PWL corner points of the transients, from the static thresholds
let a0 = $vl + 0.15
let a1 = $vl - 0.10
let b0 = $vh + 0.10
let b1 = $vl + 0.02
let b2 = $vl - 0.02
let c0 = $vl - 0.10
let c1 = $vh + 0.15
let d1 = $vh - 0.01
let d2 = $vh + 0.01
let d3 = $vl + 0.01
let d4 = $vl - 0.01
set a0 = $&a0
set a1 = $&a1
set b0 = $&b0
set b1 = $&b1
set b2 = $&b2
set c0 = $&c0
set c1 = $&c1
set d1 = $&d1
set d2 = $&d2
set d3 = $&d3
set d4 = $&d4
alter vin dc = 0

* ---- IN falling at the full-scale slope, 0.2 V/us, from above V_H: 0.25 V in 1.25 us ----
alter @vtr[pwl] = [ 0 $a0 0.5e-6 $a0 1.75e-6 $a1 3e-6 $a1 ]
tran 0.2n 2.5u 0 1n
meas tran tin_s find time when v(in)=$vl fall=1
meas tran tout_s find time when v(out)=$vhalf fall=1
let x = 1e9*(tout_s - tin_s)
set t_ns = $&x
let ov = v(out) gt $vhalf
let nn = length(ov)
let x = mean(abs(ov[1,nn-1] - ov[0,nn-2]))*(nn-1)
set e1 = $&x

* ---- IN falling at the 20 nA slope, 4 mV/us: fast to V_L + 20 mV, then 40 mV in 10 us ----
alter @vtr[pwl] = [ 0 $b0 0.3e-6 $b0 0.8e-6 $b1 10.8e-6 $b2 12e-6 $b2 ]
tran 1n 11u 0 5n
meas tran tin20_s find time when v(in)=$vl fall=1
meas tran tout20_s find time when v(out)=$vhalf fall=1
let x = 1e9*(tout20_s - tin20_s)
set t_20n_ns = $&x
let ov = v(out) gt $vhalf
let nn = length(ov)
let x = mean(abs(ov[1,nn-1] - ov[0,nn-2]))*(nn-1)
set e2 = $&x

* ---- IN rising at 0.4 V/us, from 0.1 V below V_L to 0.15 V above V_H ----
let x = 0.3e-6 + ($c1 - $c0)/0.4e6
set tc1 = $&x
alter @vtr[pwl] = [ 0 $c0 0.3e-6 $c0 $tc1 $c1 3e-6 $c1 ]
tran 0.2n 1.5u 0 1n
meas tran tinr_s find time when v(in)=$vh rise=1
meas tran toutr_s find time when v(out)=$vhalf rise=1
let x = 1e9*(toutr_s - tinr_s)
set t_rise_ns = $&x
let ov = v(out) gt $vhalf
let nn = length(ov)
let x = mean(abs(ov[1,nn-1] - ov[0,nn-2]))*(nn-1)
set e3 = $&x

* ---- check of the DC thresholds: IN brought fast to 10 mV short of each threshold, then
* 20 mV at 1 mV/us through it (up through V_H, then down through V_L) ----
alter @vtr[pwl] = [ 0 $c0 0.3e-6 $c0 1e-6 $d1 21e-6 $d2 22e-6 $d3 42e-6 $d4 43e-6 $d4 ]
tran 5n 43e-6 0 20n
meas tran vh_tr_v find v(in) when v(out)=$vhalf rise=1
meas tran vl_tr_v find v(in) when v(out)=$vhalf fall=1
let ov = v(out) gt $vhalf
let nn = length(ov)
let x = mean(abs(ov[1,nn-1] - ov[0,nn-2]))*(nn-1)
set e4 = $&x
let x = $e1 + $e2 + $e3 + $e4 - 5
set extra_edges = $&x
let x = 1000*vh_tr_v
set vh_tran_mv = $&x
let x = 1000*vl_tr_v
set vl_tran_mv = $&x
let x = 1000*(vh_tr_v - $vh)
set dvh_tran_mv = $&x
let x = 1000*(vl_tr_v - $vl)
set dvl_tran_mv = $&x

echo "vh_mv = $vh_mv"
echo "vl_mv = $vl_mv"
echo "hyst_mv = $hyst_mv"
echo "crowbar_ua = $crowbar_ua"
echo "idd_low_ua = $idd_low_ua"
echo "idd_high_ua = $idd_high_ua"
echo "t_ns = $t_ns"
echo "t_20n_ns = $t_20n_ns"
echo "t_rise_ns = $t_rise_ns"
echo "vh_tran_mv = $vh_tran_mv"
echo "vl_tran_mv = $vl_tran_mv"
echo "dvh_tran_mv = $dvh_tran_mv"
echo "dvl_tran_mv = $dvl_tran_mv"
echo "extra_edges = $extra_edges"
.endc
.end
