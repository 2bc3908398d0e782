#!/usr/bin/env python3
"""Command bench of gietally's real-number model (benches model and model_fs).

signoff runs it once a corner from the project's root, with SIGNOFF_DIR (its run folder),
SIGNOFF_HEADER (the kit's models at the corner), SIGNOFF_NETLIST (the leaves: the drawn ones
extracted, the integrator schematic), SIGNOFF_CORNER and SIGNOFF_VDD set. It

1. simulates the blocks at that corner, each in its own run folder under SIGNOFF_DIR:
   benches/detector.sp (V_L, V_H, the delays), benches/refsink.sp (I_SINK, output resistance),
   benches/integrator.sp (DC gain), and the model's own decks: model/decks/integrator.sp (C_F, the
   virtual ground's offset and error, I_0, INT's range) and model/decks/packet.sp (the one-shot's
   T_P against the off-time before it, T_P's and the packet's sensitivity to VCM and to the sink's
   node's step, t_OFF, the trigger delay);
2. writes the model's parameter file, SIGNOFF_DIR/params.txt (and --params-out PATH);
3. runs the model (Icarus) on the linearity deck's input and, for bench model, the whole circuit
   on transistors (benches/linearity.sp), both measured by the linearity row's own post line
   (benches/measure.py); at tt it also runs the model's linearity ramp.

Bench model prints each parameter, the frequencies of model and transistors, agree_err_pct,
inl_fs_pct, loop_inl_fs_pct, inl_diff_pct, the size of each term of the packet and inl_diff_pct
with each left out, and at tt ramp_inl_fs_pct and the accumulation record's accum_err_pct,
accum_bound_pct, lost_charge_nc and overrange_errors (tb/run_accum.py). Bench model_fs (--fs) runs a shorter packet deck
(the off-times about 1 uA's), no transistor loop, and prints the parameters and f_1u_khz, the model
at 1 uA. Any failed simulation, missing figure or unparsable line stops it with a non-zero exit.
Harness facts (VCM's source and resistance, I_REF's, the input source's) are read from
benches/harness.sp; nothing else is typed in but the stimuli of the model's own decks.
"""

import argparse
import concurrent.futures
import datetime
import math
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402  the transistor benches' own frequency and INL

CONFIG = ROOT / "signoff" / "gietally.toml"
LEAVES = ["gietally_integrator", "gietally_detector", "gietally_oneshot", "gietally_refsink", "gietally_testmux"]

# The detector bench's two falling slopes of IN (benches/detector.sp, its stimulus): the full-scale
# slope, 0.25 V in 1.25 us, and the 20 nA slope, 40 mV in 10 us. tests/test_model.py checks that
# the deck still ramps so.
DET_SLOPE_FS = 0.25 / 1.25e-6
DET_SLOPE_LOW = 0.040 / 10e-6

# The nominal packet width: the packet deck spaces its requests by it (the off-times are measured)
T_NOMINAL = 1.0e-6

# a run of the model takes seconds; one that takes this long is stuck
MODEL_MINUTES = 5
# the accumulation record builds and runs in Verilator in under a minute
ACCUM_MINUTES = 10

# the three frequencies of the linearity row that model_agreement compares
AGREE = ("f_20n_khz", "f_500n_khz", "f_1u_khz")


class BenchError(Exception):
    """A simulation failed, or a parameter or figure could not be made: the bench fails."""


# ---------------------------------------------------------------- numbers, files, figures

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number: 1k, 100Meg, 1G, 2u, 1.2e-6."""
    t = text.strip().lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if t.endswith(suffix) and t[: -len(suffix)]:
            try:
                return float(t[: -len(suffix)]) * SCALE[suffix]
            except ValueError:
                break
    try:
        return float(t)
    except ValueError:
        raise BenchError(f"not a SPICE number: {text!r}") from None


def harness_facts(text):
    """The harness's sources and their impedances (benches/harness.sp), by element name."""
    wanted = {"VCMSRC": "vcm_v", "RVCM": "r_vcm", "CVCM": "c_vcm", "IREFSRC": "i_ref", "RIREF": "r_iref",
              "CIREF": "c_iref", "RSRC": "r_src", "CSRC": "c_src"}
    facts = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].upper() not in wanted:
            continue
        key = wanted[words[0].upper()]
        if key in facts:
            raise BenchError(f"harness: {words[0]} appears twice")
        rest = words[3:]
        if rest and rest[0].lower() == "dc":
            rest = rest[1:]
        if not rest:
            raise BenchError(f"harness: {words[0]} has no value")
        facts[key] = spice_number(rest[0])
    missing = [name for name, key in wanted.items() if key not in facts]
    if missing:
        raise BenchError(f"harness: no {', '.join(missing)}")
    return facts


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def parse_figures(text):
    """'name = number' lines of a log (the last value of each name); other lines are not figures."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            continue
        found[m.group(1)] = value
    return found


def need(figs, names, where):
    """The named figures, each a finite number, or the bench fails."""
    out = {}
    for name in names:
        if name not in figs:
            raise BenchError(f"{where}: no figure {name}")
        if not math.isfinite(figs[name]):
            raise BenchError(f"{where}: {name} is {figs[name]}")
        out[name] = figs[name]
    return out


NG_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                      r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                      r"Unable to open input file|^\s*\S+.*\bfailed!|Message: .*(failed to|cannot open|mismatched)|"
                      r"^Too (few|many) parameters for subcircuit", re.M)


def ngspice_errors(text):
    """Lines of an ngspice log that void its results (errors, failed measures)."""
    return [line.strip() for line in text.splitlines() if NG_ERROR.search(line)]


def flatten_deck(path, root, top=True):
    """A project deck as ngspice must read it here: $ROOT made the project's root, the project's
    .include files read in, the title line and .end left out (as signoff reads a deck)."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), Path(path).read_text())
    lines = text.splitlines()
    if top and lines and not lines[0].lstrip().startswith("."):
        lines = lines[1:]
    out = []
    for line in lines:
        m = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if m:
            target = Path(m.group(1))
            if not target.is_absolute():
                target = Path(path).parent / target
            if not target.is_file():
                raise BenchError(f"{path}: no file {m.group(1)} to include")
            out += flatten_deck(target, root, top=False)
        elif line.strip().lower() != ".end":
            out.append(line)
    return out


def read_table(path):
    """Columns of a wrdata table (benches/measure.py's reader: any garbled line fails)."""
    try:
        return measure.read_table(str(path))
    except measure.MeasureError as exc:
        raise BenchError(str(exc)) from None


# ---------------------------------------------------------------- simulations

class Env:
    """What signoff hands the command: the corner, its run folder, its header and netlist."""

    def __init__(self, environ):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
        missing = [n for n in names if not environ.get(n)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set: run it through signoff (signoff sim CONFIG model)")
        if not environ.get("SPICE_USERINIT_DIR"):
            raise BenchError("SPICE_USERINIT_DIR not set: ngspice would run without signoff's settings for the kit")
        self.dir = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.corner = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = environ.get("SIGNOFF_TEMP", "")
        self.process = environ.get("SIGNOFF_PROCESS", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"no file {path}")


def run_deck(env, name, title, body_lines, params=None, log=print, who="model bench"):
    """One ngspice run in SIGNOFF_DIR/name: title, the corner's header, the netlist, .params, the body.
    who names the command bench in the title and the log line (benches/trim.py calls it too)."""
    folder = env.dir / name
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {title} ({who}, corner {env.corner})", f'.include "{env.header}"', f'.include "{env.netlist}"']
    if params:
        lines.append(".param " + " ".join(f"{k}={v:.9g}" for k, v in params.items()))
    lines += body_lines + [".end"]
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines) + "\n")
    start = time.time()
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    errors = ngspice_errors(text)
    if done.returncode != 0 or errors:
        why = errors[0] if errors else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {name}: {why}; see {folder / 'run.log'}")
    log(f"{who}: {name} ran in {time.time() - start:.1f} s")
    return text, folder


# ---------------------------------------------------------------- the packet deck's stimulus

# the packet that the specification names (2 pC), and the spacing of the deck's requests
Q_NOMINAL = 2e-12


def packet_schedule(full_scale_only=False):
    """The one-shot's requests, in order: (kind, off-time before it in s, measured?, input current).
    Each request of the table sits at the input current whose rate gives its off-time, so that the
    sink's node and VCM move as they do in the loop at that rate; the measured one of each pair
    follows one at the same conditions. full_scale_only: the off-times about 1 uA's (model_fs)."""
    def at(off):
        return Q_NOMINAL / (T_NOMINAL + off)
    pulses = [("warm", 3e-6, False, at(6e-6)), ("warm", 6e-6, False, at(6e-6))]
    singles = () if full_scale_only else (6e-6, 4e-6, 3e-6, 2.5e-6, 2e-6, 1.7e-6)
    pairs = (1.5e-6, 1.35e-6, 1.2e-6, 1.1e-6, 1.0e-6, 0.9e-6, 0.8e-6, 0.7e-6, 0.6e-6, 0.5e-6)
    if full_scale_only:
        pairs = pairs[:8]
    for off in singles:
        pulses.append(("table", off, True, at(off)))
    for off in pairs:
        pulses += [("table", off, False, at(off)), ("table", off, True, at(off))]
    for kind in ("ref", "vcm", "e", "refire"):
        pulses.append((kind, 3e-6, True, at(3e-6)))
    return pulses


# the steps of the sensitivity pulses, and how long TRIG is held low for the one-shot to fire again
SENS_VCM = -2e-3      # vcm: VCM's source lower (IIN follows it)
SENS_E = 6e-3         # e: the virtual ground's error E0 higher, before and during the packet
REFIRE_HOLD = 2e-6


def packet_stimulus(schedule, vcm_v, vdd, error):
    """PWL text for TRIG, VCM's source, E0 and the input's return, the stop time, and each
    request's time. error(i) is the virtual ground's error between packets at input current i."""
    edge = 2e-9
    t = 0.5e-6
    starts, trig = [], [(0.0, vdd)]
    levels = []
    for kind, _, _, i in schedule:
        levels.append((vcm_v + (SENS_VCM if kind == "vcm" else 0.0),
                       error(i) + (SENS_E if kind == "e" else 0.0), i))
    pts = [[(0.0, x)] for x in levels[0]]
    for k, (kind, off, _, _) in enumerate(schedule):
        if k:
            t += T_NOMINAL + off
            # this request's conditions, from 0.2 us after the nominal end of the one before
            change = t - off + 0.2e-6
            for col in range(3):
                if levels[k][col] != levels[k - 1][col]:
                    pts[col] += [(change, levels[k - 1][col]), (change + 10e-9, levels[k][col])]
        starts.append(t)
        low = REFIRE_HOLD if kind == "refire" else 0.5e-6
        trig += [(t, vdd), (t + edge, 0.0), (t + edge + low, 0.0), (t + 2 * edge + low, vdd)]
    stop = starts[-1] + REFIRE_HOLD + 1.0e-6

    def pwl(points):
        return " ".join(f"{a:.6e} {b:.6g}" for a, b in points)
    return pwl(trig), pwl(pts[0]), pwl(pts[1]), pwl(pts[2]), stop, starts


def crossings(t, v, level, rising):
    """Times where v crosses level (rising or falling), by linear interpolation."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            out.append(t[i - 1] + (level - a) / (b - a) * (t[i] - t[i - 1]))
    return out


def value_at(t, y, x):
    """y at time x, by linear interpolation."""
    if not t or x < t[0] or x > t[-1]:
        raise BenchError(f"time {x:g} s is outside the table")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[hi]
    return y[lo] + (y[hi] - y[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def integral(t, y, a, b):
    """Integral of y from a to b (trapezoids on the simulator's own points)."""
    if b <= a:
        raise BenchError("empty integration window")
    if a < t[0] or b > t[-1]:
        raise BenchError(f"integration window {a:g}..{b:g} s is outside the table")
    total = 0.0
    for i in range(1, len(t)):
        t0, t1 = t[i - 1], t[i]
        lo, hi = max(t0, a), min(t1, b)
        if hi <= lo:
            continue
        slope = (y[i] - y[i - 1]) / (t1 - t0)
        total += 0.5 * (y[i - 1] + slope * (lo - t0) + y[i - 1] + slope * (hi - t0)) * (hi - lo)
    return total


def solve2(a, b):
    """x with a x = b, 2 x 2; fails where the pulses do not separate the terms."""
    d = a[0][0] * a[1][1] - a[0][1] * a[1][0]
    scale = max(abs(x) for row in a for x in row) ** 2
    if scale == 0 or abs(d) < 1e-6 * scale:
        raise BenchError("the sensitivity pulses do not separate VCM and E")
    return [(b[0] * a[1][1] - a[0][1] * b[1]) / d, (a[0][0] * b[1] - b[0] * a[1][0]) / d]


def analyse_packet(cols, schedule, starts, vdd, i_sink):
    """The model's one-shot and packet parameters from the packet deck's table."""
    t = measure.column(cols, "time")
    pint = measure.column(cols, "v(pulse_int)")
    trig = measure.column(cols, "v(trig)")
    vcm = measure.column(cols, "v(vcm)")
    iin = measure.column(cols, "v(iin)")
    i_iin = measure.column(cols, "i(viin)")
    half = vdd / 2
    rises, falls = crossings(t, pint, half, True), crossings(t, pint, half, False)
    # one pulse a request, and the held request (the last) fires again at least once
    if len(rises) != len(falls) or len(rises) < len(schedule) + 1:
        raise BenchError(f"packet deck: {len(rises)} pulses rose and {len(falls)} fell, for {len(schedule)} requests")
    if any(f <= r for r, f in zip(rises, falls)) or any(r <= f for f, r in zip(falls, rises[1:])):
        raise BenchError("packet deck: PULSE_INT's edges are out of order")
    pulses = []
    for k, (r, f) in enumerate(zip(rises, falls)):
        kind = schedule[min(k, len(schedule) - 1)][0]
        lo = r - 50e-9 if k == 0 else max(r - 50e-9, (falls[k - 1] + r) / 2)
        hi = f + 150e-9 if k == len(rises) - 1 else min(f + 150e-9, (f + rises[k + 1]) / 2)
        pulses.append({
            "kind": kind, "rise": r, "width": f - r,
            "off": (r - falls[k - 1]) if k else None,
            "q": -integral(t, i_iin, lo, hi),
            "vcm_on": value_at(t, vcm, f - 5e-9),
            "e": value_at(t, iin, r - 10e-9) - value_at(t, vcm, r - 10e-9),
        })
    by = {kind: pulses[k] for k, (kind, _, m, _) in enumerate(schedule) if m and kind not in ("table", "refire")}
    ref = by["ref"]
    # sensitivities of the width and of the packet (less I_SINK * width) to VCM_ON and to E
    rows, dw, dq = [], [], []
    for kind in ("vcm", "e"):
        p = by[kind]
        rows.append([p["vcm_on"] - ref["vcm_on"], p["e"] - ref["e"]])
        dw.append(p["width"] - ref["width"])
        dq.append((p["q"] - i_sink * p["width"]) - (ref["q"] - i_sink * ref["width"]))
    s_vcm, s_e = solve2(rows, dw)
    q_vcm, q_e = solve2(rows, dq)
    # T_P and the charge beyond I_SINK T_P against the off-time before the pulse, each brought from
    # its own VCM_ON and E to the reference pulse's
    table = []
    for p, (kind, _, m, _) in zip(pulses, schedule):
        if kind == "table" and m:
            dv, de = p["vcm_on"] - ref["vcm_on"], p["e"] - ref["e"]
            width = p["width"] - s_vcm * dv - s_e * de
            steer = (p["q"] - i_sink * p["width"]) - q_vcm * dv - q_e * de
            table.append((p["off"], width, steer))
    table.sort()
    points = []
    for row in table:
        if points and row[0] - points[-1][0] < 2e-9:
            continue
        points.append(row)
    if len(points) < 2:
        raise BenchError("packet deck: fewer than two points of T_P against the off-time")
    # the trigger delay (the reference request's TRIG fall to PULSE_INT's rise) and the off-time
    k_ref = [k for k, (kind, _, _, _) in enumerate(schedule) if kind == "ref"][0]
    trig_falls = [x for x in crossings(t, trig, half, False) if starts[k_ref] - 1e-7 < x < rises[k_ref]]
    if len(trig_falls) != 1:
        raise BenchError("packet deck: no TRIG fall before the reference pulse")
    t_trig = rises[k_ref] - trig_falls[0]
    t_off_refire = pulses[len(schedule)]["off"]
    return {
        "pulses": pulses, "points": points, "ref": ref, "t_trig": t_trig, "t_off": t_off_refire - t_trig,
        "s_vcm": s_vcm, "s_e": s_e, "q_vcm": q_vcm, "q_e": q_e,
    }


# ---------------------------------------------------------------- the model and its figures

def linearity_stimulus(deck_text):
    """The input current's PWL points (s, A) and the transient (step, stop, maximum step) of a deck."""
    src = re.search(r"(?im)^ISRC\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)", deck_text)
    tran = re.search(r"(?im)^\s*tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", deck_text)
    if not src or not tran:
        raise BenchError("linearity deck: no ISRC pwl(...) or no 'tran STEP STOP START MAXSTEP' line")
    words = src.group(1).split()
    if len(words) < 4 or len(words) % 2:
        raise BenchError("linearity deck: ISRC's pwl has no whole (time, current) pairs")
    pts = [(spice_number(words[i]), spice_number(words[i + 1])) for i in range(0, len(words), 2)]
    if pts[0][0] != 0 or any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise BenchError("linearity deck: ISRC's times do not start at 0 and rise")
    step, stop, _, tmax = (spice_number(x) for x in tran.groups())
    if stop > pts[-1][0]:
        pts.append((stop, pts[-1][1]))
    return pts, (step, stop, tmax)


def linearity_post(config_text):
    """The linearity row's post line: the arguments of benches/measure.py."""
    config = tomllib.loads(config_text)
    for bench in config.get("bench", []):
        if bench.get("name") == "linearity":
            words = shlex.split(bench.get("post", ""))
            if words[:2] != ["python3", "benches/measure.py"] or len(words) < 3:
                raise BenchError("the linearity bench's post line is not 'python3 benches/measure.py TABLE ...'")
            return words[2], words[3:]
    raise BenchError("no bench linearity in the configuration")


def inl_points(args):
    """(figure, current) pairs of the --inl option, and the --fs figure, of measure.py's arguments."""
    def value(option):
        found = [args[i + 1] for i, a in enumerate(args[:-1]) if a == option]
        if len(found) != 1:
            raise BenchError(f"the linearity post line has {len(found)} {option} options, not one")
        return found[0]
    body = value("--inl").split("=", 1)[-1]
    points = []
    for item in body.split(","):
        if item.count("@") != 1:
            raise BenchError(f"--inl item {item!r} is not FIGURE@CURRENT")
        name, current = item.split("@")
        points.append((name, spice_number(current)))
    return points, value("--fs")


def inl_curve(points, full_scale):
    """Signed distance of each point from the endpoint line, in % of full_scale (measure.py's line)."""
    if len(points) < 3 or full_scale <= 0:
        raise BenchError("INL needs three points and a positive full scale")
    pts = sorted(points)
    (x0, y0), (x1, y1) = pts[0], pts[-1]
    gain = (y1 - y0) / (x1 - x0)
    return [(x, (y - (y0 + gain * (x - x0))) / full_scale * 100) for x, y in pts]


def ramp_currents():
    """The model's linearity ramp: 20 nA to 1.2 uA in steps of 10 nA (119 currents)."""
    return [round((20 + 10 * k) * 1e-9, 15) for k in range(119)]


def ramp_stimulus(currents, q_nominal):
    """Held steps, each long enough for six periods and at least 10 us; (points, windows)."""
    t, pts, windows = 0.0, [], []
    for i in currents:
        period = q_nominal / i
        hold = max(6 * period, 10e-6)
        pts += [(t, i), (t + hold - 1e-9, i)]
        windows.append((i, t + 1.5 * period, t + hold - 1e-9))
        t += hold
    return pts, windows


def write_stim(path, points):
    path.write_text("".join(f"{a:.12e} {b:.12e}\n" for a, b in points))


def format_params(params, header):
    lines = [f"# {line}" for line in header]
    lines += [f"{name} {value:.9e}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def read_params(text):
    """A parameter file as the model reads it: NAME value a line, '#' comments; garbled lines fail."""
    out = {}
    for i, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError(f"parameter file line {i}: not 'NAME value'")
        if words[0] in out:
            raise BenchError(f"parameter file line {i}: {words[0]} twice")
        try:
            out[words[0]] = float(words[1])
        except ValueError:
            raise BenchError(f"parameter file line {i}: {words[1]!r} is not a number") from None
    return out


class Model:
    """Icarus runs of model/gietally_afe.sv with its bench, in one folder."""

    def __init__(self, folder, vdd):
        self.folder = folder
        self.vdd = vdd
        folder.mkdir(parents=True, exist_ok=True)
        self.vvp = folder / "afe.vvp"
        sources = [ROOT / "model" / "gietally_afe.sv", ROOT / "model" / "gietally_afe_tb.sv"]
        done = subprocess.run(["iverilog", "-g2012", "-o", str(self.vvp)] + [str(s) for s in sources],
                              capture_output=True, text=True)
        (folder / "compile.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"iverilog failed; see {folder / 'compile.log'}")

    def run(self, name, params_path, stim_points):
        stim = self.folder / f"{name}.stim"
        edges = self.folder / f"{name}.txt"
        write_stim(stim, stim_points)
        if edges.exists():
            edges.unlink()
        try:
            done = subprocess.run(["vvp", "-n", str(self.vvp), f"+params={params_path}", f"+stim={stim}",
                                   f"+edges={edges}", f"+vdd={self.vdd}"], capture_output=True, text=True,
                                  timeout=MODEL_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"the model had not finished run {name} after {MODEL_MINUTES} minutes") from None
        text = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(text)
        if done.returncode != 0 or re.search(r"(?i)\b(fatal|error)\b", text) or not edges.is_file():
            raise BenchError(f"the model failed in run {name}; see {self.folder / (name + '.log')}")
        return edges


# ---------------------------------------------------------------- the bench

def block_params(env, facts, figs, pk):
    """The model's parameter file, by name (SI units), from the block benches' figures."""
    integ, det, sink = figs["integrator_model"], figs["detector"], figs["refsink"]
    params = {
        "VCM_V": facts["vcm_v"], "R_VCM_OHM": facts["r_vcm"],
        "C_F_F": integ["c_f_pf"] * 1e-12, "R_VG_OHM": integ["r_vg_kohm"] * 1e3,
        "V_OS_V": integ["v_os_mv"] * 1e-3, "I_0_A": integ["i_0_pa"] * 1e-12,
        "V_INT_MIN_V": integ["v_int_min_v"], "V_INT_MAX_V": integ["v_int_max_v"],
        "V_L_V": det["vl_mv"] * 1e-3, "V_H_V": det["vh_mv"] * 1e-3,
        "T_DET_FS_S": det["t_ns"] * 1e-9, "SLOPE_FS_V_PER_S": DET_SLOPE_FS,
        "T_DET_LOW_S": det["t_20n_ns"] * 1e-9, "SLOPE_LOW_V_PER_S": DET_SLOPE_LOW,
        "T_DET_RISE_S": det["t_rise_ns"] * 1e-9,
        "T_TRIG_S": pk["t_trig"], "T_OFF_S": pk["t_off"],
        "TP_N": len(pk["points"]),
    }
    for k, (off, width, steer) in enumerate(pk["points"]):
        params[f"TP_OFF_S_{k}"] = off
        params[f"TP_S_{k}"] = width
        params[f"Q_STEER_C_{k}"] = steer
    ref = pk["ref"]
    params.update({
        "VCM_REF_V": ref["vcm_on"], "E_REF_V": ref["e"],
        "DTP_DVCM_S_PER_V": pk["s_vcm"], "DTP_DE_S_PER_V": pk["s_e"],
        "I_SINK_A": sink["i_sink_ua"] * 1e-6,
        "DQ_DVCM_C_PER_V": pk["q_vcm"], "DQ_DE_C_PER_V": pk["q_e"],
    })
    return params


def printed_params(params, pk, figs):
    """The parameters as figures, each named with its unit."""
    p = params
    out = [
        ("c_f_pf", p["C_F_F"] * 1e12), ("r_vg_kohm", p["R_VG_OHM"] * 1e-3), ("v_os_mv", p["V_OS_V"] * 1e3),
        ("i_0_pa", p["I_0_A"] * 1e12), ("v_int_min_v", p["V_INT_MIN_V"]), ("v_int_max_v", p["V_INT_MAX_V"]),
        ("v_l_mv", p["V_L_V"] * 1e3), ("v_h_mv", p["V_H_V"] * 1e3),
        ("t_det_fs_ns", p["T_DET_FS_S"] * 1e9), ("t_det_low_ns", p["T_DET_LOW_S"] * 1e9),
        ("t_det_rise_ns", p["T_DET_RISE_S"] * 1e9), ("t_trig_ns", p["T_TRIG_S"] * 1e9),
        ("t_off_ns", p["T_OFF_S"] * 1e9), ("t_p_ref_ns", pk["ref"]["width"] * 1e9),
    ]
    for off, width, steer in pk["points"]:
        out.append((f"t_p_off_{off * 1e9:.0f}ns_ns", width * 1e9))
        out.append((f"q_steer_off_{off * 1e9:.0f}ns_fc", steer * 1e15))
    out += [
        ("vcm_ref_mv", p["VCM_REF_V"] * 1e3), ("e_ref_mv", p["E_REF_V"] * 1e3),
        ("dtp_dvcm_ns_per_mv", p["DTP_DVCM_S_PER_V"] * 1e6), ("dtp_de_ns_per_mv", p["DTP_DE_S_PER_V"] * 1e6),
        ("i_sink_ua", p["I_SINK_A"] * 1e6), ("q_ref_fc", pk["ref"]["q"] * 1e15),
        ("dq_dvcm_fc_per_mv", p["DQ_DVCM_C_PER_V"] * 1e12), ("dq_de_fc_per_mv", p["DQ_DE_C_PER_V"] * 1e12),
        ("tau_vg_ns", figs["integrator_model"]["tau_vg_ns"]), ("rout_gohm", figs["refsink"]["rout_gohm"]),
    ]
    if "integrator" in figs:
        out.append(("a0_db", figs["integrator"]["a0_db"]))
    return out


def packet_terms(p, figs, i_lo, i_hi, off_lo, off_hi):
    """How much each term moves the packet from i_lo to i_hi, in % of the reference packet. The
    model carries the first four; the sink's output resistance and the OTA's DC gain are left out."""
    n = int(p["TP_N"])

    def table(off, column):
        pts = [(p[f"TP_OFF_S_{k}"], p[f"{column}_{k}"]) for k in range(n)]
        if off <= pts[0][0]:
            return pts[0][1]
        for (a, wa), (b, wb) in zip(pts, pts[1:]):
            if off <= b:
                return wa + (wb - wa) * (off - a) / (b - a)
        return pts[-1][1]

    q_ref = p["I_SINK_A"] * p[f"TP_S_{n - 1}"] + p[f"Q_STEER_C_{n - 1}"]

    d_vcm = -p["R_VCM_OHM"] * (i_hi - i_lo)
    d_e = p["R_VG_OHM"] * (i_hi - i_lo)
    i_s = p["I_SINK_A"]
    # left out: the sink's output resistance (S moves with E over the packet, at 1 / R_OUT), and the
    # OTA's DC gain (INT at the packet's end moves by (i_hi - i_lo) T_P / C_F; its error over A0
    # moves S as E does)
    a0 = 10 ** (figs["integrator"]["a0_db"] / 20)
    rout = figs["refsink"]["rout_gohm"] * 1e9
    terms = {
        "vcm_trip": (i_s * p["DTP_DVCM_S_PER_V"] + p["DQ_DVCM_C_PER_V"]) * d_vcm,
        "sink_node": p["DQ_DE_C_PER_V"] * d_e,
        "sink_width": i_s * p["DTP_DE_S_PER_V"] * d_e,
        "rate": i_s * (table(off_hi, "TP_S") - table(off_lo, "TP_S"))
                + table(off_hi, "Q_STEER_C") - table(off_lo, "Q_STEER_C"),
        "rout": p["TP_S_0"] * d_e / rout,
        "ota_dc_gain": p["DQ_DE_C_PER_V"] * (i_hi - i_lo) * p["TP_S_0"] / p["C_F_F"] / a0,
    }
    return {k: v / q_ref * 100 for k, v in terms.items()}


# which parameters a term is made of: zeroed (or flattened) to leave it out of the model
LEAVE_OUT = {
    "vcm_trip": ("DTP_DVCM_S_PER_V", "DQ_DVCM_C_PER_V"),
    "sink_node": ("DQ_DE_C_PER_V",),
    "sink_width": ("DTP_DE_S_PER_V",),
    "rate": (),
    "ota_gain": ("R_VG_OHM",),
}


def without(params, term):
    """The parameters with one term of the packet left out (T_P's table made flat for the rate)."""
    out = dict(params)
    for name in LEAVE_OUT[term]:
        out[name] = 0.0
    if term == "rate":
        n = int(out["TP_N"])
        for k in range(n):
            out[f"TP_S_{k}"] = params[f"TP_S_{n - 1}"]
            out[f"Q_STEER_C_{k}"] = params[f"Q_STEER_C_{n - 1}"]
    return out


# the accumulation record's figures, as tb/run_accum.py prints them
ACCUM_FIGURES = ("accum_err_pct", "accum_bound_pct", "lost_charge_nc", "overrange_errors")


def accumulation(params_path, work):
    """The accumulation record (design review R15, R16): 1 s of a battery-current profile through
    the model with this corner's parameters, counted by the counter (tb/run_accum.py, Verilator)."""
    cmd = [sys.executable, str(ROOT / "tb" / "run_accum.py"), str(params_path), "--sim", "verilator",
           "--work", str(work)]
    try:
        res = subprocess.run(cmd, capture_output=True, text=True, timeout=ACCUM_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the accumulation record ran over {ACCUM_MINUTES} minutes") from None
    for line in res.stdout.splitlines():
        if line.startswith(("accum:", "calibration:", "record:")):
            print(line)
    if res.returncode != 0:
        raise BenchError(f"the accumulation record failed: {res.stderr.strip()[-400:]}")
    figs = need(parse_figures(res.stdout), ACCUM_FIGURES, "the accumulation record")
    return [(n, figs[n]) for n in ACCUM_FIGURES]


def header_lines(env, views):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return [
        "gietally_afe parameters, written by model/bench.py (bench model of signoff/gietally.toml)",
        f"corner {env.corner}: process {env.process or '?'}, {env.vdd:g} V, {env.temp or '?'} C; {stamp}",
        f"run folder {env.dir.relative_to(ROOT) if env.dir.is_relative_to(ROOT) else env.dir}",
        f"views: {views}",
        "trim code 64 (the block decks tie TRIM6..TRIM0 at 64, the harness's default)",
        "NAME value (SI units); the names are those of model/gietally_afe.sv",
    ]


def netlist_views(text):
    views = []
    for leaf in LEAVES:
        if re.search(rf"(?m)^\*\s*{leaf}, extracted", text):
            views.append(f"{leaf} extracted")
        elif re.search(rf"(?im)^\.subckt\s+{leaf}\b", text):
            views.append(f"{leaf} schematic")
        else:
            raise BenchError(f"the netlist has no {leaf}")
    return ", ".join(views)


def main(argv=None, environ=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--fs", action="store_true", help="bench model_fs: the model at 1 uA only")
    ap.add_argument("--params-out", help="also write the parameter file here")
    a = ap.parse_args(argv)
    environ = os.environ if environ is None else environ
    env = Env(environ)
    env.dir.mkdir(parents=True, exist_ok=True)
    started = time.time()

    facts = harness_facts((ROOT / "benches" / "harness.sp").read_text())
    lin_table, lin_args = linearity_post(CONFIG.read_text())
    lin_deck = flatten_deck(ROOT / "benches" / "linearity.sp", ROOT)
    lin_pts, (t_step, t_stop, t_max) = linearity_stimulus("\n".join(lin_deck))
    views = netlist_views(env.netlist.read_text())

    deck_params = {k: facts[k] for k in ("vcm_v", "r_vcm", "c_vcm", "i_ref", "r_iref", "c_iref", "r_src", "c_src")}
    timing = {"@TSTEP@": f"{t_step:.6g}", "@TMAX@": f"{t_max:.6g}"}

    def body(path, fill):
        """A deck of the model's own, its placeholders filled, less its title and .end."""
        lines = [line for line in path.read_text().splitlines()[1:] if line.strip().lower() != ".end"]
        out = []
        for line in lines:
            for key, value in fill.items():
                line = line.replace(key, value)
            if "@" in line and not line.lstrip().startswith("*"):
                raise BenchError(f"{path.name}: a placeholder is left unfilled: {line.strip()[:60]}")
            out.append(line)
        return out

    def fig(name, names, where):
        return need(parse_figures(results[name][0]), names, where)

    # two simulations at a time: the transistor loop beside the block benches, which run in turn
    # (the packet deck needs the integrator's and the sink's figures)
    results, figs = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        loop = None if a.fs else pool.submit(run_deck, env, "loop", "the whole circuit on transistors (benches/linearity.sp)",
                                              lin_deck)
        try:
            results["integrator_model"] = run_deck(env, "integrator_model", "integrator (model/decks/integrator.sp)",
                                                   body(ROOT / "model" / "decks" / "integrator.sp", timing), deck_params)
            figs["integrator_model"] = fig("integrator_model", ("c_f_pf", "r_vg_kohm", "v_os_mv", "i_0_pa", "tau_vg_ns",
                                                                "v_int_min_v", "v_int_max_v"), "model's integrator deck")
            results["refsink"] = run_deck(env, "refsink", "reference sink (benches/refsink.sp)",
                                          flatten_deck(ROOT / "benches" / "refsink.sp", ROOT))
            figs["refsink"] = fig("refsink", ("i_sink_ua", "rout_gohm"), "refsink bench")
            integ, i_sink = figs["integrator_model"], figs["refsink"]["i_sink_ua"] * 1e-6
            r_vg = integ["r_vg_kohm"] * 1e3

            def error(i):
                return integ["v_os_mv"] * 1e-3 + r_vg * (i + integ["i_0_pa"] * 1e-12)
            sched = packet_schedule(full_scale_only=a.fs)
            trig_pwl, vcm_pwl, e0_pwl, iret_pwl, stop, starts = packet_stimulus(sched, facts["vcm_v"], env.vdd, error)
            if integ["tau_vg_ns"] <= 0:
                raise BenchError("the virtual ground's settling time is not positive")
            fill = dict(timing, **{"@TRIG_PWL@": trig_pwl, "@VCM_PWL@": vcm_pwl, "@E0_PWL@": e0_pwl,
                                   "@TSTOP@": f"{stop:.6e}", "@IRET_PWL@": iret_pwl,
                                   "@A_VG@": f"{r_vg * i_sink:.6g}", "@C_TAU@": f"{integ['tau_vg_ns'] * 1e-9 / 1e3:.6g}"})
            results["packet"] = run_deck(env, "packet", "one-shot and reference sink (model/decks/packet.sp)",
                                         body(ROOT / "model" / "decks" / "packet.sp", fill), deck_params)
            results["detector"] = run_deck(env, "detector", "detector (benches/detector.sp)",
                                           flatten_deck(ROOT / "benches" / "detector.sp", ROOT))
            figs["detector"] = fig("detector", ("vl_mv", "vh_mv", "t_ns", "t_20n_ns", "t_rise_ns"), "detector bench")
            if not a.fs:
                # the OTA's DC gain: not in the model; bench model prints the size of its term
                results["integrator"] = run_deck(env, "integrator", "integrator (benches/integrator.sp)",
                                                 flatten_deck(ROOT / "benches" / "integrator.sp", ROOT))
                figs["integrator"] = fig("integrator", ("a0_db",), "integrator bench")
        finally:
            if loop is not None:
                results["loop"] = loop.result()

    cols = read_table(results["packet"][1] / "packet.txt")
    pk = analyse_packet(cols, sched, starts, env.vdd, i_sink)
    params = block_params(env, facts, figs, pk)
    for name, value in params.items():
        if not math.isfinite(value):
            raise BenchError(f"parameter {name} is {value}")
    text = format_params(params, header_lines(env, views))
    params_path = env.dir / "params.txt"
    params_path.write_text(text)
    if a.params_out:
        Path(a.params_out).write_text(text)
    if read_params(text) != {k: float(f"{v:.9e}") for k, v in params.items()}:
        raise BenchError("the parameter file does not read back")

    out = printed_params(params, pk, figs)
    model = Model(env.dir / "model", env.vdd)
    q_nominal = pk["ref"]["q"]
    menv = {"SIGNOFF_DIR": str(model.folder), "SIGNOFF_VDD": str(env.vdd)}

    def model_figures(name, path):
        edges = model.run(name, path, lin_pts)
        try:
            return dict(measure.run([edges.name] + lin_args, menv))
        except measure.MeasureError as exc:
            raise BenchError(f"model run {name}: {exc}") from None

    if a.fs:
        pts = [(0.0, 1e-6), (60e-6, 1e-6)]
        edges = model.run("fs", params_path, pts)
        e = measure.rising_edges(*[measure.column(read_table(edges), c) for c in ("time", "v(pulse)")], env.vdd / 2)
        try:
            out.append(("f_1u_khz", measure.frequency(e, 20e-6, 60e-6) / 1e3))
        except measure.MeasureError as exc:
            raise BenchError(f"model at 1 uA: {exc}") from None
    else:
        fm = model_figures("five", params_path)
        loop_folder = results["loop"][1]
        try:
            fl = dict(measure.run([lin_table] + lin_args, {"SIGNOFF_DIR": str(loop_folder), "SIGNOFF_VDD": str(env.vdd)}))
        except measure.MeasureError as exc:
            raise BenchError(f"transistor loop: {exc}") from None
        points, fs_name = inl_points(lin_args)
        names = [n for n, _ in points]
        need(fm, names + ["inl_fs_pct"], "model")
        need(fl, names + ["inl_fs_pct"], "transistor loop")
        for n in names:
            out.append((n.replace("f_", "f_model_", 1), fm[n]))
            out.append((n.replace("f_", "f_loop_", 1), fl[n]))
        missing = [n for n in AGREE if n not in names]
        if missing:
            raise BenchError(f"the linearity row has no {', '.join(missing)}")
        out.append(("agree_err_pct", max(abs(fm[n] / fl[n] - 1) * 100 for n in AGREE)))
        cm = inl_curve([(i, fm[n]) for n, i in points], fm[fs_name])
        cl = inl_curve([(i, fl[n]) for n, i in points], fl[fs_name])
        for (i, x), (_, y) in zip(cm, cl):
            out.append((f"inl_model_{i * 1e9:.0f}na_pct", x))
            out.append((f"inl_loop_{i * 1e9:.0f}na_pct", y))
        out.append(("inl_fs_pct", fm["inl_fs_pct"]))
        out.append(("loop_inl_fs_pct", fl["inl_fs_pct"]))
        out.append(("inl_diff_pct", max(abs(x - y) for (_, x), (_, y) in zip(cm, cl))))
        # the size of each term: the packet's change from 20 nA to 1.2 uA, and inl_diff without it
        offs = [q_nominal / i - pk["ref"]["width"] for _, i in (points[0], points[-1])]
        for term, pct in packet_terms(params, figs, points[0][1], points[-1][1], *offs).items():
            out.append((f"term_{term}_pct", pct))
        for term in LEAVE_OUT:
            path = model.folder / f"params_without_{term}.txt"
            path.write_text(format_params(without(params, term), [f"as params.txt, without the term {term}"]))
            fw = need(model_figures(f"without_{term}", path), names, f"model without {term}")
            cw = inl_curve([(i, fw[n]) for n, i in points], fw[fs_name])
            out.append((f"inl_diff_without_{term}_pct", max(abs(x - y) for (_, x), (_, y) in zip(cw, cl))))
        if env.corner == "tt":
            currents = ramp_currents()
            pts, windows = ramp_stimulus(currents, q_nominal)
            edges = model.run("ramp", params_path, pts)
            cols_r = read_table(edges)
            e = measure.rising_edges(measure.column(cols_r, "time"), measure.column(cols_r, "v(pulse)"), env.vdd / 2)
            try:
                fr = [(i, measure.frequency(e, t0, t1)) for i, t0, t1 in windows]
                f_1u = [f for i, f in fr if abs(i - 1e-6) < 1e-12]
                if len(f_1u) != 1:
                    raise BenchError("the ramp has no step at 1 uA")
                out.append(("ramp_currents", len(fr)))
                out.append(("ramp_inl_fs_pct", measure.inl_percent(fr, f_1u[0])))
            except measure.MeasureError as exc:
                raise BenchError(f"model ramp: {exc}") from None
            (model.folder / "ramp_f.txt").write_text("".join(f"{i:.6e} {f:.9e}\n" for i, f in fr))
            out += accumulation(params_path, env.dir / "accum")
    for name, value in out:
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is {value}")
        print(f"{name} = {value:.6g}")
    print(f"model bench: {env.corner} done in {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, measure.MeasureError) as exc:
        print(f"model bench: failed: {exc}", file=sys.stderr)
        sys.exit(1)
