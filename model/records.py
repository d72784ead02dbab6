"""Simulation records: figures printed by ngspice and its wrdata tables."""
import math
import re

FIGURE = re.compile(r"^([a-z][a-z_0-9]*) = (\S+)\s*$")
LOOKS_LIKE_FIGURE = re.compile(r"^[a-z][a-z_0-9]* =(\s|$)")
TRANSIENT_OP = "Note: Transient op started"


def fell_back(text):
    """True when an ngspice log holds an operating point from its transient fallback."""
    return any(line.strip().startswith(TRANSIENT_OP) for line in text.splitlines())


class RecordError(Exception):
    """A record that is missing, incomplete or unreadable."""


def figures(text, required=()):
    """Every "name = number" line of an ngspice log, as a dict.

    An operating point from ngspice's transient fallback, an ngspice error line, a figure line
    whose value is no finite number, a name printed twice with two values, or a required name
    that is missing raises RecordError.
    """
    if fell_back(text):
        raise RecordError("ngspice: an operating point came from its transient fallback "
                          "(every homotopy failed), not from a dc solution")
    got = {}
    for raw in text.splitlines():
        line = raw.strip()
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise RecordError(f"ngspice: {line}")
        if not LOOKS_LIKE_FIGURE.match(line):
            continue
        m = FIGURE.match(line)
        if not m:
            raise RecordError(f"unreadable figure line: {line!r}")
        try:
            value = float(m.group(2))
        except ValueError:
            raise RecordError(f"unreadable figure line: {line!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"figure is not finite: {line!r}")
        name = m.group(1)
        if name in got and got[name] != value:
            raise RecordError(f"{name} printed twice: {got[name]} and {value}")
        got[name] = value
    missing = [n for n in required if n not in got]
    if missing:
        raise RecordError("missing figures: " + ", ".join(missing))
    return got


def table(text, columns, rows=None):
    """Rows of a wrdata file as lists of floats, checked for shape.

    columns: the number of numbers a row must hold; rows: the number of rows, if known.
    """
    out = []
    for n, raw in enumerate(text.splitlines(), 1):
        if not raw.strip():
            continue
        parts = raw.split()
        if len(parts) != columns:
            raise RecordError(f"line {n}: {len(parts)} numbers, expected {columns}")
        try:
            row = [float(p) for p in parts]
        except ValueError:
            raise RecordError(f"line {n}: unreadable number in {raw.strip()!r}") from None
        if not all(math.isfinite(v) for v in row):
            raise RecordError(f"line {n}: a number is not finite")
        out.append(row)
    if not out:
        raise RecordError("empty table")
    if rows is not None and len(out) != rows:
        raise RecordError(f"{len(out)} rows, expected {rows}")
    return out
