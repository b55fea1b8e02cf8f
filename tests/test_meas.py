"""Tests of the SUBCIA measurement code (benches/post): known answers, worst-of in both orders, and
missing or garbled inputs, which must fail."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import subcia_meas as m  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def write_table(path, names, cols):
    with open(path, "w") as fh:
        fh.write(" " + "  ".join(names) + "\n")
        for row in zip(*cols):
            fh.write(" " + "  ".join(f"{v:.10e}" for v in row) + "\n")


class LoadTable(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp()

    def test_reads_columns(self):
        p = os.path.join(self.d, "a.dat")
        write_table(p, ["time", "a", "b"], [[0, 1, 2], [5, 6, 7], [-1, -2, -3]])
        t = m.load_table(p, ["b", "a"])
        self.assertEqual(list(t["scale"]), [0, 1, 2])
        self.assertEqual(list(t["a"]), [5, 6, 7])
        self.assertEqual(list(t["b"]), [-1, -2, -3])

    def test_missing_file(self):
        with self.assertRaises(m.MeasureError):
            m.load_table(os.path.join(self.d, "none.dat"), ["a"])

    def test_missing_column(self):
        p = os.path.join(self.d, "a.dat")
        write_table(p, ["time", "a"], [[0, 1, 2], [5, 6, 7]])
        with self.assertRaises(m.MeasureError):
            m.load_table(p, ["b"])

    def test_garbled(self):
        for i, text in enumerate([" time a\n 0 1\n 1 x\n", " time a\n 0 1\n 1\n",
                                  " time a\n 0 nan\n 1 2\n", " time a\n 1 1\n 0 2\n", ""]):
            p = os.path.join(self.d, f"g{i}.dat")
            with open(p, "w") as fh:
                fh.write(text)
            with self.assertRaises(m.MeasureError, msg=repr(text)):
                m.load_table(p, ["a"])

    def test_case_file(self):
        # tests/cases/ac_one_pole.dat: a one-pole response written in ngspice's wrdata layout.
        t = m.load_table(os.path.join(CASES, "ac_one_pole.dat"), ["gr", "gi"])
        self.assertGreater(len(t["scale"]), 100)


class AcFigures(unittest.TestCase):
    def band(self, a0, f_lo, f_hi):
        f = np.logspace(-1, 6, 281)
        s = 1j * f
        g = a0 * (s / f_lo) / (1 + s / f_lo) / (1 + s / f_hi)
        return f, g

    def test_band_pass(self):
        f, g = self.band(100.0, 16.0, 19e3)
        fig = m.ac_figures(f, g)
        self.assertAlmostEqual(fig["gain_1k_db"], 40.0, delta=0.02)
        self.assertAlmostEqual(fig["bw_hz"] / 19e3, 1.0, delta=0.02)
        self.assertAlmostEqual(fig["hp_hz"] / 16.0, 1.0, delta=0.02)

    def test_edges_not_swapped(self):
        f, g = self.band(10.0, 3.0, 50e3)
        fig = m.ac_figures(f, g)
        self.assertLess(fig["hp_hz"], 1e3)
        self.assertGreater(fig["bw_hz"], 1e3)
        self.assertAlmostEqual(fig["hp_hz"] / 3.0, 1.0, delta=0.03)

    def test_no_crossing_fails(self):
        f = np.logspace(1, 4, 50)
        with self.assertRaises(m.MeasureError):
            m.ac_figures(f, np.full(50, 10.0 + 0j))

    def test_case_file(self):
        t = m.load_table(os.path.join(CASES, "ac_one_pole.dat"), ["gr", "gi"])
        fig = m.ac_figures(t["scale"], t["gr"] + 1j * t["gi"])
        # Typed in with the file: gain 100 (40 dB), poles at 20 Hz (high-pass) and 15 kHz.
        self.assertAlmostEqual(fig["gain_1k_db"], 40.0, delta=0.05)
        self.assertAlmostEqual(fig["bw_hz"] / 15e3, 1.0, delta=0.02)
        self.assertAlmostEqual(fig["hp_hz"] / 20.0, 1.0, delta=0.02)


class HpPeak(unittest.TestCase):
    """hp_peak_db: the largest gain at or below 1 kHz minus the 1 kHz gain."""

    f = np.logspace(-1, 6, 281)   # the ac bench's sweep: 0.1 Hz - 1 MHz, 40 points a decade

    def test_one_pole_has_none(self):
        # A first-order high-pass alone rises monotonically: no peaking at all.
        s = 1j * self.f
        g = 100 * (s / 16.0) / (1 + s / 16.0)
        g = g * np.where(self.f > 3e4, 1e-3, 1.0)        # an upper band edge far above 1 kHz
        fig = m.ac_figures(self.f, g)
        self.assertGreaterEqual(fig["hp_peak_db"], 0.0)
        self.assertLess(fig["hp_peak_db"], 1e-9)

    def band_pass_peak(self, f_lo, f_hi):
        # |H| of a one-pole band-pass peaks at sqrt(f_lo f_hi); the figure is that over |H(1 kHz)|.
        mag = lambda f: (f / f_lo) / math.hypot(1, f / f_lo) / math.hypot(1, f / f_hi)
        return 20 * math.log10(mag(math.sqrt(f_lo * f_hi)) / mag(1e3))

    def test_band_pass_known(self):
        s = 1j * self.f
        g = 100 * (s / 16.0) / (1 + s / 16.0) / (1 + s / 19e3)
        fig = m.ac_figures(self.f, g)
        want = self.band_pass_peak(16.0, 19e3)
        self.assertAlmostEqual(want, 0.0058, delta=0.0002)
        self.assertAlmostEqual(fig["hp_peak_db"], want, delta=0.0002)

    def test_known_peak(self):
        # Second-order high-pass, f0 = 30 Hz, Q = 1: |H| peaks at Q / sqrt(1 - 1/(4 Q^2)) = 1.1547
        # (+1.249 dB) near 42 Hz; at 1 kHz |H| = x^2 / sqrt((x^2 - 1)^2 + x^2), x = 1000/30, and the
        # 20 kHz upper pole takes 1/sqrt(1 + 0.05^2) more there (a millionth at 42 Hz).
        f0, q = 30.0, 1.0
        s = 1j * self.f / f0
        g = 100 * s * s / (s * s + s / q + 1) / (1 + 1j * self.f / 2e4)
        x = 1e3 / f0
        h1k = x * x / math.sqrt((x * x - 1) ** 2 + x * x) / math.hypot(1, 0.05)
        want = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))) - 20 * math.log10(h1k)
        fig = m.ac_figures(self.f, g)
        self.assertAlmostEqual(fig["hp_peak_db"], want, delta=0.01)
        self.assertAlmostEqual(want, 1.256, delta=0.002)

    def test_largest_of_two_bumps_both_orders(self):
        # Two bumps below 1 kHz, +0.8 dB and +2.0 dB, in both orders: the larger is taken.
        lf = np.log10(self.f)
        for lo, hi in ((0.8, 2.0), (2.0, 0.8)):
            gdb = 40 + lo * np.exp(-((lf - 1.0) / 0.1) ** 2) + hi * np.exp(-((lf - 2.0) / 0.1) ** 2)
            gdb = gdb - 60 * (self.f < 3.0) - 60 * (self.f > 3e4)   # band edges for hp_hz and bw_hz
            fig = m.ac_figures(self.f, 10 ** (gdb / 20))
            self.assertAlmostEqual(fig["hp_peak_db"], 2.0, delta=0.01)

    def test_peak_above_1k_not_counted(self):
        # A rise above 1 kHz (before the upper pole) is not high-pass peaking.
        s = 1j * self.f
        g = 100 * (s / 16.0) / (1 + s / 16.0) * (1 + s / 2e3) / (1 + s / 5e3) / (1 + s / 8e3)
        fig = m.ac_figures(self.f, g)
        self.assertLess(fig["hp_peak_db"], 0.002)


class PhaseMargin(unittest.TestCase):
    def two_pole(self, a0, p1, p2):
        f = np.logspace(0, 9, 361)
        s = 1j * f
        return f, a0 / (1 + s / p1) / (1 + s / p2)

    def expected(self, a0, p1, p2):
        # Solve |T| = 1 for the two-pole loop, then PM = 180 - atan(fc/p1) - atan(fc/p2).
        lo, hi = p1, 1e10
        for _ in range(200):
            mid = math.sqrt(lo * hi)
            mag = a0 / math.hypot(1, mid / p1) / math.hypot(1, mid / p2)
            lo, hi = (mid, hi) if mag > 1 else (lo, mid)
        fc = lo
        return 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2)), fc

    def test_known_margins(self):
        for a0, p1, p2 in ((1e3, 1e3, 2e6), (1e4, 100.0, 1e5), (300.0, 1e4, 5e6)):
            f, t = self.two_pole(a0, p1, p2)
            pms, ugfs = m.phase_margins(f, t)
            pm, fc = self.expected(a0, p1, p2)
            self.assertEqual(len(pms), 1)
            self.assertAlmostEqual(pms[0], pm, delta=0.5)
            self.assertAlmostEqual(ugfs[0] / fc, 1.0, delta=0.02)

    def test_sign_matters(self):
        # A loop with the wrong sign (positive feedback at DC) has no margin at all.
        f, t = self.two_pole(1e3, 1e3, 2e6)
        pm_right = m.phase_margins(f, t)[0][0]
        pm_wrong = m.phase_margins(f, -t)[0][0]
        self.assertGreater(pm_right, 45)
        self.assertLess(pm_wrong, 45)

    def test_integrator(self):
        f = np.logspace(-2, 5, 281)
        t = 16.0 / (1j * f)
        pms, ugfs = m.phase_margins(f, t)
        self.assertAlmostEqual(pms[0], 90.0, delta=0.1)
        self.assertAlmostEqual(ugfs[0] / 16.0, 1.0, delta=0.01)

    def test_double_injection(self):
        # Driver: V_X = -A V_XS through Zo; load: XS gate Zi. True T = A Zi / (Zi + Zo); voltage
        # injection alone reads A + Zo/Zi, current injection (1 + A) Zi/Zo.
        f = np.logspace(2, 8, 121)
        s = 1j * f
        a = 1e3 / (1 + s / 1e3)
        zo = 60.0 + s * 1e-2          # output impedance rising with frequency
        zi = 1 / (s * 1e-12)          # 1 pF of gate
        tv = a + zo / zi
        ti = (1 + a) * zi / zo
        t = m.double_injection(tv, ti)
        self.assertTrue(np.allclose(t, a * zi / (zi + zo), rtol=1e-9))
        self.assertFalse(np.allclose(tv, a * zi / (zi + zo), rtol=1e-3))

    def test_no_gain_fails(self):
        f = np.logspace(0, 6, 61)
        with self.assertRaises(m.MeasureError):
            m.phase_margins(f, 0.5 / (1 + 1j * f / 1e3))
        with self.assertRaises(m.MeasureError):
            m.phase_margins(f, np.full(61, 10.0 + 0j))


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(m.worst([70.0, 66.5]), 66.5)
        self.assertEqual(m.worst([66.5, 70.0]), 66.5)
        self.assertEqual(m.worst([1e-4, 3e-4], lower_is_worse=False), 3e-4)
        self.assertEqual(m.worst([3e-4, 1e-4], lower_is_worse=False), 3e-4)

    def test_empty_fails(self):
        with self.assertRaises(m.MeasureError):
            m.worst([])


class Tones(unittest.TestCase):
    def test_amplitudes(self):
        t = np.linspace(0, 0.045, 20001)
        y = 0.9 + 0.25 * np.sin(2 * np.pi * 1e3 * t + 0.3) + 0.001 * np.sin(2 * np.pi * 50 * t)
        y += 0.0025 * np.sin(2 * np.pi * 3e3 * t)
        dc, (a1, a50, a3) = m.tones(t, y, [1e3, 50.0, 3e3], 0.025, 0.045)
        self.assertAlmostEqual(dc, 0.9, delta=1e-6)
        self.assertAlmostEqual(a1, 0.25, delta=1e-5)
        self.assertAlmostEqual(a50, 0.001, delta=1e-5)
        self.assertAlmostEqual(a3, 0.0025, delta=1e-6)

    def test_thd(self):
        t = np.linspace(0, 0.045, 40001)
        y = 0.25 * np.sin(2 * np.pi * 1e3 * t) + 0.0025 * np.sin(2 * np.pi * 2e3 * t)
        y += 0.00125 * np.cos(2 * np.pi * 3e3 * t) + 0.002 * np.sin(2 * np.pi * 50 * t)
        a1, thd = m.thd_pct(t, y, 1e3, 0.025, 0.045, harmonics=9, others=[50.0])
        self.assertAlmostEqual(a1, 0.25, delta=1e-5)
        self.assertAlmostEqual(thd, 100 * math.hypot(0.0025, 0.00125) / 0.25, delta=0.005)

    def test_window_outside_fails(self):
        t = np.linspace(0, 0.01, 101)
        with self.assertRaises(m.MeasureError):
            m.tones(t, np.sin(t), [1e3], 0.0, 0.02)


class Settling(unittest.TestCase):
    def test_exponential(self):
        # Output mean 0.9 + 0.5 exp(-(t - 0.001)/0.02) after EN at 1 ms, with a 1 kHz tone on top:
        # within 20 mV when 0.5 exp(-x/0.02) = 0.02, x = 0.02 ln 25 = 64.4 ms (+ the 20 ms mean's lag).
        t = np.linspace(0, 0.35, 70001)
        y = 0.9 + np.where(t > 0.001, 0.5 * np.exp(-(t - 0.001) / 0.02), 0.5)
        y = y + 0.2 * np.sin(2 * np.pi * 1e3 * t)
        ts = m.settle_time(t, y, 0.9, 0.02, 0.02, 0.001, hold=0.02)
        self.assertGreater(ts, 0.0644)
        self.assertLess(ts, 0.0644 + 0.02)

    def test_from_below(self):
        t = np.linspace(0, 0.35, 70001)
        y = 0.9 - np.where(t > 0.001, 0.5 * np.exp(-(t - 0.001) / 0.02), 0.5)
        ts = m.settle_time(t, y, 0.9, 0.02, 0.02, 0.001, hold=0.02)
        self.assertAlmostEqual(ts, 0.0644, delta=0.015)

    def test_never_settles_fails(self):
        t = np.linspace(0, 0.35, 7001)
        with self.assertRaises(m.MeasureError):
            m.settle_time(t, 0.9 + 0.1 * t, 0.9, 0.02, 0.02, 0.001, hold=0.02)

    def test_ready_time(self):
        t = np.linspace(0, 1e-3, 1001)
        a = np.where(t < 200e-6, 1.0, 0.0)            # tracking error: inside after 200 us
        b = 1.0 - np.exp(-t / 50e-6)                 # bias: final 1, within 5 % after 150 us
        r = m.ready_time(t, [("a", a, 0.0, 0.005), ("b", b, "final", 0.05)], 0.0)
        self.assertAlmostEqual(r, 200e-6, delta=2e-6)
        r2 = m.ready_time(t, [("b", b, "final", 0.05), ("a", a, 0.0, 0.005)], 0.0)
        self.assertEqual(r, r2)
        r3 = m.ready_time(t, [("b", b, "final", 0.05)], 0.0)
        self.assertAlmostEqual(r3, 50e-6 * math.log(20), delta=2e-6)

    def test_ready_not_steady_fails(self):
        t = np.linspace(0, 1e-3, 1001)
        with self.assertRaises(m.MeasureError):
            m.ready_time(t, [("ramp", t * 1e3, "final", 0.05)], 0.0)


class Drift(unittest.TestCase):
    def test_known(self):
        t = np.linspace(0, 1, 101)
        self.assertAlmostEqual(m.drift(t, 2 * t, 0.8), 0.4, places=9)
        self.assertAlmostEqual(m.drift(t, -2 * t, 0.8), 0.4, places=9)

    def test_only_the_last_part(self):
        t = np.linspace(0, 1, 101)
        y = np.where(t < 0.5, 5.0, 1.0) + np.where(t >= 0.9, 0.1, 0.0)
        self.assertAlmostEqual(m.drift(t, y, 0.8), 0.1, places=9)

    def test_outside_or_short_fails(self):
        t = np.linspace(0, 1, 101)
        for t0 in (-0.1, 1.0, 1.5, 0.995):
            with self.assertRaises(m.MeasureError, msg=t0):
                m.drift(t, t, t0)
        with self.assertRaises(m.MeasureError):
            m.drift(t, t[:-1], 0.5)


class Noise(unittest.TestCase):
    def test_white(self):
        f = np.logspace(np.log10(5), 4, 121)
        d = np.full_like(f, 10e-9)
        self.assertAlmostEqual(m.integrate_density(f, d, 10, 5e3), 10e-9 * math.sqrt(4990), delta=1e-12)

    def test_flicker(self):
        f = np.logspace(np.log10(5), 4, 121)
        d = 100e-9 / np.sqrt(f)   # S = 1e-14 / f: integral 1e-14 ln(500)
        self.assertAlmostEqual(m.integrate_density(f, d, 10, 5e3) / math.sqrt(1e-14 * math.log(500)),
                               1.0, delta=1e-6)

    def test_band_outside_fails(self):
        f = np.logspace(1.5, 3, 20)
        with self.assertRaises(m.MeasureError):
            m.integrate_density(f, np.full_like(f, 1e-9), 10, 5e3)

    def test_totals(self):
        p = os.path.join(CASES, "noise_totals.txt")
        tot = m.noise_totals(p)
        ranked = m.rank_contributors(tot)
        self.assertEqual(ranked[0][0], "m.xdut.x1.msky130_fd_pr__pfet_01v8")
        self.assertLess(ranked[1][1], ranked[0][1])
        self.assertAlmostEqual(m.group_total(tot, "rlead"), math.hypot(0.9e-6, 0.9e-6), delta=1e-12)

    def test_totals_ngspice45_layout(self):
        tot = m.noise_totals(os.path.join(CASES, "noise_totals_ngspice45.txt"))
        ranked = m.rank_contributors(tot)
        names = [n for n, _ in ranked]
        self.assertEqual(names[0], "m.xdut.xb.msky130_fd_pr__nfet_01v8")
        self.assertEqual(names[1], "m.xdut.xa.msky130_fd_pr__pfet_01v8_lvt")
        self.assertNotIn("m.xdut.xa.msky130_fd_pr__pfet_01v8_lvt.id", names)
        self.assertEqual(len(ranked), 4)
        self.assertAlmostEqual(m.group_total(tot, ".rbody"), 3e-7, delta=1e-15)

    def test_block_totals(self):
        tot = m.noise_totals(os.path.join(CASES, "noise_totals.txt"))
        got = dict(m.block_totals(tot, [("x1", [".x1."]), ("leads", ["rlead"]), ("x2", [".x2."])]))
        self.assertAlmostEqual(got["x1"], 3e-6, delta=1e-12)
        self.assertAlmostEqual(got["x2"], 2e-6, delta=1e-12)
        self.assertAlmostEqual(got["leads"], math.hypot(0.9e-6, 0.9e-6), delta=1e-12)
        self.assertAlmostEqual(got["rest"], 4e-7, delta=1e-12)          # xr2 claimed by no block
        # a device goes to the first block that claims it, whichever order the blocks come in
        a = dict(m.block_totals(tot, [("all", ["xdut"]), ("x1", [".x1."])]))
        b = dict(m.block_totals(tot, [("x1", [".x1."]), ("all", ["xdut"])]))
        self.assertAlmostEqual(a["x1"], 0.0)
        self.assertAlmostEqual(b["x1"], 3e-6, delta=1e-12)
        self.assertAlmostEqual(b["all"], math.hypot(2e-6, 4e-7), delta=1e-12)

    def test_garbled_totals_fails(self):
        d = tempfile.mkdtemp()
        p = os.path.join(d, "t.txt")
        with open(p, "w") as fh:
            fh.write("inoise_total = 1e-6\ninoise_total_r1 = abc\n")
        with self.assertRaises(m.MeasureError):
            m.noise_totals(p)
        with open(p, "w") as fh:
            fh.write("onoise_total = 1e-6\n")
        with self.assertRaises(m.MeasureError):
            m.noise_totals(p)


class Cli(unittest.TestCase):
    def run_cli(self, bench, d):
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", "figures.py"),
                               bench, d], capture_output=True, text=True)

    def test_ac_case(self):
        d = tempfile.mkdtemp()
        with open(os.path.join(CASES, "ac_one_pole.dat")) as src, \
                open(os.path.join(d, "ac_gain.dat"), "w") as dst:
            dst.write(src.read())
        r = self.run_cli("ac", d)
        self.assertEqual(r.returncode, 0, r.stderr)
        figs = dict(ln.split(" = ") for ln in r.stdout.splitlines() if " = " in ln)
        self.assertAlmostEqual(float(figs["gain_1k_db"]), 40.0, delta=0.05)

    def test_ac_case_peak(self):
        d = tempfile.mkdtemp()
        with open(os.path.join(CASES, "ac_one_pole.dat")) as src, \
                open(os.path.join(d, "ac_gain.dat"), "w") as dst:
            dst.write(src.read())
        figs = dict(ln.split(" = ") for ln in self.run_cli("ac", d).stdout.splitlines() if " = " in ln)
        # The file's band-pass (20 Hz, 15 kHz) peaks at 548 Hz, 0.0094 dB over its 1 kHz gain.
        self.assertAlmostEqual(float(figs["hp_peak_db"]), HpPeak().band_pass_peak(20.0, 15e3), delta=3e-4)

    def test_ac_garbled_fails(self):
        # A NaN in the sweep, a row cut short, a sweep that stops below 1 kHz: no figure, exit 1.
        good = open(os.path.join(CASES, "ac_one_pole.dat")).read().splitlines()
        bad = [good[:60] + [good[60].replace(good[60].split()[1], "nan")] + good[61:],
               good[:60] + [" ".join(good[60].split()[:2])] + good[61:],
               good[:150]]
        for k, lines in enumerate(bad):
            d = tempfile.mkdtemp()
            with open(os.path.join(d, "ac_gain.dat"), "w") as fh:
                fh.write("\n".join(lines) + "\n")
            r = self.run_cli("ac", d)
            self.assertEqual(r.returncode, 1, k)
            self.assertNotIn("hp_peak_db", r.stdout, k)

    def test_missing_input_fails(self):
        for bench in ("ac", "cmrr", "outdc", "func", "settle", "noise", "startup", "servo_pm", "xloop_pm"):
            r = self.run_cli(bench, tempfile.mkdtemp())
            self.assertEqual(r.returncode, 1, bench)
            self.assertNotIn(" = ", r.stdout, bench)

    def write_powerup(self, d, out_drift_mv=0.05, vmid_drift_mv=0.01, t_end=0.3):
        # OUT ramps linearly by out_drift_mv over the last 50 ms and VMID by vmid_drift_mv; before
        # that OUT swings 0.8 V (the servo's start), which must not count.
        t = np.linspace(0, t_end, 501)
        last = t >= t_end - 0.05
        vout = np.where(t < 0.1, 0.9 + 0.8 * np.sin(np.pi * t / 0.1), 0.9)
        vout = vout + np.where(last, (t - (t_end - 0.05)) / 0.05 * out_drift_mv * 1e-3, 0)
        vmid = 0.9 + np.where(last, -(t - (t_end - 0.05)) / 0.05 * vmid_drift_mv * 1e-3, 0)
        write_table(os.path.join(d, "powerup.dat"), ["time", "pu_out", "pu_vmid", "pu_vdd"],
                    [t, vout, vmid, np.full_like(t, 1.8)])

    def test_powerup_drift_known(self):
        d = tempfile.mkdtemp()
        self.write_powerup(d, out_drift_mv=0.12, vmid_drift_mv=0.03)
        r = self.run_cli("outdc", d)
        self.assertEqual(r.returncode, 0, r.stderr)
        figs = dict(ln.split(" = ") for ln in r.stdout.splitlines() if " = " in ln)
        self.assertAlmostEqual(float(figs["pu_out_drift_mv"]), 0.12, delta=0.005)
        self.assertAlmostEqual(float(figs["pu_vmid_drift_mv"]), 0.03, delta=0.002)

    def test_powerup_unsettled_fails(self):
        for out_mv, vmid_mv in ((0.3, 0.01), (0.01, 0.3)):
            d = tempfile.mkdtemp()
            self.write_powerup(d, out_drift_mv=out_mv, vmid_drift_mv=vmid_mv)
            r = self.run_cli("outdc", d)
            self.assertEqual(r.returncode, 1, (out_mv, vmid_mv))
            self.assertIn("not settled", r.stderr)

    def test_powerup_short_record_fails(self):
        d = tempfile.mkdtemp()
        self.write_powerup(d, t_end=0.25)
        r = self.run_cli("outdc", d)
        self.assertEqual(r.returncode, 1)
        self.assertNotIn(" = ", r.stdout)

    def test_cmrr_needs_powerup(self):
        d = tempfile.mkdtemp()
        self.write_cmrr(d, lambda tag, sw: 1e-3)
        os.remove(os.path.join(d, "powerup.dat"))
        r = self.run_cli("cmrr", d)
        self.assertEqual(r.returncode, 1)
        self.assertNotIn("cmrr_db", r.stdout)

    def write_cmrr(self, d, acm_of, xd=1e-4, pd=3e-4):
        self.write_powerup(d)
        for tag in ("0", "p", "n"):
            write_table(os.path.join(d, f"ad_{tag}.dat"),
                        ["frequency", "adr", "adi", "gxr", "gxi", "a2r", "a2i"],
                        [[50], [99.0], [-5.0], [2.0], [0.0], [16.5], [0.0]])
            for sw in ("0", "p", "n"):
                write_table(os.path.join(d, f"acm_{tag}_{sw}.dat"),
                            ["frequency", "acmr", "acmi", "xdr", "xdi", "pdr", "pdi"],
                            [[50], [0.0], [acm_of(tag, sw)], [xd], [0.0], [pd], [0.0]])

    def test_cmrr_picks_worst_acm(self):
        d = tempfile.mkdtemp()
        self.write_cmrr(d, lambda tag, sw: {"0": 1e-3, "p": 3e-3 if tag == "p" else 1e-3, "n": 2e-3}[sw])
        r = self.run_cli("cmrr", d)
        self.assertEqual(r.returncode, 0, r.stderr)
        vals = [ln.split(" = ") for ln in r.stdout.splitlines() if ln.startswith("cmrr")]
        ad = abs(99 - 5j)
        self.assertEqual(vals[0][0], "cmrr_db")
        self.assertAlmostEqual(float(vals[0][1]), 20 * math.log10(ad / 2e-3), delta=1e-3)
        self.assertAlmostEqual(float(vals[1][1]), 20 * math.log10(ad / 3e-3), delta=1e-3)
        self.assertAlmostEqual(float(vals[2][1]), 20 * math.log10(ad / 2e-3), delta=1e-3)

    def test_cmrr_terms_printed(self):
        # X1 - X2 moves 1e-4 per volt, VOP - VOM 3e-4: pairs 16.5 x 2 x 1e-4 = 3.3e-3 at OUT,
        # copies 16.5 x (3e-4 - 2e-4) = 1.65e-3, and the rest of Acm (5.5e-3j) is the second stage's.
        d = tempfile.mkdtemp()
        self.write_cmrr(d, lambda tag, sw: 5.5e-3)
        r = self.run_cli("cmrr", d)
        self.assertEqual(r.returncode, 0, r.stderr)
        figs = dict(ln.split(" = ") for ln in r.stdout.splitlines() if " = " in ln)
        ad = abs(99 - 5j)
        self.assertAlmostEqual(float(figs["cm_pairs_0_db"]), 20 * math.log10(ad / 3.3e-3), delta=1e-3)
        self.assertAlmostEqual(float(figs["cm_copies_0_db"]), 20 * math.log10(ad / 1.65e-3), delta=1e-3)
        stage2 = abs(5.5e-3j - 16.5 * 3e-4)
        self.assertAlmostEqual(float(figs["cm_stage2_0_db"]), 20 * math.log10(ad / stage2), delta=1e-3)

    def test_cm_terms_add_up(self):
        t = m.cm_terms(0.06 + 0.01j, 1e-3, 3e-3 - 1e-4j, 2.0, 16.7)
        self.assertAlmostEqual(abs(t["pairs"] - 0.0334), 0, delta=1e-9)
        self.assertAlmostEqual(abs(t["copies"] - 16.7 * (1e-3 - 1e-4j)), 0, delta=1e-9)
        self.assertAlmostEqual(abs(sum(t.values()) - (0.06 + 0.01j)), 0, delta=1e-12)
        with self.assertRaises(m.MeasureError):
            m.cm_terms(0.06, 1e-3, 3e-3, 0.0, 16.7)

    def test_cmrr_old_columns_fail(self):
        d = tempfile.mkdtemp()
        self.write_powerup(d)
        for tag in ("0", "p", "n"):
            write_table(os.path.join(d, f"ad_{tag}.dat"), ["frequency", "adr", "adi"], [[50], [99.0], [-5.0]])
            for sw in ("0", "p", "n"):
                write_table(os.path.join(d, f"acm_{tag}_{sw}.dat"), ["frequency", "acmr", "acmi"],
                            [[50], [0.0], [1e-3]])
        r = self.run_cli("cmrr", d)
        self.assertEqual(r.returncode, 1)
        self.assertNotIn("cmrr_db", r.stdout)

if __name__ == "__main__":
    unittest.main()
