gietally testmux bench: gate resistance, leakage into DET_IN, DTEST edge, thresholds as a tester reads them
* 1. R_on: INT held by a source, 1 uA drawn from DET_IN through the INT gate (TEST=0), at 0.3 V,
*    mid-rail and VDD - 0.3 V; the largest is printed.
* 2. Leakage into DET_IN through the off tester gate: TEST=0, DET_IN at mid-rail, ATEST at each rail.
* 3. DTEST edges into 15 pF: TEST=1, DET_OUT driven with 1 ns edges by a source.
* 4. test_offset_mv, as a tester reads it: TEST=1, ATEST from a tester source through 1 kOhm
*    ramping 10 mV/us up then down over the thresholds' window (VDD/2 - 150 mV to VDD/2 + 200 mV),
*    on a second instance with its own supply; DET_IN loaded by the detector (gietally_detector,
*    the drawn one where the configuration lists it), DET_OUT loaded as in the core by the
*    one-shot's TRIG input, DTEST by 15 pF. Each threshold is ATEST at DTEST's 50% edge
*    against DET_IN at DET_OUT's 50% edge; the larger of rising and falling is the figure.
VDD VDD 0 {vdd}
VTEST TEST 0 0
VINT INT 0 0.3
VAT ATEST 0 0
VDO DET_OUT 0 0 pulse(0 1 100n 1n 1n 400n 1u)
ILD DET_IN 0 1u
X1 VDD 0 TEST INT DET_IN ATEST DET_OUT DTEST TESTB gietally_testmux
CT DTEST 0 15p
* step 4 on a second instance with its own supply: TEST=1, INT parked at VSS, ATEST from the
* tester through 1 kOhm, DET_IN into the detector, DET_OUT into the detector's real loads
VDD2 VDD2 0 {vdd}
VAT2 ATS2 0 pwl(0 {vdd/2-0.15} 2u {vdd/2-0.15} 37u {vdd/2+0.2} 39u {vdd/2+0.2} 74u {vdd/2-0.15})
RAT2 ATS2 ATEST2 1k
X2 VDD2 0 VDD2 0 DET_IN2 ATEST2 DET_OUT2 DTEST2 TESTB2 gietally_testmux
.include $ROOT/cells/gietally_detector.spice
XDET VDD2 0 DET_IN2 DET_OUT2 gietally_detector
* one-shot TRIG input on DET_OUT (a minimum inverter), the tester load on DTEST
XLN TRG DET_OUT2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP TRG DET_OUT2 VDD2 VDD2 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CT2 DTEST2 0 15p
.control
set num_threads=1
op
let t = v(vdd)
set vdd_v = $&t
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
* leakage into DET_IN, TEST=0, ATEST at 0 and at VDD, DET_IN at mid-rail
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
* step 4: thresholds as a tester reads them (second instance)
save v(atest2) v(det_in2) v(det_out2) v(dtest2)
tran 5n 74u 0 10n
meas tran vh_in_v find v(det_in2) when v(det_out2)=$l2 rise=1
meas tran vl_in_v find v(det_in2) when v(det_out2)=$l2 fall=1
meas tran vh_at_v find v(atest2) when v(dtest2)=$l2 rise=1
meas tran vl_at_v find v(atest2) when v(dtest2)=$l2 fall=1
let t = 1000*vh_in_v
set vh_mv = $&t
let t = 1000*vl_in_v
set vl_mv = $&t
let t = 1000*max(abs(vh_at_v - vh_in_v), abs(vl_at_v - vl_in_v))
set toff = $&t
echo "r_on_kohm = $ronmax"
echo "leak_det_in_pa = $leak0"
echo "t_dtest_ns = $tdt"
echo "vh_mv = $vh_mv"
echo "vl_mv = $vl_mv"
echo "test_offset_mv = $toff"
.endc
.end
