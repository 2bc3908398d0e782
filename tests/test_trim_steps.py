"""Tests of benches/trim_steps.py: the trim's code steps from the bits' timings. A known part, a
step that goes the wrong way, the worst step found wherever it lies, the carries, and a missing,
doubled or garbled timing, which must fail."""

import os
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim_steps as ts  # noqa: E402
from trim import TrimError, t_of_code  # noqa: E402

CASES = ROOT / "tests" / "cases"


def part(t0, w, extra=()):
    """The deck's timings of a part whose bits weigh w (s), and of the codes in extra."""
    codes = {0: t0}
    codes.update({1 << k: t0 + w[k] for k in range(7)})
    codes.update({c: t_of_code(t0, w, c) for c in extra})
    return codes


class Steps(unittest.TestCase):
    def test_known_part(self):
        # equal units of 3 ns on 800 ns: the first step lowers f by 3/803, the last by 3/1181
        figs = dict(ts.figures(part(800e-9, [3e-9 * 2 ** k for k in range(7)])))
        self.assertAlmostEqual(figs["t_p_code0_ns"], 800.0)
        self.assertAlmostEqual(figs["t_p_code127_over_code0"], 1181 / 800)
        self.assertAlmostEqual(figs["trim_step_max_pct"], 3 / 803 * 100)
        self.assertAlmostEqual(figs["trim_step_min_pct"], 3 / 1181 * 100)
        self.assertAlmostEqual(figs["trim_bit6_ns"], 192.0)

    def test_light_bit_gives_a_small_carry_and_a_wrong_way_step(self):
        # bit 6 two units light: the carry 63/64 raises f (a step the wrong way), the smallest step
        w = [3e-9 * 2 ** k for k in range(7)]
        w[6] -= 6e-9
        figs = dict(ts.figures(part(800e-9, w)))
        carry = (1 - (800 + 189) / (800 + 186)) * 100
        self.assertAlmostEqual(figs["trim_step_min_pct"], carry)
        self.assertLess(figs["trim_step_min_pct"], 0)

    def test_worst_step_found_at_either_end(self):
        # a heavy bit 0 makes the first step the largest; a heavy bit 6 the carry 63/64
        w0 = [3e-9 * 2 ** k for k in range(7)]
        w0[0] = 5e-9
        s0 = ts.steps(800e-9, w0)
        self.assertEqual(s0.index(max(s0)), 0)
        w6 = [3e-9 * 2 ** k for k in range(7)]
        w6[6] += 4e-9
        s6 = ts.steps(800e-9, w6)
        self.assertEqual(s6.index(max(s6)), 63)
        self.assertAlmostEqual(dict(ts.figures(part(800e-9, w6)))["trim_step_max_pct"], max(s6))

    def test_carries_timed_and_from_bits(self):
        w = [3e-9 * 2 ** k for k in range(7)]
        codes = part(800e-9, w, extra=(31, 63, 95, 96))
        codes[63] -= 1e-9  # the part's 63 times 1 ns short of the bits' sum
        figs = dict(ts.figures(codes))
        self.assertAlmostEqual(figs["carry_63_64_from_bits_pct"], (1 - 989 / 992) * 100)
        self.assertAlmostEqual(figs["carry_63_64_pct"], (1 - 988 / 992) * 100)
        self.assertAlmostEqual(figs["carry_31_32_pct"], figs["carry_31_32_from_bits_pct"])

    def test_a_bit_missing_fails(self):
        codes = part(800e-9, [3e-9 * 2 ** k for k in range(7)])
        del codes[16]
        with self.assertRaises(TrimError):
            ts.figures(codes)

    def test_a_carry_code_missing_fails(self):
        codes = part(800e-9, [3e-9 * 2 ** k for k in range(7)], extra=(31, 63, 95))
        with self.assertRaises(ts.StepsError):
            ts.figures(codes)


class Logs(unittest.TestCase):
    def run_on(self, name):
        return subprocess.run([sys.executable, str(ROOT / "benches" / "trim_steps.py"), name],
                              capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(CASES)})

    def test_log_read(self):
        res = self.run_on("trim_steps_bits.log")
        self.assertEqual(res.returncode, 0, res.stderr)
        figs = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in res.stdout.splitlines()}
        self.assertAlmostEqual(figs["trim_bit6_ns"], 191.0, places=3)
        self.assertAlmostEqual(figs["t_p_code0_ns"], 800.0, places=3)

    def test_run_without_steps_prints_nothing(self):
        res = self.run_on("trim_steps_none.log")
        self.assertEqual((res.returncode, res.stdout), (0, ""))

    def test_missing_garbled_or_absent_fail(self):
        for name in ("trim_steps_missing_bit.log", "trim_steps_garbled.log", "no_such.log"):
            self.assertNotEqual(self.run_on(name).returncode, 0, name)

    def test_code_twice_fails(self):
        with self.assertRaises(ts.StepsError):
            ts.read_codes("trim_code 0 8e-07\ntrim_code 0 8.1e-07\n")


if __name__ == "__main__":
    unittest.main()
