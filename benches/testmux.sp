gietally testmux bench: transmission-gate resistance, leakage into DET_IN, DTEST edge into 15 pF
* INT held by a source; 1 uA drawn from DET_IN through the gate reads R_on. For leakage, DET_IN
* sits at mid-rail on a source and ATEST at either rail while TEST=0.
VDD VDD 0 {vdd}
VTEST TEST 0 0
VINT INT 0 0.3
VAT ATEST 0 0
VDO DET_OUT 0 0 pulse(0 1 100n 1n 1n 400n 1u)
ILD DET_IN 0 1u
X1 VDD 0 TEST INT DET_IN ATEST DET_OUT DTEST TESTB gietally_testmux
* tester load on DTEST
CT DTEST 0 15p
.control
set num_threads=1
op
let t = v(vdd)
set vdd_v = $&t
* R_on of the integrator path at 0.3 V, mid-rail and VDD - 0.3 V; the largest is printed
let t = 0.3
set l1 = $&t
let t = $vdd_v/2
set l2 = $&t
let t = $vdd_v - 0.3
set l3 = $&t
set ronmax = 0
foreach lvl $l1 $l2 $l3
  alter vint dc = $lvl
  op
  let r = (v(int) - v(det_in))/1e-6/1e3
  if r > $ronmax
    set ronmax = $&r
  end
end
* leakage into DET_IN, TEST=0, through the off tester gate: ATEST at 0 and at VDD, DET_IN at mid-rail
alter ild dc = 0
alter vint dc = $l2
op
let t = abs(i(vint))*1e12
set leak0 = $&t
alter vat dc = $vdd_v
op
let t = abs(i(vint))*1e12
if t > $leak0
  set leak0 = $&t
end
* DTEST edges into 15 pF: TEST=1, DET_OUT steps with 1 ns edges
alter vtest dc = $vdd_v
alter @vdo[pulse] = [ 0 $vdd_v 100n 1n 1n 400n 1u ]
save v(det_out) v(dtest)
tran 0.5n 700n
meas tran tr_s trig v(det_out) val=$l2 rise=1 targ v(dtest) val=$l2 rise=1
meas tran tf_s trig v(det_out) val=$l2 fall=1 targ v(dtest) val=$l2 fall=1
let t = max(tr_s, tf_s)*1e9
set tdt = $&t
echo "r_on_kohm = $ronmax"
echo "leak_det_in_pa = $leak0"
echo "t_dtest_ns = $tdt"
.endc
.end
