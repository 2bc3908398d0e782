# gietally: crossings and yield

Sweeps too long for CI, run by make targets; the tables are written by
doc/make_corners.py from what the runs printed (never typed in by hand).

## Crossings

The table below was made on the detector with its lvt feedback pair and the one-shot with its trim
array, at trim code 64 (the block decks tie the TRIM pins there); the one-shot's own configuration
runs its rows, the trim's steps among them, at every crossing in CI (the datasheet's trim section).

`make crossings` runs the integrator's and each drawn leaf's block bench and the steps bench once at the slow corner
(crossing (a): ss, 1.62 V, 0 C, res and cap high) and at the crossings of
signoff/crossings/corners.toml: ff_lowv (ff, 1.62 V, 70 C, res and cap low), ss_rclow (ss, 1.62 V,
0 C, res and cap low), ff_rchigh (ff, 1.98 V, 70 C, res and cap high), sf and fs (1.80 V, 27 C)
and ss_highv (ss, 1.98 V, 70 C, res and cap high).
A value that misses a limit of the project's configurations is marked "missed". View: the
configuration includes signoff/gietally.toml, so the four drawn leaves are simulated extracted
(the integrator schematic); refsink_vdsat reads device parameters and runs on the schematic
(`--schematic`). Block benches bring only their own leaf; steps is the whole circuit. The
integrator's bench runs at every crossing since its transient's start was mended (design notes,
integrator); CI runs it there too, in signoff/gietally_integrator.toml.

<!-- crossings:begin -->
<!-- written by doc/make_corners.py from the logs of make crossings; do not edit by hand -->
**integrator** (`signoff sim signoff/crossings/gietally_crossings.toml integrator --corner C`)

| corner | idd_ua | a0_db | slew_v_per_us | clamp_leak_pa | offset_mv | pm_deg |
|---|---|---|---|---|---|---|
| slow | 7.991 | 84.69 | 1.117 | 1.222 | -0.5689 | 69.63 |
| ff_lowv | 8.097 | 82.37 | 1.33 | 3.69 | -1.054 | 66.27 |
| ss_rclow | 7.991 | 84.69 | 1.316 | 1.222 | -0.5689 | 67.14 |
| ff_rchigh | 8.15 | 82.87 | 1.135 | 3.69 | -1.075 | 68.63 |
| sf | 8.026 | 84.95 | 1.216 | 1.3 | -0.5933 | 67.87 |
| fs | 8.119 | 81.44 | 1.205 | 1.246 | -1.254 | 68.21 |
| ss_highv | 8.095 | 85.01 | 1.134 | 3.194 | -0.7332 | 67.51 |

Limits applied: integrator.idd_ua: budget_integrator_supply <= 9, budget_supply <= 9; integrator.a0_db: budget_integrator_gain >= 70, budget_gain >= 70; integrator.slew_v_per_us: budget_integrator_slew >= 1, budget_slew >= 1; integrator.clamp_leak_pa: budget_integrator_clamp <= 30, budget_clamp <= 30; integrator.pm_deg: ota_phase_margin >= 55, budget_phase_margin >= 60.

**detector** (`signoff sim signoff/crossings/gietally_crossings.toml detector --corner C`)

| corner | crowbar_ua | hyst_mv | t_ns | t_20n_ns | extra_edges |
|---|---|---|---|---|---|
| slow | 0.2447 | 55 | 59.55 | 144.9 | 0 |
| ff_lowv | 0.7499 | 51 | 35.76 | 79.78 | 0 |
| ss_rclow | 0.2447 | 55 | 59.55 | 144.9 | 0 |
| ff_rchigh | 1.467 | 64.26 | 26.08 | 70.31 | 0 |
| sf | 0.5636 | 51.75 | 38.64 | 93.4 | 0 |
| fs | 0.8509 | 66 | 35.81 | 63.43 | 0 |
| ss_highv | 0.7752 | 65 | 38.09 | 87.24 | 0 |

Limits applied: detector.crowbar_ua: budget_detector_crowbar <= 1.5; detector.hyst_mv: hysteresis >= 30 and <= 80, hysteresis_corners >= 30 and <= 80; detector.t_ns: budget_detector_delay <= 60; detector.extra_edges: budget_detector_extra_edges <= 0.

**oneshot** (`signoff sim signoff/crossings/gietally_crossings.toml oneshot --corner C`)

| corner | t_p_ns | t_off_ns | t_trig_ns | idd_ua |
|---|---|---|---|---|
| slow | 1174 | 438.4 | 1.494 | **2.901 (missed)** |
| ff_lowv | 889.2 | 311.2 | 0.692 | **3.319 (missed)** |
| ss_rclow | 887.1 | 362.6 | 1.494 | **2.899 (missed)** |
| ff_rchigh | 1170 | 418.6 | 0.585 | **4.087 (missed)** |
| sf | 1020 | 359.6 | 1.087 | **3.061 (missed)** |
| fs | 1030 | 418.4 | 0.5417 | **3.14 (missed)** |
| ss_highv | 1170 | 446.3 | 0.7444 | **3.199 (missed)** |

Limits applied: oneshot.t_p_ns: pulse_width >= 750 and <= 1250; oneshot.t_off_ns: budget_oneshot_off_time >= 300 and <= 450, off_time >= 300 and <= 450; oneshot.t_trig_ns: budget_oneshot_trigger <= 20; oneshot.idd_ua: budget_oneshot_supply <= 2.5.

**refsink** (`signoff sim signoff/crossings/gietally_crossings.toml refsink --corner C`)

| corner | i_sink_ua | ratio_err_pct | rout_gohm | leak_iin_pa | vds_cas_sink_mv | vds_cas_os_mv |
|---|---|---|---|---|---|---|
| slow | 2 | 0.00138 | 2.168 | 0.61 | 223.6 | 177 |
| ff_lowv | 2 | -0.002909 | 1.497 | 0.7428 | 234.7 | 325.4 |
| ss_rclow | 2 | 0.001708 | 1.631 | 0.61 | 269.7 | 223.1 |
| ff_rchigh | 2 | -0.007766 | 1.548 | 0.7428 | 191.5 | 633 |
| sf | 2 | -0.003265 | 1.709 | 0.6112 | 241.1 | 383.4 |
| fs | 2 | -0.004753 | 1.855 | 0.6112 | 235.4 | 454.9 |
| ss_highv | 2 | -0.007965 | 1.482 | 0.7428 | 196.4 | 618.1 |

Limits applied: refsink.i_sink_ua: sink_current >= 1.5 and <= 2.5; refsink.rout_gohm: budget_refsink_rout >= 1; refsink.leak_iin_pa: budget_refsink_leak <= 40.

**refsink_vdsat** (`signoff sim signoff/crossings/gietally_crossings.toml refsink_vdsat --corner C`)

| corner | margin_cas_sink_mv | margin_cas_os_mv | min_margin_mv |
|---|---|---|---|
| slow | 178.3 | 132.2 | 132.2 |
| ff_lowv | 177.5 | 268.4 | 134.3 |
| ss_rclow | 223.5 | 177.4 | 132.9 |
| ff_rchigh | 135.4 | 577.4 | 135.4 |
| sf | 192 | 334.5 | 156.1 |
| fs | 185 | 405.3 | 160.7 |
| ss_highv | 138.8 | 561.5 | 138.8 |

**testmux** (`signoff sim signoff/crossings/gietally_crossings.toml testmux --corner C`)

| corner | r_on_kohm | leak_det_in_pa | t_dtest_ns | test_offset_mv |
|---|---|---|---|---|
| slow | 4.034 | 0.02081 | 7.984 | 0.3237 |
| ff_lowv | 1.128 | 7.041 | 5.414 | 0.6132 |
| ss_rclow | 4.034 | 0.02081 | 7.984 | 0.3237 |
| ff_rchigh | 0.7489 | 7.245 | 4.211 | 0.614 |
| sf | 1.028 | 0.7596 | 6.008 | 0.3717 |
| fs | 1.292 | 0.1246 | 4.979 | 1.117 |
| ss_highv | 1.134 | 2.988 | 5.29 | 0.559 |

Limits applied: testmux.r_on_kohm: budget_testmux_ron <= 20; testmux.leak_det_in_pa: budget_testmux_leak <= 10; testmux.t_dtest_ns: budget_testmux_dtest <= 100; testmux.test_offset_mv: test_thresholds <= 5.

**steps** (`signoff sim signoff/crossings/gietally_crossings.toml steps --corner C`)

| corner | f_20n_khz | f_500n_khz | f_1200n_khz | ratio_err_pct | t_p_ns |
|---|---|---|---|---|---|
| slow | 8.524 | 213.2 | 512 | 0.07955 | 1173 |
| ff_lowv | 11.27 | 281.6 | 676.4 | 0.07246 | 888.3 |
| ss_rclow | 11.29 | 282.2 | 677.8 | 0.08109 | 886.2 |
| ff_rchigh | 8.562 | 214 | 514 | 0.05351 | 1169 |
| sf | 9.82 | 245.6 | 589.8 | 0.07072 | 1018 |
| fs | 9.722 | 243 | 583.6 | 0.06533 | 1029 |
| ss_highv | 8.564 | 214.1 | 514.2 | 0.05415 | 1168 |

Limits applied: steps.ratio_err_pct: function_corners <= 1.
<!-- crossings:end -->

## The detector's hysteresis at the ends of its range

`make hysteresis-seeds` runs the detector bench (the drawn detector alone, extracted; static
thresholds by its DC sweep) over seeds 1 to 100 at four points: ss_highv (ss, 1.98 V, 70 C, res
and cap high; a crossing of signoff/crossings/corners.toml), the slow part at the top of the
supply; ff_lowv at 0 C (ff, 1.62 V), fast parts at the bottom of it; and the largest and smallest
nominal figures found, fs at 1.98 V, 0 C (73.0 mV) and sf at 1.62 V, 0 C (46.75 mV). Those two
come from the detector bench run nominal at each corner and crossing at 1.62 and 1.98 V and at 0
and 70 C (`signoff sim signoff/gietally_detector.toml detector --corner C --at vdd=1.62,1.98 --at
temp=0,70`, extracted; 46.75 to 73.0 mV over the 36 points, no extra edge). Each seed is held to
the specification's hysteresis row, 30 to 80 mV.

<!-- yield_hyst:begin -->
<!-- written by doc/make_corners.py from the values.csv of make hysteresis-seeds; do not edit by hand -->
| row | where | limit | seeds | pass | worst seed | its figure | mean | sigma |
|---|---|---|---|---|---|---|---|---|
| hysteresis | ff_lowv temp=0.0 | >= 30 and <= 80 mV | 100 | 100 | 18 | 48.25 | 50.56 | 0.81 |
| hysteresis | fs temp=0.0 vdd=1.98 | >= 30 and <= 80 mV | 100 | 100 | 88 | 74.5 | 72.77 | 0.781 |
| hysteresis | sf temp=0.0 vdd=1.62 | >= 30 and <= 80 mV | 100 | 100 | 18 | 43.75 | 46.64 | 1.04 |
| hysteresis | ss_highv | >= 30 and <= 80 mV | 100 | 100 | 88 | 66.75 | 64.93 | 0.801 |
<!-- yield_hyst:end -->

## Yield over 100 fixed seeds at tt

`make yield` runs full_scale (1.62 and 1.98 V), zero_input (70 C), hysteresis and
test_thresholds at tt over seeds 1 to 100 (`signoff sim signoff/gietally.toml BENCH --corner tt
--samples 100`), the whole circuit with the four drawn leaves extracted. The worst seed is the
one nearest to, or furthest past, a limit. The last run (chgtol 1e-15; the 30 us full_scale, the
70 us zero_input and the three-ramp hysteresis benches) took 23.6 minutes on 8 cores (182
CPU-minutes); the one before, on the longer benches at the default tolerance, 36 minutes. This table
is that run's, on the one-shot with a single C_OS plate (commit 3f8ea5b); it was not run again with
the trim array (full_scale at code 64 now reads 2% lower at tt: the trim tables below).

<!-- yield:begin -->
<!-- written by doc/make_corners.py from the values.csv of make yield; do not edit by hand -->
| row | where | limit | seeds | pass | worst seed | its figure | mean | sigma |
|---|---|---|---|---|---|---|---|---|
| full_scale | tt vdd=1.62 | >= 375 and <= 625 kHz | 100 | 100 | 68 | 477.7 | 499.4 | 8.23 |
| full_scale | tt vdd=1.98 | >= 375 and <= 625 kHz | 100 | 100 | 68 | 479.6 | 501.1 | 8.18 |
| zero_input | tt temp=70 | <= 1000 pA | 100 | 100 | 72 | 32.41 | 11.68 | 7.63 |
| hysteresis | tt | >= 30 and <= 80 mV | 100 | 100 | 13 | 61.15 | 59.82 | 0.599 |
| test_thresholds | tt | <= 5 mV | 100 | 100 | 15 | 0.9735 | 0.9097 | 0.0263 |
<!-- yield:end -->

## The trim over 100 fixed seeds at tt and 20 at slow and fast

`make yield-trim` (part of `make yield`) runs the tester's trim (bench trim: the part's bit weights
in test mode, f at code 64, the code from the weights, f at that code) at tt over seeds 1 to 100
and at slow and fast over seeds 1 to 20, the whole circuit with the drawn leaves extracted. The
last run (the circuit of commit a0bfcbc, C_BASE 16.9 um and the guarded array) took 26 minutes on 8 cores
and 178 CPU-minutes (143 points, nominal ones included). Every seed meets both rows; the worst
error after trim is 0.23% (limit 0.5), the smallest margin 11 codes (limit 4), at fast seed 13.

<!-- yield_trim:begin -->
<!-- written by doc/make_corners.py from the values.csv of make yield-trim; do not edit by hand -->
| row | where | limit | seeds | pass | worst seed | its figure | mean | sigma |
|---|---|---|---|---|---|---|---|---|
| trim_full_scale_seeds | fast | <= 0.5 % of 500 kHz | 20 | 20 | 11 | 0.2152 | 0.08888 | 0.0669 |
| trim_full_scale_seeds | slow | <= 0.5 % of 500 kHz | 20 | 20 | 9 | 0.2273 | 0.1304 | 0.0652 |
| trim_full_scale_seeds | tt | <= 0.5 % of 500 kHz | 100 | 100 | 70 | 0.1967 | 0.08896 | 0.0557 |
| trim_code_margin_seeds | fast | >= 4 codes | 20 | 20 | 13 | 11 | 20.2 | 4.96 |
| trim_code_margin_seeds | slow | >= 4 codes | 20 | 20 | 9 | 20 | 27.35 | 3.39 |
| trim_code_margin_seeds | tt | >= 4 codes | 100 | 100 | 9 | 52 | 58.84 | 2.87 |
<!-- yield_trim:end -->
