"""Tests of benches/logic/leakage.sh, the cell leakage sum of tomeli_cal."""
import os
import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches/logic/leakage.sh"
CASES = ROOT / "tests/cases"
# cell_leakage_power (pW) in the kit's typical 1.2 V 25 C Liberty
INV_1, DFRBPQ_1 = 63.0032, 510.517


def run(*args):
    with tempfile.TemporaryDirectory() as d:
        env = dict(os.environ, SIGNOFF_DIR=d)
        p = subprocess.run([str(SCRIPT), *args], capture_output=True, text=True, env=env,
                           timeout=300)
    return p.returncode, p.stdout + p.stderr


def figure(out, name):
    m = re.search(rf"^{name} = ([-\d.eE+]+)", out, re.M)
    if m is None:
        raise AssertionError(f"no {name} in:\n{out}")
    return float(m.group(1))


class Leakage(unittest.TestCase):
    def test_known_netlist(self):
        rc, out = run(str(CASES / "leak_two_cells.v"))
        self.assertEqual(rc, 0, out)
        self.assertEqual(figure(out, "cells"), 2)
        self.assertEqual(figure(out, "flip_flops"), 1)
        nw = (INV_1 + DFRBPQ_1) / 1000
        self.assertAlmostEqual(figure(out, "leakage_typ_1p20V_25C"), nw, delta=0.01)
        na = re.search(r"^leakage_typ_1p20V_25C = \S+ nW, ([\d.]+) nA", out, re.M)
        self.assertIsNotNone(na, out)
        self.assertAlmostEqual(float(na.group(1)), nw / 1.2, delta=0.01)

    def test_missing_netlist_fails(self):
        rc, out = run(str(CASES / "leak_no_such_file.v"))
        self.assertNotEqual(rc, 0, out)

    def test_garbled_netlist_fails(self):
        rc, out = run(str(CASES / "leak_garbled.v"))
        self.assertNotEqual(rc, 0, out)

    def test_unknown_cell_fails(self):
        rc, out = run(str(CASES / "leak_unknown_cell.v"))
        self.assertNotEqual(rc, 0, out)


if __name__ == "__main__":
    unittest.main()
