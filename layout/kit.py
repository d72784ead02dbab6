# Layout helpers for IHP SG13G2
import os
import sys
import tempfile

import klayout.db as db

# layer/datatype, from the kit's sg13g2.lyp
L = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
PIN = {m: (L[m][0], 2) for m in METALS}
TXT = {m: (L[m][0], 25) for m in METALS}

# rules used, nm (kit deck; the PCells' own spacings where larger)
ACT_SP = 210
CNT, CNT_SP, CNT_ENC = 160, 180, 70
CNT_GATE = 140          # contact to gate
POLY_EXT = 180          # gate past active
POLY_SP, POLY_ACT = 180, 70
M1_ENC = 50             # metal1 around a contact or via1
VIA = 190               # via1 and via2
STUB = 260              # metal1 stub width
TRACK = 260             # metal2 track, metal3 spine width
PITCH = 480             # track and spine pitch
MARGIN = 350            # band edge to the nearest track
END = 300               # track or spine past its last via (endcap, least area)
PSD_ENC = 100           # pSD around a substrate tie
PSD_P, PSD_GATE = 180, 300   # pSD around p+ active, and past a PFET gate
NW_ENC = 310
CR = CNT_ENC + CNT + CNT_GATE   # contact region at a column end


def new_layout():
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


def pcells():
    """Load IHP's PCell library (SG13_dev) into this Python. Its import writes and deletes
    preprocessed modules under fixed names in the temporary folder, so two layouts drawn at once
    (CI's fault builds) collide there: the import gets a folder of its own."""
    if "sg13g2_pycell_lib" in sys.modules:
        return
    pc = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    if pc not in sys.path:
        sys.path[:0] = [pc, pc + "/pycell4klayout-api/source/python"]
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="tomeli-pcell-") as own:
        tempfile.tempdir = own
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared


def place_mos(ly, cell, kind, w, l, x, y, ng=1, rot=0):
    """Place the kit's nmos or pmos PCell (w, l in um) at x, y (nm)."""
    pcells()
    dev = ly.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
    cell.insert(db.CellInstArray(dev.cell_index(), db.Trans(rot, False, x, y)))
    return dev


def box(cell, layer, x1, y1, x2, y2):
    ly = cell.layout()
    li = ly.layer(*(L[layer] if isinstance(layer, str) else layer))
    cell.shapes(li).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, layer, x1, y1, x2, y2, w):
    """Straight wire of width w between two points, ends extended by w/2."""
    h = w // 2
    if x1 != x2 and y1 != y2:
        raise ValueError("wires are straight")
    box(cell, layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def via1(cell, x, y):
    h = VIA // 2
    box(cell, "via1", x - h, y - h, x + h, y + h)
    box(cell, "metal1", x - h - M1_ENC, y - h - M1_ENC, x + h + M1_ENC, y + h + M1_ENC)
    box(cell, "metal2", x - TRACK // 2, y - TRACK // 2, x + TRACK // 2, y + TRACK // 2)


def via2(cell, x, y):
    h = VIA // 2
    box(cell, "via2", x - h, y - h, x + h, y + h)
    box(cell, "metal2", x - TRACK // 2, y - TRACK // 2, x + TRACK // 2, y + TRACK // 2)
    box(cell, "metal3", x - TRACK // 2, y - TRACK // 2, x + TRACK // 2, y + TRACK // 2)


def stack(cell, x, y, lo, hi):
    """Vias from metal lo to metal hi (names) at x, y, with 380 nm pads."""
    a, b = METALS.index(lo), METALS.index(hi)
    for k in range(a, b + 1):
        box(cell, METALS[k], x - 190, y - 190, x + 190, y + 190)
        if k < b:
            box(cell, f"via{k + 1}", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def pins(cell):
    """{name: (metal, box)} of the labelled pins at the top of a cell."""
    ly = cell.layout()
    out = {}
    for m in METALS:
        li = ly.find_layer(*PIN[m])
        if li is None:
            continue
        boxes = [s.box for s in cell.shapes(li).each() if s.is_box()]
        for t in cell.shapes(li).each():
            if t.is_text():
                p = db.Point(t.text.x, t.text.y)
                for b in boxes:
                    if b.contains(p):
                        out[t.text.string] = (m, b)
    return out


def pin(cell, layer, x1, y1, x2, y2, name):
    """Pin shape and its label on metal."""
    box(cell, layer, x1, y1, x2, y2)
    box(cell, PIN[layer], x1, y1, x2, y2)
    t = db.Text(name, db.Trans((x1 + x2) // 2, (y1 + y2) // 2))
    ly = cell.layout()
    cell.shapes(ly.layer(*PIN[layer])).insert(t)
    cell.shapes(ly.layer(*TXT[layer])).insert(t)


def spine_pin(cell, sx, y, name):
    """A port's pin on metal4 over a via3 on its spine at height y."""
    v = VIA // 2
    box(cell, "via3", sx - v, y - v, sx + v, y + v)
    pin(cell, "metal4", sx - TRACK // 2, y - 300, sx + TRACK // 2, y + 300, name)


def write_main(build, default):
    """Command line of a cell script: build, write the GDS, print the size."""
    ly = new_layout()
    c = build(ly)
    out = sys.argv[1] if len(sys.argv) > 1 else default
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)
    b = c.bbox()
    print(f"{c.name} {b.width() / 1000:.1f} x {b.height() / 1000:.1f} um = "
          f"{b.width() * b.height() / 1e6:.0f} um2")


def contacts(cell, x1, y1, x2, y2, m1=True):
    """Contacts filling a box of active or poly, metal1 over them; returns the metal1 box."""
    def fit(a, b):
        n = max(1, (b - a - 2 * CNT_ENC + CNT_SP) // (CNT + CNT_SP))
        span = n * CNT + (n - 1) * CNT_SP
        s = (a + b - span) // 2
        return [s + i * (CNT + CNT_SP) for i in range(n)], s, s + span
    xs, ax, bx = fit(x1, x2)
    ys, ay, by = fit(y1, y2)
    for x in xs:
        for y in ys:
            box(cell, "cont", x, y, x + CNT, y + CNT)
    m = (ax - M1_ENC, ay - M1_ENC, bx + M1_ENC, by + M1_ENC)
    if m1:
        box(cell, "metal1", *m)
    return m


class Array:
    """Vertical diffusion columns under shared horizontal gate bars (one gate net).

    gates: gate lengths (nm) from the bottom; cut[i] puts a contact between gates i and i+1.
    Items, left to right: col(w, nets bottom..top), spine() (poly joining the bars, contacted),
    tap() (substrate or well tie), dummy(w, rail) (one poly over the span, all to rail).
    draw() returns terminals (net, x, y, 'up' or 'down'): the channel each stub runs to.
    """

    def __init__(self, kind, gate, gates, cut=None):
        self.kind, self.gate, self.gates = kind, gate, list(gates)
        self.cut = list(cut or [False] * (len(gates) - 1))
        self.items = []

    def col(self, w, nets):
        self.items.append(("col", w, list(nets)))
        return self

    def chain(self, w, n, start, end, down=False):
        """n columns in series, joined alternately at top and bottom by metal1; start is the
        first column's bottom (its top when down), end the last column's free end."""
        c = len(self.items)
        for i in range(n):
            lo = start if i == 0 else (c, i - 1) if i % 2 == 0 else (c, i)
            hi = (c, i) if i % 2 == 0 else (c, i - 1)
            if i == n - 1:
                if i % 2 == 0:
                    hi = end
                else:
                    lo = end
            self.items.append(("col", w, [hi, lo] if down else [lo, hi]))
        return self

    def spine(self):
        self.items.append(("spine",))
        return self

    def tap(self):
        self.items.append(("tap",))
        return self

    def dummy(self, w, rail):
        self.items.append(("dummy", w, rail))
        return self

    def rows(self):
        """Contact regions and gate bars (y from the bottom of the active), and height."""
        regions, bars, y = [(0, CR)], [], CR
        for i, g in enumerate(self.gates):
            bars.append((y, y + g))
            y += g
            if i < len(self.gates) - 1:
                if self.cut[i]:
                    regions.append((y, y + 2 * CNT_GATE + CNT))
                    y += 2 * CNT_GATE + CNT
                else:
                    y += POLY_SP
        regions.append((y, y + CR))
        return regions, bars, y + CR

    def height(self):
        return self.rows()[2]

    def draw(self, cell, x0, y0, rail):
        regions, bars, h = self.rows()
        terms, x, group, opening = [], x0, None, None
        self._pads = {}
        side = any(self.cut)
        its = self.items
        for i, it in enumerate(its):
            nxt = its[i + 1][0] if i + 1 < len(its) else None
            if it[0] == "tap":
                ax = x + (PSD_ENC if self.kind == "n" else 0)
                box(cell, "activ", ax, y0, ax + 300, y0 + h)
                if self.kind == "n":
                    box(cell, "psd", x, y0 - PSD_ENC, ax + 300 + PSD_ENC, y0 + h + PSD_ENC)
                m = contacts(cell, ax, y0, ax + 300, y0 + h)
                terms.append((rail, ax + 150, m[1] + STUB // 2, "down"))
                x = ax + 300 + (PSD_ENC if self.kind == "n" else 0) + 300
            elif it[0] == "spine":
                if group is not None:          # closes the group on its left
                    self._bars(cell, group, x + 300, y0, bars)
                    group = None
                else:                          # opens the next group
                    opening = x
                self._spine(cell, x, y0, bars, terms)
                x += 300 + 200
            elif it[0] == "dummy":
                x = self._dummy(cell, x, y0, it[1], it[2], nxt in ("col", "spine"), terms)
            else:
                w, nets = it[1], it[2]
                we = max(w, 300)
                if group is None:
                    if opening is not None:
                        group, opening = opening, None
                    else:
                        group = x
                        x += POLY_EXT
                self._col(cell, x, y0, w, nets, regions, terms)
                right = x + we
                x = right + ACT_SP + (STUB + 2 * 200 if side else 0)
                if nxt == "spine":
                    x = right + 200
                elif nxt != "col":
                    end = right + POLY_EXT
                    self._bars(cell, group, end, y0, bars)
                    group = None
                    x = max(end + POLY_SP + 100, right + (200 + STUB + 300 if side else 0))
        return terms, x - x0, h

    def _bars(self, cell, xa, xb, y0, bars):
        for (a, b) in bars:
            box(cell, "gatpoly", xa, y0 + a, xb, y0 + b)

    def _spine(self, cell, sx, y0, bars, terms):
        tb = bars[-1]
        yc = y0 + (tb[0] + tb[1]) // 2
        ya, yb = min(y0 + bars[0][0], yc - 150), max(y0 + bars[-1][1], yc + 150)
        box(cell, "gatpoly", sx, ya, sx + 300, yb)
        contacts(cell, sx, yc - 150, sx + 300, yc + 150)
        terms.append((self.gate, sx + 150, yc, "up"))

    def _active(self, cell, x, y0, w, regions, h):
        """Active of one column; a narrow one is widened to 300 nm at its contacts."""
        we = max(w, 300)
        off = (we - w) // 2
        box(cell, "activ", x + off, y0, x + off + w, y0 + h)
        if self.kind == "p":
            box(cell, "psd", x - PSD_GATE, y0 - PSD_P, x + we + PSD_GATE, y0 + h + PSD_P)
        spans = []
        last = len(regions) - 1
        for k, (a, b) in enumerate(regions):
            if k == 0:
                ya, yb = y0, y0 + CNT + 2 * CNT_ENC
            elif k == last:
                ya, yb = y0 + h - CNT - 2 * CNT_ENC, y0 + h
            else:
                ya, yb = y0 + a + CNT_GATE - CNT_ENC, y0 + b - CNT_GATE + CNT_ENC
            if w < 300:
                box(cell, "activ", x, ya, x + 300, yb)
            spans.append((ya, yb))
        return spans

    def _col(self, cell, x, y0, w, nets, regions, terms):
        """One column: contacts at its ends and cuts; a middle contact's stub runs up on the
        column's right."""
        h = self.height()
        we = max(w, 300)
        mx = x + we // 2
        spans = self._active(cell, x, y0, w, regions, h)
        last = len(spans) - 1
        for k, (ya, yb) in enumerate(spans):
            m = contacts(cell, x, ya, x + we, yb)
            yc = (ya + yb) // 2
            n = nets[0] if k == 0 else nets[-1] if k == last else nets[k]
            if isinstance(n, tuple):            # inside a chain: join the neighbour's pad
                key = (id(self), n)
                if key in self._pads:
                    p = self._pads.pop(key)
                    box(cell, "metal1", p[0], min(p[1], m[1]), m[2], max(p[3], m[3]))
                else:
                    self._pads[key] = m
                continue
            if k == 0:
                terms.append((nets[0], mx, yc, "down"))
            elif k == last:
                terms.append((nets[-1], mx, yc, "up"))
            else:
                sx = x + we + 200 + STUB // 2
                box(cell, "metal1", m[0], yc - STUB // 2, sx + STUB // 2, yc + STUB // 2)
                terms.append((nets[k], sx, yc, "up"))

    def _dummy(self, cell, x, y0, w, rail, left, terms):
        """A dummy column: one poly over the gate span, contacted on its outer side; gate,
        ends and body all on the rail, so that LVS drops it."""
        regions, bars, h = self.rows()
        we = max(w, 300)
        pad = 2 * CNT_ENC + CNT + POLY_ACT
        ax = x + (pad if left else POLY_EXT)
        px2 = ax + we + (POLY_EXT if left else pad)
        ends = [regions[0], regions[-1]]
        spans = self._active(cell, ax, y0, w, ends, h)
        ya, yb = y0 + bars[0][0], y0 + bars[-1][1]
        box(cell, "gatpoly", x, ya, px2, yb)
        cx = x if left else px2 - 300
        ym = (ya + yb) // 2
        m = contacts(cell, cx, ym - 150, cx + 300, ym + 150)
        for (a, b) in spans:
            contacts(cell, ax, a, ax + we, b)
        mx = ax + we // 2
        box(cell, "metal1", mx - STUB // 2, y0, mx + STUB // 2, y0 + h)
        box(cell, "metal1", min(m[0], mx), ym - STUB // 2, max(m[2], mx), ym + STUB // 2)
        terms.append((rail, mx, y0 + CNT_ENC + CNT // 2, "down"))
        return px2 + POLY_SP + 100


# ---------------------------------------------------------------------------
# Floorplan: bands of arrays from the bottom up, a routing channel below, between and above
# them. Stubs on metal1 run from each terminal to a metal2 track of its net in the channel
# above ('up') or below ('down'); tracks are packed left-edge; a net on more than one track
# gets a metal3 spine joining them.
# ---------------------------------------------------------------------------
def place(cell, bands, gap=600, ports=()):
    """bands: from the bottom, each a list of (Array, rail) or (Array, rail, least x); gap
    between arrays, or a list of one gap a band. Returns width, height and the spine {net: (x,
    y_bottom, y_top)}; a port's spine runs to the top edge."""
    # x of each array; terminals at y = 0 of their band
    plan, bterms = [], []
    for bi, band in enumerate(bands):
        x, prev, row, ts = 0, None, [], []
        g = gap[bi] if isinstance(gap, (list, tuple)) else gap
        for arr, rail, *at in band:
            if prev is not None:
                x += g + (1400 if prev != arr.kind else 0)
            x = max([x] + at)
            t, w, _ = arr.draw(_scratch(), x, 0, rail)
            row.append((arr, rail, x, w))
            ts += t
            prev = arr.kind
            x += w
        plan.append(row)
        bterms.append(ts)
    nb = len(bands)
    # channel c lies below band c: stubs come up from band c-1 and down from band c
    chan = {}
    for bi, ts in enumerate(bterms):
        for (n, x, y, d) in ts:
            c = bi + 1 if d == "up" else bi
            chan.setdefault(c, {}).setdefault(n, {"up": [], "down": []})[d].append(x)
    # spines: every net in more than one channel, and the ports
    where = {}
    for c, nets in chan.items():
        for n in nets:
            where.setdefault(n, []).append(c)
    spx, used = {}, []
    for n in sorted(where, key=lambda n: (-len(where[n]), n)):
        cs = where[n]
        if len(cs) < 2 and n not in ports:
            continue
        ca, cb = min(cs), (nb + 1 if n in ports else max(cs))
        xs = sorted(x for c in cs for d in ("up", "down") for x in chan[c][n][d])
        sx = _free(used, xs[len(xs) // 2], ca, cb, n in ports)
        used.append((sx, ca, cb, n in ports))
        spx[n] = sx
    # tracks: one per net and channel, packed left-edge under the stubs' order
    packed = {c: _tracks(nets, spx) for c, nets in chan.items()}
    # y of tracks and bands
    y = 0
    ty, by = {}, []
    for c in range(nb + 1):
        y += MARGIN
        spans, idx = packed.get(c, ({}, {}))
        n = (max(idx.values()) + 1) if idx else 0
        ty[c] = [y + i * PITCH for i in range(n)]
        y += max(n - 1, 0) * PITCH + MARGIN
        if c < nb:
            by.append(y)
            y += max(a.height() for a, _, _, _ in plan[c])
    top = y
    # draw: arrays, stubs, tracks, spines, nwell
    width, vias = 0, {}
    for bi, row in enumerate(plan):
        for arr, rail, x, w in row:
            ts, _, h = arr.draw(cell, x, by[bi], rail)
            width = max(width, x + w)
            for (n, tx, yy, d) in ts:
                c = bi + 1 if d == "up" else bi
                yt = ty[c][packed[c][1][n]]
                box(cell, "metal1", tx - STUB // 2, min(yy, yt), tx + STUB // 2, max(yy, yt))
                e = VIA // 2 + M1_ENC
                near = [v for v in vias.setdefault((c, n), []) if abs(v - tx) < 2 * e + 200]
                if near:                       # one via for stubs too close for two
                    box(cell, "metal1", min(near[0], tx) - e, yt - e, max(near[0], tx) + e,
                        yt + e)
                else:
                    vias[(c, n)].append(tx)
                    via1(cell, tx, yt)
        runs, cur = [], None
        for arr, rail, x, w in row:
            if arr.kind == "p":
                cur = cur or [x, x + w, 0]
                cur[1], cur[2] = x + w, max(cur[2], arr.height())
            elif cur:
                runs.append(cur)
                cur = None
        if cur:
            runs.append(cur)
        for xa, xb, hh in runs:
            box(cell, "nwell", xa - NW_ENC, by[bi] - NW_ENC, xb - 300 + NW_ENC,
                by[bi] + hh + NW_ENC)
    ends = {}
    for c, (spans, idx) in packed.items():
        for n, (lo, hi) in spans.items():
            yt = ty[c][idx[n]]
            box(cell, "metal2", lo - END, yt - TRACK // 2, hi + END, yt + TRACK // 2)
            if n in spx:
                via2(cell, spx[n], yt)
                a, b = ends.get(n, (yt, yt))
                ends[n] = (min(a, yt), max(b, yt))
    spines = {}
    for n, sx in spx.items():
        a, b = ends[n]
        if n in ports:                 # a port's spine runs to the top edge, 2.4 um at least
            a, b = min(a, top - 2400 + END), top
        else:
            b += END
        box(cell, "metal3", sx - TRACK // 2, a - END, sx + TRACK // 2, b)
        spines[n] = (sx, a, b)
    return width, top, spines


_SCRATCH = []


def _scratch():
    ly = db.Layout()
    ly.dbu = 0.001
    _SCRATCH[:] = [ly]          # keep the layout alive while its cell is drawn in
    return ly.create_cell("scratch")


def _tracks(nets, spx):
    """Tracks of one channel: {net: (lo, hi)} and {net: track}, from the bottom. A net whose
    stub comes up near another's stub coming down must lie below it; nets share a track
    where their spans leave room."""
    spans, below = {}, {n: set() for n in nets}
    for n, t in nets.items():
        xs = t["up"] + t["down"] + ([spx[n]] if n in spx else [])
        spans[n] = (min(xs), max(xs))
    near = STUB // 2 + VIA // 2 + M1_ENC + 180 + 50
    for a, ta in nets.items():
        for b, tb in nets.items():
            if a != b and any(abs(u - d) < near for u in ta["up"] for d in tb["down"]):
                below[b].add(a)            # a's track under b's
    idx, k, left = {}, 0, set(nets)
    while left:
        ready = [n for n in left if not (below[n] & left)]
        if not ready:
            raise RuntimeError(f"stubs cross in a cycle: {sorted(left)}")
        end = None
        for n in sorted(ready, key=lambda n: spans[n][0]):
            if end is None or spans[n][0] > end + 2 * END + 300:
                idx[n], end = k, spans[n][1]
        left -= {n for n in idx if idx[n] == k}
        k += 1
    return spans, idx


def _free(used, x, ca, cb, port=False):
    """A spine x near x, a pitch from every spine whose channels overlap ca..cb; ports keep two
    pitches between them, room for the level above to stack vias on them."""
    for d in range(0, 2000):
        for c in (x + d * 20, x - d * 20):
            if all(abs(c - ux) >= PITCH * (2 if port and up else 1) or cb < ua or ca > ub
                   for ux, ua, ub, up in used):
                return c
    raise RuntimeError("no room for a spine")
