# gietally datasheet

<!-- written by doc/make_datasheet.py from doc/datasheet_template.md and signoff's output; do not edit by hand -->
Made from the last `signoff run` of each configuration (the whole circuit: PASS); each figure names its bench, corner and view.

## What it is

gietally is the coulomb-counting front end of a battery fuel gauge on SKY130 (sky130A, 1.8 V
devices): a charge-balancing current-to-frequency converter and a gated pulse counter. Every
packet of charge that the sense node IIN receives is paid back by one reference packet Q, so the
pulse rate on PULSE is f = I_IN / Q, and the counter turns the rate into a count per window. With
Q = 2 pC, 1 uA of input gives 500 kHz. The packet is ratiometric:

    Q = I_SINK * T_P,   T_P = C_OS * V_trip / I_OS + t_d,   so   Q = (I_SINK / I_OS) * C_OS * V_trip + I_SINK * t_d

a mirror ratio (I_SINK / I_OS = 4, both copies of I_REF in one common-centroid column), a MIM
capacitor C_OS (cap_mim_m3_1: one 16.9 um x 16.9 um plate, C_BASE, and the trim code's share of 127
1 um units), and the one-shot's trip voltage V_trip, which
is VCM as the one-shot sees it during the packet; t_d is the comparator's and the logic's delay
(a few ns). Neither I_REF nor VDD enters Q.

The analog core (`gietally_top`) is five blocks of hand-written SPICE on the kit's devices: the
integrator (two-stage Miller OTA, C_F = 5 pF MIM, an IIN clamp), the detector (a 5-transistor
Schmitt trigger and two inverters), the one-shot (T_P and the minimum off-time t_OFF), the
reference sink (cascoded NMOS mirror, make-before-break steering) and the test mux. The detector,
one-shot, reference sink and test mux are drawn (layout/draw_core.py), DRC and LVS clean, and
simulated extracted; the integrator is simulated as a schematic with estimated wire loads. The
counter is synthesisable SystemVerilog (rtl/gietally_counter.sv), taken through the kit's OpenROAD
flow on sky130_fd_sc_hd.

Views: "extracted" is the drawn leaves' extracted netlists (with the integrator's schematic in the
whole-circuit rows); "schematic" is a leaf's hand-written netlist; "model" is the real-number
SystemVerilog model (model/gietally_afe.sv) with its parameters from block benches of the same
corner. Corners: tt (1.80 V, 27 C), slow (ss, 1.62 V, 0 C, resistors and capacitors high), fast
(ff, 1.98 V, 70 C, resistors and capacitors low); mismatch: the same 10 fixed seeds at each of
the three.

## Pins

Analog core, `gietally_top VDD VSS VCM IIN IREF TEST ATEST DTEST PULSE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0`:

| pin | direction | level | load or source the host presents |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | the counter shares the rail; 0.5 Ohm of rail resistance in the benches |
| VCM | input | 0.60 V | a reference buffer of at most 1 kOhm output resistance with 100 pF to VSS; it sources 2 uA on average (the sink's dump between packets, and the input current's return) |
| IIN | input | 0 to 1.2 uA into the pin; over-range above about 1.45 uA is clamped | the sense current, from a source of 100 MOhm in parallel with 10 pF returned to VCM; the pin sits at VCM |
| IREF | input | 2 uA into the pin | the only bias reference: a current source of 1 GOhm or more, from the same rail |
| TEST | input | static CMOS | 0 in normal work; 1 in test mode (below) |
| ATEST | input | 0 to VDD | drives the detector's input in test mode; hold it at a rail otherwise |
| DTEST | output | CMOS | the detector's output in test mode, held low otherwise; drives a 15 pF tester load |
| PULSE | output | CMOS, T_P wide | one pulse per packet, to the counter's PULSE input (about 12 fF); its own buffer takes 15 pF more with no change to the packet |
| TRIM6..TRIM0 | input | static CMOS | the gain trim code, held by the tester and then by the host (below); weak pulls hold code 64 (TRIM6 up, the others down) while they are undriven |

Counter, `gietally_counter` (rtl/gietally_counter.sv):

| pin | direction | meaning |
|---|---|---|
| CLK | input | 10 MHz clock from the host; every other pin but PULSE and RST_N is synchronous to its rising edge |
| RST_N | input | low: reset at once (COUNT 0, READY and the flags low, the running window dropped); release is synchronous, three cycles after RST_N rises |
| PULSE | input | the core's PULSE, asynchronous: two flip-flops synchronise it, and each rising edge counts once |
| EN | input | high: windows run back to back; low: the running window is dropped with its partial count, COUNT and the flags keep their values |
| WINDOW[19:0] | input | window length in CLK cycles (16 to 2^20 - 1; below 16 acts as 16), taken in each window's first cycle |
| ACK | input | the host has read COUNT and the flags: clears READY, OVERRUN and OVERRANGE (a new latch or flag in the same cycle wins) |
| COUNT[19:0] | output | PULSE edges in the last complete window |
| READY | output | a new COUNT since the last ACK |
| OVERRUN | output | sticky: a window ended while READY was still high, so a COUNT went unread |
| OVERRANGE | output | sticky: PULSE was low for fewer than 5 cycles before an edge: the input is above range, and COUNT may still be I/Q (Counter interface and timing) |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | 0 to 70 C |
| I_REF | 2 uA into IREF |
| VCM | 0.60 V, at most 1 kOhm, 100 pF decoupling, sourcing 2 uA |
| input current | 0 to 1.2 uA into IIN (full scale 1 uA); unipolar |
| clock | 10 MHz on CLK, from the host |

## Transfer and gain

f = I_IN / Q. The gain 1/Q follows three things only, each to the first order with a sensitivity
of -1: VCM (through V_trip), C_OS, and the mirror ratio I_SINK / I_OS. A 1% higher VCM, a 1% larger
C_OS or a 1% larger ratio each lowers f by about 1%; the supply and I_REF cancel. The input current
returns through VCM's source impedance, so V_trip falls with the input (1 mV at 1 uA through
1 kOhm, 0.17% of Q): that is the largest term that bends the transfer, and the model carries it.
The model's parameters at each corner, from the block benches of the model bench, at trim code 64
(the block decks tie the TRIM pins at 64, the code the whole-circuit benches hold):

Signoff run, bench model, at each corner's nominal: block benches on the extracted leaves (the integrator's schematic); the parameter file in full is params.txt in each run's folder.

| parameter | unit | tt | slow | fast |
|---|---|---|---|---|
| C_F, the integrator's capacitor | pF | 5.0009 | 5.5954 | 4.4338 |
| I_0, the integrator's current at zero input | pA | 4.7284 | 3.9535 | 7.204 |
| V_L, the detector's low threshold | mV | 885.62 | 753.12 | 1025.4 |
| V_H, the detector's high threshold | mV | 944.88 | 808.12 | 1089.6 |
| the detector's delay at full scale | ns | 37.697 | 59.547 | 26.077 |
| T_P, the packet's width | ns | 1018.4 | 1173.2 | 883.05 |
| t_OFF, the one-shot's minimum off-time | ns | 383.49 | 434.94 | 341.15 |
| I_SINK | uA | 1.9999 | 1.9999 | 1.9999 |
| Q, the packet | fC | 2035.8 | 2345.7 | 1764.9 |
| T_P's change with VCM | ns/mV | 1.6361 | 1.8895 | 1.4099 |
| the sink's output resistance | GOhm | 1.7866 | 2.168 | 1.366 |
| the OTA's DC gain | dB | 84.693 | 84.695 | 82.874 |
| the virtual ground's error per ampere of input | kOhm | 9.6099 | 9.2429 | 10.321 |

Before trim the full scale spreads with the MIM capacitor's corners and the mirror's mismatch
(table below: full_scale). Above about 1.45 uA the one-shot re-fires after each minimum off-time
t_OFF, the rate saturates near 1/(T_P + t_OFF), the excess input charge flows through the IIN
clamp uncounted, and the counter raises OVERRANGE.

![frequency and INL against input current](transfer.png)

## Specified figures

Each row of the specification and of the project, with its limit, its figure at each corner, the
spread of its fixed mismatch seeds, its view and the run that made it.

| row | limit | unit | tt | slow | fast | mismatch: range (mean, sigma) | view | run | status |
|---|---|---|---|---|---|---|---|---|---|
| linearity | <= 0.5 | % of f(1 uA) | 0.03309 | 0.03842 | 0.0263 |  | extracted leaves, integrator schematic | signoff run, bench linearity | met |
| full_scale | >= 375 and <= 625 | kHz | 490.6 to 492.2 | 426.6 to 427.7 | 563.9 to 566.8 | 421.6 to 585.9 (495.6, 58) | extracted leaves, integrator schematic | signoff run, bench full_scale | met |
| zero_input | <= 1000 | pA | 4.638 | 3.754 | 7.508 | 0.3653 to 22.31 (11.09, 5.9) | extracted leaves, integrator schematic | signoff run, bench zero_input | met |
| detector_delay | <= 100 (INT falling at the 1 uA slope, 0.2 V/us) | ns |  | 62.09 |  |  | extracted leaves, integrator schematic | signoff run, bench detector_delay | met |
| hysteresis | >= 30 and <= 80 | mV | 60.3 | 55.79 | 65.36 | 53.81 to 66.67 (60.42, 4) | extracted leaves, integrator schematic | signoff run, bench hysteresis | met |
| test_thresholds | <= 5 | mV | 1.066 | 1.351 | 1.423 | 1.041 to 1.571 (1.288, 0.16) | extracted leaves, integrator schematic | signoff run, bench hysteresis | met |
| ota_phase_margin | >= 55 | deg | 67.64 | 69.02 | 65.71 |  | extracted leaves, integrator schematic | signoff run, bench ota_loop | met |
| supply_current | <= 24 | uA | 14.11 |  |  |  | extracted leaves, integrator schematic | signoff run, bench supply | met |
| inl_stretch | <= 0.1 | % of f(1 uA) | 0.03309 |  |  |  | extracted leaves, integrator schematic | signoff run, bench linearity | met (stretch) |
| zero_input_stretch | <= 200 | pA | 4.638 | 3.754 | 7.508 | 0.3653 to 22.31 (11.09, 5.9) | extracted leaves, integrator schematic | signoff run, bench zero_input | met (stretch) |
| function_typical | >= 237.5 and <= 262.5 | kHz | 245.6 |  |  |  | extracted leaves, integrator schematic | signoff run, bench steps | met |
| function_corners | <= 1 | % | 0.06835 | 0.07955 | 0.05376 |  | extracted leaves, integrator schematic | signoff run, bench steps | met |
| startup | <= 50 | us | 17.09 to 19.46 | 14.92 to 23.52 | 13.4 to 19.49 |  | extracted leaves, integrator schematic | signoff run, bench startup | met |
| model_agreement | <= 1 | % | 0.00764 | 0.006061 | 0.004407 |  | model beside the transistor loop (extracted leaves, integrator schematic) | signoff run, bench model | met |
| logic_bench | <= 0 |  | 0 |  |  |  | RTL (Icarus), with the model | signoff run, bench logic | met |
| logic_reset | <= 0 |  | 0 |  |  |  | RTL (Icarus), with the model | signoff run, bench logic | met |
| flow_routed | <= 0 |  | 0 |  |  |  | routed (OpenROAD, OpenSTA) | signoff run, bench flow | met |
| flow_setup_slow | >= 0 | ns | 4.402 |  |  |  | routed (OpenROAD, OpenSTA) | signoff run, bench flow | met |
| flow_hold_slow | >= 0 | ns | 0.4975 |  |  |  | routed (OpenROAD, OpenSTA) | signoff run, bench flow | met |
| flow_setup_fast | >= 0 | ns | 4.842 |  |  |  | routed (OpenROAD, OpenSTA) | signoff run, bench flow | met |
| flow_hold_fast | >= 0 | ns | 0.2204 |  |  |  | routed (OpenROAD, OpenSTA) | signoff run, bench flow | met |
| flow_derate | >= 5 | % | 5 |  |  |  | routed (OpenROAD, OpenSTA) | signoff run, bench flow | met |
| packet_spread | <= 0.5 | % of the median T_P | 0.0001233 to 0.0002392 | 2.157e-05 to 6.027e-05 | 0.0002112 to 0.0004255 | 5.35e-06 to 0.00066 (0.0002293, 0.00016) | extracted leaves, integrator schematic | signoff run, bench full_scale | met |
| packet_spread_seeds | <= 0.5 | % of the median T_P | 0.0001233 to 0.0002392 | 2.157e-05 to 6.027e-05 | 0.0002112 to 0.0004255 | 5.35e-06 to 0.00066 (0.0002293, 0.00016) | extracted leaves, integrator schematic | signoff run, bench full_scale | met |
| trim_pulls_code | >= 64 and <= 64 |  | 64 | 64 | 64 |  | extracted leaves, integrator schematic | signoff run, bench startup | met |
| trim_full_scale | <= 0.5 | % of 500 kHz | 0.1607 | 0.1226 | 0.02445 | 0.002343 to 0.2087 (0.08109, 0.064) | extracted leaves, integrator schematic | signoff run, bench trim | met |
| trim_full_scale_seeds | <= 0.5 | % of 500 kHz | 0.1607 | 0.1226 | 0.02445 | 0.002343 to 0.2087 (0.08109, 0.064) | extracted leaves, integrator schematic | signoff run, bench trim | met |
| trim_code_margin | >= 4 | codes | 59 | 27 | 21 | 9 to 63 (35.47, 17) | extracted leaves, integrator schematic | signoff run, bench trim | met |
| trim_code_margin_seeds | >= 4 | codes | 59 | 27 | 21 | 9 to 63 (35.47, 17) | extracted leaves, integrator schematic | signoff run, bench trim | met |
| trim_drift | <= 1 | % of 500 kHz | 0.2878 |  |  |  | extracted leaves, integrator schematic | signoff run, bench trim | met |
| trim_untrimmed | >= 375 and <= 625 | kHz | 491.6 | 426.6 | 566.8 | 421.6 to 585.9 (496, 59) | extracted leaves, integrator schematic | signoff run, bench trim | met (stretch) |
| trim_untrimmed_seeds | >= 375 and <= 625 | kHz | 491.6 | 426.6 | 566.8 | 421.6 to 585.9 (496, 59) | extracted leaves, integrator schematic | signoff run, bench trim | met (stretch) |
| budget_integrator_supply | <= 9 | uA | 8.071 | 7.991 | 8.15 |  | schematic | signoff run, bench integrator | met (stretch) |
| budget_integrator_gain | >= 70 | dB | 84.69 | 84.69 | 82.87 |  | schematic | signoff run, bench integrator | met (stretch) |
| budget_integrator_slew | >= 1 | V/us | 1.221 | 1.117 | 1.338 |  | schematic | signoff run, bench integrator | met (stretch) |
| budget_integrator_clamp | <= 30 | pA | 1.261 | 1.222 | 3.69 |  | schematic | signoff run, bench integrator | met (stretch) |
| budget_detector_crowbar | <= 1.5 | uA | 0.6981 | 0.2447 | 1.467 |  | extracted | signoff run, bench detector | met (stretch) |
| budget_detector_delay | <= 60 | ns | 37.7 | 59.55 | 26.08 |  | extracted | signoff run, bench detector | met (stretch) |
| budget_oneshot_width | >= 980 and <= 1020 | ns | 1019 |  |  |  | extracted | signoff run, bench oneshot | met (stretch) |
| budget_oneshot_off_time | >= 300 and <= 450 | ns | 388.4 | 438.4 | 347.2 |  | extracted | signoff run, bench oneshot | met (stretch) |
| budget_oneshot_trigger | <= 20 | ns | 0.8066 | 1.493 | 0.585 |  | extracted | signoff run, bench oneshot | met (stretch) |
| budget_oneshot_supply | <= 2.5 | uA | 3.094 | 2.901 | 4.105 |  | extracted | signoff run, bench oneshot | missed (stretch) |
| budget_refsink_rout | >= 1 | GOhm | 1.787 | 2.168 | 1.366 |  | extracted | signoff run, bench refsink | met (stretch) |
| budget_refsink_leak | <= 40 | pA | 0.6112 | 0.61 | 0.7428 |  | extracted | signoff run, bench refsink | met (stretch) |
| budget_testmux_ron | <= 20 | kOhm | 1.13 | 4.034 | 0.7489 |  | extracted | signoff run, bench testmux | met (stretch) |
| budget_testmux_leak | <= 10 | pA | 0.3064 | 0.02081 | 7.245 |  | extracted | signoff run, bench testmux | met (stretch) |
| budget_testmux_dtest | <= 100 | ns | 5.422 | 7.984 | 4.211 |  | extracted | signoff run, bench testmux | met (stretch) |
| supply_every_corner | <= 24 | uA | 14.11 | 13.21 | 17.63 |  | extracted leaves, integrator schematic | signoff run, bench supply | met (stretch) |
| model_inl_match | <= 0.02 | % of f(1 uA) | 0.006443 | 0.001724 | 0.0007924 |  | model beside the transistor loop (extracted leaves, integrator schematic) | signoff run, bench model | met |
| model_ramp_inl | <= 0.5 | % of f(1 uA) | 0.03499 |  |  |  | model (parameters from extracted leaves, integrator schematic) | signoff run, bench model | met |
| model_accum | <= 0.1 | % of the counted charge | 0.03197 |  |  |  | model (parameters from extracted leaves, integrator schematic) | signoff run, bench model | met |
| model_overrange | <= 0 |  | 0 |  |  |  | model (parameters from extracted leaves, integrator schematic) | signoff run, bench model | met |
| model_full_scale | >= 375 and <= 625 | kHz | 491.5 | 426.6 | 566.8 |  | model (parameters from extracted leaves, integrator schematic) | signoff run, bench model_fs | met |

Mismatch: the lowest to highest of the 10 seeds at each corner where the row has seeds, with
their mean and standard deviation over all those seeds.

detector_delay holds for INT falling at the 1 uA slope, 0.2 V/us. At the 20 nA slope the
detector alone takes 144.9 ns at slow (signoff run, bench detector, extracted). The detector's delay does not enter the packet: it moves
when a packet starts, not the charge that the packet takes.

![full scale over corners, supply ends and seeds](full_scale.png)

## The model and the transistors

Signoff run, bench model, at each corner's nominal: the model (view model) beside the whole circuit on transistors (extracted leaves, integrator schematic) on the linearity row's input.

| input | tt: model / transistors, kHz | tt: INL model / transistors, % | slow: model / transistors, kHz | slow: INL model / transistors, % | fast: model / transistors, kHz | fast: INL model / transistors, % |
|---|---|---|---|---|---|---|
| 0.02 uA | 9.82205 / 9.82253 | +0.0000 / +0.0000 | 8.52344 / 8.52396 | +0.0000 / +0.0000 | 11.332 / 11.3325 | +0.0000 / +0.0000 |
| 0.25 uA | 122.776 / 122.78 | -0.0216 / -0.0212 | 106.551 / 106.556 | -0.0252 / -0.0247 | 141.628 / 141.631 | -0.0169 / -0.0168 |
| 0.5 uA | 245.609 / 245.615 | -0.0337 / -0.0331 | 213.161 / 213.169 | -0.0392 / -0.0384 | 283.305 / 283.309 | -0.0264 / -0.0263 |
| 1 uA | 491.544 / 491.582 | -0.0028 / +0.0036 | 426.598 / 426.613 | -0.0162 / -0.0145 | 566.829 / 566.832 | -0.0152 / -0.0160 |
| 1.2 uA | 589.872 / 589.879 | +0.0000 / +0.0000 | 512.002 / 512.011 | +0.0000 / +0.0000 | 680.3 / 680.309 | +0.0000 / +0.0000 |

| figure | tt | slow | fast |
|---|---|---|---|
| largest frequency difference at 20 nA, 0.5 uA, 1 uA, % (model_agreement) | 0.00764 | 0.006061 | 0.004407 |
| model INL at the five currents, % of f(1 uA) | 0.03367 | 0.03924 | 0.02639 |
| transistor INL at the five currents, % of f(1 uA) | 0.03309 | 0.03842 | 0.0263 |
| largest INL difference, % of f(1 uA) (model_inl_match) | 0.006443 | 0.001724 | 0.0007924 |
| term: V_trip follows VCM, which falls with the input through VCM's source resistance, packet's change 20 nA to 1.2 uA, % | -0.1903 | -0.1905 | -0.1894 |
| term: the sink's node steps with the virtual ground's error during the packet, packet's change 20 nA to 1.2 uA, % | +0.0938 | +0.0735 | +0.1186 |
| term: the sink's charge at the packet's edges, packet's change 20 nA to 1.2 uA, % | -0.0188 | -0.0169 | -0.0221 |
| term: T_P against the off-time before the packet (the packet rate), packet's change 20 nA to 1.2 uA, % | -0.0009 | -0.0019 | +0.0014 |
| term: the sink's output resistance, packet's change 20 nA to 1.2 uA, % | +0.0003 | +0.0003 | +0.0004 |
| term: the OTA's finite DC gain, packet's change 20 nA to 1.2 uA, % | +0.0001 | +0.0001 | +0.0002 |

The model's linearity ramp at tt, 119 currents from 20 nA to 1.2 uA: INL 0.03499% of f(1 uA) against the endpoint line (row model_ramp_inl; the plot under Transfer and gain).

The accumulation record at tt (1 s of a battery-current profile with steps, a 1 kHz ripple and an over-range burst, counted by the counter in Verilator): counted charge within 0.03197% of the input clipped at the model's saturation (bound 0.1004%, row model_accum), 15.44 nC lost to the IIN clamp in the burst by design, 0 wrong OVERRANGE readings (row model_overrange).

## Detector thresholds

Static thresholds of the detector on its internal input (DET_IN at DET_OUT's edge, slow ramp) and as a tester reads them on ATEST and DTEST: signoff run, bench hysteresis, extracted leaves, nominal at each corner and 10 seeds.

| corner | V_L, mV | V_H, mV | hysteresis, mV | tester's V_L, mV | tester's V_H, mV | seeds: V_L | seeds: V_H |
|---|---|---|---|---|---|---|---|
| tt | 885.4 | 945.7 | 60.3 | 884.7 | 946.8 | 881.7 to 895.3 | 943 to 954.6 |
| slow | 753 | 808.8 | 55.79 | 751.8 | 810.1 | 748.7 to 764 | 806.1 to 818 |
| fast | 1025 | 1091 | 65.36 | 1025 | 1092 | 1022 to 1034 | 1088 to 1099 |

![detector thresholds and hysteresis](thresholds.png)

## Pulse width against supply

T_P in ns on the drawn one-shot's own bench (signoff run of signoff/gietally_oneshot.toml, bench oneshot, extracted), at each supply of its rows, at the three corners and the six crossings.

| corner | 1.62 V | 1.71 V | 1.80 V | 1.89 V | 1.98 V | change over the supply range |
|---|---|---|---|---|---|---|
| tt | 1021 | 1020 | 1019 | 1019 | 1018 | -0.29% |
| slow | 1174 |  |  |  | 1172 | -0.22% |
| fast | 889.2 |  |  |  | 884 | -0.59% |
| ff_lowv | 889.2 |  |  |  | 884 | -0.59% |
| ss_rclow | 887.1 |  |  |  | 884.2 | -0.32% |
| ff_rchigh | 1175 |  |  |  | 1170 | -0.41% |
| sf | 1021 |  |  |  | 1019 | -0.18% |
| fs | 1034 |  |  |  | 1028 | -0.56% |
| ss_highv | 1173 |  |  |  | 1170 | -0.24% |

![T_P against supply](pulse_width.png)

## Counter interface and timing

Every output changes on CLK's rising edge. A rising edge of PULSE at the pin is counted two to
three cycles later (its synchroniser), in the window that holds that cycle; while EN stays high
the windows run back to back, so every edge counts in exactly one window, and the charge of a
window is COUNT * Q. A fuel gauge sums COUNT * Q_cal over its windows, with Q_cal from a one-time
calibration. In a window's last cycle the count goes to COUNT and READY rises; the host then has
one whole window (WINDOW cycles) to read COUNT and the flags and pulse ACK for one cycle, or
OVERRUN rises and COUNT holds the newer window. An ACK in the latch cycle leaves READY high for
the new COUNT. OVERRANGE rises when PULSE re-fires after less than 5 cycles low. Inside the input
range (to 1.2 uA) PULSE stays low for at least 5 cycles. Above it, OVERRANGE can rise before the
rate saturates, while COUNT is still I/Q: from the current at which the period less T_P falls under 500 ns, Q / (T_P + 500 ns): 1.34 / 1.40 / 1.28 uA at tt / slow / fast (Q and T_P of the model's parameters above, trim code 64). A raised OVERRANGE says that the
input went above its range, not that charge was lost; charge goes uncounted only once the rate
saturates, above about 1.45 uA.

Timing at the pins, against CLK's rising edge at the CLK pin (flow/constraint.sdc): EN, WINDOW and
ACK may arrive up to 30 ns after the edge and must hold 1 ns after it; COUNT, READY, OVERRUN and
OVERRANGE are valid 30 ns before the next edge and hold 0.5 ns after it, into 10 fF; PULSE and
RST_N are asynchronous (a 5 ns wire bound into the first flip-flop of each synchroniser). The
counter meets this at the slow and the fast corner of the cells with a 5% derate:

| figure | value | run |
|---|---|---|
| logic bench failures | 0 | signoff run, bench logic (Icarus) |
| unknown outputs after reset | 0 | signoff run, bench logic (Icarus) |
| routing and antenna violations | 0 | signoff run, bench flow |
| setup slack, slow / fast | 4.402 / 4.842 ns | signoff run, bench flow (OpenSTA, routed, 5% derate) |
| hold slack, slow / fast | 0.4975 / 0.2204 ns | signoff run, bench flow |
| cells / flip-flops | 525 / 73 | signoff run, bench flow |
| cell area | 5300 um2 | signoff run, bench flow |
| power at 10 MHz, PULSE at 500 kHz, typical 1.80 V | 9.515 uW (5.286 uA; clock tree 3.717 uW) | signoff run, bench flow |

## Supply current

At 1 uA of input, tt: the analog core draws 14.11 uA (row supply_current, signoff run, bench supply, extracted leaves, including the 2 uA of I_REF drawn from VDD), and the counter 5.286 uA at 10 MHz (bench flow: power at typical over 1.80 V, PULSE at 500 kHz), 19.39 uA in all. The specification's row judges the core (limit 24 uA, budget 16 uA, design review R11); the counter's figure is within the counter's target of 6 uA. Its flip-flops sit in groups behind latch-based clock gates, each opened only in the cycles in which the group can change: four flip-flops and two gates take every clock edge.

## Gain trim

The code on TRIM6..TRIM0 adds units to C_OS: Q = (I_SINK / I_OS) (C_BASE + C_ARRAY(code)) V_trip, so
a higher code lengthens T_P and lowers f. Bit k switches 2^k unit capacitors (1 um x 1 um) to VSS by
its own NMOS; an off bit's units float. Each step moves f by 0.2% to 0.5%, and a part's step is its
own: the small units spread more with the MIM corner than C_BASE does, so the code comes from that
part's own bit weights, never from a typical step.

Pins: static CMOS inputs. Each has a pull of about 26 nA, a current source copied from I_REF, so it
stops with the bias and draws nothing once the pin is driven to its own level: TRIM6 is pulled up
and TRIM5..TRIM0 down, so that a part powered with the pins open runs at code 64: the startup
row's power-up runs with the pins open, settles within that row, and reads code 64 on the pins at
its end (row trim_pulls_code). A pin driven against its pull draws its 26 nA.

The tester's procedure:

1. Bit weights: TEST = 1, ATEST at VDD, input off. For code 0 and each bit alone (1, 2, 4, ..., 64):
   set the code with the one-shot at rest, wait 2 us, pull ATEST low for 150 ns and time the one
   PULSE that follows: T(code). w_k = T(2^k) - T(0).
2. Untrimmed rate: TEST = 0, 1 uA into IIN, code 64: count PULSE, f_64.
3. Code: the one of the 128 whose T(c) = T(0) + the weights of c's bits is nearest
   T(64) f_64 / 500 kHz.
4. Apply the code and count again; the host then holds the code from its own memory.

![f against code](trim.png)

The tester's trim of each part (signoff run, bench trim, extracted leaves, the integrator schematic): the bit weights timed at PULSE in test mode, f at 1 uA at code 64, the code from that part's weights, f at that code; nominal at each corner at its own supply and 10 seeds at each (rows trim_full_scale, at most 0.5%, and trim_code_margin, at least 4):

| corner | f at code 64, kHz | code | margin | f trimmed, kHz | error, % | seeds: code | seeds: smallest margin | seeds: error, % |
|---|---|---|---|---|---|---|---|---|
| tt | 491.6 | 59 | 59 | 500.8 | 0.161 | 56 to 68 | 56 | 0.006292 to 0.1708 |
| slow | 426.6 | 27 | 27 | 499.39 | 0.123 | 24 to 34 | 24 | 0.01338 to 0.2087 |
| fast | 566.8 | 106 | 21 | 499.88 | 0.0245 | 101 to 118 | 9 | 0.002343 to 0.1891 |

A part trimmed at tt, 1.80 V, 27 C (code 59), then run at the ends of supply and temperature (bench trim at tt, row trim_drift, at most 1.0%): largest error 0.288%.

| condition | f, kHz | error, % |
|---|---|---|
| 1.62 V, 27 C | 499.77 | 0.0458 |
| 1.98 V, 27 C | 501.44 | 0.288 |
| 1.80 V, 0 C | 500.8 | 0.16 |
| 1.80 V, 70 C | 500.78 | 0.156 |

Each code step's change of f, from T_P at code 0 and with each bit alone on the drawn one-shot (signoff run of signoff/gietally_oneshot.toml, bench oneshot with trim_steps = 1, extracted; rows trim_step_min and trim_step_max, 0.05% to 0.6%), at the three corners and the six crossings:

| corner | T_P at code 0, ns | T_P(127) / T_P(0) | smallest step, % of f | largest step, % of f |
|---|---|---|---|---|
| fast | 702.3 | 1.514 | 0.212 | 0.411 |
| ff_lowv | 707.3 | 1.51 | 0.211 | 0.409 |
| ff_rchigh | 875.8 | 1.667 | 0.301 | 0.522 |
| fs | 797.8 | 1.578 | 0.283 | 0.454 |
| sf | 785.9 | 1.59 | 0.252 | 0.468 |
| slow | 878.7 | 1.667 | 0.312 | 0.524 |
| ss_highv | 875.4 | 1.667 | 0.311 | 0.526 |
| ss_rclow | 704.6 | 1.513 | 0.235 | 0.405 |
| tt | 786.4 | 1.588 | 0.27 | 0.461 |

## Test mode

1. Set TEST = 1. The integrator path opens (INT no longer drives the detector), the reference sink
   is steered to its dump (no packet reaches IIN), ATEST drives the detector's input through the
   test mux, and DTEST carries the detector's output: high above V_H, low below V_L.
2. Thresholds: ramp ATEST up at 10 mV/us or slower from VDD/2 - 150 mV to VDD/2 + 200 mV; ATEST
   at DTEST's rising 50% edge is V_H. Ramp down; the falling edge gives V_L. The hysteresis is
   V_H - V_L. With 15 pF on DTEST these readings agree with the internal static thresholds
   within the test_thresholds row (table above).
3. Pulse width: hold ATEST below V_L. The one-shot fires, and re-fires after each minimum
   off-time while the detector asks: PULSE is high for T_P and low for t_OFF. Time both on PULSE
   (15 pF of tester load on PULSE moves T_P by 0%: bench oneshot, tt, extracted). The packet is Q = I_SINK * T_P with
   I_SINK = I_REF.
4. Set TEST = 0 and ATEST to a rail. The loop restarts: the rate is within 1% of its settled
   value within the startup row's time (table above).

## Area

| part | area, um2 | source |
|---|---|---|
| gietally_detector | 201.0 | signoff run of signoff/gietally_detector.toml (drawn) |
| gietally_oneshot | 4073.0 | signoff run of signoff/gietally_oneshot.toml (drawn) |
| gietally_refsink | 2992.6 | signoff run of signoff/gietally_refsink.toml (drawn) |
| gietally_testmux | 210.4 | signoff run of signoff/gietally_testmux.toml (drawn) |
| the drawn core (four leaves) | 7477.0 | sum |
| gietally_counter | 5300 | the counter's flow (bench flow), cell area |
| gietally_integrator | not drawn | schematic only: its C_F (5 pF MIM, about 2500 um2) and C_C dominate it |

![the drawn leaves](layout.png)

## Open items

From signoff/pending, as committed with this datasheet:

| item | what is open |
|---|---|
| budget_oneshot_supply | the one-shot draws 3.09 / 2.90 / 4.10 uA (tt / slow / fast, oneshot bench at 500 kHz, extracted, with its trim array and pulls) against its 2.5 uA budget; the core's supply_current row is met (14.1 uA at tt against 24 uA) |
| ci_cost | the last clean-clone .ci/run took 197.9 CPU-minutes, 125 units of the 95.0 s yardstick (timed alone on the same machine), against at most 120 (122 units for the same circuit an hour before, without the detector's corner rows: runs vary by about 3%): the trim bench (28 units at 33 points), the one-shot's bits at its nine corners and the ninth corner of each leaf's configuration (crossing ss_highv) came in on top of the savings made (full_scale 21 us, supply 23 us, one startup run fewer a corner, two printed rows to make targets); the next lever is a cheaper trim bench run A (its test-mode pulses) |
| gietally_integrator:spec:ota_phase_margin | the integrator is not drawn yet, so its row cannot be judged on an extracted netlist |
| drawn_integrator | the integrator is not drawn yet (layout/draw_core.py draws the other four leaves); every whole-circuit row runs it as a schematic |
| power_down | pin PD, its block states and the rows pd_current, pd_current_stretch, pd_quiet, pd_wake and pd_no_burst (bench powerdown), the model's power-down and the planted fault in the power-down part are not built yet |

## Where the figures come from

Every figure above comes from the last `signoff run` of each configuration, made by `.ci/run` on a clean clone (build/signoff/NAME: report.json, spec/values.csv and each run's folder and log), read by doc/make_datasheet.py and doc/make_plots.py. Open items are listed in signoff/pending.

| configuration | verdict | what it judges |
|---|---|---|
| signoff/gietally.toml | PASS | the whole circuit's rows, the model, the counter's benches and flow, the faults |
| signoff/gietally_detector.toml | PASS | the drawn leaf: DRC, LVS, extraction, its own rows |
| signoff/gietally_oneshot.toml | PASS | the drawn leaf: DRC, LVS, extraction, its own rows |
| signoff/gietally_refsink.toml | PASS | the drawn leaf: DRC, LVS, extraction, its own rows |
| signoff/gietally_testmux.toml | PASS | the drawn leaf: DRC, LVS, extraction, its own rows |
