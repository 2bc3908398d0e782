gietally model bench: the one-shot's width and the reference sink's packet, for the real-number model
* The one-shot fires the reference sink as in the core: the sink's bias pins (I_OS, I_CMP) feed the
* one-shot, its PULSE_INT steers the sink, and VCM is the bench's source through its output
* resistance and decoupling, carrying the input's return (IRET) and the sink's dump, so that VCM
* moves as in the loop. I_REF comes from the rail with its own resistance, as in the harness (the
* packet is a ratio of the sink's copies, I_SINK / I_OS, both from one I_REF). The integrator is
* here only for its bias diode on IB (its inputs on VCM, its output free).
* The sense node is held as the integrator holds it in the loop (model/decks/integrator.sp measures
* its terms): IIN follows VCM, off by the virtual ground's error E0 - A y, where E0 = V_OS +
* R_VG (I_IN + I_0) is the error between packets, A = R_VG I_SINK its step during one, and y follows
* PULSE_INT with the loop's settling time TAU_VG. The current of VIIN is the packet.
* model/bench.py writes the stimulus (@...@ below) and reads the table that this deck writes:
* - pulses at off-times from 6 us down to 0.5 us, each at the input current whose rate (2 pC a
*   packet) gives that off-time (IRET, E0): T_P and the packet against the off-time before it;
* - at 3 us off (0.5 uA): a reference pulse; one with VCM's source 2 mV lower (T_P's and the packet's
*   sensitivity to the trip voltage, VCM during the pulse); one with E0 6 mV higher (the sink's
*   node S sees a larger virtual-ground error, before and during the packet);
* - TRIG held low: the one-shot fires again after its off-time t_OFF.
* TRIG has 2 ns edges, as DET_OUT; PULSE is loaded as the harness loads it. The time step is the
* linearity deck's, so that the width carries the same time-step error as in the loop.
VDD VDD 0 {vdd}
* VCM: the bench's source (moved by the stimulus) through its output resistance and decoupling
VCMSRC VCM_SRC 0 pwl(@VCM_PWL@)
RVCM VCM_SRC VCM {r_vcm}
CVCM VCM 0 {c_vcm}
* the input current's return through VCM
IRET VCM 0 pwl(@IRET_PWL@)
* I_REF from the rail, with its output resistance and wire
IREFSRC VDD IREF {i_ref}
RIREF VDD IREF {r_iref}
CIREF IREF 0 {c_iref}
* the sense node as the loop holds it: V(IIN) = V(VCM) + E0 - A y
VE0 E0 0 pwl(@E0_PWL@)
BPX PX 0 V = V(PULSE_INT) / {vdd}
RVG PX PY 1k
CVG PY 0 @C_TAU@
BIIN IINB 0 V = V(VCM) + V(E0) - @A_VG@ * V(PY)
VIIN IIN IINB 0
* the detector's request
VTRIG TRIG 0 pwl(@TRIG_PWL@)
VTB TESTB 0 {vdd}
XREF VDD 0 IREF IIN VCM PULSE_INT TESTB IOS ICMP IB gietally_refsink
* TRIM6..TRIM0 tied at code 64, the harness's default: the model's T_P and packet are those of code 64
XOS VDD 0 TRIG VCM IOS ICMP PULSE_INT PULSE VDD 0 0 0 0 0 0 gietally_oneshot
XINT VDD 0 VCM VCM INT_FREE IB gietally_integrator
* PULSE load as the counter presents it (the harness's): a minimum inverter and 10 fF of wire
XLDN PULSE_Y PULSE 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLDP PULSE_Y PULSE VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
CLDY PULSE_Y 0 2f
CWPULSE PULSE 0 10f
.control
set num_threads=1
save v(pulse_int) v(trig) v(vcm) v(iin) i(viin)
tran @TSTEP@ @TSTOP@ 0 @TMAX@
set wr_singlescale
set wr_vecnames
wrdata packet.txt v(pulse_int) v(trig) v(vcm) v(iin) i(viin)
.endc
.end
