# Latch-up tie distances
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import L  # noqa: E402

LIMIT = 20.0        # um, LU.a and LU.b
STEP = 0.005        # um, worst distance resolution
SIDES = 512         # circle's polygon, inscribed: reach under-drawn by 0.8 nm at 20 um


def regions(path):
    """Activ, pSD, NWell and Cont of the file's one top cell, merged."""
    ly = db.Layout()
    ly.read(path)
    tops = ly.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells")
    top = tops[0]

    def r(ld):
        li = ly.find_layer(*ld)
        return (db.Region(top.begin_shapes_rec(li)) if li is not None else db.Region()).merged()
    return ly.dbu, r(L["activ"]), r(L["psd"]), r(L["nwell"]), r(L["cont"])


def reach(ties, d):
    """All points within d (dbu) of a tie."""
    circle = db.Polygon([db.Point(round(d * math.cos(2 * math.pi * k / SIDES)),
                                  round(d * math.sin(2 * math.pi * k / SIDES)))
                         for k in range(SIDES)])
    out = db.Region()
    for p in ties.each():
        out.insert(p.minkowski_sum(circle, False))
    return out.merged()


def worst(dev, ties, dbu):
    """Largest distance (um) from a part of dev to the nearest tie, and where it is."""
    if dev.is_empty():
        return 0.0, None
    if ties.is_empty():
        return math.inf, dev.bbox().center().to_dtype(dbu)
    lo, hi = 0, round(2 * LIMIT / dbu)
    while not (dev - reach(ties, hi)).is_empty():
        lo, hi = hi, 2 * hi
    far = dev
    while hi - lo > STEP / dbu:
        mid = (lo + hi) // 2
        left = dev - reach(ties, mid)
        if left.is_empty():
            hi = mid
        else:
            lo, far = mid, left
    return hi * dbu, far.bbox().center().to_dtype(dbu)


def rules(path):
    """(rule, devices, worst um, where) for LU.a and LU.b."""
    dbu, act, psd, nw, cont = regions(path)
    if act.is_empty():
        raise ValueError(f"{path}: no Activ")
    pplus_nw = act & psd & nw                       # P+Activ inside NWell
    nw_tie = ((act & nw) - psd).interacting(cont)   # nSD-NWell tie
    nplus = (act - psd) - nw                        # N+Activ outside NWell
    sub_tie = ((act & psd) - nw).interacting(cont)  # pSD substrate tie
    out = []
    for name, dev, ties in (("LU.a", pplus_nw, nw_tie), ("LU.b", nplus, sub_tie)):
        d, at = worst(dev, ties, dbu)
        out.append((name, dev.count(), d, at))
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: latchup.py LAYOUT.gds")
        return 2
    try:
        found = rules(argv[1])
    except Exception as e:          # unreadable, missing or empty layout
        print(f"latchup: {e}")
        return 2
    bad = 0
    for name, n, d, at in found:
        where = f" at ({at.x:.3f}, {at.y:.3f})" if at else ""
        ok = d <= LIMIT
        bad += not ok
        print(f"{name}: {n} regions, worst distance to a tie {d:.3f} um{where}, "
              f"limit {LIMIT} um: {'met' if ok else 'MISSED'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
