#!/usr/bin/env python3
"""Tests of layout/latchup.py (run with $PYTHON_EXE, which has klayout.db)"""
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))
import kit  # noqa: E402

LATCHUP = ROOT / "layout" / "latchup.py"
PATCH = ROOT / "tests" / "faults" / "gm_cascode_tie_removed.patch"
ACTIV, PSD, NWELL, CONT = "activ", "psd", "nwell", "cont"


def box(cell, layer, x1, y1, x2, y2):
    """kit.box in um."""
    kit.box(cell, layer, *(round(v * 1000) for v in (x1, y1, x2, y2)))


def sub_tie(cell, x, y):
    """A contacted pSD tie, 0.3 um square, lower left at (x, y)."""
    box(cell, ACTIV, x, y, x + 0.3, y + 0.3)
    box(cell, PSD, x - 0.1, y - 0.1, x + 0.4, y + 0.4)
    box(cell, CONT, x + 0.07, y + 0.07, x + 0.23, y + 0.23)


def nplus(cell, x1, y1, x2, y2):
    box(cell, ACTIV, x1, y1, x2, y2)


class Latchup(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.dir)

    def layout(self, draw, name="t.gds"):
        ly = kit.new_layout()
        draw(ly.create_cell("top"))
        path = os.path.join(self.dir, name)
        ly.write(path)
        return path

    def run_check(self, path):
        p = subprocess.run([sys.executable, str(LATCHUP), path], capture_output=True, text=True,
                           timeout=300)
        return p.returncode, p.stdout + p.stderr

    def worst(self, out, rule):
        m = re.search(rf"^{re.escape(rule)}: \d+ regions, worst distance to a tie ([\d.]+|inf) um",
                      out, re.M)
        self.assertIsNotNone(m, out)
        return float(m.group(1))

    def test_known_distance_met(self):
        # strip's far edge 18.7 um from the tie's right edge
        rc, out = self.run_check(self.layout(lambda c: (sub_tie(c, 0, 0), nplus(c, 5, 0, 19, 0.3))))
        self.assertEqual(rc, 0, out)
        self.assertAlmostEqual(self.worst(out, "LU.b"), 18.7, delta=0.01)
        self.assertIn("LU.b: 1 regions", out)

    def test_known_distance_missed(self):
        rc, out = self.run_check(self.layout(lambda c: (sub_tie(c, 0, 0), nplus(c, 5, 0, 21, 0.3))))
        self.assertEqual(rc, 1, out)
        self.assertAlmostEqual(self.worst(out, "LU.b"), 20.7, delta=0.01)
        self.assertRegex(out, r"LU\.b: .* MISSED")

    def test_far_part_of_a_near_region(self):
        # one strip from 1 to 25 um: near at one end, 24.7 um away at the other
        rc, out = self.run_check(self.layout(lambda c: (sub_tie(c, 0, 0), nplus(c, 1, 0, 25, 0.3))))
        self.assertEqual(rc, 1, out)
        self.assertAlmostEqual(self.worst(out, "LU.b"), 24.7, delta=0.01)
        m = re.search(r"LU\.b: .* at \(([\d.]+), ([\d.]+)\)", out)
        self.assertIsNotNone(m, out)
        self.assertAlmostEqual(float(m.group(1)), 25, delta=0.01)

    def test_diagonal_is_euclidean(self):
        # a point 14 / 15 um across and up from the tie's corner: 19.80 / 21.21 um
        for d, rc_want, want in ((14, 0, 19.799), (15, 1, 21.213)):
            rc, out = self.run_check(self.layout(
                lambda c: (sub_tie(c, 0, 0), nplus(c, 0.3 + d - 0.2, 0.3 + d - 0.2, 0.3 + d, 0.3 + d))))
            self.assertEqual(rc, rc_want, out)
            self.assertAlmostEqual(self.worst(out, "LU.b"), want, delta=0.01)

    def test_worst_of_two_both_orders(self):
        # devices 12 and 18 um from the tie, on either side, then swapped
        for left, right in ((12, 18), (18, 12)):
            rc, out = self.run_check(self.layout(lambda c: (
                sub_tie(c, 0, 0), nplus(c, -left, 0, 1 - left, 0.3),
                nplus(c, 0.3 + right - 1, 0, 0.3 + right, 0.3))))
            self.assertEqual(rc, 0, out)
            self.assertAlmostEqual(self.worst(out, "LU.b"), 18, delta=0.01)
            self.assertIn("LU.b: 2 regions", out)

    def test_nearest_of_two_ties(self):
        # ties 40 um apart, device 10.3 to 10 um from one and 29.7 to 30 from the other
        rc, out = self.run_check(self.layout(lambda c: (
            sub_tie(c, 0, 0), sub_tie(c, 40.3, 0), nplus(c, 30, 0, 30.3, 0.3))))
        self.assertEqual(rc, 0, out)
        self.assertAlmostEqual(self.worst(out, "LU.b"), 10.3, delta=0.01)

    def test_uncontacted_tie_is_no_tie(self):
        def draw(c):
            box(c, ACTIV, 0, 0, 0.3, 0.3)
            box(c, PSD, -0.1, -0.1, 0.4, 0.4)
            nplus(c, 2, 0, 3, 0.3)
        rc, out = self.run_check(self.layout(draw))
        self.assertEqual(rc, 1, out)
        self.assertEqual(self.worst(out, "LU.b"), float("inf"))

    def test_well_side(self):
        # P+ in NWell to a contacted nSD tie in the same well: 17.7 met, 20.7 missed;
        # a pSD tie inside the well is no well tie
        def draw(far, psd_tie=False):
            def f(c):
                box(c, NWELL, -2, -2, far + 2, 2.3)
                box(c, ACTIV, 0, 0, 0.3, 0.3)
                box(c, CONT, 0.07, 0.07, 0.23, 0.23)
                if psd_tie:
                    box(c, PSD, -0.1, -0.1, 0.4, 0.4)
                box(c, ACTIV, 5, 0, far, 0.3)
                box(c, PSD, 4.9, -0.1, far + 0.1, 0.4)
            return f
        rc, out = self.run_check(self.layout(draw(18)))
        self.assertEqual(rc, 0, out)
        self.assertAlmostEqual(self.worst(out, "LU.a"), 17.7, delta=0.01)
        rc, out = self.run_check(self.layout(draw(21)))
        self.assertEqual(rc, 1, out)
        self.assertRegex(out, r"LU\.a: .* MISSED")
        rc, out = self.run_check(self.layout(draw(18, psd_tie=True)))
        self.assertEqual(rc, 1, out)
        self.assertEqual(self.worst(out, "LU.a"), float("inf"))

    def test_missing_file_fails(self):
        rc, out = self.run_check(os.path.join(self.dir, "none.gds"))
        self.assertEqual(rc, 2, out)

    def test_garbled_file_fails(self):
        path = os.path.join(self.dir, "bad.gds")
        pathlib.Path(path).write_bytes(b"\x00\x06\x00\x02garbled layout\x00" * 8)
        rc, out = self.run_check(path)
        self.assertEqual(rc, 2, out)

    def test_no_activ_fails(self):
        rc, out = self.run_check(self.layout(lambda c: box(c, NWELL, 0, 0, 5, 5)))
        self.assertEqual(rc, 2, out)

    def test_two_top_cells_fail(self):
        def draw(c):
            sub_tie(c, 0, 0)
            other = c.layout().create_cell("other")
            sub_tie(other, 0, 0)
        rc, out = self.run_check(self.layout(draw))
        self.assertEqual(rc, 2, out)

    def test_planted_missing_tie_caught(self):
        # the core drawn from a copy of layout/ with the planted patch
        work = pathlib.Path(self.dir) / "tree"
        shutil.copytree(ROOT / "layout", work / "layout",
                        ignore=shutil.ignore_patterns("__pycache__"))
        subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=work, check=True)
        gds = str(work / "core.gds")
        subprocess.run([sys.executable, "layout/tomeli_core.py", gds], cwd=work, check=True,
                       capture_output=True, timeout=300)
        rc, out = self.run_check(gds)
        self.assertEqual(rc, 1, out)
        self.assertRegex(out, r"LU\.b: .* MISSED")
        self.assertGreater(self.worst(out, "LU.b"), 20.5)


if __name__ == "__main__":
    unittest.main()
