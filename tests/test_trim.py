"""Tests of the trim bench's measurement code (benches/trim.py): known codes from known weights,
both signs of the error, weights that do not rise with the code, unequal drift points in both
orders, and missing or garbled figures, which must fail.

tests/cases/trim_run_a*.txt are run A tables made by hand: PULSE as corner points (2 ns edges at
1.8 V), three 1 us pulses every 2 us in the window (500 kHz), then one pulse at each test-mode step
of tests/cases/trim_run_a.steps, rising 10 ns after its go, T_P = 800 ns plus the weights 3, 6,
12.5, 25, 50, 100, 200 ns of its bits. The variants: no test-mode pulses, PULSE flat, a nan, and a
garbled value."""

import itertools
import math
import os
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import trim  # noqa: E402

# the case tables' widths
CASE_T0 = 800e-9
CASE_W = [3e-9, 6e-9, 12.5e-9, 25e-9, 50e-9, 100e-9, 200e-9]


def case_steps():
    steps = []
    for line in (CASES / "trim_run_a.steps").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            code, change, go, end = line.split()
            steps.append((int(code), float(change), float(go), float(end)))
    return steps


def brute_nearest(t0, weights, target):
    """The nearest code by writing out every code's bits anew (lower code on a tie)."""
    best = None
    for bits in itertools.product((0, 1), repeat=7):
        code = sum(b << (6 - i) for i, b in enumerate(bits))
        t = t0 + sum(w for k, w in enumerate(weights) if bits[6 - k])
        key = (abs(t - target), code)
        best = key if best is None or key < best else best
    return best[1]


class Code(unittest.TestCase):
    def test_known_code_from_binary_weights(self):
        # T(c) = 800 ns + 2.5 ns c: T(64) = 960 ns; the target 892.5 ns is code 37
        t0, unit = 800e-9, 2.5e-9
        weights = [unit * (1 << k) for k in range(7)]
        f_u = 892.5 / 960 * 500e3
        self.assertEqual(trim.trim_code(t0, weights, 960e-9, f_u), 37)
        self.assertAlmostEqual(trim.t_of_code(t0, weights, 37), 892.5e-9, delta=1e-15)

    def test_known_code_from_case_weights(self):
        # target 1000 ns * 480 / 500 = 960 ns: 159 ns of weights (3 + 6 + 50 + 100), code 51
        self.assertEqual(trim.trim_code(CASE_T0, CASE_W, 1000e-9, 480e3), 51)

    def test_both_signs_move_the_code_the_right_way(self):
        t0, weights = CASE_T0, CASE_W
        t64 = trim.t_of_code(t0, weights, 64)
        self.assertEqual(trim.trim_code(t0, weights, t64, 500e3), 64)
        # fast part: f above 500 kHz wants a longer packet, a higher code
        high = trim.trim_code(t0, weights, t64, 520e3)
        self.assertGreater(high, 64)
        # slow part: f below wants a shorter packet, a lower code
        low = trim.trim_code(t0, weights, t64, 480e3)
        self.assertLess(low, 64)
        # each lands within half a code step of its target
        for f, code in ((520e3, high), (480e3, low)):
            target = t64 * f / 500e3
            self.assertEqual(code, brute_nearest(t0, weights, target))
            self.assertLessEqual(abs(trim.t_of_code(t0, weights, code) - target), 3e-9 / 2 + 1e-15)

    def test_non_monotonic_weights_still_give_the_nearest(self):
        # bit 6 weighs less than bit 5, so T(63) > T(64): a search that assumes T rises with the code
        # would miss; every code is tried
        t0 = 800e-9
        weights = [3e-9, 6e-9, 12e-9, 24e-9, 47e-9, 100e-9, 90e-9]
        t64 = t0 + weights[6]
        self.assertGreater(trim.t_of_code(t0, weights, 63), t64)
        for f in (500e3, 503.4e3, 470e3, 540e3, 600e3, 440e3):
            target = t64 * f / 500e3
            self.assertEqual(trim.trim_code(t0, weights, t64, f), brute_nearest(t0, weights, target), f)
        self.assertEqual(trim.trim_code(t0, weights, t64, 500e3), 64)
        # 893 ns is T(65) exactly; the nearest below 64 is T(31), 892 ns
        self.assertEqual(trim.trim_code(t0, weights, t64, 893 / 890 * 500e3), 65)
        # a negative weight (a bit that shortens T_P) is taken as it is
        weights = [3e-9, -6e-9, 12e-9, 24e-9, 48e-9, 96e-9, 192e-9]
        for f in (510e3, 480e3):
            target = (t0 + weights[6]) * f / 500e3
            self.assertEqual(trim.trim_code(t0, weights, t0 + weights[6], f), brute_nearest(t0, weights, target))

    def test_tie_takes_the_lower_code(self):
        weights = [2e-9 * (1 << k) for k in range(7)]
        # the target halfway between codes 10 and 11
        t64 = 800e-9 + weights[6]
        target = 800e-9 + 21e-9
        self.assertEqual(trim.trim_code(800e-9, weights, t64, target / t64 * 500e3), 10)

    def test_garbled_inputs_fail(self):
        for bad in (float("nan"), float("inf"), None, "x"):
            with self.assertRaises(trim.TrimError):
                trim.trim_code(CASE_T0, CASE_W, 1000e-9, bad)
            with self.assertRaises(trim.TrimError):
                trim.trim_code(CASE_T0, CASE_W[:6] + [bad], 1000e-9, 480e3)
            with self.assertRaises(trim.TrimError):
                trim.trim_code(bad, CASE_W, 1000e-9, 480e3)
        with self.assertRaises(trim.TrimError):
            trim.trim_code(CASE_T0, CASE_W[:6], 1000e-9, 480e3)
        with self.assertRaises(trim.TrimError):
            trim.trim_code(CASE_T0, CASE_W, -1e-6, 480e3)
        with self.assertRaises(trim.TrimError):
            trim.trim_code(CASE_T0, CASE_W, 1000e-9, 0.0)

    def test_bit_weights(self):
        t_p = {0: 800e-9}
        t_p.update({1 << k: 800e-9 + w for k, w in enumerate(CASE_W)})
        t0, weights = trim.bit_weights(t_p)
        self.assertEqual(t0, 800e-9)
        for got, want in zip(weights, CASE_W):
            self.assertAlmostEqual(got, want, delta=1e-18)
        missing = dict(t_p)
        del missing[16]
        with self.assertRaises(trim.TrimError):
            trim.bit_weights(missing)
        with self.assertRaises(trim.TrimError):
            trim.bit_weights(dict(t_p, **{"0": 0}) | {32: float("nan")})
        with self.assertRaises(trim.TrimError):
            trim.bit_weights(t_p | {0: 0.0})

    def test_margin(self):
        self.assertEqual(trim.code_margin(0), 0)
        self.assertEqual(trim.code_margin(127), 0)
        self.assertEqual(trim.code_margin(64), 63)
        self.assertEqual(trim.code_margin(63), 63)
        self.assertEqual(trim.code_margin(4), 4)
        self.assertEqual(trim.code_margin(123), 4)
        for bad in (-1, 128, 3.5):
            with self.assertRaises(trim.TrimError):
                trim.code_margin(bad)


class Errors(unittest.TestCase):
    def test_error_both_signs(self):
        self.assertAlmostEqual(trim.error_pct(498e3), 0.4)
        self.assertAlmostEqual(trim.error_pct(502e3), 0.4)
        self.assertEqual(trim.error_pct(500e3), 0.0)
        for bad in (float("nan"), None):
            with self.assertRaises(trim.TrimError):
                trim.error_pct(bad)

    def test_drift_picks_the_worst_in_both_orders(self):
        worst, pct, each = trim.drift_pct({"1v62": 501e3, "70c": 497e3})
        self.assertEqual(worst, "70c")
        self.assertAlmostEqual(pct, 0.6)
        worst, pct, _ = trim.drift_pct({"1v62": 497e3, "70c": 501e3})
        self.assertEqual(worst, "1v62")
        self.assertAlmostEqual(pct, 0.6)
        # high and low of different sizes, in both orders: the larger distance wins, not the larger f
        worst, pct, _ = trim.drift_pct({"a": 503e3, "b": 498e3})
        self.assertEqual((worst, round(pct, 9)), ("a", 0.6))
        worst, pct, each = trim.drift_pct({"b": 498e3, "a": 503e3})
        self.assertEqual((worst, round(pct, 9)), ("a", 0.6))
        self.assertAlmostEqual(each["b"], 0.4)
        with self.assertRaises(trim.TrimError):
            trim.drift_pct({})
        with self.assertRaises(trim.TrimError):
            trim.drift_pct({"a": 501e3, "b": float("nan")})


class Tables(unittest.TestCase):
    def test_run_a_case(self):
        f_u, t_p = trim.analyse_run_a(CASES / "trim_run_a.txt", 1.8, case_steps())
        self.assertAlmostEqual(f_u, 500e3, delta=1e-6)
        self.assertEqual(sorted(t_p), [0, 1, 2, 4, 8, 16, 32, 64])
        t0, weights = trim.bit_weights(t_p)
        self.assertAlmostEqual(t0, CASE_T0, delta=1e-15)
        for got, want in zip(weights, CASE_W):
            self.assertAlmostEqual(got, want, delta=1e-15)
        self.assertEqual(trim.trim_code(t0, weights, t_p[64], 480e3), 51)

    def test_missing_or_garbled_tables_fail(self):
        steps = case_steps()
        # no test-mode pulses: no T_P to time
        with self.assertRaises(trim.TrimError):
            trim.analyse_run_a(CASES / "trim_run_a_no_test_pulses.txt", 1.8, steps)
        # a run that printed no PULSE edges at all
        with self.assertRaises(trim.TrimError):
            trim.analyse_run_a(CASES / "trim_run_a_flat.txt", 1.8, steps)
        with self.assertRaises(trim.TrimError):
            trim.analyse_run_b(CASES / "trim_run_a_flat.txt", 1.8)
        # a nan in the table
        with self.assertRaises(trim.TrimError):
            trim.analyse_run_a(CASES / "trim_run_a_nan.txt", 1.8, steps)
        # a value that does not parse, and a table that is not there
        with self.assertRaises(measure.MeasureError):
            trim.analyse_run_a(CASES / "trim_run_a_garbled.txt", 1.8, steps)
        with self.assertRaises(measure.MeasureError):
            trim.analyse_run_b(CASES / "trim_run_a_missing.txt", 1.8)
        # the supply is not the one asked for
        with self.assertRaises(trim.TrimError):
            trim.analyse_run_b(CASES / "trim_run_a.txt", 1.62)

    def test_step_widths_want_one_whole_pulse(self):
        steps = case_steps()
        code, change, go, end = steps[3]
        rise = go + 10e-9
        fall = rise + 812.5e-9
        self.assertEqual(trim.step_widths([rise], [fall], [steps[3]]), {code: fall - rise})
        # two pulses at one code (ATEST re-fired it)
        with self.assertRaises(trim.TrimError):
            trim.step_widths([rise, rise + 1.2e-6], [fall, fall + 1.2e-6], [(code, change, go, end + 2e-6)])
        # a pulse before ATEST fell (the one-shot was not at rest)
        with self.assertRaises(trim.TrimError):
            trim.step_widths([change + 10e-9], [change + 800e-9], [steps[3]])
        # still high at the next change
        with self.assertRaises(trim.TrimError):
            trim.step_widths([rise], [end + 1e-9], [steps[3]])
        with self.assertRaises(trim.TrimError):
            trim.step_widths([rise], [], [steps[3]])

    def test_window_frequency(self):
        rises = [11.5e-6, 13.5e-6, 15.5e-6]
        self.assertAlmostEqual(trim.window_frequency(rises), 500e3, delta=1e-6)
        # one whole period is enough
        self.assertAlmostEqual(trim.window_frequency([12.0e-6, 14.5e-6]), 400e3, delta=1e-6)
        # a lone edge is not a period
        with self.assertRaises(trim.TrimError):
            trim.window_frequency([12e-6])
        # periods that disagree: not settled
        with self.assertRaises(trim.TrimError):
            trim.window_frequency([11.5e-6, 13.5e-6, 15.6e-6])

    def test_check_temp(self):
        trim.check_temp("Doing analysis at TEMP = 70.000000 and TNOM = 27.000000\n", 70)
        with self.assertRaises(trim.TrimError):
            trim.check_temp("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", 70)
        with self.assertRaises(trim.TrimError):
            trim.check_temp("no analysis\n", 27)


class Decks(unittest.TestCase):
    def test_runs_a_and_b_have_the_same_devices(self):
        a = trim.deck_a(trim.schedule())
        trim.same_devices(a, trim.deck_b(64))
        trim.same_devices(a, trim.deck_b(37, vdd=1.62, temp=0))
        # a device moved or added: not the same part
        b = trim.deck_b(64)
        rows = [i for i, line in enumerate(b) if line.startswith(("X", "C", "R"))]
        swapped = list(b)
        swapped[rows[0]], swapped[rows[1]] = swapped[rows[1]], swapped[rows[0]]
        with self.assertRaises(trim.TrimError):
            trim.same_devices(a, swapped)
        with self.assertRaises(trim.TrimError):
            trim.same_devices(a, b + ["CEXTRA PULSE 0 1f"])

    def test_drift_deck_sets_supply_and_temperature_first(self):
        lines = trim.deck_b(40, vdd=1.98, temp=70)
        self.assertEqual(lines[:2], [".param vdd=1.98", ".temp 70"])
        self.assertIn(".param trim=40", lines)
        harness = lines.index(".param trim=40")
        self.assertGreater(harness, [i for i, x in enumerate(lines) if x.startswith(".param trim=64")][0])

    def test_harness_has_no_if_block(self):
        # ngspice's .if evaluates every model card of the kit and stops on the unused ones
        for line in trim.harness_lines():
            self.assertFalse(line.strip().lower().startswith((".if", ".endif", ".else")), line)

    def test_schedule_and_drivers(self):
        steps = trim.schedule()
        self.assertEqual([s[0] for s in steps], list(trim.TEST_CODES))
        prev_go, prev_code = trim.T_TEST, trim.CODE_UNTRIMMED
        for (code, change, go, end), nxt in zip(steps, steps[1:] + [None]):
            # the code changes once the pulse before is over, and the pulse fires REST later
            self.assertGreater(change - prev_go, trim.t_p_max(prev_code))
            self.assertAlmostEqual(go - change, trim.REST, delta=1e-15)
            self.assertGreater(end - go, trim.t_p_max(code))
            if nxt:
                self.assertEqual(end, nxt[1])
            prev_go, prev_code = go, code
        self.assertGreater(steps[0][1], trim.T_TEST + trim.t_p_max(64))
        # the longest code's pulse fits: t_p_max(64) is above slow's 1158 ns by a fifth
        self.assertGreater(trim.t_p_max(64), 1.2 * 1158e-9)

        def value(pwl, t, vdd=1.8):
            words = pwl[4:-1].replace("{vdd}", str(vdd)).split()
            pts = [(float(a), float(b)) for a, b in zip(words[::2], words[1::2])]
            self.assertEqual(pts, sorted(pts, key=lambda p: p[0]))
            v = pts[0][1]
            for (ta, va), (tb, vb) in zip(pts, pts[1:]):
                if ta <= t <= tb:
                    v = va + (vb - va) * (t - ta) / (tb - ta) if tb > ta else vb
                elif t > tb:
                    v = vb
            return v

        pins = [trim.pin_pwl(steps, k) for k in range(7)]
        atest = trim.atest_pwl(steps)
        # code 64 through the window, each step's code from its change on, ATEST low only at the gos
        self.assertEqual([round(value(p, 15e-6) / 1.8) for p in pins], trim.code_bits(64))
        for code, change, go, end in steps:
            self.assertEqual([round(value(p, change + 20e-9) / 1.8) for p in pins], trim.code_bits(code))
            self.assertEqual([round(value(p, end - 1e-9) / 1.8) for p in pins], trim.code_bits(code))
            self.assertEqual(value(atest, change + 20e-9), 1.8)
            self.assertEqual(value(atest, go + 50e-9), 0.0)
            self.assertEqual(value(atest, go + trim.ASK + 50e-9), 1.8)
        self.assertEqual(value(atest, 15e-6), 0.0)


class Environment(unittest.TestCase):
    def test_bench_fails_outside_signoff(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        with self.assertRaises(trim.BenchError):
            trim.main([], env)


if __name__ == "__main__":
    unittest.main()
