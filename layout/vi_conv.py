# vi_conv layout: one device row under a Metal3 net channel, resistors and MIMs above
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("vi_conv")


def layer(number, datatype=0):
    return layout.layer(number, datatype)


GATPOLY, CONT, NWELL, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (
    layer(5), layer(6), layer(31), layer(8), layer(19), layer(10), layer(29), layer(30), layer(49), layer(50),
    layer(66), layer(67))
TOPVIA1, TOPMETAL1 = layer(125), layer(126)
PIN = {METAL3: layer(30, 2)}


def box(target, x1, y1, x2, y2):
    top.shapes(target).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(target, x, y, half):
    box(target, x - half, y - half, x + half, y + half)


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


# Every net has one Metal3 track in the channel; devices reach it on Metal2 from below,
# resistors and MIMs on Metal4 from above.
# The hold and store tracks lie between the quiet rails, far from the phase lines, so that
# az's edges couple into none of them.
NETS = ["vo", "vi_store", "vi_hold", "fb_hold", "fb_store", "vss", "vi", "vi_gate", "sense", "fb", "ibias", "ptail",
        "pcasc", "dcasc", "ncasc", "common", "null_common", "left", "right", "left_low", "right_low", "fold_low",
        "fold", "fold_mid", "up_low", "gate", "down_low", "zero", "src_g", "src_g_d", "src_o", "src_o_d", "out",
        "en", "az", "az_n", "az_p", "az_b", "az_d"]
PORTS = ["vi", "ibias", "en", "az", "out", "fb", "sense", "vo", "vss"]
TRACK_PITCH = 0.6
ROW_TOP = 8.5
CHANNEL_BOTTOM = ROW_TOP + 3.0
track_y = {net: CHANNEL_BOTTOM + i * TRACK_PITCH for i, net in enumerate(NETS)}
CHANNEL_TOP = CHANNEL_BOTTOM + len(NETS) * TRACK_PITCH
reach = {net: [] for net in NETS}


def drop(net, x, y_from):
    """Metal2 from a via1 pad at (x, y_from) up to the net's track."""
    y = track_y[net]
    square(METAL1, x, y_from, 0.15)
    square(VIA1, x, y_from, 0.095)
    box(METAL2, x - 0.1, y_from - 0.145, x + 0.1, y + 0.145)
    square(METAL2, x, y_from, 0.145)
    square(METAL2, x, y, 0.145)
    square(VIA2, x, y, 0.095)
    square(METAL3, x, y, 0.145)
    reach[net].append(x)


def rise(net, x, y_from):
    """Metal4 from a via3 pad at (x, y_from) down to the net's track."""
    y = track_y[net]
    box(METAL4, x - 0.15, y - 0.2, x + 0.15, y_from + 0.2)
    square(VIA3, x, y, 0.095)
    square(METAL3, x, y, 0.2)
    reach[net].append(x)


def stack_m1_to_m4(x, y):
    for metal, cut in ((METAL1, VIA1), (METAL2, VIA2), (METAL3, VIA3)):
        square(metal, x, y, 0.2)
        square(cut, x, y, 0.095)
    square(METAL4, x, y, 0.2)


def stack_m5_to_m4(x, y):
    square(METAL5, x, y, 0.25)
    square(VIA4, x, y, 0.095)
    square(METAL4, x, y, 0.25)


def mos(kind, drain, gate, source, width, length, fingers, x):
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width * fingers:.3f}u", "l": f"{length:.3f}u",
                                                  "ng": str(fingers)})
    y0 = ROW_TOP - width
    place(cell, x, y0)
    pitch = length + 0.38
    strips = [x + 0.15 + k * pitch for k in range(fingers + 1)]
    for k, strip in enumerate(strips):
        drop(source if k % 2 == 0 else drain, strip, y0 + 0.25)
    # gate bar below the active, contact well beyond the last strip
    # The gap keeps the gate's Metal2 off the drain's: the hold switches' az edge would
    # otherwise couple into the held nodes.
    right = strips[-1] + 1.2
    box(GATPOLY, x + 0.34, y0 - 0.5, right + 0.5, y0 - 0.14)
    for k in range(fingers):
        box(GATPOLY, x + 0.34 + k * pitch, y0 - 0.5, x + 0.34 + k * pitch + length, y0)
    box(CONT, right + 0.17, y0 - 0.4, right + 0.33, y0 - 0.24)
    box(METAL1, right + 0.1, y0 - 0.47, right + 0.45, y0 - 0.17)
    box(METAL1, right + 0.1, y0 - 0.47, right + 0.45, y0 + 0.4)
    drop(gate, right + 0.275, y0 + 0.25)
    return right + 1.6


# transistors by well: (name, drain, gate, source, finger width, l, fingers)
# Matched pairs are split into parallel single fingers in ABBA order.
PMOS_GROUPS = [
    ("vo", [
        ("bias_ptail", "ptail", "ptail", "vo", 2, 2, 1),
        ("bias_pcasc", "pcasc", "pcasc", "vo", 1, 2, 1),
        ("bias_pdcasc", "dcasc", "dcasc", "vo", 0.5, 4, 1),
        ("bias_ncasc_src", "ncasc", "ptail", "vo", 2, 2, 1),
        ("tail", "common", "ptail", "vo", 2, 2, 1),
        ("null_tail", "null_common", "ptail", "vo", 2, 2, 1),
        ("fold_pcasc", "fold", "pcasc", "fold_mid", 4, 0.5, 1),
        ("fold_pdiode", "fold_mid", "fold", "vo", 2, 1, 1),
        ("out_up", "up_low", "fold", "vo", 2, 1, 1),
        ("out_up", "up_low", "fold", "vo", 2, 1, 1),
        ("fold_pdiode", "fold_mid", "fold", "vo", 2, 1, 1),
        ("out_up_casc", "gate", "pcasc", "up_low", 4, 0.5, 1),
        ("drive", "src_g_d", "gate", "src_g", 4, 4, 1),
        ("copy", "src_o_d", "gate", "src_o", 4, 4, 1),
        ("copy", "src_o_d", "gate", "src_o", 4, 4, 1),
        ("drive", "src_g_d", "gate", "src_g", 4, 4, 1),
        ("drive_casc", "fb", "dcasc", "src_g_d", 2, 0.5, 8),
        ("copy_casc", "out", "dcasc", "src_o_d", 2, 0.5, 8),
        ("off_gate", "gate", "en", "vo", 0.5, 0.13, 1),
        ("phase1_p", "az_n", "az", "vo", 1, 0.13, 1),
        ("phase2_p", "az_p", "az_n", "vo", 1, 0.13, 1),
        ("phase3_p", "az_b", "az_p", "vo", 1, 0.13, 1),
        ("phase4_p", "az_d", "az_b", "vo", 1, 0.13, 1),
    ]),
    ("common", [
        ("input_vi", "left", "vi_gate", "common", 2, 1, 1),
        ("input_fb", "right", "sense", "common", 2, 1, 1),
        ("input_fb", "right", "sense", "common", 2, 1, 1),
        ("input_vi", "left", "vi_gate", "common", 2, 1, 1),
    ]),
    ("null_common", [
        ("null_vi", "left", "vi_hold", "null_common", 2, 1, 1),
        ("null_fb", "right", "fb_hold", "null_common", 2, 1, 1),
        ("null_fb", "right", "fb_hold", "null_common", 2, 1, 1),
        ("null_vi", "left", "vi_hold", "null_common", 2, 1, 1),
    ]),
]
NMOS = [
    ("bias_diode", "ibias", "ibias", "vss", 1, 2, 1),
    ("bias_tail", "ptail", "ibias", "vss", 1, 2, 1),
    ("bias_casc", "pcasc", "ibias", "vss", 1, 2, 1),
    ("bias_dcasc", "dcasc", "ibias", "vss", 1, 2, 1),
    ("bias_ncasc", "ncasc", "ncasc", "vss", 0.5, 4, 1),
    ("load_left_casc", "left", "ncasc", "left_low", 2, 0.5, 1),
    ("load_right_casc", "right", "ncasc", "right_low", 2, 0.5, 1),
    ("fold_casc", "fold", "ncasc", "fold_low", 2, 0.5, 1),
    ("out_down_casc", "gate", "ncasc", "down_low", 2, 0.5, 1),
    ("load_left", "left_low", "left", "vss", 2, 1, 1),
    ("load_right", "right_low", "right", "vss", 2, 1, 1),
    ("out_down", "down_low", "right", "vss", 2, 1, 1),
    ("fold_left", "fold_low", "left", "vss", 2, 1, 1),
    ("select_vi", "vi_gate", "az_b", "vi", 0.5, 0.13, 1),
    ("select_sense", "vi_gate", "az_d", "sense", 0.5, 0.13, 1),
    ("hold_vi", "vi_hold", "az_p", "vi", 0.3, 0.13, 1),
    ("hold_fb", "fb_hold", "az_p", "sense", 0.3, 0.13, 1),
    ("phase1_n", "az_n", "az", "vss", 0.5, 0.13, 1),
    ("phase2_n", "az_p", "az_n", "vss", 0.5, 0.13, 1),
    ("phase3_n", "az_b", "az_p", "vss", 0.5, 0.13, 1),
    ("phase4_n", "az_d", "az_b", "vss", 0.5, 0.13, 1),
]

ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
ptap = layout.create_cell("ptap1", "SG13_dev", {})
TAP_Y = ROW_TOP - 7.0


def taps(cell, net, start, ends):
    """Taps under the devices, 2 um apart at least, on one Metal1 rail joined to the net at the left."""
    spot = start
    for end in ends:
        if end - 1.3 >= spot:
            place(cell, end - 1.3, TAP_Y)
            spot = end + 2.0
    box(METAL1, start - 1.5, TAP_Y + 0.15, ends[-1] - 0.2, TAP_Y + 0.6)
    drop(net, start - 1.2, TAP_Y + 0.375)


x = 0.0
for bulk, devices in PMOS_GROUPS:
    start, ends = x, []
    for name, drain, gate, source, width, length, fingers in devices:
        x = mos("pmos", drain, gate, source, width, length, fingers, x)
        ends.append(x)
    # one well for the group, tapped on its bulk net
    box(NWELL, start - 2.2, TAP_Y - 0.6, x + 0.4, ROW_TOP + 0.6)
    taps(ntap, bulk, start, ends)
    x += 5.0

nmos_start, ends = x, []
for name, drain, gate, source, width, length, fingers in NMOS:
    x = mos("nmos", drain, gate, source, width, length, fingers, x)
    ends.append(x)
taps(ptap, "vss", nmos_start, ends)

# resistors: equal rppd segments in series, a dummy at each end of the 2 um block
# The hold isolation resistors need no precision: narrow bars after the block.
SEGMENTS = [
    ("vss", "vss", 2.0, [77.25]),
    ("src_g", "vo", 2.0, [77.25, 77.25]),
    ("src_o", "vo", 2.0, [77.25, 77.25]),
    ("zero", "vo", 2.0, [77.33, 77.34, 77.33]),
    ("fb", "vss", 2.0, [75.55] * 8),
    ("vss", "vss", 2.0, [77.25]),
    ("vi_hold", "vi_store", 0.5, [75.0] * 4),
    ("fb_hold", "fb_store", 0.5, [75.0] * 4),
]
BAR_GAP = 1.2
RES_BOTTOM = CHANNEL_TOP + 3.0
x = 2.0
for first, last, width, lengths in SEGMENTS:
    dummy = first == last
    count = len(lengths)
    pitch = width + BAR_GAP
    middle = width / 2
    for k, length in enumerate(lengths):
        cell = layout.create_cell("rppd", "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "b": "0"})
        place(cell, x, RES_BOTTOM)
        low, high = RES_BOTTOM - 0.28, RES_BOTTOM + length + 0.28
        if dummy:
            box(METAL1, x + 0.02, low - 0.15, x + 0.5, high + 0.15)
            stack_m1_to_m4(x + middle, low)
            rise("vss", x + middle, low)
        else:
            if k == 0:
                stack_m1_to_m4(x + middle, low)
                rise(first, x + middle, low)
            if k == count - 1:
                end_y = high if count % 2 else low
                stack_m1_to_m4(x + middle, end_y)
                rise(last, x + middle, end_y)
            else:
                joint = high if k % 2 == 0 else low
                box(METAL1, x + 0.02, joint - 0.15, x + pitch + width - 0.02, joint + 0.15)
        x += pitch
    x += 0.4

# MIMs: top plate on TopMetal1 to a Metal5 island, bottom plate tab; both down on Metal4
CAPS = [("gate", "zero", 16.0), ("vi_store", "vss", 16.0), ("fb_store", "vss", 16.0)]
x += 4.0
for plate_top, plate_bottom, side in CAPS:
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
    y0 = RES_BOTTOM + 6.0
    place(cell, x, y0)
    # bottom plate tab to the left of the plate, below it
    box(METAL5, x - 0.6, y0 - 3.0, x + 2.0, y0)
    stack_m5_to_m4(x + 0.7, y0 - 2.2)
    rise(plate_bottom, x + 0.7, y0 - 2.2)
    # top plate out to the right, onto a Metal5 island
    island = x + side + 3.0
    box(TOPMETAL1, x + side - 2.0, y0 + 2.0, island + 2.0, y0 + 4.0)
    box(METAL5, island - 0.2, y0 + 1.8, island + 2.2, y0 + 4.2)
    box(TOPVIA1, island + 0.3, y0 + 2.5, island + 0.72, y0 + 2.92)
    box(TOPVIA1, island + 1.14, y0 + 2.5, island + 1.56, y0 + 2.92)
    stack_m5_to_m4(island + 1.0, y0 + 3.7)
    rise(plate_top, island + 1.0, y0 + 3.7)
    x = island + 5.0

# tracks, and the ports labelled on them at the left end
for net in NETS:
    if not reach[net]:
        continue
    y = track_y[net]
    left = min(reach[net]) - 0.2
    right = max(reach[net]) + 0.2
    if net in PORTS:
        left = -3.0
    box(METAL3, left, y - 0.1, right, y + 0.1)
    if net in PORTS:
        box(PIN[METAL3], left, y - 0.1, left + 1.0, y + 0.1)
        top.shapes(PIN[METAL3]).insert(pya.DText(net, pya.DTrans(left + 0.5, y)))

layout.write(out)
