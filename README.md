# gietally

gietally is the coulomb-counting front end of a battery fuel gauge on SKY130: a
charge-balancing current-to-frequency converter with a gated counter. Every packet of charge
that the sense node receives is paid back by one reference packet of 2 pC, so the pulse rate
is f = I_IN / Q: 1 uA full scale gives 500 kHz, with 0.5% of full scale INL, from 1.62 to
1.98 V and 0 to 70 C. The packet is ratiometric, Q = (I_SINK / I_OS) * C_OS * VCM: a mirror
ratio, a MIM capacitor and the common-mode voltage, with no term from VDD or I_REF. A tester trims
each part's gain to 500 kHz through the pins TRIM6..TRIM0, which add 1 um MIM units to C_OS; weak
pulls hold code 64 while the pins are open.

The analog core is hand-written ngspice SPICE in five blocks on the kit's transistors,
capacitors and resistors. Four of them, the detector, one-shot, reference sink and test mux, are
drawn by one klayout.db script (layout/draw_core.py), checked by DRC and LVS, and simulated
extracted in every whole-circuit row; the integrator stays schematic. The counter
(rtl/gietally_counter.sv) is synthesisable SystemVerilog, checked by a self-checking bench around
the real-number model of the core (model/gietally_afe.sv) and taken through the kit's OpenROAD
flow on sky130_fd_sc_hd (flow/). The datasheet (doc/datasheet.md) is generated from the last CI
run.

```
 IIN o--+---------- C_F 5 pF ----------+                 IREF o (2 uA)
 (sense)|                              |                      |
        +--(-)                         |        +-------------v-------------+
 VCM o-----(+) gietally_integrator ----+ INT    | gietally_refsink          |
        |      two-stage Miller OTA    |        | cascoded NMOS mirror:     |
        |      lvt PMOS input pair     |        | I_SINK 2 uA, I_OS, I_CMP, |
        +-- clamp IIN..VCM             |        | I_B; make-before-break    |
        |                              v        | steering IIN <-> VCM      |
        |   ATEST o--------> gietally_testmux   +--^-------------^----------+
        |   TEST  o--------> TGs, TESTB ---------- | TESTB        | PULSE_INT
        |                    DTEST o <-- buffer    |              |
        |                              | DET_IN    |              |
        |                    gietally_detector     |              |
        |                    5T Schmitt + 2 inverters             |
        |                              | DET_OUT (low: ask)       |
        |                    gietally_oneshot: I_OS ramps C_OS,   |
        |                    a comparator ends the pulse at VCM --+
        |                              `--> own buffer --> PULSE o --> counter
        +-- sink current pulled out of IIN for T_P = 1 us per packet
```

## Results

Made from the last `signoff run` of each configuration by `make table`: the rows from
signoff/gietally.toml's `spec/values.csv`, the drawn leaves from each leaf's `report.json`. The
view says "extracted" where the drawn leaves were simulated from their extracted netlists (the
integrator and the top's estimated wires between blocks stay schematic). The rows named budget_*
are the blocks' budgets from their own benches: they are printed at every corner and gate
nothing. Corners: tt (1.80 V, 27 C), slow (ss, 1.62 V, 0 C, res/cap high), fast (ff, 1.98 V,
70 C, res/cap low); mismatch is 10 fixed seeds at each of tt, slow and fast. The crossings and
the 100-seed yield are in doc/corners.md. The whole-circuit benches run with a charge tolerance of
1e-15 C (the startup and hysteresis decks keep 1e-14 C, where their figures do not move), chosen
by the numerics run in doc/design-notes.md; packet_spread holds every packet of every full_scale
run whole.

<!-- results:begin -->
<!-- written by doc/make_table.py from signoff's spec/values.csv; do not edit by hand -->
| row | limit | unit | tt | slow | fast | mismatch, 10 seeds at each corner | view | run | status |
|---|---|---|---|---|---|---|---|---|---|
| linearity | <= 0.5 | % of f(1 uA) | 0.03309 | 0.03842 | 0.0263 |  | extracted leaves, integrator schematic | signoff run, bench linearity | met |
| full_scale | >= 375 and <= 625 | kHz | 490.6 to 492.2 | 426.6 to 427.7 | 563.9 to 566.8 | 421.6 to 585.9 | extracted leaves, integrator schematic | signoff run, bench full_scale | met |
| zero_input | <= 1000 | pA | 4.638 | 3.754 | 7.508 | 0.3653 to 22.31 | extracted leaves, integrator schematic | signoff run, bench zero_input | met |
| detector_delay | <= 100 (INT falling at the 1 uA slope, 0.2 V/us) | ns |  | 62.09 |  |  | extracted leaves, integrator schematic | signoff run, bench detector_delay | met |
| hysteresis | >= 30 and <= 80 | mV | 60.3 | 55.79 | 65.36 | 53.81 to 66.67 | extracted leaves, integrator schematic | signoff run, bench hysteresis | met |
| test_thresholds | <= 5 | mV | 1.066 | 1.351 | 1.423 | 1.041 to 1.571 | extracted leaves, integrator schematic | signoff run, bench hysteresis | met |
| ota_phase_margin | >= 55 | deg | 67.64 | 69.02 | 65.71 |  | extracted leaves, integrator schematic | signoff run, bench ota_loop | met |
| supply_current | <= 24 | uA | 14.11 |  |  |  | extracted leaves, integrator schematic | signoff run, bench supply | met |
| inl_stretch | <= 0.1 | % of f(1 uA) | 0.03309 |  |  |  | extracted leaves, integrator schematic | signoff run, bench linearity | met (stretch) |
| zero_input_stretch | <= 200 | pA | 4.638 | 3.754 | 7.508 | 0.3653 to 22.31 | extracted leaves, integrator schematic | signoff run, bench zero_input | met (stretch) |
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
| packet_spread | <= 0.5 | % of the median T_P | 0.0001233 to 0.0002392 | 2.157e-05 to 6.027e-05 | 0.0002112 to 0.0004255 | 5.35e-06 to 0.00066 | extracted leaves, integrator schematic | signoff run, bench full_scale | met |
| packet_spread_seeds | <= 0.5 | % of the median T_P | 0.0001233 to 0.0002392 | 2.157e-05 to 6.027e-05 | 0.0002112 to 0.0004255 | 5.35e-06 to 0.00066 | extracted leaves, integrator schematic | signoff run, bench full_scale | met |
| trim_pulls_code | >= 64 and <= 64 |  | 64 | 64 | 64 |  | extracted leaves, integrator schematic | signoff run, bench startup | met |
| trim_full_scale | <= 0.5 | % of 500 kHz | 0.1607 | 0.1226 | 0.02445 | 0.002343 to 0.2087 | extracted leaves, integrator schematic | signoff run, bench trim | met |
| trim_full_scale_seeds | <= 0.5 | % of 500 kHz | 0.1607 | 0.1226 | 0.02445 | 0.002343 to 0.2087 | extracted leaves, integrator schematic | signoff run, bench trim | met |
| trim_code_margin | >= 4 | codes | 59 | 27 | 21 | 9 to 63 | extracted leaves, integrator schematic | signoff run, bench trim | met |
| trim_code_margin_seeds | >= 4 | codes | 59 | 27 | 21 | 9 to 63 | extracted leaves, integrator schematic | signoff run, bench trim | met |
| trim_drift | <= 1 | % of 500 kHz | 0.2878 |  |  |  | extracted leaves, integrator schematic | signoff run, bench trim | met |
| trim_untrimmed | >= 375 and <= 625 | kHz | 491.6 | 426.6 | 566.8 | 421.6 to 585.9 | extracted leaves, integrator schematic | signoff run, bench trim | met (stretch) |
| trim_untrimmed_seeds | >= 375 and <= 625 | kHz | 491.6 | 426.6 | 566.8 | 421.6 to 585.9 | extracted leaves, integrator schematic | signoff run, bench trim | met (stretch) |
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
<!-- results:end -->

The drawn leaves, each signed off alone by its configuration (signoff/gietally_<leaf>.toml: DRC
in the kit's KLayout deck and in Magic's full rules, LVS by netgen, its row on the extracted
leaf at the three corners and six crossings); doc/layout.png shows them side by side. The
integrator is not drawn yet: its configuration (signoff/gietally_integrator.toml) runs its block
bench at the three corners and the six crossings and holds its schematic to its row, which stands
in signoff/pending until the layout exists.

<!-- leaves:begin -->
<!-- written by doc/make_table.py from the leaves' report.json; do not edit by hand -->
| leaf | verdict | drc | lvs | area, um2 | wiring, fF |
|---|---|---|---|---|---|
| gietally_detector | PASS | pass | pass | 201.0 | 35.5 |
| gietally_oneshot | PASS | pass | pass | 4073.0 | 514.0 |
| gietally_refsink | PASS | pass | pass | 2992.6 | 172.6 |
| gietally_testmux | PASS | pass | pass | 210.4 | 46.0 |
| the four leaves | | | | 7477.0 | |
<!-- leaves:end -->

## Set-up

The project needs the sign-off tool `signoff` (installed on the machine, with ngspice, Magic,
netgen, KLayout and the sky130A kit under `$PDK_ROOT`), a Python with the klayout module
(`$PYTHON_EXE` here; `.ci/run` installs it from PyPI where it is missing), Icarus Verilog and
Verilator (the model and the counter's benches; `.ci/run` installs Debian's where they are
missing), Yosys, OpenROAD, OpenSTA and the OpenROAD flow scripts at `$FLOW_HOME` (the counter's
flow), and matplotlib for the datasheet's plots. Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Run the converter at typical and print its frequency at 20 nA, 0.5 uA and 1.2 uA (it draws the
four leaves into build/gds first, as every target that simulates does):

    make demo

Run the project's own tests (the measurement code of the benches, the trim bench's code search,
the model and its bench, the counter's bench readers, the flow's report reader, the datasheet's
readers):

    make test

`make sim BENCH=linearity CORNER=slow` runs one bench at one corner; `make signoff` runs the
whole-circuit sign-off; `.ci/run` is what CI runs on a clean clone: `make gds`, `make test`, then
`signoff run` on every configuration in signoff/ (the whole circuit with the model, the counter's
benches and its flow, the four drawn leaves, and the integrator alone), and the datasheet from that
run into build/datasheet. `make model CORNER=slow` runs the model's bench at one corner, `make flow` the
counter's flow, `make datasheet BUILD=<a build/signoff>` writes doc/datasheet.md and its plots.
Longer sweeps are make targets whose results are recorded: `make crossings` and `make yield`
(doc/corners.md; `make yield-trim` alone runs its trim part, 100 seeds at tt and 20 at each of slow
and fast), `make layout-png` (doc/layout.png), and the review runs of doc/design_review.rst
(`make carries`: the trim's major carries timed directly on the drawn one-shot).

CI's cost is counted in units of a yardstick: the CPU time of one `make sim BENCH=steps
CORNER=tt` on commit d74b438, run alone on the same idle machine (95.0 CPU-seconds on this 8-core
machine: user 94.1 s, sys 0.9 s). The last `.ci/run`, on a clean clone with an empty HOME on this
idle machine (commit f0aeff3), took 30 minutes 5 s of wall time and 197.9 CPU-minutes (user
196 min 8 s, sys 1 min 46 s): **125 units, over the 120 allowed** (the same circuit an hour
before, without the detector's rows at every corner, 122 units: runs vary by about 3%;
signoff/pending lists the miss). Its longest single run (startup at fast, the ATEST = 0 V spell)
took 296 s, 3.1 units, against at most 3.5. It was green: SIGNOFF PASS for the whole circuit (with
the model, the counter's benches, its flow and four planted faults, all caught) and for each of
the four drawn leaves, SIGNOFF OPEN for the integrator alone (its row waits for its layout);
signoff/pending lists what is still open. The per-bench units are in doc/design_review.rst (R23).
On two cores the same CPU time would take about 99 minutes of wall time.

## Layout of the project

- `cells/`: one block a file (`gietally_integrator`, `_detector`, `_oneshot`, `_refsink`,
  `_testmux`) and `gietally_top`, which only wires them.
- `layout/draw_core.py`: the klayout.db script that draws the detector, one-shot, reference sink
  and test mux by written coordinates, with its few drawing functions.
- `benches/`: plain ngspice decks, one a row group, the shared source harness
  (`harness.sp`), `measure.py`, the measurement code that turns their waveforms into
  figures, and `trim.py`, the tester's gain trim as a command bench (the part's bit weights in
  test mode, f at code 64, the code, f at that code).
- `model/`: the real-number model of the core (`gietally_afe.sv`), its bench (`bench.py`: block
  benches at signoff's corner, the parameter file, the model against the transistor loop), its own
  decks, and `params_tt.txt`, the parameters at tt that the counter's bench reads (generated).
- `rtl/`: the counter. `tb/`: its self-checking bench around the model, the reset test, the
  accumulation record, and their runners.
- `flow/`: the counter through the OpenROAD flow (`run.sh`, `config.mk`, `constraint.sdc`), its
  timing and power reads (`sta.tcl`, `report.py`).
- `signoff/`: the whole circuit's configuration, one configuration of kind analog for each drawn
  leaf, the locked limits, the pending list, and `crossings/` (the crossing corners, and the
  configuration that `make crossings` runs; CI does not run that folder).
- `tests/`: tests of the measurement code, the model, the counter's readers, the flow's and the
  datasheet's readers, their cases, and the planted fault patches with their generator.
- `doc/`: the datasheet and its plots, the review table (`design_review.rst`), the design notes
  (`design-notes.md`), the crossings and yield (`corners.md`), the layout picture, and the
  generators of the tables, the datasheet and the pictures.
