# gietally: review table

Each finding of the design review of the plan (R1 to R11), and each case of the second review
of the plan, with the test or run that shows its fix, its figure and its status. Every figure
is from the transistor-level schematic (nothing is drawn yet) and names its run: "signoff run"
is `signoff run signoff/gietally.toml` (CI), "make X" is the Makefile's review run of that
name, which runs `signoff sim` on one bench. Parts not built yet say so.

| # | finding | test or run that shows the fix | figure | status |
|---|---|---|---|---|
| R1 | The packet followed VDD. | The one-shot ends its pulse where the C_OS ramp crosses VCM (cells/gietally_oneshot.spice), so Q = (I_SINK/I_OS) C_OS VCM. `make tp`: oneshot bench, tt, at 1.62 and 1.98 V. full_scale at both supply ends: signoff run (rows full_scale, mismatch at tt, and full_scale_corners) and `make r6`. | T_P 1003.1 ns at 1.62 V, 1000.3 ns at 1.98 V (0.28%, oneshot bench, tt); f(1 uA) 499.03 kHz at 1.62 V and 500.79 kHz at 1.98 V (0.35%, full_scale, tt); over corners and both supply ends 442.1 to 567.3 kHz; 10 seeds at tt 488.5 to 506.6 kHz. | fixed |
| R2 | Nothing bounded IIN or INT when the loop cannot balance. | Back-to-back lvt diode clamp IIN to VCM (integrator); sink steered to its dump while TEST=1 (refsink, TESTB from the test mux). startup bench (signoff run): supply ramp with 0.5 uA on from t = 0, then TEST=1 for 210 us at ATEST = 0 and again at ATEST = VDD. `make overrange`: 0 to 3 uA ramp at tt, slow, fast. The counter's OVERRANGE flag is not built yet (counter pending). | startup 19.5 / 23.9 / 20.1 us (tt / slow / fast, limit 50); over-range: largest fall of the rate between 10-us windows 0.0001% / 0.024% / 0.035%, rate at 3 uA 736.8 / 656.9 / 815.0 kHz, IIN at most 584 / 622 / 540 mV from VCM. | fixed in the core; OVERRANGE not built yet |
| R3 | The zero-input figure read about 0 pA whenever INT sat on a rail. | zero_input bench: -I_cal then +I_cal (2 nA) after a packet, slopes fitted only where INT is 0.3 V from both rails, I_net = I_cal (s+ + s-)/(s+ - s-), the run fails unless s+ < 0 < s- (benches/measure.py). Tests: tests/test_measure.py, class ZeroInput (known leaks of +300, -300 and +40 pA recovered within 1 pA; INT on a rail fails; wrong slope signs fail). | 4.7 / 3.8 / 7.5 pA at 70 C (tt / slow / fast); 10 seeds at tt 1.3 to 19.3 pA; all of them positive, into IIN (signoff run). | fixed |
| R4 | Counter priorities at the window boundary were undefined. | Logic bench cases: ACK in the latch cycle, WINDOW changed mid-window, a PULSE edge in a window's last cycle. | none: the counter is not built yet | not built yet (counter, logic_bench pending) |
| R5 | test_offset could not fail, and hysteresis was biased by ramp lag. | hysteresis bench (signoff run): internal thresholds on a 1 mV/us ramp read at DET_OUT (the whole circuit has no DC solution while the one-shot re-fires; the detector bench shows such a ramp within 0.3 mV of a DC sweep); tester thresholds = ATEST at DTEST's 50% edge with 15 pF and a 10 mV/us ramp. | hysteresis 57.9 / 57.2 / 61.5 mV (tt / slow / fast), 57.3 to 59.4 mV over 10 seeds at tt; test offset 1.24 / 1.69 / 1.10 mV, 1.18 to 1.27 mV over the seeds (limit 5). | fixed |
| R6 | One PULSE net drove the steering switches and the pin. | PULSE_INT drives the sink; PULSE has its own three-stage buffer (one-shot). `make r6`: full_scale at tt with and without 15 pF more on PULSE, at 1.62 and 1.98 V. supply bench loads PULSE as the counter does. | f(1 uA) 499.03 kHz with and without 15 pF at 1.62 V; 500.79 and 500.80 kHz at 1.98 V: 0.002% (limit 0.2%); supply 14.5 uA at tt. | fixed |
| R7 | T_P +-5% used up the whole function_typical window. | C_OS set so that T_P = 1.00 us in the loop; function_typical (steps bench, signoff run). | 249.9 kHz at 0.5 uA (window 237.5 to 262.5); T_P 1001.0 / 996.9 ns in the loop at 1 uA, 1.62 / 1.98 V (full_scale, tt). | fixed |
| R8 | 45 ns for Schmitt and buffers at slow, 0 C did not fit long devices near 1 uA of crowbar. | detector_delay bench at slow (signoff run; `make delay` runs it alone). `make crowbar`: detector bench at tt, slow, fast. | delay 43.8 ns at slow (whole path, limit 100, budget 85); detector alone 43.3 ns at slow; crowbar 1.16 / 0.36 / 2.67 uA (tt / slow / fast); 20 nA slope 113.9 / 161.4 / 76.1 ns. | fixed |
| R9 | A standard PMOS input pair had no headroom at VCM 0.60 V at slow and cold. | pfet_01v8_lvt input pair with its well on the tail (integrator). ota_loop bench (signoff run); the integrator bench prints the tail's headroom. | phase margin 67.7 / 69.3 / 65.7 deg (tt / slow / fast); tail V_DS - V_DSAT 312 mV at slow (integrator bench, slow, first cut). | fixed |
| R10 | The zero-input budget did not add up, and the model left it out. | zero_input_stretch row (signoff run); the model's I_0 from a block bench. | 19.3 pA worst (10 seeds at tt, 70 C) against 200 pA. The model is not built yet. | met in the core; model not built yet |
| R11 | The supply budget left out the counter on the same rail. | supply bench (signoff run) for the core; the flow's power report for the counter. | core 14.5 uA at tt, including the 2 uA of I_REF drawn from VDD (row 24 uA, budget 16 uA). The counter and its flow are not built yet. | core met; counter not built yet |
| 2.1 | Second review of the plan, case 1: the phase-margin bench could miss the pulse state, where the OTA's second stage gives up the 1.98 uA that it sources into C_F and its margin is lowest. | ota_loop bench runs two states and reports the lower margin: at rest (sink on its dump, 20 nA in, INT at VDD/2 + 0.15 V) and in a packet (sink on IIN, 20 nA in, INT held near V_L, C_F's 1.98 uA drawn from the output as DC through the bias inductor). | packet state 67.7 / 69.3 / 65.7 deg against 75.4 / 77.3 / 73.3 deg at rest (tt / slow / fast): the packet state is the lower by 7.5 to 8.0 deg, as the case said. | fixed |
