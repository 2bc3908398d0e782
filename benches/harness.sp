* gietally bench harness: the sources and loads that every whole-circuit bench shares.
* A deck sets .param trise (supply ramp), then includes this file and adds its own input
* current ISRC (from VCM into IIN), VTEST (node TEST_SRC) and VATEST (node ATEST_SRC).
* Every source has a real impedance and real edges; every output has its real load.

* supply: {vdd} in DC analyses; in a transient it ramps from 0 V in {trise}. The 0.5 ohm
* stands for the rail resistance
VDDSRC VDD_SRC 0 dc {vdd} pwl(0 0 {trise} {vdd})
RVDD VDD_SRC VDD 0.5
* I_REF: 2 uA from a bias generator on the same rail, rising with it; 1 GOhm and 1 pF
* are its output resistance and wire
IREFSRC VDD IREF dc 2u pwl(0 0 {trise} 2u)
RIREF VDD IREF 1G
CIREF IREF 0 1p
* VCM: a 0.60 V reference buffer with 1 kOhm of output resistance and 100 pF decoupling
VCMSRC VCM_SRC 0 0.6
RVCM VCM_SRC VCM 1k
CVCM VCM 0 100p
* input source impedance: 100 MOhm in parallel with 10 pF, returned to VCM (ISRC in the deck)
RSRC IIN VCM 100Meg
CSRC IIN VCM 10p
* TEST and ATEST come from the tester through 1 kOhm
RTEST TEST_SRC TEST 1k
RATEST ATEST_SRC ATEST 1k
* TRIM6..TRIM0: the tester holds code {trim} through 1 kOhm, each pin rising with the supply. With
* trim_driven = 0 the deck drives the pins itself or leaves them open (the one-shot's pulls: code 64):
* the harness's resistors become 1e15 Ohm, under 2 fA against the pulls' 26 nA. Not an .if block: with
* the kit's models in the deck, ngspice's .if evaluates every model card's parameters, and the unused
* parasitic capacitor cards' undefined ones (cp1f, rrdl, ...) end the run with a fatal error
.param trim=64 trim_driven=1
.param r_trim_harness={trim_driven == 1 ? 1k : 1e15}
VTRIM6 TRIM6_SRC 0 pwl(0 0 {trise} {vdd * (floor(trim / 64) - 2 * floor(trim / 128))})
VTRIM5 TRIM5_SRC 0 pwl(0 0 {trise} {vdd * (floor(trim / 32) - 2 * floor(trim / 64))})
VTRIM4 TRIM4_SRC 0 pwl(0 0 {trise} {vdd * (floor(trim / 16) - 2 * floor(trim / 32))})
VTRIM3 TRIM3_SRC 0 pwl(0 0 {trise} {vdd * (floor(trim / 8) - 2 * floor(trim / 16))})
VTRIM2 TRIM2_SRC 0 pwl(0 0 {trise} {vdd * (floor(trim / 4) - 2 * floor(trim / 8))})
VTRIM1 TRIM1_SRC 0 pwl(0 0 {trise} {vdd * (floor(trim / 2) - 2 * floor(trim / 4))})
VTRIM0 TRIM0_SRC 0 pwl(0 0 {trise} {vdd * (floor(trim) - 2 * floor(trim / 2))})
RTRIM6 TRIM6_SRC TRIM6 {r_trim_harness}
RTRIM5 TRIM5_SRC TRIM5 {r_trim_harness}
RTRIM4 TRIM4_SRC TRIM4 {r_trim_harness}
RTRIM3 TRIM3_SRC TRIM3 {r_trim_harness}
RTRIM2 TRIM2_SRC TRIM2 {r_trim_harness}
RTRIM1 TRIM1_SRC TRIM1 {r_trim_harness}
RTRIM0 TRIM0_SRC TRIM0 {r_trim_harness}
* the core: gietally_top wires the five leaves, which signoff supplies
.include $ROOT/cells/gietally_top.spice
X1 VDD 0 VCM IIN IREF TEST ATEST DTEST PULSE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 gietally_top
* PULSE load as the counter presents it: the synchroniser's first flop input (about an
* inverter of sky130_fd_sc_hd size) and 10 fF of wire
XLDN PULSE_Y PULSE 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLDP PULSE_Y PULSE VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
CLDY PULSE_Y 0 2f
CWPULSE PULSE 0 10f
* DTEST: the tester's pin load
CDTEST DTEST 0 15p
