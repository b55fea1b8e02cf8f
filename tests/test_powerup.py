"""Tests of benches/inc/nodeset_pass.sh, which writes the second pass of the power-up decks: the
deck with the power-up's end state (.ic lines from ngspice's wrnodev) included as .nodeset lines."""

import os
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "inc", "nodeset_pass.sh")

DECK = "* title\nvdd vdd 0 1.8\nr1 vdd n1 1k\n.control\nop\n.endc\n.end\n"
IC = ("* Intermediate Transient Solution\n* Recorded at simulation time: 0.25\n"
      ".ic v(vdd) = 1.8\n.ic v(xdut.vmid) = 0.8986\n")


class NodesetPass(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp()

    def write(self, name, text):
        with open(os.path.join(self.d, name), "w") as fh:
            fh.write(text)

    def run_script(self):
        return subprocess.run(["sh", SCRIPT, "run.sp", "powerup.ic", "pass2.sp"], cwd=self.d,
                              capture_output=True, text=True)

    def test_known(self):
        self.write("run.sp", DECK)
        self.write("powerup.ic", IC)
        r = self.run_script()
        self.assertEqual(r.returncode, 0, r.stderr)
        with open(os.path.join(self.d, "pass2.sp.ns")) as fh:
            self.assertEqual(fh.read(), ".nodeset v(vdd) = 1.8\n.nodeset v(xdut.vmid) = 0.8986\n")
        with open(os.path.join(self.d, "pass2.sp")) as fh:
            lines = fh.read().splitlines()
        # the deck unchanged up to its .end, with the include just before it
        self.assertEqual(lines[:-2], DECK.splitlines()[:-1])
        self.assertEqual(lines[-2:], [".include pass2.sp.ns", ".end"])

    def test_missing_or_empty_inputs_fail(self):
        self.write("run.sp", DECK)
        self.assertNotEqual(self.run_script().returncode, 0)  # no .ic file
        self.write("powerup.ic", "* Intermediate Transient Solution\n")
        self.assertNotEqual(self.run_script().returncode, 0)  # no .ic lines in it
        os.remove(os.path.join(self.d, "run.sp"))
        self.write("powerup.ic", IC)
        self.assertNotEqual(self.run_script().returncode, 0)  # no deck

    def test_deck_without_end_fails(self):
        self.write("run.sp", DECK.replace(".end\n", ""))
        self.write("powerup.ic", IC)
        self.assertNotEqual(self.run_script().returncode, 0)


if __name__ == "__main__":
    unittest.main()
