#!/usr/bin/env python3
"""Draws the datasheet's plots (generator of doc/transfer.png, full_scale.png, thresholds.png,
pulse_width.png and trim.png) from the output of signoff's runs in a build folder.

    python3 doc/make_plots.py BUILD [OUTDIR]        BUILD: a project's build/signoff

Reads the same runs as doc/make_datasheet.py (its readers), so a missing run or a garbled figure
stops it. Needs matplotlib. Each plot is small (about 700 x 450 pixels).
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from datasheet_figures import FiguresError, bench_runs  # noqa: E402
from make_datasheet import CORNERS, DatasheetError, model_curves, rows_of, t_p_table, trim_curve, trim_runs  # noqa: E402

COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def full_scale(spec, out):
    recs = rows_of(spec / "values.csv", ("full_scale", "full_scale_corners", "full_scale_seeds"))
    fig, ax = plt.subplots(figsize=(7, 4.5), dpi=100)
    seen = set()
    for r in recs:
        m = re.fullmatch(r"(\w+) vdd=([0-9.]+)(?: sample (\d+))?", r["where"])
        if not m:
            raise DatasheetError(f"full_scale: where {r['where']!r} not understood")
        corner, vdd, sample = m.group(1), float(m.group(2)), m.group(3)
        key = (corner, sample, vdd)
        if key in seen:
            continue
        seen.add(key)
        x = CORNERS.index(corner) * 3 + (0 if vdd < 1.8 else 1) + (0.25 if sample else 0)
        ax.plot(x, float(r["value"]), "o" if not sample else ".", color=COLOURS[corner],
                ms=8 if not sample else 5, alpha=1 if not sample else 0.6)
    ax.axhline(375, color="k", ls="--", lw=1)
    ax.axhline(625, color="k", ls="--", lw=1)
    ax.axhline(500, color="grey", ls=":", lw=1)
    ax.set_xticks([c * 3 + v for c in range(3) for v in (0, 1)],
                  [f"{c}\n{v} V" for c in CORNERS for v in ("1.62", "1.98")])
    ax.set_ylabel("f at 1 uA, kHz")
    ax.set_title("Full scale: nominal (large) and 10 seeds (small); limits 375-625 kHz\n"
                 "signoff run, bench full_scale, extracted leaves", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "full_scale.png")
    plt.close(fig)


def thresholds(spec, out):
    runs = bench_runs(spec, "hysteresis")
    fig, ax = plt.subplots(figsize=(7, 4.5), dpi=100)
    for i, corner in enumerate(CORNERS):
        for c, a, s, f in runs:
            if c != corner:
                continue
            x = i + (0.2 if s is not None else 0)
            for name, mark in (("vl_mv", "v"), ("vh_mv", "^")):
                if name not in f:
                    raise DatasheetError(f"hysteresis {c} {s}: no {name}")
                ax.plot(x, f[name], mark, color=COLOURS[corner], ms=8 if s is None else 4,
                        alpha=1 if s is None else 0.6)
    ax.set_xticks(range(3), CORNERS)
    ax.set_ylabel("threshold on DET_IN, mV")
    ax.set_title("Detector thresholds V_H (up) and V_L (down): nominal (large), 10 seeds (small)\n"
                 "signoff run, bench hysteresis, extracted leaves", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "thresholds.png")
    plt.close(fig)


def pulse_width(build, out):
    table = t_p_table(build)
    fig, ax = plt.subplots(figsize=(7, 4.5), dpi=100)
    for corner, t in table.items():
        vdds = sorted(t)
        ax.plot(vdds, [t[v] for v in vdds], "o-" if corner in COLOURS else ".--",
                color=COLOURS.get(corner), label=corner, lw=2 if corner in COLOURS else 1)
    ax.set_xlabel("VDD, V")
    ax.set_ylabel("T_P, ns")
    ax.legend(fontsize=8, ncol=4, loc="upper center", bbox_to_anchor=(0.5, -0.14))
    ax.set_title("One-shot pulse width against supply, at the corners and crossings\n"
                 "signoff run of gietally_oneshot, bench oneshot, extracted", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "pulse_width.png")
    plt.close(fig)


def transfer(spec, out):
    ramp, points = model_curves(spec)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 6), dpi=100, sharex=True)
    if ramp:  # withheld (empty) while model_inl_match is missed at a corner
        i_ua = [i * 1e6 for i, _, _ in ramp]
        a1.plot(i_ua, [f / 1e3 for _, f, _ in ramp], "-", color="tab:blue", label="model ramp, tt")
        a2.plot(i_ua, [inl for _, _, inl in ramp], "-", color="tab:blue", label="model ramp, tt")
    for corner, pts in points.items():
        a1.plot([i * 1e6 for i, _, _ in pts], [f / 1e3 for _, f, _ in pts], "o", color=COLOURS[corner],
                label=f"transistors, {corner}")
        a2.plot([i * 1e6 for i, _, _ in pts], [inl for _, _, inl in pts], "o-", color=COLOURS[corner],
                lw=0.8, label=f"transistors, {corner}")
    a1.set_ylabel("f, kHz")
    a2.set_ylabel("INL, % of f(1 uA)")
    a2.set_xlabel("input current, uA")
    a1.legend(fontsize=8)
    a1.set_title(("Transfer and INL: model ramp (tt) and the whole circuit at the five currents\n" if ramp else
                  "Transfer and INL: the whole circuit at the five currents (model ramp withheld)\n") +
                 "signoff run, bench model: model, and extracted leaves with the integrator schematic", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "transfer.png")
    plt.close(fig)


def trim(spec, out):
    runs = trim_runs(spec)
    fig, ax = plt.subplots(figsize=(7, 4.5), dpi=100)
    for corner in CORNERS:
        f = runs[corner][0]
        curve = trim_curve(f, f"trim {corner}")
        ax.plot(range(len(curve)), curve, "-", color=COLOURS[corner], label=corner)
        code = int(f["code"])
        ax.plot(code, f["f_trimmed_khz"], "o", color=COLOURS[corner], ms=7)
    ax.axhline(500, color="grey", ls=":", lw=1)
    ax.set_xlabel("trim code (TRIM6..TRIM0)")
    ax.set_ylabel("f at 1 uA, kHz")
    ax.set_xlim(0, 127)
    ax.legend(fontsize=8)
    ax.set_title("f against code from each part's bit weights (lines) and the trimmed part (dots), nominal\n"
                 "signoff run, bench trim, extracted leaves", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "trim.png")
    plt.close(fig)


def main(build, out):
    build, out = Path(build), Path(out)
    spec = build / "gietally" / "spec"
    full_scale(spec, out)
    thresholds(spec, out)
    pulse_width(build, out)
    transfer(spec, out)
    trim(spec, out)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else HERE)
    except (DatasheetError, FiguresError) as e:
        raise SystemExit(f"make_plots: {e}")
