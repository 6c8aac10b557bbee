# cmp_az layout: one device row under a Metal3 net channel, MIMs above and below
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("cmp_az")


def layer(number, datatype=0):
    return layout.layer(number, datatype)


GATPOLY, CONT, NWELL, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (
    layer(5), layer(6), layer(31), layer(8), layer(19), layer(10), layer(29), layer(30), layer(49), layer(50),
    layer(66), layer(67))
TOPVIA1, TOPMETAL1 = layer(125), layer(126)
PIN = {METAL3: layer(30, 2)}


def snap(value):
    return round(value / 0.005) * 0.005


def box(target, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    top.shapes(target).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(target, x, y, half):
    box(target, x - half, y - half, x + half, y + half)


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


# Every net has one Metal3 track in the channel; devices reach it on Metal2 from below,
# MIMs on Metal4 from above.
# out1, gate2, mirror1 and out2 take the lowest tracks, with free slots (None) between
# them: they move on each decision, and their capacitance sets the delay. The sidewall
# term dominates it, so spacing counts for more than length. out1 and gate2 move
# together (the coupling MIM joins them), but out2 is kept apart from both, as stage 2
# multiplies what couples into it. The held nodes (sample, gate) lie between quiet
# nets: a switching neighbour would add its own step to the stored offset.
NETS = ["out1", "gate2", None, None, "mirror1", None, None, "out2", None, None, "vss", "vo", "tail1", "ibias",
        "sample", "gate", "common", "bias_off", "mid", "plate", "ref", "sig", "sel_n", "sel_p", "sel", "th", "th_n",
        "mid2", "stage2_source", "park_out2", "out2_n", "gate_out1", "nor1", "nor2", "out", "az", "az_n", "az_p",
        "az_n2", "az_p2"]
PORTS = ["ref", "sig", "ibias", "az", "sel", "th", "out", "vo", "vss", "sample", "gate"]
TRACK_PITCH = 0.5
ROW_TOP = 8.5
CHANNEL_BOTTOM = ROW_TOP + 1.0
track_y = {net: CHANNEL_BOTTOM + i * TRACK_PITCH for i, net in enumerate(NETS) if net}
CHANNEL_TOP = CHANNEL_BOTTOM + len(NETS) * TRACK_PITCH
reach = {net: [] for net in track_y}


def drop(net, x, y_from):
    """Metal2 from a via1 pad at (x, y_from) up to the net's track."""
    x = snap(x)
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
    """Metal4 from a via3 pad at (x, y_from) to the net's track."""
    x = snap(x)
    y = track_y[net]
    box(METAL4, x - 0.15, min(y, y_from) - 0.2, x + 0.15, max(y, y_from) + 0.2)
    square(VIA3, x, y, 0.095)
    square(METAL3, x, y, 0.145)
    reach[net].append(x)


def stack_m5_to_m4(x, y):
    square(METAL5, x, y, 0.25)
    square(VIA4, x, y, 0.095)
    square(METAL4, x, y, 0.25)


def mos(kind, drain, gate, source, width, length, fingers, x):
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width * fingers:.3f}u", "l": f"{length:.3f}u",
                                                  "ng": str(fingers)})
    # Under 0.3 um the PCell draws a dog-bone: 0.3 um contact heads, gate 30 nm further in.
    narrow = width < 0.3
    active = max(width, 0.3)
    y0 = ROW_TOP - active
    place(cell, x, y0)
    gate_start = 0.37 if narrow else 0.34
    pitch = length + 2 * gate_start - 0.3
    strips = [x + 0.15 + k * pitch for k in range(fingers + 1)]
    # drops leave from the top of each strip, next to the channel
    pad_y = ROW_TOP - min(0.25, active / 2)
    for k, strip in enumerate(strips):
        drop(source if k % 2 == 0 else drain, strip, pad_y)
    # gate bar below the active, contact well beyond the last strip
    right = strips[-1] + 1.2
    box(GATPOLY, x + gate_start, y0 - 0.5, right + 0.5, y0 - 0.14)
    for k in range(fingers):
        box(GATPOLY, x + gate_start + k * pitch, y0 - 0.5, x + gate_start + k * pitch + length, y0)
    box(CONT, right + 0.17, y0 - 0.4, right + 0.33, y0 - 0.24)
    box(METAL1, right + 0.1, y0 - 0.47, right + 0.45, y0 - 0.17)
    box(METAL1, right + 0.1, y0 - 0.47, right + 0.45, ROW_TOP - 0.1)
    drop(gate, right + 0.275, ROW_TOP - 0.25)
    return right + 1.6


# transistors: (drain, gate, source, finger width, l, fingers)
# The input pair and the stage 1 loads are each split into two halves in ABBA order.
# The PMOS and NMOS halves of each auto-zero switch sit at equal distances either side
# of the junction of the two groups; the ref and sig plate switches stand side by side.
# Stage 1 and stage 2 sit at that junction, so that out1, mirror1, gate2 and out2 stay
# short: out1 and out2 leave a rail on each decision, and their capacitance sets the delay.
PMOS = [
    ("out", "out2_n", "nor1", 3, 0.13, 1),             # nor_p1
    ("nor1", "az_p", "nor2", 3, 0.13, 1),              # nor_p2
    ("nor2", "bias_off", "vo", 3, 0.13, 1),            # nor_p3
    ("gate_out1", "az_p", "vo", 1, 0.13, 1),           # gate_out_p2
    ("az_n", "az", "vo", 1, 0.13, 1),                  # az_inv1_p
    ("az_p", "az_n", "vo", 1, 0.13, 1),                # az_inv2_p
    ("az_n2", "az_p", "vo", 1, 0.13, 1),               # az_inv3_p
    ("az_p2", "az_n2", "vo", 1, 0.13, 1),              # az_inv4_p
    ("sel_n", "sel", "vo", 1, 0.13, 1),                # sel_inv1_p
    ("sel_p", "sel_n", "vo", 1, 0.13, 1),              # sel_inv2_p
    ("th_n", "th", "vo", 1, 0.13, 1),                  # th_inv_p
    # taps at both ends: its middle is within 20 um of one (LU.a)
    ("bias_off", "vss", "vo", 0.15, 30, 1),            # detect_load
    ("stage2_source", "bias_off", "vo", 1, 0.13, 1),   # stage2_enable
    ("plate", "sel_p", "ref", 2, 0.13, 1),             # ref_pass_p
    ("plate", "sel_n", "sig", 2, 0.13, 1),             # sig_pass_p
    ("mid", "az_p", "common", 0.3, 0.13, 1),           # mid_hold
    ("mid", "az_n", "sample", 0.3, 0.13, 1),           # az_sample
    ("common", "common", "vo", 4, 0.5, 2),             # common_diode
    ("mirror1", "mirror1", "vo", 4, 0.5, 1),           # load_diode, half A
    ("out1", "mirror1", "vo", 4, 0.5, 1),              # load_out, half B
    ("out1", "mirror1", "vo", 4, 0.5, 1),              # load_out, half B
    ("mirror1", "mirror1", "vo", 4, 0.5, 1),           # load_diode, half A
    ("out1", "az_n", "mid", 0.5, 0.13, 1),             # az_out_p
    ("out2", "gate2", "stage2_source", 0.5, 0.5, 1),   # stage2
    ("out2", "az_n2", "mid2", 0.3, 0.13, 1),           # stage2_az_out_p
    ("mid2", "az_p2", "common", 0.3, 0.13, 1),         # mid2_hold
    ("out2_n", "out2", "gate_out1", 1, 0.13, 1),       # gate_out_p1
]
NMOS = [
    ("out2_n", "out2", "vss", 0.5, 0.13, 1),           # gate_out_n1
    ("out2", "bias_off", "park_out2", 0.5, 0.13, 1),   # park_out2
    ("out2", "az_p2", "mid2", 0.3, 0.13, 1),           # stage2_az_out_n
    ("mid2", "az_p2", "gate2", 0.3, 0.13, 1),          # stage2_az_gate
    ("out1", "az_p", "mid", 0.5, 0.13, 1),             # az_out_n
    ("mirror1", "common", "tail1", 0.75, 0.8, 1),      # input_ref, half A
    ("out1", "gate", "tail1", 0.75, 0.8, 1),           # input_sample, half B
    ("out1", "gate", "tail1", 0.75, 0.8, 1),           # input_sample, half B
    ("mirror1", "common", "tail1", 0.75, 0.8, 1),      # input_ref, half A
    ("out2", "ibias", "vss", 4, 4, 2),                 # tail2
    ("tail1", "ibias", "vss", 4, 1, 1),                # tail1
    ("common", "ibias", "vss", 2, 1, 1),               # common_sink
    ("ibias", "ibias", "vss", 4, 1, 1),                # bias_diode
    ("plate", "sel_p", "sig", 1, 0.13, 1),             # sig_pass_n
    ("plate", "sel_n", "ref", 1, 0.13, 1),             # ref_pass_n
    ("bias_off", "ibias", "vss", 2, 1, 1),             # detect_sink
    ("park_out2", "az_n", "vss", 0.5, 0.13, 1),        # park_out2_az
    ("out2_n", "az_p", "vss", 0.5, 0.13, 1),           # gate_out_n2
    ("out", "out2_n", "vss", 1, 0.13, 1),              # nor_n1
    ("out", "az_p", "vss", 1, 0.13, 1),                # nor_n2
    ("out", "bias_off", "vss", 1, 0.13, 1),            # nor_n3
    ("az_n", "az", "vss", 0.5, 0.13, 1),               # az_inv1_n
    ("az_p", "az_n", "vss", 0.5, 0.13, 1),             # az_inv2_n
    ("az_n2", "az_p", "vss", 0.5, 0.13, 1),            # az_inv3_n
    ("az_p2", "az_n2", "vss", 0.5, 0.13, 1),           # az_inv4_n
    ("sel_n", "sel", "vss", 0.5, 0.13, 1),             # sel_inv1_n
    ("sel_p", "sel_n", "vss", 0.5, 0.13, 1),           # sel_inv2_n
    ("th_n", "th", "vss", 0.5, 0.13, 1),               # th_inv_n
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
ends = []
for device in PMOS:
    x = mos("pmos", *device, x)
    ends.append(x)
box(NWELL, -2.2, TAP_Y - 0.6, x + 0.4, ROW_TOP + 0.6)
taps(ntap, "vo", 0.0, ends)
sample_x = reach["sample"][0]
gap = x + 0.4
x += 8.0

nmos_start, ends = x, []
for device in NMOS:
    x = mos("nmos", *device, x)
    ends.append(x)
taps(ptap, "vss", nmos_start, ends)

# MIMs: top plate on TopMetal1 to a Metal5 island, bottom plate tab; both down on Metal4
# Each MIM sits over the devices of its nets, so that the sample track stays short:
# (top plate, bottom plate, side, left edge).
CAP_BOTTOM = CHANNEL_TOP + 3.0
CAPS = [("common", "vo", 6.0, sample_x - 50.0), ("sample", "th_n", 1.35, sample_x - 35.0),
        ("sample", "plate", 25.8, sample_x - 26.0)]
for plate_top, plate_bottom, side, x in CAPS:
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
    y0 = CAP_BOTTOM
    place(cell, x, y0)
    # bottom plate tab to the left of the plate, below it
    box(METAL5, x - 0.6, y0 - 3.0, x + 2.0, y0)
    stack_m5_to_m4(x + 0.7, y0 - 2.2)
    rise(plate_bottom, x + 0.7, y0 - 2.2)
    # top plate out to the right, onto a Metal5 island
    island = x + side + 1.2
    bar = min(y0 + 3.0, y0 + side / 2)
    box(TOPMETAL1, x + max(side - 2.0, 0.045), bar - 1.0, island + 2.0, bar + 1.0)
    box(METAL5, island - 0.2, bar - 1.2, island + 2.2, bar + 1.2)
    box(TOPVIA1, island + 0.3, bar - 0.5, island + 0.72, bar - 0.08)
    box(TOPVIA1, island + 1.14, bar - 0.5, island + 1.56, bar - 0.08)
    stack_m5_to_m4(island + 1.0, bar + 0.7)
    rise(plate_top, island + 1.0, bar + 0.7)

# The coupling MIM lies below the device row, under the gap between the two groups,
# and both its plates rise through that gap to the lowest tracks: the shortest way
# to out1 and gate2, and it crosses no other track.
COUPLE_SIDE = 11.5
out1_x, gate2_x = gap + 1.6, gap + 4.1
couple_top = TAP_Y - 3.0
couple_x = (out1_x + gate2_x) / 2 - COUPLE_SIDE / 2
cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{COUPLE_SIDE}u", "l": f"{COUPLE_SIDE}u"})
place(cell, couple_x, couple_top - COUPLE_SIDE)
# bottom plate (out1): a tab above the plate
box(METAL5, out1_x - 0.5, couple_top, out1_x + 0.5, couple_top + 2.7)
stack_m5_to_m4(out1_x, couple_top + 2.2)
rise("out1", out1_x, couple_top + 2.2)
# top plate (gate2): a TopMetal1 bar up onto a Metal5 island beside the tab
island_y = couple_top + 2.2
box(TOPMETAL1, gate2_x - 1.0, couple_top - 2.0, gate2_x + 1.0, island_y + 1.0)
box(METAL5, gate2_x - 1.2, island_y - 1.2, gate2_x + 1.2, island_y + 1.2)
box(TOPVIA1, gate2_x - 0.21, island_y - 0.5, gate2_x + 0.21, island_y - 0.08)
stack_m5_to_m4(gate2_x, island_y + 0.7)
rise("gate2", gate2_x, island_y + 0.7)

# tracks, and the ports labelled on them at the left end
# The sample and gate tracks stay as short as their devices allow; boost_ctl joins them.
SHORT = ("sample", "gate")
for net, y in track_y.items():
    left = min(reach[net]) - 0.2
    right = max(reach[net]) + 0.2
    if net in PORTS and net not in SHORT:
        left = -3.0
    box(METAL3, left, y - 0.1, right, y + 0.1)
    if net in PORTS:
        box(PIN[METAL3], left, y - 0.1, left + 1.0, y + 0.1)
        top.shapes(PIN[METAL3]).insert(pya.DText(net, pya.DTrans(left + 0.5, y)))

layout.write(out)
