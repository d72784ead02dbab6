# Trim DAC array (tomeli_dac)
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import Array  # noqa: E402

PORTS = ["VDD", "VSS", "OUT", "D0", "D1", "D2", "D3", "D4", "D5", "IREF"]
U = 10000          # unit segment length, nm
UW = 750           # unit width, nm


def unit_order():
    """Unit columns, left to right: each bit's units in mirror pairs about the centre spine
    (bit 0's single unit next to it), the sink reference NB (one of its four the diode on vbn)
    and the source copy NC likewise."""
    pairs = {"x1": 1, "x2": 2, "x3": 4, "x4": 8, "x5": 16, "nbx": 2, "xnc": 2}
    done = {g: 0 for g in pairs}
    slots = []
    for s in range(35):                # centre outwards: the group furthest behind its share
        g = max(pairs, key=lambda g: (pairs[g] * (s + 1) / 35 - done[g], pairs[g]))
        done[g] += 1
        slots.append(g)
    right = ["x0"] + slots
    right[right.index("nbx")] = "vbn"
    return list(reversed(slots)), right


def _lefts(arrays, gap=600):
    """Left edges of arrays placed in a row as kit.place puts them (one kind)."""
    x, out = 0, []
    for a in arrays:
        out.append(x)
        x += a.draw(kit._scratch(), 0, 0, "VSS")[1] + gap
    return out


def build(ly):
    cell = ly.create_cell("tomeli_dac")
    left, right = unit_order()
    # units: eight W=0.75u L=10u gates on vbn; drains (bottom) to their net, sources to VSS
    a1 = Array("n", "vbn", [U] * 8).tap().dummy(UW, "VSS")
    for n in left:
        a1.col(UW, [n, "VSS"])
    a1.spine().tap().spine()
    for n in right:
        a1.col(UW, [n, "VSS"])
    a1.dummy(UW, "VSS").tap()
    # NMOS cascodes on vcn: replica, source copy (its source at the top), bits 0..5
    a2 = Array("n", "vcn", [4000]).tap().spine().col(150, ["vcn", "vm"])
    for _ in range(4):
        a2.col(150, ["vp2", "xnc"])
    for k in range(6):
        for _ in range(2 ** k):
            a2.col(150, [f"y{k}", "OUT"])
    a2.tap()
    # T-switches: y (to the cascode) at the bottom, x (to the units) at the top
    sw = []
    for k in range(6):
        s = Array("n", f"D{k}", [130, 130], cut=[True])
        if k % 3 == 0:
            s.tap()
        sw.append(s.spine().col(150, [f"y{k}", f"m{k}", f"x{k}"]))
    # PMOS: source copies on vp2 (diode in the middle), cascodes on vcp, pull-ups
    b1 = Array("p", "vp2", [U]).tap().spine()
    for n in ["z"] * 4 + ["vp2"] + ["z"] * 4:
        b1.col(2000, ["VDD", n])
    b2 = Array("p", "vcp", [2000]).tap().spine().col(150, ["zr", "vcp"])
    for _ in range(4):
        b2.col(150, ["zb", "nbt"])
    for _ in range(32):
        b2.col(150, ["z", "OUT"])
    b2.tap()
    sp = [Array("p", f"D{k}", [1000]).spine().col(150, ["VDD", f"m{k}"]) for k in range(6)]
    sp[-1].tap()
    # bias stacks, each one diffusion column per segment, joined in series; two of them end at
    # the top, which packs the channels tighter
    nef = (Array("n", "IREF", [U]).tap().spine().chain(150, 6, "VSS", "vcp")
           .chain(150, 6, "VSS", "gp", down=True))
    ma = Array("n", "IREF", [8000]).spine().chain(550, 6, "VSS", "vbp", down=True)
    vbt = Array("n", "gn", [U]).spine().chain(UW, 8, "VSS", "vm").col(7500, ["vm", "gn"]).tap()
    # PA's two units about PB, one unit
    pab = (Array("p", "vbp", [U]).tap().spine().chain(500, 2, "VDD", "vcn")
           .chain(500, 2, "VDD", "gn"))
    for n in ["vbp", "zb", "vbp"]:
        pab.col(1000, ["VDD", n])
    # NB's cascodes, as the bits' but apart from their array (stubs would cross)
    ncb = Array("n", "vcn", [4000]).spine()
    for _ in range(3):
        ncb.col(150, ["nbt", "nbx"])
    # level shift, in the 4 um band
    shift = Array("n", "nbt", [4000]).spine().chain(150, 20, "vbn", "nbt").tap()
    pzt = Array("p", "gp", [U]).spine().chain(150, 5, "VDD", "zr").col(2000, ["zr", "gp"]).tap()
    # bands from the bottom: the short NMOS, the units, everything 10 um long, the short PMOS
    # (each bit's pull-up over its switch)
    bands = [
        [(a2, "VSS")] + [(s, "VSS") for s in sw] + [(ncb, "VSS"), (shift, "VSS")],
        [(a1, "VSS")],
        [(b1, "VDD"), (pab, "VDD"), (pzt, "VDD"), (nef, "VSS"), (ma, "VSS"), (vbt, "VSS")],
        [(b2, "VDD")] + [(s, "VDD", x) for s, x in zip(sp, _lefts([a2] + sw)[1:])],
    ]
    # the 10 um band packed as the Gm's arrays (each keeps its own clearance)
    w, h, spines = kit.place(cell, bands, gap=[600, 600, 0, 600], ports=PORTS)
    # pins on metal4 over a via3 at the top of each port's spine
    for n in PORTS:
        sx, a, b = spines[n]
        kit.spine_pin(cell, sx, b - 400, n)
    return cell


if __name__ == "__main__":
    kit.write_main(build, "build/gds/tomeli_dac.gds")
