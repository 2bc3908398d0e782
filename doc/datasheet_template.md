# gietally datasheet

{{generated}}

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

{{model_params}}

Before trim the full scale spreads with the MIM capacitor's corners and the mirror's mismatch
(table below: full_scale). Above about 1.45 uA the one-shot re-fires after each minimum off-time
t_OFF, the rate saturates near 1/(T_P + t_OFF), the excess input charge flows through the IIN
clamp uncounted, and the counter raises OVERRANGE.

![frequency and INL against input current](transfer.png)

## Specified figures

Each row of the specification and of the project, with its limit, its figure at each corner, the
spread of its fixed mismatch seeds, its view and the run that made it.

{{rows}}

Mismatch: the lowest to highest of the 10 seeds at each corner where the row has seeds, with
their mean and standard deviation over all those seeds.

detector_delay holds for INT falling at the 1 uA slope, 0.2 V/us. At the 20 nA slope the
detector alone takes {{delay_20n}}. The detector's delay does not enter the packet: it moves
when a packet starts, not the charge that the packet takes.

![full scale over corners, supply ends and seeds](full_scale.png)

## The model and the transistors

{{model}}

## Detector thresholds

{{thresholds}}

![detector thresholds and hysteresis](thresholds.png)

## Pulse width against supply

{{pulse_width}}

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
rate saturates, while COUNT is still I/Q: {{overrange_onset}}. A raised OVERRANGE says that the
input went above its range, not that charge was lost; charge goes uncounted only once the rate
saturates, above about 1.45 uA.

Timing at the pins, against CLK's rising edge at the CLK pin (flow/constraint.sdc): EN, WINDOW and
ACK may arrive up to 30 ns after the edge and must hold 1 ns after it; COUNT, READY, OVERRUN and
OVERRANGE are valid 30 ns before the next edge and hold 0.5 ns after it, into 10 fF; PULSE and
RST_N are asynchronous (a 5 ns wire bound into the first flip-flop of each synchroniser). The
counter meets this at the slow and the fast corner of the cells with a 5% derate:

{{counter}}

## Supply current

{{supply}}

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

{{trim}}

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
   ({{tp_15p}}). The packet is Q = I_SINK * T_P with
   I_SINK = I_REF.
4. Set TEST = 0 and ATEST to a rail. The loop restarts: the rate is within 1% of its settled
   value within the startup row's time (table above).

## Area

{{area}}

![the drawn leaves](layout.png)

## Open items

{{open_items}}

## Where the figures come from

{{sources}}
