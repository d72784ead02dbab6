"""Tests of the model bench's planted input offset (SIGNOFF_VOS)."""
import os
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
from bench import BenchError  # noqa: E402

CASES = ROOT / "tests/cases"
CORE = (CASES / "vos_core.spice").read_text()


class Plant(unittest.TestCase):
    def test_known_core(self):
        self.assertEqual(bench.plant_offset(CORE, 4.5e-3),
                         (CASES / "vos_core_planted.spice").read_text())

    def test_schematic_gm(self):
        text = (CASES / "vos_gm.spice").read_text()
        out = bench.plant_offset(text, -2e-3).split("\n")
        moved = [line.split()[0] for line in out if " gp_vos " in line and line[0] == "X"]
        self.assertEqual(moved, ["XMP1", "XMP2", "XMP3", "XMP4", "XKP1", "XKP2", "XKP3", "XKP4"])
        self.assertIn("Vgp_vos gp_vos gp DC -0.002", out)
        self.assertLess(out.index("Vgp_vos gp_vos gp DC -0.002"), out.index(".ends tomeli_gm"))
        self.assertEqual(len(out), len(text.split("\n")) + 1)

    def test_seven_or_nine_fail(self):
        lines = CORE.split("\n")
        pair = "X3 xgm_p1 xgm_gp xgm_p2 VSS sg13_lv_nmos w=1u l=10u"
        seven = "\n".join(line for line in lines if line != pair)
        nine = CORE.replace(pair, pair + "\nX13 xgm_p9 xgm_gp xgm_p2 VSS sg13_lv_nmos w=1u l=10u")
        for text in (seven, nine, ""):
            with self.assertRaises(BenchError):
                bench.plant_offset(text, 4.5e-3)

    def test_node_taken_fails(self):
        with self.assertRaises(BenchError):
            bench.plant_offset(CORE.replace("Cw1 xgm_gp", "Cw1 xgm_gp_vos"), 4.5e-3)


class Netlist(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.env = {"SIGNOFF_NETLIST": str(CASES / "vos_core.spice"),
                    "SIGNOFF_DIR": self.dir.name}

    def tearDown(self):
        self.dir.cleanup()

    def netlist(self, **more):
        env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_VOS"}
        with mock.patch.dict(os.environ, {**env, **self.env, **more}, clear=True):
            return bench.netlist()

    def test_absent_leaves_path(self):
        self.assertEqual(self.netlist(), str(CASES / "vos_core.spice"))
        self.assertEqual(os.listdir(self.dir.name), [])

    def test_present_writes_copy(self):
        path = self.netlist(SIGNOFF_VOS="4.5e-3")
        self.assertEqual(path, os.path.join(self.dir.name, "cells_vos.spice"))
        self.assertEqual(pathlib.Path(path).read_text(),
                         (CASES / "vos_core_planted.spice").read_text())

    def test_garbled_fails(self):
        for text in ("", "4.5 mV", "4.5e-3x", "nan", "inf", "-inf"):
            with self.assertRaises(BenchError, msg=text):
                self.netlist(SIGNOFF_VOS=text)

    def test_missing_netlist_fails(self):
        self.env["SIGNOFF_NETLIST"] = os.path.join(self.dir.name, "none.spice")
        with self.assertRaises(BenchError):
            self.netlist(SIGNOFF_VOS="4.5e-3")
        del self.env["SIGNOFF_NETLIST"]
        with self.assertRaises(BenchError):
            self.netlist(SIGNOFF_VOS="4.5e-3")


if __name__ == "__main__":
    unittest.main()
