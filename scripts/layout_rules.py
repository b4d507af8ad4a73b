# Layout rule checks
import math
import os
import sys

import klayout.db as db

# GDS layer and datatype of each input
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)

# Metal layers with their drawing and fill datatypes
METALS = {
    "Metal1": (8, [0, 22]),
    "Metal2": (10, [0, 22]),
    "Metal3": (30, [0, 22]),
    "Metal4": (50, [0, 22]),
    "Metal5": (67, [0, 22]),
    "TopMetal2": (134, [0, 22]),
}

# Wide-metal spacing rules in um
# Each entry is the rule name, the layer, the width a line must exceed, the run the
# space must exceed and the smallest space allowed there.
SPACING_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.60),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.60),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.60),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

LATCHUP_RULE = "LU.b"
LATCHUP_DISTANCE = 20.0

# The reach of a tie is a polygon drawn around a circle, so a point counts as
# covered up to 2 nm beyond the distance and never short of it.
DISK_VERTICES = 512


class InputError(Exception):
    pass


def say(text):
    print(f"layout_rules: {text}", flush=True)


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def place(layout, box):
    scale = layout.dbu
    return (f"at {box.left * scale:.3f} {box.bottom * scale:.3f} "
            f"to {box.right * scale:.3f} {box.top * scale:.3f} um")


# Read one GDS
def read_layout(path):
    if not os.path.isfile(path):
        raise InputError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {str(error).splitlines()[0]}")

    # Refuse a layout without a top cell or without a single shape
    tops = list(layout.top_cells())
    if not tops:
        raise InputError(f"{path} holds no top cell")
    drawn = [top for top in tops if has_shapes(layout, top)]
    if not drawn:
        raise InputError(f"{path} holds no shapes")
    for top in tops:
        if not has_shapes(layout, top):
            say(f"skipping top cell {top.name} of {path}, which holds no shapes")
    return layout, drawn


def has_shapes(layout, cell):
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
        if not shapes.at_end():
            return True
    return False


# Collect flattened shapes of one layer
def flat_region(layout, cell, layer, datatype):
    index = layout.find_layer(db.LayerInfo(layer, datatype))
    region = db.Region()
    if index is not None:
        region.insert(cell.begin_shapes_rec(index))
    region.merge()
    return region


def reach_polygon(radius):
    # Put the vertices on a circumscribed circle and round them outward, so the
    # polygon contains the whole disk of the given radius.
    outer = radius / math.cos(math.pi / DISK_VERTICES)
    points = []
    for step in range(DISK_VERTICES):
        angle = 2 * math.pi * step / DISK_VERTICES
        x = outer * math.cos(angle)
        y = outer * math.sin(angle)
        points.append(db.Point(int(math.copysign(math.ceil(abs(x)), x)),
                               int(math.copysign(math.ceil(abs(y)), y))))
    return db.Polygon(points)


# Find N+ area too far from a substrate tie
def latchup_violations(layout, cell):
    activ = flat_region(layout, cell, *ACTIV)
    cont = flat_region(layout, cell, *CONT)
    nsd_block = flat_region(layout, cell, *NSD_BLOCK)
    psd = flat_region(layout, cell, *PSD)
    nwell = flat_region(layout, cell, *NWELL)

    # N-type wherever pSD is absent, because the kit draws no nSD on its devices
    nplus = activ - psd - nsd_block - nwell

    # Keep only substrate ties that carry a contact
    ties = ((activ & psd) - nwell).overlapping(cont)

    reach = ties.minkowski_sum(reach_polygon(to_dbu(layout, LATCHUP_DISTANCE)))
    beyond = nplus - reach
    beyond.merge()
    violations = []
    for polygon in beyond.each():
        area = polygon.area() * layout.dbu ** 2
        violations.append(f"{place(layout, polygon.bbox())}, {area:.3f} um2 of N+ "
                          f"farther than {LATCHUP_DISTANCE:g} um from a substrate tie")
    return violations


def direction_key(edge):
    # Fold the direction into [0, 180) degrees so both sides of a line share a key
    angle = math.degrees(math.atan2(edge.dy(), edge.dx())) % 180.0
    return round(angle, 6) % 180.0


def extent_along(polygon, angle):
    box = polygon.bbox()
    if angle == 0.0:
        return box.width()
    if angle == 90.0:
        return box.height()
    ux = math.cos(math.radians(angle))
    uy = math.sin(math.radians(angle))
    values = [point.x * ux + point.y * uy for point in polygon.each_point_hull()]
    return max(values) - min(values)


# Find narrow spaces beside wide lines
def spacing_violations(layout, cell, layer_name, width, run, space):
    layer, datatypes = METALS[layer_name]
    metal = db.Region()
    for datatype in datatypes:
        metal += flat_region(layout, cell, layer, datatype)
    metal.merge()

    # Open by half the width, so a line of exactly that width drops out
    half_width = to_dbu(layout, width / 2)
    wide = metal.sized(-half_width).sized(half_width) & metal

    # Check without the built-in shielding, which can hide a notch between a wide
    # part and a narrow arm of the same polygon. Gaps are clipped by metal below.
    pairs = metal.separation_check(wide, to_dbu(layout, space),
                                   metrics=db.Region.Projection, shielded=False)

    # Gather the gaps of one direction
    # A jog in either line splits its edge, so the gaps are merged before their run
    # is measured. Otherwise a run of 0.6 um plus 0.6 um would pass as two short ones.
    gaps = {}
    distances = {}
    for pair in pairs.each():
        if pair.distance() == 0:
            continue
        key = direction_key(pair.first)
        gaps.setdefault(key, db.Region()).insert(pair.polygon(0))
        distances.setdefault(key, []).append((pair.bbox(), pair.distance()))

    run_limit = to_dbu(layout, run)
    violations = []
    for key, region in sorted(gaps.items()):
        region.min_coherence = True
        region.merge()

        # Keep the open parts of each gap that touch the wide part
        region = (region - metal).interacting(wide)
        for polygon in region.each():
            length = extent_along(polygon, key)
            if length <= run_limit:
                continue
            box = polygon.bbox()
            nearest = min(distance for pair_box, distance in distances[key]
                          if pair_box.touches(box))
            violations.append(f"{place(layout, box)}, space {nearest * layout.dbu:.3f} um "
                              f"over a run of {length * layout.dbu:.3f} um beside a line "
                              f"wider than {width:g} um")
    return violations


# Check one top cell against every rule
def check_cell(layout, cell):
    counts = []

    violations = latchup_violations(layout, cell)
    say(f"{LATCHUP_RULE} on {cell.name}, {len(violations)} violations")
    for violation in violations:
        print(f"  {cell.name} {LATCHUP_RULE} {violation}", flush=True)
    counts.append((LATCHUP_RULE, len(violations)))

    for name, layer_name, width, run, space in SPACING_RULES:
        violations = spacing_violations(layout, cell, layer_name, width, run, space)
        say(f"{name} on {cell.name}, {len(violations)} violations")
        for violation in violations:
            print(f"  {cell.name} {name} {violation}", flush=True)
        counts.append((name, len(violations)))
    return counts


def main(paths):
    if not paths:
        print("usage: layout_rules.py CELL.gds [CELL.gds ...]", file=sys.stderr)
        return 2

    results = []
    failed_inputs = 0
    for path in paths:
        say(f"reading {path}")
        try:
            layout, tops = read_layout(path)
        except InputError as error:
            print(f"layout_rules: error: {error}", file=sys.stderr, flush=True)
            failed_inputs += 1
            continue
        for top in tops:
            for name, count in check_cell(layout, top):
                results.append((top.name, name, count))

    # Report one line a cell and rule
    total = 0
    for cell_name, name, count in results:
        print(f"{cell_name} {name} {count}")
        total += count
    if failed_inputs:
        print(f"total {total} violations, {failed_inputs} inputs not checked")
        return 2
    print(f"total {total} violations")
    return 0 if total == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
