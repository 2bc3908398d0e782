* gietally_top: the analog core of the charge-balancing current-to-frequency converter.
* It only wires the five leaves; every device is in a leaf. f = I_IN / Q, with the packet
* Q = (I_SINK / I_OS) * C_OS * VCM = 2 pC: 1 uA into IIN gives 500 kHz on PULSE.
* Ports: VDD VSS, VCM (0.60 V), IIN (sense node, current in), IREF (2 uA in), TEST, ATEST,
* DTEST (tester view of the detector), PULSE (to the counter), TRIM6..TRIM0 (gain trim code).
.subckt gietally_top VDD VSS VCM IIN IREF TEST ATEST DTEST PULSE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XINT VDD VSS VCM IIN INT IB gietally_integrator
XMUX VDD VSS TEST INT DET_IN ATEST DET_OUT DTEST TESTB gietally_testmux
XDET VDD VSS DET_IN DET_OUT gietally_detector
XOS VDD VSS DET_OUT VCM IOS ICMP PULSE_INT PULSE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 gietally_oneshot
XREF VDD VSS IREF IIN VCM PULSE_INT TESTB IOS ICMP IB gietally_refsink
* wire load estimates between the blocks, removed once drawn
CW_IIN IIN VSS 50f
CW_INT INT VSS 20f
CW_DET_IN DET_IN VSS 5f
CW_DET_OUT DET_OUT VSS 5f
CW_PULSE_INT PULSE_INT VSS 10f
CW_TESTB TESTB VSS 10f
CW_BIAS_IB IB VSS 20f
CW_BIAS_IOS IOS VSS 20f
CW_BIAS_ICMP ICMP VSS 20f
.ends gietally_top
