"""Tests of doc/make_corners.py: tables with known answers, the worst seed picked in both
orders, a missed limit marked, and missing or garbled inputs, which must fail."""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(ROOT, "doc", "make_corners.py")


def run(args, doc_text="x\n<!-- crossings:begin -->\n<!-- crossings:end -->\n<!-- yield:begin -->\n<!-- yield:end -->\n"
                    "<!-- yield_trim:begin -->\n<!-- yield_trim:end -->\n<!-- yield_hyst:begin -->\n<!-- yield_hyst:end -->\ny\n"):
    """Runs the generator on a scratch copy of a page with both markers; returns (result, page)."""
    folder = tempfile.mkdtemp()
    try:
        page = os.path.join(folder, "corners.md")
        with open(page, "w") as fh:
            fh.write(doc_text)
        res = subprocess.run([sys.executable, SCRIPT] + args + [page], capture_output=True, text=True)
        with open(page) as fh:
            return res, fh.read()
    finally:
        shutil.rmtree(folder)


def table_line(page, first):
    for line in page.splitlines():
        if line.startswith(f"| {first} |"):
            return [c.strip() for c in line.strip("|").split("|")]
    raise AssertionError(f"no line for {first} in\n{page}")


class Crossings(unittest.TestCase):
    def test_known_values_and_a_miss(self):
        res, page = run(["crossings", os.path.join(CASES, "crossings_logs")])
        self.assertEqual(res.returncode, 0, res.stderr)
        sf = table_line(page, "sf")
        self.assertEqual(sf[1:5], ["0.9343", "56", "30.6", "136.4"])
        ff = table_line(page, "ff_lowv")
        # 2.67 uA misses the crowbar budget of 1.5 uA; 61.5 mV meets 30-80 mV
        self.assertEqual(ff[1], "**2.67 (missed)**")
        self.assertEqual(ff[2], "61.5")
        self.assertTrue(page.startswith("x\n") and page.endswith("y\n"))

    def test_row_of_two_configurations_listed_once(self):
        # budget_detector_crowbar stands alike in the whole circuit's and the detector's configuration
        res, page = run(["crossings", os.path.join(CASES, "crossings_logs")])
        self.assertEqual(res.returncode, 0, res.stderr)
        line = next(x for x in page.splitlines() if x.startswith("Limits applied: detector."))
        self.assertEqual(line.count("budget_detector_crowbar <= 1.5"), 1)

    def test_garbled_figure_fails(self):
        res, page = run(["crossings", os.path.join(CASES, "crossings_garbled")])
        self.assertNotEqual(res.returncode, 0)
        self.assertIn("not a number", res.stderr)

    def test_log_without_figures_fails(self):
        res, _ = run(["crossings", os.path.join(CASES, "crossings_noline")])
        self.assertNotEqual(res.returncode, 0)

    def test_cut_summary_read_from_the_run_output(self):
        # signoff named 5 figures and "4 more": pm_deg and slew come from the run's ngspice log,
        # the summary's own figures stay (its idd_ua, not the log's 9.999)
        res, page = run(["crossings", os.path.join(CASES, "crossings_cut")])
        self.assertEqual(res.returncode, 0, res.stderr)
        self.assertEqual(table_line(page, "tt")[1:7], ["8.071", "84.69", "1.221", "1.261", "-0.65", "68.09"])

    def test_cut_summary_without_run_output_fails(self):
        res, _ = run(["crossings", os.path.join(CASES, "crossings_cut_noout")])
        self.assertNotEqual(res.returncode, 0)
        self.assertIn("is cut", res.stderr)

    def test_missing_folder_fails(self):
        res, _ = run(["crossings", os.path.join(CASES, "no_such_folder")])
        self.assertNotEqual(res.returncode, 0)

    def test_page_without_markers_fails(self):
        res, page = run(["crossings", os.path.join(CASES, "crossings_logs")], doc_text="no markers\n")
        self.assertNotEqual(res.returncode, 0)
        self.assertEqual(page, "no markers\n")


class Yield(unittest.TestCase):
    def check(self, csv_name, worst_hyst_seed, worst_zero_seed):
        res, page = run(["yield", os.path.join(CASES, csv_name)])
        self.assertEqual(res.returncode, 0, res.stderr)
        hyst = table_line(page, "hysteresis")
        # seeds, pass, worst seed, its figure, mean, sigma: 40, 75, 55 mV against 30-80 mV;
        # 75 mV is 5 mV from a limit, 40 mV is 10 mV: 75 is the worst, in either order
        self.assertEqual(hyst[3:9], ["3", "3", str(worst_hyst_seed), "75", "56.67", "17.6"])
        zero = table_line(page, "zero_input")
        # 900, 1200, 300 pA against at most 1000 pA: one seed misses, 1200 is the worst
        self.assertEqual(zero[1], "tt temp=70")
        self.assertEqual(zero[3:9], ["3", "2", str(worst_zero_seed), "1200", "800", "458"])

    def test_known_answers(self):
        self.check("yield_values.csv", 2, 2)

    def test_worst_in_the_other_order(self):
        self.check("yield_values_reversed.csv", 1, 2)

    def test_nominal_values_are_not_seeds(self):
        # the nominal full_scale line is no seed: full_scale's seeds are those at vdd=1.62 only
        res, page = run(["yield", os.path.join(CASES, "yield_values.csv")])
        self.assertEqual(table_line(page, "full_scale")[1:5], ["tt vdd=1.62", ">= 375 and <= 625 kHz", "2", "2"])

    def test_row_without_seeds_fails(self):
        res, _ = run(["yield", os.path.join(CASES, "yield_values_no_full_scale.csv")])
        self.assertNotEqual(res.returncode, 0)
        self.assertIn("full_scale", res.stderr)

    def test_garbled_value_fails(self):
        res, _ = run(["yield", os.path.join(CASES, "yield_garbled.csv")])
        self.assertNotEqual(res.returncode, 0)

    def test_missing_table_fails(self):
        res, _ = run(["yield", os.path.join(CASES, "no_such.csv")])
        self.assertNotEqual(res.returncode, 0)

    def test_table_without_samples_fails(self):
        res, _ = run(["yield", os.path.join(CASES, "short_row_table.txt")])
        self.assertNotEqual(res.returncode, 0)


class YieldTrim(unittest.TestCase):
    def test_known_answers(self):
        res, page = run(["yield-trim", os.path.join(CASES, "yield_trim_values.csv")])
        self.assertEqual(res.returncode, 0, res.stderr)
        lines = [line for line in page.splitlines() if line.startswith("| trim_")]
        # the nominal tt line is no seed; tt: 0.10, 0.62, 0.20 % against at most 0.5: one misses,
        # 0.62 (seed 2) is the worst; slow: 0.30 worst of 0.30, 0.05
        self.assertEqual([c.strip() for c in lines[0].strip("|").split("|")][1:7],
                         ["slow", "<= 0.5 % of 500 kHz", "2", "2", "1", "0.3"])
        self.assertEqual([c.strip() for c in lines[1].strip("|").split("|")][1:7],
                         ["tt", "<= 0.5 % of 500 kHz", "3", "2", "2", "0.62"])
        # margins at least 4: tt seed 2 (3 codes) misses and is the worst; slow's worst is 9
        margin = [[c.strip() for c in x.strip("|").split("|")] for x in lines if x.startswith("| trim_code")]
        self.assertEqual(margin[0][1:7], ["slow", ">= 4 codes", "2", "2", "2", "9"])
        self.assertEqual(margin[1][1:7], ["tt", ">= 4 codes", "3", "2", "2", "3"])
        # the core yield's markers are left as they were
        self.assertIn("<!-- yield:begin -->\n<!-- yield:end -->", page)

    def test_core_rows_alone_fail(self):
        res, _ = run(["yield-trim", os.path.join(CASES, "yield_values.csv")])
        self.assertNotEqual(res.returncode, 0)
        self.assertIn("trim_full_scale_seeds", res.stderr)


class YieldHysteresis(unittest.TestCase):
    def test_known_answers(self):
        res, page = run(["yield-hyst", os.path.join(CASES, "yield_hyst_values.csv")])
        self.assertEqual(res.returncode, 0, res.stderr)
        ff = table_line(page, "hysteresis")
        # ff_lowv at 0 C: 40.5 (seed 1) nearer to 30 mV than 41 (seed 2); both pass
        self.assertEqual(ff[1:7], ["ff_lowv temp=0.0", ">= 30 and <= 80 mV", "2", "2", "1", "40.5"])
        lines = [[c.strip() for c in x.strip("|").split("|")] for x in page.splitlines() if x.startswith("| hysteresis |")]
        # ss_highv: the nominal line is no seed; 81.25 (seed 2) misses 80 mV and is the worst
        self.assertEqual(lines[1][1:7], ["ss_highv", ">= 30 and <= 80 mV", "3", "2", "2", "81.25"])
        self.assertEqual(len(lines), 2)
        # the other tables' markers are left as they were
        self.assertIn("<!-- yield:begin -->\n<!-- yield:end -->", page)
        self.assertIn("make hysteresis-seeds", page)

    def test_table_without_hysteresis_seeds_fails(self):
        res, _ = run(["yield-hyst", os.path.join(CASES, "yield_trim_values.csv")])
        self.assertNotEqual(res.returncode, 0)
        self.assertIn("hysteresis", res.stderr)


if __name__ == "__main__":
    unittest.main()
