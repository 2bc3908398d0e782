"""Tests of the real-number model (model/gietally_afe.sv) and of its bench's measurement code
(model/bench.py): each against a signal with a known answer, with unequal values in both orders
where a worst is picked, and with missing or garbled inputs, which must fail.

The model's tests run Icarus (and Verilator once); a missing simulator fails them."""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import measure  # noqa: E402

MODEL = ROOT / "model" / "gietally_afe.sv"
TB = ROOT / "model" / "gietally_afe_tb.sv"


def params_text(**changes):
    """The test parameter file with some values changed (name=None removes the line)."""
    out = []
    for line in (CASES / "model_params.txt").read_text().splitlines():
        words = line.split()
        if words and words[0] in changes:
            if changes[words[0]] is None:
                continue
            line = f"{words[0]} {changes[words[0]]!r}"
        out.append(line)
    return "\n".join(out) + "\n"


class Numbers(unittest.TestCase):
    def test_spice_numbers(self):
        self.assertEqual(bench.spice_number("1k"), 1e3)
        self.assertAlmostEqual(bench.spice_number("100Meg"), 1e8)
        self.assertAlmostEqual(bench.spice_number("1G"), 1e9)
        self.assertAlmostEqual(bench.spice_number("2u"), 2e-6)
        self.assertAlmostEqual(bench.spice_number("10p"), 1e-11)
        self.assertAlmostEqual(bench.spice_number("-1.5e-3"), -1.5e-3)
        self.assertAlmostEqual(bench.spice_number("1m"), 1e-3)
        for bad in ("abc", "", "1x", "k"):
            with self.assertRaises(bench.BenchError):
                bench.spice_number(bad)

    def test_harness_facts(self):
        facts = bench.harness_facts((ROOT / "benches" / "harness.sp").read_text())
        self.assertEqual(facts, {"vcm_v": 0.6, "r_vcm": 1e3, "c_vcm": 1e-10, "i_ref": 2e-6, "r_iref": 1e9,
                                 "c_iref": 1e-12, "r_src": 1e8, "c_src": 1e-11})
        with self.assertRaises(bench.BenchError):
            bench.harness_facts((CASES / "model_harness_no_rvcm.sp").read_text())
        text = (ROOT / "benches" / "harness.sp").read_text()
        with self.assertRaises(bench.BenchError):
            bench.harness_facts(text + "RVCM VCM_SRC VCM 2k\n")

    def test_figures(self):
        text = (CASES / "model_ngspice_clean.log").read_text()
        figs = bench.parse_figures(text)
        self.assertEqual(figs["c_f_pf"], 5.00091)
        self.assertEqual(figs["td1_s"], 2e-6)
        self.assertNotIn("Circuit", figs)
        self.assertEqual(bench.need(figs, ("r_vg_kohm",), "case"), {"r_vg_kohm": 9.6099})
        with self.assertRaises(bench.BenchError):
            bench.need(figs, ("tau_vg_ns",), "case")
        with self.assertRaises(bench.BenchError):
            bench.need({"x": float("nan")}, ("x",), "case")

    def test_ngspice_errors(self):
        self.assertEqual(bench.ngspice_errors((CASES / "model_ngspice_clean.log").read_text()), [])
        errors = bench.ngspice_errors((CASES / "model_ngspice_failed.log").read_text())
        self.assertEqual(len(errors), 1)
        self.assertIn("t63_s", errors[0])
        self.assertTrue(bench.ngspice_errors("Error: no such vector v(x)\n"))
        self.assertTrue(bench.ngspice_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n"))

    def test_flatten_deck(self):
        folder = CASES / "model_deck"
        lines = bench.flatten_deck(folder / "top.sp", folder)
        self.assertEqual([ln for ln in lines if ln and not ln.startswith("*")], ["R1 a 0 1k", "R2 a b 2k", "R3 b 0 3k"])
        with self.assertRaises(bench.BenchError):
            bench.flatten_deck(folder / "missing.sp", folder)

    def test_solve2(self):
        x = bench.solve2([[2.0, 1.0], [1.0, 3.0]], [5.0, 10.0])
        self.assertAlmostEqual(x[0], 1.0)
        self.assertAlmostEqual(x[1], 3.0)
        with self.assertRaises(bench.BenchError):
            bench.solve2([[1.0, 2.0], [2.0, 4.0]], [1.0, 2.0])


class Waveforms(unittest.TestCase):
    T = [0.0, 1.0, 2.0, 3.0, 4.0]
    V = [0.0, 2.0, 0.0, 2.0, 0.0]

    def test_crossings(self):
        self.assertEqual(bench.crossings(self.T, self.V, 1.0, True), [0.5, 2.5])
        self.assertEqual(bench.crossings(self.T, self.V, 1.0, False), [1.5, 3.5])

    def test_value_and_integral(self):
        self.assertEqual(bench.value_at(self.T, self.V, 0.25), 0.5)
        self.assertEqual(bench.value_at(self.T, self.V, 2.75), 1.5)
        self.assertAlmostEqual(bench.integral(self.T, self.V, 0.0, 4.0), 4.0)
        self.assertAlmostEqual(bench.integral(self.T, self.V, 0.5, 1.5), 1.5)
        with self.assertRaises(bench.BenchError):
            bench.value_at(self.T, self.V, 5.0)
        with self.assertRaises(bench.BenchError):
            bench.integral(self.T, self.V, 2.0, 1.0)


class Linearity(unittest.TestCase):
    def test_stimulus_of_the_linearity_deck(self):
        deck = "\n".join(bench.flatten_deck(ROOT / "benches" / "linearity.sp", ROOT))
        pts, (step, stop, tmax) = bench.linearity_stimulus(deck)
        self.assertEqual(pts[0], (0.0, 20e-9))
        self.assertAlmostEqual(pts[-1][0], 390e-6)
        self.assertAlmostEqual(pts[-1][1], 1.2e-6)
        self.assertAlmostEqual(tmax, 20e-9)
        with self.assertRaises(bench.BenchError):
            bench.linearity_stimulus("ISRC VCM IIN pwl(0 1u 1u 2u)\n")
        with self.assertRaises(bench.BenchError):
            bench.linearity_stimulus("ISRC VCM IIN pwl(0 1u 1u)\ntran 10n 1u 0 20n\n")
        with self.assertRaises(bench.BenchError):
            bench.linearity_stimulus("ISRC VCM IIN pwl(0 1u 2u 2u 1u 3u)\ntran 10n 1u 0 20n\n")

    def test_post_line(self):
        table, args = bench.linearity_post((ROOT / "signoff" / "gietally.toml").read_text())
        self.assertEqual(table, "linearity.txt")
        points, fs = bench.inl_points(args)
        self.assertEqual(fs, "f_1u_khz")
        self.assertEqual([n for n, _ in points], ["f_20n_khz", "f_250n_khz", "f_500n_khz", "f_1u_khz", "f_1200n_khz"])
        self.assertAlmostEqual(points[-1][1], 1.2e-6)
        for name in bench.AGREE:
            self.assertIn(name, [n for n, _ in points])
        with self.assertRaises(bench.BenchError):
            bench.linearity_post((CASES / "model_toml_no_linearity.toml").read_text())
        with self.assertRaises(bench.BenchError):
            bench.inl_points(["--fs", "f_1u_khz"])

    def test_inl_curve(self):
        # f = I (1 + I): the endpoint line through (1, 2) and (3, 12) is 5 I - 3, so the middle
        # point lies 1 below it: -10% of a full scale of 10
        pts = [(1.0, 2.0), (2.0, 6.0), (3.0, 12.0)]
        curve = bench.inl_curve(pts, 10.0)
        self.assertAlmostEqual(curve[1][1], -10.0)
        self.assertAlmostEqual(curve[0][1], 0.0)
        # the same points in the other order, and the largest matches the linearity row's INL
        self.assertEqual(bench.inl_curve(list(reversed(pts)), 10.0), curve)
        self.assertAlmostEqual(max(abs(y) for _, y in curve), measure.inl_percent(pts, 10.0))
        with self.assertRaises(bench.BenchError):
            bench.inl_curve(pts[:2], 10.0)

    def test_ramp(self):
        currents = bench.ramp_currents()
        self.assertGreaterEqual(len(currents), 100)
        self.assertAlmostEqual(currents[0], 20e-9)
        self.assertAlmostEqual(currents[-1], 1.2e-6)
        self.assertEqual(sum(1 for i in currents if abs(i - 1e-6) < 1e-15), 1)
        pts, windows = bench.ramp_stimulus(currents, 2e-12)
        self.assertTrue(all(b[0] > a[0] for a, b in zip(pts, pts[1:])))
        for (i, t0, t1), k in zip(windows, range(len(currents))):
            self.assertGreater(t0, pts[2 * k][0] + 1.4 * 2e-12 / i)
            self.assertGreaterEqual((t1 - t0) * i / 2e-12, 4)

    def test_detector_bench_slopes(self):
        # the model takes the detector bench's delays at these two slopes of IN
        deck = (ROOT / "benches" / "detector.sp").read_text()
        self.assertIn("let a0 = $vl + 0.15", deck)
        self.assertIn("let a1 = $vl - 0.10", deck)
        self.assertIn("[ 0 $a0 0.5e-6 $a0 1.75e-6 $a1 3e-6 $a1 ]", deck)
        self.assertIn("let b1 = $vl + 0.02", deck)
        self.assertIn("let b2 = $vl - 0.02", deck)
        self.assertIn("[ 0 $b0 0.3e-6 $b0 0.8e-6 $b1 10.8e-6 $b2 12e-6 $b2 ]", deck)
        self.assertAlmostEqual(bench.DET_SLOPE_FS, 0.2e6)
        self.assertAlmostEqual(bench.DET_SLOPE_LOW, 4e3)


class ParameterFile(unittest.TestCase):
    def test_round_trip(self):
        params = {"C_F_F": 5.00091e-12, "TP_N": 2.0, "E_REF_V": -0.0041}
        text = bench.format_params(params, ["header line"])
        self.assertTrue(text.startswith("# header line\n"))
        self.assertEqual(bench.read_params(text), {k: float(f"{v:.9e}") for k, v in params.items()})

    def test_garbled(self):
        for text in ("A 1 2\n", "A x\n", "A 1\nA 2\n", "A\n"):
            with self.assertRaises(bench.BenchError):
                bench.read_params(text)
        self.assertEqual(bench.read_params("# c\n\nA 1.5 # d\n"), {"A": 1.5})


def synthetic_packet_table(schedule, vdd, i_sink, truth):
    """A packet deck's table with known answers: each pulse's width and charge follow truth's
    sensitivities from the VCM and E that the table holds for it, and the held request (the last)
    fires twice. Rows sit on both sides of every step, so that edges and charges are exact."""
    events = []
    start = 0.5e-6
    for k, (kind, off, _, _) in enumerate(schedule + [schedule[-1]]):
        dv = truth["dv"] if kind == "vcm" else 0.0
        de = truth["de"] if kind == "e" else 0.0
        width = truth["w"] + truth["rate"] * (1e-6 / off) + truth["s_vcm"] * dv + truth["s_e"] * de
        steer = truth["q0"] + truth["q_vcm"] * dv + truth["q_e"] * de
        if k:
            start = events[-1][1] + (truth["t_off"] + truth["t_trig"] if k == len(schedule) else off)
        events.append((start, start + width, dv, de, i_sink + steer / width))

    def state(t):
        p, vcm, e, cur, trig = 0.0, 0.6, 0.004, 0.0, vdd
        for r, f, dv, de, ipk in events:
            if r - 1.5e-6 <= t <= f + 0.2e-6:
                vcm += dv
                e += de
            if r <= t < f:
                p, cur = vdd, -ipk
            if r - truth["t_trig"] <= t < r + 100e-9:
                trig = 0.0
        return (p, trig, vcm, vcm + e, cur)

    steps = {0.0, events[-1][1] + 1e-6}
    for r, f, _, _, _ in events:
        steps |= {r - 1.5e-6, r - truth["t_trig"], r, r + 100e-9, f, f + 0.2e-6}
    rows = []
    for t in sorted(steps):
        rows.append((t,) + state(t - 1e-15))
        rows.append((t,) + state(t + 1e-15))
    return rows[1:], events


class Packet(unittest.TestCase):
    def test_schedule_and_stimulus(self):
        sched = bench.packet_schedule()
        kinds = [k for k, _, _, _ in sched]
        self.assertEqual(kinds[-4:], ["ref", "vcm", "e", "refire"])
        self.assertGreaterEqual(sum(1 for k, _, m, _ in sched if k == "table" and m), 10)
        ref = [x for x in sched if x[0] == "ref"][0]
        self.assertAlmostEqual(ref[3], 2e-12 / (1e-6 + ref[1]))
        short = bench.packet_schedule(full_scale_only=True)
        self.assertLess(len(short), len(sched))
        trig, vcm, err, iret, stop, starts = bench.packet_stimulus(sched, 0.6, 1.8, lambda i: 1e4 * i)
        for text in (trig, vcm, err, iret):
            times = [float(x) for x in text.split()[0::2]]
            self.assertTrue(all(b > a for a, b in zip(times, times[1:])), "PWL times must rise")
        levels = [float(x) for x in trig.split()[1::2]]
        falls = sum(1 for a, b in zip(levels, levels[1:]) if a > b)
        self.assertEqual(falls, len(sched))
        self.assertIn("0.598", vcm)
        self.assertGreater(stop, starts[-1] + bench.REFIRE_HOLD)

    def test_analysis(self):
        sched = [("warm", 3e-6, False, 0.5e-6), ("table", 2e-6, False, 0.6e-6), ("table", 2e-6, True, 0.6e-6),
                 ("table", 1e-6, True, 1e-6), ("table", 4e-6, True, 0.4e-6),
                 ("ref", 3e-6, True, 0.5e-6), ("vcm", 3e-6, True, 0.5e-6), ("e", 3e-6, True, 0.5e-6),
                 ("refire", 3e-6, True, 0.5e-6)]
        truth = {"w": 1e-6, "rate": -20e-9, "s_vcm": 1.6e-6, "s_e": -2e-8, "dv": -2e-3, "de": 6e-3,
                 "q0": 1e-15, "q_vcm": 1.2e-14, "q_e": 1.7e-13, "t_off": 380e-9, "t_trig": 1e-9}
        i_sink = 2e-6
        rows, events = synthetic_packet_table(sched, 1.8, i_sink, truth)
        cols = {"time": [r[0] for r in rows], "v(pulse_int)": [r[1] for r in rows], "v(trig)": [r[2] for r in rows],
                "v(vcm)": [r[3] for r in rows], "v(iin)": [r[4] for r in rows], "i(viin)": [r[5] for r in rows]}
        starts = [r - truth["t_trig"] for r, _, _, _, _ in events[:len(sched)]]
        pk = bench.analyse_packet(cols, sched, starts, 1.8, i_sink)
        self.assertAlmostEqual(pk["s_vcm"] / truth["s_vcm"], 1, places=3)
        self.assertAlmostEqual(pk["s_e"] / truth["s_e"], 1, places=2)
        self.assertAlmostEqual(pk["q_vcm"] / truth["q_vcm"], 1, places=2)
        self.assertAlmostEqual(pk["q_e"] / truth["q_e"], 1, places=2)
        self.assertAlmostEqual(pk["t_trig"], truth["t_trig"], delta=0.6e-9)
        self.assertAlmostEqual(pk["t_off"], truth["t_off"], delta=1e-9)
        offs = [p[0] for p in pk["points"]]
        self.assertEqual(offs, sorted(offs))
        self.assertEqual(len(offs), 3)
        for off, width, steer in pk["points"]:
            self.assertAlmostEqual(width, truth["w"] + truth["rate"] * 1e-6 / off, delta=2e-12)
            self.assertAlmostEqual(steer, truth["q0"], delta=2e-18)
        # one pulse too few: the run fails
        cut = [r for r in rows if r[0] < events[-1][0] - 10e-9]
        cols_cut = {k: v[:len(cut)] for k, v in cols.items()}
        with self.assertRaises(bench.BenchError):
            bench.analyse_packet(cols_cut, sched, starts, 1.8, i_sink)


class Model(unittest.TestCase):
    """The model in Icarus against its own equations."""

    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise AssertionError(f"{tool} is missing: the model's tests cannot run")
        cls.tmp = Path(tempfile.mkdtemp(prefix="model_test_"))
        cls.model = bench.Model(cls.tmp, 1.8)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp, ignore_errors=True)

    def run_model(self, name, text, points):
        path = self.tmp / f"{name}.params"
        path.write_text(text)
        edges = self.model.run(name, path, points)
        cols = measure.read_table(str(edges))
        return cols, self.model.folder / f"{name}.log"

    def freq(self, text, current, name, t0=100e-6, t1=300e-6):
        cols, _ = self.run_model(name, text, [(0.0, current), (t1, current)])
        e = measure.rising_edges(cols["time"], cols["v(pulse)"], 0.9)
        return measure.frequency(e, t0, t1)

    def test_frequency_is_the_input_over_the_packet(self):
        for current in (1e-6, 0.25e-6):
            f = self.freq(params_text(), current, f"flat_{current:g}")
            self.assertAlmostEqual(f / ((current + 5e-9) / (2e-6 * 1e-6 + 1e-15)), 1, delta=1e-7)

    def test_sensitivities(self):
        sens = {"DTP_DVCM_S_PER_V": 1.6e-6, "DTP_DE_S_PER_V": -2e-8, "DQ_DVCM_C_PER_V": 1e-14, "DQ_DE_C_PER_V": 1.7e-13}
        current = 1e-6
        vcm_on = 0.6 - 1000 * current
        err = -0.001 + 1e4 * (current + 5e-9)
        t_p = 1e-6 + 1.6e-6 * (vcm_on - 0.6) - 2e-8 * (err - 0.004)
        q = 2e-6 * t_p + 1e-15 + 1e-14 * (vcm_on - 0.6) + 1.7e-13 * (err - 0.004)
        f = self.freq(params_text(**sens), current, "sens")
        self.assertAlmostEqual(f / ((current + 5e-9) / q), 1, delta=1e-7)

    def test_rate(self):
        # T_P falls from 1.0 us at 5 us off to 0.9 us at 0.5 us off; the loop settles where
        # f = (I + I_0) / (I_SINK T_P(off) + Q_STEER) with off = 1/f - T_P
        text = params_text(TP_S_0=0.9e-6, Q_STEER_C_0=3e-15)
        current = 1e-6

        def table(off, a, b):
            if off <= 0.5e-6:
                return a
            if off >= 5e-6:
                return b
            return a + (b - a) * (off - 0.5e-6) / 4.5e-6
        f = 0.5e6
        for _ in range(200):
            t_p = None
            off = 0.0
            for _ in range(50):
                t_p = table(off, 0.9e-6, 1e-6)
                off = 1 / f - t_p
            f = (current + 5e-9) / (2e-6 * table(off, 0.9e-6, 1e-6) + table(off, 3e-15, 1e-15))
        self.assertAlmostEqual(self.freq(text, current, "rate") / f, 1, delta=1e-6)

    def test_first_pulse_after_the_detector_delay(self):
        for current, name in ((1e-6, "det_fs"), (20e-9, "det_low")):
            cols, _ = self.run_model(name, params_text(), [(0.0, current), (20e-6, current)])
            slope = (current + 5e-9) / 5e-12
            cross = 0.06 / slope
            if slope >= 2e5:
                delay = 30e-9
            else:
                x = math.log(slope / 4e3) / math.log(2e5 / 4e3)
                delay = 100e-9 + x * (30e-9 - 100e-9)
            first = measure.rising_edges(cols["time"], cols["v(pulse)"], 0.9)[0]
            self.assertAlmostEqual(first, cross + delay + 1e-9, delta=1e-13)

    def test_over_range_fires_again_and_clamps(self):
        current = 4e-6
        cols, log = self.run_model("over", params_text(), [(0.0, current), (60e-6, current)])
        e = measure.rising_edges(cols["time"], cols["v(pulse)"], 0.9)
        f = measure.frequency(e, 20e-6, 60e-6)
        self.assertAlmostEqual(f * (1e-6 + 400e-9 + 1e-9), 1, delta=1e-6)
        lost = float(re.search(r"charge lost to the clamp (\S+) C", log.read_text()).group(1))
        self.assertGreater(lost, 1e-11)

    def test_short_pulse_over_range_leaves_the_rail_each_packet(self):
        # a packet of 0.6 pC at 1 uA (C_OS a quarter): over range, INT leaves its lower rail during
        # each packet and falls back onto it; the one-shot fires at its top rate
        text = params_text(TP_S_0=0.3e-6, TP_S_1=0.3e-6)
        f = self.freq(text, 1e-6, "short", 20e-6, 60e-6)
        self.assertAlmostEqual(f * (0.3e-6 + 400e-9 + 1e-9), 1, delta=1e-6)

    def test_input_step_replans(self):
        # a step from 0.25 to 1 uA at a time inside a pulse; the rate after it is 1 uA's
        text = params_text()
        cols, _ = self.run_model("step", text, [(0.0, 0.25e-6), (40.0003e-6, 0.25e-6), (40.0004e-6, 1e-6), (140e-6, 1e-6)])
        e = measure.rising_edges(cols["time"], cols["v(pulse)"], 0.9)
        f = measure.frequency(e, 60e-6, 140e-6)
        self.assertAlmostEqual(f / ((1e-6 + 5e-9) / 2.001e-12), 1, delta=1e-7)

    def test_bad_parameter_files_stop_the_model(self):
        cases = {
            "missing": params_text(T_OFF_S=None),
            "garbled": params_text().replace("C_F_F 5e-12", "C_F_F 5e-12x"),
            "extra": params_text().replace("C_F_F 5e-12", "C_F_F 5e-12 6e-12"),
            "unknown": params_text() + "C_X_F 1e-12\n",
            "twice": params_text() + "C_F_F 5e-12\n",
            "table": params_text(TP_OFF_S_1=0.4e-6),
        }
        for name, text in cases.items():
            with self.assertRaises(bench.BenchError, msg=name):
                self.run_model(f"bad_{name}", text, [(0.0, 1e-6), (10e-6, 1e-6)])


class Accumulation(unittest.TestCase):
    """bench.accumulation reads tb/run_accum.py's output: here a stand-in's."""

    GOOD = ("record: error within the bound of one packet and 0.1%\naccum_err_pct = 0.0314\n"
            "accum_bound_pct = 0.1004\nlost_charge_nc = 15.5\noverrange_errors = 0\n")

    def run_with(self, stdout, rc=0):
        real = bench.subprocess.run

        def fake(cmd, **kw):
            self.assertIn("--sim", cmd)
            return subprocess.CompletedProcess(cmd, rc, stdout, "simulation failed" if rc else "")
        bench.subprocess.run = fake
        try:
            with tempfile.TemporaryDirectory() as d:
                return dict(bench.accumulation(Path(d) / "params.txt", Path(d) / "accum"))
        finally:
            bench.subprocess.run = real

    def test_figures(self):
        f = self.run_with(self.GOOD)
        self.assertEqual(f["accum_err_pct"], 0.0314)
        self.assertEqual(f["lost_charge_nc"], 15.5)
        self.assertEqual(f["overrange_errors"], 0)

    def test_missing_garbled_or_failed(self):
        with self.assertRaises(bench.BenchError):
            self.run_with(self.GOOD.replace("lost_charge_nc = 15.5\n", ""))
        with self.assertRaises(bench.BenchError):
            self.run_with(self.GOOD.replace("0.0314", "0.03x4"))
        with self.assertRaises(bench.BenchError):
            self.run_with(self.GOOD, rc=1)


class Verilator(unittest.TestCase):
    def test_builds_and_agrees_with_icarus(self):
        if not shutil.which("verilator"):
            raise AssertionError("verilator is missing: the model's Verilator check cannot run")
        with tempfile.TemporaryDirectory(prefix="model_vl_") as tmp:
            tmp = Path(tmp)
            done = subprocess.run(["verilator", "--binary", "--timing", "-Wall", "--build-jobs", "1",
                                   "--top-module", "gietally_afe_tb", "-Mdir", str(tmp / "obj"), "-o", "afe",
                                   str(MODEL), str(TB)], capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            params = tmp / "p.txt"
            params.write_text(params_text(DTP_DVCM_S_PER_V=1.6e-6, DQ_DE_C_PER_V=1.7e-13))
            stim = tmp / "stim.txt"
            bench.write_stim(stim, [(0.0, 0.3e-6), (30e-6, 0.3e-6), (30.5e-6, 1.1e-6), (60e-6, 1.1e-6)])
            run = subprocess.run([str(tmp / "obj" / "afe"), f"+params={params}", f"+stim={stim}",
                                  f"+edges={tmp / 'vl.txt'}", "+vdd=1.8"], capture_output=True, text=True)
            self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
            model = bench.Model(tmp / "icarus", 1.8)
            icarus = model.run("same", params, [(0.0, 0.3e-6), (30e-6, 0.3e-6), (30.5e-6, 1.1e-6), (60e-6, 1.1e-6)])
            a = measure.read_table(str(tmp / "vl.txt"))["time"]
            b = measure.read_table(str(icarus))["time"]
            self.assertEqual(len(a), len(b))
            self.assertGreater(len(a), 40)
            self.assertLess(max(abs(x - y) for x, y in zip(a, b)), 1e-14)


if __name__ == "__main__":
    unittest.main()
