"""Own layout check of two SG13G2 rules on a drawn GDS: LU.b and the wide-line spacing.

    python3 scripts/layout_rules.py build/gds/tia_out.gds tia_out

Prints one line a rule with its count of violations and the worst case, then PASS or FAIL.
Exit code 0 for PASS, 1 for any violation, 2 for a layout that cannot be checked (no file, no
GDS, no such cell, nothing drawn). Lines starting with '# ' tell what was read and list the
markers, up to 20 a rule. The sign-off DRC runs the kit's own deck; this check does not stand
in for it.
"""

import argparse
import math
import pathlib
import sys

import klayout.db as db

# GDS layer and datatype, from the SG13G2 Layout Rules, section 2 (Layer Table)
LAYERS = {
    "Activ": (1, 0),
    "nSD": (7, 0),
    "nSD:block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell:block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b: max. space from any portion of N+Activ inside PWell to a pSD-PWell tie (um).
# SG13G2 Layout Rules, section 7.2.2 (Additional Rules for Substrate and NWell Ties)
TIE_REACH = 20.0

# Rule, layer, line wider than, parallel run more than, min. space (um).
# SG13G2 Layout Rules, section 5.16 (Metal1: M1.e 0.3/1.0/0.22, M1.f 10.0/10.0/0.60),
# section 5.17 (Metal(n=2-5): Mn.e 0.39/1.0/0.24, Mn.f 10.0/10.0/0.60) and
# section 5.25 (TopMetal2: TM2.bR 5.0/50.0/5.00, note 1: not checked within IND regions).
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                   (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.00))

# first record of every GDS stream: HEADER, 6 bytes long
GDS_HEADER = b"\x00\x06\x00\x02"

# sides of the polygon that stands for the circle of tie reach
CIRCLE_SIDES = 128

# resolution of the worst tie distance (um)
REACH_STEP = 0.005

# markers listed as '# ' lines under each rule
LISTED = 20


class LayoutError(Exception):
    pass


def progress(text):
    print(f"# {text}", flush=True)


def load(path, top_name):
    """The layout, the extent of the top cell, and its drawn layers as flat regions."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"no GDS file at {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path} is not a GDS stream")

    # read the stream
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    top = layout.cell(top_name)
    if top is None:
        names = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise LayoutError(f"no cell {top_name} in {path} (top cells: {names})")
    if top.bbox().empty():
        raise LayoutError(f"cell {top_name} in {path} is empty")

    # the layers through the whole hierarchy
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    progress(f"read {path}, top cell {top_name}, database unit {layout.dbu} um")

    # the regions refer to the layout, which must outlive them
    return layout, top.bbox(), regions


def circle(radius):
    """Polygon with its vertices on the circle (to the grid), so the reach errs short."""
    # 128 sides: the flats are at most 6 nm inside a 20 um circle
    steps = [2 * math.pi * k / CIRCLE_SIDES for k in range(CIRCLE_SIDES)]
    return db.Polygon([db.Point(round(radius * math.cos(a)), round(radius * math.sin(a)))
                       for a in steps])


def tie_reach(dbu, extent, regions):
    """LU.b markers (parts of N+Activ in PWell beyond the reach of every substrate tie),
    and the worst case: the largest distance to a tie (None without ties) and where."""
    # derived layers of the SG13G2 Layout Rules, section 4.2 (Special Layer Configuration)
    chip = db.Region(extent)
    pwell = chip - (regions["NWell"] + regions["PWell:block"]) + regions["PWell"]
    nsd = chip - (regions["pSD"] + regions["nSD:block"]) + regions["nSD"]
    n_active = (regions["Activ"] & nsd & pwell).merged()
    ties = (regions["Activ"] & regions["pSD"] & pwell).merged()
    progress(f"LU.b: {n_active.count()} N+Activ areas in PWell, {ties.count()} substrate ties")

    # what the ties reach
    def beyond(reach):
        return (n_active - ties.minkowski_sum(circle(reach / dbu))).merged()

    if ties.is_empty():
        markers = n_active
        return markers, None, markers.bbox().center() if not markers.is_empty() else None
    markers = beyond(TIE_REACH)
    if markers.is_empty():
        return markers, None, None

    # worst case: bisect the reach that leaves no N+Activ behind
    near, far = TIE_REACH, TIE_REACH + (extent.width() + extent.height()) * dbu
    left = markers
    while far - near > REACH_STEP:
        middle = (near + far) / 2
        rest = beyond(middle)
        if rest.is_empty():
            far = middle
        else:
            near, left = middle, rest
    return markers, far, left.bbox().center()


def wide_space(dbu, metal, width, run, space, wide_from=None):
    """Markers of the spaces under space beside the parts of lines wider than width that run
    parallel over more than run, with the smallest space and where it is."""
    # parts wider than width
    half = round(width / dbu / 2)
    wide = (metal if wide_from is None else wide_from).sized(-half).sized(half)
    if wide.is_empty():
        return db.Region(), None, None
    wide_edges = wide.edges()

    # every space under space on the layer, screened by the metal between
    # A two-layer check of metal against its own wide parts is not used: with shielding on it
    # drops the space between two wide lines (tried with klayout 0.30.12), with it off it
    # reports spaces through a line in between.
    distance, projection = round(space / dbu), round(run / dbu) + 1
    pairs = metal.space_check(distance, metrics=db.Metrics.Projection, min_projection=projection)

    # keep the spaces a wide part faces over the run, marked along that part
    markers, worst, where = db.Region(), None, None
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            part = db.Edges([edge]) & wide_edges
            if part.is_empty():
                continue
            facing = part.separation_check(db.Edges([other]), distance,
                                           metrics=db.Metrics.Projection,
                                           min_projection=projection)
            for found in facing.each():
                markers.insert(found.polygon(0))
                if worst is None or found.distance() < worst:
                    worst, where = found.distance(), found.bbox().center()
    return markers.merged(), None if worst is None else worst * dbu, where


def place(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


def report(rule, markers, worst_text, dbu):
    """The rule's line and its listed markers; returns the violation count."""
    count = markers.count()
    for number, marker in enumerate(markers.each()):
        if number == LISTED:
            progress(f"  {rule}: {count - LISTED} more")
            break
        box = marker.bbox()
        progress(f"  {rule} marker from {place(box.p1, dbu)} to {place(box.p2, dbu)}")
    line = f"{rule}: {count} violation{'' if count == 1 else 's'}"
    print(line + (f", worst {worst_text}" if count else ""), flush=True)
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of SG13G2 on a GDS")
    parser.add_argument("gds", help="GDS stream, e.g. build/gds/tia_out.gds")
    parser.add_argument("top", help="top cell, e.g. tia_out")
    arguments = parser.parse_args(argv)

    # load and check the layers the rules need
    try:
        layout, extent, regions = load(arguments.gds, arguments.top)
        dbu = layout.dbu
        if regions["Activ"].is_empty():
            raise LayoutError(f"no Activ {LAYERS['Activ']} in {arguments.top}, so LU.b cannot run")
        metals = sorted({layer for _, layer, *_ in WIDE_RULES})
        if all(regions[layer].is_empty() for layer in metals):
            raise LayoutError(f"no metal ({', '.join(metals)}) in {arguments.top}")
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        print("FAIL: layout not checked", flush=True)
        return 2

    # LU.b
    markers, worst, where = tie_reach(dbu, extent, regions)
    if worst is None:
        text = f"no substrate tie, N+Activ at {place(where, dbu)}" if where is not None else ""
    else:
        text = f"{worst:.3f} um from a substrate tie (max. {TIE_REACH} um) at {place(where, dbu)}"
    violations = report("LU.b", markers, text, dbu)

    # wide-line spacing
    for rule, layer, width, run, space in WIDE_RULES:
        progress(f"{rule}: {layer}, {regions[layer].count()} shapes, wider than {width} um,"
                 f" run above {run} um, space {space} um")
        wide_from = regions[layer] - regions["IND"] if layer == "TopMetal2" else None
        markers, worst, where = wide_space(dbu, regions[layer], width, run, space, wide_from)
        text = "" if worst is None else f"space {worst:.3f} um (min. {space} um)"
        text += f" at {place(where, dbu)}" if where is not None else ""
        violations += report(rule, markers, text, dbu)

    # verdict
    plural = "" if violations == 1 else "s"
    print(f"FAIL: {violations} violation{plural}" if violations else "PASS", flush=True)
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
