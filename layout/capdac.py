#!/usr/bin/env python3
#------------------------------------------------------------------------------
# capdac.py  Draws the MIM capacitor array with gdstk
#------------------------------------------------------------------------------
import argparse
import subprocess
from pathlib import Path

import gdstk

# layers (GDS layer, datatype)
MET1, MET1_LABEL = (68, 20), (68, 5)
VIA1 = (68, 44)
MET2, MET2_LABEL = (69, 20), (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4, MET4_LABEL = (71, 20), (71, 5)
VIA4 = (71, 44)
MET5, MET5_LABEL = (72, 20), (72, 5)
CAPM = (89, 44)
BOUNDARY = (235, 4)

# unit cell, origin at the lower left corner of the capm square
PITCH_X = 3.9
PITCH_Y = 3.95
CAPM_SIZE = 2.0
PLATE = (-0.14, -0.58, 2.5, 2.14)
TOP_STRIP = (0.83, 1.17)
TOP_VIA = (0.9, 1.1)
DUMMY_TOP_VIA = (1.64, 1.84)
SIDE_VIA = (2.2, 2.4)
SHIELD = (1.57, PITCH_X + 0.43)
TRACK_Y = [-0.395 + 0.44 * index for index in range(6)]
TRACK_MIDDLE = [-0.1 + 0.44 * index for index in range(5)]
TRACK_HALF = 0.15
SHIELD_SPACE = 1.15

# array size of one half, without the dummy ring
COLUMNS = 32
BINARY_ROWS = 32
TRIM_ROW = BINARY_ROWS

# groups in port order and their unit counts
GROUPS = [("T", 1), ("0", 1), ("1", 2), ("2", 4), ("3", 8), ("4", 16),
          ("5", 32), ("6", 64), ("7", 126), ("8A", 127), ("8B", 127),
          ("9A", 255), ("9B", 255)]
TRIM_BITS = [7, 8, 9]

# Trim row: for each unit of a bank, its (capm, plate) net, as in the netlist
# generator, with "TOP", "B" for the trim's own bottom net, or an inner node
BANK = [(0, [("1", "TOP"), ("1", "2"), ("3", "2"), ("3", "B")]),
        (1, [("1", "TOP"), ("1", "B")]),
        (2, [("TOP", "B")]),
        (3, [("TOP", "B"), ("TOP", "B")])]
UNDER_VIA = (-0.45, -0.25)

# The met4 shield starts 3 um above the trim row and met5 is slotted over it,
# to keep ground away from the inner nodes of the series stacks.
TRIM_SHIELD_GAP = 3.0
TRIM_SLOT = (-0.7, 2.3)

BUS_PITCH = 0.8
BUS_WIDTH = 0.4
VIA4_SIZE = 0.8
DUMMY = "D"


#------------------------------------------------------------------------------
# Placement
#------------------------------------------------------------------------------
def spread(counts, slots):
    """Largest-remainder sequence of labels, so that every label is spread
    evenly over the slots."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    sequence = []
    for slot in range(slots):
        name = max(counts, key=lambda n: counts[n] * (slot + 1) / total
                   - placed[n])
        placed[name] += 1
        sequence.append(name)
    return sequence


def binary_placement():
    """Group of every cell in the binary rows. Cells pair through the centre
    of the binary rows, so every group with an even count has its centroid
    there."""
    grid = [[None] * COLUMNS for _ in range(BINARY_ROWS)]

    def put(row, column, name, partner=None):
        grid[row][column] = name
        grid[BINARY_ROWS - 1 - row][COLUMNS - 1 - column] = partner or name

    # centre pair of rows, small groups nearest the centre
    centre = BINARY_ROWS // 2 - 1
    columns = sorted(range(COLUMNS), key=lambda c: (abs(c - 15.5), c))
    order = [("0", "T")] + [(g, None) for g in ["1", "2", "2"]]
    order += [("3", None)] * 4 + [("4", None)] * 8 + [("5", None)] * 16
    for column, (name, partner) in zip(columns, order):
        put(centre, column, name, partner)

    # next pair holds bit 6
    for column in range(COLUMNS):
        put(centre - 1, column, "6")

    # outer rows interleave the MSB groups
    counts = {"9A": 127, "9B": 127, "8A": 63, "8B": 63, "7": 63,
              "9A/9B": 1, "8A/8B": 1, DUMMY: 3}
    sequence = spread(counts, (centre - 1) * COLUMNS)
    for index, name in enumerate(sequence):
        row, column = divmod(index, COLUMNS)
        if "/" in name:
            first, second = name.split("/")
            put(row, column, first, second)
        else:
            put(row, column, name)
    return grid


def trim_placement():
    """Cells of the trim row: (kind, group, capm net, plate net) with
    kind 'unit' or 'dummy'."""
    cells = [("dummy", None, None, None)]
    for bit in TRIM_BITS:
        for index, units in BANK:
            group = f"R{bit}_{index}"

            def net(name):
                if name == "TOP":
                    return "TOP"
                return group if name == "B" else f"{group}_S{name}"
            for capm, plate in units:
                cells.append(("unit", group, net(capm), net(plate)))
        cells.append(("dummy", None, None, None))
    cells += [("dummy", None, None, None)] * (COLUMNS - len(cells))
    return cells


#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------
def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0],
                             datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


def merged(cell, layer, rectangles, holes=()):
    shapes = [gdstk.rectangle(a, b) for a, b in rectangles]
    cuts = [gdstk.rectangle(a, b) for a, b in holes]
    result = gdstk.boolean(shapes, cuts, "not", layer=layer[0],
                           datatype=layer[1]) if cuts else \
        gdstk.boolean(shapes, [], "or", layer=layer[0], datatype=layer[1])
    for polygon in result:
        cell.add(polygon)


def origin(row, column):
    return column * PITCH_X, row * PITCH_Y


#------------------------------------------------------------------------------
# Unit cells
#------------------------------------------------------------------------------
def unit_cells(library):
    unit = library.new_cell("capdac_unit")
    box(unit, CAPM, 0, 0, CAPM_SIZE, CAPM_SIZE)
    box(unit, MET3, *PLATE)

    # dummy: both plates to the shield above
    dummy = library.new_cell("capdac_dummy")
    dummy.add(gdstk.Reference(unit))
    box(dummy, VIA3, DUMMY_TOP_VIA[0], TOP_VIA[0], DUMMY_TOP_VIA[1], TOP_VIA[1])
    box(dummy, VIA3, SIDE_VIA[0], TOP_VIA[0], SIDE_VIA[1], TOP_VIA[1])
    return unit, dummy


#------------------------------------------------------------------------------
# One half
#------------------------------------------------------------------------------
def draw_half(library):
    half = library.new_cell("capdac_half")
    unit, dummy = unit_cells(library)
    grid = binary_placement()
    trims = trim_placement()

    top_rows = range(-1, TRIM_ROW + 2)
    columns = range(-1, COLUMNS + 1)
    tracks = {}
    top_vias, via2s = [], []
    met2, met4_top, met4_vss, keepout = [], [], [], []

    # cells
    for row in top_rows:
        for column in columns:
            x, y = origin(row, column)
            ring = row in (-1, TRIM_ROW + 1) or column in (-1, COLUMNS)
            if ring:
                group = DUMMY
            elif row == TRIM_ROW:
                group = trims[column][0]
            else:
                group = grid[row][column]
            if group in (DUMMY, "dummy"):
                half.add(gdstk.Reference(dummy, (x, y)))
                if row < TRIM_ROW:
                    met4_vss.append(((x + SHIELD[0], y + 0.835),
                                     (x + SIDE_VIA[1] + 0.07, y + 1.165)))
            else:
                half.add(gdstk.Reference(unit, (x, y)))
            if row < TRIM_ROW and not ring and group != DUMMY:
                tracks.setdefault(row, []).append((column, group))
                top_vias.append((x, y))

    # binary rows: one met2 track per group and row
    bus_x0 = (COLUMNS + 1) * PITCH_X + 0.6
    bus_names = [g for g, _ in GROUPS]
    bus_x = {g: bus_x0 + BUS_PITCH * i for i, g in enumerate(bus_names)}
    for row, members in tracks.items():
        names = sorted({g for _, g in members}, key=bus_names.index)
        assert len(names) <= len(TRACK_Y), (row, names)

        # Tracks near a plate edge couple to the top-plate strip where it
        # crosses the gap between rows, so five or fewer tracks keep to the
        # middle and take turns at each position.
        if len(names) <= len(TRACK_MIDDLE):
            turn = row % len(TRACK_MIDDLE)
            positions = TRACK_MIDDLE[turn:] + TRACK_MIDDLE[:turn]
        else:
            positions = TRACK_Y
        for group, offset in zip(names, positions):
            y = row * PITCH_Y + offset
            first = min(c for c, g in members if g == group)
            x_end = bus_x[group] + BUS_WIDTH
            met2.append(((first * PITCH_X + SIDE_VIA[0] - 0.1, y - TRACK_HALF),
                         (x_end, y + TRACK_HALF)))
            for column, g in members:
                if g == group:
                    x = column * PITCH_X
                    via2s.append((x + SIDE_VIA[0], y - 0.1))
            box(half, VIA1, bus_x[group] + 0.125, y - 0.075,
                bus_x[group] + 0.275, y + 0.075)

    # group buses on met1, labelled at the bottom end
    bus_bottom = -PITCH_Y - 3.0
    bus_top = (BINARY_ROWS - 1) * PITCH_Y + TRACK_Y[-1] + 0.5
    for group, x in bus_x.items():
        box(half, MET1, x, bus_bottom, x + BUS_WIDTH, bus_top)

    # trim row
    y_trim = TRIM_ROW * PITCH_Y
    strip_end = (TRIM_ROW - 1) * PITCH_Y + 2.3
    stub_top = (TRIM_ROW + 2) * PITCH_Y + 1.0
    stubs = {}
    for column, (kind, group, capm, plate) in enumerate(trims):
        x = column * PITCH_X
        if kind == "dummy":
            met4_vss.append(((x + SHIELD[0], y_trim + 0.835),
                             (x + SIDE_VIA[1] + 0.07, y_trim + PITCH_Y)))
            continue

        # top plate net
        if capm == "TOP":
            top_vias.append((x, y_trim))
            met4_top.append(((x + TOP_STRIP[0], strip_end - 0.1),
                             (x + TOP_STRIP[1], y_trim + CAPM_SIZE)))
        else:
            box(half, VIA3, x + TOP_VIA[0], y_trim + TOP_VIA[0],
                x + TOP_VIA[1], y_trim + TOP_VIA[1])
        if plate == "TOP":
            # The strip stops short of the capm, which is an inner node, and
            # meets the plate below it.
            box(half, VIA3, x + TOP_VIA[0], y_trim + UNDER_VIA[0],
                x + TOP_VIA[1], y_trim + UNDER_VIA[1])
            met4_top.append(((x + TOP_STRIP[0], strip_end - 0.1),
                             (x + TOP_STRIP[1], y_trim + UNDER_VIA[1] + 0.065)))

        # bottom net
        if plate == group:
            via2s.append((x + SIDE_VIA[0], y_trim + 1.7))
            stubs.setdefault(group, []).append(x + SIDE_VIA[0] - 0.05)

        # links to the next unit of the same stack
        if column + 1 >= len(trims) or trims[column + 1][1] != group:
            continue
        next_capm, next_plate = trims[column + 1][2], trims[column + 1][3]
        if capm == next_capm and capm != "TOP":
            met4_top.append(((x + TOP_VIA[0] - 0.065, y_trim + 0.835),
                             (x + PITCH_X + TOP_VIA[1] + 0.065, y_trim + 1.165)))
        elif plate == next_plate and plate not in ("TOP", group):
            box(half, MET3, x + PLATE[2] - 0.1, y_trim + 0.3,
                x + PITCH_X + PLATE[0] + 0.1, y_trim + 1.3)
        elif plate == next_capm:
            box(half, VIA3, x + SIDE_VIA[0], y_trim + TOP_VIA[0],
                x + SIDE_VIA[1], y_trim + TOP_VIA[1])
            met4_top.append(((x + SIDE_VIA[0] - 0.065, y_trim + 0.835),
                             (x + PITCH_X + TOP_VIA[1] + 0.065, y_trim + 1.165)))
    for group, xs in stubs.items():
        for x in xs:
            met2.append(((x, y_trim + 1.6), (x + 0.3, stub_top)))
        met2.append(((min(xs), stub_top - 0.3), (max(xs) + 0.3, stub_top)))

    # top plate: strips over the columns, bar below the bottom dummy row
    bar_y = (-PITCH_Y - 1.8, -PITCH_Y - 0.8)
    for column in range(COLUMNS):
        x = column * PITCH_X
        met4_top.append(((x + TOP_STRIP[0], bar_y[0]), (x + TOP_STRIP[1], strip_end)))
    met4_top.append(((TOP_STRIP[0], bar_y[0]),
                     ((COLUMNS - 1) * PITCH_X + TOP_STRIP[1], bar_y[1])))

    # Shield: met4 everywhere else, 0.4 um clear of the top-plate net. Beside
    # the strips it keeps 1.15 um away, which cuts the top plate's load to
    # ground and still leaves a strip wide enough for via4.
    left = -PITCH_X - 0.5
    right = COLUMNS * PITCH_X + PLATE[2] + 0.5
    bottom = bar_y[0] - 0.8
    top = (TRIM_ROW + 1) * PITCH_Y + PLATE[3] + 0.5
    for (x0, y0), (x1, y1) in met4_top:
        keepout.append(((x0 - 0.4, y0 - 0.4), (x1 + 0.4, y1 + 0.4)))
    for column in range(COLUMNS):
        x = column * PITCH_X
        keepout.append(((x + TOP_STRIP[0] - SHIELD_SPACE, bar_y[1] + 0.4),
                        (x + TOP_STRIP[1] + SHIELD_SPACE, strip_end + 0.4)))
    keepout.append(((TOP_STRIP[0] - 0.4, strip_end + 0.4),
                    ((COLUMNS - 1) * PITCH_X + SHIELD[0], y_trim + TRIM_SHIELD_GAP)))
    merged(half, MET4, [((left, bottom), (right, top))], keepout)
    merged(half, MET4, met4_top + met4_vss)

    # vias
    for x, y in top_vias:
        box(half, VIA3, x + TOP_VIA[0], y + TOP_VIA[0], x + TOP_VIA[1], y + TOP_VIA[1])
    for x, y in via2s:
        box(half, VIA2, x, y, x + 0.2, y + 0.2)
    for (x0, y0), (x1, y1) in met2:
        box(half, MET2, x0, y0, x1, y1)
    for column in range(-1, COLUMNS):
        x = column * PITCH_X + (SHIELD[0] + SHIELD[1]) / 2 - VIA4_SIZE / 2
        for row in range(-1, TRIM_ROW - 1, 4):
            y = row * PITCH_Y + 0.6
            box(half, VIA4, x, y, x + VIA4_SIZE, y + VIA4_SIZE)

    ports = {g: (bus_x[g] + BUS_WIDTH / 2, bus_bottom + 0.2) for g in bus_names}
    ports.update({g: (xs[0] + 0.15, stub_top - 0.15) for g, xs in stubs.items()})
    ports["TOP"] = (PITCH_X * COLUMNS / 2, sum(bar_y) / 2)
    ports["VSS"] = (left + 1.0, top - 1.0)
    extent = (left, bus_bottom, bus_x0 + BUS_PITCH * len(bus_names), stub_top)
    return half, ports, extent, (bottom, top)


#------------------------------------------------------------------------------
# Top cell
#------------------------------------------------------------------------------
def build():
    library = gdstk.Library("capdac", unit=1e-6, precision=5e-9)
    top = library.new_cell("capdac")
    half, ports, extent, (bottom, top_y) = draw_half(library)
    width = extent[2] - extent[0] + 4.0
    top.add(gdstk.Reference(half, (0, 0)))
    top.add(gdstk.Reference(half, (width, 0)))
    y_trim = TRIM_ROW * PITCH_Y
    slots = [((offset - 0.5, y_trim + TRIM_SLOT[0]),
              (offset + (COLUMNS - 1) * PITCH_X + PLATE[2] + 0.5, y_trim + TRIM_SLOT[1]))
             for offset in (0.0, width)]
    merged(top, MET5, [((extent[0], bottom), (extent[2] + width, top_y))], slots)

    for side, offset in (("P", 0.0), ("N", width)):
        for name, (x, y) in ports.items():
            if name == "VSS":
                continue
            port = f"TOP{side}" if name == "TOP" else f"B{side}_{name}"
            layer = {"TOP": MET4_LABEL}.get(name)
            if layer is None:
                layer = MET2_LABEL if name.startswith("R") else MET1_LABEL
            label(top, layer, port, x + offset, y)
    label(top, MET5_LABEL, "VSS", *ports["VSS"])
    box(top, BOUNDARY, extent[0], extent[1], extent[2] + width, extent[3])
    return library


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/capdac.gds")
    parser.add_argument("--png", help="also render the layout to this PNG")
    options = parser.parse_args()
    library = build()
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    print(f"wrote {out}")

    if options.png:
        script = Path(__file__).with_name("capdac_png.py")
        subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"gds={out}",
                        "-rd", f"png={options.png}"], check=True)
        print(f"wrote {options.png}")


if __name__ == "__main__":
    main()
