#!/usr/bin/env python3
"""Writes doc/datasheet.md (generator of that file) from doc/datasheet_template.md and the
output of signoff's runs in a build folder, and the datasheet's plots (doc/make_plots.py).

    python3 doc/make_datasheet.py BUILD [OUT]        BUILD: a project's build/signoff

It reads BUILD/gietally/spec/values.csv (every row at every corner and seed, by the README's
own gatherer in doc/make_table.py), the run logs of the whole circuit's benches in
BUILD/gietally/spec/BENCH/RUN/, and each drawn leaf's BUILD/gietally_LEAF/ (its report.json for
the area, its spec/values.csv). Every {{name}} of the template is replaced; a name left over, a
missing run or a garbled figure stops it with an error and writes nothing.
"""

import csv
import json
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from datasheet_figures import FiguresError, bench_runs, spread  # noqa: E402
from make_table import LEAVES, cell, gather, limit_text, read_pending  # noqa: E402

CORNERS = ("tt", "slow", "fast")
# the counter's supply target at 10 MHz (architecture, section 4; design review R11)
COUNTER_TARGET_UA = 6.0


class DatasheetError(Exception):
    pass


def fmt(v, digits=4):
    return "" if v is None else f"{v:.{digits}g}"


def nominal(runs, corner, at=None):
    """The figures of the nominal run of a bench at one corner (no sample), optionally at
    given parameters; exactly one such run must exist."""
    found = [f for c, a, s, f in runs if c == corner and s is None and (at is None or a == at)]
    if len(found) != 1:
        raise DatasheetError(f"{len(found)} nominal runs at {corner} {at or ''}, not one")
    return found[0]


def figure(figs, name, where):
    if name not in figs:
        raise DatasheetError(f"{where}: no figure {name}")
    return figs[name]


def rows_table(rows):
    lines = ["| row | limit | unit | tt | slow | fast | mismatch: range (mean, sigma) | view | run | status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for g in rows:
        row, c, s = g["row"], g["corners"], g["samples"]
        seeds = ""
        if len(s) >= 2:
            lo, hi, mean, sd = spread(s)
            seeds = f"{lo:.4g} to {hi:.4g} ({mean:.4g}, {sd:.2g})"
        view = ", ".join(g["views"])
        run = f"signoff run, bench {g['bench']}" if g["bench"] else ""
        lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | {cell(c['tt'])} | "
                     f"{cell(c['slow'])} | {cell(c['fast'])} | {seeds} | {view} | {run} | {g['status']} |")
    return "\n".join(lines)


def thresholds(spec):
    runs = bench_runs(spec, "hysteresis")
    lines = ["| corner | V_L, mV | V_H, mV | hysteresis, mV | tester's V_L, mV | tester's V_H, mV | seeds: V_L | seeds: V_H |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        f = nominal(runs, corner)
        seeds = [g for c, a, s, g in runs if c == corner and s is not None]
        vl = [figure(g, "vl_mv", f"hysteresis {corner}") for g in seeds]
        vh = [figure(g, "vh_mv", f"hysteresis {corner}") for g in seeds]
        lines.append(f"| {corner} | {fmt(figure(f, 'vl_mv', corner))} | {fmt(figure(f, 'vh_mv', corner))} | "
                     f"{fmt(figure(f, 'hyst_mv', corner))} | {fmt(figure(f, 'vl_test_mv', corner))} | "
                     f"{fmt(figure(f, 'vh_test_mv', corner))} | {cell(vl)} | {cell(vh)} |")
    return ("Static thresholds of the detector on its internal input (DET_IN at DET_OUT's edge, slow ramp) and "
            "as a tester reads them on ATEST and DTEST: signoff run, bench hysteresis, extracted leaves, "
            f"nominal at each corner and {len(seeds)} seeds.\n\n" + "\n".join(lines))


def rows_of(path, rows):
    """The records of some rows in a configuration's spec/values.csv; none of them fails."""
    if not Path(path).is_file():
        raise DatasheetError(f"no {path}")
    with open(path, newline="") as fh:
        recs = [r for r in csv.DictReader(fh) if r["row"] in rows]
    if not recs:
        raise DatasheetError(f"{path} has none of the rows {', '.join(rows)}")
    return recs


def t_p_table(build):
    """T_P in ns of the one-shot's own configuration: {corner: {vdd: value}}."""
    path = build / "gietally_oneshot" / "spec" / "values.csv"
    table = {}
    for r in rows_of(path, ("pulse_width", "t_p_against_supply")):
        m = re.fullmatch(r"(\S+) vdd=([0-9.]+)", r["where"])
        if not m:
            raise DatasheetError(f"{path}: where {r['where']!r} not understood")
        table.setdefault(m.group(1), {})[float(m.group(2))] = float(r["value"])
    return table


def pulse_width(build):
    table = t_p_table(build)
    vdds = sorted({v for t in table.values() for v in t})
    lines = ["| corner | " + " | ".join(f"{v:.2f} V" for v in vdds) + " | change over the supply range |",
             "|---|" + "---|" * len(vdds) + "---|"]
    for corner, t in table.items():
        lo, hi = t.get(min(vdds)), t.get(max(vdds))
        change = f"{(hi - lo) / lo * 100:+.2f}%" if lo and hi else ""
        lines.append(f"| {corner} | " + " | ".join(fmt(t.get(v)) for v in vdds) + f" | {change} |")
    return ("T_P in ns on the drawn one-shot's own bench (signoff run of signoff/gietally_oneshot.toml, bench "
            "oneshot, extracted), at each supply of its rows, at the three corners and the six crossings.\n\n"
            + "\n".join(lines))


def areas(build, counter_area):
    lines = ["| part | area, um2 | source |", "|---|---|---|"]
    total = 0.0
    for leaf in LEAVES:
        path = build / leaf / "report.json"
        if not path.is_file():
            raise DatasheetError(f"no {path}")
        area = json.loads(path.read_text()).get("figures", {}).get(f"{leaf}.area_um2")
        if area is None:
            raise DatasheetError(f"{path} has no {leaf}.area_um2")
        total += area
        lines.append(f"| {leaf} | {area:.1f} | signoff run of signoff/{leaf}.toml (drawn) |")
    lines.append(f"| the drawn core (four leaves) | {total:.1f} | sum |")
    lines.append(f"| gietally_counter | {counter_area} | the counter's flow (bench flow), cell area |")
    lines.append("| gietally_integrator | not drawn | schematic only: its C_F (5 pF MIM, about 2500 um2) and "
                 "C_C dominate it |")
    return "\n".join(lines)


TRIM_BITS = 7


def trim_runs(spec):
    """The trim bench's runs at each corner: (nominal figures, [figures of each seed])."""
    runs = bench_runs(spec, "trim")
    return {c: (nominal(runs, c), [f for cc, a, s, f in runs if cc == c and s is not None]) for c in CORNERS}


def trim_curve(figs, where):
    """f in kHz against every code, from one part's bit weights and its f at code 64, as the tester
    computes it: T(c) = T(0) + the weights of c's bits, f(c) = f(64) T(64) / T(c)."""
    t0 = figure(figs, "t_p_code0_ns", where)
    t64 = figure(figs, "t_p_code64_ns", where)
    w = [figure(figs, f"w{k}_ns", where) for k in range(TRIM_BITS)]
    f64 = figure(figs, "f_untrimmed_khz", where)
    return [f64 * t64 / (t0 + sum(w[k] for k in range(TRIM_BITS) if c >> k & 1)) for c in range(1 << TRIM_BITS)]


def trim_step_table(build):
    """The one-shot's own configuration at every corner: T_P at code 0, the span and the steps."""
    runs = [r for r in bench_runs(build / "gietally_oneshot" / "spec", "oneshot") if r[1] == {"trim_steps": 1.0}
            and r[2] is None]
    if not runs:
        raise DatasheetError("no run of the one-shot's bench with trim_steps = 1")
    lines = ["| corner | T_P at code 0, ns | T_P(127) / T_P(0) | smallest step, % of f | largest step, % of f |",
             "|---|---|---|---|---|"]
    for c, _, _, f in runs:
        lines.append(f"| {c} | {fmt(figure(f, 't_p_code0_ns', c))} | {fmt(figure(f, 't_p_code127_over_code0', c))} | "
                     f"{fmt(figure(f, 'trim_step_min_pct', c), 3)} | {fmt(figure(f, 'trim_step_max_pct', c), 3)} |")
    return ("Each code step's change of f, from T_P at code 0 and with each bit alone on the drawn one-shot "
            "(signoff run of signoff/gietally_oneshot.toml, bench oneshot with trim_steps = 1, extracted; rows "
            "trim_step_min and trim_step_max, 0.05% to 0.6%), at the three corners and the six crossings:\n\n"
            + "\n".join(lines))


def trim_part(build, spec):
    runs = trim_runs(spec)
    lines = ["| corner | f at code 64, kHz | code | margin | f trimmed, kHz | error, % | seeds: code | seeds: "
             "smallest margin | seeds: error, % |", "|---|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        f, seeds = runs[c]
        codes = [figure(s, "code", c) for s in seeds]
        margins = [figure(s, "code_margin", c) for s in seeds]
        errs = [figure(s, "err_pct", c) for s in seeds]
        lines.append(f"| {c} | {fmt(figure(f, 'f_untrimmed_khz', c))} | {fmt(figure(f, 'code', c))} | "
                     f"{fmt(figure(f, 'code_margin', c))} | {fmt(figure(f, 'f_trimmed_khz', c), 5)} | "
                     f"{fmt(figure(f, 'err_pct', c), 3)} | {cell(codes)} | {fmt(min(margins)) if margins else ''} | "
                     f"{cell(errs)} |")
    tt = runs["tt"][0]
    drift = ["| condition | f, kHz | error, % |", "|---|---|---|"]
    for key, what in (("1v62", "1.62 V, 27 C"), ("1v98", "1.98 V, 27 C"), ("0c", "1.80 V, 0 C"), ("70c", "1.80 V, 70 C")):
        drift.append(f"| {what} | {fmt(figure(tt, f'f_{key}_khz', 'trim tt'), 5)} | "
                     f"{fmt(figure(tt, f'drift_{key}_pct', 'trim tt'), 3)} |")
    seeds = len(runs["tt"][1])
    return ("The tester's trim of each part (signoff run, bench trim, extracted leaves, the integrator schematic): "
            "the bit weights timed at PULSE in test mode, f at 1 uA at code 64, the code from that part's weights, "
            f"f at that code; nominal at each corner at its own supply and {seeds} seeds at each (rows "
            "trim_full_scale, at most 0.5%, and trim_code_margin, at least 4):\n\n" + "\n".join(lines) +
            f"\n\nA part trimmed at tt, 1.80 V, 27 C (code {fmt(figure(tt, 'code', 'trim tt'))}), then run at the "
            f"ends of supply and temperature (bench trim at tt, row trim_drift, at most 1.0%): largest error "
            f"{fmt(figure(tt, 'drift_pct', 'trim tt'), 3)}%.\n\n" + "\n".join(drift) + "\n\n" + trim_step_table(build))


def fill(template, parts):
    out = template
    for key, text in parts.items():
        out = out.replace("{{" + key + "}}", text)
    left = re.findall(r"\{\{(\w+)\}\}", out)
    if left:
        raise DatasheetError(f"template names left unfilled: {', '.join(sorted(set(left)))}")
    return out


def main(build, out):
    build = Path(build)
    spec = build / "gietally" / "spec"
    report = build / "gietally" / "report.json"
    if not report.is_file():
        raise DatasheetError(f"no {report}")
    verdict = json.loads(report.read_text()).get("verdict", "?")
    oneshot = nominal(bench_runs(spec, "oneshot"), "tt")
    rows = gather(spec / "values.csv")
    parts = {
        "generated": ("<!-- written by doc/make_datasheet.py from doc/datasheet_template.md and signoff's "
                      "output; do not edit by hand -->\n"
                      f"Made from the last `signoff run` of each configuration (the whole circuit: {verdict}); "
                      "each figure names its bench, corner and view."),
        "rows": rows_table(rows),
        "thresholds": thresholds(spec),
        "pulse_width": pulse_width(build),
        "tp_15p": (f"15 pF of tester load on PULSE moves T_P by "
                   f"{figure(oneshot, 't_p_15p_shift_pct', 'oneshot tt'):.2g}%: bench oneshot, tt, extracted"),
    }
    parts.update(extra_parts(build, spec, rows))
    text = fill((HERE / "datasheet_template.md").read_text(), parts)
    Path(out).write_text(text)


def counter_part(spec):
    flow = nominal(bench_runs(spec, "flow"), "tt")
    logic = nominal(bench_runs(spec, "logic"), "tt")
    w = "flow"
    lines = [
        "| figure | value | run |", "|---|---|---|",
        f"| logic bench failures | {fmt(figure(logic, 'failures', 'logic'))} | signoff run, bench logic (Icarus) |",
        f"| unknown outputs after reset | {fmt(figure(logic, 'x_outputs', 'logic'))} | signoff run, bench logic (Icarus) |",
        f"| routing and antenna violations | {fmt(figure(flow, 'route_violations', w))} | signoff run, bench flow |",
        f"| setup slack, slow / fast | {fmt(figure(flow, 'setup_slack_slow_ns', w))} / "
        f"{fmt(figure(flow, 'setup_slack_fast_ns', w))} ns | signoff run, bench flow (OpenSTA, routed, "
        f"{fmt(figure(flow, 'derate_pct', w))}% derate) |",
        f"| hold slack, slow / fast | {fmt(figure(flow, 'hold_slack_slow_ns', w))} / "
        f"{fmt(figure(flow, 'hold_slack_fast_ns', w))} ns | signoff run, bench flow |",
        f"| cells / flip-flops | {fmt(figure(flow, 'cells', w))} / {fmt(figure(flow, 'flip_flops', w))} | signoff run, bench flow |",
        f"| cell area | {fmt(figure(flow, 'area_um2', w))} um2 | signoff run, bench flow |",
        f"| power at 10 MHz, PULSE at 500 kHz, typical 1.80 V | {fmt(figure(flow, 'power_uw', w))} uW "
        f"({fmt(figure(flow, 'idd_ua', w))} uA; clock tree {fmt(figure(flow, 'clock_power_uw', w))} uW) | signoff run, bench flow |",
    ]
    return "\n".join(lines), flow


def supply_part(rows, flow):
    core = [g for g in rows if g["row"]["name"] == "supply_current"]
    if not core or not core[0]["corners"]["tt"]:
        raise DatasheetError("no supply_current figure at tt")
    core_ua = core[0]["corners"]["tt"][0]
    counter_ua = figure(flow, "idd_ua", "flow")
    target = ("within the counter's target of 6 uA" if counter_ua <= COUNTER_TARGET_UA else
              "above the counter's target of 6 uA (the design notes say why)")
    return (f"At 1 uA of input, tt: the analog core draws {core_ua:.4g} uA (row supply_current, signoff run, bench "
            f"supply, extracted leaves, including the 2 uA of I_REF drawn from VDD), and the counter "
            f"{counter_ua:.4g} uA at 10 MHz (bench flow: power at typical over 1.80 V, PULSE at 500 kHz), "
            f"{core_ua + counter_ua:.4g} uA in all. The specification's row judges the core (limit 24 uA, "
            f"budget 16 uA, design review R11); the counter's figure is {target}. Its flip-flops sit in "
            "groups behind latch-based clock gates, each opened only in the cycles in which the group can "
            "change: four flip-flops and two gates take every clock edge.")


# the model's parameters that the datasheet lists: (figure, what it is, unit)
MODEL_PARAMS = [
    ("c_f_pf", "C_F, the integrator's capacitor", "pF"),
    ("i_0_pa", "I_0, the integrator's current at zero input", "pA"),
    ("v_l_mv", "V_L, the detector's low threshold", "mV"),
    ("v_h_mv", "V_H, the detector's high threshold", "mV"),
    ("t_det_fs_ns", "the detector's delay at full scale", "ns"),
    ("t_p_ref_ns", "T_P, the packet's width", "ns"),
    ("t_off_ns", "t_OFF, the one-shot's minimum off-time", "ns"),
    ("i_sink_ua", "I_SINK", "uA"),
    ("q_ref_fc", "Q, the packet", "fC"),
    ("dtp_dvcm_ns_per_mv", "T_P's change with VCM", "ns/mV"),
    ("rout_gohm", "the sink's output resistance", "GOhm"),
    ("a0_db", "the OTA's DC gain", "dB"),
    ("r_vg_kohm", "the virtual ground's error per ampere of input", "kOhm"),
]

# the packet's terms (bench model, term_*_pct): the packet's change from 20 nA to 1.2 uA
TERMS = [
    ("vcm_trip", "V_trip follows VCM, which falls with the input through VCM's source resistance"),
    ("sink_node", "the sink's node steps with the virtual ground's error during the packet"),
    ("sink_width", "the sink's charge at the packet's edges"),
    ("rate", "T_P against the off-time before the packet (the packet rate)"),
    ("rout", "the sink's output resistance"),
    ("ota_dc_gain", "the OTA's finite DC gain"),
]

# the limit of model_inl_match: until it is met the datasheet quotes no model ramp
INL_MATCH = 0.02

CURRENT = re.compile(r"f_(model|loop)_(\d+(?:\.\d+)?)([nu])_khz")


def model_runs(spec):
    runs = bench_runs(spec, "model")
    return {c: nominal(runs, c) for c in CORNERS}


# OVERRANGE rises where PULSE was low for fewer than 5 cycles of the 10 MHz clock (rtl)
OVERRANGE_LOW_NS = 500.0


def overrange_onset_ua(q_fc, t_p_ns, low_ns=OVERRANGE_LOW_NS):
    """The input current in uA above which PULSE's low time, the period Q / I less T_P, is
    shorter than low_ns while the rate is still I / Q: I = Q / (T_P + low_ns) (fC / ns = uA)."""
    if not (q_fc > 0 and t_p_ns > 0):
        raise DatasheetError(f"Q {q_fc} fC and T_P {t_p_ns} ns must both be positive")
    return q_fc / (t_p_ns + low_ns)


def overrange_part(figs):
    """OVERRANGE's onset below saturation at each corner, from the model's Q and T_P."""
    onset = [overrange_onset_ua(figure(figs[c], "q_ref_fc", f"model {c}"),
                                figure(figs[c], "t_p_ref_ns", f"model {c}")) for c in CORNERS]
    return (f"from the current at which the period less T_P falls under {OVERRANGE_LOW_NS:.0f} ns, Q / (T_P + "
            f"{OVERRANGE_LOW_NS:.0f} ns): " + " / ".join(f"{i:.2f}" for i in onset) + " uA at "
            + " / ".join(CORNERS) + " (Q and T_P of the model's parameters above, trim code 64)")


def delay_part(spec):
    """The detector's delay at the 20 nA slope at slow, from the whole run's detector bench."""
    det = nominal(bench_runs(spec, "detector"), "slow")
    return (f"{figure(det, 't_20n_ns', 'detector slow'):.4g} ns at slow (signoff run, bench detector, "
            "extracted)")


def model_params_part(figs):
    lines = ["| parameter | unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name, what, unit in MODEL_PARAMS:
        lines.append(f"| {what} | {unit} | " + " | ".join(fmt(figure(figs[c], name, f"model {c}"), 5)
                                                          for c in CORNERS) + " |")
    return ("Signoff run, bench model, at each corner's nominal: block benches on the extracted leaves "
            "(the integrator's schematic); the parameter file in full is params.txt in each run's "
            "folder.\n\n" + "\n".join(lines))


def loop_points(figs, where, kind="loop"):
    """The transistor loop's (kind "loop") or the model's (kind "model") (current, frequency in Hz,
    INL in %) at the linearity row's currents, from f_KIND_<current>_khz and inl_KIND_<nA>na_pct."""
    pts = []
    for name, value in figs.items():
        m = CURRENT.fullmatch(name)
        if not m or m.group(1) != kind:
            continue
        amps = float(m.group(2)) * (1e-9 if m.group(3) == "n" else 1e-6)
        inl = f"inl_{kind}_{amps * 1e9:.0f}na_pct"
        pts.append((amps, value * 1e3, figure(figs, inl, where)))
    if len(pts) < 3:
        raise DatasheetError(f"{where}: {len(pts)} {kind} frequencies, not three or more")
    return sorted(pts)


def ramp_quoted(figs):
    return all(figure(f, "inl_diff_pct", f"model {c}") <= INL_MATCH for c, f in figs.items())


def model_curves(spec):
    """The model's ramp at tt as (current, frequency in Hz, INL in %), or [] while model_inl_match
    is missed at a corner; and the transistor loop's points at each corner."""
    figs = model_runs(spec)
    points = {c: loop_points(f, f"model {c}") for c, f in figs.items()}
    if not ramp_quoted(figs):
        return [], points
    path = spec / "model" / "tt" / "model" / "ramp_f.txt"
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    ramp = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        try:
            i, f = (float(x) for x in line.split())
        except ValueError:
            raise DatasheetError(f"{path}:{n}: not two numbers: {line!r}") from None
        ramp.append((i, f))
    if len(ramp) < 100:
        raise DatasheetError(f"{path}: {len(ramp)} currents, not 100 or more")
    ramp.sort()
    f_1u = [f for i, f in ramp if abs(i - 1e-6) < 1e-12]
    if len(f_1u) != 1:
        raise DatasheetError(f"{path}: no step at 1 uA")
    (i0, f0), (i1, f1) = ramp[0], ramp[-1]
    gain = (f1 - f0) / (i1 - i0)
    return [(i, f, (f - (f0 + gain * (i - i0))) / f_1u[0] * 100) for i, f in ramp], points


def model_part(figs):
    points = {c: loop_points(f, f"model {c}") for c, f in figs.items()}
    lines = ["| input | " + " | ".join(f"{c}: model / transistors, kHz | {c}: INL model / transistors, %"
                                        for c in CORNERS) + " |",
             "|---|" + "---|---|" * len(CORNERS)]
    model = {c: loop_points(f, f"model {c}", "model") for c, f in figs.items()}
    for k, (amps, _, _) in enumerate(points["tt"]):
        cells = []
        for c in CORNERS:
            (i, f_loop, inl_loop), (j, f_model, inl_model) = points[c][k], model[c][k]
            if abs(i - amps) > 1e-12 or abs(j - amps) > 1e-12:
                raise DatasheetError(f"model {c}: the currents differ from the transistor loop's at tt")
            cells.append(f"{fmt(f_model / 1e3, 6)} / {fmt(f_loop / 1e3, 6)}")
            cells.append(f"{inl_model:+.4f} / {inl_loop:+.4f}")
        lines.append(f"| {amps * 1e6:.3g} uA | " + " | ".join(cells) + " |")
    summary = ["| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name, what in (("agree_err_pct", "largest frequency difference at 20 nA, 0.5 uA, 1 uA, % (model_agreement)"),
                       ("inl_fs_pct", "model INL at the five currents, % of f(1 uA)"),
                       ("loop_inl_fs_pct", "transistor INL at the five currents, % of f(1 uA)"),
                       ("inl_diff_pct", "largest INL difference, % of f(1 uA) (model_inl_match)")):
        summary.append(f"| {what} | " + " | ".join(fmt(figure(figs[c], name, c)) for c in CORNERS) + " |")
    for term, what in TERMS:
        summary.append(f"| term: {what}, packet's change 20 nA to 1.2 uA, % | " +
                       " | ".join(f"{figure(figs[c], f'term_{term}_pct', c):+.4f}" for c in CORNERS) + " |")
    tt = figs["tt"]
    if ramp_quoted(figs):
        ramp = (f"The model's linearity ramp at tt, {fmt(figure(tt, 'ramp_currents', 'tt'))} currents from 20 nA "
                f"to 1.2 uA: INL {fmt(figure(tt, 'ramp_inl_fs_pct', 'tt'))}% of f(1 uA) against the endpoint "
                "line (row model_ramp_inl; the plot under Transfer and gain).")
    else:
        ramp = ("The model's ramp is not quoted: row model_inl_match is missed at a corner, so the model does "
                "not yet carry what bends the transistors' transfer.")
    accum = (f"The accumulation record at tt (1 s of a battery-current profile with steps, a 1 kHz ripple and an "
             f"over-range burst, counted by the counter in Verilator): counted charge within "
             f"{fmt(figure(tt, 'accum_err_pct', 'tt'))}% of the input clipped at the model's saturation "
             f"(bound {fmt(figure(tt, 'accum_bound_pct', 'tt'))}%, row model_accum), "
             f"{fmt(figure(tt, 'lost_charge_nc', 'tt'))} nC lost to the IIN clamp in the burst by design, "
             f"{fmt(figure(tt, 'overrange_errors', 'tt'))} wrong OVERRANGE readings (row model_overrange).")
    return ("Signoff run, bench model, at each corner's nominal: the model (view model) beside the whole "
            "circuit on transistors (extracted leaves, integrator schematic) on the linearity row's input.\n\n"
            + "\n".join(lines) + "\n\n" + "\n".join(summary) + "\n\n" + ramp + "\n\n" + accum)


def sources_part(build):
    lines = ["| configuration | verdict | what it judges |", "|---|---|---|"]
    what = {"gietally": "the whole circuit's rows, the model, the counter's benches and flow, the faults"}
    for name in ["gietally"] + LEAVES:
        path = build / name / "report.json"
        if not path.is_file():
            raise DatasheetError(f"no {path}")
        verdict = json.loads(path.read_text()).get("verdict")
        if not verdict:
            raise DatasheetError(f"{path} has no verdict")
        lines.append(f"| signoff/{name}.toml | {verdict} | {what.get(name, 'the drawn leaf: DRC, LVS, extraction, its own rows')} |")
    return ("Every figure above comes from the last `signoff run` of each configuration, made by `.ci/run` on "
            "a clean clone (build/signoff/NAME: report.json, spec/values.csv and each run's folder and log), "
            "read by doc/make_datasheet.py and doc/make_plots.py. Open items are listed in signoff/pending.\n\n"
            + "\n".join(lines))


def open_items(pending_path):
    """The pending list's rows (key, reason) as a table: what is not met or not fixed yet."""
    path = Path(pending_path)
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    lines = ["| item | what is open |", "|---|---|"]
    for key, reason in read_pending(path):
        if not reason:
            raise DatasheetError(f"{path}: row {key!r} has no reason")
        lines.append(f"| {key} | {reason} |")
    if len(lines) == 2:
        return "Nothing is open: signoff/pending is empty."
    return "From signoff/pending, as committed with this datasheet:\n\n" + "\n".join(lines)


def extra_parts(build, spec, rows):
    """The model's, the counter's and the flow's parts."""
    counter, flow = counter_part(spec)
    figs = model_runs(spec)
    return {"counter": counter, "supply": supply_part(rows, flow),
            "area": areas(build, fmt(figure(flow, "area_um2", "flow"))),
            "model_params": model_params_part(figs), "model": model_part(figs),
            "overrange_onset": overrange_part(figs), "delay_20n": delay_part(spec),
            "sources": sources_part(build), "trim": trim_part(build, spec),
            "open_items": open_items(HERE.parent / "signoff" / "pending")}


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else HERE / "datasheet.md")
    except (DatasheetError, FiguresError) as e:
        raise SystemExit(f"make_datasheet: {e}")
