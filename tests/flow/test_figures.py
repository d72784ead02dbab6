#!/usr/bin/env python3
"""Tests of flow/figures.py"""
import pathlib
import subprocess
import sys
import tempfile
import unittest

HERE = pathlib.Path(__file__).resolve().parent
# route.log (its DRT lines), slow.rpt, fast.rpt: flow/run.sh, the run of doc/flow.md;
# drc_three.rpt: the first three markers of a one-iteration detailed route of that design
FIGURES = HERE.parent.parent / "flow" / "figures.py"
ROUTE = (HERE / "route.log").read_text()
SLOW = (HERE / "slow.rpt").read_text()
FAST = (HERE / "fast.rpt").read_text()
CLEAN = (HERE / "drc_clean.rpt").read_text()
THREE = (HERE / "drc_three.rpt").read_text()

# slacks in slow.rpt, in report order: setup 30516.5312, 6103.2485, 24412.8223;
# hold 0.6527, 0.3970
SLOW_SETUP, SLOW_HOLD = "6103.2485", "0.3970"


def path(kind, slack, verdict="MET"):
    """One report_checks path with only what the reader uses."""
    return (f"Startpoint: a\nEndpoint: b\nPath Group: CLK\nPath Type: {kind}\n\n"
            f"                                 1.0000   data arrival time\n"
            f"{slack:>40}   slack ({verdict})\n\n")


def report(corner, *paths, setup=""):
    return f"== corner {corner}\n== check_setup\n{setup}== paths\n" + "".join(paths)


class Figures(unittest.TestCase):
    def run_figures(self, route=ROUTE, drc=CLEAN, slow=SLOW, fast=FAST, missing=None):
        with tempfile.TemporaryDirectory() as d:
            files = []
            for name, text in (("route.log", route), ("drc.rpt", drc),
                               ("slow.rpt", slow), ("fast.rpt", fast)):
                p = pathlib.Path(d) / name
                if name != missing:
                    p.write_text(text)
                files.append(str(p))
            run = subprocess.run([sys.executable, str(FIGURES), *files],
                                 capture_output=True, text=True, timeout=60)
        figs = {}
        for line in run.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figs[name] = value
        return run.returncode, figs, run.stderr

    def ok(self, **kw):
        rc, figs, err = self.run_figures(**kw)
        self.assertEqual(rc, 0, err)
        return figs

    def fails(self, **kw):
        rc, figs, _ = self.run_figures(**kw)
        self.assertEqual(rc, 1)
        self.assertEqual(figs, {}, "a failed read must print no figure")

    # known reports
    def test_known(self):
        self.assertEqual(self.ok(), {
            "route_violations": "0",
            "setup_slack_slow_ns": SLOW_SETUP, "setup_slack_fast_ns": "6103.4565",
            "hold_slack_slow_ns": SLOW_HOLD, "hold_slack_fast_ns": "0.1355"})

    def test_corners_not_swapped(self):
        self.fails(slow=FAST, fast=SLOW)

    # signs
    def test_negative_hold(self):
        slow = report("slow", path("max", "5.0000"), path("min", "-0.0123", "VIOLATED"))
        figs = self.ok(slow=slow)
        self.assertEqual(figs["hold_slack_slow_ns"], "-0.0123")
        self.assertEqual(figs["setup_slack_slow_ns"], "5.0000")

    def test_negative_setup(self):
        fast = report("fast", path("max", "-2.5000", "VIOLATED"), path("min", "0.2000"))
        self.assertEqual(self.ok(fast=fast)["setup_slack_fast_ns"], "-2.5000")

    def test_sign_against_verdict(self):
        self.fails(slow=report("slow", path("max", "-1.0000", "MET"), path("min", "0.1")))
        self.fails(slow=report("slow", path("max", "1.0000", "VIOLATED"), path("min", "0.1")))

    # the worst of two, both orders
    def test_worst_setup_both_orders(self):
        a, b = path("max", "7.0000"), path("max", "2.0000")
        h = path("min", "0.3000")
        self.assertEqual(self.ok(slow=report("slow", a, b, h))["setup_slack_slow_ns"], "2.0000")
        self.assertEqual(self.ok(slow=report("slow", b, a, h))["setup_slack_slow_ns"], "2.0000")

    def test_worst_hold_both_orders(self):
        s = path("max", "9.0000")
        a, b = path("min", "0.4000"), path("min", "-0.0500", "VIOLATED")
        self.assertEqual(self.ok(fast=report("fast", s, a, b))["hold_slack_fast_ns"], "-0.0500")
        self.assertEqual(self.ok(fast=report("fast", s, b, a))["hold_slack_fast_ns"], "-0.0500")

    def test_route_worst_of_log_and_report(self):
        self.assertEqual(self.ok(drc=THREE)["route_violations"], "3")
        five = ROUTE.replace("Number of violations = 0.", "Number of violations = 5.")
        self.assertEqual(self.ok(route=five, drc=THREE)["route_violations"], "5")
        self.assertEqual(self.ok(route=five)["route_violations"], "5")

    def test_route_last_count(self):
        # 116, 45, 23 come before the final 0
        self.assertEqual(self.ok()["route_violations"], "0")

    # missing or garbled input
    def test_missing_files(self):
        for name in ("route.log", "drc.rpt", "slow.rpt", "fast.rpt"):
            with self.subTest(name=name):
                self.fails(missing=name)

    def test_empty_reports(self):
        self.fails(slow="")
        self.fails(route="")

    def test_garbled_slack(self):
        self.fails(slow=SLOW.replace(f"{SLOW_HOLD}   slack (MET)", "INF   slack (MET)"))
        self.fails(slow=SLOW.replace(f"{SLOW_SETUP}   slack (MET)", "6103.2x85   slack (MET)"))

    def test_no_hold_path(self):
        self.fails(fast=report("fast", path("max", "1.0000")))

    def test_unclean_constraints(self):
        setup = "Warning: There is 1 input port missing set_input_delay.\n  RST_N\n"
        self.fails(slow=report("slow", path("max", "1.0"), path("min", "0.1"), setup=setup))

    def test_sta_error(self):
        self.fails(fast=FAST + "[ERROR STA-0000] read_spef failed.\n")

    def test_route_incomplete(self):
        self.fails(route=ROUTE.replace("[INFO DRT-0198] Complete detail routing.", ""))

    def test_route_no_count(self):
        self.fails(route="\n".join(l for l in ROUTE.splitlines() if "DRT-0199" not in l))

    def test_garbled_drc_report(self):
        self.fails(drc="markers lost\n")

    def test_wrong_arguments(self):
        run = subprocess.run([sys.executable, str(FIGURES)], capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(run.stdout, "")


if __name__ == "__main__":
    unittest.main(verbosity=2)
