"""The few drawing primitives that every block's script repeats: the layer table, the 5 nm
grid, a rectangle, a cut array, a via stack, a pin with its label, a tie, and one kit PCell
made at a time through the klayout module and copied into gdstk.

Each block's script keeps its own plan, placement and wires; this module places nothing.

    from primitives import Sheet, g
    sheet = Sheet("tia_fb")          # one gdstk library with one top cell
    sheet.rect("m1", 0, 0, 1, 0.3)
"""

import os
import sys

import gdstk

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import pya  # noqa: E402  (klayout's module)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's SG13_dev library)

# ---- layers (GDS layer, datatype)
LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
    "tm1": (126, 0),
}
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2), "tm1": (126, 2)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4", "m5": "topvia1"}
CUT = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42}
CUT_SPACE = {"via1": 0.29, "via2": 0.29, "via3": 0.29, "via4": 0.29, "topvia1": 0.42}
# enclosure of a cut by the metal below and above it (endcap values, used on every side)
ENC_BELOW = {"via1": 0.05, "via2": 0.05, "via3": 0.05, "via4": 0.05, "topvia1": 0.1}
ENC_ABOVE = {"via1": 0.05, "via2": 0.05, "via3": 0.05, "via4": 0.05, "topvia1": 0.42}
GRID = 0.005


def g(value):
    """Snap to the 5 nm grid."""
    return round(round(value / GRID) * GRID, 3)


class Sheet:
    """One block's drawing: a gdstk library holding its top cell and the kit cells it uses."""

    def __init__(self, name):
        self.name = name
        self.lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.top = self.lib.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((g(x0), g(x1)))
        y0, y1 = sorted((g(y0), g(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))

    def cuts(self, cut, x0, y0, x1, y1):
        """As many cuts as fit, centred, in the box (x0, y0, x1, y1)."""
        size, space = CUT[cut], CUT_SPACE[cut]
        nx = max(1, int((x1 - x0 - size) / (size + space) + 1e-9) + 1)
        ny = max(1, int((y1 - y0 - size) / (size + space) + 1e-9) + 1)
        sx = (x0 + x1 - (nx * size + (nx - 1) * space)) / 2
        sy = (y0 + y1 - (ny * size + (ny - 1) * space)) / 2
        # start on the grid, so that every cut keeps its size
        sx, sy = g(sx), g(sy)
        for i in range(nx):
            for j in range(ny):
                cx, cy = sx + i * (size + space), sy + j * (size + space)
                self.rect(cut, cx, cy, cx + size, cy + size)

    def stack(self, low, high, x0, y0, x1, y1):
        """Metal from level low to level high over one box, with cut arrays between."""
        i, j = METALS.index(low), METALS.index(high)
        for k in range(i, j):
            below, cut = METALS[k], CUTS[METALS[k]]
            self.rect(below, x0, y0, x1, y1)
            inset = max(ENC_BELOW[cut], ENC_ABOVE[cut])
            self.cuts(cut, x0 + inset, y0 + inset, x1 - inset, y1 - inset)
        self.rect(high, x0, y0, x1, y1)

    def via_at(self, low, high, x, y, size=0.4):
        """A small stack centred at (x, y)."""
        h = size / 2
        self.stack(low, high, x - h, y - h, x + h, y + h)

    def label(self, layer, net, x, y, box):
        """A port: pin shape and text on the metal, in the top cell."""
        x0, y0, x1, y1 = box
        self.top.add(gdstk.rectangle((g(x0), g(y0)), (g(x1), g(y1)), *PIN[layer]))
        self.top.add(gdstk.Label(net, (g(x), g(y)), layer=PIN[layer][0], texttype=PIN[layer][1]))

    def kit_cell(self, kind, name, keep_substrate=False, **params):
        """One PCell variant from the kit (library SG13_dev), copied into a gdstk cell with its
        texts left out. Returns the cell and the bounding boxes of its shapes by layer."""
        layout = pya.Layout()
        pcell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
        if pcell is None or pcell.bbox().empty():
            sys.exit(f"{self.name}: the kit drew no {kind} for {params}")
        cell = gdstk.Cell(name)
        shapes = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            # the MOS bulk pin is drawn on the substrate-cut layer, which would mark a tap
            if info.layer == 40 and info.datatype == 0 and not keep_substrate:
                continue
            it = pcell.begin_shapes_rec(index)
            while not it.at_end():
                shape = it.shape()
                if not shape.is_text():
                    polygon = shape.polygon.transformed(it.trans())
                    pieces = [polygon] if polygon.holes() == 0 else polygon.decompose_trapezoids()
                    for piece in pieces:
                        points = [(p.x * layout.dbu, p.y * layout.dbu) for p in piece.each_point_hull()]
                        cell.add(gdstk.Polygon(points, info.layer, info.datatype))
                        box = piece.bbox()
                        shapes.setdefault((info.layer, info.datatype), set()).add(
                            (box.left * layout.dbu, box.bottom * layout.dbu,
                             box.right * layout.dbu, box.top * layout.dbu))
                it.next()
        self.lib.add(cell)
        return cell, {key: sorted(value) for key, value in shapes.items()}

    def place(self, cell, x, y):
        """A reference to a kit cell in the top cell, its origin at (x, y)."""
        self.top.add(gdstk.Reference(cell, (g(x), g(y))))

    def tap(self, kind, name, x, y, w, l):
        """A substrate (ptap1) or well (ntap1) tie with its Metal1, placed at (x, y); returns
        the Metal1 boxes in the top cell's coordinates."""
        cell, shapes = self.kit_cell(kind, name, keep_substrate=True, w=f"{w}u", l=f"{l}u")
        self.top.add(gdstk.Reference(cell, (x, y)))
        return [(x + b[0], y + b[1], x + b[2], y + b[3]) for b in shapes[(8, 0)]]

    def write(self, out):
        os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
        self.lib.write_gds(out)
        print(f"# {self.name}: {len(self.lib.cells)} cells -> {out}")
