"""Drawing of the switched feedback network tia_fb (cells/tia_fb.spice), hand-placed and
hand-wired.

    python3 layout/tia_fb.py build/gds/tia_fb.gds

The devices are the kit's own PCells (library SG13_dev), made one at a time through the
klayout module; placement, matching and every wire are this script's. The plan, bottom to
top, mirror-symmetric about the centre line x = XC:

    the select inverters on the centre line, glo at the bottom edge, vdd below them, vss
    above them; the vss track across the block to the two substrate-tie columns
    the two switches side by side under the resistor row, their gates on one lo track
    the resistor row: Rf1 and Rf2 of both sides, two equal segments each, in common
    centroid (each resistor's segments mirrored about the centre), a dummy at each end
    the tracks from the resistor heads to the capacitors and the switches
    the capacitors in one row: Cf2p Cf1p | Cf1n Cf2n, the inner pair at the a nodes'
    landings above the row, the outer pair at the switch nodes' ends

Each resistor's two segments share a mid node on their lower heads; its a (or switch) end and
its b end are the upper heads. The order puts ap on the row's left end, next to the p switch,
and an one segment from the right end, next to the n switch. The MIM top plates (TopMetal1)
are the a and switch nodes, the bottom plates (Metal5) the b nodes, so the plates' substrate
capacitance lands on the outputs, not at the amplifier's inputs. Units are um; every
coordinate is snapped to the kit's 5 nm grid.
"""

import sys

from primitives import Sheet, g

# ---- device sizes, as in cells/tia_fb.spice: MOS (kind, total w, l, fingers); resistors
# (w, l of the netlist device, segments drawn); MIM (w, l). A size changes here and nowhere else.
MOS = {
    "xswp": ("nmos", 200, 0.13, 20), "xswn": ("nmos", 200, 0.13, 20),
    "xi1n": ("nmos", 1, 0.13, 1), "xi1p": ("pmos", 2, 0.13, 1),
    "xi2n": ("nmos", 2, 0.13, 1), "xi2p": ("pmos", 4, 0.13, 1),
}
# the resistors as the netlist gives them: each of Rf1 and Rf2 per side two equal segments in
# series (a: from the a or switch node to the mid node, b: from the mid node to the b node)
RES = {f"xrf{k}{side}{half}": (2.0, 7.47) for k in "12" for side in "pn" for half in "ab"}
CAP = {"xcf1p": (44.7, 44.7), "xcf1n": (44.7, 44.7), "xcf2p": (48.9, 48.9), "xcf2n": (48.9, 48.9)}

# ---- the resistor row, left to right: (segment, its upper head's net) or None for a dummy.
# Each resistor's two segments are mirrored about the centre: Rf1p at 1 and 8, Rf1n at 2 and
# 7, Rf2p at 3 and 6, Rf2n at 4 and 5, so every resistor's centroid is the row's centre; the
# lower heads are the mid nodes
ROW = [None, ("xrf1pa", "ap"), ("xrf1nb", "bn"), ("xrf2pa", "sp"), ("xrf2nb", "bn"),
       ("xrf2na", "sn"), ("xrf2pb", "bp"), ("xrf1na", "an"), ("xrf1pb", "bp"), None]
# the netlist's ends of each segment: (upper head, lower head)
ENDS = {"xrf1pa": ("ap", "mf1p"), "xrf1pb": ("bp", "mf1p"), "xrf1na": ("an", "mf1n"),
        "xrf1nb": ("bn", "mf1n"), "xrf2pa": ("sp", "mf2p"), "xrf2pb": ("bp", "mf2p"),
        "xrf2na": ("sn", "mf2n"), "xrf2nb": ("bn", "mf2n")}

XC = 98.0             # centre line
PITCH = 3.2           # resistor segment pitch (1.2 um between bodies)
TRACK = 0.28          # Metal2 track width
SPINE = 0.4           # Metal3 vertical width
SW_TRACK = 0.78       # the switches' Metal2 tracks
TRACK_PITCH = 0.7     # Metal2 tracks above and below the row
BAR = 0.6             # gate bar centre beyond the active edge
CAP_GAP = 2.0         # between the MIMs of one side (their bottom plates joined)
CENTRE_GAP = 3.0      # between the two sides' inner MIMs

sheet = Sheet("tia_fb")
rect, cuts, stack, via_at, label, kit_cell, tap = (sheet.rect, sheet.cuts, sheet.stack, sheet.via_at,
                                                   sheet.label, sheet.kit_cell, sheet.tap)


def mirror(x):
    return 2 * XC - x


def check_sizes():
    """The tables above against themselves: both sides alike, one segment size, every
    segment drawn once, each resistor's pair mirrored about the row's centre."""
    assert MOS["xswp"] == MOS["xswn"] and CAP["xcf1p"] == CAP["xcf1n"] and CAP["xcf2p"] == CAP["xcf2n"]
    assert len(set(RES.values())) == 1
    drawn = [item for item in ROW if item]
    assert sorted(name for name, _ in drawn) == sorted(RES) == sorted(ENDS)
    for k, item in enumerate(ROW):
        if item:
            name, net = item
            assert ENDS[name][0] == net, name
            mate = name[:-1] + ("b" if name.endswith("a") else "a")
            assert ROW[len(ROW) - 1 - k][0] == mate, (name, mate)


def switch(name, nets, x, y, outward):
    """One switch PCell with its active's lower left at (x, y): strips alternate between the
    switch node (both ends) and the a node; each net on a Metal2 track inside the active that
    leaves towards outward (-1 left, +1 right); the gate bar under the active. Returns the
    tracks' heights and the bar's span."""
    kind, w, l, ng = MOS[name]
    wf = w / ng
    cell, shapes = kit_cell(kind, name, w=f"{w}u", l=f"{l}u", ng=ng)
    sheet.place(cell, x, y)
    m1 = sorted({(round(b[0], 3), round(b[2], 3)) for b in shapes[(8, 0)] if b[3] - b[1] > wf - 0.01})
    poly = sorted({(round(b[0], 3), round(b[2], 3)) for b in shapes[(5, 0)]})
    assert len(m1) == ng + 1 and len(poly) == ng, (name, m1, poly)
    sx = [x + (a + b) / 2 for a, b in m1]
    gx = [(x + a, x + b) for a, b in poly]
    s_net, d_net = nets
    tracks = {d_net: g(y + wf / 3), s_net: g(y + 2 * wf / 3)}
    reach = {}
    for net, yt in tracks.items():
        xs = [xv for i, xv in enumerate(sx) if (i % 2 == 0) == (net == s_net)]
        # two cuts a strip onto a wide track: the switch carries the branch current
        for xv in xs:
            rect("m1", xv - 0.125, yt - 0.385, xv + 0.125, yt + 0.385)
            cuts("via1", xv - 0.095, yt - 0.335, xv + 0.095, yt + 0.335)
        rect("m2", min(xs) - 0.15, yt - SW_TRACK / 2, max(xs) + 0.15, yt + SW_TRACK / 2)
        reach[net] = min(xs) if outward < 0 else max(xs)
    # gate bar: every finger down to one poly bar, contacted, with Metal1 over it
    yc = g(y - BAR)
    for a, b in gx:
        rect("gatpoly", a, y - 0.18, b, yc)
        cx = (a + b) / 2
        rect("cont", cx - 0.08, yc - 0.08, cx + 0.08, yc + 0.08)
    rect("gatpoly", gx[0][0] - 0.1, yc - 0.2, gx[-1][1] + 0.1, yc + 0.2)
    x0, x1 = gx[0][0] - 0.1, gx[-1][1] + 0.1
    rect("m1", x0, yc - 0.145, x1, yc + 0.145)
    # the bar onto the lo track every fourth finger
    for a, b in gx[::4]:
        cx = (a + b) / 2
        rect("via1", cx - 0.095, yc - 0.095, cx + 0.095, yc + 0.095)
    return {"tracks": tracks, "reach": reach, "bar": (x0, x1, yc), "left": x + m1[0][0],
            "right": x + m1[-1][1]}


def inverter(nkey, pkey, x, y_gate, y_ntop, y_pbottom):
    """One inverter: the nmos above (its active's top at y_ntop), the pmos below (its
    active's bottom at y_pbottom), one gate line between them contacted to the left at
    y_gate, the drains joined on Metal1 to the right. Returns the input contact's x and the
    output's x."""
    kn, wn, ln, _ = MOS[nkey]
    kp, wp, lp, _ = MOS[pkey]
    cn, _ = kit_cell(kn, nkey, w=f"{wn}u", l=f"{ln}u", ng=1)
    cp, _ = kit_cell(kp, pkey, w=f"{wp}u", l=f"{lp}u", ng=1)
    y_n = g(y_ntop - wn)
    y_p = g(y_pbottom)
    sheet.place(cn, x, y_n)
    sheet.place(cp, x, y_p)
    # gate: the nmos finger down and the pmos finger up to a poly jog left of the devices
    rect("gatpoly", x + 0.34, y_gate - 0.2, x + 0.47, y_n)
    rect("gatpoly", x + 0.34, y_p + wp, x + 0.47, y_gate + 0.2)
    rect("gatpoly", x - 0.4, y_gate - 0.2, x + 0.47, y_gate + 0.2)
    x_in = g(x - 0.2)
    rect("cont", x_in - 0.08, y_gate - 0.08, x_in + 0.08, y_gate + 0.08)
    rect("m1", x_in - 0.13, y_gate - 0.13, x_in + 0.13, y_gate + 0.13)
    # drains (right strips) joined across the gap
    x_out = g(x + 0.66)
    rect("m1", x_out - 0.08, y_p + wp - 0.1, x_out + 0.08, y_n + 0.1)
    # sources (left strips): nmos up to the vss tie, pmos down to the vdd tie
    x_s = g(x + 0.15)
    return x_in, x_out, x_s, y_n, y_p


def draw():
    check_sizes()
    # ---- heights, bottom up
    y_ntap = 0.0                                   # vdd tie under the inverters (1 um high)
    y_pbottom = g(y_ntap + 1.0 + 0.8)              # pmos actives' bottoms
    wp_max = max(MOS["xi1p"][1], MOS["xi2p"][1])
    y_gate = g(y_pbottom + wp_max + 1.0)           # the inverters' gate contacts
    wn_max = max(MOS["xi1n"][1], MOS["xi2n"][1])
    y_ntop = g(y_gate + 1.0 + wn_max)              # nmos actives' tops
    y_ptap = g(y_ntop + 0.6)                       # vss tie over the inverters (0.78 high)
    y_vss = g(y_ptap + 0.39)                       # the vss Metal3 track on it
    y_s = g(y_vss + 1.6)                           # switch actives' bottoms
    wf_sw = MOS["xswp"][1] / MOS["xswp"][3]
    y_r = g(y_s + wf_sw + 3.3)                     # resistor bodies' bottoms
    seg_w, seg_l = next(iter(RES.values()))
    y_up = g(y_r + seg_l + 0.28)                   # upper heads' centre
    y_low = g(y_r - 0.28)                          # lower heads' centre
    upper_nets = ["ap", "an", "sp", "sn", "bp", "bn"]
    y_track = {net: g(y_up + 0.85 + k * TRACK_PITCH) for k, net in enumerate(upper_nets)}
    y_pad = g(max(y_track.values()) + 0.5)         # Metal5 pads under the top-plate tabs
    y_cap = g(y_pad + 0.31 + 0.6 + 0.6)            # the MIMs' lower edges

    # ---- x plan
    x_row = g(XC - (len(ROW) - 1) * PITCH / 2 - seg_w / 2)
    head_x = [g(x_row + k * PITCH + seg_w / 2) for k in range(len(ROW))]
    x_tieL = g(x_row - 1.0 - 0.2 - 0.78)           # substrate-tie columns beside the dummies
    x_tieR = g(mirror(x_tieL) - 0.78)
    # a-node and switch-node verticals outside the tie columns
    x_vert = {"ap": g(x_tieL - 0.7), "sp": g(x_tieL - 1.7)}
    x_vert.update({"an": mirror(x_vert["ap"]), "sn": mirror(x_vert["sp"])})

    # capacitors, left to right: Cf2p Cf1p | Cf1n Cf2n (origin at the MIM's lower left)
    w1, _ = CAP["xcf1p"]
    w2, _ = CAP["xcf2p"]
    x_cap = {"xcf1p": g(XC - CENTRE_GAP / 2 - w1), "xcf1n": g(XC + CENTRE_GAP / 2)}
    x_cap["xcf2p"] = g(x_cap["xcf1p"] - CAP_GAP - w2)
    x_cap["xcf2n"] = g(x_cap["xcf1n"] + w1 + CAP_GAP)
    # one PCell a size, placed for both sides
    cells = {}
    for name, x in x_cap.items():
        if CAP[name] not in cells:
            cells[CAP[name]], _ = kit_cell("cmim", name[:-1], w=f"{CAP[name][0]}u", l=f"{CAP[name][1]}u")
        sheet.place(cells[CAP[name]], x, y_cap)
    # bottom plates of one side joined across their gap
    for a, b in (("xcf2p", "xcf1p"), ("xcf1n", "xcf2n")):
        xa = x_cap[a] + CAP[a][0] + 0.6
        xb = x_cap[b] - 0.6
        rect("m5", xa - 0.1, y_cap - 0.6, xb + 0.1, y_cap + min(CAP[a][1], CAP[b][1]) + 0.6)
    # landings: a and switch nodes on the top plates, b nodes on the bottom plates
    landing = {"ap": x_vert["ap"], "an": x_vert["an"],
               "sp": g(x_cap["xcf2p"] + w2 - 1.2), "sn": g(x_cap["xcf2n"] + 1.2),
               "bp": g(XC - CENTRE_GAP / 2 - 2.5), "bn": g(XC + CENTRE_GAP / 2 + 2.5)}
    plate_of = {"ap": "xcf1p", "an": "xcf1n", "sp": "xcf2p", "sn": "xcf2n", "bp": "xcf1p", "bn": "xcf1n"}
    for net, x in landing.items():
        cap = plate_of[net]
        assert x_cap[cap] + 1.2 - 1e-6 <= x <= x_cap[cap] + CAP[cap][0] - 1.2 + 1e-6, (net, x)
    y_land = {}
    for net in ("ap", "an", "sp", "sn"):
        x = landing[net]
        # top plate: a TopMetal1 tab down past the bottom plate's edge onto a Metal5 pad
        rect("tm1", x - 0.82, y_pad - 0.82, x + 0.82, y_cap + 1.2)
        rect("m5", x - 0.31, y_pad - 0.31, x + 0.31, y_pad + 0.31)
        cuts("topvia1", x - 0.21, y_pad - 0.21, x + 0.21, y_pad + 0.21)
        stack("m3", "m4", x - 0.2, y_pad - 0.2, x + 0.2, y_pad + 0.2)
        rect("m4", x - 0.31, y_pad - 0.31, x + 0.31, y_pad + 0.31)
        cuts("via4", x - 0.1, y_pad - 0.1, x + 0.1, y_pad + 0.1)
        y_land[net] = y_pad
    for net in ("bp", "bn"):
        x = landing[net]
        # bottom plate: a Metal5 tab down from the plate, cut onto Metal4 and Metal3
        y_tab = g(y_cap - 1.3)
        rect("m5", x - 0.5, y_tab - 0.3, x + 0.5, y_cap)
        via_at("m3", "m5", x, y_tab, 0.5)
        y_land[net] = y_tab

    # ---- resistor row
    seg, shapes = kit_cell("rppd", "rf_segment", w=f"{seg_w}u", l=f"{seg_l}u", b=0, ps="0.18u")
    heads = sorted(shapes[(8, 0)], key=lambda b: b[1])
    assert len(heads) == 2 and abs(y_r + (heads[1][1] + heads[1][3]) / 2 - y_up) < 0.01 \
        and abs(y_r + (heads[0][1] + heads[0][3]) / 2 - y_low) < 0.01, heads
    for k in range(len(ROW)):
        sheet.place(seg, x_row + k * PITCH, y_r)
    # upper heads up to their tracks
    upper = {}
    for k, item in enumerate(ROW):
        if item is None:
            continue
        net = item[1]
        hx = head_x[k]
        rect("m1", hx - 0.15, y_up - 0.15, hx + 0.15, y_track[net])
        via_at("m1", "m2", hx, y_track[net])
        upper.setdefault(net, []).append(hx)
    # lower heads: the mid node of each resistor, on a track below the row (the inner pair
    # joined on Metal1)
    pairs = sorted({ENDS[item[0]][1]: [k for k, it in enumerate(ROW) if it and ENDS[it[0]][1] == ENDS[item[0]][1]]
                    for item in ROW if item}.items(), key=lambda kv: kv[1][0])
    depth = 0
    for mid, (a, b) in pairs:
        if b == a + 1:
            rect("m1", head_x[a], y_low - 0.15, head_x[b], y_low + 0.15)
            continue
        depth += 1
        yt = g(y_low - 0.6 - (3 - depth) * TRACK_PITCH)
        for k in (a, b):
            rect("m1", head_x[k] - 0.15, yt, head_x[k] + 0.15, y_low)
            via_at("m1", "m2", head_x[k], yt)
        rect("m2", head_x[a], yt - TRACK / 2, head_x[b], yt + TRACK / 2)
    assert depth == 3

    # ---- switches under the row, the p side left of the centre; each net's track runs out
    # to its vertical
    kind, w, l, ng = MOS["xswp"]
    span = g(0.3 + ng * (l + 0.38))           # the PCell's active width
    x_swp = g(XC - 1.0 - span)
    x_swn = g(XC + 1.0)
    sw = {"p": switch("xswp", ("sp", "ap"), x_swp, y_s, -1),
          "n": switch("xswn", ("sn", "an"), x_swn, y_s, +1)}
    for side, d in sw.items():
        for net, yt in d["tracks"].items():
            xv = x_vert[net]
            x_from = d["reach"][net]
            rect("m2", min(xv, x_from), yt - SW_TRACK / 2, max(xv, x_from), yt + SW_TRACK / 2)
            via_at("m2", "m3", xv, yt)
            top = y_land[net] if net in ("ap", "an") else y_track[net]
            rect("m3", xv - SPINE / 2, yt - 0.2, xv + SPINE / 2, top + 0.2)
    assert sw["p"]["right"] < XC - 0.5 and sw["n"]["left"] > XC + 0.5
    # lo: one Metal2 track under both gate bars
    y_lo = sw["p"]["bar"][2]
    rect("m2", sw["p"]["bar"][0] - 0.2, y_lo - TRACK / 2, sw["n"]["bar"][1] + 0.2, y_lo + TRACK / 2)
    label("m2", "lo", XC, y_lo, (XC - 0.3, y_lo - TRACK / 2, XC + 0.3, y_lo + TRACK / 2))

    # ---- upper tracks: each net from its heads to its verticals and its landing
    for net, xs in upper.items():
        yt = y_track[net]
        ends = list(xs)
        if net in x_vert:
            ends.append(x_vert[net])
            via_at("m2", "m3", x_vert[net], yt)
        if net not in ("ap", "an"):
            x = landing[net]
            ends.append(x)
            via_at("m2", "m3", x, yt)
            rect("m3", x - SPINE / 2, yt - 0.2, x + SPINE / 2, y_land[net] + 0.2)
        rect("m2", min(ends) - 0.2, yt - TRACK / 2, max(ends) + 0.2, yt + TRACK / 2)
    # ports and the switch nodes, on their tracks
    for net in ("bp", "bn", "sp", "sn"):
        x = landing[net]
        yt = y_track[net]
        label("m2", net, x, yt, (x - 0.1, yt - TRACK / 2, x + 0.1, yt + TRACK / 2))
    for net in ("ap", "an"):
        x = x_vert[net]
        yv = g((y_r + y_up) / 2)
        label("m3", net, x, yv, (x - SPINE / 2, yv - 0.3, x + SPINE / 2, yv + 0.3))

    # ---- substrate ties: a column beside each dummy, from the vss track to the row's top,
    # the dummies' heads tied to it; the vss track joins both columns and the inverters' tie
    y_tie0 = g(y_vss - 0.39)
    tie_h = g(y_up + 0.4 - y_tie0)
    for x_tie, k in ((x_tieL, 0), (x_tieR, len(ROW) - 1)):
        tap("ptap1", f"ptap_column_{k}", x_tie, y_tie0, 0.78, tie_h)
        hx = head_x[k]
        for yh in (y_up, y_low):
            rect("m1", min(hx, x_tie + 0.39), yh - 0.15, max(hx, x_tie + 0.39), yh + 0.15)
        stack("m1", "m3", x_tie + 0.09, y_vss - 0.3, x_tie + 0.69, y_vss + 0.3)
    rect("m3", x_tieL, y_vss - 0.3, x_tieR + 0.78, y_vss + 0.3)

    # ---- select inverters on the centre line: inv1 (glo to glob) left, inv2 (glob to lo)
    # right; the ties above and below them
    x_i1, x_i2 = g(XC - 2.0), g(XC + 1.0)
    in1, out1, s1, yn1, yp1 = inverter("xi1n", "xi1p", x_i1, y_gate, y_ntop, y_pbottom)
    in2, out2, s2, yn2, yp2 = inverter("xi2n", "xi2p", x_i2, y_gate, y_ntop, y_pbottom)
    x_tie0, x_tie1 = g(x_i1 - 1.6), g(x_i2 + 2.0)
    tap("ptap1", "ptap_select", x_tie0, y_ptap, g(x_tie1 - x_tie0), 0.78)
    # onto the vss track left of lo's way up
    stack("m1", "m3", x_tie0 + 0.1, y_vss - 0.3, g(XC + 0.9), y_vss + 0.3)
    tap("ntap1", "ntap_select", x_tie0, y_ntap, g(x_tie1 - x_tie0), 1.0)
    rect("nwell", x_tie0 - 0.4, y_ntap - 0.4, x_tie1 + 0.4, y_pbottom + wp_max + 0.31)
    for xs, yn, yp in ((s1, yn1, yp1), (s2, yn2, yp2)):
        rect("m1", xs - 0.08, y_ntop - 0.1, xs + 0.08, y_ptap + 0.2)
        rect("m1", xs - 0.08, y_ntap + 0.8, xs + 0.08, yp + 0.1)
    # glob: inv1's drains to inv2's gate
    rect("m1", out1 - 0.08, y_gate - 0.13, in2 + 0.13, y_gate + 0.13)
    # lo: inv2's drains up to the lo track on Metal2
    via_at("m1", "m2", out2, y_gate, 0.3)
    rect("m2", out2 - 0.15, y_gate - 0.15, out2 + 0.15, y_lo + TRACK / 2)
    # glo: inv1's gate contact out to the left on Metal1, the pin there
    x_glo = g(x_tie0 - 1.0)
    rect("m1", x_glo - 0.3, y_gate - 0.13, in1 + 0.13, y_gate + 0.13)
    label("m1", "glo", x_glo, y_gate, (x_glo - 0.3, y_gate - 0.13, x_glo + 0.3, y_gate + 0.13))
    label("m1", "vdd", XC, y_ntap + 0.5, (XC - 0.3, y_ntap + 0.3, XC + 0.3, y_ntap + 0.7))
    label("m3", "vss", XC, y_vss, (XC - 0.3, y_vss - 0.3, XC + 0.3, y_vss + 0.3))


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tia_fb.gds"
    draw()
    sheet.write(out)


if __name__ == "__main__":
    main()
