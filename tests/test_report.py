"""Tests of benches/report/spec_table.py: the table of a signoff sim run's rows against their limits.
Case files: tests/cases/spec_run/ (a configuration with an included file, signoff's table.md and
values.csv of a run, a pending list)."""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join("tests", "cases", "spec_run")
SCRIPT = os.path.join(ROOT, "benches", "report", "spec_table.py")


class SpecTable(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp()
        for f in ("table.md", "values.csv"):
            shutil.copy(os.path.join(ROOT, CASE, f), self.d)

    def run_table(self, pending=os.path.join(CASE, "pending"), config=os.path.join(CASE, "config.toml")):
        args = [sys.executable, SCRIPT, self.d, "--config", config]
        if pending:
            args += ["--pending", pending]
        return subprocess.run(args, capture_output=True, text=True, cwd=ROOT)

    def edit(self, name, old, new):
        p = os.path.join(self.d, name)
        text = open(p).read()
        self.assertIn(old, text)
        with open(p, "w") as fh:
            fh.write(text.replace(old, new))

    def rows(self, out):
        return [[c.strip() for c in ln.strip("|").split("|")] for ln in out.splitlines()[2:]]

    def test_known_table(self):
        r = self.run_table()
        self.assertEqual(r.returncode, 1, r.stderr)   # peak is missed and not pending here
        rows = self.rows(r.stdout)
        self.assertEqual([x[0] for x in rows], ["gain", "gain_stretch", "peak", "err"])
        self.assertEqual(rows[0][2], "39.5")
        self.assertEqual(rows[0][5], "met")
        self.assertTrue(rows[1][5].startswith("stretch"))
        self.assertEqual(rows[2][1], "at most 0.5")
        self.assertEqual(rows[2][2], "2.1")
        self.assertEqual(rows[2][5], "missed on the schematic")
        self.assertEqual(rows[3][2], "-")
        self.assertEqual(rows[3][5], "not measured (pending)")

    def test_all_met_or_pending_passes(self):
        self.edit("table.md", "| 2.1 | dB | tt | 0.4 | 2.1 | missed on the schematic |",
                  "| 2.1 | dB | tt | 0.4 | 2.1 | met on the schematic |")
        self.assertEqual(self.run_table().returncode, 0)

    def test_pending_row_passes_other_config_does_not(self):
        p = os.path.join(self.d, "pending")
        with open(p, "w") as fh:
            fh.write("config:spec:err   x\nconfig:spec:peak   x\n")
        self.assertEqual(self.run_table(pending=p).returncode, 0)
        with open(p, "w") as fh:
            fh.write("config:spec:err   x\nother:spec:peak   x\n")
        self.assertEqual(self.run_table(pending=p).returncode, 1)

    def test_not_measured_fails_without_pending(self):
        self.edit("table.md", "| 2.1 | dB | tt | 0.4 | 2.1 | missed on the schematic |",
                  "| 2.1 | dB | tt | 0.4 | 2.1 | met on the schematic |")
        self.assertEqual(self.run_table(pending="").returncode, 1)

    def test_values_in_either_order(self):
        self.edit("values.csv", "peak,tt,2.1,dB,schematic\npeak,ss,0.4,dB,schematic",
                  "peak,ss,0.4,dB,schematic\npeak,tt,2.1,dB,schematic")
        r = self.run_table()
        self.assertEqual(r.returncode, 1, r.stderr)
        self.assertEqual(self.rows(r.stdout)[2][2], "2.1")

    def test_missing_inputs_fail(self):
        for f in ("table.md", "values.csv"):
            d = tempfile.mkdtemp()
            shutil.copy(os.path.join(ROOT, CASE, "values.csv" if f == "table.md" else "table.md"), d)
            r = subprocess.run([sys.executable, SCRIPT, d, "--config", os.path.join(CASE, "config.toml")],
                               capture_output=True, text=True, cwd=ROOT)
            self.assertEqual(r.returncode, 2, f)
            self.assertEqual(r.stdout, "", f)
        self.assertEqual(self.run_table(config=os.path.join(CASE, "none.toml")).returncode, 2)
        self.assertEqual(self.run_table(pending=os.path.join(CASE, "none")).returncode, 2)

    def test_garbled_inputs_fail(self):
        cases = [
            ("values.csv", "peak,tt,2.1,", "peak,tt,1.05,"),         # worst is not a value (factor 2)
            ("values.csv", "peak,tt,2.1,", "peak,tt,x,"),            # not a number
            ("values.csv", "gain,tt vcm=0.3,40.2,dB,schematic", "gain,tt vcm=0.3,40.2"),  # short line
            ("values.csv", "peak,ss,0.4,dB,schematic", "peak,ss,0.4,dB,schematic\nerr,tt,3,mV,schematic"),
            ("table.md", "| midband gain |", "| midband gain, renamed |"),   # row not in the config
            ("table.md", "| at most 0.5 | 2.1 |", "| at most 0.5 | 2.1 | 2.1 |"),  # cell count
            ("table.md", "| Row | Limit | Worst |", "| Row | Limit | Value |"),   # header
        ]
        for k, (f, old, new) in enumerate(cases):
            self.setUp()
            self.edit(f, old, new)
            r = self.run_table()
            self.assertEqual(r.returncode, 2, (k, r.stdout, r.stderr))
            self.assertEqual(r.stdout, "", k)


if __name__ == "__main__":
    unittest.main()
