#!/usr/bin/env python3
"""Flow figures from the route and timing reports"""
import re
import sys

DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
DRT_DONE = "[INFO DRT-0198] Complete detail routing."
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


class Unread(Exception):
    pass


def read(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            return f.read()
    except OSError as e:
        raise Unread(f"{path}: {e.strerror}")


def route_violations(log_text, drc_text):
    """Violations left by detailed routing: the last count in its log, and the
    markers in its report; the larger of the two."""
    if DRT_DONE not in log_text:
        raise Unread("route log: detailed routing did not complete")
    counts = [int(m.group(1)) for m in map(DRT_COUNT.search, log_text.splitlines()) if m]
    if not counts:
        raise Unread("route log: no violation count")
    markers = len(re.findall(r"(?m)^violation type: ", drc_text))
    if drc_text.strip() and markers == 0:
        raise Unread("route DRC report: unreadable")
    return max(counts[-1], markers)


def worst_slacks(text, corner):
    """Worst setup (max) and hold (min) slack in an OpenSTA report of one corner."""
    lines = text.splitlines()
    if f"== corner {corner}" not in lines:
        raise Unread(f"{corner} report: not the {corner} corner")
    for l in lines:
        if re.match(r"^\[?(ERROR|Error)", l):
            raise Unread(f"{corner} report: {l.strip()}")
    try:
        i, j = lines.index("== check_setup"), lines.index("== paths")
    except ValueError:
        raise Unread(f"{corner} report: incomplete")
    unclean = [l.strip() for l in lines[i + 1:j] if l.strip()]
    if unclean:
        raise Unread(f"{corner} report: constraints incomplete: {unclean[0]}")
    slack = {"max": [], "min": []}
    kind = None
    for l in lines[j + 1:]:
        m = PATH_TYPE.match(l)
        if m:
            kind = m.group(1)
            continue
        if "slack (" in l:
            m = SLACK.match(l)
            if not m or kind is None:
                raise Unread(f"{corner} report: unread slack line {l.strip()!r}")
            value, verdict = float(m.group(1)), m.group(2)
            if (value < 0) != (verdict == "VIOLATED"):
                raise Unread(f"{corner} report: slack {value} marked {verdict}")
            slack[kind].append(value)
            kind = None
    for kind, name in (("max", "setup"), ("min", "hold")):
        if not slack[kind]:
            raise Unread(f"{corner} report: no {name} path")
    return min(slack["max"]), min(slack["min"])


def main(argv):
    if len(argv) != 5:
        print("usage: figures.py ROUTE_LOG DRC_REPORT SLOW_REPORT FAST_REPORT", file=sys.stderr)
        return 2
    try:
        route = route_violations(read(argv[1]), read(argv[2]))
        setup_slow, hold_slow = worst_slacks(read(argv[3]), "slow")
        setup_fast, hold_fast = worst_slacks(read(argv[4]), "fast")
    except Unread as e:
        print(f"figures.py: {e}", file=sys.stderr)
        return 1
    print(f"route_violations = {route}")
    print(f"setup_slack_slow_ns = {setup_slow:.4f}")
    print(f"setup_slack_fast_ns = {setup_fast:.4f}")
    print(f"hold_slack_slow_ns = {hold_slow:.4f}")
    print(f"hold_slack_fast_ns = {hold_fast:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
