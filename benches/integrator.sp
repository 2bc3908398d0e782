gietally_integrator bench: supply, open-loop gain, loop phase margin (rest, packet, between packets), offset, headroom, slew, clamp leakage
* Loop gain: C_F sits inside the cell, so the loop is DC-biased by a 1 MH inductor in series with a DC source
* from INT to IIN (INT = IIN + vset, the inductor carries the DC C_F current) and excited at VCM (AC 1);
* the input source (100 MOhm || 10 pF) returns to a separate quiet 0.60 V node. H = v(IIN)/v(VCM), T = H/(1-H).
* Every instance has its own IB sink (1.0 uA from the pin to VSS, standing in for the reference sink).

.param vcm=0.6
* quiet 0.60 V return for the input sources and the A0 instances
VQ vq 0 {vcm}

* ---- R: rest, no DC output current, INT mid-range; also idd, offset, tail headroom ----
VDDR vddr 0 {vdd}
VCMR vcm_r 0 {vcm} ac 1
IBR ib_r 0 1u
XR vddr 0 vcm_r iin_r int_r ib_r gietally_integrator
LR int_r lr_r 1e6
VSR lr_r iin_r {vdd/2-vcm}
RSR iin_r vq 100meg
CSR iin_r vq 10p
* sink drain and wiring at IIN (the clamp and C_F are inside the cell)
CPR iin_r 0 0.4p
* test mux and detector input at INT
CLR int_r 0 30f

* ---- P: packet at 20 nA input, sink pulls 2 uA, OTA sources 1.98 uA through C_F, INT near V_L ----
VDDP vddp 0 {vdd}
VCMP vcm_p 0 {vcm} ac 1
IBP ib_p 0 1u
XP vddp 0 vcm_p iin_p int_p ib_p gietally_integrator
LP int_p lr_p 1e6
VSP lr_p iin_p {vdd/2-0.05-vcm}
RSP iin_p vq 100meg
CSP iin_p vq 10p
CPP iin_p 0 0.4p
CLP int_p 0 30f
IINP 0 iin_p 20n
ISKP iin_p 0 2u

* ---- S: between packets at 1.2 uA input, OTA sinks 1.2 uA, INT just above V_L ----
VDDS vdds 0 {vdd}
VCMS vcm_s 0 {vcm} ac 1
IBS ib_s 0 1u
XS vdds 0 vcm_s iin_s int_s ib_s gietally_integrator
LS int_s lr_s 1e6
VSS lr_s iin_s {vdd/2+0.05-vcm}
RSS iin_s vq 100meg
CSS iin_s vq 10p
CPS iin_s 0 0.4p
CLS int_s 0 30f
IINS 0 iin_s 1.2u

* ---- A: open-loop DC gain, AC on the series source, INT at mid, 0.3 V and VDD-0.3 V ----
VDDA vdda 0 {vdd}
IBA1 ib_a1 0 1u
XA1 vdda 0 vq iin_a1 int_a1 ib_a1 gietally_integrator
LA1 int_a1 la_1 1e6
VSA1 la_1 iin_a1 {vdd/2-vcm} ac 1
RSA1 iin_a1 vq 100meg
IBA2 ib_a2 0 1u
XA2 vdda 0 vq iin_a2 int_a2 ib_a2 gietally_integrator
LA2 int_a2 la_2 1e6
VSA2 la_2 iin_a2 {0.3-vcm} ac 1
RSA2 iin_a2 vq 100meg
IBA3 ib_a3 0 1u
XA3 vdda 0 vq iin_a3 int_a3 ib_a3 gietally_integrator
LA3 int_a3 la_3 1e6
VSA3 la_3 iin_a3 {vdd-0.3-vcm} ac 1
RSA3 iin_a3 vq 100meg

* ---- T: slew, the input source's return steps 0.3 V, INT moves 0.6 V through C_F ----
* DC hold: 1 Ohm (a follower) until the transient, which sets 1 GOhm: at 1 GOhm the clamp sweep,
* each point solved afresh, takes 25 s at tt against 1.5 s
VDDT vddt 0 {vdd}
IBT ib_t 0 1u
XT vddt 0 vq iin_t int_t ib_t gietally_integrator
RBT int_t rb_t 1
VST rb_t iin_t {vdd/2-0.3-vcm}
VQT vq_t 0 pulse({vcm} {vcm-0.3} 1u 2n 2n 5u 20u)
RST iin_t vq_t 100meg
CST iin_t vq_t 10p
CPT iin_t 0 0.4p
CLT int_t 0 30f

* ---- K: IIN clamp, IIN swept by a source (dc analysis): 10 mV and 400 mV either side of VCM ----
* (the OTA of this copy is open loop; its DC value sits 10 mV below VCM, INT high, a state the transient accepts)
VDDK vddk 0 {vdd}
IBK ib_k 0 1u
VK iin_k 0 {vcm-0.01}
XK vddk 0 vq iin_k int_k ib_k gietally_integrator

.control
set num_threads=1
op
let idd_ua = -i(vddr)*1e6
let offset_mv = (v(iin_r)-v(vcm_r))*1e3
let offset_pulse_mv = (v(iin_p)-v(vcm_p))*1e3
let vds_t = abs(@m.xr.xmpt1.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat_t = abs(@m.xr.xmpt1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_headroom_mv = (vds_t-vdsat_t)*1e3
let vib_v = v(ib_r)
let int_rest_v = v(int_r)
let int_pulse_v = v(int_p)

echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"
echo "offset_pulse_mv = $&offset_pulse_mv"
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "vib_v = $&vib_v"
echo "int_pulse_v = $&int_pulse_v"

save i(vk)
dc vk 0.2 1.0 0.005
meas dc ik_p_a find i(vk) at=0.61
meas dc ik_n_a find i(vk) at=0.59
meas dc ik_up_a find i(vk) at=1.0
meas dc ik_dn_a find i(vk) at=0.2
let lk_p = abs(ik_p_a)*1e12
let lk_n = abs(ik_n_a)*1e12
let clamp_leak_pa = lk_p
if lk_n > lk_p
  let clamp_leak_pa = lk_n
end
let clamp_up_400mv_ua = abs(ik_up_a)*1e6
let clamp_dn_400mv_ua = abs(ik_dn_a)*1e6
echo "clamp_leak_pa = $&clamp_leak_pa"
echo "clamp_up_400mv_ua = $&clamp_up_400mv_ua"
echo "clamp_dn_400mv_ua = $&clamp_dn_400mv_ua"

save v(iin_r) v(iin_p) v(iin_s) v(int_a1) v(iin_a1) v(int_a2) v(iin_a2) v(int_a3) v(iin_a3)
ac dec 40 0.1 1e9
let tr = v(iin_r)/(1-v(iin_r))
let tp = v(iin_p)/(1-v(iin_p))
let ts = v(iin_s)/(1-v(iin_s))
let tr_db = db(tr)
let tp_db = db(tp)
let ts_db = db(ts)
let tr_ph = 180/pi*cph(tr)
let tp_ph = 180/pi*cph(tp)
let ts_ph = 180/pi*cph(ts)
meas ac mo1_v find vm(int_a1) at=0.1
meas ac mi1_v find vm(iin_a1) at=0.1
meas ac mo2_v find vm(int_a2) at=0.1
meas ac mi2_v find vm(iin_a2) at=0.1
meas ac mo3_v find vm(int_a3) at=0.1
meas ac mi3_v find vm(iin_a3) at=0.1
let a0_db = 20*log10(mo1_v/mi1_v)
let a0_lo_db = 20*log10(mo2_v/mi2_v)
let a0_hi_db = 20*log10(mo3_v/mi3_v)
meas ac ugf_r_hz when tr_db=0 fall=1
meas ac ugf_p_hz when tp_db=0 fall=1
meas ac ugf_sink_hz when ts_db=0 fall=1
meas ac ph_r_deg find tr_ph at=ugf_r_hz
meas ac ph_p_deg find tp_ph at=ugf_p_hz
meas ac ph_sink_deg find ts_ph at=ugf_sink_hz
let pm_rest_deg = 180+ph_r_deg
let pm_pulse_deg = 180+ph_p_deg
let pm_sink_deg = 180+ph_sink_deg
* the unwrapped phase may carry a 360 deg step from the sub-Hz end: fold each margin into (-180, 180]
while pm_rest_deg > 180
  let pm_rest_deg = pm_rest_deg-360
end
while pm_rest_deg <= -180
  let pm_rest_deg = pm_rest_deg+360
end
while pm_pulse_deg > 180
  let pm_pulse_deg = pm_pulse_deg-360
end
while pm_pulse_deg <= -180
  let pm_pulse_deg = pm_pulse_deg+360
end
while pm_sink_deg > 180
  let pm_sink_deg = pm_sink_deg-360
end
while pm_sink_deg <= -180
  let pm_sink_deg = pm_sink_deg+360
end
let pm_deg = pm_rest_deg
if pm_pulse_deg < pm_deg
  let pm_deg = pm_pulse_deg
end
if pm_sink_deg < pm_deg
  let pm_deg = pm_sink_deg
end
let ugf_mhz = ugf_r_hz/1e6
let ugf_pulse_mhz = ugf_p_hz/1e6
let a0_range_db = a0_lo_db
if a0_hi_db < a0_range_db
  let a0_range_db = a0_hi_db
end

echo "a0_db = $&a0_db"
echo "a0_range_db = $&a0_range_db"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_pulse_mhz = $&ugf_pulse_mhz"
echo "pm_rest_deg = $&pm_rest_deg"
echo "pm_pulse_deg = $&pm_pulse_deg"
echo "pm_sink_deg = $&pm_sink_deg"
echo "pm_deg = $&pm_deg"

save v(int_t)
* only copy T is measured here: shrink the other bias inductors to 1 nH (DC followers), since a kH one
* is 1e13 Ohm at the 0.1 ns steps of the start and the edges, and Newton then stalls on round-off
alter lr 1e-9
alter lp 1e-9
alter ls 1e-9
alter la1 1e-9
alter la2 1e-9
alter la3 1e-9
* copy T's DC hold: R C_F = 5 ms against the 10 us run, 0.6 nA at 0.6 V against the 2 uA slew
alter rbt 1e9
tran 10n 10u 0 10n
meas tran v_a_v find v(int_t) at=0.95u
meas tran v_b_v find v(int_t) at=5.95u
let v20 = v_a_v+0.2*(v_b_v-v_a_v)
let v80 = v_a_v+0.8*(v_b_v-v_a_v)
meas tran tu20_s when v(int_t)=$&v20 rise=1
meas tran tu80_s when v(int_t)=$&v80 rise=1
meas tran td80_s when v(int_t)=$&v80 fall=1
meas tran td20_s when v(int_t)=$&v20 fall=1
let sr_up = 0.6*(v_b_v-v_a_v)/(tu80_s-tu20_s)/1e6
let sr_dn = 0.6*(v_b_v-v_a_v)/(td20_s-td80_s)/1e6
let slew_v_per_us = sr_up
if sr_dn < sr_up
  let slew_v_per_us = sr_dn
end

echo "slew_up_v_per_us = $&sr_up"
echo "slew_down_v_per_us = $&sr_dn"
echo "slew_v_per_us = $&slew_v_per_us"
.endc
.end
