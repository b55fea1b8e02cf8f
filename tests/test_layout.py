"""Tests of the layout script's reading of device sizes (layout/draw.tcl, lay::spice_sizes), run in
tclsh: a known answer from a small netlist in xschem's form, and a missing or empty input, which must
fail."""

import os
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "layout_sizes.spice")


def sizes(path):
    """lay::spice_sizes of PATH as {name: [type, W, L, nf]}; raises CalledProcessError on a Tcl error."""
    script = (f"source {{{os.path.join(ROOT, 'layout', 'draw.tcl')}}}\n"
              f"dict for {{k v}} [lay::spice_sizes {{{path}}}] {{ puts \"$k $v\" }}\n")
    # a script file, not stdin: tclsh exits 1 on an error only then
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as fh:
        fh.write(script)
    try:
        out = subprocess.run(["tclsh", fh.name], capture_output=True, text=True, check=True).stdout
    finally:
        os.unlink(fh.name)
    return {f[0]: f[1:] for f in (line.split() for line in out.splitlines())}


class SpiceSizes(unittest.TestCase):
    def test_known_answer(self):
        s = sizes(CASE)
        self.assertEqual(s["MA"], ["nfet_01v8_lvt", "40", "2", "2"])
        # W and nf on continuation lines; nf 1 where given, L=20 not the 0.42 of W
        self.assertEqual(s["MB"], ["pfet_01v8", "0.42", "20", "1"])
        self.assertEqual(s["C1"], ["cap_mim_m3_1", "12", "12", "1"])
        self.assertEqual(s["R1"], ["res_high_po", "0.35", "400", "1"])
        # a line that is no kit device is not read
        self.assertEqual(sorted(s), ["C1", "MA", "MB", "R1"])

    def test_missing_file_fails(self):
        with self.assertRaises(subprocess.CalledProcessError):
            sizes(os.path.join(ROOT, "tests", "cases", "no_such_netlist.spice"))

    def test_no_devices_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as fh:
            fh.write("* nothing here\n.subckt t A B\nR1 A B 1k\n.ends\n")
        try:
            with self.assertRaises(subprocess.CalledProcessError):
                sizes(fh.name)
        finally:
            os.unlink(fh.name)


if __name__ == "__main__":
    unittest.main()
