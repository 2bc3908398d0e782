* gietally_testmux: production-test access to the detector.
* TEST=0: INT drives DET_IN, DTEST held low. TEST=1: ATEST drives DET_IN, DTEST carries the
* buffered DET_OUT; TESTB (= not TEST) steers the reference sink to its dump.
* Budget: R_on <= 20 kOhm, leakage into DET_IN <= 10 pA, DTEST edge within 100 ns into 15 pF,
* no static current.
.subckt gietally_testmux VDD VSS TEST INT DET_IN ATEST DET_OUT DTEST TESTB

* ---- TEST buffering: TESTB for the sink and the gates, TESTI as its complement
XMN_T1 TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP_T1 TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN_T2 TESTI TESTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP_T2 TESTI TESTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- integrator path, on while TEST=0. INT spans 0.3 V to VDD-0.3 V: the NMOS carries the
* low half, the PMOS the high half; lvt devices keep R_on under 20 kOhm at mid-rail at 1.62 V, slow
XMN_GI INT TESTB DET_IN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_GI INT TESTI DET_IN VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- tester path, on while TEST=1; L = 0.5 cuts its off-state leakage into DET_IN while
* ATEST sits at a rail in normal work
XMN_GA ATEST TESTI DET_IN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP_GA ATEST TESTB DET_IN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- DTEST = DET_OUT AND TEST: NAND of minimum input load on DET_OUT, then a tapered driver
XMN_D1 DN1 DET_OUT DX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN_D2 DX TESTI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP_D1 DN1 DET_OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP_D2 DN1 TESTI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* stage 2 (x4)
XMN_D3 DN2 DN1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMP_D3 DN2 DN1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
* stage 3 (x4)
XMN_D4 DN3 DN2 VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
XMP_D4 DN3 DN2 VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.90 as=3.90 pd=27.46 ps=27.46
* pin driver: 15 pF x 1.62 V in about 30 ns needs about 1 mA at slow, 0 C
XMN_D5 DTEST DN3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP_D5 DTEST DN3 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends gietally_testmux
