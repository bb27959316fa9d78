#!/usr/bin/env python3
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "urpm": (79, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def rect(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


# mim: capm 4 x 4 um under a top plate, bottom contact on the right

MIM_PITCH = (8.0, 6.0)


def mim_unit(layout):
    unit = layout.create_cell("mim_unit")
    rect(layout, unit, "met3", -0.5, -0.5, 6.0, 4.5)
    rect(layout, unit, "capm", 0, 0, 4, 4)
    rect(layout, unit, "via3", 1.8, 1.8, 2.2, 2.2)
    rect(layout, unit, "met4", 0.2, 0.2, 3.8, 3.8)
    rect(layout, unit, "via3", 5.0, 1.8, 5.4, 2.2)
    rect(layout, unit, "met4", 4.8, 0.5, 5.6, 3.5)
    return unit


# every place on the frame is tied unless listed in untied
def mim_array(layout, name, rows, cols, gone=(), untied=(), moved=()):
    unit = mim_unit(layout)
    array = layout.create_cell(name)
    for row in range(rows):
        for col in range(cols):
            if (row, col) in gone:
                continue
            x, y = col * MIM_PITCH[0], row * MIM_PITCH[1]
            if (row, col) in moved:
                x += 0.5
            place(array, unit, x, y)
            frame = row in (0, rows - 1) or col in (0, cols - 1)
            if frame and (row, col) not in untied:
                rect(layout, array, "met4", x + 3.5, y + 1.5, x + 5.0, y + 2.5)
    return array


def mim_pair(layout):
    unit = mim_unit(layout)
    pair = layout.create_cell("coupling")
    place(pair, unit, 0, 0)
    place(pair, unit, MIM_PITCH[0], 0)
    return pair


# resistor: xhigh_po segments 0.69 um wide at the kit's pitch of 1.17 um;
# the segments sit in a kit-named cell, as with one generator call for all
# of them, and the dummies are tied in the array cell above. Bodies are 4 um
# long unless lengths gives one for each column, all centred on y = 0.

RES_PITCH = 1.17
RES_WIDTH = 0.69


def res_array(layout, name, segments, dummies, gone=(), untied=(), lengths=None):
    count = segments + 2 * dummies
    halves = [length / 2 for length in lengths] if lengths else [2.0] * count
    body = layout.create_cell("sky130_fd_pr__res_xhigh_po_0p69_case")
    for col in range(count):
        if col in gone:
            continue
        x = col * RES_PITCH
        half = halves[col]
        rect(layout, body, "poly", x, -half - 2.08, x + RES_WIDTH, half + 2.08)
        rect(layout, body, "polyres", x, -half, x + RES_WIDTH, half)
        for y in (half + 1.0, -half - 1.17):
            rect(layout, body, "licon", x + 0.26, y, x + 0.43, y + 0.17)
            rect(layout, body, "mcon", x + 0.26, y, x + 0.43, y + 0.17)
        rect(layout, body, "li1", x, half - 0.08, x + RES_WIDTH, half + 2.08)
        rect(layout, body, "li1", x, -half - 2.08, x + RES_WIDTH, -half + 0.08)
    top = max(halves) + 2.3
    rect(layout, body, "urpm", -0.3, -top, (count - 1) * RES_PITCH + RES_WIDTH + 0.3, top)

    # left dummies tied on li1, right ones on met1
    array = layout.create_cell(name)
    place(array, body, 0, 0)
    for col in list(range(dummies)) + list(range(count - dummies, count)):
        if col in gone or col in untied:
            continue
        x = col * RES_PITCH
        layer = "li1" if col < dummies else "met1"
        reach = halves[col] + 2.0
        rect(layout, array, layer, x + 0.2, -reach, x + 0.5, reach)
    return array


# two interleaved strings of segments 8, 8, 1.5, 3 and 6 um long, with two
# dummies at each end of the length beside them
def res_lengths(layout, gone=()):
    string = [8.0, 8.0, 1.5, 3.0, 6.0]
    lengths = [string[0]] * 2 + [length for length in string for _ in "AB"] + [string[-1]] * 2
    return res_array(layout, "res_array", 10, 2, gone=gone, lengths=lengths)


# guard ring: a tap ring with li1 and met1 over it around a core cell

RING = (-3.0, -3.0, 13.0, 13.0)
RING_WIDTH = 0.5


def ring_bars(outer, width, gap=0.0):
    x1, y1, x2, y2 = outer
    return [
        (x1, y1, x1 + width, y2),
        (x2 - width, y1, x2, y2),
        (x1 + width, y1, x2 - width - gap, y1 + width),
        (x1 + width, y2 - width, x2 - width, y2),
    ]


def core(layout, reach=False):
    cell = layout.create_cell("core")
    rect(layout, cell, "diff", 0, 0, 10, 10)
    rect(layout, cell, "poly", 4.5, -0.5, 5.5, 10.5)
    if reach:
        rect(layout, cell, "met2", 4.0, 4.0, 20.0, 5.0)

    # the kit's own device rings are left alone, even an open one
    device = layout.create_cell("sky130_fd_pr__nfet_01v8_case")
    rect(layout, device, "tap", 1, 1, 2, 9)
    place(cell, device, 0, 0)
    return cell


def guard_ring(layout, name, kind="pdiff", gap=0.0, shift=0.0, bare=(), reach=False, well=True):
    ring = layout.create_cell(name)
    place(ring, core(layout, reach), shift, 0)
    for bar in ring_bars(RING, RING_WIDTH, gap):
        rect(layout, ring, "tap", *bar)
        for layer in ("li1", "met1"):
            if (layer, bar) not in bare:
                rect(layout, ring, layer, *bar)
    x1, y1, x2, y2 = RING
    if kind == "pdiff":
        rect(layout, ring, "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    else:
        rect(layout, ring, "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        if well:
            rect(layout, ring, "nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    return ring


def write(folder, name, build):
    layout = new_layout()
    build(layout)
    layout.write(os.path.join(folder, name + ".gds"))


def main(folder):
    top = ring_bars(RING, RING_WIDTH)[3]
    cases = {
        "mim_full": lambda layout: mim_array(layout, "mim_array", 6, 6),
        "mim_gone": lambda layout: mim_array(layout, "mim_array", 6, 6, gone={(0, 3)}),
        "mim_edge": lambda layout: mim_array(layout, "mim_array", 6, 6, untied={(2, 0)}),
        "mim_inner": lambda layout: mim_array(layout, "mim_array", 6, 6, gone={(2, 3)}),
        "mim_moved": lambda layout: mim_array(layout, "mim_array", 6, 6, moved={(3, 2)}),
        "mim_pair": mim_pair,
        "res_full": lambda layout: res_array(layout, "res_array", 8, 2),
        "res_outer": lambda layout: res_array(layout, "res_array", 8, 2, gone={0}),
        "res_inner": lambda layout: res_array(layout, "res_array", 8, 2, gone={1}),
        "res_edge": lambda layout: res_array(layout, "res_array", 8, 2, untied={11}),
        "res_lengths": res_lengths,
        "res_lengths_gone": lambda layout: res_lengths(layout, gone={13}),
        "ring_closed": lambda layout: guard_ring(layout, "ring"),
        "ring_ndiff": lambda layout: guard_ring(layout, "ring", kind="ndiff"),
        "ring_nowell": lambda layout: guard_ring(layout, "ring", kind="ndiff", well=False),
        "ring_reach": lambda layout: guard_ring(layout, "ring", reach=True),
        "ring_gap": lambda layout: guard_ring(layout, "ring", gap=0.005),
        "ring_outside": lambda layout: guard_ring(layout, "ring", shift=5.0),
        "ring_metal": lambda layout: guard_ring(layout, "ring", bare={("met1", top)}),
    }
    for name, build in cases.items():
        write(folder, name, build)

    # one array cell placed twice: a line for the array, none for its parent
    def twice(layout):
        array = mim_array(layout, "mim_array", 6, 6)
        parent = layout.create_cell("mim_twice")
        place(parent, array, 0, 0)
        place(parent, array, 60, 0)
    write(folder, "mim_twice", twice)

    # a child of two units beside units of the cell's own: one own unit is
    # no array, three are one
    def nested(own):
        def build(layout):
            unit = mim_unit(layout)
            pair = layout.create_cell("pair")
            place(pair, unit, 0, 0)
            place(pair, unit, 0, MIM_PITCH[1])
            parent = layout.create_cell("switch")
            place(parent, pair, 0, 0)
            for col in range(own):
                place(parent, unit, (col + 2) * MIM_PITCH[0], 0)
        return build
    write(folder, "mim_nested_one", nested(1))
    write(folder, "mim_nested_three", nested(3))

    # broken files
    write(folder, "nocells", lambda layout: None)
    open(os.path.join(folder, "empty.gds"), "wb").close()
    with open(os.path.join(folder, "mim_full.gds"), "rb") as handle:
        data = handle.read()
    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(data[:len(data) // 2] + bytes(range(256)) * 4)
    with open(os.path.join(folder, "text.gds"), "w") as handle:
        handle.write("not a layout\n")


if __name__ == "__main__":
    if len(sys.argv) != 2 or not os.path.isdir(sys.argv[1]):
        sys.exit("usage: layout_cases.py FOLDER")
    main(sys.argv[1])
