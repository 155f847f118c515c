"""Drawing of the input stage tia_inp (cells/tia_inp.spice), hand-placed and hand-wired.

    python3 layout/tia_inp.py build/gds/tia_inp.gds

The devices are the kit's own PCells (library SG13_dev), made one at a time through the
klayout module (layout/primitives.py); placement, matching and every wire are this script's.
Side 1 (inp, f1, o1p, t1) lies left of one vertical axis at x = 0, side 2 its mirror image on
the right. The plan, bottom to top:

    Cc1 | Cc2             compensation, side by side about the axis (top plate o1, bottom z)
    rz1   cpt   rz2       zero resistors under them; the top-source reference's decoupling
    ntap strip            vdd, and the well tie of the rows below
    mu1 | mut | mu2       top sources, two rows, the reference diode amid them on one pt bar
    md1 | md2             pmos cascodes
    ntap strip            the well's tie under the cascodes
    mc1 | mc2             nmos cascodes
    ptap strip
    sinks 1 | xmbt | 2    three rows a side (xms and xmk fingers mixed), the pt sink amid
    ptap strip
    [ pair ]              2 x 200 fingers, four rows of ABBA units (A = xm1, B = xm2); the rows
                          alternate ABBA... and BAAB..., so every column reads A B B A; a dummy
                          at each row end; one ntap guard ring around the four rows, and a
                          tie strip between the mirrored halves
    [ tail ]              five rows of 85 fingers, in the pair's well below the ring
    ntap strip            the tail's well tie
    ptap strip
    rn1 xsn rn2, glo inverters, xtn1 and xtn2 (the input network's switch and ties)
    Cn1 | Cn2             the input network's capacitors, side by side (top plate the input)

Every capacitor larger than the kit's 5625 um2 for one MIM device is a square of equal units
(Cc 2 x 2, Cn 3 x 3), their plates joined on one Metal5 and one TopMetal1 sheet; the
schematic lists the same units.

Every source and drain net of a row runs on a Metal2 track inside its active; a net that
leaves the row drops onto a vertical Metal3 spine. The side nets have spines near the pair
(inp -50, f1 -52, o1p -54, t1 -57, mirrored for side 2), so the input, folding and output
nodes stay short; the bias and supply nets have spines in a channel at each edge. The pair's
source node ts joins the tail through Metal3 straps over both. Units are um; every
coordinate is snapped to the kit's 5 nm grid.
"""

import sys

import gdstk

from primitives import Sheet, g

# ---- device sizes, as in cells/tia_inp.spice: (kind, total w, l, fingers); resistors (w, l);
# MIM (w, l). A size changes here and nowhere else.
MOS = {
    "xmt": ("pmos", 1700, 1.0, 425),
    "xm1": ("pmos", 2000, 0.5, 200), "xm2": ("pmos", 2000, 0.5, 200),
    "xms1": ("nmos", 246, 2.0, 123), "xms2": ("nmos", 246, 2.0, 123),
    "xmk1": ("nmos", 72, 2.0, 36), "xmk2": ("nmos", 72, 2.0, 36),
    "xmc1": ("nmos", 100, 0.5, 10), "xmc2": ("nmos", 100, 0.5, 10),
    "xmd1": ("pmos", 400, 0.5, 40), "xmd2": ("pmos", 400, 0.5, 40),
    "xmu1": ("pmos", 504, 1.0, 126), "xmu2": ("pmos", 504, 1.0, 126),
    "xmut": ("pmos", 48, 1.0, 12), "xmbt": ("nmos", 2, 2.0, 1),
    "xsn": ("nmos", 200, 0.13, 20),
    "xtn1": ("nmos", 0.15, 40.0, 1), "xtn2": ("nmos", 0.15, 40.0, 1),
    "xi1n": ("nmos", 1, 0.13, 1), "xi1p": ("pmos", 2, 0.13, 1),
    "xi2n": ("nmos", 2, 0.13, 1), "xi2p": ("pmos", 4, 0.13, 1),
}
RES = {"xrz1": (10, 2.1), "xrz2": (10, 2.1), "xrn1": (10, 7.47), "xrn2": (10, 7.47)}
# MIM: (unit side, units a side of the square); the kit's MIM.g caps one device at 5625 um2
CAP = {"xcc1": (68.15, 2), "xcc2": (68.15, 2), "xcn1": (62.0, 3), "xcn2": (62.0, 3),
       "xcpt": (57.0, 1)}
MIM_GAP = 2.0                  # between the units of one capacitor

# ---- the matched rows
PAIR_ROWS = 4                  # rows of the pair, 50 two-finger units each
PAIR_TIE_GAP = 2.0             # room for the well tie strip amid the pair's rows
TAIL_ROWS = 5                  # rows of the tail, 85 fingers each
SINK_ROWS = [(42, 12), (42, 12), (39, 12)]   # (xms, xmk) fingers of each sink row, a side
MU_ROWS = 2                    # rows of the top sources, 63 fingers each, xmut's 6 amid them

BAR = 0.6                      # gate bar centre beyond the active edge
TRACK = 0.28                   # Metal2 track width where none is given

# spines: x of each vertical Metal3 line (side 1; side 2 at -x), and its width
SIDE = {"inp": -50.0, "f1": -52.0, "o1p": -54.0, "t1": -57.0}
MIRROR = {"inp": "inn", "f1": "f2", "o1p": "o1n", "t1": "t2", "z1": "z2", "zn1": "zn2", "mn1": "mn2"}
EDGE = {"vss": -152.0, "vdd": -148.0, "nb": -145.0, "cmc": -143.8, "ncas": -142.6,
        "pcas": -141.4, "pb": -140.2}
WIDE = {"vss": 2.0, "vdd": 2.0}
TS_STRAPS = [-40.0, -24.0, -8.0, 8.0, 24.0, 40.0]   # Metal3 straps of ts over tail and pair

sheet = Sheet("tia_inp")
top = sheet.top
rect, cuts, stack, via_at, label = sheet.rect, sheet.cuts, sheet.stack, sheet.via_at, sheet.label
spine_x = {}                   # spine key -> x
reach = {}                     # spine key -> [lowest, highest] y where something lands on it
cache = {}                     # one kit cell for each PCell variant


def spines():
    for net, x in SIDE.items():
        spine_x[net] = x
        spine_x[MIRROR[net]] = -x
    for net, x in EDGE.items():
        spine_x[net + "@L"] = x
        spine_x[net + "@R"] = -x


def land(key, y):
    low, high = reach.setdefault(key, [y, y])
    reach[key] = [min(low, y), max(high, y)]


def to_spine(key, y, x_from, width=TRACK):
    """A Metal2 track at height y from x_from to the spine, and the cut onto it."""
    x = spine_x[key]
    far = x + 0.2 if x_from < x else x - 0.2
    rect("m2", x_from, y - width / 2, far, y + width / 2)
    via_at("m2", "m3", x, y)
    land(key, y)


def on_spine(key, y):
    """The cut from a Metal2 track that crosses the spine onto it."""
    via_at("m2", "m3", spine_x[key], y)
    land(key, y)


# ---- one kit MOS placed with its active's lower left at (x, y)
def device(kind, wf, l, ng, x, y):
    key = (kind, wf, l, ng)
    if key not in cache:
        name = f"{kind}_{ng}x{g(wf)}_{g(l)}".replace(".", "p")
        cell, shapes = sheet.kit_cell(kind, name, w=f"{g(wf * ng)}u", l=f"{l}u", ng=ng)
        strips = sorted({(round(b[0], 3), round(b[2], 3)) for b in shapes[(8, 0)] if b[3] - b[1] > wf - 0.01})
        poly = sorted({(round(b[0], 3), round(b[2], 3)) for b in shapes[(5, 0)]})
        assert len(strips) == ng + 1 and len(poly) == ng, (name, strips, poly)
        cache[key] = (cell, strips, poly)
    cell, strips, poly = cache[key]
    top.add(gdstk.Reference(cell, (g(x), g(y))))
    return {"sx": [g(x) + (a + b) / 2 for a, b in strips], "gx": [(g(x) + a, g(x) + b) for a, b in poly],
            "x": g(x), "y": g(y), "wf": wf, "l": l, "right": g(x) + strips[-1][1]}


def span(l, ng):
    """Width of the active of a kit MOS of ng fingers of length l."""
    return g(0.3 + ng * (l + 0.38))


def bar(gx, members, y, wf, where, l):
    """One gate bar over or under the row: a poly stub and a contact on every member finger,
    the poly and Metal1 bar joining them. Returns the bar's height."""
    sign = 1 if where == "top" else -1
    edge = y + wf if where == "top" else y
    yc = g(edge + sign * BAR)
    reach_out = max(0.0, 0.15 - l / 2) + 0.02 if l < 0.3 else 0.0
    for i in members:
        rect("gatpoly", gx[i][0], edge + sign * 0.18, gx[i][1], yc)
        cx = (gx[i][0] + gx[i][1]) / 2
        rect("cont", cx - 0.08, yc - 0.08, cx + 0.08, yc + 0.08)
    first, last = min(members), max(members)
    rect("gatpoly", gx[first][0] - reach_out, yc - 0.2, gx[last][1] + reach_out, yc + 0.2)
    c0 = (gx[first][0] + gx[first][1]) / 2
    c1 = (gx[last][0] + gx[last][1]) / 2
    rect("m1", min(c0 - 0.13, c1 - 0.2), yc - 0.145, max(c1 + 0.13, c0 + 0.2), yc + 0.145)
    return yc


def bar_exit(yc, vx, key):
    """The bar's cut at vx, and a Metal2 track along the bar's height to a spine."""
    rect("via1", vx - 0.095, yc - 0.095, vx + 0.095, yc + 0.095)
    rect("m2", vx - 0.15, yc - TRACK / 2, vx + 0.15, yc + TRACK / 2)
    to_spine(key, yc, vx)


def dummy(gx, sx, y, wf):
    """A dummy finger: its gate tied over the top edge to the strip beside it."""
    yc = y + wf + BAR
    rect("gatpoly", gx[0], y + wf + 0.18, gx[1], yc + 0.2)
    cx = (gx[0] + gx[1]) / 2
    rect("cont", cx - 0.08, yc - 0.08, cx + 0.08, yc + 0.08)
    rect("m1", min(cx, sx) - 0.13, yc - 0.13, max(cx, sx) + 0.13, yc + 0.13)
    rect("m1", sx - 0.08, y + wf - 0.1, sx + 0.08, yc)


def track(xs, yt, width=TRACK):
    """A Metal2 track at yt over the strips at xs, each cut down onto its strip. Returns the
    track's ends."""
    h = max(width, 0.29) / 2
    for xv in xs:
        rect("m1", xv - 0.125, yt - h, xv + 0.125, yt + h)
        cuts("via1", xv - 0.095, yt - h + 0.05, xv + 0.095, yt + h - 0.05)
    x0, x1 = min(xs) - 0.15, max(xs) + 0.15
    rect("m2", x0, yt - width / 2, x1, yt + width / 2)
    return x0, x1


def tie_up(xs, y, wf, yc):
    """Drains tied up to the top bar on Metal1 (a diode)."""
    for xv in xs:
        rect("m1", xv - 0.08, y + wf - 0.1, xv + 0.08, yc)


def mirror_x(order):
    return list(reversed(order))


# ---- the rows
def pair_rows(y0):
    """The pair: four rows of 50 two-finger units about a drain strip, sources ts between,
    a dummy at each end. Row patterns r0 = ABBA x 12 + AB (A gates on the top bar) and
    r1 = its mirror image, BAAB x 12 + BA (B gates on the top bar), stacked r0 r1 r1 r0: each
    column reads A B B A, each row is the other's mirror image with the sides swapped, and
    both devices have the centroid of their 200 fingers at the block's centre."""
    kind, w, l, ng = MOS["xm1"]
    wf = w / ng
    units = ng * 2 // (2 * PAIR_ROWS)                  # 50 units a row
    r0 = (["A", "B", "B", "A"] * (units // 4)) + ["A", "B"]
    assert len(r0) == units
    r1 = mirror_x(r0)
    assert r1 == [{"A": "B", "B": "A"}[u] for u in r0]
    rows = [r0, r1, r1, r0]
    fingers = 2 * units + 2
    width = span(l, fingers)
    x = g(-width / 2)
    pitch = wf + 2.0
    # the well's middle tie strip between the two mirrored halves keeps every part of the
    # pair within LU.a's 20 um of a tie
    lift = [0.0 if k < PAIR_ROWS // 2 else PAIR_TIE_GAP for k in range(PAIR_ROWS)]
    placed = []
    centroid = {"A": [0.0, 0.0, 0], "B": [0.0, 0.0, 0]}
    for k, order in enumerate(rows):
        y = g(y0 + k * pitch + lift[k])
        d = device(kind, wf, l, fingers, x, y)
        sx, gx = d["sx"], d["gx"]
        drain = {"A": "f1", "B": "f2"}
        strips = ["ts", "ts"]
        gates = [None]
        for u in order:
            strips += [drain[u], "ts"]
            gates += [u, u]
        strips += ["ts"]
        gates += [None]
        top_dev = "A" if order == r0 else "B"
        for i, u in enumerate(gates):
            if u:
                cx = (gx[i][0] + gx[i][1]) / 2
                centroid[u][0] += cx
                centroid[u][1] += y + wf / 2
                centroid[u][2] += 1
        dummy(gx[0], sx[0], y, wf)
        dummy(gx[-1], sx[-1], y, wf)
        for dev in ("A", "B"):
            members = [i for i, u in enumerate(gates) if u == dev]
            where = "top" if dev == top_dev else "bottom"
            yc = bar(gx, members, y, wf, where, l)
            net = "inp" if dev == "A" else "inn"
            c0 = (gx[members[0]][0] + gx[members[0]][1]) / 2
            c1 = (gx[members[-1]][0] + gx[members[-1]][1]) / 2
            bar_exit(yc, c0 if dev == "A" else c1, net)
        # tracks: ts amid the active, f1 and f2 at a quarter from either edge, swapped
        # between the mirror rows
        low, high = (y + 2.5, y + 7.5) if order == r0 else (y + 7.5, y + 2.5)
        for net, yt in (("f1", low), ("f2", high)):
            xs = [sx[i] for i, n in enumerate(strips) if n == net]
            x0, x1 = track(xs, yt, 0.6)
            to_spine(net, yt, x0 if net == "f1" else x1, 0.6)
        yts = y + wf / 2
        track([sx[i] for i, n in enumerate(strips) if n == "ts"], yts, 1.0)
        placed.append({"y": y, "ts": yts, "d": d})
    for dev in ("A", "B"):
        cx, cy, n = centroid[dev]
        assert n == ng, (dev, n)
        assert abs(cx / n) < 1e-6, (dev, cx / n)
        middle = sum(r["y"] for r in placed) / PAIR_ROWS + wf / 2
        assert abs(cy / n - middle) < 1e-6, (dev, cy / n)
    y_tie = g(placed[PAIR_ROWS // 2 - 1]["y"] + wf + (pitch - wf + PAIR_TIE_GAP) / 2 - 0.5)
    return placed, x, x + width, y_tie


def tail_rows(y0):
    """The tail: five rows of 85 fingers, sources vdd and drains ts alternating, gate pb on
    the top bar; vdd leaves at both ends, pb at the left."""
    kind, w, l, ng = MOS["xmt"]
    wf = w / ng
    per_row = ng // TAIL_ROWS
    assert per_row * TAIL_ROWS == ng
    width = span(l, per_row)
    x = g(-width / 2)
    placed = []
    for k in range(TAIL_ROWS):
        y = g(y0 + k * (wf + 2.0))
        d = device(kind, wf, l, per_row, x, y)
        sx = d["sx"]
        strips = ["vdd" if i % 2 == 0 else "ts" for i in range(per_row + 1)]
        yc = bar(d["gx"], list(range(per_row)), y, wf, "top", l)
        bar_exit(yc, (d["gx"][0][0] + d["gx"][0][1]) / 2, "pb@L")
        x0, x1 = track([sx[i] for i, n in enumerate(strips) if n == "vdd"], y + 1.0, 0.6)
        to_spine("vdd@L", y + 1.0, x0, 0.6)
        to_spine("vdd@R", y + 1.0, x1, 0.6)
        track([sx[i] for i, n in enumerate(strips) if n == "ts"], y + 3.0, 0.6)
        placed.append({"y": y, "ts": y + 3.0})
    return placed, x, x + width


def sink_rows(y0):
    """The folding sinks, three rows a side: xms (gate nb, bottom bar) and xmk (gate cmc,
    top bar) fingers of 2 um mixed along each row, drains f1 and sources vss alternating, a
    dummy at each end; side 2 the mirror image. The first row holds xmbt amid the two sides,
    on the nb bar, with both bars joined across the axis."""
    kind, w, l, ng = MOS["xms1"]
    wf = w / ng
    assert sum(a for a, _ in SINK_ROWS) == ng and sum(b for _, b in SINK_ROWS) == MOS["xmk1"][3]
    assert MOS["xmk1"][1] / MOS["xmk1"][3] == wf and MOS["xmk1"][2] == l
    rows = []
    for k, (n_s, n_k) in enumerate(SINK_ROWS):
        y = g(y0 + k * (wf + 2.0))
        n = n_s + n_k
        # xmk fingers spread along the row
        mk = {int((j + 0.5) * n / n_k) for j in range(n_k)}
        assert len(mk) == n_k
        order = ["K" if i in mk else "S" for i in range(n)]       # from the axis outwards
        fingers = n + 2
        width = span(l, fingers)
        for side in ("L", "R"):
            f = "f1" if side == "L" else "f2"
            # left side: drawn left to right, the axis end last
            seq = mirror_x(order) if side == "L" else order
            x = g(-4.0 - width) if side == "L" else 4.0
            d = device(kind, wf, l, fingers, x, y)
            sx, gx = d["sx"], d["gx"]
            # strips from the axis end: vss first
            inner = ["vss", "vss"] + [f if i % 2 == 0 else "vss" for i in range(n)]
            inner.append(inner[-1])
            strips = mirror_x(inner) if side == "L" else inner
            gates = [None] + seq + [None]
            dummy(gx[0], sx[0], y, wf)
            dummy(gx[-1], sx[-1], y, wf)
            rows.append({"side": side, "y": y, "sx": sx, "gx": gx, "gates": gates, "strips": strips,
                         "f": f, "k": k})
    # xmbt amid the first row: source vss towards side 1, drain pt
    kind_b, w_b, l_b, ng_b = MOS["xmbt"]
    assert (kind_b, w_b / ng_b, l_b) == (kind, wf, l)
    yb = rows[0]["y"]
    xb = g(-span(l, 1) / 2)
    xmbt = device(kind, wf, l, 1, xb, yb)
    for k in range(len(SINK_ROWS)):
        pair = [r for r in rows if r["k"] == k]
        y = pair[0]["y"]
        for r in pair:
            side = r["side"]
            members_s = [i for i, u in enumerate(r["gates"]) if u == "S"]
            members_k = [i for i, u in enumerate(r["gates"]) if u == "K"]
            yb_ = bar(r["gx"], members_s, y, wf, "bottom", l)
            yk = bar(r["gx"], members_k, y, wf, "top", l)
            # side 2's bars cross the axis on Metal2 to the left spines, clear of the
            # dummies' Metal1 ties at the axis end
            edge = members_s[0] if side == "L" else members_s[-1]
            bar_exit(yb_, (r["gx"][edge][0] + r["gx"][edge][1]) / 2, "nb@L")
            edge = members_k[0] if side == "L" else members_k[-1]
            bar_exit(yk, (r["gx"][edge][0] + r["gx"][edge][1]) / 2, "cmc@L")
        if k == 0:
            # xmbt's gate on its own bar, joined to side 1's nb bar on Metal1
            yb_ = bar(xmbt["gx"], [0], y, wf, "bottom", l)
            left = [r for r in pair if r["side"] == "L"][0]
            last = max(i for i, u in enumerate(left["gates"]) if u == "S")
            rect("m1", (left["gx"][last][0] + left["gx"][last][1]) / 2, yb_ - 0.145,
                 (xmbt["gx"][0][0] + xmbt["gx"][0][1]) / 2, yb_ + 0.145)
        # tracks: vss at 0.6, the folding node at 1.4 above the active's bottom edge
        for r in pair:
            side, sx, strips, f = r["side"], r["sx"], r["strips"], r["f"]
            vs = [sx[i] for i, n in enumerate(strips) if n == "vss"]
            if k == 0 and side == "L":
                vs.append(xmbt["sx"][0])
            x0, x1 = track(vs, y + 0.6, 0.3)
            if side == "L":
                to_spine("vss@L", y + 0.6, x0, 0.3)
            else:
                to_spine("vss@R", y + 0.6, x1, 0.3)
            fs = [sx[i] for i, n in enumerate(strips) if n == f]
            track(fs, y + 1.4, 0.3)
            on_spine(f, y + 1.4)
    # xmbt's drain: up to the pt spine
    xp = xmbt["sx"][1]
    spine_x["pt"] = xp
    rect("m1", xp - 0.125, yb + 1.4 - 0.17, xp + 0.125, yb + 1.4 + 0.17)
    rect("via1", xp - 0.095, yb + 1.4 - 0.095, xp + 0.095, yb + 1.4 + 0.095)
    via_at("m2", "m3", xp, yb + 1.4)
    land("pt", yb + 1.4)
    return rows


def cascodes(name, gap, y, sources, key):
    """One cascode row a side, mirrored about the axis and gap from it: sources on the given
    nodes, drains on o; the gates of both on one Metal1 bar across the axis."""
    kind, w, l, ng = MOS[name]
    wf = w / ng
    width = span(l, ng)
    gx_all = []
    for side, source, o in (("L", sources[0], "o1p"), ("R", sources[1], "o1n")):
        x = g(-gap - width) if side == "L" else gap
        d = device(kind, wf, l, ng, x, y)
        strips = [source if i % 2 == 0 else o for i in range(ng + 1)]
        for net, yt in ((o, y + 3.3), (source, y + 6.7)):
            x0, x1 = track([d["sx"][i] for i, n in enumerate(strips) if n == net], yt, 0.6)
            to_spine(net, yt, x0 if side == "L" else x1, 0.6)
        yc = bar(d["gx"], list(range(ng)), y, wf, "top", l)
        gx_all.append(d["gx"])
    rect("m1", gx_all[0][0][0], yc - 0.145, gx_all[1][-1][1], yc + 0.145)
    bar_exit(yc, (gx_all[0][0][0] + gx_all[0][0][1]) / 2, key)


def top_sources(y0):
    """Top sources, two rows: xmu1 | xmut | xmu2, every gate on one pt bar a row; xmut's
    drains tied up to the bar (the diode), vdd on one track across the row."""
    kind, w, l, ng = MOS["xmu1"]
    wf = w / ng
    per_row = ng // MU_ROWS
    kr, wr, lr, ngr = MOS["xmut"]
    assert (kr, wr / ngr, lr) == (kind, wf, l)
    per_ref = ngr // MU_ROWS
    w_mu, w_ref = span(l, per_row), span(l, per_ref)
    tops = []
    for k in range(MU_ROWS):
        y = g(y0 + k * (wf + 2.5))
        x_ref = g(-w_ref / 2)
        ref = device(kind, wf, l, per_ref, x_ref, y)
        left = device(kind, wf, l, per_row, g(x_ref - 1.5 - w_mu), y)
        right = device(kind, wf, l, per_row, g(x_ref + w_ref + 1.5), y)
        # strips: xmu1 from its outer end vdd, t1, ..., t1 at the axis end; the mirror on the right
        s_left = ["vdd" if i % 2 == 0 else "t1" for i in range(per_row + 1)]
        s_right = ["t2" if i % 2 == 0 else "vdd" for i in range(per_row + 1)]
        s_ref = ["vdd" if i % 2 == 0 else "pt" for i in range(per_ref + 1)]
        assert s_left[-1] == "t1" and s_right[0] == "t2"
        gx = left["gx"] + ref["gx"] + right["gx"]
        yc = bar(gx, list(range(len(gx))), y, wf, "top", l)
        tie_up([ref["sx"][i] for i, n in enumerate(s_ref) if n == "pt"], y, wf, yc)
        # vdd across the row
        vs = ([left["sx"][i] for i, n in enumerate(s_left) if n == "vdd"]
              + [ref["sx"][i] for i, n in enumerate(s_ref) if n == "vdd"]
              + [right["sx"][i] for i, n in enumerate(s_right) if n == "vdd"])
        x0, x1 = track(vs, y + 1.33, 0.5)
        to_spine("vdd@L", y + 1.33, x0, 0.5)
        to_spine("vdd@R", y + 1.33, x1, 0.5)
        track([left["sx"][i] for i, n in enumerate(s_left) if n == "t1"], y + 2.67, 0.5)
        on_spine("t1", y + 2.67)
        track([right["sx"][i] for i, n in enumerate(s_right) if n == "t2"], y + 2.67, 0.5)
        on_spine("t2", y + 2.67)
        # the pt bar onto the pt spine
        xp = spine_x["pt"]
        rect("via1", xp - 0.095, yc - 0.095, xp + 0.095, yc + 0.095)
        via_at("m2", "m3", xp, yc)
        land("pt", yc)
        tops.append(yc)
    return left["x"], right["right"], tops


def tie(kind, x, y, w, l):
    """A ptap1 or ntap1 at (x, y), one kit cell for each size; returns its Metal1 boxes."""
    key = (kind, g(w), g(l))
    if key not in cache:
        name = f"{kind}_{g(w)}x{g(l)}".replace(".", "p")
        cache[key] = sheet.kit_cell(kind, name, keep_substrate=True, w=f"{g(w)}u", l=f"{g(l)}u")
    cell, shapes = cache[key]
    sheet.place(cell, x, y)
    return [(g(x) + b[0], g(y) + b[1], g(x) + b[2], g(y) + b[3]) for b in shapes[(8, 0)]]


def tap_row(kind, x0, x1, y, net):
    """A horizontal tie strip (ptap1 0.78 um or ntap1 1 um tall) with a Metal2 track over it,
    cut onto its Metal1 every 2 um, to the net's spines at both edges."""
    h = 0.78 if kind == "ptap1" else 1.0
    boxes = tie(kind, x0, y, x1 - x0, h)
    yt = g(y + h / 2)
    m1 = boxes[0]
    xs = []
    xv = m1[0] + 0.3
    while xv < m1[2] - 0.3:
        xs.append(xv)
        xv += 2.0
    for xv in xs:
        rect("via1", xv - 0.095, yt - 0.095, xv + 0.095, yt + 0.095)
    rect("m2", xs[0] - 0.15, yt - 0.15, xs[-1] + 0.15, yt + 0.15)
    to_spine(net + "@L", yt, xs[0], 0.3)
    to_spine(net + "@R", yt, xs[-1], 0.3)
    return yt


def ring(x0, y0, x1, y1):
    """The pair's guard ring: four ntap1 pieces, 1 um wide, with Metal1 over the corners;
    tied to vdd at both sides by a track along its bottom."""
    tie("ntap1", x0, y0, x1 - x0, 1.0)
    tie("ntap1", x0, y1 - 1.0, x1 - x0, 1.0)
    # the sides stop 0.6 um short of the strips, whose contacts would crowd theirs
    tie("ntap1", x0, y0 + 1.6, 1.0, y1 - y0 - 3.2)
    tie("ntap1", x1 - 1.0, y0 + 1.6, 1.0, y1 - y0 - 3.2)
    # Metal1 over the corners, flush with the pieces' own (no notch)
    for a, b, c, d in ((x0, y0, x1, y0 + 1.0), (x0, y1 - 1.0, x1, y1), (x0, y0, x0 + 1.0, y1),
                       (x1 - 1.0, y0, x1, y1)):
        rect("m1", a + 0.08, b + 0.03, c - 0.08, d - 0.03)
    yt = g(y0 + 0.5)
    for xv in (x0 + 0.5, x1 - 0.5):
        rect("via1", xv - 0.095, yt - 0.095, xv + 0.095, yt + 0.095)
    to_spine("vdd@L", yt, x0 + 0.65, 0.3)
    to_spine("vdd@R", yt, x1 - 0.65, 0.3)


def rppd(name, x, y):
    """One rppd at (x, y), the lower left of its body; returns the centres of its two heads."""
    w, l = RES[name]
    cell, shapes = sheet.kit_cell("rppd", name, w=f"{w}u", l=f"{l}u", b=0, ps="0.18u")
    top.add(gdstk.Reference(cell, (g(x), g(y))))
    heads = sorted(shapes[(8, 0)], key=lambda b: b[1])
    low, high = heads[0], heads[-1]
    return (g(y + (low[1] + low[3]) / 2), g(y + (high[1] + high[3]) / 2))


def mim_side(name):
    unit, n = CAP[name]
    return g(n * unit + (n - 1) * MIM_GAP)


def mim(name, x, y):
    """One capacitor as a square of kit MIM units at (x, y), the lower left of its MIM; the
    units' bottom plates on one Metal5 sheet, their top plates on one TopMetal1 sheet."""
    unit, n = CAP[name]
    key = ("cmim", unit)
    if key not in cache:
        cache[key] = sheet.kit_cell("cmim", f"cmim_{g(unit)}".replace(".", "p"), w=f"{unit}u", l=f"{unit}u")[0]
    for i in range(n):
        for j in range(n):
            sheet.place(cache[key], x + i * (unit + MIM_GAP), y + j * (unit + MIM_GAP))
    side = mim_side(name)
    if n > 1:
        rect("m5", x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6)
        rect("tm1", x + 0.13, y + 0.13, x + side - 0.13, y + side - 0.13)


def top_plate_down(x, y_stack, y_plate_edge, key):
    """A TopMetal1 tab from a capacitor's top plate to (x, y_stack), down to Metal3 there."""
    lo, hi = sorted((y_stack - 0.82, y_plate_edge))
    rect("tm1", x - 0.82, lo, x + 0.82, max(hi, y_stack + 0.82))
    rect("m5", x - 0.31, y_stack - 0.31, x + 0.31, y_stack + 0.31)
    cuts("topvia1", x - 0.21, y_stack - 0.21, x + 0.21, y_stack + 0.21)
    rect("m4", x - 0.31, y_stack - 0.31, x + 0.31, y_stack + 0.31)
    cuts("via4", x - 0.1, y_stack - 0.1, x + 0.1, y_stack + 0.1)
    stack("m3", "m4", x - 0.2, y_stack - 0.2, x + 0.2, y_stack + 0.2)
    land(key, y_stack)


def bottom_plate_down(x, y_stack, y_plate_edge, low="m1"):
    """A Metal5 tab from a capacitor's bottom plate to (x, y_stack), down to low there."""
    lo, hi = sorted((y_stack - 0.3, y_plate_edge))
    rect("m5", x - 0.3, lo, x + 0.3, max(hi, y_stack + 0.3))
    stack(low, "m5", x - 0.2, y_stack - 0.2, x + 0.2, y_stack + 0.2)


def inverters(x, y):
    """The glo buffer: two inverters, each nmos under its pmos on one poly gate; the gate
    contact between them, each drain tied up on Metal1 beside its gate. glo comes in on
    Metal2 at the first gate, lo leaves on Metal2 from the second drain at the height yl."""
    y_p = y + 5.5
    devs = []
    for k, (n, p) in enumerate((("xi1n", "xi1p"), ("xi2n", "xi2p"))):
        xk = x + 3.0 * k
        kn, wn, ln, _ = MOS[n]
        kp, wp, lp, _ = MOS[p]
        dn = device(kn, wn, ln, 1, xk, y)
        dp = device(kp, wp, lp, 1, xk, y_p)
        gx = dn["gx"][0]
        rect("gatpoly", gx[0], y + wn + 0.18, gx[1], y_p - 0.18)
        yg = g(y + 3.0)
        rect("gatpoly", gx[0] - 0.32, yg - 0.2, gx[1], yg + 0.2)
        cxg = g(gx[0] - 0.15)
        rect("cont", cxg - 0.08, yg - 0.08, cxg + 0.08, yg + 0.08)
        rect("m1", cxg - 0.13, yg - 0.2, cxg + 0.13, yg + 0.2)
        xd = dn["sx"][1]
        rect("m1", xd - 0.08, y + wn - 0.1, xd + 0.08, y_p + 0.1)
        devs.append({"n": dn, "p": dp, "yg": yg, "xg": cxg, "xd": xd, "wp": wp})
    # glob: the first drain to the second gate, on Metal1 at the gate contacts' height
    rect("m1", devs[0]["xd"] - 0.08, devs[1]["yg"] - 0.14, devs[1]["xg"] + 0.13, devs[1]["yg"] + 0.14)
    # glo: the first gate's contact up to Metal2, a pin to the left
    xg, yg = devs[0]["xg"], devs[0]["yg"]
    rect("via1", xg - 0.095, yg - 0.095, xg + 0.095, yg + 0.095)
    rect("m2", xg - 2.0, yg - 0.15, xg + 0.15, yg + 0.15)
    label("m2", "glo", xg - 1.5, yg, (xg - 2.0, yg - 0.15, xg - 1.0, yg + 0.15))
    # lo: the second drain up past its pmos, then on Metal2
    xd = devs[1]["xd"]
    yl = g(y_p + devs[1]["wp"] + 1.1)
    rect("m1", xd - 0.08, y_p + 0.1, xd + 0.08, yl + 0.145)
    rect("m1", xd - 0.125, yl - 0.145, xd + 0.125, yl + 0.145)
    rect("via1", xd - 0.095, yl - 0.095, xd + 0.095, yl + 0.095)
    # sources: vss and vdd tracks to the right edge's spines
    ys = g(y + 0.5)
    vs = [d["n"]["sx"][0] for d in devs]
    x0, x1 = track(vs, ys, 0.28)
    to_spine("vss@R", ys, x1)
    yv = g(y_p + 1.0)
    vd = [d["p"]["sx"][0] for d in devs]
    # the well and its tie, right of the pmos
    xt = g(x + 6.5)
    tie("ntap1", xt, y_p, 1.0, 3.0)
    rect("nwell", x - 0.8, y_p - 0.8, xt + 1.3, y_p + devs[1]["wp"] + 0.8)
    x0, x1 = track(vd + [xt + 0.5], yv, 0.28)
    to_spine("vdd@R", yv, x1)
    return xd, yl


def draw():
    spines()
    # ---- y plan
    y_cn = 0.0                                  # input network capacitors
    c_n = mim_side("xcn1")
    y_band = g(y_cn + c_n + 3.5)                # the switch row: xtn, rn, xsn, inverters
    y_ptap0 = g(y_band + 13.3)
    y_tie_tail = g(y_ptap0 + 2.0)
    y_tail = g(y_tie_tail + 2.0)
    tail, tx0, tx1 = tail_rows(y_tail)
    tap_row("ntap1", tx0 - 0.5, tx1 + 0.5, y_tie_tail, "vdd")
    y_ring = g(tail[-1]["y"] + 4.0 + 2.0)
    y_pair = g(y_ring + 3.0)
    pair, px0, px1, y_tie_pair = pair_rows(y_pair)
    y_ring_top = g(pair[-1]["y"] + 10.0 + 2.0 + 1.0)
    ring(g(px0 - 2.5), y_ring, g(px1 + 2.5), y_ring_top)
    tap_row("ntap1", g(px0 - 0.9), g(px1 + 0.9), y_tie_pair, "vdd")
    for xa, xb in ((px0 - 2.42, px0 - 0.5), (px1 + 0.5, px1 + 2.42)):
        rect("m1", xa, y_tie_pair + 0.03, xb, y_tie_pair + 0.97)
    rect("nwell", tx0 - 0.7, y_tie_tail - 0.3, tx1 + 0.7, y_ring_top + 0.24)
    # ts: Metal3 straps over tail and pair, cut onto every ts track
    for xs in TS_STRAPS:
        ys = [r["ts"] for r in tail] + [r["ts"] for r in pair]
        rect("m3", xs - 0.5, min(ys) - 0.5, xs + 0.5, max(ys) + 0.5)
        for yv in ys:
            cuts("via2", xs - 0.4, yv - 0.25, xs + 0.4, yv + 0.25)

    # ---- nmos rows: sinks between two substrate strips, then the nmos cascodes
    y_ptap1 = g(y_ring_top + 2.0)
    tap_row("ptap1", -150.0, 150.0, y_ptap1, "vss")
    y_sink = g(y_ptap1 + 2.5)
    sinks = sink_rows(y_sink)
    y_ptap2 = g(max(r["y"] for r in sinks) + 2.0 + 1.4)
    tap_row("ptap1", -150.0, 150.0, y_ptap2, "vss")
    y_mc = g(y_ptap2 + 2.5)
    cascodes("xmc1", 40.0, y_mc, ("f1", "f2"), "ncas@L")

    # ---- pmos rows in one well: cascodes, top sources, the tie strip over them
    y_well = g(y_mc + 10.0 + 2.0)
    tap_row("ntap1", -140.0, 140.0, g(y_well + 0.5), "vdd")
    y_md = g(y_well + 3.0)
    cascodes("xmd1", 10.5, y_md, ("t1", "t2"), "pcas@L")
    y_mu = g(y_md + 10.0 + 2.5)
    top_sources(y_mu)
    y_ntap = g(y_mu + MU_ROWS * 6.5 - 2.5 + 2.0 + 0.4)
    y_vdd_top = tap_row("ntap1", -140.0, 140.0, y_ntap, "vdd")
    rect("nwell", -141.0, y_well, 141.0, y_ntap + 1.24)

    # ---- top-source reference decoupling, the zero resistors, and Cc over them
    c_p = mim_side("xcpt")
    y_cpt = g(y_ntap + 5.0)
    mim("xcpt", -c_p / 2, y_cpt)
    top_plate_down(spine_x["pt"], g(y_cpt - 1.7), y_cpt + 1.0, "pt")
    bottom_plate_down(15.0, y_vdd_top, y_cpt - 0.4, low="m2")
    c_c = mim_side("xcc1")
    y_cc = g(y_cpt + c_p + 3.0)
    y_rz = g(y_cc - 4.5)
    for side, sign in (("L", -1), ("R", 1)):
        x_c = g(-1.6 - c_c) if side == "L" else 1.6
        mim("xcc1" if side == "L" else "xcc2", x_c, y_cc)
        o = "o1p" if side == "L" else "o1n"
        top_plate_down(spine_x[o], g(y_cc - 1.7), y_cc + 1.0, o)
        x_r = g(sign * 115.0 - 5.0)
        bottom, upper = rppd("xrz1" if side == "L" else "xrz2", x_r, y_rz)
        bottom_plate_down(x_r + 5.0, upper, y_cc - 0.4)
        xv = x_r + 5.0
        rect("m1", xv - 1.0, bottom - 0.15, xv + 1.0, bottom + 0.15)
        rect("via1", xv - 0.095, bottom - 0.095, xv + 0.095, bottom + 0.095)
        rect("m2", xv - 0.15, bottom - 0.15, xv + 0.15, bottom + 0.15)
        to_spine("vss@" + side, bottom, xv, 0.3)

    # ---- the input network: Cn1 | Cn2, the switch row above them
    tap_row("ptap1", -150.0, 150.0, g(y_ptap0), "vss")
    c_w = mim_side("xcn1")
    y_dev = g(y_band + 1.5)
    for side, sign in (("L", -1), ("R", 1)):
        x_c = g(-4.0 - c_w) if side == "L" else 4.0
        mim("xcn1" if side == "L" else "xcn2", x_c, y_cn)
        i = "inp" if side == "L" else "inn"
        top_plate_down(spine_x[i], g(y_cn + c_n + 2.4), y_cn + c_n - 1.0, i)
        # tie xtn: 40 um long, horizontal; the far-plate end outwards, the input end inwards
        kind, w, l, ng = MOS["xtn1"]
        length = span(l, 1)
        x_t = g(sign * 56.0 - (length if side == "L" else 0.0))
        y_t = g(y_band - 1.5)
        dt = device(kind, w, l, 1, x_t, y_t)
        s_out, s_in = (dt["sx"][0], dt["sx"][1]) if side == "L" else (dt["sx"][1], dt["sx"][0])
        yt = g(y_t + w / 2)
        bottom_plate_down(s_out, yt, y_cn + c_n + 0.4)
        rect("m1", s_in - 0.15, yt - 0.16, s_in + 0.15, yt + 0.16)
        rect("via1", s_in - 0.095, yt - 0.095, s_in + 0.095, yt + 0.095)
        rect("m2", s_in - 0.15, yt - 0.15, s_in + 0.15, yt + 0.15)
        to_spine(i, yt, s_in, 0.28)
        # its gate to vdd: the poly up to a contact amid the device
        gx = dt["gx"][0]
        cx = g((gx[0] + gx[1]) / 2)
        yg = g(y_t + 1.2)
        rect("gatpoly", cx - 0.2, y_t + w + 0.1, cx + 0.2, yg + 0.2)
        rect("cont", cx - 0.08, yg - 0.08, cx + 0.08, yg + 0.08)
        rect("m1", cx - 0.15, yg - 0.16, cx + 0.15, yg + 0.16)
        rect("via1", cx - 0.095, yg - 0.095, cx + 0.095, yg + 0.095)
        rect("m2", cx - 0.15, yg - 0.14, cx + 0.15, yg + 0.14)
        to_spine("vdd@" + side, yg, cx)
        # zero resistor rn beside the switch: far-plate end at the bottom, switch end on top
        x_r = g(-18.0) if side == "L" else 8.0
        bottom, upper = rppd("xrn1" if side == "L" else "xrn2", x_r, y_dev)
        bottom_plate_down(x_r + 5.0, bottom, y_cn + c_n + 0.4)
        xv = g(-9.5) if side == "L" else 9.5
        rect("via1", xv - 0.095, upper - 0.095, xv + 0.095, upper + 0.095)
        y_rn = upper
    # the switch: 20 fingers, mn1 and mn2 alternating, gate lo on the top bar
    kind, w, l, ng = MOS["xsn"]
    wf = w / ng
    width = span(l, ng)
    ds = device(kind, wf, l, ng, g(-width / 2), y_dev)
    strips = ["mn1" if i % 2 == 0 else "mn2" for i in range(ng + 1)]
    y1, y2 = g(y_dev + 3.3), g(y_dev + 6.7)
    x0, _ = track([ds["sx"][i] for i, n in enumerate(strips) if n == "mn1"], y1, 0.28)
    rect("m2", -9.8, y1 - 0.14, x0, y1 + 0.14)
    rect("m2", -9.8, y1 - 0.14, -9.2, y_rn + 0.15)
    _, x1 = track([ds["sx"][i] for i, n in enumerate(strips) if n == "mn2"], y2, 0.28)
    rect("m2", x1, y2 - 0.14, 9.8, y2 + 0.14)
    rect("m2", 9.2, y2 - 0.14, 9.8, y_rn + 0.15)
    yc = bar(ds["gx"], list(range(ng)), y_dev, wf, "top", l)
    vx = (ds["gx"][-1][0] + ds["gx"][-1][1]) / 2
    rect("via1", vx - 0.095, yc - 0.095, vx + 0.095, yc + 0.095)
    # the glo buffer right of rn2; lo runs left on Metal2 along the switch bar's height
    xd, yl = inverters(22.0, y_dev)
    rect("m2", vx - 0.15, yc - 0.14, xd + 0.15, yc + 0.14)
    rect("m2", xd - 0.15, min(yl, yc) - 0.14, xd + 0.15, max(yl, yc) + 0.14)

    # ---- spines, and the ports on them
    for key, (low, high) in reach.items():
        net = key.split("@")[0]
        width = WIDE.get(net, 0.6)
        x = spine_x[key]
        rect("m3", x - width / 2, low - 0.3, x + width / 2, high + 0.3)
    for key in ("inp", "inn", "o1p", "o1n", "cmc@L", "nb@L", "pb@L", "ncas@L", "pcas@L",
                "vdd@L", "vss@L"):
        low, high = reach[key]
        x, mid = spine_x[key], g((low + high) / 2)
        label("m3", key.split("@")[0], x, mid, (x - 0.2, mid - 0.3, x + 0.2, mid + 0.3))


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tia_inp.gds"
    draw()
    sheet.write(out)


if __name__ == "__main__":
    main()
