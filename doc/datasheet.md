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
capacitor C_OS (cap_mim_m3_1, 19.63 um x 19.63 um), and the one-shot's trip voltage V_trip, which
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

Analog core, `gietally_top VDD VSS VCM IIN IREF TEST ATEST DTEST PULSE`:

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
| OVERRANGE | output | sticky: PULSE was low for fewer than 5 cycles before an edge: the input is above range |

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
The model's parameters at each corner, from the block benches of the model bench:

Signoff run, bench model, at each corner's nominal: block benches on the extracted leaves (the integrator's schematic); the parameter file in full is params.txt in each run's folder.

| parameter | unit | tt | slow | fast |
|---|---|---|---|---|
| C_F, the integrator's capacitor | pF | 5.0009 | 5.5954 | 4.4338 |
| I_0, the integrator's current at zero input | pA | 4.7284 | 3.9535 | 7.204 |
| V_L, the detector's low threshold | mV | 885.62 | 753.12 | 1025.4 |
| V_H, the detector's high threshold | mV | 944.38 | 807.38 | 1090.1 |
| the detector's delay at full scale | ns | 37.573 | 58.834 | 26.671 |
| T_P, the packet's width | ns | 1000.4 | 1121.8 | 888.71 |
| t_OFF, the one-shot's minimum off-time | ns | 383.69 | 435.19 | 341.36 |
| I_SINK | uA | 1.9999 | 1.9999 | 1.9999 |
| Q, the packet | fC | 1999.9 | 2242.9 | 1776.2 |
| T_P's change with VCM | ns/mV | 1.606 | 1.8036 | 1.4182 |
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
| linearity | <= 0.5 | % of f(1 uA) | 0.03289 | 0.03791 | 0.02652 |  | extracted leaves, integrator schematic | signoff run, bench linearity | met |
| full_scale | >= 375 and <= 625 | kHz | 499.3 to 501 | 446.2 to 447.3 | 560.3 to 563.2 | 439.2 to 576 (505.4, 48) | extracted leaves, integrator schematic | signoff run, bench full_scale | met |
| zero_input | <= 1000 | pA | 4.62 | 3.698 | 7.523 | 0.3149 to 22.23 (11.11, 5.9) | extracted leaves, integrator schematic | signoff run, bench zero_input | met |
| detector_delay | <= 100 | ns |  | 61.46 |  |  | extracted leaves, integrator schematic | signoff run, bench detector_delay | met |
| hysteresis | >= 30 and <= 80 | mV | 59.86 | 55.23 | 65.7 | 54.77 to 66.31 (60.37, 4.3) | extracted leaves, integrator schematic | signoff run, bench hysteresis | met |
| test_thresholds | <= 5 | mV | 0.9055 | 1.142 | 1.397 | 0.8779 to 1.44 (1.159, 0.21) | extracted leaves, integrator schematic | signoff run, bench hysteresis | met |
| ota_phase_margin | >= 55 | deg | 67.64 | 69.02 | 65.71 |  | extracted leaves, integrator schematic | signoff run, bench ota_loop | met |
| supply_current | <= 24 | uA | 13.96 |  |  |  | extracted leaves, integrator schematic | signoff run, bench supply | met |
| inl_stretch | <= 0.1 | % of f(1 uA) | 0.03289 |  |  |  | extracted leaves, integrator schematic | signoff run, bench linearity | met (stretch) |
| zero_input_stretch | <= 200 | pA | 4.62 | 3.698 | 7.523 | 0.3149 to 22.23 (11.11, 5.9) | extracted leaves, integrator schematic | signoff run, bench zero_input | met (stretch) |
| function_typical | >= 237.5 and <= 262.5 | kHz | 250 |  |  |  | extracted leaves, integrator schematic | signoff run, bench steps | met |
| function_corners | <= 1 | % | 0.06802 | 0.07848 | 0.05431 |  | extracted leaves, integrator schematic | signoff run, bench steps | met |
| startup | <= 50 | us | 16.71 to 19.12 | 17.17 to 22.34 | 12.84 to 19.73 |  | extracted leaves, integrator schematic | signoff run, bench startup | met |
| model_agreement | <= 1 | % | 0.004186 | 0.005576 | 0.00404 |  | model beside the transistor loop (extracted leaves, integrator schematic) | signoff run, bench model | met |
| logic_bench | <= 0 |  | 0 |  |  |  | RTL (Icarus), with the model | signoff run, bench logic | met |
| logic_reset | <= 0 |  | 0 |  |  |  | RTL (Icarus), with the model | signoff run, bench logic | met |
| flow_routed | <= 0 |  | 0 |  |  |  | routed (OpenROAD, OpenSTA) | signoff run, bench flow | met |
| flow_setup_slow | >= 0 | ns | 4.402 |  |  |  | routed (OpenROAD, OpenSTA) | signoff run, bench flow | met |
| flow_hold_slow | >= 0 | ns | 0.4975 |  |  |  | routed (OpenROAD, OpenSTA) | signoff run, bench flow | met |
| flow_setup_fast | >= 0 | ns | 4.842 |  |  |  | routed (OpenROAD, OpenSTA) | signoff run, bench flow | met |
| flow_hold_fast | >= 0 | ns | 0.2204 |  |  |  | routed (OpenROAD, OpenSTA) | signoff run, bench flow | met |
| flow_derate | >= 5 | % | 5 |  |  |  | routed (OpenROAD, OpenSTA) | signoff run, bench flow | met |
| packet_spread | <= 0.5 | % of the median T_P | 0.0001147 to 0.0003453 | 0.0002341 to 0.0002513 | 0.0002507 to 0.0006976 | 3.507e-08 to 0.0007185 (0.0002424, 0.00018) | extracted leaves, integrator schematic | signoff run, bench full_scale | met |
| packet_spread_seeds | <= 0.5 | % of the median T_P | 0.0001147 to 0.0003453 | 0.0002341 to 0.0002513 | 0.0002507 to 0.0006976 | 3.507e-08 to 0.0007185 (0.0002424, 0.00018) | extracted leaves, integrator schematic | signoff run, bench full_scale | met |
| budget_integrator_supply | <= 9 | uA | 8.071 | 7.991 | 8.15 |  | schematic | signoff run, bench integrator | met (stretch) |
| budget_integrator_gain | >= 70 | dB | 84.69 | 84.69 | 82.87 |  | schematic | signoff run, bench integrator | met (stretch) |
| budget_integrator_slew | >= 1 | V/us | 1.221 | 1.117 | 1.338 |  | schematic | signoff run, bench integrator | met (stretch) |
| budget_integrator_clamp | <= 30 | pA | 1.261 | 1.222 | 3.69 |  | schematic | signoff run, bench integrator | met (stretch) |
| budget_detector_crowbar | <= 1.5 | uA | 0.6987 | 0.2454 | 1.457 |  | extracted | signoff run, bench detector | met (stretch) |
| budget_detector_delay | <= 60 | ns | 37.57 | 58.83 | 26.67 |  | extracted | signoff run, bench detector | met (stretch) |
| budget_oneshot_width | >= 980 and <= 1020 | ns | 1001 |  |  |  | extracted | signoff run, bench oneshot | met (stretch) |
| budget_oneshot_off_time | >= 300 and <= 450 | ns | 388.7 | 438.6 | 347.4 |  | extracted | signoff run, bench oneshot | met (stretch) |
| budget_oneshot_trigger | <= 20 | ns | 0.8066 | 1.493 | 0.585 |  | extracted | signoff run, bench oneshot | met (stretch) |
| budget_oneshot_supply | <= 2.5 | uA | 2.97 | 2.779 | 3.99 |  | extracted | signoff run, bench oneshot | missed (stretch) |
| budget_refsink_rout | >= 1 | GOhm | 1.787 | 2.168 | 1.366 |  | extracted | signoff run, bench refsink | met (stretch) |
| budget_refsink_leak | <= 40 | pA | 0.6112 | 0.61 | 0.7428 |  | extracted | signoff run, bench refsink | met (stretch) |
| budget_testmux_ron | <= 20 | kOhm | 1.13 | 4.034 | 0.7489 |  | extracted | signoff run, bench testmux | met (stretch) |
| budget_testmux_leak | <= 10 | pA | 0.3064 | 0.02081 | 7.245 |  | extracted | signoff run, bench testmux | met (stretch) |
| budget_testmux_dtest | <= 100 | ns | 5.422 | 7.984 | 4.211 |  | extracted | signoff run, bench testmux | met (stretch) |
| overrange_never_falls | <= 1 | % | 0.08728 |  |  |  | extracted leaves, integrator schematic | signoff run, bench overrange | met (stretch) |
| supply_every_corner | <= 24 | uA | 13.96 | 13.08 | 17.28 |  | extracted leaves, integrator schematic | signoff run, bench supply | met (stretch) |
| detector_delay_every_corner | <= 100 | ns | 37.71 | 61.46 | 25.79 |  | extracted leaves, integrator schematic | signoff run, bench detector_delay | met (stretch) |
| model_inl_match | <= 0.02 | % of f(1 uA) | 0.0003972 | 0.0007358 | 0.0004329 |  | model beside the transistor loop (extracted leaves, integrator schematic) | signoff run, bench model | met |
| model_ramp_inl | <= 0.5 | % of f(1 uA) | 0.03478 |  |  |  | model (parameters from extracted leaves, integrator schematic) | signoff run, bench model | met |
| model_accum | <= 0.1 | % of the counted charge | 0.03154 |  |  |  | model (parameters from extracted leaves, integrator schematic) | signoff run, bench model | met |
| model_overrange | <= 0 |  | 0 |  |  |  | model (parameters from extracted leaves, integrator schematic) | signoff run, bench model | met |
| model_full_scale | >= 375 and <= 625 | kHz | 500.4 | 446.2 | 563.2 |  | model (parameters from extracted leaves, integrator schematic) | signoff run, bench model_fs | met |

Mismatch: the lowest to highest of the 10 seeds at each corner where the row has seeds, with
their mean and standard deviation over all those seeds.

![full scale over corners, supply ends and seeds](full_scale.png)

## The model and the transistors

Signoff run, bench model, at each corner's nominal: the model (view model) beside the whole circuit on transistors (extracted leaves, integrator schematic) on the linearity row's input.

| input | tt: model / transistors, kHz | tt: INL model / transistors, % | slow: model / transistors, kHz | slow: INL model / transistors, % | fast: model / transistors, kHz | fast: INL model / transistors, % |
|---|---|---|---|---|---|---|
| 0.02 uA | 9.99837 / 9.99878 | +0.0000 / +0.0000 | 8.91396 / 8.91445 | +0.0000 / +0.0000 | 11.2598 / 11.2603 | +0.0000 / +0.0000 |
| 0.25 uA | 124.98 / 124.983 | -0.0213 / -0.0211 | 111.433 / 111.436 | -0.0248 / -0.0243 | 140.726 / 140.729 | -0.0173 / -0.0170 |
| 0.5 uA | 250.016 / 250.021 | -0.0333 / -0.0329 | 222.924 / 222.93 | -0.0386 / -0.0379 | 281.504 / 281.506 | -0.0267 / -0.0265 |
| 1 uA | 500.37 / 500.374 | -0.0010 / -0.0014 | 446.166 / 446.17 | -0.0085 / -0.0087 | 563.225 / 563.225 | -0.0160 / -0.0164 |
| 1.2 uA | 600.451 / 600.458 | +0.0000 / +0.0000 | 535.447 / 535.452 | +0.0000 / +0.0000 | 675.979 / 675.983 | +0.0000 / +0.0000 |

| figure | tt | slow | fast |
|---|---|---|---|
| largest frequency difference at 20 nA, 0.5 uA, 1 uA, % (model_agreement) | 0.004186 | 0.005576 | 0.00404 |
| model INL at the five currents, % of f(1 uA) | 0.03326 | 0.03864 | 0.02671 |
| transistor INL at the five currents, % of f(1 uA) | 0.03289 | 0.03791 | 0.02652 |
| largest INL difference, % of f(1 uA) (model_inl_match) | 0.0003972 | 0.0007358 | 0.0004329 |
| term: V_trip follows VCM, which falls with the input through VCM's source resistance, packet's change 20 nA to 1.2 uA, % | -0.1902 | -0.1902 | -0.1893 |
| term: the sink's node steps with the virtual ground's error during the packet, packet's change 20 nA to 1.2 uA, % | +0.0953 | +0.0766 | +0.1179 |
| term: the sink's charge at the packet's edges, packet's change 20 nA to 1.2 uA, % | -0.0192 | -0.0175 | -0.0216 |
| term: T_P against the off-time before the packet (the packet rate), packet's change 20 nA to 1.2 uA, % | -0.0007 | -0.0022 | -0.0002 |
| term: the sink's output resistance, packet's change 20 nA to 1.2 uA, % | +0.0003 | +0.0003 | +0.0004 |
| term: the OTA's finite DC gain, packet's change 20 nA to 1.2 uA, % | +0.0001 | +0.0001 | +0.0002 |

The model's linearity ramp at tt, 119 currents from 20 nA to 1.2 uA: INL 0.03478% of f(1 uA) against the endpoint line (row model_ramp_inl; the plot under Transfer and gain).

The accumulation record at tt (1 s of a battery-current profile with steps, a 1 kHz ripple and an over-range burst, counted by the counter in Verilator): counted charge within 0.03154% of the input clipped at the model's saturation (bound 0.1004%, row model_accum), 15.51 nC lost to the IIN clamp in the burst by design, 0 wrong OVERRANGE readings (row model_overrange).

## Detector thresholds

Static thresholds of the detector on its internal input (DET_IN at DET_OUT's edge, slow ramp) and as a tester reads them on ATEST and DTEST: signoff run, bench hysteresis, extracted leaves, nominal at each corner and 10 seeds.

| corner | V_L, mV | V_H, mV | hysteresis, mV | tester's V_L, mV | tester's V_H, mV | seeds: V_L | seeds: V_H |
|---|---|---|---|---|---|---|---|
| tt | 885.4 | 945.3 | 59.86 | 884.6 | 946.2 | 880.6 to 890.4 | 940.1 to 950.3 |
| slow | 753 | 808.2 | 55.23 | 751.8 | 809.3 | 747.7 to 758.8 | 802.8 to 813.6 |
| fast | 1025 | 1091 | 65.7 | 1025 | 1092 | 1021 to 1029 | 1086 to 1095 |

![detector thresholds and hysteresis](thresholds.png)

## Pulse width against supply

T_P in ns on the drawn one-shot's own bench (signoff run of signoff/gietally_oneshot.toml, bench oneshot, extracted), at each supply of its rows, at the three corners and the five crossings.

| corner | 1.62 V | 1.71 V | 1.80 V | 1.89 V | 1.98 V | change over the supply range |
|---|---|---|---|---|---|---|
| tt | 1003 | 1002 | 1001 | 1001 | 1000 | -0.30% |
| slow | 1123 |  |  |  | 1120 | -0.24% |
| fast | 894.9 |  |  |  | 889.6 | -0.59% |
| ff_lowv | 894.9 |  |  |  | 889.6 | -0.59% |
| ss_rclow | 892.4 |  |  |  | 889.5 | -0.33% |
| ff_rchigh | 1124 |  |  |  | 1120 | -0.43% |
| sf | 1003 |  |  |  | 1001 | -0.19% |
| fs | 1015 |  |  |  | 1009 | -0.58% |

![T_P against supply](pulse_width.png)

## Counter interface and timing

Every output changes on CLK's rising edge. A rising edge of PULSE at the pin is counted two to
three cycles later (its synchroniser), in the window that holds that cycle; while EN stays high
the windows run back to back, so every edge counts in exactly one window, and the charge of a
window is COUNT * Q. A fuel gauge sums COUNT * Q_cal over its windows, with Q_cal from a one-time
calibration. In a window's last cycle the count goes to COUNT and READY rises; the host then has
one whole window (WINDOW cycles) to read COUNT and the flags and pulse ACK for one cycle, or
OVERRUN rises and COUNT holds the newer window. An ACK in the latch cycle leaves READY high for
the new COUNT. OVERRANGE rises when PULSE re-fires after less than 5 cycles low: below about
1.45 uA the one-shot's off-time leaves PULSE low for at least 5 cycles.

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

At 1 uA of input, tt: the analog core draws 13.96 uA (row supply_current, signoff run, bench supply, extracted leaves, including the 2 uA of I_REF drawn from VDD), and the counter 5.286 uA at 10 MHz (bench flow: power at typical over 1.80 V, PULSE at 500 kHz), 19.25 uA in all. The specification's row judges the core (limit 24 uA, budget 16 uA, design review R11); the counter's figure is within the counter's target of 6 uA. Its flip-flops sit in groups behind latch-based clock gates, each opened only in the cycles in which the group can change: four flip-flops and two gates take every clock edge.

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
| gietally_detector | 135.7 | signoff run of signoff/gietally_detector.toml (drawn) |
| gietally_oneshot | 3049.6 | signoff run of signoff/gietally_oneshot.toml (drawn) |
| gietally_refsink | 2992.6 | signoff run of signoff/gietally_refsink.toml (drawn) |
| gietally_testmux | 210.4 | signoff run of signoff/gietally_testmux.toml (drawn) |
| the drawn core (four leaves) | 6388.3 | sum |
| gietally_counter | 5300 | the counter's flow (bench flow), cell area |
| gietally_integrator | not drawn | schematic only: its C_F (5 pF MIM, about 2500 um2) and C_C dominate it |

![the drawn leaves](layout.png)

## Open items

From signoff/pending, as committed with this datasheet:

| item | what is open |
|---|---|
| budget_oneshot_supply | the one-shot draws 2.97 / 2.78 / 3.99 uA (tt / slow / fast, oneshot bench, extracted) against its 2.5 uA budget; the core's supply_current row is met (14.0 uA at tt against 24 uA) |
| gietally_integrator:spec:ota_phase_margin | the integrator is not drawn yet, so its row cannot be judged on an extracted netlist |
| drawn_integrator | the integrator is not drawn yet (layout/draw_core.py draws the other four leaves); every whole-circuit row runs it as a schematic |
| gain_trim | the tester-driven gain trim held in pins (TRIM6..TRIM0, a C_OS array, the trim bench and its rows trim_full_scale, trim_code_margin, trim_drift, trim_step, and start-up with the pins open) is not built yet |

## Where the figures come from

Every figure above comes from the last `signoff run` of each configuration, made by `.ci/run` on a clean clone (build/signoff/NAME: report.json, spec/values.csv and each run's folder and log), read by doc/make_datasheet.py and doc/make_plots.py. Open items are listed in signoff/pending.

| configuration | verdict | what it judges |
|---|---|---|
| signoff/gietally.toml | PASS | the whole circuit's rows, the model, the counter's benches and flow, the faults |
| signoff/gietally_detector.toml | PASS | the drawn leaf: DRC, LVS, extraction, its own rows |
| signoff/gietally_oneshot.toml | PASS | the drawn leaf: DRC, LVS, extraction, its own rows |
| signoff/gietally_refsink.toml | PASS | the drawn leaf: DRC, LVS, extraction, its own rows |
| signoff/gietally_testmux.toml | PASS | the drawn leaf: DRC, LVS, extraction, its own rows |
