#!/usr/bin/env python3
"""Writes README's results tables from signoff's output (generator of those tables).

Usage: python3 doc/make_table.py build/signoff/gietally/spec/values.csv README.md

The results table comes from the whole circuit's spec/values.csv; the drawn leaves' table from
build/signoff/gietally_<leaf>/report.json of each leaf's configuration (its verdict, its DRC and
LVS checks, its area and wiring capacitance), next to the values.csv given.

One line for each row of the specification (the locked limits), in their order, then one for
each printed (stretch) row of the project's configuration, the blocks' budgets. The corner
columns gather every value of that figure at that corner, from the row itself and from the
project's rows that hold the same figure at more corners, at the row's own corners only; the mismatch column gathers the
fixed-seed samples at every corner. A cell with several values shows their range. The view is
"extracted" where signoff simulated drawn leaves ("layout" in values.csv). Each table is written
between its markers in the README; nothing else in the README changes.
"""

import csv
import json
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_corners import CornersError, between  # noqa: E402

LEAVES = ["gietally_detector", "gietally_oneshot", "gietally_refsink", "gietally_testmux"]
# signoff's netlist column: "layout" or "configured" where every cell of the run is as configured
# (the drawn leaves extracted); "schematic" where one cell is a schematic, which in a whole-circuit
# run, or one whose deck holds a drawn leaf, is the integrator beside the extracted leaves
VIEW = {"layout": "extracted", "configured": "extracted"}
WHOLE = "extracted leaves, integrator schematic"
# the project's command benches, whose view is not a netlist's: signoff's netlist column names
# only the cells that it handed them
COMMAND_VIEW = {
    "model": "model (parameters from extracted leaves, integrator schematic)",
    "model_fs": "model (parameters from extracted leaves, integrator schematic)",
    "trim": WHOLE,
    "logic": "RTL (Icarus), with the model",
    "flow": "routed (OpenROAD, OpenSTA)",
}
# the model bench's figures that compare the model with the whole circuit on transistors
COMPARED = {"model.agree_err_pct", "model.inl_diff_pct"}
ROOT = Path(__file__).resolve().parent.parent


# the input under which a row's figure is taken, where the figure holds only there
CONDITION = {"detector_delay": "INT falling at the 1 uA slope, 0.2 V/us"}


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = " and ".join(parts)
    return f"{text} ({CONDITION[row['name']]})" if row.get("name") in CONDITION else text


def cell(values):
    if not values:
        return ""
    lo, hi = min(values), max(values)
    return f"{lo:.4g}" if lo == hi else f"{lo:.4g} to {hi:.4g}"


def within(row, v):
    return ("min" not in row or v >= row["min"]) and ("max" not in row or v <= row["max"])


def read_pending(path):
    """signoff/pending's rows in order, as (key, reason); comments and blank lines are not rows."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows.append((key, reason.strip()))
    return rows


def gather(values_csv, root=ROOT):
    """The rows of the results table, in order: each a dict with the row's limits (row), its
    values at tt, slow and fast (corners), its fixed-seed samples at every corner (samples), its
    views, the bench that made it, and its status (met, missed, pending with the reason, or not
    measured). A values.csv that is missing or holds no values stops it."""
    limits = tomllib.loads((root / "signoff/gietally.limits.toml").read_text())
    config = tomllib.loads((root / "signoff/gietally.toml").read_text())
    drawn = [c["name"] for c in config.get("cell", []) if c.get("layout")]
    pending = dict(read_pending(root / "signoff/pending"))

    if not Path(values_csv).is_file():
        raise SystemExit(f"make_table: no {values_csv} (run signoff run signoff/gietally.toml)")
    with open(values_csv, newline="") as fh:
        records = list(csv.DictReader(fh))
    if not records:
        raise SystemExit(f"make_table: {values_csv} holds no values")
    by_row = {}
    for r in records:
        by_row.setdefault(r["row"], []).append(r)

    # the specification's rows, then the project's own rows (stretch rows: the blocks' budgets;
    # binding rows of the model); the project's corner and seed rows fold into the
    # specification's rows of the same figure
    same_figure = {}
    for r in limits["spec"] + config.get("spec", []):
        same_figure.setdefault(r["figure"], []).append(r["name"])
    locked_figures = {r["figure"] for r in limits["spec"]}
    rows = limits["spec"] + [r for r in config.get("spec", [])
                             if r.get("stretch") or r["figure"] not in locked_figures]
    out = []
    for row in rows:
        name = row["name"]
        recs = [x for n in same_figure[row["figure"]] for x in by_row.get(n, [])]
        corners = {c: [] for c in ("tt", "slow", "fast")}
        samples = []
        views = set()
        allowed = set(row.get("corners", corners))
        mixed = holds_drawn(root, config, row["figure"], drawn)
        bench = row["figure"].split(".")[0]
        # a command bench's view is its own; a deck's follows signoff's netlist column
        fixed_view = ("model beside the transistor loop (" + WHOLE + ")" if row["figure"] in COMPARED
                      else COMMAND_VIEW.get(bench))
        for x in recs:
            where = x["where"].split()
            if where[0] not in allowed:
                continue
            value = float(x["value"])
            if fixed_view:
                views.add(fixed_view)
            elif x["netlist"] == "schematic" and mixed:
                views.add(WHOLE)
            else:
                views.add(VIEW.get(x["netlist"], x["netlist"]))
            if "sample" in where:
                samples.append(value)
            else:
                corners[where[0]].append(value)
        every = [v for vs in corners.values() for v in vs] + samples
        key = f"gietally:spec:{name}"
        if key in pending:
            status = "pending: " + pending[key]
        elif not every:
            status = "not measured"
        elif all(within(row, v) for v in every):
            status = "met (stretch)" if row.get("stretch") else "met"
        else:
            status = "missed (stretch)" if row.get("stretch") else "missed"
        out.append({"row": row, "corners": corners, "samples": samples, "views": sorted(views),
                    "bench": bench if every else "", "status": status})
    return out


def main(values_csv, readme):
    lines = [
        "| row | limit | unit | tt | slow | fast | mismatch, 10 seeds at each corner | view | run | status |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for g in gather(values_csv):
        row, corners = g["row"], g["corners"]
        lines.append(
            f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | {cell(corners['tt'])} | "
            f"{cell(corners['slow'])} | {cell(corners['fast'])} | {cell(g['samples'])} | "
            f"{', '.join(g['views'])} | {'signoff run, bench ' + g['bench'] if g['bench'] else ''} | {g['status']} |"
        )

    try:
        text = between(Path(readme).read_text(), "results", "\n".join(lines), "signoff's spec/values.csv",
                       "doc/make_table.py")
        build = Path(values_csv).resolve().parent.parent.parent
        text = between(text, "leaves", "\n".join(leaf_lines(build)), "the leaves' report.json", "doc/make_table.py")
    except CornersError as e:
        raise SystemExit(f"make_table: {readme}: {e}")
    Path(readme).write_text(text)


def holds_drawn(root, config, figure, drawn):
    """True where the figure's bench deck holds a drawn leaf: the whole core through the shared
    harness, or a drawn leaf by name beside the schematic integrator."""
    bench = figure.split(".")[0]
    for b in config.get("bench", []):
        if b["name"] == bench and "deck" in b:
            deck = (root / b["deck"]).read_text()
            return bool(drawn) and ("harness.sp" in deck or any(name in deck for name in drawn))
    return False


def leaf_lines(build):
    """One line a drawn leaf: verdict, DRC, LVS, area and wiring capacitance, and the sum of areas."""
    lines = ["| leaf | verdict | drc | lvs | area, um2 | wiring, fF |", "|---|---|---|---|---|---|"]
    total = 0.0
    for leaf in LEAVES:
        path = build / leaf / "report.json"
        if not path.is_file():
            raise SystemExit(f"make_table: no {path} (run signoff run signoff/{leaf}.toml)")
        report = json.loads(path.read_text())
        figures = report.get("figures", {})
        area = figures.get(f"{leaf}.area_um2")
        if area is None:
            raise SystemExit(f"make_table: {path} has no {leaf}.area_um2 (not drawn?)")
        checks = {name: c.get("status", "") for name, c in report.get("checks", {}).items()}
        wiring = figures.get(f"{leaf}.wiring_fF")
        total += area
        lines.append(f"| {leaf} | {report.get('verdict', '')} | {checks.get('drc', 'not run')} | "
                     f"{checks.get('lvs', 'not run')} | {area:.1f} | {'' if wiring is None else f'{wiring:.1f}'} |")
    lines.append(f"| the four leaves | | | | {total:.1f} | |")
    return lines


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
