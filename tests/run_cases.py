#!/usr/bin/env python3
"""Run the measurement test cases in tests/cases/ with plain ngspice and judge them.

Each case is an ngspice deck whose header states what it must give:
    * expect NAME VALUE   the run prints "NAME = number" within 1% of VALUE (0.01 absolute
                          near zero) and no ngspice error
    * expect fail         the run must stop with an ngspice error
A case with no expectation, a missing ngspice, a time-out or an unparsed figure fails.
Cases listed in tests/known_misses (one file name and a reason a line) are run and printed
as misses but do not fail the suite.
"""
import pathlib
import re
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
CASES = HERE / "cases"
FIG = re.compile(r"^([a-z_0-9]+) = (\S*)\s*$")


def expectations(text):
    exp, fail = {}, False
    for line in text.splitlines():
        m = re.match(r"^\*\s*expect\s+(\S+)(?:\s+(\S+))?\s*$", line)
        if not m:
            continue
        if m.group(1) == "fail" and m.group(2) is None:
            fail = True
        elif m.group(2) is not None:
            exp[m.group(1)] = float(m.group(2))
        else:
            raise ValueError(f"unreadable expectation: {line!r}")
    return exp, fail


def judge(out, exp, fail):
    """Return a list of problems (empty when the case passes)."""
    errors = [l for l in out.splitlines() if "error" in l.lower()]
    if fail:
        return [] if errors else ["expected an ngspice error, got none"]
    problems = [f"ngspice error: {e.strip()}" for e in errors[:3]]
    got = {}
    for line in out.splitlines():
        m = FIG.match(line.strip())
        if m:
            try:
                got[m.group(1)] = float(m.group(2))
            except ValueError:
                problems.append(f"unparsed figure: {line.strip()!r}")
    for name, want in exp.items():
        if name not in got:
            problems.append(f"{name}: not printed")
            continue
        tol = max(0.01 * abs(want), 0.01)
        if abs(got[name] - want) > tol:
            problems.append(f"{name}: {got[name]} against {want}")
    return problems


def main():
    if shutil.which("ngspice") is None:
        print("FAIL: ngspice not found")
        return 1
    misses = {}
    km = HERE / "known_misses"
    if km.exists():
        for line in km.read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                name, _, why = line.partition(" ")
                misses[name] = why.strip()
    cases = sorted(CASES.glob("*.sp"))
    if not cases:
        print("FAIL: no test cases")
        return 1
    bad = 0
    for case in cases:
        try:
            exp, fail = expectations(case.read_text())
            if not exp and not fail:
                raise ValueError("no expectation in the header")
            run = subprocess.run(["ngspice", "-b", case.name], cwd=CASES,
                                 capture_output=True, text=True, timeout=300)
            problems = judge(run.stdout + run.stderr, exp, fail)
        except (ValueError, subprocess.TimeoutExpired) as e:
            problems = [str(e)]
        if not problems:
            print(f"pass  {case.name}")
        elif case.name in misses:
            print(f"miss  {case.name}: {'; '.join(problems)} (listed: {misses[case.name]})")
        else:
            print(f"FAIL  {case.name}: {'; '.join(problems)}")
            bad += 1
    print(f"{len(cases)} cases, {bad} failed")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
