"""Tests of benches/report/crossings_table.py on a made-up run tree (configuration:
tests/cases/crossings_run/config.toml; run logs and signoff's tables written here)."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CFG = os.path.join("tests", "cases", "crossings_run", "config.toml")
SCRIPT = os.path.join(ROOT, "benches", "report", "crossings_table.py")

TABLE = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
         "| gain of A | at least 39 | {w} | dB | {c} | {w} | {w} | {s} |\n")


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as fh:
        fh.write(text)


class Crossings(unittest.TestCase):
    def make(self, gain_cx=38.0, log_b_cx="x_mv = 1.5\nx_mv = 2.5\n"):
        d = tempfile.mkdtemp()
        for c, g in (("tt", 40.0), ("cx", gain_cx)):
            met = "met on the schematic" if g >= 39 else "missed on the schematic"
            write(f"{d}/{c}/spec/table.md", TABLE.format(w=f"{g:g}", c=c, s=met))
            write(f"{d}/{c}/spec/values.csv", f"row,where,value,unit,netlist\ngain,{c},{g:g},dB,schematic\n")
            write(f"{d}/{c}/spec/benA/{c}/run.log", f"Doing analysis at TEMP = 27 and TNOM = 27\ngain_db = {g:g}\n")
            write(f"{d}/{c}/spec/benB/{c}/run.log", "x_mv = 1.5\n" if c == "tt" else log_b_cx)
        return d

    def run_it(self, d):
        out = os.path.join(d, "crossings.md")
        r = subprocess.run([sys.executable, SCRIPT, d, "--config", CFG, "--out", out],
                           capture_output=True, text=True, cwd=ROOT)
        return r, (open(out).read() if os.path.isfile(out) else None)

    def test_known_values_and_miss(self):
        r, doc = self.run_it(self.make())
        self.assertEqual(r.returncode, 1, r.stderr)           # gain missed at cx
        self.assertIn("| gain | `benA.gain_db` | >= 39 dB | 40 | **38 (missed on the schematic)** |", doc)
        self.assertIn("| x_mv | 1.5 | 1.5..2.5 |", doc)       # printed twice: least..greatest
        self.assertIn("- gain at cx: 38 dB, missed on the schematic (budget >= 39 dB)", doc)

    def test_all_met(self):
        r, doc = self.run_it(self.make(gain_cx=39.5))
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertIn("| gain | `benA.gain_db` | >= 39 dB | 40 | 39.5 |", doc)
        self.assertIn("nowhere", doc)

    def test_stopped_run(self):
        for log in ("Error: The operating point could not be simulated successfully.\n", ""):
            r, doc = self.run_it(self.make(gain_cx=39.5, log_b_cx=log))
            self.assertEqual(r.returncode, 1, repr(log))
            self.assertIn("| (run) | ran | **STOPPED** |", doc)
            self.assertIn("- benB at cx: the run stopped", doc)

    def test_missing_or_garbled_fails(self):
        d = self.make()
        os.remove(f"{d}/cx/spec/benB/cx/run.log")
        r, doc = self.run_it(d)
        self.assertEqual(r.returncode, 2)
        self.assertIsNone(doc)
        r, doc = self.run_it(self.make(log_b_cx="x_mv = abc\n"))
        self.assertEqual(r.returncode, 2)
        self.assertIsNone(doc)
        d = self.make()
        os.remove(f"{d}/cx/spec/table.md")
        self.assertEqual(self.run_it(d)[0].returncode, 2)


if __name__ == "__main__":
    unittest.main()
