"""Drawing of the output stage tia_out (cells/tia_out.spice), hand-placed and hand-wired.

    python3 layout/tia_out.py build/gds/tia_out.gds

The devices are the kit's own PCells (library SG13_dev), made one at a time through the
klayout module; placement, matching and every wire are this script's. The plan:

    left                          | channel              | right
    MN + MNR, Cmn over MN         | one Metal3 spine a   | MPR + MP, Cmp over MP
    nmos column, its rows against | net, or a lane of    | pmos column in one well: the
    the channel: far cascode, nm  | spines whose spans   | da mirror (diode and both
    mirror (common centroid),     | lie apart; the left  | copies in common centroid),
    shared pair (ABBAABBA), tail, | side reaches it on   | near cascode, db mirror
    cascode-gate stack, replica   | Metal2, the right on | (AAABBBBBBAAA), cascode-gate
    sink and follower; the        | Metal4               | stack, replica sources; the
    divider and Cff beside the    |                      | Rmu pair at the edge
    narrow rows                   |                      |

The rows that drive the gate nodes gp and gn stand at the top of both columns, under the
output devices' gate bars, so that the two gate spines stay short; the gp end of Rmu joins
MP's gate bar directly. The mirror diodes' drains are tied up to their gate bars on Metal1,
so that the mirror nodes (da, db, nm), whose poles the local loops see, carry no track of
their own across the rows. The Miller capacitors are MIM over the output devices: top plate
the gate, bottom plate vo. Units are um; every coordinate is snapped to the kit's 5 nm grid.
"""

import sys

import gdstk

from primitives import Sheet, g

# ---- device sizes, as in cells/tia_out.spice: (kind, total w, l, fingers); resistors (w, l);
# MIM (w, l). A size changes here and nowhere else.
MOS = {
    "xmp": ("pmos", 216, 0.3, 24), "xmpr": ("pmos", 54, 0.3, 6),
    "xmn": ("nmos", 66, 0.3, 12), "xmnr": ("nmos", 16.5, 0.3, 3),
    "xet": ("nmos", 14, 1.0, 7),
    "xea": ("nmos", 40, 1.0, 8), "xeb": ("nmos", 40, 1.0, 8),
    "xla": ("pmos", 19.2, 0.42, 6), "xlb": ("pmos", 19.2, 0.42, 6),
    "xcpp": ("pmos", 19.2, 0.42, 6), "xcpn": ("pmos", 19.2, 0.42, 6),
    "xcpm": ("pmos", 19.2, 0.42, 6), "xkpn": ("pmos", 24, 0.3, 4),
    "xdnm": ("nmos", 12, 1.0, 4), "xcnn": ("nmos", 12, 1.0, 4), "xcnp": ("nmos", 12, 1.0, 4),
    "xknp": ("nmos", 16, 0.3, 4),
    "xbcn": ("pmos", 2, 0.5, 1), "xlcn": ("nmos", 1.35, 0.3, 1), "xsn": ("nmos", 1.1, 0.3, 1),
    "xbcp": ("nmos", 1, 1.0, 1), "xlcp": ("pmos", 3, 0.3, 1), "xsp": ("pmos", 4.5, 0.3, 1),
    "xpsk": ("nmos", 13.8, 1.0, 6), "xpls": ("pmos", 8.4, 0.5, 4),
    "xmlc": ("nmos", 8, 0.5, 4), "xnsr": ("pmos", 28, 0.5, 14),
}
RES = {name: (1.0, 15.3) for name in ("xr1a", "xr1b", "xr1c", "xr1d", "xr2")}
RES.update({"xrmp": (1.0, 28.75), "xrmn": (1.0, 28.75)})
CAP = {"xcff": (7.3, 7.3), "xcmp": (9.2, 9.2), "xcmn": (9.2, 9.2)}

TRACK = 0.28          # Metal2/Metal4 track width
SPINE = 0.4           # Metal3 spine width
SPINE_PITCH = 0.9     # centre to centre of two narrow spines
BAR = 0.6             # gate bar centre beyond the active edge
BELOW = 0.55          # a track under the active, for a finger too narrow for two inside
STRAP = 8.0           # width of the vo, vddo and vss straps: 16 mA at 2 mA/um (Metal2-5)

sheet = Sheet("tia_out")
lib, top = sheet.lib, sheet.top
rect, cuts, stack, via_at, label, kit_cell = (sheet.rect, sheet.cuts, sheet.stack, sheet.via_at,
                                              sheet.label, sheet.kit_cell)


# ---- routing to the spines: every net that leaves a device group has one vertical Metal3
# spine in the channel; a track is a horizontal Metal2 (left of the channel) or Metal4 (right
# of it) wire that runs to its spine and drops onto it. A lane of the channel holds one spine,
# or the spines of nets whose spans lie apart (checked when the spines are drawn).
LANES = ["vss", "nb", ("sn", "et", "nk"), ("vr", "vs", "vi"), "x", "gnr", "nm", "gn", "cn", "cp",
         "ap", "gp", "da", "db", "gpr", ("pk", "sp"), "pb", "vdd"]
WIDE_SPINES = {"vss": 0.8, "vdd": 0.8}
reach = {}            # net -> [lowest, highest] y where a track lands on its spine
spine_x = {}          # net -> x of its spine's centre


def to_spine(net, y, x_end, layer="m2"):
    """A track at height y from x_end to the net's spine, and the cut onto the spine."""
    x = spine_x[net]
    half = TRACK / 2
    far = x + 0.2 if x_end < x else x - 0.2
    rect(layer, x_end, y - half, far, y + half)
    if layer == "m2":
        via_at("m2", "m3", x, y)
    else:
        via_at("m3", "m4", x, y)
    low, high = reach.setdefault(net, [y, y])
    reach[net] = [min(low, y), max(high, y)]


def pad_to_m4(x, y):
    """Metal2 to Metal4 at (x, y), where a track of the right side turns towards the channel."""
    via_at("m2", "m4", x, y)


def span(l, ng):
    """Width of the active of a kit MOS of ng fingers of length l."""
    return g(0.3 + ng * (l + 0.38))


# ---- one MOS group: a kit PCell at (x, y) (its active's lower left corner), wired by its
# strip nets (ng + 1, left to right) and gate nets (ng; "top"/"bottom" bar; "dummy" ties the
# gate to the row's end strip)
def mos(name, kind, wf, l, strips, gates, x, y, side="left", tracks=None, keep_out=(), sd=True,
        diode=False):
    """Place one kit MOS (active lower left at x, y) and wire it.

    strips: the net of each source/drain strip, left to right (ng + 1); gates: (net, "top" or
    "bottom") for each finger, or ("dummy", "top") for a dummy tied to the end strip beside it.
    side: "left" runs Metal2 tracks right to the spines; "right" runs Metal2 out of the left
    edge and Metal4 on to the spines; "right_m2" runs Metal2 left to the spines. sd=False
    leaves the source/drain strips to the caller (the output devices' straps). A track given
    outside the active is reached by the strip's Metal1 carried out to it. diode=True ties
    the strips of the top bar's net up to the bar on Metal1, so that net has no track.
    """
    ng = len(gates)
    cell, shapes = kit_cell(kind, name, w=f"{g(wf * ng)}u", l=f"{l}u", ng=ng)
    top.add(gdstk.Reference(cell, (x, y)))
    m1 = [b for b in shapes[(8, 0)] if b[3] - b[1] > wf - 0.01]
    m1 = sorted({(round(b[0], 3), round(b[2], 3)) for b in m1})
    poly = sorted({(round(b[0], 3), round(b[2], 3)) for b in shapes[(5, 0)]})
    assert len(m1) == ng + 1 and len(poly) == ng, (name, m1, poly)
    sx = [x + (a + b) / 2 for a, b in m1]
    gx = [(x + a, x + b) for a, b in poly]
    leftward = side != "left"
    ends = {}
    # gate bars: one per side, every gate on it of one net
    for where in ("top", "bottom"):
        members = [i for i, (net, at) in enumerate(gates) if at == where and net != "dummy"]
        if not members:
            continue
        nets = {gates[i][0] for i in members}
        assert len(nets) == 1, (name, where, nets)
        # a bar may pass over fingers that are contacted on the other side, not over a dummy
        assert all(gates[i][1] != where for i in range(members[0], members[-1]) if i not in members), name
        net = nets.pop()
        sign = 1 if where == "top" else -1
        edge = y + wf if where == "top" else y
        yc = edge + sign * BAR
        for i in members:
            rect("gatpoly", gx[i][0], edge + sign * 0.18, gx[i][1], yc)
            cx = (gx[i][0] + gx[i][1]) / 2
            rect("cont", cx - 0.08, yc - 0.08, cx + 0.08, yc + 0.08)
        rect("gatpoly", gx[members[0]][0], yc - 0.2, gx[members[-1]][1], yc + 0.2)
        first = (gx[members[0]][0] + gx[members[0]][1]) / 2
        last = (gx[members[-1]][0] + gx[members[-1]][1]) / 2
        x0, x1 = min(first - 0.13, last - 0.2), max(last + 0.13, first + 0.2)
        if diode and where == "top":
            # the bar reaches over an end dummy tied to its own net, and every strip of
            # that net under it is tied up to it
            tied = net
            centre = [(a + b) / 2 for a, b in gx]
            if gates[0][0] == "dummy" and strips[0] == net:
                x0 = centre[0] - 0.13
            if gates[-1][0] == "dummy" and strips[-1] == net:
                x1 = centre[-1] + 0.13
            for i, strip in enumerate(strips):
                if strip == net and x0 < sx[i] < x1:
                    rect("m1", sx[i] - 0.08, y + wf - 0.1, sx[i] + 0.08, yc)
            assert all(x0 < sx[i] < x1 or gates[min(i, ng - 1)][0] == "dummy"
                       for i, strip in enumerate(strips) if strip == net), name
        rect("m1", x0, yc - 0.145, x1, yc + 0.145)
        vx = first if leftward else last
        rect("via1", vx - 0.095, yc - 0.095, vx + 0.095, yc + 0.095)
        rect("m2", vx - 0.15, yc - TRACK / 2, vx + 0.15, yc + TRACK / 2)
        ends.setdefault(net, []).append((yc, vx))
    # dummies: gate tied to the end strip beside it, over the top edge
    for i, (net, at) in enumerate(gates):
        if net != "dummy":
            continue
        s = 0 if i == 0 else ng
        yc = y + wf + BAR
        rect("gatpoly", gx[i][0], y + wf + 0.18, gx[i][1], yc + 0.2)
        cx = (gx[i][0] + gx[i][1]) / 2
        rect("cont", cx - 0.08, yc - 0.08, cx + 0.08, yc + 0.08)
        rect("m1", min(cx, sx[s]) - 0.13, yc - 0.13, max(cx, sx[s]) + 0.13, yc + 0.13)
        rect("m1", sx[s] - 0.08, y + wf - 0.1, sx[s] + 0.08, yc)
    # source/drain tracks inside the active, one per net
    nets = []
    for net in strips:
        if net not in nets:
            nets.append(net)
    if not sd:
        nets = []
    if diode:
        nets.remove(tied)
    if tracks is None:
        tracks = {net: g(y + wf * (k + 1) / (len(nets) + 1)) for k, net in enumerate(nets)}
    for net in nets:
        yt = tracks[net]
        xs = [sx[i] for i, n in enumerate(strips) if n == net]
        for xv in xs:
            if yt < y or yt > y + wf:
                rect("m1", xv - 0.08, min(yt, y + 0.1), xv + 0.08, max(yt, y + wf - 0.1))
            rect("m1", xv - 0.125, yt - 0.145, xv + 0.125, yt + 0.145)
            rect("via1", xv - 0.095, yt - 0.095, xv + 0.095, yt + 0.095)
        rect("m2", min(xs) - 0.15, yt - TRACK / 2, max(xs) + 0.15, yt + TRACK / 2)
        ends.setdefault(net, []).append((yt, min(xs) if leftward else max(xs)))
    # every net to its spine
    for net, points in ends.items():
        if net in keep_out:
            continue
        for yt, xv in points:
            if side == "left":
                to_spine(net, yt, xv, "m2")
            elif side == "right_m2":
                to_spine(net, yt, xv, "m2")
            else:
                xp = x - 0.9
                rect("m2", xp - 0.17, yt - TRACK / 2, xv, yt + TRACK / 2)
                pad_to_m4(xp, yt)
                to_spine(net, yt, xp, "m4")
    return {"x": x, "y": y, "wf": wf, "sx": sx, "gx": gx, "tracks": tracks,
            "left": x + m1[0][0], "right": x + m1[-1][1], "ends": ends}


tap = sheet.tap


def tie_track(y, x_from, x_to, tap_x):
    """A Metal2 track at y from x_from to x_to, cut down onto a tap's Metal1 at tap_x."""
    rect("m2", x_from, y - TRACK / 2, x_to, y + TRACK / 2)
    rect("via1", tap_x - 0.095, y - 0.095, tap_x + 0.095, y + 0.095)


def unit(name):
    """Kind, finger width, length and fingers of one netlist device."""
    kind, w, l, ng = MOS[name]
    return kind, w / ng, l, ng


def width(name, extra=0):
    """Width of the active of one netlist device drawn alone, or with extra fingers."""
    kind, wf, l, ng = unit(name)
    return span(l, ng + extra)


def row_height(wf):
    return wf + 2 * (BAR + 0.25)


# ---- matched groups
def centred(order):
    """True when every device of a row of equal units has its units' centroid at the row's
    centre."""
    middle = (len(order) - 1) / 2
    return all(abs(sum(i for i, n in enumerate(order) if n == name) / order.count(name) - middle) < 1e-9
               for name in set(order))


def matched_row(key, order, drain, gate, common, x, y, side="left"):
    """Devices in common centroid in one active: units of two fingers about one drain strip
    (common, drain, common), in the order given, and a dummy at each end with its gate and
    strips on the common net.

    order: the device of each unit, left to right; drain: each device's drain net; gate:
    each device's (gate net, "top" or "bottom" bar)."""
    kind, wf, l, _ = unit(order[0])
    for name in set(order):
        assert unit(name) == (kind, wf, l, 2 * order.count(name)), (key, name)
    assert centred(order), (key, order)
    strips, gates = [common, common], [("dummy", "top")]
    for name in order:
        strips += [drain[name], common]
        gates += [gate[name]] * 2
    diode = any(gate[name] == (drain[name], "top") for name in order)
    return mos(key, kind, wf, l, strips + [common], gates + [("dummy", "top")], x, y, side=side,
               diode=diode)


def ended_row(key, outer, inner, drain, gate, supply, x, y, side="right"):
    """A diode and its copy, six fingers each, in common centroid in one active: units of
    three fingers, A A A B B B B B B A A A (A the outer device). A unit of three fingers ends
    on a drain strip, so the row ends on A's drain; the dummy at each end has its gate and
    both strips on that node (a shorted device)."""
    kind, wf, l, ng = unit(outer)
    assert unit(inner) == (kind, wf, l, ng) and ng == 6, "the row is drawn for six fingers each"
    a, b, s = drain[outer], drain[inner], supply
    order = [outer] * 3 + [inner] * 6 + [outer] * 3
    assert centred(order)
    strips = [a, a, s, a, s, b, s, b, s, b, s, a, s, a, a]
    gates = [("dummy", "top")] + [(gate, "top")] * 12 + [("dummy", "top")]
    return mos(key, kind, wf, l, strips, gates, x, y, side=side, diode=gate == a)


def single(name, nets, gate, x, y, side="left", where="top", **options):
    """One netlist device as one PCell; its strips alternate between the two nets given,
    the first at the left end. A finger too narrow for two tracks inside its active (under
    1.5 um) takes the second net's track under the active."""
    kind, wf, l, ng = unit(name)
    strips = [nets[i % 2] for i in range(ng + 1)]
    if wf < 1.5 and "tracks" not in options:
        assert where == "top", name
        options["tracks"] = {nets[0]: g(y + wf / 2), nets[1]: g(y - BELOW)}
    return mos(name, kind, wf, l, strips, [(gate, where)] * ng, x, y, side=side, **options)


def draw():
    # ---- x plan: nmos column, its right substrate tie, the channel, the pmos column
    x_ptap = 0.0                  # left substrate tie
    x_left = 2.0                  # nmos column and divider
    pair_fingers = MOS["xea"][3] + MOS["xeb"][3] + 2
    x_col = g(x_left + span(unit("xea")[2], pair_fingers))   # the nmos rows end here
    x_tie = g(x_col + 1.0)        # right substrate tie of the nmos column
    x = x_tie + 0.78 + 1.2        # left edge of the first lane
    for lane in LANES:
        nets = lane if isinstance(lane, tuple) else (lane,)
        lane_width = max(WIDE_SPINES.get(net, SPINE) for net in nets)
        for net in nets:
            spine_x[net] = g(x + lane_width / 2)
        x += lane_width + SPINE_PITCH - SPINE
    x_channel_end = spine_x["vdd"] + WIDE_SPINES["vdd"] / 2
    x_right = g(x_channel_end + 2.2)   # pmos column (its Metal4 pads 0.9 left of it)

    # ---- pmos column in one well, bottom to top; (key, finger width, space above, the row
    # drawn with its active at y); its top level with the nmos column's
    mirror_a = ["xla", "xcpp", "xcpn", "xcpn", "xla", "xcpp", "xcpp", "xcpn", "xla"]
    pmos_column = [
        ("xnsr", unit("xnsr")[1], 1.0, lambda y: single("xnsr", ("vdd", "gnr"), "pb", x_right, y, side="right")),
        ("xpls", unit("xpls")[1], 1.0, lambda y: single("xpls", ("vdd", "gpr"), "pb", x_right, y, side="right")),
        ("xbcn", unit("xbcn")[1], 1.0, lambda y: single("xbcn", ("vdd", "cn"), "pb", x_right, y, side="right")),
        ("xsp", unit("xsp")[1], 1.0, lambda y: single("xsp", ("vdd", "sp"), "sp", x_right, y, side="right")),
        ("xlcp", unit("xlcp")[1], 1.0, lambda y: single("xlcp", ("sp", "cp"), "cp", x_right, y, side="right")),
        ("mirB", unit("xlb")[1], 1.0, lambda y: ended_row(
            "xlb_xcpm", "xlb", "xcpm", {"xlb": "db", "xcpm": "nm"}, "db", "vdd", x_right, y)),
        ("xkpn", unit("xkpn")[1], 1.0, lambda y: single("xkpn", ("pk", "gn"), "cp", x_right, y, side="right")),
        ("mirA", unit("xla")[1], 0.0, lambda y: matched_row(
            "xla_xcpp_xcpn", mirror_a, {"xla": "da", "xcpp": "gp", "xcpn": "pk"},
            {name: ("da", "top") for name in mirror_a}, "vdd", x_right, y, side="right")),
    ]
    right_height = sum(row_height(wf) + space for _, wf, space, _ in pmos_column)

    # ---- nmos column, bottom to top, every row against the channel: (key, finger width,
    # active width, the row drawn with its active's lower left at (x, y))
    pair = ["xea", "xeb", "xeb", "xea", "xea", "xeb", "xeb", "xea"]
    mirror_n = ["xdnm", "xcnn", "xcnp", "xcnp", "xcnn", "xdnm"]
    column = [
        ("xpsk", "xpsk", width("xpsk"), lambda x, y: single("xpsk", ("vss", "ap"), "nb", x, y)),
        ("xmlc", "xmlc", width("xmlc"), lambda x, y: single("xmlc", ("ap", "gpr"), "cn", x, y)),
        ("xsn", "xsn", width("xsn"), lambda x, y: single("xsn", ("sn", "vss"), "sn", x, y)),
        ("xlcn", "xlcn", width("xlcn"), lambda x, y: single("xlcn", ("sn", "cn"), "cn", x, y)),
        ("xbcp", "xbcp", width("xbcp"), lambda x, y: single("xbcp", ("cp", "vss"), "nb", x, y)),
        ("xet", "xet", width("xet"), lambda x, y: single("xet", ("vss", "et"), "nb", x, y)),
        ("pair", "xea", span(unit("xea")[2], pair_fingers), lambda x, y: matched_row(
            "xea_xeb", pair, {"xea": "da", "xeb": "db"}, {"xea": ("x", "top"), "xeb": ("vi", "bottom")},
            "et", x, y)),
        ("mirN", "xdnm", span(unit("xdnm")[2], 2 * len(mirror_n) + 2), lambda x, y: matched_row(
            "xdnm_xcnn_xcnp", mirror_n, {"xdnm": "nm", "xcnn": "gn", "xcnp": "nk"},
            {name: ("nm", "top") for name in mirror_n}, "vss", x, y)),
        ("xknp", "xknp", width("xknp"), lambda x, y: single("xknp", ("nk", "gp"), "cn", x, y)),
    ]
    left = {}
    left_height = sum(row_height(unit(name)[1]) + 1.0 for _, name, _, _ in column) - 1.0
    y = g(1.0 + max(0.0, right_height - left_height))
    y_left_bottom = y
    for key, name, active, draw_row in column:
        wf = unit(name)[1]
        left[key] = draw_row(g(x_col - active), g(y + BAR + 0.25))
        y += row_height(wf) + 1.0
    y_left_top = y - 1.0
    # every vss track of the column drops onto the substrate tie at its right end on the
    # way to the spine
    tie_cx = x_tie + 0.39
    for d in left.values():
        if "vss" in d["tracks"]:
            yt = d["tracks"]["vss"]
            rect("via1", tie_cx - 0.095, yt - 0.095, tie_cx + 0.095, yt + 0.095)
    tap("ptap1", "ptap_column", x_tie, y_left_bottom, 0.78, g(y_left_top - y_left_bottom))

    right = {}
    y = g(y_left_top - right_height)
    y_right_bottom = y
    for key, wf, space, draw_row in pmos_column:
        right[key] = draw_row(g(y + BAR + 0.25))
        y += row_height(wf) + space
    y_right_top = y
    x_right_end = max(d["right"] for d in right.values())
    # well tie (vdd) on the right edge of the column, and the well over it all
    x_tap = g(x_right_end + 1.2)
    tap("ntap1", "ntap_right", x_tap, y_right_bottom + 0.6, 1.0, g(y_right_top - y_right_bottom - 1.2))
    rect("nwell", x_right - 0.6, y_right_bottom, x_tap + 1.24, y_right_top)
    for key, d in right.items():
        if "vdd" in d["tracks"]:
            yt = d["tracks"]["vdd"]
            tie_track(yt, d["sx"][-1], x_tap + 0.7, x_tap + 0.5)

    # ---- divider: five equal rppd segments side by side, R2 amid the four of R1, under the
    # shared pair and left of the narrow nmos rows; its tracks leave on Metal4 over those rows
    r_w, r_l = RES["xr1a"]
    y_div = g(left["pair"]["y"] - BAR - 1.2 - 2.25 - r_l - 0.6)
    assert y_div >= 1.0 and x_left + 2.2 * 4 + r_w + 1.0 < min(
        left[key]["left"] for key in ("xpsk", "xmlc", "xsn", "xlcn", "xbcp", "xet")), "the divider fits"
    order = ["xr1a", "xr1b", "xr2", "xr1c", "xr1d"]
    ends = {"xr1a": ("vs", "x1"), "xr1b": ("x2", "x1"), "xr2": ("x", "vr"),
            "xr1c": ("x2", "x3"), "xr1d": ("x", "x3")}       # (top head, bottom head)
    head = {}
    for k, name in enumerate(order):
        cell, shapes = kit_cell("rppd", name, w=f"{RES[name][0]}u", l=f"{RES[name][1]}u", b=0, ps="0.18u")
        xr = x_left + 2.2 * k
        top.add(gdstk.Reference(cell, (xr, y_div)))
        heads = sorted(b for b in shapes[(8, 0)])
        bottom, upper = heads[0], heads[-1]
        head[name] = {"x": xr + r_w / 2,
                      "top": y_div + (upper[1] + upper[3]) / 2,
                      "bottom": y_div + (bottom[1] + bottom[3]) / 2}
    y_top_head = head["xr1a"]["top"]
    y_bot_head = head["xr1a"]["bottom"]
    # bottom: x1 and x3 join neighbours on Metal1; vr leaves on Metal4
    for a, b in (("xr1a", "xr1b"), ("xr1c", "xr1d")):
        rect("m1", head[a]["x"] - 0.48, y_bot_head - 0.15, head[b]["x"] + 0.48, y_bot_head + 0.15)
    rect("via1", head["xr2"]["x"] - 0.095, y_bot_head - 0.095, head["xr2"]["x"] + 0.095, y_bot_head + 0.095)
    pad_to_m4(head["xr2"]["x"], y_bot_head)
    to_spine("vr", y_bot_head, head["xr2"]["x"], "m4")
    # top: rows above the heads, x2 (local), x and vs (to their spines)
    rows = {"x2": y_top_head + 0.75, "x": y_top_head + 1.5, "vs": y_top_head + 2.25}
    for name in order:
        net = ends[name][0]
        hx, yr = head[name]["x"], rows[net]
        rect("m1", hx - 0.2, y_top_head - 0.15, hx + 0.2, yr + 0.15)
        rect("via1", hx - 0.095, yr - 0.095, hx + 0.095, yr + 0.095)
    rect("m2", head["xr1b"]["x"] - 0.2, rows["x2"] - TRACK / 2, head["xr1c"]["x"] + 0.2, rows["x2"] + TRACK / 2)
    rect("m2", head["xr2"]["x"] - 0.2, rows["x"] - TRACK / 2, head["xr1d"]["x"] + 0.2, rows["x"] + TRACK / 2)
    rect("m2", head["xr1a"]["x"] - 0.2, rows["vs"] - TRACK / 2, head["xr1a"]["x"] + 0.2, rows["vs"] + TRACK / 2)
    pad_to_m4(head["xr1d"]["x"], rows["x"])
    to_spine("x", rows["x"], head["xr1d"]["x"], "m4")
    pad_to_m4(head["xr1a"]["x"], rows["vs"])
    to_spine("vs", rows["vs"], head["xr1a"]["x"], "m4")

    # Cff across R1 (top plate vs, bottom plate x), over the divider
    c_w, c_l = CAP["xcff"]
    cell, _ = kit_cell("cmim", "xcff", w=f"{c_w}u", l=f"{c_l}u")
    xc, yc = x_left + 0.8, y_div + 4.0
    top.add(gdstk.Reference(cell, (xc, yc)))
    tab_x = head["xr1c"]["x"] - 0.9      # bottom plate to the x row, between segment heads
    rect("m5", tab_x - 0.5, yc + c_l, tab_x + 0.5, rows["x"] + 0.5)
    stack("m2", "m5", tab_x - 0.25, rows["x"] - 0.25, tab_x + 0.25, rows["x"] + 0.25)
    vs_x = head["xr1a"]["x"] + 1.6       # top plate to the vs row
    rect("tm1", vs_x - 0.82, yc + 1.0, vs_x + 0.82, rows["vs"] + 0.82)
    stack("m2", "m4", vs_x - 0.25, rows["vs"] - 0.25, vs_x + 0.25, rows["vs"] + 0.25)
    rect("m5", vs_x - 0.31, rows["vs"] - 0.31, vs_x + 0.31, rows["vs"] + 0.31)
    cuts("via4", vs_x - 0.1, rows["vs"] - 0.1, vs_x + 0.1, rows["vs"] + 0.1)
    cuts("topvia1", vs_x - 0.21, rows["vs"] - 0.21, vs_x + 0.21, rows["vs"] + 0.21)

    # ---- output section: MN and its replica left of the channel, against it; MPR and MP
    # right of it. The gate bars of MN and MP face the columns
    y_col_top = max(y_left_top, y_right_top)
    y_out = g(y_col_top + 2.4)
    kind, wf_n, l_n, ng_n = unit("xmn")
    x_mnr = g(x_col - width("xmnr"))
    x_mn = g(x_mnr - 1.0 - width("xmn"))
    mn = single("xmn", ("vss", "vo"), "gn", x_mn, y_out, where="bottom", sd=False)
    single("xmnr", ("vss", "gnr"), "gnr", x_mnr, y_out)
    kind, wf_p, l_p, ng_p = unit("xmp")
    x_mpr = g(x_right + 1.0)
    # MPR's well and its tie, beside it on the channel side
    tap("ntap1", "ntap_mpr", x_mpr - 1.9, y_out, 1.0, g(unit("xmpr")[1]))
    mpr = single("xmpr", ("vdd", "ap"), "gpr", x_mpr, y_out, side="right_m2")
    rect("nwell", x_mpr - 2.14, y_out - 0.31, mpr["right"] + 0.31, y_out + unit("xmpr")[1] + 0.31)
    rect("via1", x_mpr - 1.4 - 0.095, mpr["tracks"]["vdd"] - 0.095, x_mpr - 1.4 + 0.095, mpr["tracks"]["vdd"] + 0.095)
    rect("m2", x_mpr - 1.6, mpr["tracks"]["vdd"] - TRACK / 2, mpr["sx"][0], mpr["tracks"]["vdd"] + TRACK / 2)
    x_mp = g(mpr["right"] + 2.8)
    mp = single("xmp", ("vddo", "vo"), "gp", x_mp, y_out, side="right_m2", where="bottom", sd=False)

    # straps of the output devices: Metal2 over every strip, Metal3 halves (supply above,
    # vo below) and Metal4 vo over the whole device, for the 15 mA peak output current
    def straps(d, wf):
        half = g(wf / 2)
        for k, xs in enumerate(d["sx"]):
            rect("m1", xs - 0.13, d["y"], xs + 0.13, d["y"] + wf)
            cuts("via1", xs - 0.13, d["y"] + 0.1, xs + 0.13, d["y"] + wf - 0.1)
            rect("m2", xs - 0.18, d["y"], xs + 0.18, d["y"] + wf)
            if k % 2 == 0:
                cuts("via2", xs - 0.18, d["y"] + half + 0.3, xs + 0.18, d["y"] + wf - 0.05)
            else:
                cuts("via2", xs - 0.18, d["y"] + 0.05, xs + 0.18, d["y"] + half - 0.3)
        x0, x1 = d["sx"][0] - 0.3, d["sx"][-1] + 0.3
        rect("m3", x0, d["y"] + half + 0.2, x1, d["y"] + wf + 0.2)
        rect("m3", x0, d["y"], x1, d["y"] + half - 0.2)
        cuts("via3", x0 + 0.05, d["y"] + 0.05, x1 - 0.05, d["y"] + half - 0.25)
        return x0, x1

    mn_x0, mn_x1 = straps(mn, wf_n)
    mp_x0, mp_x1 = straps(mp, wf_p)
    # vss: the strap over MN reaches the substrate ties and the vss spine
    y_rail = y_out + wf_n + 1.0
    tap("ptap1", "ptap_mn", mn_x0, y_rail, g(mn_x1 - mn_x0), 0.78)
    tap("ptap1", "ptap_left", x_ptap, y_left_bottom, 0.78, g(y_rail + 0.78 - y_left_bottom))
    reach["vss"][1] = max(reach["vss"][1], y_rail + 0.5)
    y_strap = y_out + wf_n / 2 + 0.2 + STRAP      # 2 mA/um on Metal2-5 (kit's process spec)
    rect("m3", x_ptap, y_out + wf_n / 2 + 0.2, spine_x["vss"] + 0.4, y_strap)
    stack("m1", "m3", mn_x0 + 0.3, y_rail + 0.14, mn_x1 - 0.5, y_rail + 0.64)
    stack("m1", "m3", x_ptap + 0.14, y_out + wf_n / 2 + 0.4, x_ptap + 0.64, y_rail + 0.64)
    label("m3", "vss", mn_x0 + 3.0, y_rail + 1.0, (mn_x0 + 2.5, y_rail + 0.9, mn_x0 + 3.5, y_rail + 1.2))
    # vddo: the strap over MP reaches MP's own well tie above it
    y_ntap = y_out + wf_p + 1.0
    tap("ntap1", "ntap_mp", mp_x0, y_ntap, g(mp_x1 - mp_x0), 1.0)
    rect("nwell", mp_x0 - 0.6, y_out - 0.6, mp_x1 + 0.6, y_ntap + 1.24)
    rect("m3", mp_x0, y_out + wf_p / 2 + 0.2, mp_x1, y_out + wf_p / 2 + 0.2 + STRAP)
    stack("m1", "m3", mp_x0 + 0.3, y_ntap + 0.2, mp_x1 - 0.3, y_ntap + 0.8)
    label("m3", "vddo", mp_x0 + 3.0, y_ntap + 0.5, (mp_x0 + 2.5, y_ntap + 0.3, mp_x0 + 3.5, y_ntap + 0.7))

    # Miller capacitors: MIM over each output device, clear of its gate bar; top plate the
    # gate, reached by a TopMetal1 tab at the capacitor's lower edge that drops onto the gate's
    # spine; bottom plate vo, cut down onto the vo Metal4 above the capacitor
    c_w, c_l = CAP["xcmn"]
    assert CAP["xcmp"] == CAP["xcmn"]
    y_cap = g(y_out + 0.4)
    y_tab = g(y_cap + 0.19 + 0.82)
    y_plate = g(y_cap + c_l + 0.6)          # the bottom plate's edge above the MIM
    y_m4 = g(y_plate + 1.2)                 # top of the vo Metal4
    for name, net, x0, x1, toward in (("xcmn", "gn", mn_x0, mn_x1, 1), ("xcmp", "gp", mp_x0, mp_x1, -1)):
        cell, _ = kit_cell("cmim", name, w=f"{c_w}u", l=f"{c_l}u")
        cx = g((x0 + x1) / 2 - c_w / 2)
        top.add(gdstk.Reference(cell, (cx, y_cap)))
        # bottom plate: a Metal5 tab above the MIM, cut down onto the vo Metal4
        rect("m5", cx - 0.6, y_plate - 0.2, cx + c_w + 0.6, y_m4)
        cuts("via4", cx - 0.5, y_plate + 0.1, cx + c_w + 0.5, y_m4 - 0.1)
        rect("m4", min(x0, cx - 0.6), y_out, max(x1, cx + c_w + 0.6), y_m4)
        # top plate: a TopMetal1 tab to the gate's spine, then down onto it
        sx = spine_x[net]
        edge = cx + c_w if toward > 0 else cx
        rect("tm1", edge - toward * 1.0, y_tab - 0.82, sx + toward * 0.82, y_tab + 0.82)
        rect("m5", sx - 0.31, y_tab - 0.31, sx + 0.31, y_tab + 0.31)
        cuts("topvia1", sx - 0.21, y_tab - 0.21, sx + 0.21, y_tab + 0.21)
        stack("m3", "m4", sx - 0.2, y_tab - 0.2, sx + 0.2, y_tab + 0.2)
        rect("m4", sx - 0.31, y_tab - 0.31, sx + 0.31, y_tab + 0.31)
        cuts("via4", sx - 0.1, y_tab - 0.1, sx + 0.1, y_tab + 0.1)
        low, high = reach[net]
        reach[net] = [min(low, y_tab), max(high, y_tab)]
    # vo: Metal4 across the channel between the two devices, above the gate spines' tops
    rect("m4", mn_x1 - 0.5, y_tab + 1.0, mp_x0 + 0.5, y_tab + 1.0 + STRAP)
    label("m4", "vo", mn_x0 + 2.0, y_out + 1.0, (mn_x0 + 1.5, y_out + 0.8, mn_x0 + 2.5, y_out + 1.2))

    # ---- gain resistors Rmu, side by side on the right edge, the gate ends at the top: the gp
    # end joins MP's gate bar above it, the gn end runs on Metal4 above the pmos column to its
    # spine; the replica ends run to their spines in a gap between two pmos rows
    x_rmu = g(x_tap + 3.0)
    rm_w, rm_l = RES["xrmp"]
    y_rmu = g(y_col_top - rm_l - 0.6)
    y_bar_p = y_out - BAR
    placed = sorted(right.values(), key=lambda d: d["y"])
    gaps = []
    for low, high in zip(placed, placed[1:]):
        floor = low["y"] + low["wf"] + BAR + 0.55
        ceiling = min(high["tracks"].values()) - 0.55
        if ceiling - floor >= 0.7:
            gaps.append((floor + ceiling) / 2)
    y_gap = min(gaps, key=lambda yg: abs(yg - y_rmu))
    for k, (name, upper, lower) in enumerate((("xrmp", "gp", "gpr"), ("xrmn", "gn", "gnr"))):
        cell, shapes = kit_cell("rppd", name, w=f"{rm_w}u", l=f"{rm_l}u", b=0, ps="0.18u")
        xr = x_rmu + 2.4 * k
        top.add(gdstk.Reference(cell, (xr, y_rmu)))
        heads = sorted(shapes[(8, 0)])
        hx = xr + rm_w / 2
        hb = heads[-1]
        hy = y_rmu + (hb[1] + hb[3]) / 2
        rect("via1", hx - 0.095, hy - 0.095, hx + 0.095, hy + 0.095)
        if upper == "gp":
            assert mp["gx"][0][0] < hx < mp["gx"][-1][1], "the gp end of Rmu lies under MP's gate bar"
            rect("m2", hx - 0.2, hy - 0.2, hx + 0.2, y_bar_p + 0.2)
            rect("via1", hx - 0.095, y_bar_p - 0.095, hx + 0.095, y_bar_p + 0.095)
        else:
            yt = g(y_col_top + 0.9)
            rect("m2", hx - 0.2, hy - 0.2, hx + 0.2, yt + 0.2)
            pad_to_m4(hx, yt)
            to_spine(upper, yt, hx, "m4")
        hb = heads[0]
        hy = y_rmu + (hb[1] + hb[3]) / 2
        yt = g(y_gap + (0.35 if k == 0 else -0.35))
        rect("via1", hx - 0.095, hy - 0.095, hx + 0.095, hy + 0.095)
        rect("m2", hx - 0.2, min(hy, yt) - 0.2, hx + 0.2, max(hy, yt) + 0.2)
        pad_to_m4(hx, yt)
        to_spine(lower, yt, hx, "m4")

    # ---- spines, and the ports on them; the spines of one lane must lie apart
    for lane in LANES:
        nets = sorted(lane if isinstance(lane, tuple) else (lane,), key=lambda net: reach[net][0])
        for below, above in zip(nets, nets[1:]):
            assert reach[below][1] + 0.3 + 0.3 < reach[above][0] - 0.3, (below, above, reach[below], reach[above])
    for net, (low, high) in reach.items():
        spine_width = WIDE_SPINES.get(net, SPINE)
        x = spine_x[net]
        rect("m3", x - spine_width / 2, low - 0.3, x + spine_width / 2, high + 0.3)
    for net in ("vi", "vr", "nb", "pb", "vs", "vdd"):
        low, high = reach[net]
        x = spine_x[net]
        label("m3", net, x, (low + high) / 2, (x - 0.2, (low + high) / 2 - 0.3, x + 0.2, (low + high) / 2 + 0.3))


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tia_out.gds"
    draw()
    sheet.write(out)


if __name__ == "__main__":
    main()
