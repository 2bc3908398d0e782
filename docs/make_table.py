#!/usr/bin/env python3
"""Writes README's results table from signoff's spec/values.csv (generator of that table).

Usage: python3 docs/make_table.py build/signoff/gietally/spec/values.csv README.md

One line for each row of the specification (the locked limits), in their order, then one for
each printed (stretch) row of the project's configuration, the blocks' budgets. The corner
columns gather every value of that figure at that corner, from the row itself and from the
project's rows that hold the same figure at more corners, at the row's own corners only; the mismatch column gathers the
fixed-seed samples. A cell with several values shows their range. The table is written
between the README's results markers; nothing else in the README changes.
"""

import csv
import sys
import tomllib
from pathlib import Path

BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def cell(values):
    if not values:
        return ""
    lo, hi = min(values), max(values)
    return f"{lo:.4g}" if lo == hi else f"{lo:.4g} to {hi:.4g}"


def within(row, v):
    return ("min" not in row or v >= row["min"]) and ("max" not in row or v <= row["max"])


def main(values_csv, readme):
    root = Path(__file__).resolve().parent.parent
    limits = tomllib.loads((root / "signoff/gietally.limits.toml").read_text())
    config = tomllib.loads((root / "signoff/gietally.toml").read_text())
    pending = {}
    for line in (root / "signoff/pending").read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()

    with open(values_csv, newline="") as fh:
        records = list(csv.DictReader(fh))
    if not records:
        raise SystemExit(f"make_table: {values_csv} holds no values")
    by_row = {}
    for r in records:
        by_row.setdefault(r["row"], []).append(r)

    # the specification's rows, then the project's printed budget rows (its corner rows fold
    # into the specification's rows of the same figure)
    rows = limits["spec"] + [r for r in config.get("spec", []) if r.get("stretch")]
    same_figure = {}
    for r in limits["spec"] + config.get("spec", []):
        same_figure.setdefault(r["figure"], []).append(r["name"])

    lines = [
        "| row | limit | unit | tt | slow | fast | mismatch, 10 seeds at tt | view | run | status |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        name = row["name"]
        recs = [x for n in same_figure[row["figure"]] for x in by_row.get(n, [])]
        corners = {c: [] for c in ("tt", "slow", "fast")}
        samples = []
        views = set()
        allowed = set(row.get("corners", corners))
        for x in recs:
            where = x["where"].split()
            if where[0] not in allowed:
                continue
            value = float(x["value"])
            views.add(x["netlist"])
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
        bench = row["figure"].split(".")[0]
        lines.append(
            f"| {name} | {limit_text(row)} | {row.get('unit', '')} | {cell(corners['tt'])} | "
            f"{cell(corners['slow'])} | {cell(corners['fast'])} | {cell(samples)} | "
            f"{', '.join(sorted(views))} | {'signoff run, bench ' + bench if every else ''} | {status} |"
        )

    text = Path(readme).read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"make_table: {readme} has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    note = "<!-- written by docs/make_table.py from signoff's spec/values.csv; do not edit by hand -->"
    Path(readme).write_text(head + BEGIN + "\n" + note + "\n" + "\n".join(lines) + "\n" + END + tail)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
