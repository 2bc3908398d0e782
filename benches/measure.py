#!/usr/bin/env python3
"""Measurements of gietally's whole-circuit benches, from the tables that the decks write.

A deck writes its waveforms with ngspice's wrdata (wr_singlescale, wr_vecnames) into its run
folder; signoff then runs this script as the bench's post step, in the project's root, with
SIGNOFF_DIR set. Each option adds one figure, printed as "name = value" for signoff to judge:

  --freq NAME=T0:T1          settled frequency in kHz from the rising PULSE edges in [T0, T1]:
                             (edges - 1) / (last - first), whole periods only
  --ratio NAME=A/B:R         |f_A / f_B / R - 1| in %, from two --freq figures
  --inl NAME=A@I,B@I,...     largest distance of the --freq figures from the line through the
                             first and last points, in % of the figure named by --fs
  --idd NAME=COL:T0:T1       mean of -COL (a source current) over whole PULSE periods in
                             [T0, T1], in uA
  --settle NAME=T0:T1,...    for each window (an event at T0), the time from T0 until every
                             later period in the window is within 1% of the window's last
                             three; the largest, in us
  --settle-from NAME=COL:LENGTH
                             as --settle, over windows LENGTH long from each start of the loop
                             found in the column COL (TEST, threshold VDD/2): power-up (t = 0)
                             where COL starts low, and each fall of COL; fails where there is
                             none, or where a window ends past the table or after COL rises
  --zero NAME=COL:P0:P1:M0:M1:ICAL
                             net current at zero input from the INT slopes s+ (+I_cal, in
                             [P0, P1]) and s- (-I_cal, in [M0, M1]), fitted only where INT is
                             0.3 V from both rails: I_net = I_cal (s+ + s-) / (s+ - s-), in pA;
                             fails unless s+ < 0 < s-
  --pm NAME=IIN:VCM          phase margin in degrees of T = H / (1 - H), H = v(IIN) / v(VCM),
                             from an AC table, at the first |T| = 1 crossing
  --fall NAME=T0:T1:N        largest fall of the frequency from one window to the next, [T0, T1]
                             cut into N equal windows, each measured as --freq does, in % (0
                             when it never falls): an over-range ramp
  --min NAME=A,B,...         the smallest of figures made above (the worst case of a margin)
  --spread NAME=COL:T0:T1    spread of the pulse widths of COL (rising to falling VDD/2 crossing)
                             over the pulses wholly in [T0, T1]: (largest - smallest) / median,
                             in %; with t_p_min_ns, t_p_max_ns, t_p_median_ns; at least three
                             whole pulses

Times take SPICE suffixes (120u). Any missing file, column or edge, or a line that does not
parse, stops the script with an error and a non-zero exit, so that the run fails.
"""

import argparse
import cmath
import math
import os
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class MeasureError(Exception):
    """A measurement that cannot be made: the run must fail."""


def number(text):
    """A SPICE number: 120u, 1.2e-6, 2meg."""
    t = text.strip().lower()
    for suf in ("meg", "f", "p", "n", "u", "m", "k"):
        if t.endswith(suf):
            return float(t[: -len(suf)]) * SUFFIX[suf]
    return float(t)


def read_table(path):
    """Columns of a wrdata table with a header line of vector names."""
    if not os.path.isfile(path):
        raise MeasureError(f"no table {path}")
    with open(path) as fh:
        lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = lines[0].split()
    # an AC vector is written as two columns under one name: its real and imaginary parts
    for n in set(names):
        where = [i for i, m in enumerate(names) if m == n]
        if len(where) == 2:
            names[where[0]], names[where[1]] = n + "_re", n + "_im"
        elif len(where) > 2:
            raise MeasureError(f"{path}: column {n} appears {len(where)} times")
    cols = {n: [] for n in names}
    for i, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise MeasureError(f"{path}:{i}: {len(parts)} fields, header has {len(names)}")
        try:
            values = [float(p) for p in parts]
        except ValueError:
            raise MeasureError(f"{path}:{i}: not a number: {ln.strip()[:60]}")
        for n, v in zip(names, values):
            cols[n].append(v)
    return cols


def column(cols, name):
    key = name.lower()
    for n in cols:
        if n.lower() == key:
            return cols[n]
    raise MeasureError(f"no column {name}; the table has {', '.join(cols)}")


def rising_edges(t, v, threshold):
    """Times where v crosses threshold upwards, by linear interpolation."""
    edges = []
    for i in range(1, len(t)):
        if v[i - 1] < threshold <= v[i]:
            frac = (threshold - v[i - 1]) / (v[i] - v[i - 1])
            edges.append(t[i - 1] + frac * (t[i] - t[i - 1]))
    return edges


def falling_edges(t, v, threshold):
    """Times where v crosses threshold downwards, by linear interpolation."""
    return rising_edges(t, [-x for x in v], -threshold)


def pulse_widths(rises, falls, t0, t1):
    """Width of each pulse that rises and falls within [t0, t1]."""
    widths = []
    for r in edges_in(rises, t0, t1):
        after = [f for f in falls if f > r]
        if after and after[0] <= t1:
            widths.append(after[0] - r)
    return widths


def width_spread(widths):
    """(largest - smallest) / median width, in %."""
    if len(widths) < 3:
        raise MeasureError(f"{len(widths)} whole pulses in the window: too few for a spread")
    w = sorted(widths)
    n = len(w)
    median = w[n // 2] if n % 2 else (w[n // 2 - 1] + w[n // 2]) / 2
    if median <= 0:
        raise MeasureError("pulse widths are not positive")
    return (w[-1] - w[0]) / median * 100, median


def loop_windows(t, test, threshold, length):
    """Windows of the given length from each start of the loop: power-up (t = 0) if TEST starts
    low, and each fall of TEST. Each must end inside the table and before TEST rises again."""
    if length <= 0:
        raise MeasureError("the settling window's length is not positive")
    starts = ([0.0] if test[0] < threshold else []) + falling_edges(t, test, threshold)
    if not starts:
        raise MeasureError("TEST is high all through: neither power-up nor a release to settle from")
    rises = rising_edges(t, test, threshold)
    windows = []
    for t0 in starts:
        t1 = t0 + length
        if t1 > t[-1] * (1 + 1e-9):
            raise MeasureError(f"the window from {t0:g} s runs past the table's end at {t[-1]:g} s")
        inside = [r for r in rises if t0 < r < t1]
        if inside:
            raise MeasureError(f"TEST rises at {inside[0]:g} s, inside the window from {t0:g} s")
        windows.append((t0, t1))
    return windows


def edges_in(edges, t0, t1):
    return [e for e in edges if t0 <= e <= t1]


def frequency(edges, t0, t1):
    """Mean frequency over the whole periods between the first and last edge in [t0, t1]."""
    inside = edges_in(edges, t0, t1)
    if len(inside) < 2:
        raise MeasureError(f"{len(inside)} PULSE edges in {t0:g}..{t1:g} s: no whole period")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def largest_fall(rates):
    """Largest drop between neighbouring rates, in % of the earlier one (0 if none falls)."""
    if len(rates) < 2:
        raise MeasureError(f"{len(rates)} rates: nothing to compare")
    return max(0.0, max((x - y) / x * 100 for x, y in zip(rates, rates[1:])))


def window_rates(edges, t0, t1, n):
    """--freq in each of n equal windows of [t0, t1]."""
    if n < 2:
        raise MeasureError("--fall needs at least two windows")
    w = (t1 - t0) / n
    return [frequency(edges, t0 + k * w, t0 + (k + 1) * w) for k in range(n)]


def mean_over(t, y, t0, t1):
    """Time average of y over [t0, t1] by the trapezoid rule on the simulator's own steps."""
    if t1 <= t0:
        raise MeasureError("empty averaging window")
    area = 0.0
    for i in range(1, len(t)):
        a, b = max(t[i - 1], t0), min(t[i], t1)
        if b <= a:
            continue
        span = t[i] - t[i - 1]
        ya = y[i - 1] + (y[i] - y[i - 1]) * (a - t[i - 1]) / span
        yb = y[i - 1] + (y[i] - y[i - 1]) * (b - t[i - 1]) / span
        area += 0.5 * (ya + yb) * (b - a)
    if t[0] > t0 or t[-1] < t1:
        raise MeasureError(f"window {t0:g}..{t1:g} s is outside the table")
    return area / (t1 - t0)


def settle_time(edges, t0, t1, tol=0.01):
    """Time from t0 until every later period in [t0, t1] is within tol of the last three."""
    inside = edges_in(edges, t0, t1)
    if len(inside) < 5:
        raise MeasureError(f"{len(inside)} edges after the event at {t0:g} s: too few to settle")
    periods = [b - a for a, b in zip(inside, inside[1:])]
    final = sum(periods[-3:]) / 3
    settled_from = None
    for k in range(len(periods) - 1, -1, -1):
        if abs(periods[k] / final - 1) > tol:
            break
        settled_from = k
    if settled_from is None or settled_from >= len(periods) - 3:
        raise MeasureError(f"periods after {t0:g} s do not settle within {tol:.0%}")
    return inside[settled_from] - t0


def settle_figures(name, edges, windows, t_format):
    """settle_time in us for each (t0, t1) window, named NAME_at_T0us (T0 in us, t_format), and
    the largest as NAME."""
    out = [(f"{name}_at_{t0 * 1e6:{t_format}}us", settle_time(edges, t0, t1) * 1e6) for t0, t1 in windows]
    return out + [(name, max(s for _, s in out))]


def line_fit(x, y):
    """Least-squares slope and intercept."""
    n = len(x)
    if n < 3:
        raise MeasureError("fewer than three points to fit")
    mx, my = sum(x) / n, sum(y) / n
    sxx = sum((a - mx) ** 2 for a in x)
    if sxx == 0:
        raise MeasureError("no spread in time to fit")
    sxy = sum((a - mx) * (b - my) for a, b in zip(x, y))
    s = sxy / sxx
    return s, my - s * mx


def slope_between_rails(t, v, t0, t1, vdd, margin=0.3):
    pts = [(a, b) for a, b in zip(t, v) if t0 <= a <= t1 and margin <= b <= vdd - margin]
    if len(pts) < 3:
        raise MeasureError(f"INT is within {margin} V of a rail all through {t0:g}..{t1:g} s")
    return line_fit([p[0] for p in pts], [p[1] for p in pts])[0]


def zero_input_current(s_plus, s_minus, i_cal):
    """I_net from the slopes under +I_cal and -I_cal; both signs are checked."""
    if not s_plus < 0:
        raise MeasureError(f"slope under +I_cal is {s_plus:.4g} V/s, not falling: INT is not integrating")
    if not s_minus > 0:
        raise MeasureError(f"slope under -I_cal is {s_minus:.4g} V/s, not rising: INT is not integrating")
    return i_cal * (s_plus + s_minus) / (s_plus - s_minus)


def inl_percent(points, full_scale):
    """Largest distance from the endpoint line, in % of full_scale. points: (current, f)."""
    if len(points) < 3:
        raise MeasureError("INL needs at least three points")
    if full_scale <= 0:
        raise MeasureError("full-scale frequency is not positive")
    pts = sorted(points)
    (x0, y0), (x1, y1) = pts[0], pts[-1]
    gain = (y1 - y0) / (x1 - x0)
    return max(abs(y - (y0 + gain * (x - x0))) for x, y in pts) / full_scale * 100


def phase_margin(freq, h):
    """PM of T = H/(1-H) at its first unity crossing, in degrees; H complex per frequency."""
    t = [x / (1 - x) for x in h]
    mags = [abs(x) for x in t]
    if mags[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    for i in range(1, len(t)):
        if mags[i] <= 1 < mags[i - 1]:
            la, lb = math.log(mags[i - 1]), math.log(mags[i])
            frac = la / (la - lb)
            pa = math.degrees(cmath.phase(t[i - 1]))
            pb = math.degrees(cmath.phase(t[i]))
            if pb - pa > 180:
                pb -= 360
            elif pa - pb > 180:
                pb += 360
            ph = pa + frac * (pb - pa)
            lf = math.log(freq[i - 1]) + frac * (math.log(freq[i]) - math.log(freq[i - 1]))
            pm = 180 + ph
            while pm > 180:
                pm -= 360
            while pm <= -180:
                pm += 360
            return pm, math.exp(lf)
    raise MeasureError("loop gain never falls to 1")


def complex_column(cols, name):
    """An AC vector from wrdata: real and imaginary columns under the same name."""
    key = name.lower()
    found = [n for n in cols if n.lower() == key]
    if found:
        raise MeasureError(f"{name} has a single column: write it from an AC analysis")
    re_name = [n for n in cols if n.lower() == key + "_re"]
    im_name = [n for n in cols if n.lower() == key + "_im"]
    if not re_name or not im_name:
        raise MeasureError(f"no real and imaginary columns for {name}")
    return [complex(a, b) for a, b in zip(cols[re_name[0]], cols[im_name[0]])]


def split(spec, n, what):
    parts = spec.split(":")
    if len(parts) != n:
        raise MeasureError(f"{what} wants {n} fields separated by ':', got {spec}")
    return parts


def named(arg):
    if "=" not in arg:
        raise MeasureError(f"option value {arg} has no NAME=")
    return arg.split("=", 1)


def run(argv, env):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("table", help="wrdata file in the run folder")
    ap.add_argument("--pulse", default="v(pulse)", help="PULSE column")
    ap.add_argument("--freq", action="append", default=[])
    ap.add_argument("--ratio", action="append", default=[])
    ap.add_argument("--inl", action="append", default=[])
    ap.add_argument("--fs", default=None)
    ap.add_argument("--idd", action="append", default=[])
    ap.add_argument("--settle", action="append", default=[])
    ap.add_argument("--settle-from", action="append", default=[])
    ap.add_argument("--zero", action="append", default=[])
    ap.add_argument("--pm", action="append", default=[])
    ap.add_argument("--fall", action="append", default=[])
    ap.add_argument("--min", action="append", default=[])
    ap.add_argument("--spread", action="append", default=[])
    a = ap.parse_args(argv)

    folder = env.get("SIGNOFF_DIR", ".")
    cols = read_table(os.path.join(folder, a.table))
    out = []
    figures = {}
    need_pulse = a.freq or a.idd or a.settle or a.settle_from or a.fall
    vdd = None
    if need_pulse or a.zero or a.spread:
        if "SIGNOFF_VDD" not in env:
            raise MeasureError("SIGNOFF_VDD is not set: the PULSE threshold and rails are unknown")
        vdd = float(env["SIGNOFF_VDD"])
    if need_pulse:
        t = column(cols, "time")
        edges = rising_edges(t, column(cols, a.pulse), vdd / 2)
    for spec in a.freq:
        name, win = named(spec)
        t0, t1 = (number(x) for x in split(win, 2, "--freq"))
        figures[name] = frequency(edges, t0, t1) / 1e3
        out.append((name, figures[name]))
    for spec in a.fall:
        name, win = named(spec)
        t0, t1, n = split(win, 3, "--fall")
        out.append((name, largest_fall(window_rates(edges, number(t0), number(t1), int(n)))))
    for spec in a.ratio:
        name, body = named(spec)
        frac, ideal = split(body, 2, "--ratio")
        num, den = frac.split("/")
        if num not in figures or den not in figures:
            raise MeasureError(f"--ratio {spec}: {num} or {den} is not a --freq figure")
        out.append((name, abs(figures[num] / figures[den] / float(ideal) - 1) * 100))
    for spec in a.inl:
        name, body = named(spec)
        if a.fs not in figures:
            raise MeasureError(f"--inl needs --fs naming a --freq figure, got {a.fs}")
        pts = []
        for item in body.split(","):
            fig, cur = item.split("@")
            if fig not in figures:
                raise MeasureError(f"--inl {spec}: {fig} is not a --freq figure")
            pts.append((number(cur), figures[fig]))
        out.append((name, inl_percent(pts, figures[a.fs])))
    for spec in a.idd:
        name, body = named(spec)
        col, t0, t1 = split(body, 3, "--idd")
        inside = edges_in(edges, number(t0), number(t1))
        if len(inside) < 2:
            raise MeasureError(f"--idd {spec}: no whole PULSE period in the window")
        i = column(cols, col)
        out.append((name, -mean_over(t, i, inside[0], inside[-1]) * 1e6))
    for spec in a.settle:
        name, body = named(spec)
        windows = [tuple(number(x) for x in split(win, 2, "--settle")) for win in body.split(",")]
        out += settle_figures(name, edges, windows, "g")
    for spec in a.settle_from:
        name, body = named(spec)
        col, length = split(body, 2, "--settle-from")
        out += settle_figures(name, edges, loop_windows(t, column(cols, col), vdd / 2, number(length)), ".0f")
    for spec in a.zero:
        name, body = named(spec)
        col, p0, p1, m0, m1, ical = split(body, 6, "--zero")
        t = column(cols, "time")
        v = column(cols, col)
        sp = slope_between_rails(t, v, number(p0), number(p1), vdd)
        sm = slope_between_rails(t, v, number(m0), number(m1), vdd)
        inet = zero_input_current(sp, sm, number(ical))
        out.append((name.replace("_abs", "") if "_abs" in name else name + "_signed", inet * 1e12))
        out.append((name, abs(inet) * 1e12))
        out.append(("slope_plus_v_per_ms", sp * 1e-3))
        out.append(("slope_minus_v_per_ms", sm * 1e-3))
    for spec in a.pm:
        name, body = named(spec)
        iin, vcm = split(body, 2, "--pm")
        f = column(cols, "frequency")
        hi, hv = complex_column(cols, iin), complex_column(cols, vcm)
        pm, fc = phase_margin(f, [x / y for x, y in zip(hi, hv)])
        figures[name] = pm
        out.append((name, pm))
        ugf = "ugf" + name[2:-4] + "_mhz" if name.startswith("pm") and name.endswith("_deg") else name + "_ugf_mhz"
        out.append((ugf, fc / 1e6))
    for spec in a.spread:
        name, body = named(spec)
        col, t0, t1 = split(body, 3, "--spread")
        t = column(cols, "time")
        v = column(cols, col)
        widths = pulse_widths(rising_edges(t, v, vdd / 2), falling_edges(t, v, vdd / 2), number(t0), number(t1))
        spread, median = width_spread(widths)
        out.append((name, spread))
        out.append(("t_p_min_ns", min(widths) * 1e9))
        out.append(("t_p_max_ns", max(widths) * 1e9))
        out.append(("t_p_median_ns", median * 1e9))
    for spec in a.min:
        name, body = named(spec)
        picked = body.split(",")
        missing = [p for p in picked if p not in figures]
        if missing or len(picked) < 2:
            raise MeasureError(f"--min {spec}: {', '.join(missing) or 'one figure'} is not a figure made above")
        out.append((name, min(figures[p] for p in picked)))
    if not out:
        raise MeasureError("no figure asked for")
    return out


def main():
    try:
        for name, value in run(sys.argv[1:], os.environ):
            print(f"{name} = {value:.6g}")
    except (MeasureError, ValueError) as exc:
        print(f"measure.py: error: {exc}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
