# cls_array layout: common-centroid MIM array, bit switches and reset switch
import pya

# Core of the array, top row first: the bit of each unit, D for a dummy. Every bit is
# point-symmetric about the centre.
PATTERN = [
    "54255245",
    "54355345",
    "54355345",
    "54155D45",
    "54055145",
    "54355345",
    "54355345",
    "54255245",
]
SIZE = len(PATTERN) + 2
PITCH = 14.0
# A 7.0 um unit is 73.5 fF of MIM; its edges add about 3 fF in the extracted array,
# a step of about 76.5 fF, under 1% of C(31) at every corner.
UNIT_SIDE = 7.0
UNIT = f"{UNIT_SIDE}u"
UNIT_CENTRE = UNIT_SIDE / 2
EDGE = UNIT_SIDE + 0.6

# The bottom plates all carry CLS, and each bit is a top plate on TopMetal2 lines: a
# floating (off) top plate then sees little but its own units. Whatever else a unit
# sees must be the same for every unit, or the steps depend on the code: a step is
# 2^k units of one bit less 2^k - 1 units of the others, so 0.3 fF more on each unit
# of bit 4 moves its step by 5 fF. Bits 5 and 4 fill whole columns, the wide pitch
# keeps the sidewall coupling of the top plates small, and no two lines of different
# bits run side by side closer than 5 um. The two gaps beside the middle columns are
# wider by WIDE_GAP for the lines of bits 0, 1 and 2.
WIDE_GAP = 28.0
MIDDLE = (3, SIZE - 4)

# lines in the middle columns, x from the column: (bit, column) -> x
MIDDLE_LINES = {(3, 3): 1.81, (2, 3): 12.26, (0, 3): 21.26, (1, 3): 30.26,
                (3, 6): 5.41, (2, 6): -5.04, (1, 6): -14.04}

# Each line has its own switch right under it (0.3 um of width a unit), so no bus of a
# bit runs under the array and every segment of a bit floats on its own when off.
SWITCH_WIDTH_PER_UNIT = 0.3
RESET_X = 152.0
STACK_Y = -6.0
SWITCH_Y = -12.0
RAIL = (-13.6, -13.0)
GATE_BUS_TOP = -15.6
FIXED_SIDE = 23.3
VSS_X = -4.5

# Trim of the floor, set from extracted runs so that a unit of every bit comes out the
# same: the share of each gap line's length, from its top, over solid floor (CLS if
# positive, vss if negative), and the bits whose lines have vss floor between units.
FLOOR_SHARE = {0: -1.0, 1: 0.3, 2: 1.0}
GROUND_UNDER_LINES = (4, 5)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("cls_array")


def layer(number, datatype=0):
    return layout.layer(number, datatype)


GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (
    layer(5), layer(6), layer(8), layer(19), layer(10), layer(29), layer(30), layer(49), layer(50),
    layer(66), layer(67))
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = layer(125), layer(126), layer(133), layer(134)
PIN = {METAL1: layer(8, 2), METAL2: layer(10, 2), METAL3: layer(30, 2)}


def box(target, x1, y1, x2, y2):
    top.shapes(target).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def snap(value):
    return round(value / 0.005) * 0.005


def via(cut, x, y, size=0.19):
    x, y = snap(x), snap(y)
    box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_array(cut, x1, y1, x2, y2, size=0.19, space=0.29):
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    count_x = int((x2 - x1 - size) / (size + space)) + 1
    count_y = int((y2 - y1 - size) / (size + space)) + 1
    start_x = snap((x1 + x2 - (count_x * size + (count_x - 1) * space)) / 2)
    start_y = snap((y1 + y2 - (count_y * size + (count_y - 1) * space)) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * (size + space)
            y = start_y + j * (size + space)
            box(cut, x, y, x + size, y + size)


def label(target, text, x1, y1, x2, y2):
    box(PIN[target], x1, y1, x2, y2)
    box(target, x1, y1, x2, y2)
    top.shapes(PIN[target]).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def column_x(column):
    return column * PITCH + WIDE_GAP * ((column > MIDDLE[0]) + (column >= MIDDLE[1]))


def gate_bus_y(bit):
    return GATE_BUS_TOP - bit * 1.2


def stack(x, y, bottom_metal, top_via, top_via_size, top_via_space):
    """Pads and vias from Metal5 (entered through top_via) down to bottom_metal, centred at x, y."""
    x1, y1, x2, y2 = x - 1.1, y - 0.8, x + 1.1, y + 0.8
    if top_via is not None:
        via_array(top_via, x1 + 0.4, y1 + 0.3, x2 - 0.4, y2 - 0.3, top_via_size, top_via_space)
    for metal, cut in ((METAL5, VIA4), (METAL4, VIA3), (METAL3, VIA2), (METAL2, VIA1)):
        box(metal, x1, y1, x2, y2)
        if metal == bottom_metal:
            break
        via_array(cut, x1 + 0.3, y1 + 0.3, x2 - 0.3, y2 - 0.3)


# units
unit_cell = layout.create_cell("cmim", "SG13_dev", {"w": UNIT, "l": UNIT})
plate = unit_cell.dbbox_per_layer(TOPMETAL1)
bits = {}
for row in range(SIZE):
    for column in range(SIZE):
        place(unit_cell, column_x(column), row * PITCH)
        if 0 < row < SIZE - 1 and 0 < column < SIZE - 1:
            mark = PATTERN[SIZE - 2 - row][column - 1]
            if mark != "D":
                bits[(column, row)] = int(mark)

# CLS: the bottom plates, a band under the bottom ring row and Metal5 stripes between
# the units, with vss stripes between them. A line or a plate edge over the gaps then
# loads its bit about as much towards CLS as towards ground, two shares that move the
# steps in opposite directions. The floor adds about 3 pF from CLS to vss to C(0).
sheet_right = column_x(SIZE - 1) + EDGE
sheet_top = (SIZE - 1) * PITCH + EDGE
dbu = layout.dbu
floor = pya.Region()


def floor_box(x1, y1, x2, y2):
    floor.insert(pya.DBox(x1, y1, x2, y2).to_itype(dbu))


floor_box(-0.6, -2.6, sheet_right, -0.6)
keep_out = pya.Region()
for row in range(SIZE):
    for column in range(SIZE):
        keep_out.insert(pya.DBox(column_x(column) - 0.9, row * PITCH - 0.9,
                                 column_x(column) + EDGE + 0.3, row * PITCH + EDGE + 0.3).to_itype(dbu))
for column in range(1, SIZE - 1):
    for row in range(1, SIZE - 1):
        if (column, row) not in bits:
            x, y = column_x(column), row * PITCH
            floor_box(x + 1.5, y + UNIT_SIDE, x + 5.7, y + 9.6)
            keep_out.insert(pya.DBox(x + 1.2, y + UNIT_SIDE, x + 6.0, y + 9.9).to_itype(dbu))
keep_out.merge()
ground_stripes = []
ground_patches = pya.Region()
y = -0.6
while y + 2.4 <= sheet_top:
    floor_box(-2.4, y, sheet_right + 0.9, y + 0.9)
    ground_stripes.append(pya.DBox(-0.1, y + 1.2, sheet_right - 1.5, y + 2.1).to_itype(dbu))
    box(METAL4, -3.6, y + 1.2, sheet_right - 1.5, y + 2.1)
    y += 2.4
stripes_top = y

# floor trim
for (bit, column), offset in MIDDLE_LINES.items():
    line = column_x(column) + offset
    share = FLOOR_SHARE.get(bit, 0.0)
    rows = [r for (c, r), b in bits.items() if b == bit and c == column]
    top_y = max(rows) * PITCH + UNIT_CENTRE
    if share != 0 and not plate.left + 0.95 <= offset <= plate.right - 0.95:
        bottom_y = top_y - abs(share) * (top_y + 0.6)
        patch = pya.DBox(line - 2.0, bottom_y, line + 2.0, top_y)
        keep_out.insert(patch.enlarged(pya.DVector(0.3, 0.3)).to_itype(dbu))
        if share > 0:
            floor_box(patch.left, patch.bottom, patch.right, patch.top)
        else:
            ground_patches.insert(patch.to_itype(dbu))
for column in range(1, SIZE - 1):
    if column in MIDDLE or bits[(column, 1)] not in GROUND_UNDER_LINES:
        continue
    x = column_x(column) + UNIT_CENTRE
    for row in range(1, SIZE - 2):
        patch = pya.DBox(x - 2.0, row * PITCH + EDGE + 0.3, x + 2.0, (row + 1) * PITCH - 0.9)
        keep_out.insert(patch.enlarged(pya.DVector(0.3, 0.3)).to_itype(dbu))
        ground_patches.insert(patch.to_itype(dbu))
keep_out.merge()
ground = pya.Region()
for stripe in ground_stripes:
    blocked = pya.Region()
    for piece in (keep_out & pya.Region(stripe)).each():
        blocked.insert(pya.Box(piece.bbox().left, stripe.bottom, piece.bbox().right, stripe.top))
    ground += pya.Region(stripe) - blocked
for patch in ground_patches.each():
    area = patch.bbox().to_dtype(dbu)
    top.shapes(METAL5).insert(patch)
    row_y = -0.6
    while row_y + 2.4 <= stripes_top:
        if area.bottom + 0.2 < row_y + 1.65 < area.top - 0.2:
            for x in (area.left + 1.0, area.center().x, area.right - 1.0):
                via(VIA4, x, row_y + 1.65)
        row_y += 2.4
for piece in ground.each():
    area = piece.bbox().to_dtype(dbu)
    if area.width() < 1.0 or area.height() < 0.4:
        continue
    top.shapes(METAL5).insert(piece)
    count = max(1, int(area.width() / 5.0))
    for k in range(count):
        via(VIA4, area.left + (k + 0.5) * area.width() / count, area.center().y)
box(METAL4, -3.6, -5.8, -2.6, stripes_top)
floor_box(-2.4, -2.6, -1.5, stripes_top)
floor_box(sheet_right, -2.6, sheet_right + 0.9, stripes_top)
# unit bottom plates are part of the floor; closing it removes notches under 0.3 um
for row in range(SIZE):
    for column in range(SIZE):
        floor_box(column_x(column) - 0.6, row * PITCH - 0.6, column_x(column) + EDGE, row * PITCH + EDGE)
floor -= ground_patches.sized(300)
top.shapes(METAL5).insert(floor.merged().sized(150).sized(-150))

# bottom ring row: dummies, top plate tied to the sheet below the unit
for column in range(SIZE):
    x = column_x(column)
    box(TOPMETAL1, x + plate.left, -2.2, x + plate.right, plate.top)
    via_array(TOPVIA1, x + 2.0, -2.0, x + 5.2, -1.0, 0.42, 0.42)

# middle dummy: top plate tied to the sheet in the row gap above it
for column in range(1, SIZE - 1):
    for row in range(1, SIZE - 1):
        if (column, row) not in bits:
            x, y = column_x(column), row * PITCH
            box(TOPMETAL1, x + plate.left, y + plate.bottom, x + plate.right, y + 9.6)
            via_array(TOPVIA1, x + 2.0, y + 8.2, x + 5.2, y + 9.2, 0.42, 0.42)

# rest of the ring: fixed units, top plates joined on TopMetal1 to vss
for row in range(1, SIZE):
    for column in (0, SIZE - 1):
        x, y = column_x(column), row * PITCH
        if row < SIZE - 1:
            box(TOPMETAL1, x + 2.6, y + plate.top - 0.5, x + 4.6, y + PITCH + plate.bottom + 0.5)
for column in range(SIZE - 1):
    y = (SIZE - 1) * PITCH
    box(TOPMETAL1, column_x(column) + plate.right - 0.5, y + 2.6, column_x(column + 1) + plate.left + 0.5, y + 4.6)
box(TOPMETAL1, VSS_X - 1.5, PITCH + 2.6, plate.left + 0.5, PITCH + 4.6)
box(TOPMETAL1, VSS_X - 1.5, -6.0, VSS_X + 1.5, PITCH + 4.6)
stack(VSS_X, -5.0, METAL2, TOPVIA1, 0.42, 0.42)

# units of the middle columns reach the lines in the wide gaps
for (bit, column), offset in MIDDLE_LINES.items():
    if plate.left + 0.95 <= offset <= plate.right - 0.95:
        continue
    x = column_x(column)
    line = x + offset
    for row in [r for (c, r), b in bits.items() if c == column and b == bit]:
        y = row * PITCH
        if offset > 0:
            box(TOPMETAL1, x + plate.right - 0.5, y + plate.bottom, line + 0.95, y + plate.top)
        else:
            box(TOPMETAL1, line - 0.95, y + plate.bottom, x + plate.left + 0.5, y + plate.top)

# bit lines on TopMetal2, each down to its switch
lines = []
for column in range(1, SIZE - 1):
    if column in MIDDLE:
        continue
    bit = bits[(column, 1)]
    lines.append((bit, column_x(column) + UNIT_CENTRE, [r for (c, r) in bits if c == column]))
for (bit, column), offset in MIDDLE_LINES.items():
    rows = [r for (c, r), b in bits.items() if b == bit and c == column]
    lines.append((bit, column_x(column) + offset, rows))
for bit, x, rows in lines:
    box(TOPMETAL2, x - 1.0, STACK_Y - 1.0, x + 1.0, max(rows) * PITCH + UNIT_CENTRE + 1.0)
    via(TOPVIA2, x, STACK_Y, 0.9)
    for row in rows:
        via(TOPVIA2, x, row * PITCH + UNIT_CENTRE, 0.9)
    box(TOPMETAL1, x - 1.1, STACK_Y - 1.0, x + 1.1, STACK_Y + 1.0)
    stack(x, STACK_Y, METAL2, TOPVIA1, 0.42, 0.42)


def switch(width, fingers, x0):
    """An NMOS to vss at x0; returns the x and the bottom of its drain strap and the x of its gate stub."""
    cell = layout.create_cell("nmos", "SG13_dev", {"w": width, "l": "0.13u", "ng": str(fingers)})
    place(cell, x0, SWITCH_Y)
    place(tap_cell, x0 - 1.3, RAIL[0] - 0.09)
    finger = float(width[:-1]) / fingers
    right_edge = x0 + fingers * 0.51 + 0.3
    strips = [x0 + 0.15 + k * 0.51 for k in range(fingers + 1)]
    bottom, top_y = SWITCH_Y, SWITCH_Y + finger
    for k, centre in enumerate(strips):
        if k % 2 == 0:
            box(METAL1, centre - 0.08, RAIL[1], centre + 0.08, bottom + 0.1)
        else:
            box(METAL1, centre - 0.08, top_y - 0.1, centre + 0.08, top_y + 0.55)
    drain_strips = strips[1::2]
    strap = (top_y + 0.25, top_y + 0.55)
    box(METAL1, min(drain_strips) - 0.2, strap[0], max(drain_strips) + 0.2, strap[1])
    drain_x = drain_strips[len(drain_strips) // 2]
    via(VIA1, drain_x, sum(strap) / 2)
    # gate: poly bar under the fingers to a contact beyond the last diffusion
    box(GATPOLY, x0 + 0.34, bottom - 0.5, right_edge + 0.56, bottom - 0.14)
    via(CONT, right_edge + 0.38, bottom - 0.32, size=0.16)
    box(METAL1, right_edge + 0.25, bottom - 0.45, right_edge + 0.65, bottom - 0.19)
    via(VIA1, right_edge + 0.425, bottom - 0.32)
    return drain_x, strap[0], right_edge + 0.425


tap_cell = layout.create_cell("ptap1", "SG13_dev", {})
gates = {}
for bit, x, rows in lines:
    units = len(rows)
    width = SWITCH_WIDTH_PER_UNIT * units
    fingers = 2 if units == 8 else 1
    drain_x, strap_bottom, gate_x = switch(f"{width:g}u", fingers, x - 0.66)
    box(METAL2, drain_x - 0.15, strap_bottom, drain_x + 0.15, STACK_Y)
    box(METAL2, gate_x - 0.15, SWITCH_Y - 0.17, gate_x + 0.15, gate_bus_y(bit) - 0.2)
    via(VIA2, gate_x, gate_bus_y(bit))
    gates.setdefault(bit, []).append(gate_x)
for bit, xs in gates.items():
    box(METAL3, min(xs) - 0.3, gate_bus_y(bit) - 0.2, max(xs) + 0.3, gate_bus_y(bit) + 0.2)
    label(METAL3, f"t{bit}", min(xs) - 0.3, gate_bus_y(bit) - 0.2, min(xs) + 0.3, gate_bus_y(bit) + 0.2)

# CLS down from the sheet to the reset switch
x, strap_bottom, gate_x = switch("5u", 2, RESET_X)
box(METAL2, gate_x - 0.15, SWITCH_Y - 0.17, gate_x + 0.15, RAIL[0] - 1.0)
label(METAL2, "rst", gate_x - 0.15, RAIL[0] - 1.6, gate_x + 0.15, RAIL[0] - 1.0)
box(METAL5, sheet_right - 3.0, -2.6, x + 1.1, -0.6)
stack(x, -1.6, METAL2, None, 0, 0)
box(METAL2, x - 0.15, strap_bottom, x + 0.15, -1.6)
label(METAL2, "cls", x - 1.1, -2.4, x + 1.1, -0.8)

# fixed part: bottom plate on the sheet, top plate joined to the ring's vss
fixed_cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{FIXED_SIDE}u", "l": f"{FIXED_SIDE}u"})
fixed_x = sheet_right + 4.0
fixed_y = (SIZE - 1) * PITCH + UNIT_SIDE - FIXED_SIDE
place(fixed_cell, fixed_x, fixed_y)
fixed_plate = fixed_cell.dbbox_per_layer(TOPMETAL1)
box(METAL5, sheet_right - 0.5, fixed_y, fixed_x, fixed_y + FIXED_SIDE)
box(TOPMETAL1, column_x(SIZE - 1) + plate.right - 0.5, (SIZE - 1) * PITCH + 2.6,
    fixed_x + fixed_plate.left + 1.0, (SIZE - 1) * PITCH + 4.6)

# vss: rail with substrate taps, joined to the ring's stack
place(tap_cell, VSS_X + 1.5, RAIL[0] - 0.09)
box(METAL1, VSS_X - 1.0, RAIL[0], max([RESET_X] + [x for bit, x, rows in lines]) + 2.5, RAIL[1])
label(METAL1, "vss", VSS_X - 1.0, RAIL[0], VSS_X + 1.0, RAIL[1])
box(METAL2, VSS_X - 0.15, RAIL[0] + 0.05, VSS_X + 0.15, -5.0)
via(VIA1, VSS_X, sum(RAIL) / 2)

layout.write(out)
