# Layout rule script tests
import os
import struct
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RULES = os.path.join(ROOT, "scripts", "layout_rules.py")
PLOT = os.path.join(ROOT, "scripts", "layout_plot.py")

ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

passed = 0
failed = 0


# Report one case
def check(name, condition, detail=""):
    global passed, failed
    if condition:
        passed += 1
        print(f"PASS {name}", flush=True)
    else:
        failed += 1
        print(f"FAIL {name} {detail}", flush=True)


# Write a layout of boxes in um
def write_layout(folder, name, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for (layer, datatype), shape in boxes:
        if not isinstance(shape, db.DPolygon):
            shape = db.DBox(*shape)
        cell.shapes(layout.layer(layer, datatype)).insert(shape)
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    return path


# Run the rule script and collect its count lines
def run_rules(*paths):
    result = subprocess.run([sys.executable, RULES, *paths], capture_output=True, text=True)
    counts = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[2].isdigit():
            counts[(fields[0], fields[1])] = int(fields[2])
    return result.returncode, counts, result.stdout + result.stderr


def expect(folder, name, boxes, rule, breaks):
    path = write_layout(folder, name, boxes)
    code, counts, text = run_rules(path)
    count = counts.get((name, rule))
    if breaks:
        placed = f"  {name} {rule} at " in text and " um" in text
        condition = code == 1 and count is not None and count > 0 and placed
    else:
        condition = code == 0 and count == 0
    label = "breaks" if breaks else "meets"
    check(f"{name} {label} {rule}", condition, f"(exit {code}, {rule} count {count})")


def expect_input_error(name, path):
    code, _, text = run_rules(path)
    check(name, code not in (0, 1) and "error" in text, f"(exit {code})")


# Draw a wide line with a neighbour above it
# The neighbour starts 2 um into the wide line, so its whole length is the run.
def line_pair(layer, wide_width, space, run, neighbour_width):
    length = run + 4.0
    bottom = wide_width + space
    return [
        (layer, (0.0, 0.0, length, wide_width)),
        (layer, (2.0, bottom, 2.0 + run, bottom + neighbour_width)),
    ]


# Turn boxes by 90 or 45 degrees
def rotated(boxes):
    return [(layer, (-top, left, -bottom, right)) for layer, (left, bottom, right, top) in boxes]


def diagonal(boxes):
    turn = db.DCplxTrans(1.0, 45.0, False, 0.0, 0.0)
    return [(layer, db.DPolygon(db.DBox(*box)).transformed(turn)) for layer, box in boxes]


# Draw a contacted substrate tie at the origin, 1 um square
def tie(in_well=False, contact=True):
    boxes = [(ACTIV, (0.0, 0.0, 1.0, 1.0)), (PSD, (-0.2, -0.2, 1.2, 1.2))]
    if contact:
        boxes.append((CONT, (0.42, 0.42, 0.58, 0.58)))
    if in_well:
        boxes.append((NWELL, (-1.0, -1.0, 2.0, 2.0)))
    return boxes


# Draw N+ beside the tie, reaching a given distance from its edge
def nplus_beside(distance):
    return [(ACTIV, (5.0, 0.0, 1.0 + distance, 1.0))]


def png_size(path):
    with open(path, "rb") as handle:
        header = handle.read(24)
    if header[:8] != b"\x89PNG\r\n\x1a\n":
        return None
    return struct.unpack(">II", header[16:24])


def main():
    with tempfile.TemporaryDirectory(prefix="layout_rules_") as folder:
        print(f"layout_rules_test: layouts in {folder}", flush=True)

        # Metal1 beside a line wider than 0.3 um
        expect(folder, "m1_space_0219", line_pair(METAL1, 0.31, 0.219, 1.01, 0.16), "M1.e", True)
        expect(folder, "m1_space_0220", line_pair(METAL1, 0.31, 0.220, 1.01, 0.16), "M1.e", False)
        expect(folder, "m1_width_0300", line_pair(METAL1, 0.30, 0.219, 1.01, 0.16), "M1.e", False)
        expect(folder, "m1_width_0301", line_pair(METAL1, 0.301, 0.219, 1.01, 0.16), "M1.e", True)
        expect(folder, "m1_run_1000", line_pair(METAL1, 0.31, 0.219, 1.00, 0.16), "M1.e", False)
        expect(folder, "m1_run_1001", line_pair(METAL1, 0.31, 0.219, 1.001, 0.16), "M1.e", True)
        expect(folder, "m1_vertical_0219",
               rotated(line_pair(METAL1, 0.31, 0.219, 1.01, 0.16)), "M1.e", True)
        expect(folder, "m1_vertical_0220",
               rotated(line_pair(METAL1, 0.31, 0.220, 1.01, 0.16)), "M1.e", False)
        expect(folder, "m1_vertical_run_1000",
               rotated(line_pair(METAL1, 0.31, 0.219, 1.00, 0.16)), "M1.e", False)

        # Metal1 at 45 degrees, off the grid, so well clear of the limit
        expect(folder, "m1_diagonal_0200",
               diagonal(line_pair(METAL1, 0.40, 0.200, 1.2, 0.2)), "M1.e", True)
        expect(folder, "m1_diagonal_0240",
               diagonal(line_pair(METAL1, 0.40, 0.240, 1.2, 0.2)), "M1.e", False)

        # Metal1 wide line drawn as two abutting boxes
        boxes = [(METAL1, (0.0, 0.0, 2.5, 0.31)), (METAL1, (2.5, 0.0, 5.0, 0.31)),
                 (METAL1, (2.0, 0.529, 3.01, 0.689))]
        expect(folder, "m1_split_line", boxes, "M1.e", True)

        # Metal1 neighbour with a jog, 0.6 um at 0.219 um and 0.6 um at 0.215 um
        boxes = [(METAL1, (0.0, 0.0, 5.0, 0.31)),
                 (METAL1, (2.0, 0.529, 2.6, 0.689)), (METAL1, (2.6, 0.525, 3.2, 0.689))]
        expect(folder, "m1_jogged_neighbour", boxes, "M1.e", True)

        # Metal1 line that is wide for part of its length, with a flush top edge
        for wide_length, breaks in ((0.5, False), (1.01, True)):
            boxes = [(METAL1, (0.0, 0.0, 3.0, 0.20)), (METAL1, (1.0, -0.11, 1.0 + wide_length, 0.20)),
                     (METAL1, (0.0, 0.419, 3.0, 0.579))]
            name = f"m1_wide_part_{int(round(wide_length * 1000)):04d}"
            expect(folder, name, boxes, "M1.e", breaks)

        # Metal1 above 10 um, which the kit checks as well
        expect(folder, "m1_wide_space_0599", line_pair(METAL1, 10.01, 0.599, 10.01, 0.2), "M1.f", True)
        expect(folder, "m1_wide_space_0600", line_pair(METAL1, 10.01, 0.600, 10.01, 0.2), "M1.f", False)

        # Metal3 beside a line wider than 0.39 um
        expect(folder, "m3_space_0239", line_pair(METAL3, 0.40, 0.239, 1.01, 0.2), "M3.e", True)
        expect(folder, "m3_space_0240", line_pair(METAL3, 0.40, 0.240, 1.01, 0.2), "M3.e", False)
        expect(folder, "m3_width_0390", line_pair(METAL3, 0.39, 0.239, 1.01, 0.2), "M3.e", False)
        expect(folder, "m3_run_1000", line_pair(METAL3, 0.40, 0.239, 1.00, 0.2), "M3.e", False)

        # Metal3 beside a line wider than 10 um
        expect(folder, "m3_wide_space_0599", line_pair(METAL3, 10.01, 0.599, 10.01, 0.2), "M3.f", True)
        expect(folder, "m3_wide_space_0600", line_pair(METAL3, 10.01, 0.600, 10.01, 0.2), "M3.f", False)
        expect(folder, "m3_wide_width_10000", line_pair(METAL3, 10.0, 0.599, 10.01, 0.2), "M3.f", False)
        expect(folder, "m3_wide_run_10000", line_pair(METAL3, 10.01, 0.599, 10.0, 0.2), "M3.f", False)

        # Notch between a wide bar and a narrow arm of the same polygon
        boxes = [(METAL2, (0.0, 0.0, 5.0, 0.40)), (METAL2, (4.8, 0.0, 5.0, 1.0)),
                 (METAL2, (2.0, 0.63, 5.0, 0.83))]
        expect(folder, "m2_notch_0230", boxes, "M2.e", True)

        # Other metal layers, one break each
        expect(folder, "m2_space_0239", line_pair(METAL2, 0.40, 0.239, 1.01, 0.2), "M2.e", True)
        expect(folder, "m4_space_0239", line_pair(METAL4, 0.40, 0.239, 1.01, 0.2), "M4.e", True)
        expect(folder, "m5_space_0239", line_pair(METAL5, 0.40, 0.239, 1.01, 0.2), "M5.e", True)

        # TopMetal2 beside a line wider than 5 um
        expect(folder, "tm2_space_4999", line_pair(TOPMETAL2, 5.01, 4.999, 50.01, 1.8), "TM2.bR", True)
        expect(folder, "tm2_space_5000", line_pair(TOPMETAL2, 5.01, 5.000, 50.01, 1.8), "TM2.bR", False)
        expect(folder, "tm2_width_5000", line_pair(TOPMETAL2, 5.0, 4.999, 50.01, 1.8), "TM2.bR", False)
        expect(folder, "tm2_run_50000", line_pair(TOPMETAL2, 5.01, 4.999, 50.0, 1.8), "TM2.bR", False)

        # N+ area against the nearest substrate tie
        expect(folder, "lu_distance_199", tie() + nplus_beside(19.9), "LU.b", False)
        expect(folder, "lu_distance_201", tie() + nplus_beside(20.1), "LU.b", True)
        expect(folder, "lu_distance_200", tie() + nplus_beside(20.0), "LU.b", False)
        expect(folder, "lu_nsd_drawn_201",
               tie() + nplus_beside(20.1) + [(NSD, (4.8, -0.2, 21.3, 1.2))], "LU.b", True)

        # Diagonal reach, 14.1 um and 14.2 um each way from the tie corner
        expect(folder, "lu_diagonal_1994", tie() + [(ACTIV, (3.0, 3.0, 15.1, 15.1))], "LU.b", False)
        expect(folder, "lu_diagonal_2008", tie() + [(ACTIV, (3.0, 3.0, 15.2, 15.2))], "LU.b", True)

        # Ties that do not count
        expect(folder, "lu_tie_without_contact",
               tie(contact=False) + nplus_beside(10.0), "LU.b", True)
        expect(folder, "lu_tie_in_nwell", tie(in_well=True) + nplus_beside(10.0), "LU.b", True)
        expect(folder, "lu_no_tie", nplus_beside(10.0), "LU.b", True)

        # N+ inside an N-well is a well tie, not N+ area
        expect(folder, "lu_nplus_in_nwell",
               nplus_beside(30.0) + [(NWELL, (4.0, -1.0, 32.0, 2.0))], "LU.b", False)

        # Tie ring, N+ at its centre and near its inside edge
        sides = [(0.0, 0.0, 100.0, 2.0), (0.0, 98.0, 100.0, 100.0),
                 (0.0, 0.0, 2.0, 100.0), (98.0, 0.0, 100.0, 100.0)]
        ring = [(ACTIV, side) for side in sides]
        ring += [(PSD, (left - 0.2, bottom - 0.2, right + 0.2, top + 0.2))
                 for left, bottom, right, top in sides]
        ring.append((CONT, (0.92, 0.92, 1.08, 1.08)))
        expect(folder, "lu_ring_centre", ring + [(ACTIV, (48.0, 48.0, 52.0, 52.0))], "LU.b", True)
        expect(folder, "lu_ring_inside_edge", ring + [(ACTIV, (3.0, 3.0, 21.9, 21.9))],
               "LU.b", False)

        # Wide line in a rotated child instance, neighbour in the top cell
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("hierarchy_0219")
        child = layout.create_cell("wide_line")
        child.shapes(layout.layer(*METAL1)).insert(db.DBox(0.0, 0.0, 5.0, 0.31))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.R90, 0.0, 0.0)))
        top.shapes(layout.layer(*METAL1)).insert(db.DBox(-0.689, 2.0, -0.529, 3.01))
        path = os.path.join(folder, "hierarchy_0219.gds")
        layout.write(path)
        code, counts, _ = run_rules(path)
        check("hierarchy_0219 breaks M1.e", code == 1 and counts.get(("hierarchy_0219", "M1.e")) == 1,
              f"(exit {code}, M1.e count {counts.get(('hierarchy_0219', 'M1.e'))})")

        # Two top cells, the second one broken
        layout = db.Layout()
        layout.dbu = 0.001
        first = layout.create_cell("first_top")
        second = layout.create_cell("second_top")
        first.shapes(layout.layer(*METAL1)).insert(db.DBox(0.0, 0.0, 1.0, 1.0))
        for box in line_pair(METAL1, 0.31, 0.219, 1.01, 0.16):
            second.shapes(layout.layer(*box[0])).insert(db.DBox(*box[1]))
        path = os.path.join(folder, "two_tops.gds")
        layout.write(path)
        code, counts, _ = run_rules(path)
        check("two top cells, second broken", code == 1 and counts.get(("first_top", "M1.e")) == 0
              and counts.get(("second_top", "M1.e")) == 1, f"(exit {code})")

        # Several files in one call
        clean = os.path.join(folder, "m1_space_0220.gds")
        broken = os.path.join(folder, "m1_space_0219.gds")
        code, counts, _ = run_rules(clean, broken)
        check("two files, one broken", code == 1 and counts.get(("m1_space_0220", "M1.e")) == 0
              and counts.get(("m1_space_0219", "M1.e")) == 1, f"(exit {code})")

        # Inputs that must fail
        expect_input_error("missing file fails", os.path.join(folder, "absent.gds"))

        garbled = os.path.join(folder, "garbled.gds")
        with open(garbled, "w") as handle:
            handle.write("this is not a GDS stream\n" * 20)
        expect_input_error("garbled file fails", garbled)

        zero = os.path.join(folder, "zero.gds")
        open(zero, "wb").close()
        expect_input_error("zero-byte file fails", zero)

        empty = write_layout(folder, "empty_cell", [])
        expect_input_error("cell without shapes fails", empty)

        layout = db.Layout()
        cellless = os.path.join(folder, "cellless.gds")
        layout.write(cellless)
        expect_input_error("layout without cells fails", cellless)

        code, _, _ = run_rules(clean, os.path.join(folder, "absent.gds"))
        check("clean file with a missing one fails", code not in (0, 1), f"(exit {code})")

        code, _, _ = run_rules()
        check("no arguments fails", code != 0, f"(exit {code})")

        # Plot of a small layout
        picture = os.path.join(folder, "plot.png")
        source = os.path.join(folder, "lu_ring_inside_edge.gds")
        result = subprocess.run([sys.executable, PLOT, source, picture],
                                capture_output=True, text=True)
        size = png_size(picture) if os.path.isfile(picture) else None
        check("plot writes a PNG about 800 px wide",
              result.returncode == 0 and size is not None and 700 <= size[0] <= 900,
              f"(exit {result.returncode}, size {size})")

        result = subprocess.run([sys.executable, PLOT, garbled, picture + ".bad.png"],
                                capture_output=True, text=True)
        check("plot of a garbled file fails", result.returncode != 0, f"(exit {result.returncode})")

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
