# Hemtrip sense core from the kit's PCells, run by `make layout`

import os
import sys

import pya

tech = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path.insert(0, tech + "/python")
sys.path.insert(0, tech + "/python/pycell4klayout-api/source/python")
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUTPUT = "build/gds/hemtrip_core.gds"

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("hemtrip_core")

ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_TEXT = layout.layer(10, 25)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
NWELL = layout.layer(31, 0)

GAP = 1.0  # active to active inside a row
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3  # narrow, so the wide-line spacing rules never apply
FIRST_TRACK = 1.15  # from the active edge, clears the gate bar
TIE_GAP = 1.0


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square(METAL1, x, y, 0.29)
    square(VIA1, x, y, 0.19)
    square(METAL2, x, y, 0.29)


def via2(x, y):
    square(METAL2, x, y, 0.29)
    square(VIA2, x, y, 0.19)
    square(METAL3, x, y, 0.29)


def boxes(cell, layer):
    found = {(s.box.left, s.box.bottom, s.box.right, s.box.top) for s in cell.shapes(layer).each() if s.is_box()}
    return [pya.Box(*b) for b in sorted(found)]


class Channel:
    """Metal2 tracks beside one row, one a net, drawn once every tap is known.

    Sources, drains and gates leave their devices in Metal1 towards the channel
    and drop a Via1 on their own net's track. Metal3 columns join the tracks of
    one net in different channels."""

    def __init__(self, edge, side, nets):
        self.track = {net: edge - side * (FIRST_TRACK + TRACK_PITCH * i) for i, net in enumerate(nets)}
        self.taps = {net: [] for net in nets}

    def tap(self, net, x):
        self.taps[net].append(x)
        via1(x, self.track[net])
        return self.track[net]

    def draw(self):
        for net, xs in self.taps.items():
            if xs:
                y = self.track[net]
                rect(METAL2, min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)


def place_row(devices, x, edge, side, channel):
    """Devices left to right from x; side +1 puts the channel below the row, -1 above.

    Each device is (pcell, w, l, ng, gate, even strips, odd strips). Returns the
    row's active extent in x and its height."""
    left = x
    height = 0.0
    for pcell, w, l, ng, gate, even, odd in devices:
        cell = layout.create_cell(pcell, "SG13_dev", {"w": w, "l": l, "ng": ng})
        active = pya.Region(cell.shapes(ACTIV)).bbox()
        if side > 0:
            trans = pya.Trans(um(x) - active.left, um(edge) - active.bottom)
        else:
            trans = pya.Trans(pya.Trans.M0, um(x) - active.left, um(edge) + active.bottom)
        top.insert(pya.CellInstArray(cell.cell_index(), trans))
        strips = [trans * b for b in boxes(cell, METAL1)]
        gates = [trans * b for b in boxes(cell, POLY)]
        height = max(height, active.height() * layout.dbu)

        # Source and drain strips straight to their tracks
        for i, strip in enumerate(strips):
            sx = strip.center().x * layout.dbu
            near = (strip.bottom if side > 0 else strip.top) * layout.dbu
            y = channel.tap(even if i % 2 == 0 else odd, sx)
            rect(METAL1, strip.left * layout.dbu, near, strip.right * layout.dbu, y)

        # Gate bar on the channel side, contact left of the first strip
        gx = strips[0].left * layout.dbu - 0.45
        bar_right = gates[-1].right * layout.dbu
        rect(POLY, gx - 0.15, edge - side * 0.08, bar_right, edge - side * 0.44)
        gy = edge - side * 0.26
        square(CONT, gx, gy, 0.16)
        square(METAL1, gx, gy, 0.29)
        y = channel.tap(gate, gx)
        rect(METAL1, gx - 0.1, gy, gx + 0.1, y)

        x += active.width() * layout.dbu + GAP
    return left, x - GAP, height


def place_tie(pcell, x1, x2, y, net, channel):
    """A tap strip along a row with a Metal1 riser at its left end to its net's track."""
    length = "%.2fu" % (x2 - x1)
    cell = layout.create_cell(pcell, "SG13_dev", {"w": length, "l": "1u" if pcell == "ntap1" else "0.5u"})
    active = pya.Region(cell.shapes(ACTIV)).bbox()
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x1) - active.left, um(y) - active.bottom)))
    middle = y + active.height() * layout.dbu / 2
    riser = x1 + 0.4
    track = channel.tap(net, riser)
    rect(METAL1, riser - 0.15, middle, riser + 0.15, track)
    return y + active.height() * layout.dbu


def column(net, x, channels):
    ys = [channel.track[net] for channel in channels]
    for channel in channels:
        channel.taps[net].append(x)
        via2(x, channel.track[net])
    rect(METAL3, x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)


def label(net, x, y):
    top.shapes(METAL2_TEXT).insert(pya.Text(net, pya.Trans(um(x), um(y))))


def nmos(w, l, ng, gate, even, odd):
    return ("nmos", w, l, ng, gate, even, odd)


def pmos(w, l, ng, gate, even, odd):
    return ("pmos", w, l, ng, gate, even, odd)


def width_of(devices):
    total = -GAP
    for pcell, w, l, ng, *_ in devices:
        cell = layout.create_cell(pcell, "SG13_dev", {"w": w, "l": l, "ng": ng})
        total += pya.Region(cell.shapes(ACTIV)).bbox().width() * layout.dbu + GAP
    return total


# Sense mirror, lower devices of the self-cascode, M2 at the centroid
mirror_lower = [
    nmos("8u", "4u", 1, "VSS", "VSS", "VSS"),
    nmos("128u", "4u", 16, "SNS", "VSS", "M1_MID"),
    nmos("8u", "4u", 1, "SNS", "VSS", "M2_MID"),
    nmos("128u", "4u", 16, "SNS", "VSS", "M1_MID"),
    nmos("8u", "4u", 1, "VSS", "VSS", "VSS"),
]

# Sense mirror, upper devices
mirror_upper = [
    nmos("16u", "2u", 1, "VSS", "VSS", "VSS"),
    nmos("256u", "2u", 16, "SNS", "M1_MID", "SNS"),
    nmos("16u", "2u", 1, "SNS", "M2_MID", "COPY"),
    nmos("256u", "2u", 16, "SNS", "M1_MID", "SNS"),
    nmos("16u", "2u", 1, "VSS", "VSS", "VSS"),
]
copy_cascode = [nmos("16u", "1u", 2, "VCASN", "COPY", "X")]

# Comparator NMOS, input pair in common centroid at the right
comparator_nmos = [
    nmos("1u", "0.8u", 1, "SP", "VSS", "VSS"),
    nmos("0.5u", "0.13u", 1, "BUF", "VSS", "CMP"),
    nmos("0.15u", "0.13u", 1, "SCH", "VSS", "BUF"),
    nmos("0.15u", "0.5u", 1, "SCH", "VDD", "SN"),
    nmos("0.15u", "0.5u", 1, "O2", "VSS", "SN"),
    nmos("0.15u", "0.5u", 1, "O2", "SN", "SCH"),
    nmos("1u", "4u", 1, "VBN", "VSS", "O2"),
    nmos("0.15u", "40u", 1, "REF", "RSW", "REF"),
    nmos("1u", "0.13u", 1, "EN", "VSS", "RSW"),
    nmos("1u", "4u", 1, "VBN", "VSS", "TAIL"),
    nmos("0.5u", "0.5u", 1, "VSS", "VSS", "VSS"),
    nmos("0.5u", "0.5u", 1, "X", "TAIL", "O1"),
    nmos("0.5u", "0.5u", 1, "REF", "TAIL", "MIR"),
    nmos("0.5u", "0.5u", 1, "REF", "TAIL", "MIR"),
    nmos("0.5u", "0.5u", 1, "X", "TAIL", "O1"),
    nmos("0.5u", "0.5u", 1, "VSS", "VSS", "VSS"),
]

# Comparator PMOS, mirror load in common centroid at the right
comparator_pmos = [
    pmos("1u", "0.8u", 1, "SN", "VDD", "VDD"),
    pmos("1u", "0.13u", 1, "BUF", "VDD", "CMP"),
    pmos("0.3u", "0.13u", 1, "SCH", "VDD", "BUF"),
    pmos("0.3u", "0.5u", 1, "SCH", "VSS", "SP"),
    pmos("0.3u", "0.5u", 1, "O2", "SP", "SCH"),
    pmos("0.3u", "0.5u", 1, "O2", "VDD", "SP"),
    pmos("0.3u", "1u", 1, "EN", "VDD", "O2"),
    pmos("1u", "0.5u", 1, "O1", "VDD", "O2"),
    pmos("2u", "20u", 1, "REF", "VDD", "REF"),
    pmos("0.3u", "2u", 1, "EN", "VDD", "X"),
    pmos("0.5u", "2u", 1, "VDD", "VDD", "VDD"),
    pmos("0.5u", "2u", 1, "MIR", "VDD", "O1"),
    pmos("0.5u", "2u", 1, "MIR", "VDD", "MIR"),
    pmos("0.5u", "2u", 1, "MIR", "VDD", "MIR"),
    pmos("0.5u", "2u", 1, "MIR", "VDD", "O1"),
    pmos("0.5u", "2u", 1, "VDD", "VDD", "VDD"),
]

# Mirror rows, centred on x = 0, facing each other across their channels
lower_edge = 0.0
lower = Channel(lower_edge, -1, ["VSS", "M1_MID", "M2_MID", "SNS"])
x1, x2, height = place_row(mirror_lower, -width_of(mirror_lower) / 2, lower_edge, -1, lower)
place_tie("ptap1", x1 - 2.0, x2 + 1.0, lower_edge - height - TIE_GAP - 0.5, "VSS", lower)
mirror_right = x2

upper_edge = 9.0
upper = Channel(upper_edge, 1, ["VSS", "M1_MID", "SNS", "M2_MID", "VCASN", "COPY", "X"])
x1, x2, height = place_row(mirror_upper, -width_of(mirror_upper) / 2, upper_edge, 1, upper)
x2, x3, _ = place_row(copy_cascode, x2 + 2.0, upper_edge, 1, upper)
tie_top = place_tie("ptap1", x1 - 2.0, x3 + 1.0, upper_edge + height + TIE_GAP, "VSS", upper)

# Comparator rows, right-aligned with the mirror
nmos_nets = ["VSS", "CMP", "BUF", "SCH", "O2", "SP", "SN", "RSW", "REF", "EN", "VBN", "TAIL", "MIR", "O1",
             "VDD", "X"]
pmos_nets = ["VDD", "CMP", "BUF", "SCH", "SN", "SP", "O2", "EN", "REF", "MIR", "O1", "VSS", "X"]
nmos_edge = tie_top + 2 * TIE_GAP + 0.5 + 1.0
nmos_channel = Channel(nmos_edge, -1, nmos_nets)
start = mirror_right - width_of(comparator_nmos)
x1, x2, height = place_row(comparator_nmos, start, nmos_edge, -1, nmos_channel)
place_tie("ptap1", x1 - 2.0, x2 + 1.0, nmos_edge - height - TIE_GAP - 0.5, "VSS", nmos_channel)
comparator_left = x1

pmos_edge = nmos_edge + 2 * FIRST_TRACK + TRACK_PITCH * (len(nmos_nets) + len(pmos_nets) - 2) + 1.2
pmos_channel = Channel(pmos_edge, 1, pmos_nets)
start = mirror_right - width_of(comparator_pmos)
x1, x2, height = place_row(comparator_pmos, start, pmos_edge, 1, pmos_channel)
ntap_bottom = pmos_edge + height + TIE_GAP
ntap_top = place_tie("ntap1", x1 - 2.0, x2 + 1.0, ntap_bottom, "VDD", pmos_channel)
rect(NWELL, x1 - 2.5, pmos_edge - 0.31, x2 + 1.5, ntap_top + 0.5)
comparator_left = min(comparator_left, x1)

# Columns joining each net's tracks, the Schmitt trigger's at the left
zone = max(mirror_right, x3) + 2.0
right_joins = [
    ("X", [upper, nmos_channel, pmos_channel]),
    ("VSS", [lower, upper, nmos_channel, pmos_channel]),
    ("SNS", [lower, upper]),
    ("M1_MID", [lower, upper]),
    ("M2_MID", [lower, upper]),
    ("VDD", [nmos_channel, pmos_channel]),
    ("EN", [nmos_channel, pmos_channel]),
    ("REF", [nmos_channel, pmos_channel]),
    ("O1", [nmos_channel, pmos_channel]),
    ("MIR", [nmos_channel, pmos_channel]),
]
for i, (net, channels) in enumerate(right_joins):
    column(net, zone + i * 1.0, channels)
left_joins = ["O2", "SP", "SN", "SCH", "BUF", "CMP"]
for i, net in enumerate(left_joins):
    column(net, comparator_left - 3.0 - i * 1.0, [nmos_channel, pmos_channel])

# Ports, labelled on their tracks at the right edge
edge = zone + len(right_joins) * 1.0
for net, channel in [("VSS", upper), ("SNS", upper), ("X", upper), ("VCASN", upper),
                     ("VDD", pmos_channel), ("VBN", nmos_channel), ("EN", nmos_channel)]:
    channel.taps[net].append(edge)
    label(net, edge, channel.track[net])
cmp_edge = comparator_left - 3.0 - len(left_joins) * 1.0
nmos_channel.taps["CMP"].append(cmp_edge)
label("CMP", cmp_edge, nmos_channel.track["CMP"])

# VBP passes the core unused
rect(METAL2, edge + 1.0, upper_edge + 2.0, edge + 2.0, upper_edge + 2.3)
label("VBP", edge + 1.5, upper_edge + 2.15)

for channel in [lower, upper, nmos_channel, pmos_channel]:
    channel.draw()

for cell in layout.top_cells():
    if cell.cell_index() != top.cell_index():
        cell.delete()

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("wrote %s, %.1f x %.1f um" % (OUTPUT, top.dbbox().width(), top.dbbox().height()))
