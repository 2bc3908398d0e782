"""Tests of benches/measure.py: signals with known answers, worst-of picks in both orders,
and missing or garbled inputs, which must fail."""

import cmath
import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(ROOT, "benches", "measure.py")


def pulse_train(period, width, t_first, t_end, vdd=1.8, edge=20e-9, step=10e-9):
    """Time and voltage of a pulse train: rising edges at t_first + k * period. width: one for
    every pulse, or a list with pulse k's (no pulse after the list's end)."""
    widths = width if isinstance(width, (list, tuple)) else None
    t, v = [], []
    x = 0.0
    while x <= t_end:
        k = math.floor((x - t_first) / period) if x >= t_first else -1
        phase = x - (t_first + k * period) if k >= 0 else -1.0
        if widths is not None:
            phase = phase if k < len(widths) else -1.0
            width = widths[k] if 0 <= k < len(widths) else 0.0
        if phase < 0:
            y = 0.0
        elif phase < edge:
            y = vdd * phase / edge
        elif phase < width:
            y = vdd
        elif phase < width + edge:
            y = vdd * (1 - (phase - width) / edge)
        else:
            y = 0.0
        t.append(x)
        v.append(y)
        x += step
    return t, v


def write_table(folder, name, header, rows):
    path = os.path.join(folder, name)
    with open(path, "w") as fh:
        fh.write(" ".join(header) + "\n")
        for r in rows:
            fh.write(" ".join(f"{x:.9e}" for x in r) + "\n")
    return path


def run_script(folder, args, vdd="1.8"):
    env = dict(os.environ, SIGNOFF_DIR=folder)
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, SCRIPT] + args, env=env, capture_output=True, text=True)


def figures(stdout):
    out = {}
    for ln in stdout.splitlines():
        name, value = ln.split(" = ")
        out[name] = float(value)
    return out


class Frequency(unittest.TestCase):
    def test_known_rate_and_rising_edges_only(self):
        # 250 kHz, 1 us high: the rising edges sit at 0.5 + 4k us, the falling ones 1 us later
        t, v = pulse_train(4e-6, 1e-6, 0.5e-6, 41e-6)
        edges = measure.rising_edges(t, v, 0.9)
        self.assertAlmostEqual(edges[0], 0.5e-6 + 10e-9, delta=2e-9)
        self.assertAlmostEqual(edges[1] - edges[0], 4e-6, delta=1e-9)
        f = measure.frequency(edges, 0, 41e-6)
        self.assertAlmostEqual(f / 250e3, 1, delta=1e-4)

    def test_window_keeps_whole_periods(self):
        t, v = pulse_train(4e-6, 1e-6, 0.5e-6, 41e-6)
        edges = measure.rising_edges(t, v, 0.9)
        # a window that cuts periods still counts whole ones: same 250 kHz
        self.assertAlmostEqual(measure.frequency(edges, 3e-6, 30e-6) / 250e3, 1, delta=1e-4)

    def test_one_edge_fails(self):
        t, v = pulse_train(4e-6, 1e-6, 0.5e-6, 41e-6)
        edges = measure.rising_edges(t, v, 0.9)
        with self.assertRaises(measure.MeasureError):
            measure.frequency(edges, 1e-6, 4.2e-6)

    def test_script_freq_ratio_through_files(self):
        with tempfile.TemporaryDirectory() as d:
            ta, va = pulse_train(4e-6, 1e-6, 0.5e-6, 40e-6)
            tb, vb = pulse_train(1e-6 / 0.6, 1e-6, 40.5e-6, 60e-6)
            rows = [(x, y) for x, y in zip(ta, va)] + [(x, y) for x, y in zip(tb, vb) if x > 40e-6]
            write_table(d, "p.txt", ["time", "v(pulse)"], rows)
            r = run_script(d, ["p.txt", "--freq", "f_a_khz=0:39u", "--freq", "f_b_khz=41u:60u",
                               "--ratio", "err_pct=f_b_khz/f_a_khz:2.4"])
            self.assertEqual(r.returncode, 0, r.stderr)
            f = figures(r.stdout)
            self.assertAlmostEqual(f["f_a_khz"], 250, delta=0.05)
            self.assertAlmostEqual(f["f_b_khz"], 600, delta=0.2)
            self.assertLess(f["err_pct"], 0.05)


class Fall(unittest.TestCase):
    @staticmethod
    def edges(periods):
        e = [0.0]
        for p in periods:
            e.append(e[-1] + p)
        return e

    def test_rising_then_flat_never_falls(self):
        self.assertAlmostEqual(measure.largest_fall([100.0, 200.0, 400.0, 700.0, 700.0]), 0.0, delta=1e-9)

    def test_known_fall_in_both_orders(self):
        # falls of 20% and 10%, then of 10% and 20%: the largest is 20% in either order
        self.assertAlmostEqual(measure.largest_fall([500.0, 400.0, 700.0, 630.0]), 20.0, delta=1e-9)
        self.assertAlmostEqual(measure.largest_fall([700.0, 630.0, 900.0, 720.0]), 20.0, delta=1e-9)

    def test_windows_average_the_jitter(self):
        # a saturated rate that alternates 1.35 and 1.38 us periods never falls window to window
        e = self.edges([1.35e-6, 1.38e-6] * 40)
        rates = measure.window_rates(e, 0.0, e[-1], 4)
        self.assertLess(measure.largest_fall(rates), 0.5)
        self.assertAlmostEqual(rates[0] / 1e3, 2 / 2.73e-6 / 1e3, delta=10)

    def test_a_stall_is_a_fall(self):
        # 10 periods of 1 us, then 10 of 2 us; windows 0-15 us (edges 0..10, 12, 14: 12 periods
        # in 14 us) and 15-30 us (edges 16..30: 7 periods in 14 us): a fall of 5/12
        e = self.edges([1e-6] * 10 + [2e-6] * 10)
        rates = measure.window_rates(e, 0.0, 30e-6, 2)
        self.assertAlmostEqual(measure.largest_fall(rates), 500 / 12, delta=1e-6)

    def test_too_few_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.largest_fall([5.0])
        with self.assertRaises(measure.MeasureError):
            measure.window_rates(self.edges([1e-6] * 10), 0.0, 10e-6, 1)


class Linearity(unittest.TestCase):
    POINTS = [(20e-9, 10.0), (0.25e-6, 125.0), (0.5e-6, 250.0), (1e-6, 500.0), (1.2e-6, 600.0)]

    def test_straight_line_is_zero(self):
        self.assertAlmostEqual(measure.inl_percent(self.POINTS, 500.0), 0, delta=1e-9)

    def test_largest_deviation_in_both_orders(self):
        # 0.25 uA 1.5 kHz high (0.3% of 500 kHz), 0.5 uA 2.5 kHz low (0.5%): the worst is 0.5%
        pts = list(self.POINTS)
        pts[1] = (0.25e-6, 126.5)
        pts[2] = (0.5e-6, 247.5)
        self.assertAlmostEqual(measure.inl_percent(pts, 500.0), 0.5, delta=1e-9)
        self.assertAlmostEqual(measure.inl_percent(list(reversed(pts)), 500.0), 0.5, delta=1e-9)
        pts[1], pts[2] = (0.25e-6, 122.5), (0.5e-6, 251.5)
        self.assertAlmostEqual(measure.inl_percent(pts, 500.0), 0.5, delta=1e-9)

    def test_endpoint_line_not_origin(self):
        # an offset of 5 kHz everywhere is no INL; a gain error is none either
        pts = [(x, 5 + 1.01 * y) for x, y in self.POINTS]
        self.assertAlmostEqual(measure.inl_percent(pts, 500.0), 0, delta=1e-9)


class Supply(unittest.TestCase):
    def test_mean_over_whole_periods(self):
        # 10 uA drawn, with 50 uA during the first 0.5 us of each 2 us period: mean 20 uA
        t, i = [], []
        x = 0.0
        while x <= 20e-6 + 1e-12:
            ph = x % 2e-6
            i.append(-50e-6 if ph < 0.5e-6 else -10e-6)
            t.append(x)
            x += 1e-9
        self.assertAlmostEqual(-measure.mean_over(t, i, 2e-6, 18e-6) * 1e6, 20, delta=0.1)

    def test_window_outside_table_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.mean_over([0, 1, 2], [1, 1, 1], 0.5, 3)


class Settle(unittest.TestCase):
    @staticmethod
    def edges_with_transient(t0, n_bad, period=4e-6, n=20):
        # n_bad periods 5% long, then exact ones
        e, x = [t0], t0
        for k in range(n):
            x += period * (1.05 if k < n_bad else 1.0)
            e.append(x)
        return e

    def test_known_settling(self):
        e = self.edges_with_transient(0.0, 3)
        # settled from the fourth edge: three long periods of 4.2 us
        self.assertAlmostEqual(measure.settle_time(e, 0.0, 1.0), 3 * 4.2e-6, delta=1e-12)

    def test_worst_event_in_both_orders(self):
        with tempfile.TemporaryDirectory() as d:
            for order in ((2, 6), (6, 2)):
                e1 = self.edges_with_transient(0.0, order[0])
                e2 = self.edges_with_transient(200e-6, order[1])
                t, v = [], []
                for e in e1 + e2:
                    t += [e - 20e-9, e, e + 1e-6, e + 1.02e-6]
                    v += [0.0, 1.8, 1.8, 0.0]
                write_table(d, "s.txt", ["time", "v(pulse)"], list(zip(t, v)))
                r = run_script(d, ["s.txt", "--settle", "t_settle_us=0:150u,199u:400u"])
                self.assertEqual(r.returncode, 0, r.stderr)
                f = figures(r.stdout)
                self.assertAlmostEqual(f["t_settle_us"], 6 * 4.2, delta=1.05)

    def test_never_settles_fails(self):
        e = [0.0]
        for k in range(20):
            e.append(e[-1] + (4e-6 if k % 2 else 4.4e-6))
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(e, 0.0, 1.0)


class SettleFrom(unittest.TestCase):
    VDD = 1.8

    def table(self, folder, test_steps, trains, t_end=300e-6):
        # TEST: (time, level) steps with 20 ns edges, crossing VDD/2 at their times; PULSE: 1 us
        # pulses whose rising edges cross VDD/2 10 ns before the trains' times
        def test_at(x):
            level = test_steps[0][1]
            for when, new in test_steps[1:]:
                if x >= when + 10e-9:
                    level = new
                elif x > when - 10e-9:
                    level += (new - level) * (x - (when - 10e-9)) / 20e-9
                    break
            return level * self.VDD
        t = {0.0, t_end}
        for when, _ in test_steps[1:]:
            t |= {when - 10e-9, when + 10e-9}
        pulse = {}
        for e in [x for train in trains for x in train]:
            for dt, v in ((-20e-9, 0.0), (0.0, self.VDD), (1e-6, self.VDD), (1.02e-6, 0.0)):
                pulse[e + dt] = v
        t |= set(pulse)
        rows = [(x, pulse.get(x, 0.0), test_at(x)) for x in sorted(t) if x <= t_end]
        write_table(folder, "s.txt", ["time", "v(pulse)", "v(test)"], rows)

    def test_power_up_and_release(self):
        # power-up settles after 2 long periods, the release at 200 us after 5; TEST's rise at
        # 100 us is no event
        with tempfile.TemporaryDirectory() as d:
            self.table(d, [(0, 0), (100e-6, 1), (200e-6, 0)],
                       [Settle.edges_with_transient(0.5e-6, 2, n=18),
                        Settle.edges_with_transient(200.5e-6, 5, n=18)])
            r = run_script(d, ["s.txt", "--settle-from", "t_settle_us=v(test):90u"])
            self.assertEqual(r.returncode, 0, r.stderr)
            f = figures(r.stdout)
            self.assertEqual(sorted(f), ["t_settle_us", "t_settle_us_at_0us", "t_settle_us_at_200us"])
            self.assertAlmostEqual(f["t_settle_us_at_0us"], 0.49 + 2 * 4.2, delta=0.002)
            self.assertAlmostEqual(f["t_settle_us_at_200us"], 0.49 + 5 * 4.2, delta=0.002)
            self.assertAlmostEqual(f["t_settle_us"], 0.49 + 5 * 4.2, delta=0.002)

    def test_test_high_from_the_start(self):
        # no power-up event: the train before the release is test-mode firing, not the loop
        with tempfile.TemporaryDirectory() as d:
            fast = [0.5e-6 + k * 1.3e-6 for k in range(150)]
            self.table(d, [(0, 1), (200e-6, 0)], [fast, Settle.edges_with_transient(200.5e-6, 3, n=18)])
            r = run_script(d, ["s.txt", "--settle-from", "t_settle_us=v(test):90u"])
            self.assertEqual(r.returncode, 0, r.stderr)
            f = figures(r.stdout)
            self.assertEqual(sorted(f), ["t_settle_us", "t_settle_us_at_200us"])
            self.assertAlmostEqual(f["t_settle_us"], 0.49 + 3 * 4.2, delta=0.002)

    def test_bad_windows_fail(self):
        trains = [Settle.edges_with_transient(0.5e-6, 2, n=18), Settle.edges_with_transient(200.5e-6, 5, n=18)]
        up_down = [(0, 0), (100e-6, 1), (200e-6, 0)]
        cases = [
            (up_down, "t_settle_us=v(test):101u", 320e-6),                  # TEST rises inside
            ([(0, 0), (100e-6, 1), (250e-6, 0)], "t_settle_us=v(test):90u", 300e-6),  # past the end
            ([(0, 1)], "t_settle_us=v(test):90u", 300e-6),                  # TEST never low
            (up_down, "t_settle_us=v(atest):90u", 300e-6),                  # no such column
            (up_down, "t_settle_us=v(test):0u", 300e-6),                    # empty window
            (up_down, "t_settle_us=v(test)", 300e-6),                       # no length
        ]
        for steps, arg, t_end in cases:
            with self.subTest(arg=arg, steps=steps), tempfile.TemporaryDirectory() as d:
                self.table(d, steps, trains, t_end)
                r = run_script(d, ["s.txt", "--settle-from", arg])
                self.assertNotEqual(r.returncode, 0, r.stdout)
                self.assertIn("error", r.stderr)


class ZeroInput(unittest.TestCase):
    C_F = 5e-12
    I_CAL = 2e-9

    def table(self, folder, leak, rail=None):
        # INT falls under +I_cal for 0-200 us, then rises under -I_cal for 200-400 us;
        # leak is the net current into IIN (positive like the input)
        t, v = [], []
        x, y = 0.0, 1.0
        while x <= 400e-6:
            t.append(x)
            v.append(y if rail is None else rail)
            i_in = self.I_CAL if x < 200e-6 else -self.I_CAL
            y += -(i_in + leak) / self.C_F * 1e-6
            x += 1e-6
        return write_table(folder, "z.txt", ["time", "v(x1.int)"], list(zip(t, v)))

    def test_known_leak_of_each_sign(self):
        with tempfile.TemporaryDirectory() as d:
            for leak in (300e-12, -300e-12, 40e-12):
                self.table(d, leak)
                r = run_script(d, ["z.txt", "--zero", "i_net_abs_pa=v(x1.int):10u:190u:210u:390u:2n"])
                self.assertEqual(r.returncode, 0, r.stderr)
                f = figures(r.stdout)
                self.assertAlmostEqual(f["i_net_pa"], leak * 1e12, delta=1.0)
                self.assertAlmostEqual(f["i_net_abs_pa"], abs(leak) * 1e12, delta=1.0)
                self.assertLess(f["slope_plus_v_per_ms"], 0)
                self.assertGreater(f["slope_minus_v_per_ms"], 0)

    def test_int_on_a_rail_fails(self):
        with tempfile.TemporaryDirectory() as d:
            self.table(d, 3e-9, rail=1.75)
            r = run_script(d, ["z.txt", "--zero", "i_net_abs_pa=v(x1.int):10u:190u:210u:390u:2n"])
            self.assertNotEqual(r.returncode, 0)

    def test_wrong_slope_sign_fails(self):
        # a leak larger than I_cal: INT falls under both: the run must fail, not report
        with self.assertRaises(measure.MeasureError):
            measure.zero_input_current(-1.0, -0.2, 2e-9)
        with self.assertRaises(measure.MeasureError):
            measure.zero_input_current(0.2, 1.0, 2e-9)

    def test_swapped_slopes_change_sign(self):
        a = measure.zero_input_current(-0.46, 0.34, 2e-9)
        self.assertAlmostEqual(a, 2e-9 * (-0.12) / (-0.8), delta=1e-15)
        self.assertGreater(a, 0)


class PhaseMargin(unittest.TestCase):
    @staticmethod
    def loop(fc, pm_deg):
        # T(s) = w_u / (s (1 + s/w_p)): with w_p = w_c tan(PM), |T(j w_c)| = 1 at PM
        wc = 2 * math.pi * fc
        wp = wc * math.tan(math.radians(pm_deg))
        wu = wc * math.sqrt(1 + (wc / wp) ** 2)
        freqs = [10 ** (3 + k / 20) for k in range(0, 121)]
        h = []
        for f in freqs:
            s = 2j * math.pi * f
            t = wu / (s * (1 + s / wp))
            h.append(t / (1 + t))
        return freqs, h

    def test_known_margins(self):
        for pm in (45.0, 60.0, 75.0):
            f, h = self.loop(1e6, pm)
            got, fc = measure.phase_margin(f, h)
            self.assertAlmostEqual(got, pm, delta=0.5)
            self.assertAlmostEqual(fc / 1e6, 1, delta=0.02)

    def test_positive_feedback_reads_low(self):
        # an inverted loop gain has no margin: far from the 60 degrees of the right sign
        f, h = self.loop(1e6, 60.0)
        got, _ = measure.phase_margin(f, [(-x / (1 - x)) / (1 - x / (1 - x)) for x in h])
        self.assertLess(got, -100)

    def test_through_file(self):
        with tempfile.TemporaryDirectory() as d:
            f, h = self.loop(2e6, 58.0)
            rows = [(x, y.real, y.imag, 1.0, 0.0) for x, y in zip(f, h)]
            write_table(d, "ac.txt", ["frequency", "v(iin)", "v(iin)", "v(vcm)", "v(vcm)"], rows)
            r = run_script(d, ["ac.txt", "--pm", "pm_deg=v(iin):v(vcm)"], vdd=None)
            self.assertEqual(r.returncode, 0, r.stderr)
            got = figures(r.stdout)
            self.assertAlmostEqual(got["pm_deg"], 58, delta=0.5)
            self.assertAlmostEqual(got["ugf_mhz"], 2, delta=0.04)

    def test_lower_of_two_cases_in_both_orders(self):
        with tempfile.TemporaryDirectory() as d:
            fa, ha = self.loop(1e6, 62.0)
            fb, hb = self.loop(1e6, 52.0)
            rows = [(x, a.real, a.imag, b.real, b.imag, 1.0, 0.0) for x, a, b in zip(fa, ha, hb)]
            write_table(d, "ac.txt", ["frequency", "a", "a", "b", "b", "v(vcm)", "v(vcm)"], rows)
            for first, second in (("a", "b"), ("b", "a")):
                r = run_script(d, ["ac.txt", "--pm", f"pm_1_deg={first}:v(vcm)", "--pm",
                                   f"pm_2_deg={second}:v(vcm)", "--min", "pm_deg=pm_1_deg,pm_2_deg"], vdd=None)
                self.assertEqual(r.returncode, 0, r.stderr)
                self.assertAlmostEqual(figures(r.stdout)["pm_deg"], 52, delta=0.5)

    def test_min_of_unknown_figure_fails(self):
        with tempfile.TemporaryDirectory() as d:
            f, h = self.loop(1e6, 60.0)
            write_table(d, "ac.txt", ["frequency", "a", "a", "v(vcm)", "v(vcm)"],
                        [(x, y.real, y.imag, 1.0, 0.0) for x, y in zip(f, h)])
            r = run_script(d, ["ac.txt", "--pm", "pm_1_deg=a:v(vcm)", "--min", "pm_deg=pm_1_deg,pm_2_deg"], vdd=None)
            self.assertNotEqual(r.returncode, 0)

    def test_gain_below_one_fails(self):
        f, h = self.loop(1e6, 60.0)
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(f[-20:], h[-20:])


class PacketSpread(unittest.TestCase):
    """Pulse-width spread: (largest - smallest) / median over the pulses wholly in the window."""

    @staticmethod
    def train(widths, period=3e-6, t_first=1e-6):
        """Pulses of the given widths (between the VDD/2 crossings), one a period."""
        return pulse_train(period, list(widths), t_first, t_first + period * (len(widths) + 1), step=5e-9)

    def spread(self, widths, t0=0.0, t1=1.0):
        t, v = self.train(widths)
        got = measure.pulse_widths(measure.rising_edges(t, v, 0.9), measure.falling_edges(t, v, 0.9), t0, t1)
        return got, measure.width_spread(got)

    def test_known_spread(self):
        got, (spread, median) = self.spread([1000e-9, 1005e-9, 1010e-9, 1000e-9, 1000e-9])
        self.assertEqual(len(got), 5)
        self.assertAlmostEqual(median * 1e9, 1000.0, delta=0.1)
        self.assertAlmostEqual(spread, 1.0, delta=0.02)

    def test_one_short_packet_among_equal_ones(self):
        got, (spread, median) = self.spread([1000e-9] * 3 + [700e-9] + [1000e-9] * 3)
        self.assertAlmostEqual(min(got) * 1e9, 700.0, delta=0.1)
        self.assertAlmostEqual(median * 1e9, 1000.0, delta=0.1)
        self.assertAlmostEqual(spread, 30.0, delta=0.05)

    def test_width_is_high_time_not_gap(self):
        # period 3 us, width 1 us: a swapped edge would read the 2 us gap
        got, (spread, median) = self.spread([1000e-9] * 4)
        self.assertAlmostEqual(median * 1e9, 1000.0, delta=0.1)
        self.assertLess(spread, 0.01)

    def test_pulses_cut_by_the_window_are_left_out(self):
        # window from inside the first pulse to inside the last: only the three whole ones count
        got, (spread, _) = self.spread([700e-9, 1000e-9, 1000e-9, 1000e-9, 700e-9], t0=1.5e-6, t1=13.5e-6)
        self.assertEqual(len(got), 3)
        self.assertLess(spread, 0.01)

    def test_through_file(self):
        with tempfile.TemporaryDirectory() as d:
            t, v = self.train([1000e-9, 1020e-9, 1000e-9, 1000e-9])
            write_table(d, "fs.txt", ["time", "v(x1.pulse_int)"], zip(t, v))
            r = run_script(d, ["fs.txt", "--spread", "t_p_spread_pct=v(x1.pulse_int):0:20u"])
            self.assertEqual(r.returncode, 0, r.stderr)
            f = figures(r.stdout)
            self.assertAlmostEqual(f["t_p_spread_pct"], 2.0, delta=0.02)
            self.assertAlmostEqual(f["t_p_max_ns"], 1020.0, delta=0.1)
            self.assertAlmostEqual(f["t_p_min_ns"], 1000.0, delta=0.1)

    def test_missing_falling_edge_fails(self):
        # the second pulse never falls: one whole pulse in the window, no spread
        with tempfile.TemporaryDirectory() as d:
            t, v = self.train([1000e-9, 1000e-9])
            v = [1.8 if x > 4.5e-6 else y for x, y in zip(t, v)]
            write_table(d, "fs.txt", ["time", "v(x1.pulse_int)"], zip(t, v))
            r = run_script(d, ["fs.txt", "--spread", "t_p_spread_pct=v(x1.pulse_int):0:20u"])
            self.assertNotEqual(r.returncode, 0)
            self.assertIn("too few", r.stderr)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as d:
            t, v = self.train([1000e-9] * 4)
            write_table(d, "fs.txt", ["time", "v(pulse)"], zip(t, v))
            r = run_script(d, ["fs.txt", "--spread", "t_p_spread_pct=v(x1.pulse_int):0:20u"])
            self.assertNotEqual(r.returncode, 0)
            self.assertIn("no column", r.stderr)


class BadInput(unittest.TestCase):
    def expect_failure(self, table, args, vdd="1.8", folder=CASES):
        r = run_script(folder, [table] + args, vdd=vdd)
        self.assertNotEqual(r.returncode, 0, r.stdout)
        self.assertIn("error", r.stderr)
        self.assertEqual(r.stdout.strip(), "")

    def test_missing_file(self):
        self.expect_failure("no_such_table.txt", ["--freq", "f_khz=0:1"])

    def test_garbled_number(self):
        self.expect_failure("garbled_table.txt", ["--freq", "f_khz=0:1"])

    def test_short_row(self):
        self.expect_failure("short_row_table.txt", ["--freq", "f_khz=0:1"])

    def test_header_only(self):
        self.expect_failure("header_only_table.txt", ["--freq", "f_khz=0:1"])

    def test_missing_column(self):
        with tempfile.TemporaryDirectory() as d:
            t, v = pulse_train(4e-6, 1e-6, 0.5e-6, 41e-6)
            write_table(d, "p.txt", ["time", "v(other)"], list(zip(t, v)))
            self.expect_failure("p.txt", ["--freq", "f_khz=0:41u"], folder=d)

    def test_missing_supply_value(self):
        with tempfile.TemporaryDirectory() as d:
            t, v = pulse_train(4e-6, 1e-6, 0.5e-6, 41e-6)
            write_table(d, "p.txt", ["time", "v(pulse)"], list(zip(t, v)))
            self.expect_failure("p.txt", ["--freq", "f_khz=0:41u"], vdd=None, folder=d)

    def test_no_figure_asked(self):
        with tempfile.TemporaryDirectory() as d:
            write_table(d, "p.txt", ["time", "v(pulse)"], [(0, 0), (1, 1), (2, 0)])
            self.expect_failure("p.txt", [], folder=d)


if __name__ == "__main__":
    unittest.main()
