"""Tests of the datasheet's readers (doc/datasheet_figures.py, doc/make_datasheet.py): known
answers, and missing or garbled input, which must fail."""
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
from datasheet_figures import FiguresError, bench_runs, parse_folder, read_log, spread  # noqa: E402
from make_datasheet import (DatasheetError, fill, loop_points, model_curves, nominal, open_items,  # noqa: E402
                            overrange_onset_ua, overrange_part, trim_curve)
from make_table import limit_text  # noqa: E402

CASES = ROOT / "tests" / "cases"


class Reader(unittest.TestCase):
    def test_known_figures(self):
        f = read_log(CASES / "datasheet_runs/hysteresis/tt/run.log")
        self.assertEqual(f["vh_mv"], 960.0)
        self.assertEqual(f["vl_mv"], 900.0)
        self.assertAlmostEqual(f["vh_first_v"], 0.958)
        self.assertNotIn("vl_v", f)  # a meas line with more on it is not a figure

    def test_runs_by_corner_and_sample(self):
        runs = bench_runs(CASES / "datasheet_runs", "hysteresis")
        self.assertEqual(nominal(runs, "tt")["hyst_mv"], 60.0)
        seeds = sorted(f["hyst_mv"] for c, a, s, f in runs if s is not None)
        self.assertEqual(seeds, [45.0, 75.0])

    def test_folder_names(self):
        self.assertEqual(parse_folder("fast_vdd_1.62_sample_10"), ("fast", {"vdd": 1.62}, 10))
        self.assertEqual(parse_folder("tt_temp_70"), ("tt", {"temp": 70.0}, None))
        self.assertEqual(parse_folder("ss_rclow"), ("ss_rclow", {}, None))
        self.assertEqual(parse_folder("ff_lowv_trim_steps_1.0"), ("ff_lowv", {"trim_steps": 1.0}, None))
        self.assertEqual(parse_folder("slow_spell_3.0_sample_2"), ("slow", {"spell": 3.0}, 2))
        with self.assertRaises(FiguresError):
            parse_folder("Tt sample")

    def test_no_nominal_run_fails(self):
        runs = bench_runs(CASES / "datasheet_runs", "hysteresis")
        with self.assertRaises(DatasheetError):
            nominal(runs, "slow")

    def test_garbled_figure_fails(self):
        with self.assertRaises(FiguresError):
            bench_runs(CASES / "datasheet_garbled", "x")

    def test_missing_bench_and_log_fail(self):
        with self.assertRaises(FiguresError):
            bench_runs(CASES / "datasheet_runs", "full_scale")
        with tempfile.TemporaryDirectory() as d:
            (Path(d) / "b" / "tt").mkdir(parents=True)
            (Path(d) / "b" / "tt" / "run.log").write_text("no figures here\n")
            with self.assertRaises(FiguresError):
                bench_runs(d, "b")


class Stats(unittest.TestCase):
    def test_spread_known_answer(self):
        lo, hi, mean, sd = spread([1.0, 3.0])
        self.assertEqual((lo, hi, mean), (1.0, 3.0, 2.0))
        self.assertAlmostEqual(sd, 1.4142135, places=6)
        with self.assertRaises(FiguresError):
            spread([1.0])


class Template(unittest.TestCase):
    def test_fill_and_leftover(self):
        self.assertEqual(fill("a {{x}} b", {"x": "1"}), "a 1 b")
        with self.assertRaises(DatasheetError):
            fill("a {{x}} {{y}}", {"x": "1"})


def model_tree(root, diff=0.005, ramp=None, garble=None):
    """A bench model's run folders at tt, slow and fast: the loop and the model at three currents
    (the loop's INL +0.01% at 0.5 uA), and at tt the ramp file (current, frequency)."""
    for c in ("tt", "slow", "fast"):
        d = Path(root) / "model" / c
        (d / "model").mkdir(parents=True)
        lines = ["f_model_20n_khz = 10", "f_loop_20n_khz = 10.001", "f_model_500n_khz = 250",
                 "f_loop_500n_khz = 250.05", "f_model_1u_khz = 500", "f_loop_1u_khz = 500.002",
                 "inl_model_20na_pct = 0", "inl_loop_20na_pct = 0", "inl_model_500na_pct = 0",
                 "inl_loop_500na_pct = 0.01", "inl_model_1000na_pct = 0", "inl_loop_1000na_pct = 0",
                 f"inl_diff_pct = {diff}"]
        if garble == c:
            lines.append("inl_diff_pct = nan%")
        (d / "command.log").write_text("\n".join(lines) + "\n")
    if ramp is not None:
        (Path(root) / "model" / "tt" / "model" / "ramp_f.txt").write_text(
            "".join(f"{i:.6e} {f:.9e}\n" for i, f in ramp))


def bowed_ramp(n=119):
    """f = I / 2 pC plus a bow of 1 kHz at mid-scale (0 at 20 nA and 1.2 uA): INL at 0.61 uA is
    1 kHz / 500 kHz = +0.2%; f(1 uA) carries part of the bow."""
    out = []
    for k in range(n):
        i = 20e-9 + k * 10e-9
        bow = 1e3 * 4 * (i - 20e-9) * (1.2e-6 - i) / (1.18e-6) ** 2
        out.append((i, i / 2e-12 + bow))
    return out


class ModelCurves(unittest.TestCase):
    def test_loop_points_known(self):
        with tempfile.TemporaryDirectory() as d:
            model_tree(d, ramp=bowed_ramp())
            runs = bench_runs(Path(d), "model")
            figs = nominal(runs, "tt")
            pts = loop_points(figs, "tt")
            self.assertEqual([round(i * 1e9) for i, _, _ in pts], [20, 500, 1000])
            self.assertAlmostEqual(pts[1][1], 250050.0)
            self.assertEqual(pts[1][2], 0.01)
            m = loop_points(figs, "tt", "model")
            self.assertAlmostEqual(m[2][1], 500000.0)

    def test_ramp_inl_known(self):
        with tempfile.TemporaryDirectory() as d:
            model_tree(d, ramp=bowed_ramp())
            ramp, points = model_curves(Path(d))
            self.assertEqual(len(ramp), 119)
            peak = max(ramp, key=lambda r: r[2])
            self.assertAlmostEqual(peak[0], 0.61e-6, delta=1e-9)
            f_1u = [f for i, f, _ in ramp if abs(i - 1e-6) < 1e-12][0]
            self.assertAlmostEqual(peak[2], 1e3 / f_1u * 100, places=4)  # +0.2%, sign kept
            self.assertEqual(set(points), {"tt", "slow", "fast"})

    def test_ramp_withheld_when_match_missed(self):
        with tempfile.TemporaryDirectory() as d:
            model_tree(d, diff=0.03, ramp=bowed_ramp())
            ramp, _ = model_curves(Path(d))
            self.assertEqual(ramp, [])

    def test_short_missing_or_garbled_ramp_fails(self):
        with tempfile.TemporaryDirectory() as d:
            model_tree(d, ramp=bowed_ramp(50))
            with self.assertRaises(DatasheetError):
                model_curves(Path(d))
        with tempfile.TemporaryDirectory() as d:
            model_tree(d)
            with self.assertRaises(DatasheetError):
                model_curves(Path(d))
        with tempfile.TemporaryDirectory() as d:
            model_tree(d, ramp=bowed_ramp())
            p = Path(d) / "model" / "tt" / "model" / "ramp_f.txt"
            p.write_text(p.read_text() + "1e-6 fast\n")
            with self.assertRaises(DatasheetError):
                model_curves(Path(d))
        with tempfile.TemporaryDirectory() as d:
            model_tree(d, ramp=bowed_ramp(), garble="slow")
            with self.assertRaises(FiguresError):
                model_curves(Path(d))


class OpenItems(unittest.TestCase):
    def test_rows_and_garbled(self):
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "pending"
            p.write_text("# comment\nrow_a  first reason\n\nrow_b second\n")
            text = open_items(p)
            self.assertIn("| row_a | first reason |", text)
            self.assertIn("| row_b | second |", text)
            p.write_text("# only a comment\n")
            self.assertIn("Nothing is open", open_items(p))
            p.write_text("row_without_reason\n")
            with self.assertRaises(DatasheetError):
                open_items(p)
            with self.assertRaises(DatasheetError):
                open_items(Path(d) / "missing")


class TrimCurve(unittest.TestCase):
    # a part with T(0) = 800 ns, bit k worth 2^k * 3 ns (T(64) = 992 ns), 504 kHz at code 64
    FIGS = {"t_p_code0_ns": 800.0, "t_p_code64_ns": 992.0, "f_untrimmed_khz": 504.0,
            **{f"w{k}_ns": 3.0 * 2 ** k for k in range(7)}}

    def test_known_points(self):
        curve = trim_curve(self.FIGS, "case")
        self.assertEqual(len(curve), 128)
        self.assertAlmostEqual(curve[64], 504.0)
        self.assertAlmostEqual(curve[0], 504.0 * 992 / 800)
        self.assertAlmostEqual(curve[127], 504.0 * 992 / (800 + 3 * 127))
        # a higher code is a longer T_P, a lower f
        self.assertTrue(all(a > b for a, b in zip(curve, curve[1:])))

    def test_missing_weight_fails(self):
        figs = dict(self.FIGS)
        del figs["w3_ns"]
        with self.assertRaises(DatasheetError):
            trim_curve(figs, "case")


class OverrangeOnset(unittest.TestCase):
    def test_known_answer(self):
        # Q 2000 fC, T_P 1000 ns: the period less T_P is 500 ns at 2000 / 1500 = 1.3333 uA
        self.assertAlmostEqual(overrange_onset_ua(2000.0, 1000.0), 2000.0 / 1500.0)
        # a longer T_P lowers the onset; a larger Q raises it
        self.assertLess(overrange_onset_ua(2000.0, 1200.0), overrange_onset_ua(2000.0, 1000.0))
        self.assertGreater(overrange_onset_ua(2400.0, 1000.0), overrange_onset_ua(2000.0, 1000.0))

    def test_part_orders_corners(self):
        figs = {"tt": {"q_ref_fc": 2000.0, "t_p_ref_ns": 1000.0},
                "slow": {"q_ref_fc": 2400.0, "t_p_ref_ns": 1200.0},
                "fast": {"q_ref_fc": 1800.0, "t_p_ref_ns": 900.0}}
        self.assertIn("1.33 / 1.41 / 1.29 uA at tt / slow / fast", overrange_part(figs))

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(DatasheetError):
            overrange_part({"tt": {"q_ref_fc": 2000.0}, "slow": {}, "fast": {}})
        with self.assertRaises(DatasheetError):
            overrange_onset_ua(-2000.0, 1000.0)
        with self.assertRaises(DatasheetError):
            overrange_onset_ua(2000.0, 0.0)


class RowCondition(unittest.TestCase):
    def test_condition_beside_the_limit(self):
        self.assertEqual(limit_text({"name": "detector_delay", "max": 100}),
                         "<= 100 (INT falling at the 1 uA slope, 0.2 V/us)")
        self.assertEqual(limit_text({"name": "hysteresis", "min": 30, "max": 80}), ">= 30 and <= 80")


if __name__ == "__main__":
    unittest.main()
