gietally ota_loop: integrator loop phase margin with its real load, at rest and in a packet
* The integrator with C_F inside, the input source (100 MOhm || 10 pF), the clamp, the
* reference sink on IIN and the test mux with the detector on INT. C_F is inside the cell,
* so the loop is not broken: VCM carries the AC excitation into the OTA's + input while the
* source returns to a quiet copy of VCM; H = v(IIN)/v(VCM) = T/(1+T), so T = H/(1-H)
* (benches/measure.py). DC: a 1 MH inductor in series with VBIAS from IIN to INT holds INT
* and carries C_F's DC current; it is open above a few kHz.
* Case rest: sink on its dump, 20 nA in, INT at VDD/2 + 0.15 V.
* Case pulse: sink on IIN (PULSE_INT = 1), 20 nA in, INT near V_L (VDD/2 - 0.05 V): the OTA
* sources 1.98 uA into C_F, its second-stage driver carries that much less.
VDD VDD 0 {vdd}
IREFSRC VDD IREF 2u
RIREF VDD IREF 1G
CIREF IREF 0 1p
VCMSRC VCM_SRC 0 dc 0.6 ac 1
RVCM VCM_SRC VCM 1k
CVCM VCM 0 100p
VCMQ VCMQ 0 0.6
RSRC IIN VCMQ 100Meg
CSRC IIN VCMQ 10p
ISRC VCMQ IIN 20n
VBIAS NB IIN {vdd/2 + 0.15 - 0.6}
LDC NB INT 1e6
* wire loads of the top level on these nets (as in gietally_top)
CW_IIN IIN 0 50f
CW_INT INT 0 20f
VPI PULSE_INT 0 0
VTEST TEST 0 0
VATEST ATEST 0 0
XINT VDD 0 VCM IIN INT IB gietally_integrator
XREF VDD 0 IREF IIN VCM PULSE_INT TESTB IOS ICMP IB gietally_refsink
XMUX VDD 0 TEST INT DET_IN ATEST DET_OUT DTEST TESTB gietally_testmux
XDET VDD 0 DET_IN DET_OUT gietally_detector
* the one-shot's bias legs stand as PMOS diodes, as in the one-shot
XPOS IOS IOS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPCMP ICMP ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
CDTEST DTEST 0 15p
.control
set num_threads=1
op
let t = v(vdd)
set vddv = $&t
let t = v(int)
set int_rest_v = $&t
let t = i(vbias)*1e6
set icf_rest_ua = $&t
ac dec 40 10k 1g
let t = $vddv/2 - 0.05 - 0.6
set vb = $&t
alter vbias dc = $vb
alter vpi dc = $vddv
op
let t = v(int)
set int_pulse_v = $&t
let t = i(vbias)*1e6
set icf_pulse_ua = $&t
ac dec 40 10k 1g
set wr_singlescale
set wr_vecnames
wrdata ota_loop.txt ac1.v(iin) ac1.v(vcm) ac2.v(iin) ac2.v(vcm)
echo "int_rest_v = $int_rest_v"
echo "int_pulse_v = $int_pulse_v"
echo "i_cf_rest_ua = $icf_rest_ua"
echo "i_cf_pulse_ua = $icf_pulse_ua"
.endc
.end
