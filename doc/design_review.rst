gietally: design review table
=============================

Each finding of the design reviews (R1 to R26), each case of the second review (2.1, 3.1, 3.2) and
the findings of the project's own runs and reading (X1, X2): the failing case, its severity (what
it would have cost: a row missed, a figure wrong, a test blind, a cost), the fix or the reason for
none with its status, and the test or run that covers it, with its figure. Each figure names its
run: "signoff run" is ``signoff run signoff/gietally.toml`` in CI (the whole circuit, with the four
drawn leaves simulated from their extracted netlists and the integrator as a schematic), "signoff
run of a leaf" is ``signoff run signoff/gietally_<leaf>.toml`` (its DRC, LVS and its row on the
extracted leaf), "make X" is the Makefile's run of that name, which runs ``signoff sim`` on one
bench. A figure says "schematic" where it is one. Parts not built yet say so.

.. list-table::
   :header-rows: 1
   :widths: 4 22 12 30 32

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it, and its figure
   * - R1
     - The packet followed VDD.
     - row missed: full_scale over 625 kHz at fast, cap low, 1.62 V
     - Fixed. The one-shot ends its pulse where the C_OS ramp crosses VCM (cells/gietally_oneshot.spice), so Q = (I_SINK/I_OS) C_OS VCM. ``make tp``: oneshot bench, tt, at 1.62 and 1.98 V. full_scale at both supply ends: signoff run (rows full_scale, full_scale_corners, full_scale_seeds) and ``make r6``.
     - At trim code 64: T_P 1021.2 ns at 1.62 V, 1018.3 ns at 1.98 V (0.29%, oneshot bench, tt, extracted, ``make tp``); f(1 uA) 490.55 kHz at 1.62 V and 492.16 kHz at 1.98 V (0.33%, full_scale, tt); over corners and both supply ends 426.6 to 566.8 kHz; 10 seeds at each of tt, slow and fast 421.6 to 585.9 kHz (signoff run); the tester's trim brings each part within 0.21% of 500 kHz (R21). Before the trim array: 100 seeds at tt 477.7 kHz worst, sigma 8.2 kHz (doc/corners.md, commit 3f8ea5b).
   * - R2
     - Nothing bounded IIN or INT when the loop cannot balance.
     - row missed: startup after a TEST spell; over-range counted with no flag
     - Fixed. Back-to-back lvt diode clamp IIN to VCM (integrator); sink steered to its dump while TEST=1 (refsink, TESTB from the test mux). startup bench (signoff run), 0.5 uA on from t = 0: the supply ramp with the TRIM pins open, then TEST=1 for 200 us at ATEST = VDD (row startup); TEST=1 from power-up for 200 us after the ramp at ATEST = 0, in a run of its own (row startup_atest_low). ``make overrange``: 0 to 3 uA ramp at tt, slow, fast. The counter's sticky OVERRANGE (PULSE low under 5 clocks): logic bench cases (bench logic, signoff run) and the accumulation record's over-range burst (bench model, tt, row model_overrange).
     - startup 19.5 / 23.5 / 19.5 us from power-up (TRIM pins open) and the release after ATEST = VDD, 17.1 / 14.9 / 13.4 us after ATEST = 0 V (tt / slow / fast, limit 50, signoff run); over-range (``make overrange``, trim code 64): largest fall of the rate between 10-us windows 0.082% / 0.039% / 0.118%, rate at 3 uA 713.8 / 622.3 / 817.0 kHz, IIN at most 586 / 623 / 540 mV from VCM. OVERRANGE: 0 wrong readings over the 1 s accumulation record, high in the 11 window readings of the 3 uA burst and in no other (bench model, tt, model view, row model_overrange); the logic bench made a short PULSE low time 1214 times, 4 cycles low 1088 times and 5 cycles low 597 times, with 0 failures (bench logic).
   * - R3
     - The zero-input figure read about 0 pA whenever INT sat on a rail.
     - test blind: zero_input read 0 pA at three times its limit
     - Fixed. zero_input bench: -I_cal then +I_cal (2 nA) after a packet, slopes fitted only where INT is 0.3 V from both rails, I_net = I_cal (s+ + s-)/(s+ - s-), the run fails unless s+ < 0 < s- (benches/measure.py). Tests: tests/test_measure.py, class ZeroInput (known leaks of +300, -300 and +40 pA recovered within 1 pA; INT on a rail fails; wrong slope signs fail).
     - 4.6 / 3.7 / 7.5 pA at 70 C (tt / slow / fast); 10 seeds at each corner 0.37 to 22.3 pA; 100 seeds at tt 32.4 pA worst (doc/corners.md) (signoff run).
   * - R4
     - Counter priorities at the window boundary were undefined.
     - figure wrong: a window's count lost with no OVERRUN
     - Fixed. A latch beats ACK; WINDOW is taken into the window's down-counter at each window's first cycle, the window ends when it runs out (rtl/gietally_counter.sv). Logic bench around the model (bench logic, signoff run; tb/gietally_counter_tb.sv), 20 cases each made at least once, among them ACK in the latch cycle with READY high and low, WINDOW written below and above the cycles already run, a PULSE edge in a window's last and first cycle, EN dropped mid-window and in the cycle a window would end, reset mid-window. F4 (the window's end compared one cycle early, a patch on a copy) must fail logic_bench: faults check of signoff run.
     - 0 failures in 437576 checks, 20 of 20 cases made: ACK in the latch cycle with READY high 3 times and with READY low 3 times, WINDOW written below the cycles already run 4 times and above 9 times, a PULSE edge in a window's last cycle 38 times and in its first 42 times, EN dropped mid-window 4 times and in the cycle a window would end 3 times, reset mid-window 6 times (bench logic, signoff run, RTL in Icarus around the model); reset test: 0 unknown outputs over 2182 samples of the 23 output bits; F4 caught with 109465 failures (faults check of signoff run).
   * - R5
     - test_offset could not fail, and hysteresis was biased by ramp lag.
     - test blind: test_thresholds could not fail; hysteresis biased by ramp lag
     - Fixed. hysteresis bench (signoff run): the tester's thresholds = ATEST at DTEST's 50% edge with 15 pF and a 10 mV/us ramp; the internal thresholds on a 1 mV/us ramp through 30 mV around each, read at DET_OUT (the whole circuit has no DC solution while the one-shot re-fires; the detector bench shows such a ramp within 0.6 mV of a DC sweep).
     - hysteresis 60.3 / 55.8 / 65.4 mV (tt / slow / fast), 53.8 to 66.7 mV over 10 seeds at each corner; test offset 1.07 / 1.35 / 1.42 mV, 1.04 to 1.57 mV over the seeds (limit 5; signoff run, the three-ramp bench).
   * - R6
     - One PULSE net drove the steering switches and the pin.
     - figure wrong: the packet 3-4% short at slow, and the tester timing another T_P
     - Fixed. PULSE_INT drives the sink; PULSE has its own three-stage buffer (one-shot). ``make r6``: full_scale at tt with and without 15 pF more on PULSE, at 1.62 and 1.98 V. supply bench loads PULSE as the counter does.
     - f(1 uA) 490.548 kHz with and without 15 pF at 1.62 V, 492.160 kHz without and 492.161 kHz with at 1.98 V: 0.0002% at most (limit 0.2%; ``make r6``, code 64); supply 14.11 uA at tt (signoff run).
   * - R7
     - T_P +-5% used up the whole function_typical window.
     - row missed: function_typical at the edge of its window
     - Fixed. C_OS trimmed so that T_P = 1.00 us in the loop with the one-shot extracted; function_typical (steps bench, signoff run).
     - 250.02 kHz at 0.5 uA (window 237.5 to 262.5; steps, signoff run); T_P 1001.4 / 998.0 ns in the loop at 1 uA, 1.62 / 1.98 V (the median PULSE_INT width, ``make r6``, tt).
   * - R8
     - 45 ns for Schmitt and buffers at slow, 0 C did not fit long devices near 1 uA of crowbar.
     - row missed: detector_delay at slow, 0 C
     - Fixed. detector_delay bench at slow (signoff run); ``make delay`` runs it at slow, tt and fast. ``make crowbar``: detector bench at tt, slow, fast.
     - delay 62.09 / 37.76 / 25.40 ns at slow / tt / fast (whole path, limit 100 at slow, budget 85; ``make delay``); detector alone 59.55 ns at slow (budget 60); crowbar 0.70 / 0.24 / 1.47 uA (tt / slow / fast); 20 nA slope 114.1 / 144.9 / 70.3 ns (``make crowbar``, extracted detector).
   * - R9
     - A standard PMOS input pair had no headroom at VCM 0.60 V at slow and cold.
     - row missed: ota_phase_margin at slow (gain and bandwidth collapse)
     - Fixed. pfet_01v8_lvt input pair with its well on the tail (integrator). ota_loop bench (signoff run); the integrator bench prints the tail's headroom.
     - phase margin 67.6 / 69.0 / 65.7 deg (tt / slow / fast); tail V_DS - V_DSAT 312 mV at slow (integrator bench, slow, first cut, schematic).
   * - R10
     - The zero-input budget did not add up, and the model left it out.
     - figure wrong: the model off the transistors at 20 nA
     - Fixed. zero_input_stretch row (signoff run); the model's I_0 from a block bench: the model's integrator deck (model/decks/integrator.sp) at each corner, in bench model; model_agreement compares model and transistors at 20 nA, where I_0 weighs most.
     - 22.3 pA worst over 10 seeds at each corner, 70 C, and 32.4 pA worst over 100 seeds at tt (make yield), against 200 pA. The model's I_0: 4.73 / 3.95 / 7.20 pA into IIN (tt / slow / fast, the model's integrator deck in bench model, extracted leaves and integrator schematic); with it the model agrees with the transistors within 0.0042 / 0.0056 / 0.0040% at 20 nA, 0.5 uA and 1 uA (row model_agreement, limit 1%, signoff run).
   * - R11
     - The supply budget left out the counter on the same rail.
     - row missed: supply with the counter on the rail (23-28 uA against 24)
     - Fixed. supply bench (signoff run) for the core; the counter's power at 10 MHz from the flow (bench flow: OpenSTA at typical, 1.80 V, with the activity of a simulation of the routed netlist, PULSE at 500 kHz); the datasheet states the sum.
     - core 13.96 uA at tt, including the 2 uA of I_REF drawn from VDD (row 24 uA, budget 16 uA); 13.1 / 17.3 uA at slow / fast. The counter: 5.29 uA at 10 MHz (9.51 uW, of which the clock trees 3.72 uW; bench flow, typical, PULSE at 500 kHz), within its 6 uA target, from clock-gated flip-flop groups (design notes); first cut 25.1 uA. Core and counter 19.25 uA at tt; the datasheet states the sum.
   * - 2.1
     - Second review of the plan, case 1: the phase-margin bench could miss the pulse state, where the OTA's second stage gives up the 1.98 uA that it sources into C_F and its margin is lowest.
     - test blind: the phase margin read in the easier state
     - Fixed. ota_loop bench runs two states and reports the lower margin: at rest (sink on its dump, 20 nA in, INT at VDD/2 + 0.15 V) and in a packet (sink on IIN, 20 nA in, INT held near V_L, C_F's 1.98 uA drawn from the output as DC through the bias inductor).
     - packet state 67.6 / 69.0 / 65.7 deg against 75.4 / 77.2 / 73.2 deg at rest (tt / slow / fast): the packet state is the lower, as the case said.
   * - R12
     - The planted faults stop reaching what is simulated once the core is drawn.
     - test blind: F1 and F3 no longer caught
     - Fixed. F1 halves C_OS's sides in the schematic and in the layout script alike (tests/faults/make_patches.sh), with ``build = "make gds"``; F3 (one I_SINK unit of the refsink's array not drawn) is a patch of the layout script with ``build = "make gds"`` in signoff/gietally_refsink.toml; every patch regenerated after the drawing. Faults check of signoff run and of the refsink's run.
     - F1 fails function_typical with the one-shot extracted (853.6 kHz at 0.5 uA, steps, tt, a run on a patched copy), and again, as a second fault entry, the model's full scale (row model_full_scale, bench model_fs: 1307 to 1650 kHz at tt, slow and fast under F1, against 500.5 / 446.2 / 563.4 kHz without it); F3 fails lvs ("XMS1 ... W=8 L=20 in the schematic and W=6 L=20 in the layout"). Faults 4 of 4 (F1 twice, F2, F4) and 1 of 1 caught.
   * - R13
     - The refsink's bias headroom was judged on a bench that cannot see it.
     - test blind: the bias headroom not seen (73 mV left at slow)
     - Fixed. refsink bench: IOS, ICMP and IB sink out of copies of their real diodes (the one-shot's I_OS and I_CMP diodes as drawn, the integrator's lvt 8/4), headroom printed from node voltages; refsink_vdsat bench (schematic only): V_DSAT of every cascode and mirror unit, margin V_DS - V_DSAT. Fixes: cascodes of W/L 16, a 100 kOhm bias resistor, no cascode on I_CMP, and the one-shot's I_OS diode and ramp copy 40/8 (V_SG 1.09 V at slow). ``make crossings``.
     - smallest margin over V_DSAT 132.2 mV at slow, 132.9 at ss_rclow, 134.3 at ff_lowv, 135.4 at ff_rchigh, 156.1 at sf, 160.7 at fs, 138.8 at ss_highv (refsink_vdsat, schematic, ``make crossings``; the IOS cascode had 20 mV of V_DS at slow before); the refsink's change moved f(1 uA) at tt by +0.09% / +0.05% at 1.62 / 1.98 V (full_scale, schematic); output resistance 1.37 to 2.17 GOhm (extracted).
   * - R14
     - The planned model was linear by construction.
     - test blind: the model's INL read 0 by construction
     - Fixed. The model (model/gietally_afe.sv) carries T_P against the off-time before each packet, T_P's and the packet's change with VCM (which falls with the input through VCM's source resistance) and with the sink node's step, the sink's output resistance and the OTA's gain, each from a block bench of the same corner (bench model); row model_inl_match holds the model's INL at the five currents within 0.02% of f(1 uA) of the transistor loop's, at tt, slow and fast. Each term left out in turn shows its weight (bench model, inl_diff_without_*).
     - INL difference 0.0004 / 0.0007 / 0.0004% of f(1 uA) (tt / slow / fast, limit 0.02, row model_inl_match): model INL 0.0333 / 0.0386 / 0.0267% against the transistors' 0.0329 / 0.0379 / 0.0265% at the five currents (signoff run, chgtol 1e-15; 0.0048 / 0.0020 / 0.0172 at the default tolerance, which read the transistors' INL at fast low). Each term left out in turn (inl_diff_without_*, tt / slow / fast): the trip voltage's drop 0.054 / 0.053 / 0.054%, the largest; the sink node's step 0.028 / 0.023 / 0.034%; the OTA's gain 0.022 / 0.018 / 0.028%; T_P against rate 0.018 / 0.013 / 0.001%; the sink's edge charge 0.005 / 0.004 / 0.006% (bench model, model view beside the transistor loop, extracted leaves, integrator schematic). The model's ramp at tt: 0.0348% over 119 currents (row model_ramp_inl).
   * - R15
     - CI would not fit in 30 minutes.
     - cost: CI over its time
     - Fixed then; its CPU time is now counted in units (R23). The hysteresis bench ramped slowly only within 15 mV of each first reading (about 144 us of transient in place of 470 us), the detector_delay bench likewise (108 us in place of 240 us); the 100-seed yield and the crossings are make targets (doc/corners.md). The model's ramp (119 currents) and the accumulation record (1 s, 10^7 clocks, in Verilator) run once, at tt, in bench model, and in no fault (the model-moving fault runs bench model_fs, without them). ``.ci/run`` timed on a clean clone, idle machine.
     - ``.ci/run`` on a clean clone, idle 8-core machine, empty HOME: 25 min 58 s wall, 179 CPU-minutes (user 177 min 25 s, sys 1 min 21 s); 29 min 2 s and 203 CPU-minutes the run before, with the full_scale bench's 70 us; the model bench, the flow and the model's fault are in it (README)
   * - R16
     - The accumulation criterion contradicted the over-range design.
     - row missed: the accumulation record failed by design
     - Fixed. The accumulation record (tb/gietally_accum_tb.sv, run by bench model at tt): 1 s of a battery-current profile with steps, a 1 kHz ripple and a 3 uA burst, the model's PULSE counted by the counter; judged against the input clipped at the model's own saturation current, computed from the corner's parameters (f_model at 3 uA times Q); the charge lost in the burst printed apart; OVERRANGE read at each window, high in the burst's windows only. Rows model_accum and model_overrange.
     - Counted 569.669 nC against 569.489 nC clipped at the model's saturation: 0.0315%, against the bound of one packet and 0.1% (0.1004%; row model_accum holds 0.1%); 15.51 nC of the 585.00 nC input lost in the burst, by design; 1000 windows, 284853 pulses (signoff run); OVERRANGE wrong in 0 readings (bench model, tt, model view; the counter's RTL in Verilator).
   * - R17
     - The test mux's own row, as first written, could not fail.
     - test blind: the test mux row could not fail
     - Fixed. testmux bench, the test mux's own configuration: ATEST at DTEST's 50% edge (15 pF, 10 mV/us) against DET_IN at DET_OUT's 50% edge, DET_IN loaded by the drawn detector, the larger of rising and falling.
     - 0.32 to 1.11 mV over the three corners and six crossings (signoff run of the test mux, extracted), against 5 mV; 1.07 / 1.35 / 1.42 mV for the whole circuit's tester reading (signoff run).
   * - R18
     - The off-time budget allowed a value that defeats OVERRANGE.
     - figure wrong: OVERRANGE never raised with t_OFF near its top
     - Fixed. t_OFF 300-450 ns: the off-timer's trip pfet 0.42/14 (its trip follows VDD less, and its gate is a share of C_OFF that does not follow the MIM), C_OFF trimmed on the extracted leaf; the project row off_time of signoff/gietally_oneshot.toml at the three corners and six crossings; budget_oneshot_off_time tightened to 450 ns.
     - 311.2 to 446.3 ns over the nine corners, 446.3 at ss_highv (signoff run of the one-shot, extracted); 299.6 to 480 ns at the crossings before (oneshot bench, schematic, first cut).
   * - R19
     - The detector's crowbar was not "near a microamp".
     - budget missed: crowbar 2.7 uA at fast against 1.5
     - Fixed at every corner and crossing; 1.57 uA on one fast seed. Both first-inverter devices lvt and narrow, the crowbar at 0.70 uA at tt so as to stay under 1.5 uA at fast, the buffer pfet lengthened against leakage, the feedback as an hvt-gated stack; ``make crowbar``, and the detector's configuration at the crossings; three recorded attempts in doc/design-notes.md.
     - crowbar 0.70 / 0.24 / 1.47 uA (tt / slow / fast, ``make crowbar``), 0.75 / 0.24 / 1.47 / 0.56 / 0.85 / 0.78 uA at ff_lowv / ss_rclow / ff_rchigh / sf / fs / ss_highv (detector bench, extracted; make crossings); detector 59.55 ns at slow against its 60 ns budget, whole path 62.09 ns (detector_delay, limit 100, ``make delay``). Over 10 seeds at fast the crowbar reaches 1.57 uA.
   * - 3.1
     - Mismatch ran at tt only (first cut).
     - test blind: mismatch at slow and fast not run
     - Fixed. Rows full_scale_seeds, zero_input_seeds, hysteresis_seeds and test_thresholds_seeds run the same 10 fixed seeds at slow and fast (signoff run); ``make yield``: 100 seeds at tt.
     - every seed met at every corner: figures in R1, R3, R5 and doc/corners.md (100 of 100 seeds pass each row at tt).
   * - 3.2
     - Crossings of process, passives, supply and temperature were not run.
     - test blind: the crossings not run
     - Fixed. ``make crossings``: each leaf's block bench and steps at slow and six crossings (doc/corners.md); the leaves' configurations run their rows at the crossings in CI.
     - every row met at every crossing (``make crossings``, on the trim array at code 64); the one-shot's supply budget (2.5 uA, printed) is missed at each (2.90 to 4.09 uA).
   * - R20
     - The trim's step limit contradicted its range.
     - row missed: trim_step over 0.35% everywhere the range is met
     - Fixed. Each step 0.05% to 0.6% of f (rows trim_step_min, trim_step_max in signoff/gietally_oneshot.toml, the corners and the six crossings): the one-shot bench times T_P at code 0 and with each bit alone after its main run (``.param trim_steps=1``, off_time's run) and sums the bits for every one of the 127 steps. The bits must add: the drawn array's bit nodes are guarded from each other (every pair under 10 aF, layout notes), and ``make carries`` times the carries 31/32, 63/64 and 95/96 directly.
     - steps 0.211% (ff_lowv) to 0.526% (ss_highv) over the three corners and the six crossings, T(127) / T(0) 1.51 to 1.67 (signoff run of the one-shot, extracted); carries at tt timed directly against the bits: 0.3462 / 0.3396%, 0.4198 / 0.3995%, 0.2739 / 0.2699% (oneshot bench, tt, 1.8 V, trim_steps=2, extracted); before the guards 0.348 / 0.291% and 0.432 / 0.352% (the first two), and the trimmed part at fast 0.60% off.
   * - R21
     - The unit capacitors and C_BASE do not track over the cap corners.
     - row missed: trim_full_scale at fast with a typical step
     - Fixed. The range is sized at cap low (C_BASE 16.9 um, code 59 at tt); the tester times each part's own bit weights at PULSE in test mode and computes the code from them (bench trim, benches/trim.py; tests/test_trim.py: known codes from known weights, both signs of error, weights that are not monotonic, drift in both orders, missing and garbled tables). Rows trim_full_scale and trim_code_margin at tt, slow and fast, nominal and 10 seeds each; ``make yield-trim``: 100 seeds at tt, 20 at slow and fast.
     - error after trim 0.16 / 0.12 / 0.025% nominal (tt / slow / fast, limit 0.5), seeds 0.006-0.17 / 0.013-0.21 / 0.002-0.19%; code 59 / 27 / 106, smallest margin over the seeds 56 / 24 / 9 (limit 4); f at code 64 before trim 491.6 / 426.6 / 566.8 kHz, seeds 485.6-508.0 / 421.6-440.8 / 559.5-585.9 kHz (signoff run, bench trim, extracted leaves). A part trimmed at tt runs within 0.29% of 500 kHz at 1.62 and 1.98 V and at 0 and 70 C (row trim_drift, limit 1.0): 499.77, 501.44, 500.80 and 500.78 kHz.
   * - R22
     - The TRIM pins had no defined state at power-up.
     - row missed: OVERRANGE at every power-up with the pins open, at fast
     - Fixed. Pulls of about 26 nA in the one-shot, copied from I_CMP (TRIM6 up, the others down): code 64 while the pins are open; they stop with the bias and draw nothing once a pin is driven to their level. The startup row's power-up runs with the pins open (startup bench, spell 1), and row trim_pulls_code reads the code from the pins at the end of that run.
     - code 64 at tt, slow and fast (row trim_pulls_code); settling from power-up with the pins open 19.47 / 23.52 / 19.50 us (tt / slow / fast, limit 50; startup row, signoff run, extracted leaves).
   * - R23
     - The planned CI goal could not be reached with every seed kept: 146 units of a yardstick (one ``make sim BENCH=steps CORNER=tt`` on d74b438) on an idle 8-core machine, its longest run (startup at fast) 5.1.
     - cost: CI over its time on a 2-core machine
     - Fixed before the gain trim (90 units); with it, one unit over (open). full_scale 30 us with its window at 15-30 us, the input on after the loop's first packet; hysteresis in three ramps, each narrower around the last readings; startup one run a TEST spell (row startup_atest_low runs the ATEST = 0 V spell); zero_input 70 us; steps and linearity (and so the model's transistor loop) with the 20 nA step at 0-270 us; overrange (a stretch row) at tt; T_P against supply at the three inner supplies at tt. F1 stays on function_typical: aimed at the one-shot's pulse_width row it reruns 16 runs at the eight corners (478 s of run time in a scratch run against about 100 s for steps at tt). Every seed point kept. With the gain trim (next round): full_scale in 21 us and supply in 23 us, both read from 11 us (figures the same in every printed digit); the startup row's power-up with the TRIM pins open in place of a third run a corner; detector_delay_every_corner and overrange_never_falls, printed stretch rows, to ``make delay`` and ``make overrange``. Still one unit over: pending row ci_cost.
     - Yardstick: 91.6 CPU-s here (``make sim BENCH=steps CORNER=tt`` on d74b438, alone, idle 8-core machine). ``.ci/run`` on a clean clone, idle, empty HOME: 22 min 43 s wall, 142.0 CPU-min (user 140 min 50 s, sys 1 min 10 s): 93 units, against 146 before (goal 95); the last run, after two measurement-code mends that change no figure, 22 min 19 s and 137.1 CPU-min, 90 units, its longest run 274 s (3.0 units, F1's steps at tt). Per bench, units before (the third review's measurement of d74b438) and after (the 93-unit run's run folders: each run's time from its first file to its last, summed; 92.6 units in all, against the 93 measured): full_scale 47 to 29.3 (66 runs of 30 us); hysteresis 34 to 6.2 (33 runs of 33 us); startup 15 to 10.3 (6 runs, two a corner); zero_input 8 to 5.9; model 8 to 5.7 (model_fs 1.8 and its fault 1.8 beside it); linearity 5.3 to 4.8; steps 5.3 to 4.5; the one-shot's configuration 6.1 to 5.2; overrange 3.8 to 1.6; F1 1.8 to 2.8 (under F1 the steps run at tt converts at 850 kHz and over-range: 256 s); supply 3.6 and detector_delay 3.1 after; the integrator's new configuration 0.4. Charge tolerance 1e-15 C costs about 1.5 times in full_scale, linearity, steps, zero_input and the model's loop. Longest single run 256 s, 2.8 units (F1's steps at tt), then startup's ATEST = 0 V run at fast, 233 s (5.1 units before). With the gain trim: yardstick 92.6 CPU-s, timed again alone on this machine; ``.ci/run`` on a clean clone, idle, empty HOME (64eead9): 28 min 5 s wall, 186.9 CPU-min (user 185 min 17 s, sys 1 min 37 s), 121 units (limit 120; the first run with the trim 125 units). Per bench, from that run's folders (92.6-s units, 115.7 in all): trim 26.9 (33 points), full_scale 21.1, startup 12.7, the one-shot's configuration 10.7 (its bits' runs at eight corners), hysteresis 8.2, zero_input 7.3, model 6.7, steps 5.7, linearity 5.2, flow 2.1, model_fs 2.1, testmux configuration 1.4, detector_delay 1.1, supply 1.1. Longest single run 284 s, 3.07 units (startup at fast, ATEST = 0 V). With the crossing ss_highv (a ninth corner in each leaf's configuration) and the detector's rows at every corner: yardstick 95.0 CPU-s, timed alone on this machine; ``.ci/run`` on a clean clone, idle, empty HOME (f0aeff3): 30 min 5 s wall, 197.9 CPU-min (user 196 min 8 s, sys 1 min 46 s), 125 units (122 for f3e934c an hour before: runs vary by about 3%). Per bench (95-s units, from that run's folders): trim 28.1, full_scale 21.5, startup 13.2, the one-shot's configuration 12.5, hysteresis 7.5, zero_input 7.0, model 6.8, the detector's configuration 1.6. Longest single run 296 s, 3.11 units (startup at fast, ATEST = 0 V).
   * - R25
     - The early-ending packet at slow, 1.98 V was the simulator's: one packet of the full_scale window ended at 0.43 V on the ramp (458.0 kHz against 446.2 at 1.62 V), the latch flipping in one 0.65 ns step with both its inputs inactive.
     - figure wrong: full_scale 2.5% high at slow, 1.98 V
     - Fixed. The numerics run of the design notes (full_scale and linearity at slow 1.98 V, fast 1.62 V and seeds 1-3, charge tolerance 1e-14 to 1e-16 C and largest step 20 to 2 ns, against a reference): chgtol 1e-15 C with the 20 ns step is the cheapest setting within 0.01% of the reference in f and T_P and within 0.0011% of full scale in INL; in [spice] of the whole circuit's and the one-shot's configurations. The startup and hysteresis decks keep 1e-14, where their figures move by under a tenth of their margins (shown at tt, slow and fast). Row packet_spread (full_scale.t_p_spread_pct, at most 0.5%) at every full_scale point, with its measurement's tests (tests/test_measure.py, class PacketSpread).
     - packet_spread at most 0.0007% of T_P over all 66 full_scale runs (corners at both supply ends, 10 seeds at each of tt, slow and fast; signoff run); f(1 uA) at slow 447.3 kHz at 1.98 V against 446.2 kHz at 1.62 V (458.0 kHz before, with a packet ended early). Numerics run (design notes, scratch runs): the default tolerance read f up to 0.035% high and the INL at fast 0.011% of full scale low; chgtol 1e-15 C is within 0.008% in f and T_P, and within 0.0011% of full scale in INL, of a 1e-16 C, 2 ns reference, at 1.5 times the CPU.
   * - R26
     - The integrator's block bench stopped with "timestep too small" at 0.1 ns at ff_lowv and ff_rchigh, and no record showed it.
     - test blind: the integrator's budgets unread at two crossings
     - Fixed. The bench's transient start: the unmeasured copies' kH bias inductors (1e13 Ohm at the 0.1 ns first step) go to 1 nH before the transient, and the slew copy holds its DC with 1 GOhm (design notes, integrator). ``make crossings`` runs the integrator's bench; signoff/gietally_integrator.toml runs it at the three corners and six crossings in CI, where its locked row's schematic item (ota_phase_margin/schematic) gates and its budgets are printed.
     - Integrator bench at the six crossings (make crossings, schematic, doc/corners.md): phase margin 66.3 / 67.1 / 68.6 / 67.9 / 68.2 / 67.5 deg at ff_lowv / ss_rclow / ff_rchigh / sf / fs / ss_highv, slew 1.134 to 1.330 V/us, A0 81.4 to 85.0 dB, supply 7.99 to 8.15 uA, clamp leakage at most 3.7 pA; signoff run of gietally_integrator (CI): the schematic item met at all nine corners, phase margin 66.2 to 69.6 deg. The row itself stays pending until the integrator is drawn.
   * - X1
     - Hysteresis 81.25 mV, slow parts, 1.98 V, 70 C.
     - row missed, 8 of 100 seeds
     - Fixed: lvt feedback pair, 2 x 19 um; crossing ss_highv; ``make hysteresis-seeds``.
     - 100 seeds at four points: 43.75 to 74.5 mV (detector bench, extracted).
   * - X2
     - Datasheet: OVERRANGE only above 1.45 uA; detector_delay without its slope.
     - figure wrong: correct counts read as lost
     - Fixed: onset Q / (T_P + 500 ns) at each corner; slope beside the row.
     - Datasheet, Counter interface and timing; Specified figures.
