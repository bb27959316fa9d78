#!/usr/bin/env python3
import argparse
import os
import sys
import tempfile
from collections import Counter

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "urpm": (79, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
DEVICE_LAYERS = ("nwell", "diff", "tap", "poly", "capm")
KIT = "sky130_fd_pr__"
GDS_HEADER = b"\x00\x06\x00\x02"

# centres closer than this are one row or column
TOLERANCE = 0.01


def shapes(layout, cell, name, flat=True):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    source = cell.begin_shapes_rec(index) if flat else cell.shapes(index)
    return db.Region(source).merged()


def units(layout, cell, kind):
    if kind == "mim":
        return shapes(layout, cell, "capm")
    return shapes(layout, cell, "polyres").interacting(shapes(layout, cell, "urpm"))


# arrays

def array_cells(layout):
    counts = {}
    for cell in layout.each_cell():
        for kind in ("mim", "res"):
            counts[cell.cell_index(), kind] = units(layout, cell, kind).count()

    found = []
    for cell in layout.each_cell():
        for kind in ("mim", "res"):
            if counts[cell.cell_index(), kind] - nested(cell, kind, counts) < 3:
                continue
            if any(counts[child, kind] >= 3 for child in cell.each_child_cell()):
                continue
            for judged in owners(layout, cell):
                if (judged, kind) not in found:
                    found.append((judged, kind))
    return found


# units that a child of the project holds in twos belong to that child's
# own design, such as the two units of a driver's capacitor, and not to an
# array of the cell that places it
def nested(cell, kind, counts):
    total = 0
    for instance in cell.each_inst():
        child = instance.cell
        if child.name.startswith(KIT) or counts[child.cell_index(), kind] < 2:
            continue
        total += counts[child.cell_index(), kind] * instance.size()
    return total


# a kit device cell drawn with nx > 1 holds the units but not their ties,
# so it is judged in the nearest cells above it that are not kit cells
def owners(layout, cell):
    if not cell.name.startswith(KIT) or cell.is_top():
        return [cell.cell_index()]
    result = []
    for parent in cell.each_parent_cell():
        for index in owners(layout, layout.cell(parent)):
            if index not in result:
                result.append(index)
    return result


def mim_dummies(layout, cell, capm):
    contacts = shapes(layout, cell, "via3").outside(capm)
    tied = shapes(layout, cell, "met4").interacting(contacts)
    return capm.overlapping(tied)


def res_dummies(layout, cell, bodies):
    poly = shapes(layout, cell, "poly")
    licon = shapes(layout, cell, "licon")
    li1 = shapes(layout, cell, "li1")
    mcon = shapes(layout, cell, "mcon")
    met1 = shapes(layout, cell, "met1")
    dummies = db.Region()
    for body in bodies.each():
        body = db.Region(body)
        ends = list((poly.interacting(body) - body).each())
        if len(ends) != 2:
            continue
        pads = [li1.interacting(licon & db.Region(end)) for end in ends]
        straps = [met1.interacting(mcon & pad) for pad in pads]
        if not (pads[0] & pads[1]).is_empty() or not (straps[0] & straps[1]).is_empty():
            dummies += body
    return dummies


# place of every value on one axis: index, pitch and count of places
def axis(values, tolerance):
    levels = []
    for value in sorted(values):
        if not levels or value - levels[-1] > tolerance:
            levels.append(value)
    if len(levels) == 1:
        return {value: 0 for value in values}, 0, 1

    # the most common spacing is the pitch, the smaller one on a tie, so a
    # unit off the grid or a missing column does not change it
    gaps = [b - a for a, b in zip(levels, levels[1:])]
    counts = Counter(round(gap / tolerance) for gap in gaps)
    common = max(sorted(counts), key=counts.get)
    pitch = sum(gap for gap in gaps if round(gap / tolerance) == common) / counts[common]
    places = {}
    for value in values:
        index = round((value - levels[0]) / pitch)
        if abs(value - levels[0] - index * pitch) <= tolerance:
            places[value] = index
    return places, pitch, round((levels[-1] - levels[0]) / pitch) + 1


def judge_array(layout, cell, kind):
    found = units(layout, cell, kind)
    judge = mim_dummies if kind == "mim" else res_dummies
    dummies = {polygon.bbox().center() for polygon in judge(layout, cell, found).each()}
    centres = [polygon.bbox().center() for polygon in found.each()]
    tolerance = TOLERANCE / layout.dbu
    columns, _, cols = axis([centre.x for centre in centres], tolerance)
    levels, _, rows = axis([centre.y for centre in centres], tolerance)

    # grid: place -> whether its unit is a dummy
    problems = []
    grid = {}
    for centre in centres:
        if centre.x not in columns or centre.y not in levels:
            problems.append("unit off the grid at %g %g um"
                            % (centre.x * layout.dbu, centre.y * layout.dbu))
            continue
        place = (levels[centre.y], columns[centre.x])
        if place in grid:
            problems.append("two units at row %d col %d" % place)
        grid[place] = centre in dummies

    # a single row or column has its edge at its two ends only
    outer_rows = {0, rows - 1} if rows > 1 else set()
    outer_cols = {0, cols - 1} if cols > 1 else set()
    missing = 0
    for row in range(rows):
        for col in range(cols):
            edge = row in outer_rows or col in outer_cols
            if (row, col) not in grid:
                missing += 1
                mirrors = [(rows - 1 - row, col), (row, cols - 1 - col)]
                dummy = edge or any(grid.get(place) for place in mirrors)
                what = "missing dummy" if dummy else "missing unit"
                problems.append("%s at row %d col %d" % (what, row, col))
            elif edge and not grid[row, col]:
                problems.append("missing dummy at row %d col %d (unit not tied)" % (row, col))

    lines = [("row %d" % row, [(row, col) for col in range(cols)], "left", "right")
             for row in range(rows) if cols > 1 and row not in outer_rows]
    lines += [("col %d" % col, [(row, col) for row in range(rows)], "bottom", "top")
              for col in range(cols) if rows > 1 and col not in outer_cols]
    problems += unequal_ends(grid, lines)

    tied = sum(grid.values())
    line = "array %s %s %dx%d: %d units, %d dummies, %d missing" % (
        cell.name, kind, rows, cols, len(centres) - tied, tied, missing)
    return ("FAIL" if problems else "pass"), ", ".join([line] + problems)


# The dummies at the two ends of an inner row or column must match, which
# catches an outer dummy gone from a frame two deep. Empty places count as
# dummies and a line with an untied end is skipped, as both are reported
# by the edge rule.
def unequal_ends(grid, lines):
    problems = []
    for name, places, first, last in lines:
        if not (grid.get(places[0], True) and grid.get(places[-1], True)):
            continue
        runs = []
        for order in (places, places[::-1]):
            run = 0
            while run < len(order) and grid.get(order[run], True):
                run += 1
            runs.append(run)
        if runs[0] != runs[1]:
            end = first if runs[0] < runs[1] else last
            problems.append("missing dummy at the %s end of %s (%d against %d dummies)"
                            % (end, name, min(runs), max(runs)))
    return problems


# guard rings

def judge_ring(layout, cell):
    ring = shapes(layout, cell, "tap", flat=False)
    problems = []

    if (ring - shapes(layout, cell, "psdm")).is_empty():
        kind = "pdiff"
    elif (ring - shapes(layout, cell, "nsdm")).is_empty():
        kind = "ndiff"
        if not (ring - shapes(layout, cell, "nwell")).is_empty():
            problems.append("nwell missing under the ring")
    else:
        kind = "unknown"
        problems.append("no p+ or n+ implant over the whole ring")

    polygons = ring.count()
    holes = sum(polygon.holes() for polygon in ring.each())
    closed = polygons == 1 and holes == 1
    if holes == 0:
        problems.append("open")
    elif not closed:
        problems.append("not one ring (%d polygons, %d holes)" % (polygons, holes))

    bare = [layer for layer in ("li1", "met1")
            if not (ring - shapes(layout, cell, layer)).is_empty()]
    if bare:
        problems.append("metal missing over the ring (%s)" % ", ".join(bare))

    inside = 0
    if closed:
        hole = ring.holes()
        for instance in cell.each_inst():
            box = db.Region(instance.bbox())
            if box.inside(hole).is_empty():
                devices = db.Region()
                for name in DEVICE_LAYERS:
                    index = layout.find_layer(*LAYERS[name])
                    if index is not None and not instance.bbox(index).empty():
                        devices.insert(instance.bbox(index))
                if devices.is_empty() or not (devices - hole).is_empty():
                    problems.append("instance %s outside the hole" % instance.cell.name)
                    continue
            inside += 1
        if cell.child_instances() == 0:
            problems.append("no instance inside")

    line = "ring %s %s: " % (cell.name, kind)
    if problems:
        return "FAIL", line + ", ".join(problems)
    plural = "" if inside == 1 else "s"
    return "pass", line + "closed, metal over all, %d instance%s inside" % (inside, plural)


# files

def read(path):
    if not os.path.exists(path):
        raise ValueError("not found")
    if not os.path.isfile(path):
        raise ValueError("not a file")
    if os.path.getsize(path) == 0:
        raise ValueError("empty")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise ValueError("not GDS")

    # the reader writes its warnings to standard output, so they are caught
    # there and fail the file rather than mix with the verdicts
    layout = db.Layout()
    sys.stdout.flush()
    saved = os.dup(1)
    with tempfile.TemporaryFile() as capture:
        os.dup2(capture.fileno(), 1)
        try:
            layout.read(path)
        except RuntimeError as error:
            raise ValueError("unreadable (%s)" % str(error).split(", in file")[0])
        finally:
            os.dup2(saved, 1)
            os.close(saved)
        capture.seek(0)
        warnings = [line for line in capture.read().decode(errors="replace").splitlines()
                    if not line.startswith("Warning: In file")]
    if warnings:
        raise ValueError("unreadable (%s)" % warnings[0])
    if layout.cells() == 0:
        raise ValueError("no cells")
    return layout


def judge_file(path):
    layout = read(path)
    results = []
    for index, kind in array_cells(layout):
        results.append(judge_array(layout, layout.cell(index), kind))
    tap = layout.find_layer(*LAYERS["tap"])
    for cell in layout.each_cell():
        if tap is None or cell.name.startswith(KIT) or cell.shapes(tap).is_empty():
            continue
        results.append(judge_ring(layout, cell))
    return results or [("pass", "file %s: no arrays or rings" % path)]


def main():
    parser = argparse.ArgumentParser(
        description="Check the arrays and guard rings of built GDS files.")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    arguments = parser.parse_args()

    failures = 0
    for path in arguments.files:
        # any error while a file is read or judged fails that file
        try:
            lines = judge_file(path)
        except Exception as error:
            lines = [("FAIL", "file %s: %s" % (path, str(error) or type(error).__name__))]
        for verdict, line in lines:
            print(verdict, line)
            failures += verdict == "FAIL"

    print("layout check: %d failure%s" % (failures, "" if failures == 1 else "s"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
