#!/usr/bin/env python3
"""Writes the tables of doc/corners.md (generator of those tables): the crossings and the yield.

  python3 doc/make_corners.py crossings LOGDIR doc/corners.md
      LOGDIR holds BENCH.CORNER.log, each what `signoff sim CONFIG BENCH --corner CORNER`
      printed, and BENCH.CORNER.out, the run's own ngspice log (for a summary line that signoff
      cut short). One table a bench: a line a corner, a column a figure that the bench printed,
      each value marked where it misses a limit of the project's configurations.
  python3 doc/make_corners.py yield VALUES.csv [VALUES.csv ...] doc/corners.md
      Each VALUES.csv is the spec/values.csv that `signoff sim ... --samples N` left. For each
      row and condition (corner, at-values): how many seeds meet the row's limits, the worst
      seed and its figure, mean and sigma.
  python3 doc/make_corners.py yield-trim VALUES.csv [VALUES.csv ...] doc/corners.md
      The same table for the trim bench's seed rows (trim_full_scale_seeds,
      trim_code_margin_seeds), written between the yield_trim markers.
  python3 doc/make_corners.py yield-hyst VALUES.csv [VALUES.csv ...] doc/corners.md
      The same table for the detector's hysteresis row at the ends of its range, written between
      the yield_hyst markers.

Limits come from the rows of signoff/*.toml and the files that they include, read where a row
holds at every corner (a row bound to fewer corners, such as function_typical at tt, is not
applied to a crossing). A missing file, a log without the bench's line, a figure that does not
parse or a table with no sample stops the script with an error and a non-zero exit. Each table
is written between its markers in the output file; nothing else there changes.
"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet_figures import FiguresError, read_log  # noqa: E402

# the figures that each crossing table shows, in order (the bench prints more)
FIGURES = {
    "integrator": ["idd_ua", "a0_db", "slew_v_per_us", "clamp_leak_pa", "offset_mv", "pm_deg"],
    "detector": ["crowbar_ua", "hyst_mv", "t_ns", "t_20n_ns", "extra_edges"],
    "oneshot": ["t_p_ns", "t_off_ns", "t_trig_ns", "idd_ua"],
    "refsink": ["i_sink_ua", "ratio_err_pct", "rout_gohm", "leak_iin_pa", "vds_cas_sink_mv", "vds_cas_os_mv"],
    "refsink_vdsat": ["margin_cas_sink_mv", "margin_cas_os_mv", "min_margin_mv"],
    "testmux": ["r_on_kohm", "leak_det_in_pa", "t_dtest_ns", "test_offset_mv"],
    "steps": ["f_20n_khz", "f_500n_khz", "f_1200n_khz", "ratio_err_pct", "t_p_ns"],
}
YIELD_ROWS = ["full_scale", "zero_input", "hysteresis", "test_thresholds"]
YIELD_TRIM_ROWS = ["trim_full_scale_seeds", "trim_code_margin_seeds"]
# mode -> (markers, rows, the make target whose values.csv it reads)
YIELD_MODES = {
    "yield": ("yield", YIELD_ROWS, "make yield"),
    "yield-trim": ("yield_trim", YIELD_TRIM_ROWS, "make yield-trim"),
    "yield-hyst": ("yield_hyst", ["hysteresis"], "make hysteresis-seeds"),
}
# the corners in the order of the specification's crossings; any other corner follows, by name
CORNER_ORDER = ["tt", "slow", "fast", "ff_lowv", "ss_rclow", "ff_rchigh", "sf", "fs", "ss_highv"]


class CornersError(Exception):
    """An input that cannot be read: the table is not written."""


def rows_of(config, seen=None):
    """Every [[spec]] row of a configuration and of the files it includes."""
    seen = set() if seen is None else seen
    path = (ROOT / config).resolve()
    if path in seen:
        return []
    seen.add(path)
    data = tomllib.loads(path.read_text())
    include = data.get("include", [])
    rows = []
    for inc in [include] if isinstance(include, str) else include:
        rows += rows_of(inc, seen)
    return rows + data.get("spec", [])


def limits():
    """figure -> list of (row name, min, max) from rows that hold at every corner; a row that two
    configurations define alike is listed once."""
    out = {}
    seen = set()
    for cfg in sorted((ROOT / "signoff").glob("*.toml")):
        if cfg.name.endswith(".limits.toml"):
            continue
        for r in rows_of(cfg.relative_to(ROOT), seen):
            if "corners" in r:
                continue
            bound = (r["name"], r.get("min"), r.get("max"))
            if bound not in out.setdefault(r["figure"], []):
                out[r["figure"]].append(bound)
    return out


def limit_text(lo, hi):
    return " and ".join(t for t in (f">= {lo:g}" if lo is not None else "", f"<= {hi:g}" if hi is not None else "") if t)


def misses(value, bounds):
    return any((lo is not None and value < lo) or (hi is not None and value > hi) for _, lo, hi in bounds)


def parse_log(path, bench, corner):
    """The figures of the line 'BENCH CORNER: a=1, b=2' that signoff sim printed. signoff cuts a
    long line ('..., z=3 and 12 more'): the rest then comes from the run's own output beside the
    log (BENCH.CORNER.out, its ngspice log with the 'name = value' lines)."""
    if not path.is_file():
        raise CornersError(f"no log {path}")
    head = f"{bench} {corner}:"
    for line in path.read_text().splitlines():
        if line.startswith(head):
            figures = {}
            more = 0
            for item in line[len(head):].split(","):
                cut = re.fullmatch(r"(.*) and (\d+) more", item.strip())
                if cut:
                    item, more = cut.group(1), int(cut.group(2))
                name, eq, value = item.strip().partition("=")
                if not eq:
                    raise CornersError(f"{path}: cannot read '{item.strip()}'")
                try:
                    figures[name] = float(value)
                except ValueError:
                    raise CornersError(f"{path}: {name} is '{value}', not a number") from None
            if more:
                figures.update(rest_of_figures(path.with_suffix(".out"), figures, more))
            return figures
    raise CornersError(f"{path}: no line '{head} ...' (the run printed no figures)")


def rest_of_figures(path, known, more):
    """The figures of a run's ngspice output that the summary line left out (read as the
    datasheet reads a run's log: datasheet_figures.read_log)."""
    if not path.is_file():
        raise CornersError(f"{path.with_suffix('.log')} is cut ({more} more figures) and there is no {path}")
    try:
        rest = {k: v for k, v in read_log(path).items() if k not in known}
    except FiguresError as e:
        raise CornersError(str(e)) from None
    if len(rest) < more:
        raise CornersError(f"{path}: {len(rest)} figures beyond the summary, which names {more} more")
    return rest


def crossings_table(logdir):
    logdir = Path(logdir)
    logs = sorted(logdir.glob("*.log"))
    if not logs:
        raise CornersError(f"no logs in {logdir}")
    found = {}
    for log in logs:
        m = re.fullmatch(r"(\w+)\.(\w+)\.log", log.name)
        if not m or m.group(1) not in FIGURES:
            raise CornersError(f"{log}: not a BENCH.CORNER.log of a known bench")
        found.setdefault(m.group(1), []).append(m.group(2))
    bounds = limits()
    out = []
    for bench in FIGURES:
        if bench not in found:
            continue
        names = FIGURES[bench]
        out.append(f"**{bench}** (`signoff sim signoff/crossings/gietally_crossings.toml {bench} --corner C`)\n")
        out.append("| corner | " + " | ".join(names) + " |")
        out.append("|---" * (len(names) + 1) + "|")
        order = sorted(found[bench], key=lambda c: (CORNER_ORDER.index(c) if c in CORNER_ORDER else len(CORNER_ORDER), c))
        for corner in order:
            figs = parse_log(logdir / f"{bench}.{corner}.log", bench, corner)
            cells = []
            for n in names:
                if n not in figs:
                    raise CornersError(f"{bench} at {corner} printed no {n}")
                b = bounds.get(f"{bench}.{n}", [])
                text = f"{figs[n]:.4g}"
                cells.append(f"**{text} (missed)**" if misses(figs[n], b) else text)
            out.append(f"| {corner} | " + " | ".join(cells) + " |")
        limit_notes = [f"{bench}.{n}: " + ", ".join(f"{row} {limit_text(lo, hi)}" for row, lo, hi in bounds[f"{bench}.{n}"])
                       for n in names if f"{bench}.{n}" in bounds]
        if limit_notes:
            out.append("\nLimits applied: " + "; ".join(limit_notes) + ".")
        out.append("")
    return "\n".join(out)


def stats(values):
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1)) if n > 1 else 0.0
    return mean, sigma


def worst(samples, lo, hi):
    """The (seed, value) nearest to, or furthest past, a limit; ties go to the first seed."""
    def margin(item):
        v = item[1]
        m = []
        if lo is not None:
            m.append(v - lo)
        if hi is not None:
            m.append(hi - v)
        return min(m)
    return min(samples, key=margin)


def yield_table(paths, wanted=YIELD_ROWS):
    """The yield of each row in wanted (its limits from signoff/gietally.toml and what it includes)."""
    spec = {r["name"]: r for r in rows_of("signoff/gietally.toml")}
    groups = {}
    for p in paths:
        p = Path(p)
        if not p.is_file():
            raise CornersError(f"no table {p}")
        with p.open(newline="") as fh:
            reader = csv.DictReader(fh)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise CornersError(f"{p}: not a values.csv (row, where, value)")
            for rec in reader:
                where = rec["where"].split()
                if "sample" not in where or rec["row"] not in wanted:
                    continue
                i = where.index("sample")
                try:
                    seed = int(where[i + 1])
                    value = float(rec["value"])
                except (IndexError, ValueError):
                    raise CornersError(f"{p}: cannot read {rec}") from None
                cond = " ".join(where[:i] + where[i + 2:])
                groups.setdefault((rec["row"], cond), []).append((seed, value))
    missing = [r for r in wanted if not any(name == r for name, _ in groups)]
    if missing:
        raise CornersError("no mismatch samples of " + ", ".join(missing))
    out = ["| row | where | limit | seeds | pass | worst seed | its figure | mean | sigma |",
           "|---|---|---|---|---|---|---|---|---|"]
    for row in wanted:
        for (name, cond), samples in sorted(groups.items()):
            if name != row:
                continue
            r = spec[row]
            lo, hi = r.get("min"), r.get("max")
            values = [v for _, v in samples]
            passed = sum(1 for v in values if not misses(v, [(row, lo, hi)]))
            seed, wv = worst(samples, lo, hi)
            mean, sigma = stats(values)
            out.append(f"| {row} | {cond} | {limit_text(lo, hi)} {r.get('unit', '')} | {len(samples)} | {passed} | "
                       f"{seed} | {wv:.4g} | {mean:.4g} | {sigma:.3g} |")
    return "\n".join(out)


def between(text, key, body, source, generator="doc/make_corners.py"):
    """text with body written between its '<!-- key:begin -->' and '<!-- key:end -->' markers,
    under a line naming the generator and its source."""
    begin, end = f"<!-- {key}:begin -->", f"<!-- {key}:end -->"
    if begin not in text or end not in text:
        raise CornersError(f"no {key} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    note = f"<!-- written by {generator} from {source}; do not edit by hand -->"
    return head + begin + "\n" + note + "\n" + body.rstrip() + "\n" + end + tail


def write_between(path, key, body, source):
    try:
        text = between(Path(path).read_text(), key, body, source)
    except CornersError as e:
        raise CornersError(f"{path}: {e}") from None
    Path(path).write_text(text)


def main(argv):
    if len(argv) < 3 or argv[0] not in ("crossings", *YIELD_MODES):
        raise SystemExit(__doc__)
    try:
        if argv[0] == "crossings":
            if len(argv) != 3:
                raise SystemExit(__doc__)
            write_between(argv[2], "crossings", crossings_table(argv[1]), "the logs of make crossings")
        else:
            key, rows, target = YIELD_MODES[argv[0]]
            write_between(argv[-1], key, yield_table(argv[1:-1], rows), f"the values.csv of {target}")
    except CornersError as e:
        raise SystemExit(f"make_corners: {e}")


if __name__ == "__main__":
    main(sys.argv[1:])
