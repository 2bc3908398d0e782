# gietally: design notes

Each design failure met while building the circuit: what failed, its cause, its fix. Figures
name their run (bench, corner, view). Views are schematic unless a note says extracted. The
crossings named here are those of signoff/crossings/corners.toml (ff_lowv, ss_rclow,
ff_rchigh, sf, fs).

## Whole circuit

- **The loop's frequency moved by several percent with the simulator's time step.** With the
  default trapezoidal integration, f(1.2 uA) read 643, 613 and 569 kHz for maximum steps of
  100, 20 and 10 ns (steps bench, tt). Cause: trapezoidal ringing on the latch nodes, and one
  spurious latch flip with neither set nor reset active; the comparator's trip was also caught
  one step late, so pulse widths came in steps of the maximum step (982.7, 993.2, 1001.7 ns).
  Fix: `method=gear` and `trtol=1` for every simulation ([spice] options), maximum step 20 ns in
  the whole-circuit benches. Widths then repeat to 0.1 ns from packet to packet.
- **Pulse width followed the packet rate (0.8% longer at 600 kHz than at 250 kHz).** Seen as
  ratio_err_pct 0.83% (steps, tt). Cause: the one-shot's off-timer was a copy of I_OS; at
  600 kHz its C_OFF is still charging when the next ramp starts, and its drain's swing,
  coupled into the I_OS gate, lowered the ramp current by 1.7% during the ramp. Fix: the
  off-timer takes its 0.25 uA from I_CMP. Ratio error 0.09% after (steps, tt).
- **Charge dumped onto C_OS at the start of each pulse depended on the idle time.** Cause: the
  starving switch's source node floated towards VDD while idle, so a longer idle dumped more
  charge (about 13 fC, 2.6% of the packet's ramp). Fix: an idle dump switch keeps I_OS flowing
  to ground while idle, holding that node near 0 V, the ramp's own start. C_OS was then trimmed
  from 819 to 782 fF for 1.00 us in the loop (steps, tt: 249.6 kHz at 0.5 uA).
- **Mismatch spread the full-scale frequency by 2.2% (1 sigma).** full_scale over 10 seeds at
  tt read 477 to 509 kHz, sigma 10.8 kHz. Cause: the one-shot's I_OS diode and its ramp copy
  (pfet 8/4, 32 um2) in weak inversion, about 1.5% each. Fix: 8/16 (128 um2); sigma 5.4 kHz
  (1.1%) at 1.62 V. The larger gate load moved T_P by 1.4%, so C_OS went from 782 to 772 fF
  (steps, tt: 249.9 kHz at 0.5 uA).
- **Static thresholds by DC sweep did not run on the whole circuit.** Each point of a DC sweep
  of the top level failed gmin and source stepping and fell back to a transient operating
  point (over 10 minutes for one sweep): with DET_OUT asking, the one-shot re-fires, so the
  circuit has no stable DC state. Fix: the static thresholds come from a 1 mV/us ramp on ATEST
  (hysteresis and detector_delay benches); the detector bench shows such a ramp within 0.3 mV
  of a DC sweep of the detector alone (first cut; 0.6 mV with the repaired detector's seeds at
  fast).
- **A DC sweep read zero hysteresis.** Cause: signoff's ngspice runs in HSPICE compatibility,
  where each DC point is solved afresh. Fix: a `.nodeset` on the Schmitt trigger's feedback
  node B picks the branch (detector bench).
- **full_scale read 588 kHz at 1 uA, typical.** Cause: the window (15-45 us) held the start-up
  burst: while the supply ramps, the input charges IIN's 10 pF up to the soft clamp, and the
  loop pays that charge back at its top rate for about 25 us. Fix: the window is 30-60 us;
  499.6 kHz after (full_scale, tt). At slow and 1.98 V the burst lasts 32 us, and the same
  window read 458.7 kHz against 444.1 kHz at 1.62 V, where the periods were equal (2.25 us at
  both): the window is now 40-70 us.
  (Later: the 458.7 kHz was the one-shot's early-ending packets at slow, 1.98 V, below, not the
  burst.) To save CI time the input now starts at 1.5 us, after the supply ramp, so no burst
  forms; the loop's own start settles by 15 us (20-50 us window against 40-70 us, scratch runs:
  446.24 / 446.24 kHz at slow 1.62 V, 560.41 / 563.36 kHz at fast, 499.44 kHz and seeds within
  0.002% at tt): the deck runs 50 us, not 70, in the window 20-50 us.
- **The hysteresis bench's 10 mV/us window missed V_H at slow** (first cut of its three ramps:
  10 mV either side of the 100 mV/us reading; vh_test_v, vh_second_v and vh_v found nothing).
  Cause: at 100 mV/us the detector's delay makes the first readings late, 3.1 to 7.6 mV on V_L
  and 8.1 to 10.3 mV on V_H (hysteresis bench, extracted, tt, slow and fast, 10 seeds each).
  Fix: each 10 mV/us ramp reaches 20 mV beyond its first reading on its threshold's side and
  5 mV on the other, and each 1 mV/us ramp 4 mV and 2 mV beyond the 10 mV/us reading (late by
  0.5 to 1.7 mV): at least 7.6 and 2.3 mV of margin to each threshold and edge over those 33
  runs and the five crossings.

### Numerics of the whole-circuit benches

- **A packet ended early at slow, 1.98 V, and the cause was the simulator.** In the full_scale
  deck (input on at 1.5 us, window 20-50 us) one packet ended with the ramp on C_OS at 0.43 V:
  the one-shot's latch flipped in a single 0.65 ns step with both its set and reset inputs
  inactive. The default charge tolerance (chgtol 1e-14 C) is more than the 6 fC that the latch
  nodes swing, so that step's truncation error was not seen. Reproduced in a scratch run of the
  same deck at slow, 1.98 V, 30 us, window 15-30 us: 496.2 kHz with one packet of 782 ns among
  packets of 1117.5 ns (spread 30%); with a largest step of 5 ns, 478.3 kHz and spread 0.019%,
  and with chgtol 1e-15, 478.2 kHz and 0.019% (that deck's window still held the start-up burst
  below, hence 478 and not 447 kHz).
- **Numerics run.** The full_scale deck (30 us, 1 uA on at 8 us, window 15-30 us) at slow
  1.98 V, fast 1.62 V and seeds 1-3 at slow 1.98 V, and the linearity deck at slow and fast, for
  charge tolerances of 1e-14 (the default), 5e-15, 3e-15, 1e-15 and 1e-16 C and largest steps of
  20, 10, 5 and 2 ns (scratch configurations equal to signoff/gietally.toml but for [spice] and the
  tran line; extracted leaves, integrator schematic). The reference is chgtol 1e-16 with a 2 ns
  step; chgtol 1e-16 with 20 ns reads within 0.003% of it. f(1 uA) is against the reference, T_P
  the median PULSE_INT width, CPU the full_scale runs at slow and fast against the default's:

  | chgtol, C | largest step | f at slow 1.98 V / fast 1.62 V, kHz | f, largest difference over the five points | T_P, largest difference | linearity INL slow / fast, % FS | CPU |
  |---|---|---|---|---|---|---|
  | 1e-14 | 20 ns | 447.384 / 560.407 | +0.035% | 0.035% | 0.0381 / 0.0169 | 1.00 |
  | 1e-14 | 10 ns | 447.406 / 560.425 | +0.038% | 0.038% | | 1.03 |
  | 1e-14 | 5 ns | 447.342 / 560.285 | +0.013% | 0.012% | 0.0383 / 0.0240 | 1.10 (linearity 1.6-1.75) |
  | 1e-14 | 2 ns | 447.316 / 560.248 | +0.006% | 0.006% | | 1.66 |
  | 5e-15 | 20 ns | 447.345 / 560.326 | +0.020% | 0.019% | - / 0.0232 | 1.33 |
  | 3e-15 | 20 ns | 447.330 / 560.287 | +0.013% | 0.013% | - / 0.0251 | 1.44 |
  | 1e-15 | 20 ns | 447.316 / 560.260 | +0.008% | 0.008% | 0.0379 / 0.0265 | 1.49 (linearity 1.53) |
  | 1e-15 | 5 ns | 447.321 / 560.234 | +0.004% | 0.005% | | 2.05 |
  | 1e-16 | 20 ns | 447.301 / 560.230 | +0.003% | 0.003% | 0.0378 / 0.0276 | 2.56 |
  | 1e-16 | 2 ns | 447.303 / 560.214 | reference | reference | | 2.57 |

  The default read the fast corner's INL 0.011% of full scale low (0.0169 against 0.0276), and
  every f about 0.02-0.035% high. chgtol 1e-15 with the 20 ns step is the cheapest setting within
  0.01% of the reference in f and T_P at every point, and within 0.0011% of full scale in INL; a
  5 ns step alone misses at fast (0.013%) and costs 1.6-1.75 times on the linearity deck's slow
  20 nA step. Every packet in every run of the table was whole (largest spread 0.005%). Fix:
  `chgtol=1e-15` in [spice] of signoff/gietally.toml and signoff/gietally_oneshot.toml (whose
  bench holds the same latch); the decks keep their 20 ns largest step. The row packet_spread
  (full_scale.t_p_spread_pct, at most 0.5%) holds every full_scale point to it.
- **The full_scale window held the loop's start-up burst at slow, 1.98 V** (scratch runs above,
  input on at 1.5 us: top-rate periods of 1582 ns until 18 us, then 2235 ns). Cause: an input
  switched on before the loop's first packet drives INT far below the detector's lower
  threshold, and the loop pays that charge back at its top rate. Fix: the input steps on at 8 us,
  after the first packet (about 3 us) has lifted INT; the periods are regular from 10 us, and the
  deck runs 30 us with its window at 15-30 us (447.316 kHz at slow 1.98 V, 560.260 kHz at fast
  1.62 V, chgtol 1e-15).

### Figures moved by the numerics and the shorter benches

Every whole-circuit row was run again (signoff run in CI, clean clone, extracted leaves, integrator
schematic). Each figure of the README's table that moved by more than its printed digits, old (the
run before: chgtol 1e-14, the longer benches) and new (tt / slow / fast; seeds over the three
corners):

| figure | old | new | why |
|---|---|---|---|
| linearity INL, % of f(1 uA) | 0.03125 / 0.0381 / 0.01692 | 0.03289 / 0.03791 / 0.02652 | chgtol: the default read the fast corner's INL low (numerics run above) |
| full_scale, kHz | 499.4-501.1 / 446.2-458 / 560.4-563.4; seeds 439.3-576.2 | 499.3-501.0 / 446.2-447.3 / 560.3-563.2; seeds 439.2-576.0 | slow 1.98 V: no early packet; the rest: chgtol (0.01-0.03%) |
| zero_input, pA | 4.636 / 3.713 / 7.544; seeds 0.329-22.25 | 4.620 / 3.698 / 7.523; seeds 0.315-22.23 | the 70 us deck's fit windows (slopes over 20 us) |
| detector_delay at slow, ns | 61.21 | 61.46 | chgtol |
| test_thresholds, mV | 0.931 / 1.145 / 1.400; seeds 0.886-1.458 | 0.9055 / 1.142 / 1.397; seeds 0.878-1.440 | the three-ramp hysteresis bench |
| function_typical, kHz | 250.08 | 250.02 | chgtol |
| function_corners, % | 0.06522 / 0.07766 / 0.03487 | 0.06802 / 0.07848 / 0.05431 | chgtol |
| startup, us | 19.12 / 22.34 / 19.73 | 19.12 / 22.34 / 19.73, and 16.71 / 17.17 / 12.84 for the ATEST = 0 V release in its own run | one run a TEST spell |
| supply_current, uA | 13.97 | 13.96 | chgtol |
| model_agreement, % | 0.00412 / 0.00356 / 0.00208 | 0.00419 / 0.00558 / 0.00404 | chgtol, shorter 20 nA step |
| model_inl_match, % of f(1 uA) | 0.00475 / 0.00201 / 0.01721 | 0.00040 / 0.00074 / 0.00043 | chgtol: the transistors' INL at fast now agrees with the model's |
| model_ramp_inl, % | 0.03319 | 0.03478 | the model's parameters from the block benches at chgtol 1e-15 |
| model_accum, % | 0.03142 | 0.03154 | the same |
| model_full_scale, kHz | 500.5 / 446.2 / 563.4 | 500.4 / 446.2 / 563.2 | the same |
| overrange fall, % (tt) | 0.08631 | 0.08728 | chgtol |

### Run time of the whole-circuit benches

- **The startup bench's run at fast took 360 CPU-seconds, CI's longest single run**, which bounds
  CI's wall time on 8 cores. Cause: power-up and two 210 us TEST spells in one 640 us run; the
  spell with ATEST at 0 V, where the one-shot re-fires at its top rate, held 86k of the run's
  161k time steps. Fix: one run a spell. The default run has power-up and the spell with ATEST at
  VDD; `.param spell=2` holds TEST high from before power-up with ATEST at 0 V and releases it
  200 us after the ramp. benches/measure.py --settle-from finds power-up and the release in the
  run's own TEST, so one post line serves both. 116 s and 246 s (startup, fast, extracted
  leaves, chgtol 1e-14); t_settle_us 19.732 us before, 19.735 us after. First tried: both runs with power-up
  and the same fixed windows, 292 s for the ATEST = 0 V run. The release with ATEST at 0 V
  settles in 12.8 to 15.6 us at fast, by where the free-running one-shot stands at the release
  (three release times); power-up stays the largest.

- **At chgtol 1e-15 the startup bench's ATEST = 0 V run took 361 CPU-seconds at fast**, over the
  3.5 units (321 s) that one run may take. Cause: the tighter charge tolerance costs 1.5 times in
  a 200 us run where the one-shot re-fires at its top rate. The figures do not need it: the startup
  and hysteresis decks set `.options chgtol=1e-14` over the configuration's 1e-15 C, since their
  figures move by less than a tenth of their limits' margins (signoff sim of each deck at both
  tolerances, nominal, extracted leaves; CPU-seconds of a run):

  | bench, figure | corner | chgtol 1e-15 | chgtol 1e-14 | CPU 1e-15 / 1e-14 |
  |---|---|---|---|---|
  | startup, t_settle_us (power-up; release after ATEST = VDD) | tt | 19.129 (16.227) | 19.125 (16.220) | 141 / 89 |
  | | slow | 22.343 (15.075) | 22.339 (15.068) | 123 / 86 |
  | | fast | 19.740 (13.552) | 19.735 (13.543) | 153 / 102 |
  | startup at spell=2, t_settle_us (release after ATEST = 0 V) | tt | 16.823 | 16.710 | 324 / 214 |
  | | slow | 17.308 | 17.166 | 282 / 202 |
  | | fast | 12.983 | 12.836 | 361 / 236 |
  | hysteresis, hyst_mv / test_offset_mv | tt | 59.866 / 0.9035 | 59.859 / 0.9055 | 27.2 / 18.6 |
  | | slow | 55.231 / 1.1410 | 55.228 / 1.1418 | 24.4 / 17.5 |
  | | fast | 65.701 / 1.4020 | 65.696 / 1.3970 | 31.3 / 21.7 |

  The largest moves, 0.15 us and 0.007 / 0.005 mV, are under a tenth of the margins (30 us; 13.7
  and 3.5 mV). The 1e-15 CPU of the default startup run is that of a run of
  both spells less the spell=2 run.

### The trim bench (benches/trim.py)

- **Windows.** The bench reads f over the whole PULSE periods in 11-17 us, with 1 uA stepped on at
  8 us. The windows come from full_scale tables at tt, slow and fast at their own supplies: the first
  period after the step is 0.03% long at tt (0.013% at fast, 0.0035% at slow); from the edge after
  11 us every period is the same to 0.001%, and any single settled period reads as the 15-30 us
  window to 0.0001% (tt: 500.66761 against 500.66736 kHz, schematic). 11-17 us holds at least one
  whole period down to 420 kHz and two at tt; where it holds two or more, the bench requires them to
  agree to 0.02%.
- **Test mode.** Test mode starts at 17 us with the input off and ATEST at VDD. Each code is set
  only once the pulse before it is over, and the one-shot is fired by ATEST 2 us later. T_P moves by
  0.02% between 0.9 and 1.0 us of off-time and is flat to 0.001% beyond 2 us; the first pulse after
  each change matches a second one to 0.002 ns, so none is skipped.
- **One part, two runs.** Runs A and B share the header, netlist and device lines in the same
  order and differ only in the stimulus; the bench checks this. For seed 1, run B forced to code 64
  reads run A's f to 8e-8 (schematic).
- **The harness's TRIM drive ended every whole-circuit run with a fatal error** when it was an `.if`
  block on trim_driven: with the kit's models in the deck, ngspice's `.if` evaluates every model card,
  and unused parasitic capacitor cards name parameters that are never defined (cp1f, rrdl, ...).
  Fix: the TRIM pins' resistors follow trim_driven, 1 kOhm or 1 POhm (a femtoamp against the pulls'
  26 nA).
- **Free-running code steps in test mode timed T_P up to 0.1% off** (slow, fast; the first way the
  bench stepped the code with PWL drivers while the one-shot re-fired). Cause: a bit opened mid-ramp
  leaves its floating plate charged, and T_P creeps for several packets. Fix: set the code with the
  one-shot at rest and fire one gated pulse 2 us later.

### CI's cost with the trim

- **CI came to 125 units with the trim** (`.ci/run` on a clean clone, idle, 193.5 CPU-min against a
  92.6 CPU-s yardstick timed alone the same hour), over the 120 allowed. Where it went (each run's
  folder from its first file to its last, under CI's load): the trim bench 26.3 units (33 points),
  full_scale 23.5, startup 13.4 (nine runs: the open-pin power-up had a run of its own at each
  corner), the one-shot's configuration 10.1 (its bits' eight short runs at each corner, and every
  run about 50% longer with the array's two instances), hysteresis 7.3, model 7.0, zero_input 6.6.
  Whole-circuit runs are about 8% longer with the array in the extracted one-shot (steps at tt
  alone: 137 CPU-s against 127 on the design before the array). Fixes:
  - full_scale and supply in 21 and 23 us runs with 1 uA stepped on at 8 us (supply had its input
    on from t = 0 and a 70 us run, 40-70 us window), both read over the whole periods from 11 us.
    The figures are the same in every printed digit at tt, slow and fast, both supply ends (signoff
    sim of both decks, nominal, extracted leaves, the same commit):

    | bench, figure | tt | slow | fast |
    |---|---|---|---|
    | full_scale f_1u_khz, 1.62 / 1.98 V (15-30, 11-23 and 11-21 us) | 490.55 / 492.16 | 426.61 / 427.66 | 563.85 / 566.84 |
    | supply idd_ua (40-70 and 11-23 us) | 14.071 | 13.182 | 17.414 |

    packet_spread stays under 0.001% over the four or five packets of the shorter window.
  - The startup row's power-up runs with the TRIM pins open (a part powered before its host drives
    them), in place of a third run a corner for the open pins: 19.4655 / 23.5217 / 19.4953 us at
    tt / slow / fast, where the open-pin run of its own read 19.4624 / 23.5196 / 19.4917 us and the
    code 64 at every corner (signoff run, the first CI of the trim).
  - Two printed stretch rows leave CI for their make targets, which run them at tt, slow and fast:
    detector_delay_every_corner (`make delay`) and overrange_never_falls (`make overrange`).
  - Tried and not kept: the array's 52 dummy squares redrawn as 11 capm strips, to cut the
    extracted one-shot's devices. It saved nothing: the decks load the kit's continuous MIM model,
    one capacitor, and a ramp-to-ramp capacitor adds no equation (1236 equations with 53, 12 or no
    dummies; steps at tt 121-124 s in every case). The squares stay: every outer unit sees the same
    neighbour as the inner ones.

## Integrator (figures from the integrator bench)

- A phase read with `db()` over the whole AC vector failed ("argument out of range"): magnitudes
  are read with `meas ... find vm()` instead.
- The slow operating point failed with a 0.42/20 nfet_01v8 clamp (a singular matrix at ss,
  0 C): the clamp is two lvt 8/2 diodes, which also conduct usefully (0.12 uA at 400 mV, tt).
- A0 was 69.6 dB at the top of the INT range at fast: the 4/4 lvt load ran out of V_DSAT; 8/4
  units fixed it.
- Offset sigma was 3.7 mV (lvt matches poorly): pair 48/3 and mirror 3/9 bring it to 1.5 mV
  (60 mismatch samples at tt in a scratch deck).
- The larger devices lowered the mirror pole and the margin fell to 61.6 deg: C_C 0.8 pF and
  R_Z 28 kOhm bring it back to 66-70 deg.
- A 1 MH bias inductor stalled the transient at t = 0 under signoff's start-up file: the block
  bench switches it to 1 kH before its transient.
- **The transient stopped at 0.1 ns at ff_lowv and ff_rchigh** (timestep too small at t = 1e-10 s,
  no node named: a device's current test failed). Cause: round-off from the unmeasured copies' 1 kH
  bias inductors, 1e13 Ohm at the 0.1 ns start and edge steps; copy S alone stops, and runs with KLU
  or with no DC current in its inductor. Fix: those go to 1 nH before the transient, and the slew
  copy holds its DC with 1 GOhm (R C_F = 5 ms). All eight corners run (gietally_integrator.toml);
  slew at tt / slow / fast 1.2213 / 1.1168 / 1.3380 V/us, 1.2210 / 1.1166 / 1.3376 before.

## Detector (figures from the detector bench)

- A regular pfet MP1 could not trip near VDD/2 at about 1 uA: MP1 is lvt.
- MP3 at 0.42/7 gave 118 mV of hysteresis: l = 14 gives 57-61 mV at every corner; an hvt MP3
  spread it to 39-52 mV and was dropped.
- The delay was 68-80 ns at slow: MN1's drain-gate charge loaded node A and OUT waited for B's
  slow fall; shorter MN1 and MP1, an lvt MN2 and a high-trip first buffer give 43 ns.
- **The crowbar was 2.67 uA at fast** (1.16 / 0.36 / 2.67 uA at tt / slow / fast, detector bench),
  against at most 1.5 uA at every corner and crossing. Cause: the crossing current of a CMOS
  inverter follows (VDD - Vtn - |Vtp|)^2: the supply alone moves it x1.45 / x0.65 between the
  corners, the process x1.39 / x0.67, the temperature x1.08 / x0.96, so fast / tt is about 2.1 and
  slow / fast no more than about 0.17 without loading node A. The crowbar at fast therefore
  bounds the current at slow, and with it the delay there. Attempts (detector bench, schematic;
  crowbar at tt / slow / fast / ff_lowv / sf / fs, then t_ns at slow):
  1. the first cut with the buffer's leak cured (below): 1.16 / 0.36 / 2.44 / 1.22 / 0.93 / 1.40 uA,
     46.9 ns;
  2. a wide, long lvt pair (MP1 lvt 1/5, MN1 lvt three 1/8): 0.77 / 0.30 / 1.46 / 0.78 / 0.61 /
     0.96 uA, but 101.9 ns and hysteresis 75-106 mV (MN1's gate loads A while it sits in triode);
  3. a narrow lvt pair with the feedback device split in two: 0.69 / 0.24 / 1.44 / 0.74 / 0.54 /
     0.85 uA, 60.5 ns, but OUT chattered (next note);
  4. kept: attempt 3 with an hvt device at the feedback stack's drain: 0.70 / 0.25 / 1.46 / 0.75 /
     0.56 / 0.86 uA, 60.7 ns with 1 fF estimates on the inner nodes, 58.8 ns extracted (the
     drawn A carries 0.67 fF). The detector's 60 ns budget is met extracted, with no margin; the
     whole path is 61.2 ns at slow (detector_delay, extracted), inside the 100 ns row and the
     85 ns budget. Over 10 seeds at fast the crowbar reaches 1.58 uA extracted (1.43-1.58): the
     row is judged at corners, and the mismatch spread is about one sigma of margin.
  Outside the specification's five-transistor topology, a long always-on lvt nfet under MN1 gave
  0.80 / 0.35 / 1.40 uA and 50.1 ns, with hysteresis spread to 43-74 mV; not taken.
- **The buffer's pfet leaked 0.27 uA into the crowbar at fast** (lvt 0.84/0.35, off, 70 C). Fix:
  l = 0.5, 0.035 uA, for 0.8 ns.
- **OUT chattered once the feedback device was split into a stack** (5 to 18 extra OUT edges per
  ramp; the delay figures read only the first edge, so the bench now counts extra_edges). Cause:
  the node between two equal stacked devices passes their channel charge through A whenever B
  moves. A single 0.42 device cannot be longer than 20.2 um (no model bin), and the length
  wanted is 22.6 um. Fix: a short hvt device next to A, which turns on after the regular pair
  and off before it: no extra edge at the eight corners and over 10 seeds at tt, slow and fast,
  extracted. The schematic without wire estimates still shows 2 extra edges at fast, and so the
  test mux's own configuration, whose bench took the detector's schematic, read 67 mV of test
  offset at fast in the first clean-clone CI run: that configuration now lists the detector too,
  so its bench simulates the drawn detector (0.36-1.17 mV over the eight corners).
- **Node A's wire cost about 12 ns per fF at slow**, not the 5 ns first estimated: A's coupling to
  B counts twice (Miller). Drawn in m1, A read 0.91 fF and 61.7 ns; drawn as one li line through
  the three drains with MN2/MP2's gate head in li, 0.67 fF and 58.8 ns (detector bench,
  extracted, slow).
- **The hysteresis reached 81.25 mV on slow parts at 1.98 V and 70 C** (ss_highv, detector
  bench, extracted: 79.0 mV nominal, 8 of 100 seeds over the 80 mV row). Cause: the feedback
  stack's current against the first inverter's transconductance sets the hysteresis, and the
  regular pair's current grows as (VDD - |Vtp|)^2 with |Vtp| near 1 V, faster than the lvt
  inverter's (x1.40 from 1.62 to 1.98 V at ss, 0 C). The corners ran slow parts only at 1.62 V,
  0 C; the crossing ss_highv and make hysteresis-seeds now hold that point. Attempts (detector
  bench, extracted; nominal hysteresis over the corners, crossings and ff at 1.62 V, 0 C;
  crowbar at fast; t_ns at slow):
  1. the regular pair at 2 x 13.0 in place of 2 x 11.3: 35.75-68.25 mV, but 1.500 uA at fast,
     over the 1.5 uA budget;
  2. an lvt pair at 2 x 18: 53.25-69.25 mV and 1.444 uA, but 60.00 ns at slow, on the 60 ns
     budget (the lvt gates load B); MP4 at 1.68 um in place of 0.84 gave 59.42 ns and 1.452 uA,
     but fs at 1.98 V, 0 C read 76.76 mV, four sigma of mismatch from the row;
  3. kept: the lvt pair at 2 x 19 with MP4 at 1.68: 50.5-66.0 mV, 1.467 uA, 59.54 ns; 46.75 to
     73.0 mV over every corner's and crossing's setting at 1.62 and 1.98 V and 0 and 70 C; over 100
     seeds (make hysteresis-seeds) 43.75 mV at sf, 1.62 V, 0 C to 74.5 mV at fs, 1.98 V, 0 C, and
     66.75 mV at ss_highv. The detector grew from 135.7 to 201.0 um^2.
  On the schematic, a longer MN4, an hvt MP2, a regular or shorter MP3A, a mixed regular and lvt
  stack and a shorter MP1 gave no gain.

## One-shot (figures from the oneshot bench)

- A plain mirror-load comparator at 0.5 uA lagged the ramp by 24 mV (40 ns): a 1 uA tail,
  cascodes that keep the pair's drain capacitance off the gain node, a small lvt gain stage
  and a high-threshold first buffer bring it to 12-16 mV; XMN2 10% narrower leads by 4 mV.
- A cross-coupled comparator was rejected: fast enough only with an offset sigma of 10-15 mV.
- The first off-time was 304 ns (the long-L inverter trips near 0.75 V): C_OFF 169 fF gives
  363-433 ns.
- **t_OFF left 300-450 ns at the crossings: 299.6 ns at ss_rclow, 480 ns at ff_rchigh**
  (oneshot bench; 365-393 ns at the three corners). Cause: t_OFF = C_OFF V_trip / I, with V_trip
  near VDD/2 and C_OFF a MIM, so t_OFF followed C_MIM x VDD (ratio 1.6 between the two ends),
  against the 1.5 that 300-450 ns allows. Fix: the threshold inverter's pfet 0.42/1 became
  0.42/14: weak, so the trip sits lower and follows VDD less, and its 50 fF of gate is a quarter
  of C_OFF that does not follow the MIM's spread; C_OFF 9.2 to 8.6 um. Attempts on the way
  (oneshot bench, eight corners): pfet 0.42/4, 293-438 ns; 0.42/8, 310-446 ns; 0.42/8 with C_OFF
  9.05 um, 301-433 ns; 0.42/14 with C_OFF 8.6 um, 312-429 ns (kept).
- **The I_OS diode left the sink's IOS cascode in triode at slow** (20 mV of V_DS at ss, 1.62 V,
  0 C, once the refsink bench loaded IOS with a copy of this diode). Cause: the 8/16 diode took
  V_SG = 1.25 V at slow, putting IOS at 0.37 V, where the cascode and its unit need about 0.51 V
  for 100 mV over V_DSAT each. Fix: diode and ramp copy 40/8 (V_SG 1.10 V at slow); the copy's
  mismatch stays 0.78% (1 sigma, 30 seeds at tt, a scratch deck of diode and copy), where 32/8
  gave 0.87%, 16/8 1.14% and 32/4 1.32%. The shorter L lowered the ramp copy's current
  (its V_SD is 0.46 V against the diode's 1.1 V): T_P rose 1.9% at tt (steps, tt: 245.3 kHz at
  0.5 uA with the diode written as one 40/8 device). Written as the eight 5/8 fingers that are
  drawn (another model bin) and with the one-shot extracted, the loop ran 1.7% fast at C_OS
  19.46 um (254.2 kHz): the extracted leaf's T_P is 1.9% longer than the schematic's at equal
  C_OS (the comparator's larger lag, 5 fF on the ramp). C_OS is 19.63 um, trimmed in the loop with
  the one-shot extracted (steps, tt: 250.07 kHz at 0.5 uA).
- **t_OFF was 480-570 ns on the first extracted one-shot with C_OFF at 8.6 um** (oneshot bench, the
  eight corners). Cause: the 312-429 ns trim was made on the schematic before its I_CMP copy took
  the drawn fingers' model bin (0.25 uA instead of 0.31 uA), and coff carries 5.7 fF of wire.
  Fix: C_OFF 7.165 um, trimmed on the extracted leaf: 311-439 ns over corners and crossings.

### Gain trim: C_OS as C_BASE and a 127-unit array (TRIM6..TRIM0)

- **Element.** The trim is on C_OS, Q = (I_SINK / I_OS) (C_BASE + C_ARRAY(code)) VCM, so the packet
  stays a ratio of like devices and drifts with nothing the untrimmed packet does not (trim_drift).
  C_BASE stays one plate (16.9 um); the array is 127 units of 1 x 1 um (the kit's MIM: 1.98 / 2.65 /
  3.46 fF at cap low / typical / high, against -12% / +13% for C_BASE), bit k = 2^k units. The
  units' top plates sit on the bit's node and their bottom plates on one m3 plate, the ramp: an off
  bit's floating node then carries only its m4 and its switch's junction, and the plate's substrate
  capacitance is on the ramp at every code.
- **Span.** The range is set by the fast parts, whose small units shrink most: at fast f(64) reads
  564-567 kHz and up to about 580 kHz over seeds (full_scale and trim benches, extracted), which needs
  T(c) / T(64) about 1.16 within code 123. With C_BASE 16.9 um the drawn leaf gives T(127) / T(0)
  1.46-1.62 over the corners (oneshot bench), code 59 at tt, 106 at fast and 27 at slow (trim bench,
  nominal). The price is the step at cap high: each unit is a larger share of C_OS there, and each
  carry adds the lower bits' switch junctions, so the largest step is at slow (0.52%, limit 0.6%).
- **Switches.** One NMOS a bit, 0.42 / 0.5: the least junction on an off bit's floating node (each
  carry 2^k - 1 to 2^k gains the lower bits' junctions) and, with L = 0.5, an off leakage of 2.3 pA at
  fast, 70 C with 0.45 V across (a DC run of the device with the kit's ff models): 2.3 aC over a 1 us
  packet, 0.0005% of C_OS VCM (0.48 pC) for each off bit, 0.003% for the six off at code 64, under
  the 0.01% that the plan allows. The floating plate carries the same charge every packet: the
  re-fired pulse after t_OFF and the pulse after a 2 us rest differ by -0.004% to +0.026% at tt and
  fast, codes 0, 64 and 127 alike (t_p_refire_shift_pct, oneshot bench), which is the bench's own
  resolution; no trend with the number of floating bits.
- **Pulls.** Current sources from the I_CMP diode, 0.42/4 copies of its two 4/4 fingers, about
  26 nA: TRIM6 up, TRIM5..0 down through an NMOS diode fed by one more copy. They stop with the
  bias, need no always-on resistor, and draw nothing once a pin is driven to their own level. Power-up
  with the pins open reads code 64 at the end of the run and settles within the startup row
  (the startup row's own run, spell 1, with the pins open; row trim_pulls_code).
- **What the trim rests on.** The tester adds the bits' weights, so the bits must add: the carries
  31/32, 63/64 and 95/96 timed directly agree with the bits within 0.02% of f (`make carries` and the
  layout notes). A bit opened mid-ramp leaves its floating plate charged and T_P creeps for several
  packets (0.1% at slow): the tester sets each code with the one-shot at rest (trim bench).

- **Still open: the one-shot's supply is over its 2.5 uA budget** (3.09 / 2.90 / 4.10 uA at
  tt / slow / fast with the trim array and its pulls, oneshot bench at 500 kHz, extracted, signoff
  run; 2.97 / 2.78 / 3.99 uA before the array; 2.87 / 2.73 / 3.69 uA on the first
  cut's schematic; printed by the budget_oneshot_supply row, and missed at every crossing too).
  Its comparator's tail takes 1 uA for speed, on top of the 0.5 uA I_OS and I_CMP diode legs,
  the 0.5 uA ramp copy and the 0.25 uA off-timer. The whole core is within its row (14.0 uA
  against 24 uA at tt, I_REF included, signoff run); halving the tail would raise the
  comparator's lag, which is already over its 2% budget on the extracted leaf (16.2 mV of
  600 mV at tt).
- **At slow and 1.98 V some packets ended early** (full_scale read 468.97 kHz at slow, 1.98 V
  against 446.24 kHz at 1.62 V, signoff run, extracted leaves, though T_P and the steady periods
  were the same at both). A scratch run with the one-shot's nodes saved: the packet that began
  at 23.45 us ended at 24.2 us with the ramp on C_OS at 0.42 V, not VCM, at the moment the
  detector released TRIG. Cause: not the circuit but the simulator's charge tolerance, which let
  the latch flip in one 0.65 ns step with both its inputs inactive (Whole circuit, numerics).
  Fix: chgtol 1e-15 C; every packet is whole at every full_scale point (row packet_spread).

## Reference sink

- The output resistance was 0.75 GOhm (1 GOhm wanted) with L = 1 cascodes and 0.2 V across the
  low-voltage cascode resistor: the mirror's own r_o was low at 0.3 V of V_DS. Cascodes at
  L = 4 and a 160 um res_high_po (0.32 V at tt) gave 1.2-1.5 GOhm at the three corners
  (refsink bench), but 0.41 GOhm at the ff_rchigh crossing (next note).
- **The bench could not see the bias headroom**: it held IOS, ICMP and IB with ideal sources at
  VDD - 0.7 V. Fix: each pin sinks out of a copy of the diode that really sits on it (the
  one-shot's I_OS and I_CMP diodes, the integrator's lvt 8/4), headroom is printed from node
  voltages, and V_DSAT comes from a schematic-only bench (refsink_vdsat), since device probes void
  a run on an extracted leaf. It then showed the IOS cascode with 20 mV of V_DS at slow (see the
  one-shot's I_OS diode above) and the ICMP cascode at 0 mV over V_DSAT.
- **Output resistance 0.41 GOhm at ff_rchigh.** Cause: X0 rested mostly on the resistor's drop,
  which spreads about 20% with the res corner and temperature; X0 reached 458 mV and left the sink
  cascode 47 mV over V_DSAT. Fix: cascodes of W/L 16 at L = 4 (V_GS 0.14-0.17 V below the
  mirror's, V_DSAT 49-61 mV) and 100 kOhm: X0 0.31-0.40 V, 1.32-2.18 GOhm over corners and
  crossings. Tried: 130 kOhm alone (107 mV, 1.13 GOhm); cascodes twice as wide with 110 kOhm
  (120 mV, 1.24 GOhm); four times with 80 kOhm (1.04 GOhm at ff_lowv); six or eight times
  (no better).
- **ICMP's cascode had no room at slow** (ICMP at 0.48 V). Fix: the I_CMP unit drives its pin
  directly (300 mV over V_DSAT at slow); I_CMP then follows V(ICMP) by about 0.3% per 100 mV
  (+1.1% at tt), which only biases the comparator.
- **Printed, not fixed: the I_SINK/I_OS ratio's mismatch is over its budget.** 10 seeds at tt give
  sigma 0.79% (refsink bench), 3 sigma about 2.4% against 2%; the first cut's comment claimed
  1.5%. The architecture fixes the unit at 2/20 in a common-centroid array of twelve; full scale
  over seeds stays far inside its 25% row.

## Test mux

- R_on was 31.7 kOhm at mid-rail at slow with regular devices: lvt devices in the integrator
  path give 3.5 kOhm (testmux bench, slow).
- **The testmux bench's threshold window missed the detector's thresholds at the sf crossing**
  (V_L 823 mV against a window from VDD/2 - 60 mV = 840 mV; every measure failed). Cause: the
  P/N skew moves the Schmitt trigger's thresholds by up to 140 mV from VDD/2. Fix: every bench
  that ramps through the thresholds (testmux, hysteresis, detector_delay) sweeps VDD/2 - 150 mV
  to VDD/2 + 200 mV.

## Layout (layout/draw_core.py)

- **nwell.1 at the test mux's ends** (both decks). Cause: the ntap's own well stuck out 0.2 um past
  the row's well, leaving slivers under 0.84 um. Fix: the row's well spans the tap's well.
- **test_offset_mv rose from 0.05 / 0.34 / 0.07 mV (schematic) to 0.89 / 0.38 / 1.00 mV on the
  first extracted test mux** (tt / slow / fast, testmux bench). Cause: DET_OUT's and DN1's wires
  crossed or ran beside TESTB and TESTI (0.25 and 0.59 fF extracted); at DET_OUT's edge TESTB and
  TESTI jumped by about 3 mV and the large ATEST gate passed a 1 mV kick onto DET_IN at the very
  instant the bench reads it. Fix: the NAND is mirrored so its TESTI gate faces the inverters and
  DN1 leaves to the right; the driver stages have their gate heads on the left and join by m1
  bars, so no switching wire meets TESTB or TESTI: 0.20 / 0.10 / 0.24 mV after.
- **rpm.1a**: a res_high_po of w = 0.35 under a 1.27 um RPM. Fix: poly_res grows RPM to 1.27 um.
- **m1.6**: an unwired gate head's m1 pad (0.26 x 0.29 um) under 0.083 um2. Fix: 0.33 um tall.
- **m4.3**: the MIM's m4 top plate 0.06 um around its outer via3 (0.065 needed). Fix: via3 0.2 um
  inside capm, m4 0.1 um inside.
- **KLayout lvtn.2 in the detector**: two lvtn markers 0.30 um apart corner to corner; finish()
  closes gaps only along an axis. Fix: the buffer's column moved 0.19 um. **Magic lvtn.9**: an
  lvt gate 0.74 um from an hvt gate, which set the distance from MP1 to the feedback stack.
- **LU.2 in Magic (n-diffusion over 15 um from a p-tap, 7 marks) in the reference sink.** Cause: the
  right ends of the 20 um units were 21 um from the only tap column, and the middle cascode row
  15.2 um from both the ring and the logic rail. Fix: a p-tap column between the B line and the
  tracks, and a p-tap row between the cascode rows.
- **LVS: IREF lacked its cascode gates and its resistor end.** Cause: the IREF label sat below the
  end of its line, on no metal. Fix: the label on the line.
- **The extracted bias resistor reads about 3 kOhm high** (IREF 5-6 mV up, X0 4 mV, refsink bench):
  Magic extracts four res_high_po_0p35 segments of 25 um, each with its end resistance, where the
  schematic has one generic 100 um res_high_po. The mirror drains gain 4 mV of headroom and the sink
  cascode loses 4 mV; left as it is.
- **capm.11 in Magic (12 marks) on the one-shot's MIMs.** Cause: a narrow m3 tab from each bottom
  plate to its VSS via had edges of its own within 1.34 um of capm. Fix: the bottom plate runs at
  its full width down onto the VSS rail.
- **The one-shot's ramp node read 41 fF of wiring, 38 fF of it to VSS (about 5% of C_OS)**
  (extracted). Cause: Magic keeps capm on a plane of its own and extracts all m4 over the bottom
  plate as m4-m3 overlap (84 aF/um2 and 70 aF/um of edge) on top of the MIM device, though in
  silicon the capm electrode, at the top plate's potential, shields it. Fix: mim_cap_strap contacts
  the top plate by one m4 strap of four via3 on the side facing its wiring: ramp 5.0 fF, coff
  5.7 fF (was 15.4).
- **t_OFF moved from 385 to 479 ns at tt when the I_CMP diode was drawn as two 4/4 fingers**
  (oneshot bench, extracted against schematic). Cause: the kit's models are binned by W: the
  schematic's 8/4 diode and the off-timer's 4/4 copy sat in different bins and the copy carried
  0.312 uA, where two 4/4 fingers give the true 0.25 uA. Fix: the schematic lists the diode, the
  tail and the I_OS pair as the fingers that are drawn, so that schematic and layout simulate the
  same bins; C_OFF was retrimmed on the extracted leaf.
- **The comparator's lag grew from 10.9 to 16.8 mV on the first extracted one-shot** (ramp_end_mv,
  oneshot bench, tt). Cause: wiring on d2 (1.33 fF against the 0.5 fF estimate), co, x2 and ctl,
  found by removing each net's wiring in turn. Fix: a spare track between ctl and VCM and a lowered
  n-well step for the cascodes, so d1, d2 and co cross half the channel: 16.2 mV. Still over the
  2% budget (12 mV); T_P is trimmed by C_OS in the loop, so the lag moves only its spread.
- The kit's KLayout deck skips most front-end rules; Magic's full deck checks poly contact to
  p-diffusion (0.235 um), lvt spacing to other transistors (0.36 / 0.415 um) and that every
  n-well has a metal-connected tap, so the drawing functions hold those from the start.
- **The first drawn trim array's largest step was 0.557% at tt (carry 15 to 16), about 0.59% at
  slow** (oneshot bench, extracted, trim_steps=1, slow estimated from the netlist; the schematic
  reads 0.530% and 0.572%). Cause: Magic couples parallel m4 lanes about 45 aF/um at 1.5 um. Bit
  4's lane, under the top row, ran beside bit 6's (1.34 fF); with bit 6 off, its plate floats with
  the ramp, so that coupling weighed on bit 4 alone, while bits 0-3 came out light (their exits'
  and switches' VSS, 0.3-0.7 fF each). Fix: bit 4's lane in the gap above the top row (0.88 fF to bit 6), and a dead-end m4
  over the plate on bits 0-3's exits (TRIM_BALANCE), sized on the extracted netlist by each
  code's ramp capacitance with the off bits floating: largest step 0.433% at tt, 0.495% at slow.
- **ICMP read 1.28 fF to the ramp** once it ran in m3 1.6 um above the array's plate (m3 to m3 side
  coupling). Fix: m2 over the top VDD rail: 0.22 fF. The ramp's m4 line over C_OS (3 fF to its VSS
  plate) gave way to a strap on C_OS's left edge: the array's plate reaches the ramp through C_OS's
  top plate, which Magic and LVS take as one node.
- **At slow the block bench's trim loop stopped at code 64, and 500 kHz at tt needed code 45.** The
  drawn array adds about 45 fF to the ramp at code 64 (the plate's 12 fF to the substrate, 0.31 fF of
  m4 over the plate per unit that Magic counts and the capm shields in silicon, the off bits'
  wiring): T_P at code 64 was 1069.9 ns at tt and 1229.6 ns at slow, 1.8 V (schematic 1000.9 and
  1160.7 ns), and the loop's 2.2 us runs ended before the slow code-64 pulse. Fix: C_BASE 17.55 to
  16.9 um (schematic and script), and the loop's runs 2.6 us: code 59 at tt (trim bench, extracted).
- **The drawn trim's bits did not add: carries timed directly ran 0.06-0.09% of f above the sum of
  the bits' weights** (oneshot bench, extracted, trim_steps=2; code 90 at fast timed 997.96 ns
  against 1001.60 ns from the bits), and the trimmed part at fast missed by 0.60% (trim bench,
  fast, nominal; 0.53-0.79% over its 10 seeds, signoff run of the spec before the fix). Cause:
  capacitance between bit nodes, 2.0 fF from bit 5 to bit 6 and 0.06-0.88 fF for other pairs. Most
  of it came from pads of two bits facing across the row gaps without a lane, about 55 aF a pair in
  Magic; the rest from bit 6's spine beside bit 5's column, bottom-row exits 5.5-7.4 um apart
  (inside Magic's 8 um range) and the left switches 3.7 um apart. Such a capacitance counts in each
  bit's weight alone but not when both bits are on, so the sum over-predicts every code with
  several bits on. Fix: ramp m4 lines (via3 to the plate) in those gaps, between the bottom row's
  runs and beside bit 5; VSS fences in m1-m4 between the left switches; bottom-row exits 9.2 um
  apart. Largest pair now 8.5 aF (b5-b6). The lines in bit 5's gaps sit 0.3 um nearer bit 5 and the
  balance stubs were reset, so all bits weigh 3.63-3.65 ns a unit at tt. Carries 31/32 and 95/96
  now agree within 0.008 points; 63/64 within 0.020-0.022: T_P grows slightly less than linearly
  with C_OS (bit 5 is 0.29 ns lighter with bit 6 on), about 0.014 on the schematic already and more
  with the extracted comparator's lag. The trimmed part at fast now misses 500 kHz by 0.025% (trim
  bench, fast, nominal, extracted).

## Counter on sky130_fd_sc_hd (flow/run.sh; figures from the flow bench, power at typical)

Power is read with the typical Liberty (tt, 1.80 V, 25 C) and the activity of the routed netlist
simulated for 1 ms: CLK at 10 MHz, PULSE at 500 kHz (1 uA at full scale), EN high, windows of
1000 clocks, each acknowledged.

- **The stock clock tree took as much power as the 73 flip-flops.** The flow's default clock
  tree for 73 sinks at 10 MHz was nine clkbuf_16 plus dummy loads (bufinv_16 among them): clock
  31.4 uW of 63.8 uW (35.4 uA). Cause: the tree builder sizes for skew and balances the leaves
  with dummy loads; at a 100 ns period neither buys anything. Fix: CTS_ARGS without dummy loads
  and with clkbuf_2 and clkbuf_4 only (flow/config.mk): nine clkbuf_4, clock 12.9 uW, total
  45.3 uW; hold is still repaired by the flow after the tree.
- **The counter drew 25 uA at 10 MHz against the 6 uA target** (architecture, section 4;
  design review R11). 45.3 uW, 25.1 uA at 1.80 V: flip-flops 30.6 uW, clock tree 12.9 uW,
  gates 1.8 uW. Cause: each sky130_fd_sc_hd flip-flop takes about 41 fJ per clock on its clock
  pin (tt Liberty; dfrtp_1, dfxtp_1 and dfstp_1 alike), 0.41 uW at 10 MHz whether or not it
  changes; 73 flip-flops make 30 uW before the tree. Fix: latch-based clock gates (dlclkp_1,
  26 fJ per clock when shut), each flip-flop group opened only in the cycles in which it can
  change; 4 flip-flops (the PULSE synchroniser and left[1:0]) and 2 gates stay on CLK, the other
  gates sit on gated clocks. 9.51 uW, 5.29 uA (below).
- **The first gated counter still drew 6.8 uA: its clock trees took half the power.** 12.3 uW,
  clock 5.8 uW. Cause: the tree builder gives every clock net, CLK and each gate's output, a root
  and two leaf buffers whatever its size (seven nets, 21 clkbuf_4 at 43 fJ per clock each);
  on CLK alone the three took 3.0 uW for 8 sinks. A 100 um wire unit, meant to leave each net
  one buffer, changed nothing (the builder kept its 13 um unit and its one H-tree level). Fix:
  clkbuf_1 alone in CTS_ARGS (16 fJ per clock); the tree on CLK 1.6 uW.
- **Hold delays on left[1:0] cost 0.5 to 0.6 uW.** The flow put dlygate4sd3_1 cells on the two
  flip-flops that switch every cycle (0.15 to 0.3 uW each): paths from them, through the zero
  test of left, reached the D pins of acc[19:3] and left[19:2] and the enable of the gate of
  left[19:5], all clocked 0.3 to 1 ns later through their gates. Fix: those groups' next
  states are written for the cycles in which their gates open (load or count by one), so they
  take nothing from left[1:0]; acc is loaded at each window's first cycle instead of cleared at
  its end; the gate of left[19:5] reads only left[19:2]. Left: the paths of left[1:0] into
  first and COUNT (host group, two gates down), about 0.5 uW of delays.
- **The supply figure now** (flow bench, typical): 9.51 uW, 5.29 uA at 1.80 V; clock 3.72 uW.
  By part: the trees 2.6 uW (on CLK 1.6), flip-flops 3.6 uW (on CLK 2.0), gates 1.1 uW, logic
  1.4 uW, hold delays 0.9 uW. left[1:0] counts in Gray code (one flip-flop switches per cycle).
  The floor at this structure is the 4 flip-flops and 2 gates on CLK and their tree (about 4.4
  uW); a lower one needs fewer sinks on CLK, not smaller gated groups.

## Counter (rtl/gietally_counter.sv; benches in tb/)

Runs named here: the logic bench (tb/run_logic.py) and the accumulation record (tb/run_accum.py)
in Icarus, around a stand-in of the real-number model with the same interface (the model itself
was not there yet); planted mistakes were single-line edits of the counter in a scratch copy.

- **The plan's window cost 20 flip-flops more than the budget allows.** A cycle count compared
  with a 20-bit shadow of WINDOW (architecture, section 6) makes 93 flip-flops against about 60
  (design review R11). Fix: the shadow is the window's down-counter of cycles left, loaded from
  WINDOW in the window's first cycle: the same behaviour, 73 flip-flops (Yosys synth).
- **The logic bench's first cut let four planted mistakes pass.** WINDOW below 15 instead of 16
  acting as 16, an OVERRANGE limit of 6 cycles, OVERRANGE set with EN low, and the low-time
  counter reset to 0: each gave 0 failures. Cause: the stimulus never reached those boundaries
  (WINDOW only at 5 and 0, PULSE low times of 3-4 or 6-7 cycles only, no over-range with EN low,
  no low time across reset's release). Fix: WINDOW 15, a ramp from 1.2 to 1.5 uA over 3 ms
  (low times from 7 cycles down to 4), EN low at 3 uA, four resets released while PULSE is low;
  each is now a case that the bench must make, or it fails. All 22 planted mistakes of the
  counter's logic now fail the bench, with 3 failures (a latch without EN, met only where EN
  drops in a window's last cycle, made three times) to 253566.
- **The reset test passed a two-flop reset synchroniser.** With PULSE low at release the edge
  register, not yet loaded, could not make an X edge. Fix: a second round releases with PULSE
  high; the two-flop version then shows 640 unknown output bits.
## Real-number model (model/gietally_afe.sv, its bench model/bench.py)

What bends the loop's transfer, from bench model (signoff sim, the drawn leaves extracted, the
integrator schematic), tt / slow / fast: the packet's change from 20 nA to 1.2 uA in % of the
packet (term_*_pct), and inl_diff_pct with the term left out of the model (inl_diff_without_*,
against 0.0048 / 0.0020 / 0.0172 with all of them in).
- **The trip voltage's drop with I_IN** (large): during a packet VCM carries only the input's return
  through its 1 kOhm. The one-shot's own deck gives T_P 1.59 / 1.80 / 1.40 ns per mV of VCM (0.16%
  per mV at tt, near proportional); -0.188 / -0.190 / -0.188 %; without it 0.053 / 0.053 / 0.044.
- **The OTA's finite gain at the loop's frequencies** (large): between packets the virtual ground
  sits R_VG = 9.6 / 9.2 / 10.3 kOhm per ampere into C_F above VCM (settling in 95 / 94 / 99 ns), so
  the sink's node S steps further at a packet's start the larger I_IN. The sink then takes 0.168 /
  0.157 / 0.172 fC more per mV of that error (+0.095 / +0.077 / +0.118 %), and T_P shortens by
  0.015 / 0.020 / 0.018 ns per mV (-0.018 / -0.020 / -0.025 %). Without R_VG: 0.022 / 0.017 /
  0.035; without the sink node's charge: 0.027 / 0.023 / 0.043.
- **T_P and the packet against the packet rate** (small over the range, -0.001 / -0.002 / +0.002 %,
  but not monotonic: T_P dips 0.2-0.3 ns at 1.0-1.1 us off, where the loop sits near 1 uA); without
  it 0.018 / 0.014 / 0.019.
- **Negligible, left out**: the sink's output resistance, 1.79 / 2.17 / 1.37 GOhm (0.0003 /
  0.0003 / 0.0004 %), and the OTA's DC gain, 84.7 / 84.7 / 82.9 dB (0.0001 / 0.0001 / 0.0002 %).
  The zero-input current I_0 (4.7 / 4.0 / 7.2 pA into IIN, the model's integrator deck) is in the
  model; the endpoint line removes it from the INL.

Attempts on the way to inl_diff_pct under 0.02 (tt / slow / fast):
1. Sensitivities from sharp steps on a held IIN (flat at VCM's level; +10 mV from before the packet,
   or from 100 ns into it): 0.0044 / 0.0019 / 0.0211. The sink node's charge came out 155 fF per
   volt of S's step where the loop shows 181 fF (tt, 0.5 to 1.2 uA, a scratch run of the loop with the
   sink's IIN switch current saved). Cause: the charge depends on the path of S, which follows the
   virtual ground's settling after the packet starts. Fix: the packet deck holds IIN as the loop's
   virtual ground does, V(VCM) + E0 - A y, y following PULSE_INT with the integrator's settling
   time; with a replica of the loop's own IIN the deck gave 1.21 fC against the loop's 1.22 fC.
2. That sense node, with the T_P table taken at one input (0.6 uA) for every off-time: 0.0035 at
   tt, 0.026 at fast. T_P fell 0.12 ns at short off-times (fast) where the loop's does not: the
   previous packet's turn-off step, larger at 0.6 uA than at the high currents where short off-times
   occur, still disturbs the shared bias. Fix: each table point at the input current whose rate gives
   its off-time, and the charge beyond I_SINK T_P tabulated with it: 0.0048 / 0.0020 / 0.0172 (kept).
3. Half of what is left at fast is the transistor loop's own time-step error at 1.2 uA: there the
   detector releases TRIG 44 ns before the comparator trips, and that edge's finer time steps take
   out part of the 20 ns maximum step's error. The one-shot alone with TRIG released 44 ns before
   its end: +0.11 ns at 20 ns steps, +0.03 ns at 5 ns steps (scratch decks, fast). The model does not
   carry it.

Simulators:
- **Verilator took $realtime in an expression as a whole number of ns** ($realtime * 1e-9 gave 1e-9
  after a 1.23 ns delay), so every edge the bench wrote sat on a whole ns. Fix: time is read into a
  real first. Its intra-assignment delay (tick <= #(dt)) also rounded to 1 ns and lost the first
  wake-up; the model waits on a fork of the delay and the input's change (join_any, disable fork).
- **Icarus crashed on a method call on a string array's element** (tok[1].atoreal()): single string
  variables.
- **The model stood still in time with F1** (C_OS a quarter, over range at 1 uA): INT a rounding
  error above its rail gave a wake-up under 1 fs, rounded to 0; vvp grew until it was killed. Fix:
  wake-ups at least 1 fs apart, and a test of a short packet over range.
