# Transconductor core (tomeli_core)
import itertools
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dac  # noqa: E402
import kit  # noqa: E402

BUS = 800           # metal5 bus pitch between the halves, nm
EDGE = 1000         # a half's edge to the nearest bus
CLEAR = 800         # least x between a riser and another net's riser or via
SUB = 310           # XRG's pSD and EXTBlock to a half's pSD or well (EXTB.c)
# XRG: 17 segments of 70 um across the core, 1208.9 um along its path
RG = {"w": "0.5u", "l": "70u", "b": "16"}
# top-level net: the pins that it joins, as (part, pin); part r is XRG, its ends lo (the DAC's
# side) and hi
JOIN = {"VDD": [("d", "VDD"), ("g", "VDD")], "VSS": [("d", "VSS"), ("g", "VSS")],
        "OUT": [("d", "OUT"), ("g", "OUT")], "IGM": [("d", "IREF"), ("r", "lo")],
        "IGMG": [("r", "hi"), ("g", "IGM")]}
INNER = {"IGMG"}    # no pin


def build(ly):
    top = ly.create_cell("tomeli_core")
    d = dac.build(ly)
    db_ = d.bbox()
    halves = {"d": (d, db.Trans(0, 0))}
    where, y0 = {}, db_.top + 2 * EDGE + (len(JOIN) - 1) * BUS
    if os.path.exists(os.path.join(os.path.dirname(os.path.abspath(__file__)), "gm.py")):
        import gm
        g = gm.draw(ly)
        gb = g.bbox()
        # XRG turned to run across, over the halves' channels but clear of their devices
        kit.pcells()
        r = ly.create_cell("rppd", "SG13_dev", RG)
        rb = r.bbox().transformed(db.Trans(1, False, 0, 0))
        lo = _devices(d).top + SUB
        rt = db.Trans(1, False, (db_.left + db_.right - rb.left - rb.right) // 2, lo - rb.bottom)
        top.insert(db.CellInstArray(r.cell_index(), rt))
        tips = sorted((p.bbox().transformed(rt) for p in
                       db.Region(r.begin_shapes_rec(ly.layer(*kit.PIN["metal1"]))).each()),
                      key=lambda b: b.bottom)
        where[("r", "lo")], where[("r", "hi")] = ("metal1", tips[0]), ("metal1", tips[-1])
        # mirrored above the DAC: both halves' pins (their top edges) face the gap between
        # them, where metal4 risers and metal5 buses join them
        y0 = max(y0, lo + rb.height() + SUB - (gb.top - _devices(g).top))
        halves["g"] = (g, db.Trans(db.Trans.M0, db_.left - gb.left, y0 + gb.top))
    for c, t in halves.values():
        top.insert(db.CellInstArray(c.cell_index(), t))
    for h, (c, t) in halves.items():
        for n, (m, b) in kit.pins(c).items():
            where[(h, n)] = (m, b.transformed(t))
    joins = {net: [where[e] for e in ends if e in where] for net, ends in JOIN.items()}
    joins = {net: got for net, got in joins.items() if len(got) > 1}
    y1 = (db_.top + y0 - (len(joins) - 1) * BUS) // 2     # buses centred in the gap
    order = _order(joins, y1)
    done = set()
    for net, ends in JOIN.items():
        done.update(e for e in ends if e in where and net in joins)
    for k, net in enumerate(order):
        yb = y1 + k * BUS
        xs = []
        for m, b in joins[net]:
            cx, cy = b.center().x, b.center().y
            kit.stack(top, cx, cy, m, "metal4")
            kit.wire(top, "metal4", cx, cy, cx, yb, 300)
            kit.stack(top, cx, yb, "metal4", "metal5")
            xs.append(cx)
        kit.wire(top, "metal5", min(xs), yb, max(xs), yb, 400)
        if net not in INNER:
            kit.pin(top, "metal5", min(xs) - 200, yb - 200, min(xs) + 600, yb + 200, net)
    # the other ports: a label over the half's own pin
    for (h, n), (m, b) in where.items():
        if (h, n) not in done:
            kit.pin(top, m, b.left, b.bottom, b.right, b.top, n)
    return top


def _devices(c):
    """Box of a half's wells, implants and devices."""
    ly = c.layout()
    b = db.Box()
    for n in ("nwell", "psd", "activ", "gatpoly"):
        li = ly.find_layer(*kit.L[n])
        if li is not None:
            b += c.bbox(li)
    return b


def _order(joins, y1):
    """Bus order (from the DAC up) in which no riser passes near another net's riser or via."""
    for order in itertools.permutations(joins):
        yb = {n: y1 + k * BUS for k, n in enumerate(order)}
        seg = [(n, b.center().x, min(b.center().y, yb[n]), max(b.center().y, yb[n]))
               for n in order for m, b in joins[n]]
        if all(abs(xa - xb) >= CLEAR or ya2 < yb1 - CLEAR or yb2 < ya1 - CLEAR
               for (na, xa, ya1, ya2), (nb, xb, yb1, yb2) in itertools.combinations(seg, 2)
               if na != nb):
            return order
    raise RuntimeError("no bus order keeps the risers apart")


if __name__ == "__main__":
    kit.write_main(build, "build/gds/tomeli_core.gds")
