* gietally_integrator: inverting charge integrator, C_F = 5 pF from INT to IIN around a two-stage Miller OTA
* ports: VDD VSS, VCM (0.60 V, + input), IIN (sense node, - input), INT (output), IB (1.0 uA pulled out)
* budget: I_VDD <= 9 uA incl. IB, A0 >= 70 dB, loop PM >= 60 deg (rest and 2 uA packet), slew >= 1 V/us,
* INT 0.3 V to VDD-0.3 V, offset <= 10 mV (systematic + 3 sigma), IIN clamp leakage <= 30 pA at 70 C
.subckt gietally_integrator VDD VSS VCM IIN INT IB

* bias: 1 uA diode, lvt so V(IB) stays near 0.9 V at slow for the cascoded sink; 8/4 unit keeps V_DSAT low for INT up to VDD-0.3 V
XMPB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail: two units = 2 uA; sets slew (2 uA / C_C) and pair gm
XMPT1 tail IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPT2 tail IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, lvt, well on tail: no body effect, so V(tail) = 0.6 V + |V_GS| leaves tail headroom at slow, 1.62 V
* 48/3 (144 um^2 each): lvt matches poorly, this area holds the OTA's 1 sigma offset to 1.5 mV; XMIN1 (- input) feeds the diode
XMIN1 nd IIN tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMIN2 n1 VCM tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
* mirror load: 3/9 long NMOS, strong inversion, low gm against the pair so its mismatch adds little offset
XMN3 nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN4 n1 nd VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=9 ad=0.87 as=0.87 pd=6.58 ps=6.58

* second stage driver: W/L = 10 in weak inversion for gm at 3 uA (packet state); L = 1 keeps its C_GS small
XMN5 INT n1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* second stage load: five units = 5 uA, sources the 2 uA packet current into C_F with 3 uA left in XMN5
XMPL1 INT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPL2 INT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPL3 INT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPL4 INT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPL5 INT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Miller compensation: C_C = 0.8 pF (MIM 19.85 x 19.85) sets loop UGF = beta gm1 / C_C near 1 MHz, slew 2 uA / C_C
XCC nz INT sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
* nulling resistor, about 28 kOhm high-po: puts the Miller zero in the left half plane near the UGF, past 1/gm2
XRZ n1 nz VSS sky130_fd_pr__res_high_po w=0.35 l=28

* feedback capacitor C_F = 5 pF: MIM 50 x 49.7 (plus 0.15 um edge), bottom plate (c1) on the driven node INT
XCF IIN INT sky130_fd_pr__cap_mim_m3_1 w=50 l=49.7

* IIN clamp: back-to-back diode lvt NMOS, 8/2: under 4 pA at 10 mV and 70 C (budget 30 pA), 4 nA to 0.45 uA
* once IIN leaves VCM by 0.4 V (soft: more would cost leakage); lvt because the body sits at VSS, 0.6 V under the source
XMCL1 IIN IIN VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCL2 VCM VCM IIN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wire load estimate, removed once drawn: first-stage output and the INT route to C_F, C_C and the detector
CW_N1 n1 VSS 5f
CW_INT INT VSS 10f

.ends gietally_integrator
