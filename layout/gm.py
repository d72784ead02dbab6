# Transconductor and input switches (tomeli_gmsw)
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
import kit  # noqa: E402
from kit import Array  # noqa: E402

PORTS = ["VDD", "VSS", "INP", "INN", "SHORT", "OUT", "IGM"]
GAP = 0             # between arrays: each keeps 280 nm clear past its own shapes


class Groups(Array):
    """An Array whose column groups have gate nets of their own: spine(net) names the gate of
    the group it closes or opens."""

    def spine(self, net=None):
        self.items.append(("spine", net or self.gate))
        return self

    def draw(self, cell, x0, y0, rail):
        self._nets = [it[1] for it in self.items if it[0] == "spine"]
        terms, w, h = super().draw(cell, x0, y0, rail)
        # a tall tie centres its contacts: join its metal1 to the stub's end
        for (n, x, y, d) in terms:
            if n == rail and d == "down":
                kit.box(cell, "metal1", x - kit.STUB // 2, y0 + 20, x + kit.STUB // 2, y0 + 400)
        return terms, w, h

    def _spine(self, cell, sx, y0, bars, terms):
        self.gate = self._nets.pop(0)
        super()._spine(cell, sx, y0, bars, terms)
        if self.gate in ("VDD", "VSS"):        # a dummy's gate: to the rail track below
            terms[-1] = terms[-1][:3] + ("down",)


def close_psd(cell):
    """pSD of neighbouring PMOS columns across a spine or a dummy's side, merged (pSD.b)."""
    ly = cell.layout()
    li = ly.layer(*kit.L["psd"])
    r = db.Region(cell.shapes(li)).merged()
    r = r.sized(160, 0, 2).sized(-160, 0, 2)
    cell.shapes(li).clear()
    cell.shapes(li).insert(r)


def arrays():
    """Bands from the bottom, each a list of (array, rail). Neighbouring arrays share their
    ties where no part of a device is left more than 20 um from one (LU.a, LU.b; measured by
    layout/latchup.py)."""
    # PMOS mirror, 2 x 7.5u a column: loads at the ends, K copies interleaved P N N P P N N P P N
    pm = Groups("p", "D1", [7500, 7500]).tap().dummy(1000, "VDD")
    pm.chain(3000, 2, "VDD", "D1").chain(3000, 2, "VDD", "D1").col(3000, ["VDD", "Q1"]).spine("D1")
    pm.col(3000, ["VDD", "Q2"]).col(3000, ["VDD", "Q2"]).spine("D2")
    pm.col(3000, ["VDD", "Q1"]).col(3000, ["VDD", "Q1"]).spine("D1").tap()
    pm.col(3000, ["VDD", "Q2"]).col(3000, ["VDD", "Q2"]).spine("D2")
    pm.col(3000, ["VDD", "Q1"]).col(3000, ["VDD", "Q1"]).spine("D1")
    pm.col(3000, ["VDD", "Q2"]).chain(3000, 2, "VDD", "D2").chain(3000, 2, "VDD", "D2")
    pm.spine("D2").dummy(1000, "VDD")
    # VCP diode and VCN's source (0.15u/20u stacks); SHORT inverter's PMOS
    bq = Groups("p", "VCP", [10000]).spine().chain(150, 2, "VDD", "VCP").chain(150, 2, "VDD", "VCN").tap()
    pinv = Groups("p", "SHORT", [130]).spine().col(500, ["VDD", "SHB"])
    # NMOS mirror, 4 x 8u/10u a side in two columns: input halves outside, output inside
    nmir = Groups("n", "Q3", [10000, 10000]).tap().dummy(1000, "VSS").spine()
    nmir.col(8000, ["Q4", "MA"]).col(8000, ["Q5", "MB"]).col(8000, ["MB", "VSS"])
    nmir.col(8000, ["MA", "VSS"]).dummy(1000, "VSS").tap()
    # input followers side by side, two columns of two 4u/10u each
    fol = Groups("n", "SP", [10000, 10000]).chain(4000, 2, "GP", "VDD").spine("SP")
    fol.chain(4000, 2, "GN", "VDD").spine("SN")
    # pair and triode pair, two 10u units a column, common centroid: P halves outside
    pair = Groups("n", "GP", [10000, 10000]).tap().dummy(1000, "VSS")
    pair.col(1000, ["D1", "PB"]).col(850, ["S1", "KB"]).spine("GP")
    pair.col(1000, ["D2", "NB"]).col(850, ["S2", "LB"])
    pair.col(850, ["LB", "TAIL"]).col(1000, ["NB", "S2"]).spine("GN")
    pair.col(850, ["KB", "TAIL"]).col(1000, ["PB", "S1"]).spine("GP")
    pair.dummy(1000, "VSS").tap()
    # IGM mirror, L = 8u: tail copies about the reference, cascode-bias sink, follower sinks
    igm = Groups("n", "IGM", [8000]).tap().dummy(1000, "VSS")
    for n in ["TAIL", "TAIL", "IGM", "TAIL", "TAIL"]:
        igm.col(1000, ["VSS", n])
    igm.col(500, ["VSS", "VCP"]).chain(2000, 4, "VSS", "GP").chain(2000, 4, "VSS", "GN")
    igm.spine().dummy(1000, "VSS").tap()
    # NMOS cascode bias replicas, cascodes (XCN1 in two halves about XCN2), SHORT inverter
    bn2 = Groups("n", "VCN", [8000]).spine().col(500, ["BR", "VCN"])
    bn1 = Groups("n", "BR", [10000]).spine().col(500, ["VSS", "BR"])
    ncas = Groups("n", "VCN", [4000]).dummy(1000, "VSS").col(8500, ["Q4", "Q3"])
    ncas.col(12000, ["Q5", "OUT"]).col(8500, ["Q4", "Q3"]).spine().dummy(1000, "VSS").tap()
    inv = Groups("n", "SHORT", [130]).spine().col(300, ["VSS", "SHB"]).tap()
    # PMOS cascodes, in a row with the switches
    pcas = Groups("p", "VCP", [1000]).dummy(1000, "VDD").col(4000, ["Q1", "OUT"])
    pcas.col(4000, ["Q2", "Q3"]).spine().dummy(1000, "VDD").tap()
    # input switches: GP's dummies and GN's switches mirrored about the middle
    sw = Groups("p", "VDD", [500]).tap().col(1000, ["INP", "SP"]).spine("VDD")
    sw.col(1000, ["INP", "SP"]).spine("VSS").col(1000, ["INN", "SN"]).spine("SHORT")
    sw.col(1000, ["INP", "SN"]).spine("SHB")
    return [
        [(pm, "VDD"), (bq, "VDD"), (pinv, "VDD")],
        [(pair, "VSS"), (bn1, "VSS"), (fol, "VSS"), (nmir, "VSS")],
        [(igm, "VSS"), (bn2, "VSS"), (inv, "VSS"), (ncas, "VSS")],
        [(sw, "VDD"), (pcas, "VDD")],
    ]


def draw(ly):
    cell = ly.create_cell("tomeli_gmsw")
    w, h, spines = kit.place(cell, arrays(), gap=GAP, ports=PORTS)
    close_psd(cell)
    # pins on metal4 over a via3 near each port spine's top; neighbours alternate in height,
    # so that the level above can stack on any of them
    for i, n in enumerate(sorted(PORTS, key=lambda n: spines[n][0])):
        sx, a, b = spines[n]
        y = b - 400 - (i % 2) * 1200
        kit.spine_pin(cell, sx, y, n)
    return cell


if __name__ == "__main__":
    kit.write_main(draw, "build/gds/tomeli_gmsw.gds")
