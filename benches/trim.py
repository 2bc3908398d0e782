#!/usr/bin/env python3
"""Command bench trim: the tester's gain trim of one part, at one corner and mismatch sample.

signoff runs it once a corner and sample from the project's root (command = "python3
benches/trim.py" in signoff/gietally.toml), with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_SEED set. Each ngspice run has its own folder
under SIGNOFF_DIR and its deck is the corner's header, the netlist, then benches/harness.sp and
this bench's stimulus, so every run of one sample draws the same mismatch: the same seed and the
same device lines in the same order (checked before run B, same_devices).

Run A, as the tester does it, in one transient:
  power-up at code 64 (the deck's own drivers, 1 kOhm on each TRIM pin, harness trim_driven = 0),
  1 uA stepped on at 8 us, f_untrimmed over the whole PULSE periods in WINDOW; then TEST = 1 with
  ATEST at VDD and the input off, and the codes 0, 1, 2, 4, ..., 64 in turn (TEST_CODES): each set
  with the one-shot at rest, then REST later ATEST at 0 V for ASK, which fires one pulse, timed
  at PULSE: T(code).
The code: T(c) = T(0) + the weights of c's bits (w_k = T(2^k) - T(0)), the one of the 128 whose
T(c) is nearest T(64) f_untrimmed / 500 kHz.
Run B: the harness holds that code (.param trim), 1 uA stepped on at 8 us, f_trimmed over WINDOW.
At tt with no seed, drift: run B's deck again at 1.62 and 1.98 V (27 C) and at 0 and 70 C (1.80 V),
the supply and temperature set after the header; each |f - 500 kHz| / 500 kHz, and the largest.
By hand, --code N runs B at code N: at 64 it reads run A's f_untrimmed (the same part).

It prints f_untrimmed_khz, code, code_margin, f_trimmed_khz, err_pct, what explains them (T_P at
code 0 and 64, the bit weights, the target T_P, the predicted f) and at tt drift_pct with its four
points. A failed simulation, a missing or garbled table, a PULSE that does not show what a figure
needs, or a figure that is not a finite number stops it with a non-zero exit.
"""

import argparse
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402  the project's frequency over whole periods, edges, tables
from bench import BenchError, Env, flatten_deck, run_deck  # noqa: E402  model/bench.py's ngspice runner

WHO = "trim bench"
F_TARGET = 500e3          # the full-scale frequency at 1 uA that the trim sets
BITS = 7                  # TRIM6..TRIM0
CODES = 1 << BITS         # 0..127
CODE_UNTRIMMED = 64       # the one-shot's pulls hold it while the pins are open

# ---- the stimulus of runs A and B (benches/full_scale.sp's: 1 us supply ramp, 1 uA on at 8 us)
T_RISE = 1e-6
I_FULL_SCALE = 1e-6
T_STEP = 8e-6
# f over the whole PULSE periods in 11-17 us: from the third packet after the step (the second
# period after it is still 0.03% long at tt), one whole period at least at 420 kHz and two at tt;
# each single settled period reads as full_scale's 15-30 us window to 0.0001% at tt, slow and fast
# (the design notes). Where the window holds two periods or more, they must agree to PERIOD_TOL
WINDOW = (11e-6, 17e-6)
MIN_PERIODS = 1
PERIOD_TOL = 2e-4
EDGE = 10e-9              # the tester's edges on TEST, the input and the TRIM pins
# transient step and largest step, as benches/full_scale.sp
TRAN_STEP, TRAN_MAX = 10e-9, 20e-9

# ---- test mode: TEST at the window's end, ATEST held at VDD (the detector idle) and the input
# off; then for each code: the code set with the one-shot at rest (its ramp held at 0 V), REST
# later ATEST low for ASK, which fires one pulse, timed at PULSE. A bit that opens mid-ramp leaves
# its floating plate charged, and T_P then creeps for several packets (0.1% at slow, free-running:
# the design notes); set at rest, the first pulse is the settled one. REST puts every timed pulse
# at the same, long off-time: T_P moves by 0.02% between 0.9 and 1.0 us of off-time (the loop's
# own at 500 kHz), and by 0.001% beyond 2 us
TEST_CODES = (0, 1, 2, 4, 8, 16, 32, 64)
T_TEST = WINDOW[1]
REST = 2e-6               # from the code's change (the pulse before long over) to ATEST's fall
ASK = 150e-9              # ATEST low: sets the latch, and is high again long before the pulse ends
# the pulse before is over by t_p_max of its code after its go: T_P(64) up to 1.4 us (1158 ns at
# slow nominal, 21% more), T_P(0) / T_P(64) up to 0.9 (0.77 at slow, 0.80 at tt, 0.82 at fast).
# Generous, since the one-shot at rest costs almost no time steps (50 a microsecond against 1000
# around a pulse). A part beyond them fails the bench: a pulse missing, or still high at the
# next change
T_P_MAX64 = 1.4e-6
T0_RATIO_MAX = 0.9
HOLD_MARGIN = 0.1e-6

# ---- drift: the part trimmed at 1.80 V, 27 C, run at its code at the supply's and the
# temperature's ends (name, vdd, temp)
DRIFT_POINTS = (("1v62", 1.62, 27), ("1v98", 1.98, 27), ("0c", 1.80, 0), ("70c", 1.80, 70))
DRIFT_CORNER = "tt"

# the stimulus's element names: the only lines in which runs A and B may differ
STIMULUS = re.compile(r"^(ISRC|VTEST|VATEST|VTRIMD\d|RTRIMD\d)$", re.I)


class TrimError(BenchError):
    """A figure of the trim cannot be made: the bench fails."""


# ---------------------------------------------------------------- the tester's arithmetic

def finite(value, what):
    """value as a float, or TrimError where it is missing or not a finite number."""
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(x):
        raise TrimError(f"{what} is {x}")
    return x


def code_bits(code):
    """The pin levels of a code, bit 0 first."""
    if not 0 <= code < CODES or int(code) != code:
        raise TrimError(f"code {code} is not one of 0..{CODES - 1}")
    return [(int(code) >> k) & 1 for k in range(BITS)]


def bit_weights(t_p):
    """T(0) and the bits' weights w_k = T(2^k) - T(0) from the widths timed at code 0 and at each
    bit alone (t_p: code -> width in s)."""
    needed = [0] + [1 << k for k in range(BITS)]
    missing = [c for c in needed if c not in t_p]
    if missing:
        raise TrimError(f"no T_P at code {', '.join(str(c) for c in missing)}")
    t0 = finite(t_p[0], "T_P at code 0")
    if t0 <= 0:
        raise TrimError(f"T_P at code 0 is {t0:g} s, not positive")
    weights = [finite(t_p[1 << k], f"T_P at code {1 << k}") - t0 for k in range(BITS)]
    return t0, weights


def t_of_code(t0, weights, code):
    """T(c) = T(0) + the weights of c's bits."""
    return t0 + sum(w for w, b in zip(weights, code_bits(code)) if b)


def target_width(t64, f_untrimmed, f_target=F_TARGET):
    """The width that moves f from f_untrimmed to f_target: f goes as 1 / T_P."""
    t64 = finite(t64, "T_P at code 64")
    f_untrimmed = finite(f_untrimmed, "f_untrimmed")
    if t64 <= 0 or f_untrimmed <= 0 or f_target <= 0:
        raise TrimError("T_P(64), f_untrimmed and the target must be positive")
    return t64 * f_untrimmed / f_target


def trim_code(t0, weights, t64, f_untrimmed, f_target=F_TARGET):
    """The code of the 128 whose T(c) is nearest T(64) f_untrimmed / f_target (the lower code on a
    tie); every code is tried, so weights that do not rise with the code still give the nearest."""
    if len(weights) != BITS:
        raise TrimError(f"{len(weights)} bit weights, not {BITS}")
    t0 = finite(t0, "T_P at code 0")
    weights = [finite(w, f"weight of bit {k}") for k, w in enumerate(weights)]
    target = target_width(t64, f_untrimmed, f_target)
    return min(range(CODES), key=lambda c: (abs(t_of_code(t0, weights, c) - target), c))


def code_margin(code):
    """Codes left on the nearer side: the smaller of code and 127 - code."""
    code_bits(code)
    return min(code, CODES - 1 - code)


def error_pct(f, f_target=F_TARGET):
    """|f - f_target| / f_target, in %."""
    return abs(finite(f, "frequency") - f_target) / f_target * 100


def drift_pct(freqs, f_target=F_TARGET):
    """(name, |f - f_target| / f_target in %) of the worst of freqs (name -> f), and each point's."""
    if not freqs:
        raise TrimError("no drift point")
    each = {name: error_pct(f, f_target) for name, f in freqs.items()}
    worst = max(each, key=lambda name: each[name])
    return worst, each[worst], each


# ---------------------------------------------------------------- the stimulus

def t_p_max(code):
    """The longest T_P that code may have at any corner and seed (the spacing is made for it)."""
    return T_P_MAX64 * (T0_RATIO_MAX + (1 - T0_RATIO_MAX) * code / CODE_UNTRIMMED)


def schedule(codes=TEST_CODES, t_test=T_TEST, before=CODE_UNTRIMMED):
    """(code, change, go, end) of each test-mode step: the code set at change, once the pulse
    before is over (at most t_p_max of its code after its go; after TEST, a normal-mode pulse at
    code `before` that has just begun), ATEST low from go = change + REST, and the pulse over by
    end (the next step's change; the run's stop for the last)."""
    steps, last, prev = [], t_test, before
    for code in codes:
        change = last + t_p_max(prev) + HOLD_MARGIN
        steps.append([code, change, change + REST, None])
        last, prev = change + REST, code
    for step, nxt in zip(steps, steps[1:]):
        step[3] = nxt[1]
    steps[-1][3] = last + t_p_max(prev) + HOLD_MARGIN
    return [tuple(s) for s in steps]


def level(on):
    return "{vdd}" if on else "0"


def pin_pwl(steps, k, before=CODE_UNTRIMMED, t_rise=T_RISE, edge=EDGE):
    """PWL of TRIM pin k's driver: code `before` rising with the supply, then each step's code.
    The levels are 0 and {vdd}, so that a run at another supply drives its own."""
    now = code_bits(before)[k]
    pts = [("0", "0"), (f"{t_rise:.6e}", level(now))]
    for code, change, _, _ in steps:
        new = code_bits(code)[k]
        if new != now:
            pts += [(f"{change:.6e}", level(now)), (f"{change + edge:.6e}", level(new))]
            now = new
    return "pwl(" + " ".join(f"{a} {b}" for a, b in pts) + ")"


def atest_pwl(steps, t_test=T_TEST, edge=EDGE):
    """ATEST: 0 V in normal mode, VDD (idle) from TEST, low for ASK at each go."""
    pts = [("0", "0"), (f"{t_test:.6e}", "0"), (f"{t_test + edge:.6e}", "{vdd}")]
    for _, _, go, _ in steps:
        pts += [(f"{go:.6e}", "{vdd}"), (f"{go + edge:.6e}", "0"), (f"{go + ASK:.6e}", "0"),
                (f"{go + ASK + edge:.6e}", "{vdd}")]
    return "pwl(" + " ".join(f"{a} {b}" for a, b in pts) + ")"


def harness_lines():
    """benches/harness.sp as the decks read it ($ROOT and its includes resolved)."""
    return [".param trise=" + f"{T_RISE:.6g}"] + flatten_deck(ROOT / "benches" / "harness.sp", ROOT, top=False)


def control(stop, table):
    return [".control", "set num_threads=1", "save v(pulse) v(vdd)",
            f"tran {TRAN_STEP:.6g} {stop:.6e} 0 {TRAN_MAX:.6g}",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {table} v(pulse) v(vdd)", ".endc"]


def deck_a(steps):
    """Run A: code 64 from the deck's own drivers, 1 uA from 8 us, then test mode and the codes."""
    stop = steps[-1][3]
    lines = harness_lines() + [
        "* run A: the deck drives the TRIM pins itself; the harness's drivers are left open",
        ".param trim_driven=0",
        f"ISRC VCM IIN dc 0 pwl(0 0 {T_STEP:.6e} 0 {T_STEP + 100e-9:.6e} {I_FULL_SCALE:.6g} "
        f"{T_TEST:.6e} {I_FULL_SCALE:.6g} {T_TEST + EDGE:.6e} 0)",
        f"VTEST TEST_SRC 0 pwl(0 0 {T_TEST:.6e} 0 {T_TEST + EDGE:.6e} {{vdd}})",
        f"VATEST ATEST_SRC 0 {atest_pwl(steps)}",
    ]
    for k in range(BITS - 1, -1, -1):
        lines.append(f"VTRIMD{k} TRIMD{k} 0 {pin_pwl(steps, k)}")
        lines.append(f"RTRIMD{k} TRIMD{k} TRIM{k} 1k")
    return lines + control(stop, "trim_a.txt")


def deck_b(code, vdd=None, temp=None):
    """Run B (and drift): the harness holds code; 1 uA from 8 us; f over WINDOW. vdd and temp, where
    given, are set after the header (the last .param and .temp win)."""
    code_bits(code)
    lines = []
    if vdd is not None:
        lines.append(f".param vdd={vdd:.6g}")
    if temp is not None:
        lines.append(f".temp {temp:.6g}")
    lines += harness_lines() + [
        "* run B: the harness holds the code",
        f".param trim={code}",
        f"ISRC VCM IIN dc 0 pwl(0 0 {T_STEP:.6e} 0 {T_STEP + 100e-9:.6e} {I_FULL_SCALE:.6g})",
        "VTEST TEST_SRC 0 0",
        "VATEST ATEST_SRC 0 0",
    ]
    return lines + control(WINDOW[1], "trim_b.txt")


def device_lines(lines):
    """The element lines of a deck that are not its stimulus, in order (what draws the mismatch);
    comments, dot lines and the .control block are not elements."""
    out, in_control = [], False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".control":
            in_control = True
        elif words and words[0].lower() == ".endc":
            in_control = False
        elif not in_control and words and words[0][0] not in "*.+" and not STIMULUS.match(words[0]):
            out.append(" ".join(words))
    return out


def same_devices(a, b):
    """Runs A and B draw the same mismatch: the same device lines in the same order."""
    da, db = device_lines(a), device_lines(b)
    if da != db:
        diff = next((i for i, (x, y) in enumerate(zip(da, db)) if x != y), min(len(da), len(db)))
        raise TrimError(f"runs A and B differ at device line {diff + 1}: the mismatch would not be the same part's")


# ---------------------------------------------------------------- measurements of the tables

def pulse_edges(cols, vdd):
    """Rising and falling PULSE edges at vdd / 2."""
    t = measure.column(cols, "time")
    v = measure.column(cols, "v(pulse)")
    for x in t + v:
        finite(x, "a table value")
    return measure.rising_edges(t, v, vdd / 2), measure.falling_edges(t, v, vdd / 2)


def window_frequency(rises, window=WINDOW, min_periods=MIN_PERIODS, tol=PERIOD_TOL):
    """f over the whole periods in window (benches/measure.py's): at least min_periods of them (and
    one), and where there are two or more, they agree to tol (the loop settled)."""
    inside = measure.edges_in(rises, *window)
    if len(inside) < min_periods + 1 or len(inside) < 2:
        raise TrimError(f"{len(inside)} PULSE edges in {window[0]:g}..{window[1]:g} s: fewer than "
                        f"{max(min_periods, 1)} whole periods")
    periods = [b - a for a, b in zip(inside, inside[1:])]
    spread = (max(periods) - min(periods)) / min(periods)
    if spread > tol:
        raise TrimError(f"the periods in {window[0]:g}..{window[1]:g} s spread {spread * 100:.3g}%: not settled")
    return measure.frequency(rises, *window)


def step_widths(rises, falls, steps):
    """code -> the width of its one pulse: the only PULSE that rises from the code's change to the
    next, no earlier than its go, and falls before the next change."""
    out = {}
    for code, change, go, end in steps:
        inside = [r for r in rises if change <= r < end]
        if len(inside) != 1 or inside[0] < go:
            raise TrimError(f"{len(inside)} PULSE rises at code {code} in {change:g}..{end:g} s, not one after "
                            f"ATEST fell at {go:g} s")
        after = [f for f in falls if f > inside[0]]
        if not after or after[0] > end:
            raise TrimError(f"the PULSE at code {code} is still high at {end:g} s")
        out[code] = after[0] - inside[0]
    return out


def check_supply(cols, vdd):
    """The run's supply reached vdd (less the rail's 0.5 Ohm): the .param took."""
    v = measure.column(cols, "v(vdd)")
    if abs(v[-1] - vdd) > 0.01 * vdd:
        raise TrimError(f"VDD ends at {v[-1]:.4g} V, not {vdd:g} V")


def check_temp(log, temp):
    """ngspice ran at temp (the .temp took)."""
    found = {float(x) for x in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if not found or any(abs(x - temp) > 0.01 for x in found):
        raise TrimError(f"ngspice ran at {sorted(found)} C, not {temp:g} C")


def analyse_run_a(table, vdd, steps):
    """Run A's table: f_untrimmed over WINDOW and code -> T_P of the test-mode steps."""
    cols = measure.read_table(str(table))
    check_supply(cols, vdd)
    rises, falls = pulse_edges(cols, vdd)
    return window_frequency(rises), step_widths(rises, falls, steps)


def analyse_run_b(table, vdd):
    """Run B's table: f over WINDOW."""
    cols = measure.read_table(str(table))
    check_supply(cols, vdd)
    rises, _ = pulse_edges(cols, vdd)
    return window_frequency(rises)


# ---------------------------------------------------------------- the bench

def cpu_seconds():
    """CPU time of this process and its finished children (the ngspice runs)."""
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def run_b(env, name, code, vdd, temp, same_as=None, log=print):
    """Run B's deck at code (vdd and temp set after the header where given): f over WINDOW."""
    lines = deck_b(code, vdd if vdd != env.vdd else None, temp)
    if same_as is not None:
        same_devices(same_as, lines)
    text, folder = run_deck(env, name, f"the part at code {code}", lines, log=log, who=WHO)
    if temp is not None:
        check_temp(text, temp)
    return analyse_run_b(folder / "trim_b.txt", vdd)


def main(argv=None, environ=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--code", type=int, help="run B at this code, not the computed one (a check by hand: at 64 "
                                              "run B must read run A's f_untrimmed, the same part)")
    a = ap.parse_args(argv)
    environ = os.environ if environ is None else environ
    env = Env(environ)
    env.dir.mkdir(parents=True, exist_ok=True)
    started, cpu0 = time.time(), cpu_seconds()
    out = []

    # run A: f at code 64, then the widths in test mode
    steps = schedule()
    lines_a = deck_a(steps)
    _, folder = run_deck(env, "a", "f at code 64, then T_P at code 0 and each bit in test mode", lines_a, who=WHO)
    f_untrimmed, t_p = analyse_run_a(folder / "trim_a.txt", env.vdd, steps)
    t0, weights = bit_weights(t_p)
    t64 = t_p[CODE_UNTRIMMED]
    code = trim_code(t0, weights, t64, f_untrimmed)
    t_code = t_of_code(t0, weights, code)
    out += [("f_untrimmed_khz", f_untrimmed / 1e3), ("t_p_code0_ns", t0 * 1e9), ("t_p_code64_ns", t64 * 1e9)]
    out += [(f"w{k}_ns", w * 1e9) for k, w in enumerate(weights)]
    out += [("t_p_target_ns", target_width(t64, f_untrimmed) * 1e9), ("t_p_code_ns", t_code * 1e9),
            ("f_predicted_khz", f_untrimmed * t64 / t_code / 1e3),
            ("code", code), ("code_margin", code_margin(code))]

    # run B: the part at its code, the same mismatch
    if a.code is not None:
        code_bits(a.code)
        print(f"{WHO}: run B at code {a.code} by hand, not at code {code}")
        code = a.code
    f_trimmed = run_b(env, "b", code, env.vdd, None, same_as=lines_a)
    out += [("f_trimmed_khz", f_trimmed / 1e3), ("err_pct", error_pct(f_trimmed))]

    # drift: the nominal part at tt, trimmed at 1.80 V and 27 C, at the ends of supply and temperature
    if env.corner == DRIFT_CORNER and not environ.get("SIGNOFF_SEED"):
        freqs = {}
        for name, vdd, temp in DRIFT_POINTS:
            freqs[name] = run_b(env, f"drift_{name}", code, vdd, temp, same_as=lines_a)
            out.append((f"f_{name}_khz", freqs[name] / 1e3))
        worst, pct, each = drift_pct(freqs)
        out += [(f"drift_{name}_pct", each[name]) for name, _, _ in DRIFT_POINTS]
        out.append(("drift_pct", pct))
        print(f"{WHO}: the largest drift is at {worst}")

    for name, value in out:
        finite(value, name)
        print(f"{name} = {value:.9g}" if name != "code" and name != "code_margin" else f"{name} = {value}")
    print(f"{WHO}: {env.corner} seed {environ.get('SIGNOFF_SEED') or 'none'} done in {time.time() - started:.0f} s, "
          f"{cpu_seconds() - cpu0:.1f} CPU s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, measure.MeasureError) as exc:
        print(f"{WHO}: failed: {exc}", file=sys.stderr)
        sys.exit(1)
