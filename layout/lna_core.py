import math
import os

import klayout.db as db

# nets
LG1 = "lg1"
S1 = "s1"
D1 = "d1"
LG2A = "lg2a"
LG2B = "lg2b"
D2 = "d2"
OUT = "out"
VDD = "vdd"
VDD1 = "vdd1"
VSS_IN = "vss_in"
VSS = "vss"
VSS_SUPPLY = "vss_supply"
IREF = "iref"
PD = "pd"
VB1 = "vb1"
VB2 = "vb2"
ON = "on"
OFF = "off"
REFERENCE = "reference"
MIRROR = "mirror"
DECOUPLE = "decouple"
LIFTED = "lifted"
TAIL = "tail"
SHIFT = "shift"
DRAIN1 = "drain1"
DRAIN2 = "drain2"
BLOCK = "block"
LOW_GAIN = "low_gain"
STEP = "step"
STEP_B = "step_b"
STEP_NAND = "step_nand"
SWITCH = "switch"

# the one ground that ties the p-substrate and every nmos body
SUBSTRATE = VSS_IN
# ground of the bias block and of the supply damping
BIAS_GROUND = VSS_SUPPLY

# stage devices, as in ip/lna_stage1.sp and ip/lna_stage2.sp
M1_FINGERS = 60
M1_FINGER_W = 4.0
M2_FINGERS = 30
M2_FINGER_W = 2.0
DIODE_FINGERS = 4
GATE_L = "0.13u"
CLAMP_W = "1u"
CIN_SIDE = 47.195
RB1 = ("rppd", "0.5u", "7.2u")
DAMP_S1 = ("rppd", "4u", "1.96u")
DAMP_S1_CAP = 34.89
CC_SIDE = 59.385
C1_SIDE = 12.0
DAMP_D1 = ("rppd", "4u", "4.35u")
DAMP_D1_CAP = 36.51
RB2 = ("rppd", "0.5u", "3.845u")
RG2 = ("rppd", "20u", "2u")
DAMP_D2 = ("rppd", "4u", "15u")
DAMP_D2_CAP = 36.51
C2_W = 16.28
C2_L = 24.57

# bias reference row
REFERENCE_W = 8.0
REFERENCE_L = 2.0
REFERENCE_COUNT = 5
SINK_COUNT = 1
HOLD_COUNT = 1
CASCODE_W = 8.0
CASCODE_L = 0.5
LIFT = ("rppd", "0.5u", "3.1u")
SHIFT_RESISTOR = ("rppd", "0.5u", "14.4u")

# bias mirror row
PDIODE_W = 2.0
PDIODE_COUNT = 2
SOURCE_L = 0.5
SOURCE1_W = 2.465
SOURCE1_COUNT = 38
SOURCE2_W = 2.45
SOURCE2_COUNT = 50

# feedback to the stage-diode gates
FEEDBACK_W = 2.0
FEEDBACK_L = 0.5
FEEDBACK_COUNT = 16

# bias switch, buffer and clamps
SWITCH_W = 16.0
SWITCH_FINGERS = 4
LOGIC_L = 0.13
INVERTER_N_W = 1.0
INVERTER_P_W = 2.0
BLOCK_W = 1.0
BIAS_CLAMP_W = 1.0

# bias decoupling
DECOUPLE_W = 36.0
DECOUPLE_L = 36.0

# supply decoupling and the vdd1 filter, as in ip/lna_core.sp
SUPPLY_CAP = 58.0
SUPPLY_CAP_COUNT = 4
DAMP_W = 10.0
DAMP_L = 2.0
FILTER = ("rppd", 40.0, 1.575)
FILTER_CAP = 57.75
FILTER_CAP_COUNT = 2

# gain step, as in ip/lna_core.sp
STEP_CAP = 39.0
STEP_RESISTOR = ("rppd", "20u", "0.75u")
STEP_SWITCH_FINGERS = 12
STEP_SWITCH_W = 6.5
BLEED = ("rppd", "0.5u", "38u")

# the step strip below both stages: its height, the left edge of each block, and where d1 and
# d2 reach it from the buses above
STEP_HEIGHT = 46.0
STEP_BLOCKS = {D1: (0.6, (60.0, 78.0)), D2: (103.2, (177.5, 182.5))}
STEP_DROP_X = 99.0
STEP_LEVEL = 83.0

# bias drawing pitches
GRID = 0.005
RESISTOR_PAD = 0.63
RESISTOR_GAP = 2.0
RESISTOR_CLEARANCE = 1.5
DEVICE_GAP = 0.5
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
TRACK_SPACE = 0.3
SPINE_WIDTH = 0.6
SPINE_SPACE = 0.6
RING_WIDTH = 0.6
RING_CLEARANCE = 0.6
# 1.8 um between rings keeps the bias block under the supply straps with the step drive
ROW_GAP = 1.8

# wider Metal2 for the mirror outputs and their supply
TRACK_WIDTHS = {VDD: 1.0, DRAIN1: 0.8, DRAIN2: 0.8}

# spines: net, channel (left or right), width
SPINES = [
    (VB1, "left", 1.2), (DRAIN1, "left", 1.2), (IREF, "left", SPINE_WIDTH), (PD, "left", SPINE_WIDTH),
    (ON, "left", SPINE_WIDTH), (OFF, "left", SPINE_WIDTH), (BLOCK, "left", SPINE_WIDTH),
    (REFERENCE, "left", SPINE_WIDTH), (LIFTED, "left", SPINE_WIDTH), (TAIL, "left", SPINE_WIDTH),
    (SHIFT, "left", SPINE_WIDTH), (LOW_GAIN, "left", SPINE_WIDTH), (STEP_B, "left", SPINE_WIDTH),
    (STEP_NAND, "left", SPINE_WIDTH), (STEP, "left", SPINE_WIDTH), (BIAS_GROUND, "left", 1.2), (SUBSTRATE, "left", 1.2),
    (MIRROR, "right", SPINE_WIDTH), (VB2, "right", 1.2), (DRAIN2, "right", 1.2), (VDD, "right", 1.6),
]
SPINES = list({net: (net, side, width) for net, side, width in SPINES}.values())
SD_ORDER = list(dict.fromkeys([SUBSTRATE, BIAS_GROUND, VDD, IREF, REFERENCE, LIFTED, TAIL, SHIFT, MIRROR,
                               DRAIN1, DRAIN2, VB1, VB2, ON, OFF, BLOCK, STEP_NAND, STEP_B, STEP, VSS, SWITCH]))
GATE_ORDER = [REFERENCE, LIFTED, MIRROR, SHIFT, ON, OFF, BLOCK, PD, LOW_GAIN, STEP_B, STEP, BIAS_GROUND, VDD]

# room left of a MIM for its top plate tap: the TopMetal1 island keeps 1.64 um from the
# plates on both sides, and a large cmim draws its plate only 0.02 um inside the MIM edge
CAP_GAP = 4.0
TAP_OFFSET = 2.7

# supply tiles: left, bottom, width and longest length
# lvs sums the area of parallel MIMs and leaves their perimeter alone, so a group's tiles need
# not be the schematic's squares. every tile of a group is shortened by one factor to the
# group's area, which leaves the slack at the tile tops
FILTER_GROUP = "filter"
TILES = {
    FILTER_GROUP: [(0.6, 66.0, 58.0, 92.8), (60.4, 66.0, 38.2, 39.0)],
    DECOUPLE + "_1": [(0.6, 160.6, 58.0, 52.5), (0.6, 214.9, 58.0, 52.5),
                      (60.4, 107.1, 58.0, 66.4), (60.4, 175.3, 58.0, 66.4)],
    DECOUPLE + "_2": [(60.4, 243.5, 58.0, 23.9), (120.2, 107.1, 58.0, 79.25),
                      (120.2, 188.15, 58.0, 79.25), (183.6, 184.7, 38.8, 82.7)],
}
GROUP_AREAS = {
    FILTER_GROUP: FILTER_CAP_COUNT * FILTER_CAP ** 2,
    DECOUPLE + "_1": SUPPLY_CAP_COUNT * SUPPLY_CAP ** 2,
    DECOUPLE + "_2": SUPPLY_CAP_COUNT * SUPPLY_CAP ** 2,
}
MIM_LIMIT = 5625.0
# widest gap bridged beside a tile, and tallest above one once the tiles are shortened
SIDE_GAP = 6.0
STACK_GAP = 30.0
# TopMetal2 straps over the tiles: left edges, and the bar that joins the vdd straps
VDD1_STRAPS = (19.6, 69.5)
VDD_STRAPS = (19.6, 79.4, 139.2, 193.0)
STRAP_WIDTH = 20.0
VDD_BAR = (252.0, 262.0)
VDD1_BAR = (86.0, 96.0)

# the bias capacitors sit in the side column below the last decoupling tile, with the
# plate taps in the gap left of it
SIDE_X = 183.6
FILTER_X = 136.0
FILTER_Y = 201.5
DAMP_PLACES = {DECOUPLE + "_1": (14.0, 236.0), DECOUPLE + "_2": (150.0, 236.0)}
SUPPLY_GROUND_LEVEL = 222.0
SUBSTRATE_LEVEL = 226.0
STRAP_END = 160.0
WIRE = 6.0
ISLAND = 8.0
VDD1_X = 100.0
CORE_TOP = 268.0

# floorplan of the core
STAGE1_SIZE = (100.0, 106.5)
STAGE2_SIZE = (118.0, 106.5)
STAGE1_ORIGIN = (0.0, 0.0)
STAGE2_ORIGIN = (105.0, 0.0)
SUPPLY_ORIGIN = (0.0, 0.0)
BIAS_BOTTOM = 106.5

# channel above stage 1 and along the left edge
VB1_LEVEL = 71.0
VSS_IN_LEVEL = 78.0
PD_LEVEL = 98.0
VB2_LEVEL = 101.5
DRAIN1_LEVEL = 88.0
DRAIN2_LEVEL = 95.0
VSS_EXIT_LEVEL = 76.0
GAP_X = 102.5

OUTPUT = "build/gds/lna_core.gds"

# gds layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "MIM": (36, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# cut size, cut space, enclosure below, enclosure above, pad
CUT_RULES = {
    "Via1": (0.19, 0.29, 0.05, 0.05, 0.40),
    "Via2": (0.19, 0.29, 0.05, 0.05, 0.40),
    "Via3": (0.19, 0.29, 0.05, 0.05, 0.40),
    "Via4": (0.19, 0.29, 0.05, 0.05, 0.40),
    "TopVia1": (0.42, 0.42, 0.10, 0.42, 1.70),
    "TopVia2": (0.90, 1.06, 0.50, 0.50, 2.00),
}

# finger geometry of the kit's nmos
STRIP_OFFSET = 0.15
FINGER_PITCH = 0.51
POLY_OFFSET = 0.34
STRIP_HALF = 0.105
GATE_GAP = 0.25


class Drawing:
    def __init__(self, layout, name):
        self.cell = layout.create_cell(name)
        self.ports = {}

    def port(self, layer_name, x, y, net):
        self.ports[net] = (layer_name, x, y)


def snap(value):
    return round(value / GRID) * GRID


def layer(layout, name, purpose=None):
    number, datatype = LAYERS[name]
    if purpose == "pin":
        datatype = 2
    elif purpose == "text":
        datatype = 25
    return layout.layer(number, datatype)


def rect(cell, name, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def strap(cell, name, x0, y0, x1, y1, width):
    half = width / 2
    if abs(y1 - y0) < abs(x1 - x0):
        return rect(cell, name, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    return rect(cell, name, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)


def label(cell, name, x, y, text):
    layout = cell.layout()
    position = db.DTrans(db.DVector(snap(x), snap(y)))
    cell.shapes(layer(layout, name, "pin")).insert(db.DBox(snap(x) - 0.1, snap(y) - 0.1, snap(x) + 0.1, snap(y) + 0.1))
    cell.shapes(layer(layout, name, "pin")).insert(db.DText(text, position))
    cell.shapes(layer(layout, name, "text")).insert(db.DText(text, position))


def cut_array(cell, cut, x, y, columns, rows):
    size, space, _, _, _ = CUT_RULES[cut]
    pitch = size + space
    width = columns * pitch - space
    height = rows * pitch - space
    for column in range(columns):
        for row in range(rows):
            left = x - width / 2 + column * pitch
            bottom = y - height / 2 + row * pitch
            rect(cell, cut, left, bottom, left + size, bottom + size)
    return width, height


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """A centred via array from bottom to top, with each metal padded to its minimum."""
    for index in range(METALS.index(bottom), METALS.index(top)):
        cut = CUTS[index]
        _, _, below, above, pad = CUT_RULES[cut]
        width, height = cut_array(cell, cut, x, y, columns, rows)
        for metal, enclosure in ((METALS[index], below), (METALS[index + 1], above)):
            half_x = max(width / 2 + enclosure, pad / 2)
            half_y = max(height / 2 + enclosure, pad / 2)
            if metal in ("TopMetal1", "TopMetal2"):
                half_x = max(half_x, 0.82)
                half_y = max(half_y, 0.82)
            rect(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


def grid_cuts(cell, cut, x1, y1, x2, y2, size, space, margin):
    # cuts sit on one grid of the cell, so that stacks which overlap or abut share their cuts
    pitch = size + space
    places = []
    for low, high in ((x1, x2), (y1, y2)):
        first = math.ceil((low + margin) / pitch - 1e-6)
        last = math.floor((high - margin - size) / pitch + 1e-6)
        if last >= first:
            places.append([n * pitch for n in range(first, last + 1)])
        else:
            places.append([snap((low + high - size) / 2)])
    for x in places[0]:
        for y in places[1]:
            rect(cell, cut, x, y, x + size, y + size)


def stack(cell, lower, upper, x1, y1, x2, y2):
    """Fills a box with every metal from lower to upper and the cuts between them."""
    first = METALS.index(lower)
    last = METALS.index(upper)
    for level in range(first, last + 1):
        rect(cell, METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        size, space, below, above, _ = CUT_RULES[CUTS[level]]
        grid_cuts(cell, CUTS[level], x1, y1, x2, y2, size, space, max(below, above))


def contacts(cell, x1, y1, x2, y2):
    grid_cuts(cell, "Cont", x1, y1, x2, y2, 0.16, 0.2, 0.07)


def gate_contact(cell, x, y):
    # gate contact with a metal1 pad sized for a via1 on top
    rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, "Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def place(cell, pcell, params, x, y, rotation=0):
    device = cell.layout().create_cell(pcell, "SG13_dev", params)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(rotation, False, db.DVector(snap(x), snap(y)))))
    return device


def mim(cell, x, y, w, l):
    place(cell, "cmim", {"w": "%gu" % w, "l": "%gu" % l}, x, y)
    return x, y, x + w, y + l


def tie_ring(cell, box, kind):
    # kind "ptap" draws p+ in pSD on the substrate, "ntap" draws n+ in its own NWell
    x0, y0, x1, y1 = box.left, box.bottom, box.right, box.top
    width = RING_WIDTH
    sides = [
        (x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
        (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width),
    ]
    for side in sides:
        rect(cell, "Activ", *side)
        rect(cell, "Metal1", *side)
    pitch = 0.36
    for horizontal, coordinate in ((True, y0 + width / 2), (True, y1 - width / 2),
                                   (False, x0 + width / 2), (False, x1 - width / 2)):
        start = (x0 if horizontal else y0) + width + 0.2
        stop = (x1 if horizontal else y1) - width - 0.2
        count = int((stop - start - 0.16) / pitch) + 1
        offset = (stop - start - 0.16 - (count - 1) * pitch) / 2
        for index in range(count):
            # snapped before the size is added, so that rounding never draws a contact bar
            low = snap(start + offset + index * pitch)
            if horizontal:
                rect(cell, "Cont", low, coordinate - 0.08, low + 0.16, coordinate + 0.08)
            else:
                rect(cell, "Cont", coordinate - 0.08, low, coordinate + 0.08, low + 0.16)
    if kind == "ptap":
        for side in sides:
            rect(cell, "pSD", side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
    else:
        rect(cell, "NWell", x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)


def resistor(cell, size, x, y, pad=0.5):
    """A poly resistor with a Metal1 pad over each head; returns the lower and upper pads."""
    # the kit's grid is 5 nm, so the length is rounded to it
    pcell, w, l = size
    length = snap(float(l.rstrip("u")))
    width = float(w.rstrip("u"))
    place(cell, pcell, {"w": w, "l": f"{length:.3f}u"}, x, y)
    inner = 0.07 if pcell == "rsil" else 0.13
    low = (x + 0.02, y - inner - pad, x + width - 0.02, y - inner)
    high = (x + 0.02, y + length + inner, x + width - 0.02, y + length + inner + pad)
    rect(cell, "Metal1", *low)
    rect(cell, "Metal1", *high)
    return low, high


def ringed_resistor(cell, size, x, y):
    """A resistor in its own substrate ring, with pads for via arrays.
    Returns the centres of the lower and upper pads and the ring box."""
    pcell, w, l = size
    low, high = resistor(cell, (pcell, "%gu" % w, "%gu" % l), x, y, pad=1.26)
    margin = 1.5 + RING_WIDTH
    reach = (0.07 if pcell == "rsil" else 0.13) + 0.46
    ring = db.DBox(snap(x - 0.18 - margin), snap(y - reach - margin),
                   snap(x + w + 0.18 + margin), snap(high[1] + 0.46 + margin))
    tie_ring(cell, ring, "ptap")
    return (x + w / 2, (low[1] + low[3]) / 2), (x + w / 2, (high[1] + high[3]) / 2), ring


def strip(x0, k):
    return x0 + STRIP_OFFSET + FINGER_PITCH * k


def poly(x0, k):
    return x0 + POLY_OFFSET + FINGER_PITCH * k


def finger_row(cell, x0, y0, finger_w, fingers):
    # one pcell with a dummy finger at each end, whose gate and strips sit on the
    # outer source net, so that lvs drops them as shorted devices
    total = fingers + 2
    place(cell, "nmos", {"w": f"{finger_w * total:g}u", "l": GATE_L, "ng": total}, x0, y0)
    top = y0 + finger_w

    # dummy ends
    for gate, strips in ((0, (0, 1)), (total - 1, (total - 1, total))):
        centre = poly(x0, gate) + 0.065
        rect(cell, "GatPoly", centre - 0.15, y0 - 0.55, centre + 0.15, y0 - 0.18)
        contacts(cell, centre - 0.15, y0 - 0.55, centre + 0.15, y0 - 0.25)
        rect(cell, "Metal1", strip(x0, strips[0]) - STRIP_HALF, y0 - 0.6,
             strip(x0, strips[1]) + STRIP_HALF, top)

    # gate bar
    left = poly(x0, 1)
    right = poly(x0, fingers) + 0.13
    for k in range(1, fingers + 1):
        rect(cell, "GatPoly", poly(x0, k), top, poly(x0, k) + 0.13, top + GATE_GAP + 0.3)
    rect(cell, "GatPoly", left, top + GATE_GAP, right, top + GATE_GAP + 0.3)
    contacts(cell, left, top + GATE_GAP, right, top + GATE_GAP + 0.3)
    rect(cell, "Metal1", left, top + GATE_GAP, right, top + GATE_GAP + 1.0)
    stack(cell, "Metal1", "Metal2", left, top + GATE_GAP + 0.4, right, top + GATE_GAP + 1.0)
    rect(cell, "Metal2", left, top + GATE_GAP, right, top + GATE_GAP + 1.0)

    # widened strips for via1
    for k in range(total + 1):
        rect(cell, "Metal1", strip(x0, k) - STRIP_HALF, y0, strip(x0, k) + STRIP_HALF, top)
    return total


def strip_vias(cell, x0, y0, finger_w, k, upper):
    x = strip(x0, k)
    count = int((finger_w - 0.2 - 0.19) / 0.48 + 1e-6) + 1
    for level in range(METALS.index(upper)):
        rect(cell, METALS[level + 1], x - STRIP_HALF, y0, x + STRIP_HALF, y0 + finger_w)
        for n in range(count):
            y = y0 + 0.1 + 0.48 * n
            rect(cell, CUTS[level], x - 0.095, y, x + 0.095, y + 0.19)


def amplifier_row(cell, x0, y0, finger_w, fingers, drain_bus_top):
    total = finger_row(cell, x0, y0, finger_w, fingers)
    sources = [0, total] + list(range(1, total, 2))
    for k in sources:
        strip_vias(cell, x0, y0, finger_w, k, "Metal3")
    # drains leave on metal1 below the fingers, which keeps metal2 beside the source strips short
    for k in range(2, total, 2):
        x = strip(x0, k)
        rect(cell, "Metal1", x - STRIP_HALF, y0 - 1.0, x + STRIP_HALF, y0)
        for y in (y0 - 0.95, y0 - 0.47):
            rect(cell, "Via1", x - 0.095, y, x + 0.095, y + 0.19)
        rect(cell, "Metal2", x - STRIP_HALF, drain_bus_top - 0.5, x + STRIP_HALF, y0 - 0.2)
    plate = (x0, y0, strip(x0, total) + STRIP_HALF, y0 + finger_w)
    rect(cell, "Metal3", *plate)
    stack(cell, "Metal3", "Metal4", *plate)
    return plate


def diode_row(cell, x0, y0, finger_w, fingers):
    # the drains leave on Metal3 for the bias block's feedback, which holds them near vdd
    total = finger_row(cell, x0, y0, finger_w, fingers)
    top = y0 + finger_w
    drains = list(range(2, total, 2))
    for k in drains:
        strip_vias(cell, x0, y0, finger_w, k, "Metal3")
    for k in range(1, total, 2):
        rect(cell, "Metal1", strip(x0, k) - STRIP_HALF, y0 - 1.2, strip(x0, k) + STRIP_HALF, y0)
    bar = (strip(x0, 0) - STRIP_HALF, y0 - 1.2, strip(x0, total) + STRIP_HALF, y0 - 0.6)
    rect(cell, "Metal1", *bar)
    gate = (poly(x0, 1), top + GATE_GAP, poly(x0, fingers) + 0.13, top + GATE_GAP + 1.0)
    drain = (strip(x0, drains[0]) - STRIP_HALF, strip(x0, drains[-1]) + STRIP_HALF)
    return bar, gate, drain


def diode_return(cell, bar, x):
    # the stage diodes return to the bias ground, not to the ring
    stack(cell, "Metal1", "Metal2", *bar)
    rect(cell, "Metal2", bar[0], bar[1], x + 0.5, bar[3])
    stack(cell, "Metal2", "Metal3", x - 0.5, bar[1], x + 0.5, bar[3])


def clamp(cell, x0, y0, drain_metal="Metal2"):
    place(cell, "nmos", {"w": CLAMP_W, "l": GATE_L, "ng": 1}, x0, y0)
    centre = poly(x0, 0) + 0.065
    rect(cell, "GatPoly", centre - 0.15, y0 + 1.18, centre + 0.15, y0 + 1.75)
    contacts(cell, centre - 0.15, y0 + 1.35, centre + 0.15, y0 + 1.65)
    rect(cell, "Metal1", centre - 0.2, y0 + 1.3, centre + 0.2, y0 + 1.7)
    stack(cell, "Metal1", "Metal2", centre - 0.2, y0 + 1.3, centre + 0.2, y0 + 1.7)
    for k in (0, 1):
        rect(cell, "Metal1", strip(x0, k) - STRIP_HALF, y0, strip(x0, k) + STRIP_HALF, y0 + 1.0)
    strip_vias(cell, x0, y0, 1.0, 1, drain_metal)
    gate_pad = (centre - 0.2, y0 + 1.3, centre + 0.2, y0 + 1.7)
    return strip(x0, 0), strip(x0, 1), gate_pad


def amplifier_and_diode(d, row_x, row_y, w, fingers, ring, return_x, return_width, top, drain_net, drain_level):
    """Stage fingers, their diode beside them in the same row, the ring, and the diode's return
    and drain."""
    plate = amplifier_row(d.cell, row_x, row_y, w, fingers, 4.0)
    diode_x = strip(row_x, fingers + 2) + 1.6
    bar, diode_gate, drain = diode_row(d.cell, diode_x, row_y, w, DIODE_FINGERS)
    tie_ring(d.cell, ring, "ptap")
    diode_return(d.cell, bar, return_x)
    rect(d.cell, "Metal3", return_x - return_width / 2, bar[1], return_x + return_width / 2, top)
    d.port("Metal3", return_x, top, BIAS_GROUND)
    rect(d.cell, "Metal3", drain[0], row_y, drain[1], drain_level + 1.0)
    d.port("Metal3", (drain[0] + drain[1]) / 2, drain_level, drain_net)
    return diode_gate, plate


def lna_stage1(layout):
    d = Drawing(layout, "lna_stage1")
    cell = d.cell
    row_x, row_y, w = 52.0, 9.0, M1_FINGER_W
    gate_y = row_y + w + GATE_GAP
    right, top = STAGE1_SIZE

    # m1 and the stage-1 diode
    diode_gate, _ = amplifier_and_diode(d, row_x, row_y, w, M1_FINGERS, db.DBox(47.0, 5.5, 91.5, 18.5),
                                        91.7, 1.0, top, DRAIN1, DRAIN1_LEVEL)

    # gate strap over the bar, fed from the cin end
    rect(cell, "Metal2", 43.0, gate_y, poly(row_x, M1_FINGERS) + 0.13, gate_y + 2.0)
    stack(cell, "Metal2", "Metal3", 43.0, gate_y + 0.6, poly(row_x, M1_FINGERS) + 0.13, gate_y + 2.0)

    # drain bus to the bottom and right edges
    stack(cell, "Metal2", "Metal4", row_x, 0.0, right, 4.0)
    d.port("Metal4", right - 4.0, 2.0, D1)

    # source plate to the bottom edge
    stack(cell, "Metal3", "Metal4", 44.0, row_y, row_x, row_y + w)
    stack(cell, "Metal3", "Metal4", 44.0, 0.0, 48.0, row_y)
    d.port("Metal4", 46.0, 0.5, S1)

    # cin above the row, bottom plate down to the gate hub, top plate to the left edge
    cin = mim(cell, 1.0, 17.0, CIN_SIDE, CIN_SIDE)
    stack(cell, "Metal2", "Metal5", 43.0, gate_y + 0.3, 46.0, gate_y + 3.3)
    rect(cell, "Metal5", 43.0, gate_y + 0.3, 46.0, cin[1] + 0.5)
    rect(cell, "Metal2", 43.0, gate_y, row_x + 1.0, gate_y + 1.0)
    rect(cell, "TopMetal1", 0.0, 19.0, 3.0, 29.0)
    d.port("TopMetal1", 0.8, 24.0, LG1)

    # power-down clamp, inside the ring
    source, drain, gate_pad = clamp(cell, 49.0, gate_y + 1.2)
    rect(cell, "Metal1", 47.5, gate_y + 1.2, source + STRIP_HALF, gate_y + 2.2)
    rect(cell, "Metal2", drain - STRIP_HALF, gate_y + 0.5, drain + STRIP_HALF, gate_y + 2.2)
    stack(cell, "Metal2", "Metal3", *gate_pad)
    pd_x = (gate_pad[0] + gate_pad[2]) / 2
    rect(cell, "Metal3", pd_x - 0.4, gate_pad[1], pd_x + 0.4, cin[3] + 2.5)
    stack(cell, "Metal2", "Metal3", pd_x - 0.4, cin[3] + 1.5, pd_x + 0.4, cin[3] + 2.5)
    rect(cell, "Metal2", pd_x - 0.4, cin[3] + 1.5, pd_x + 0.4, PD_LEVEL + 0.5)
    d.port("Metal2", pd_x, PD_LEVEL, PD)

    # rb1 from the gate hub to vb1
    low, high = resistor(cell, RB1, 44.2, 20.0)
    stack(cell, "Metal1", "Metal2", *low)
    rect(cell, "Metal2", low[0], gate_y + 3.0, low[2], low[3])
    stack(cell, "Metal1", "Metal4", *high)
    rect(cell, "Metal4", low[0], high[1], 90.0, high[3] + 0.6)

    # vb1 from the diode up to the channel above the stage
    vb1_x = diode_gate[2] + 0.5
    rect(cell, "Metal2", diode_gate[0], diode_gate[1], vb1_x + 1.5, diode_gate[3])
    stack(cell, "Metal2", "Metal4", vb1_x, diode_gate[1], vb1_x + 1.5, VB1_LEVEL + 1.0)
    d.port("Metal4", vb1_x + 0.75, VB1_LEVEL, VB1)

    # source damping above the row
    low, high = resistor(cell, DAMP_S1, 60.0, 21.0)
    stack(cell, "Metal1", "Metal4", *low)
    rect(cell, "Metal4", 60.0, row_y, 64.0, low[3])
    stack(cell, "Metal1", "Metal4", *high)
    rect(cell, "Metal4", 60.0, high[1], 64.0, 26.0)
    stack(cell, "Metal4", "TopMetal1", 60.0, 23.5, 64.0, 26.0)
    damp_cap = mim(cell, 52.0, 27.5, DAMP_S1_CAP, DAMP_S1_CAP)
    rect(cell, "TopMetal1", 60.0, 23.5, 64.0, damp_cap[1] + 2.0)

    # ground strap from the ring up to the channel, and the ring's tie to stage 2
    stack(cell, "Metal1", "Metal4", 93.0, 6.0, 97.0, 8.0)
    rect(cell, "Metal1", 91.0, 6.0, 97.0, 8.0)
    rect(cell, "Metal1", 93.0, 4.7, 97.0, 6.0)
    stack(cell, "Metal2", "Metal4", 93.0, 8.0, 97.0, VSS_IN_LEVEL + 2.0)
    rect(cell, "Metal5", damp_cap[2], 40.0, 97.0, 45.0)
    stack(cell, "Metal4", "Metal5", 93.0, 40.0, 97.0, 45.0)
    d.port("Metal4", 95.0, VSS_IN_LEVEL, SUBSTRATE)
    return d


def lna_stage2(layout):
    d = Drawing(layout, "lna_stage2")
    cell = d.cell
    row_x, row_y, w = 72.0, 9.0, M2_FINGER_W
    gate_y = row_y + w + GATE_GAP
    right, top = STAGE2_SIZE

    # m2 and the stage-2 diode
    diode_gate, plate = amplifier_and_diode(d, row_x, row_y, w, M2_FINGERS, db.DBox(66.5, 5.5, 96.5, 17.0),
                                            97.9, 0.8, top, DRAIN2, DRAIN2_LEVEL)

    # d2 bus to the bottom edge and c2
    stack(cell, "Metal2", "Metal4", row_x, 0.0, 105.0, 4.0)
    d.port("Metal4", 78.0, 0.5, D2)
    c2 = mim(cell, 98.0, 6.0, C2_W, C2_L)
    stack(cell, "Metal4", "TopMetal1", 99.0, 0.0, 104.0, 3.5)
    rect(cell, "TopMetal1", 99.0, 0.0, 104.0, 8.0)
    rect(cell, "Metal5", c2[2], 10.0, right, 14.0)
    d.port("Metal5", right - 0.5, 12.0, OUT)

    # d1 from the left edge to the top plate of cc
    stack(cell, "Metal2", "Metal4", 0.0, 0.0, 14.0, 4.0)
    stack(cell, "Metal4", "TopMetal1", 4.0, 0.0, 12.0, 3.5)
    rect(cell, "TopMetal1", 4.0, 0.0, 12.0, 9.0)
    d.port("Metal4", 0.5, 2.0, D1)
    cc = mim(cell, 2.0, 7.0, CC_SIDE, CC_SIDE)

    # c1 beside cc, top plate joined to cc's and bottom plate down to the ring
    c1 = mim(cell, 63.5, 36.0, C1_SIDE, C1_SIDE)
    rect(cell, "TopMetal1", cc[2] - 1.0, 38.0, c1[0] + 1.0, 46.0)
    stack(cell, "Metal4", "Metal5", 74.0, 36.0, 75.5, 38.0)
    rect(cell, "Metal4", 74.0, 16.4, 75.5, 38.0)
    stack(cell, "Metal1", "Metal4", 74.0, 16.4, 75.5, 17.0)

    # lg2a from the bottom plate of cc
    rect(cell, "Metal5", 30.0, 0.0, 34.0, cc[1])
    stack(cell, "Metal2", "Metal5", 30.0, 0.0, 34.0, 3.0)
    d.port("Metal4", 32.0, 0.5, LG2A)

    # lg2b, rg2 and rb2
    stack(cell, "Metal2", "Metal3", 63.5, 0.0, 66.0, 3.0)
    d.port("Metal3", 64.75, 0.5, LG2B)
    low, rg2_high = resistor(cell, RG2, 67.5, 22.0)
    stack(cell, "Metal1", "Metal3", rg2_high[0], rg2_high[1], 69.5, rg2_high[3])
    rect(cell, "Metal3", 63.5, rg2_high[1], 69.5, rg2_high[3])
    stack(cell, "Metal1", "Metal2", low[0], low[1], 69.5, low[3])
    rect(cell, "Metal2", 67.5, gate_y, 69.5, low[3])
    rect(cell, "Metal2", 67.5, gate_y, row_x + 1.0, gate_y + 1.0)
    low, high = resistor(cell, RB2, 64.5, 23.2)
    stack(cell, "Metal1", "Metal3", *low)
    rect(cell, "Metal3", 63.5, 0.0, 66.0, max(low[3], rg2_high[3]))
    stack(cell, "Metal1", "Metal2", *high)
    rect(cell, "Metal2", high[0], high[1], high[2], 28.0)

    # power-down clamp, its source on the gate and its drain on the source plate
    source, drain, gate_pad = clamp(cell, 70.3, gate_y + 1.3, "Metal3")
    rect(cell, "Metal1", 67.4, gate_y + 1.3, source + STRIP_HALF, gate_y + 2.3)
    stack(cell, "Metal1", "Metal2", 67.5, gate_y + 1.3, 69.5, gate_y + 2.3)
    rect(cell, "Metal3", drain - STRIP_HALF, row_y + w + 1.0, row_x + 1.5, gate_y + 2.3)
    pd_x = (gate_pad[0] + gate_pad[2]) / 2
    rect(cell, "Metal2", pd_x - 0.3, gate_pad[1], pd_x + 0.3, 19.7)
    rect(cell, "Metal2", pd_x - 0.3, 19.0, 103.5, 19.7)
    rect(cell, "Metal2", 102.0, 19.0, 103.5, PD_LEVEL + 0.5)
    d.port("Metal2", 102.75, PD_LEVEL, PD)

    # vb2 from the diode to rb2 and up past the damping capacitors
    rect(cell, "Metal2", diode_gate[0], diode_gate[1], 100.5, diode_gate[3])
    stack(cell, "Metal2", "Metal3", 99.0, diode_gate[1], 100.5, diode_gate[3])
    rect(cell, "Metal3", 99.0, diode_gate[1], 100.5, VB2_LEVEL + 0.5)
    stack(cell, "Metal2", "Metal3", 99.0, 27.0, 100.5, 28.0)
    rect(cell, "Metal2", high[0], 27.0, 100.5, 28.0)
    d.port("Metal3", 99.75, VB2_LEVEL, VB2)

    # source plate and its ground strap, with the exit to the right edge
    # Metal4 alone over the diode, whose drain rises on Metal3
    stack(cell, "Metal3", "Metal4", row_x, row_y, plate[2], row_y + w + 1.6)
    rect(cell, "Metal4", plate[2], row_y, 97.0, row_y + w + 1.6)
    stack(cell, "Metal3", "Metal4", 93.0, row_y, 97.0, 90.0)
    d.port("Metal4", 95.0, VSS_EXIT_LEVEL, VSS)

    # drain damping
    low, high = resistor(cell, DAMP_D2, 108.0, c2[3] + 5.0)
    stack(cell, "Metal1", "Metal4", *low)
    rect(cell, "Metal4", 108.0, c2[3] + 1.5, 112.0, low[3])
    stack(cell, "Metal4", "TopMetal1", 108.0, c2[3] + 1.5, 112.0, c2[3] + 4.0)
    rect(cell, "TopMetal1", 108.0, c2[3] - 1.0, 112.0, c2[3] + 4.0)
    stack(cell, "Metal1", "Metal4", *high)
    rect(cell, "Metal4", 108.0, high[1], 112.0, 72.5)
    stack(cell, "Metal4", "TopMetal1", 108.0, 70.0, 112.0, 72.5)
    damp2_cap = mim(cell, 47.0, 68.5, DAMP_D2_CAP, DAMP_D2_CAP)
    rect(cell, "TopMetal1", damp2_cap[2] - 1.0, 70.0, 112.0, 72.5)

    # interstage damping above cc
    low, high = resistor(cell, DAMP_D1, 40.5, cc[3] + 4.0)
    stack(cell, "Metal1", "Metal4", *low)
    rect(cell, "Metal4", 40.5, cc[3] + 1.2, 44.5, low[3])
    stack(cell, "Metal4", "TopMetal1", 40.5, cc[3] + 1.2, 44.5, cc[3] + 3.5)
    rect(cell, "TopMetal1", 40.5, cc[3] - 1.0, 44.5, cc[3] + 3.5)
    stack(cell, "Metal1", "Metal4", *high)
    rect(cell, "Metal4", 40.5, high[1], 44.5, high[3] + 3.0)
    stack(cell, "Metal4", "TopMetal1", 40.5, high[3] + 0.5, 44.5, high[3] + 3.0)
    damp1_cap = mim(cell, 2.0, 68.5, DAMP_D1_CAP, DAMP_D1_CAP)
    rect(cell, "TopMetal1", damp1_cap[2] - 1.0, high[3] + 0.5, 44.5, high[3] + 3.0)

    # damp1's bottom plate to the ring along the left edge, damp2's to the ground strap
    rect(cell, "Metal5", 0.4, damp1_cap[1] + 0.5, 2.5, damp1_cap[1] + 4.5)
    stack(cell, "Metal4", "Metal5", 0.4, damp1_cap[1] + 0.5, 1.6, damp1_cap[1] + 4.5)
    rect(cell, "Metal4", 0.4, 4.7, 1.6, damp1_cap[1] + 4.5)
    stack(cell, "Metal1", "Metal4", 0.4, 4.7, 1.6, 5.6)
    rect(cell, "Metal5", damp2_cap[2], 85.0, 97.0, 90.0)
    stack(cell, "Metal3", "Metal5", 93.0, 85.0, 97.0, 90.0)
    return d


def track_width(net):
    return TRACK_WIDTHS.get(net, TRACK_WIDTH)


class Device:
    def __init__(self, kind, finger_w, l, stripes, gates):
        self.kind = kind
        self.finger_w = finger_w
        self.l = l
        self.stripes = stripes
        self.gates = gates if isinstance(gates, list) else [gates] * (len(stripes) - 1)
        self.fingers = len(stripes) - 1

    @property
    def width(self):
        return 0.3 + self.fingers * (self.l + 0.38)


def row_nets(devices, ring_net):
    sd_nets = [net for net in SD_ORDER
               if net == ring_net or any(net in device.stripes for device in devices)]
    gate_nets = [net for net in GATE_ORDER if any(net in device.gates for device in devices)]
    return sd_nets, gate_nets


def row_floor(devices, ring_net):
    sd_nets, _ = row_nets(devices, ring_net)
    return -0.15 - sum(TRACK_SPACE + track_width(net) for net in sd_nets) - RING_CLEARANCE - RING_WIDTH


def mos_row(cell, devices, x, y, kind, ring_net):
    """Draws a row of devices, each net on its own Metal2 track, inside a tie ring.

    S/D tracks lie below the row and gate tracks above. Returns the ring box and
    the tracks of each net as (y, width)."""
    height = max(device.finger_w for device in devices)
    sd_nets, gate_nets = row_nets(devices, ring_net)
    sd_track = {}
    level = y - 0.15
    for net in sd_nets:
        level -= TRACK_SPACE + track_width(net) / 2
        sd_track[net] = level
        level -= track_width(net) / 2
    gate_track = {net: y + height + 0.45 + index * TRACK_PITCH for index, net in enumerate(gate_nets)}

    cursor = x
    for device in devices:
        place(cell, device.kind, {"w": "%gu" % round(device.finger_w * device.fingers, 4),
                                  "l": "%gu" % device.l, "ng": device.fingers}, cursor, y)
        pitch = device.l + 0.38
        for index, net in enumerate(device.stripes):
            center = cursor + 0.15 + index * pitch
            track = sd_track[net]
            rect(cell, "Metal1", center - 0.08, track, center + 0.08, y + 0.2)
            rect(cell, "Metal1", center - 0.105, track - 0.145, center + 0.105, track + 0.145)
            rect(cell, "Via1", center - 0.095, track - 0.095, center + 0.095, track + 0.095)
        for index, net in enumerate(device.gates):
            left = cursor + 0.34 + index * pitch
            center = left + device.l / 2
            track = gate_track[net]
            rect(cell, "GatPoly", left, y + device.finger_w, left + device.l, track + 0.15)
            gate_contact(cell, center, track)
            rect(cell, "Via1", center - 0.095, track - 0.095, center + 0.095, track + 0.095)
        cursor += device.width + DEVICE_GAP
    right = cursor - DEVICE_GAP
    if kind == "ntap":
        # one implant over the row, or the gaps between devices are pSD notches
        rect(cell, "pSD", x - 0.18, y - 0.3, right + 0.18, y + height + 0.3)

    margin = RING_CLEARANCE + RING_WIDTH
    bottom = y + row_floor(devices, ring_net)
    top = max(gate_track.values()) + 0.15 + margin
    ring = db.DBox(snap(x - 0.31 - margin), snap(bottom), snap(right + 0.31 + margin), snap(top))
    tie_ring(cell, ring, kind)
    if kind == "ntap":
        rect(cell, "NWell", ring.left, ring.bottom, ring.right, ring.top)

    tracks = {}
    for net, track in sd_track.items():
        tracks.setdefault(net, []).append((track, track_width(net)))
    for net, track in gate_track.items():
        tracks.setdefault(net, []).append((track, TRACK_WIDTH))
    return ring, tracks


def interleave(first, second):
    """Spreads the items of the shorter list evenly through the longer one."""
    if len(first) < len(second):
        first, second = second, first
    result = []
    taken = 0
    for index, item in enumerate(first):
        result.append(item)
        while taken < len(second) and (taken + 0.5) * len(first) <= (index + 1) * len(second):
            result.append(second[taken])
            taken += 1
    result.extend(second[taken:])
    return result


def reference_devices():
    dummy = Device("nmos", REFERENCE_W, REFERENCE_L, [BIAS_GROUND, BIAS_GROUND], BIAS_GROUND)
    reference = Device("nmos", REFERENCE_W, REFERENCE_L, [BIAS_GROUND, REFERENCE], REFERENCE)
    sink = Device("nmos", REFERENCE_W, REFERENCE_L, [BIAS_GROUND, TAIL], REFERENCE)
    hold1 = Device("nmos", REFERENCE_W, REFERENCE_L, [BIAS_GROUND, VB1], REFERENCE)
    hold2 = Device("nmos", REFERENCE_W, REFERENCE_L, [BIAS_GROUND, VB2], REFERENCE)
    cascode = Device("nmos", CASCODE_W, CASCODE_L, [TAIL, SHIFT], LIFTED)
    half = REFERENCE_COUNT // 2
    middle = ([hold1] * HOLD_COUNT + [reference] * half + [sink] * SINK_COUNT
              + [reference] * (REFERENCE_COUNT - half) + [hold2] * HOLD_COUNT)
    return [dummy] + middle + [dummy, cascode]


def mirror_devices():
    # pairs share their drain, so an odd bank keeps one single finger next to the diode
    def pair(net, finger_w):
        return Device("pmos", finger_w, SOURCE_L, [VDD, net, VDD], MIRROR)

    def single(net, finger_w):
        return Device("pmos", finger_w, SOURCE_L, [VDD, net], MIRROR)

    dummy = Device("pmos", SOURCE1_W, SOURCE_L, [VDD, VDD, VDD], VDD)
    source1 = [pair(DRAIN1, SOURCE1_W)] * (SOURCE1_COUNT // 2)
    source2 = [pair(DRAIN2, SOURCE2_W)] * (SOURCE2_COUNT // 2)
    odd1 = [single(DRAIN1, SOURCE1_W)] * (SOURCE1_COUNT % 2)
    odd2 = [single(DRAIN2, SOURCE2_W)] * (SOURCE2_COUNT % 2)
    diode = [pair(MIRROR, PDIODE_W)] * (PDIODE_COUNT // 2) + [single(MIRROR, PDIODE_W)] * (PDIODE_COUNT % 2)
    left = interleave(source1[:len(source1) // 2], source2[:len(source2) // 2])
    right = interleave(source1[len(source1) // 2:], source2[len(source2) // 2:])
    return [dummy] + left + odd1 + diode + odd2 + right[::-1] + [dummy]


def switch_devices(kind):
    gate = ON if kind == "nmos" else BLOCK
    stripes = [LIFTED if index % 2 == 0 else IREF for index in range(SWITCH_FINGERS + 1)]
    drive = (Device("nmos", BLOCK_W, LOGIC_L, [BIAS_GROUND, BLOCK], ON) if kind == "nmos"
             else Device("pmos", BLOCK_W, LOGIC_L, [IREF, BLOCK], ON))
    return [Device(kind, SWITCH_W / SWITCH_FINGERS, LOGIC_L, stripes, gate), drive]


def logic_devices(kind):
    # the gain-step nand and its inverter sit beside the pd buffer, whose on node they take.
    # the 2 um nmos are drawn as two 1 um fingers to keep the row, and the bias block, no taller
    if kind == "nmos":
        return [Device("nmos", INVERTER_N_W, LOGIC_L, [BIAS_GROUND, ON], PD),
                Device("nmos", INVERTER_N_W, LOGIC_L, [BIAS_GROUND, OFF], ON),
                Device("nmos", INVERTER_N_W, LOGIC_L, [BIAS_GROUND, STEP_NAND, BIAS_GROUND], ON),
                Device("nmos", INVERTER_N_W, LOGIC_L, [STEP_NAND, STEP_B, STEP_NAND], LOW_GAIN),
                Device("nmos", INVERTER_N_W, LOGIC_L, [BIAS_GROUND, STEP, BIAS_GROUND], STEP_B)]
    return [Device("pmos", INVERTER_P_W, LOGIC_L, [VDD, ON], PD),
            Device("pmos", INVERTER_P_W, LOGIC_L, [VDD, OFF], ON),
            Device("pmos", INVERTER_P_W, LOGIC_L, [VDD, STEP_B, VDD], [LOW_GAIN, ON]),
            Device("pmos", INVERTER_P_W, LOGIC_L, [VDD, STEP, VDD], STEP_B)]


def clamp_devices(kind):
    if kind == "nmos":
        return [Device("nmos", BIAS_CLAMP_W, LOGIC_L, [BIAS_GROUND, net], OFF) for net in (REFERENCE, VB1, VB2)]
    feedback = [Device("pmos", FEEDBACK_W, FEEDBACK_L, [source, drain] * (FEEDBACK_COUNT // 2) + [source], SHIFT)
                for source, drain in ((DRAIN1, VB1), (DRAIN2, VB2))]
    return [Device("pmos", BIAS_CLAMP_W, LOGIC_L, [VDD, MIRROR], ON)] + feedback


def resistor_devices():
    return [(LIFT, LIFTED, REFERENCE), (SHIFT_RESISTOR, MIRROR, SHIFT)]


def resistor_nets(resistors, ring_net):
    nets = {net for _, low, high in resistors for net in (low, high)} | {ring_net}
    return [net for net in SD_ORDER if net in nets]


def resistor_floor(resistors, ring_net):
    nets = resistor_nets(resistors, ring_net)
    return -0.6 - sum(TRACK_SPACE + track_width(net) for net in nets) - RESISTOR_CLEARANCE - RING_WIDTH


def resistor_row(cell, resistors, x, y, ring_net):
    """Poly resistors laid along the row, each pad taken down to its net's Metal2 track below.

    Returns the ring box and the tracks of each net as (y, width), as mos_row does."""
    level = y - 0.6
    track = {}
    for net in resistor_nets(resistors, ring_net):
        level -= TRACK_SPACE + track_width(net) / 2
        track[net] = level
        level -= track_width(net) / 2

    # turned a quarter, the upper head lies on the left and the lower head on the right
    cursor = x + RESISTOR_PAD
    height = 0.0
    for (pcell, w, l), left_net, right_net in resistors:
        width = float(w.rstrip("u"))
        length = snap(float(l.rstrip("u")))
        place(cell, pcell, {"w": w, "l": f"{length:.3f}u"}, cursor + length, y, rotation=1)
        for net, inner, outer in ((left_net, cursor - 0.13, cursor - RESISTOR_PAD),
                                  (right_net, cursor + length + 0.13, cursor + length + RESISTOR_PAD)):
            rect(cell, "Metal1", inner, y + 0.02, outer, y + width - 0.02)
            centre = (inner + outer) / 2
            rect(cell, "Metal1", centre - 0.08, track[net], centre + 0.08, y + 0.1)
            rect(cell, "Metal1", centre - 0.105, track[net] - 0.145, centre + 0.105, track[net] + 0.145)
            rect(cell, "Via1", centre - 0.095, track[net] - 0.095, centre + 0.095, track[net] + 0.095)
        height = max(height, width)
        cursor += length + 2 * RESISTOR_PAD + RESISTOR_GAP
    right = cursor - RESISTOR_GAP - RESISTOR_PAD

    margin = RESISTOR_CLEARANCE + RING_WIDTH
    ring = db.DBox(snap(x - margin), snap(y + resistor_floor(resistors, ring_net)),
                   snap(right + margin), snap(y + height + 0.2 + margin))
    tie_ring(cell, ring, "ptap")
    return ring, {net: [(level, track_width(net))] for net, level in track.items()}


# rows from the bottom: devices, tie kind, ring net
ROWS = [
    ("mirror", lambda: mirror_devices(), "ntap", VDD),
    ("reference", lambda: reference_devices(), "ptap", SUBSTRATE),
    ("switch_n", lambda: switch_devices("nmos"), "ptap", SUBSTRATE),
    ("switch_p", lambda: switch_devices("pmos"), "ntap", IREF),
    ("clamp_n", lambda: clamp_devices("nmos"), "ptap", SUBSTRATE),
    ("clamp_p", lambda: clamp_devices("pmos"), "ntap", VDD),
    ("logic_n", lambda: logic_devices("nmos"), "ptap", SUBSTRATE),
    ("logic_p", lambda: logic_devices("pmos"), "ntap", VDD),
    ("resistors", lambda: resistor_devices(), "rppd", SUBSTRATE),
]


def lna_bias(layout):
    d = Drawing(layout, "lna_bias")
    cell = d.cell

    # rows
    left_channel = [spine for spine in SPINES if spine[1] == "left"]
    right_channel = [spine for spine in SPINES if spine[1] == "right"]
    row_x = sum(width + SPINE_SPACE for _, _, width in left_channel) + 2.0
    cursor = 0.0
    placed = []
    for row_name, devices, kind, ring_net in ROWS:
        devices = devices()
        if kind == "rppd":
            y = cursor - resistor_floor(devices, ring_net)
            ring, tracks = resistor_row(cell, devices, row_x, y, ring_net)
        else:
            y = cursor - row_floor(devices, ring_net)
            ring, tracks = mos_row(cell, devices, row_x, y, kind, ring_net)
        placed.append((row_name, ring, kind, ring_net, tracks))
        cursor = ring.top + ROW_GAP
    rows_right = max(row[1].right for row in placed)

    # spines
    spine_x = {}
    edge = row_x - 2.0
    for net, _, width in left_channel:
        spine_x[net] = (edge - width / 2, width)
        edge -= width + SPINE_SPACE
    edge = rows_right + 2.0
    for net, _, width in right_channel:
        spine_x[net] = (edge + width / 2, width)
        edge += width + SPINE_SPACE
    x_right = max(x + width / 2 for x, width in spine_x.values())

    # tracks out to the spines, and rings onto their tracks
    reach = {}
    for row_name, ring, kind, ring_net, tracks in placed:
        for net, levels in tracks.items():
            x, _ = spine_x[net]
            for level, width in levels:
                low = min(x, ring.left + 0.3)
                high = max(x, ring.right - 0.3)
                strap(cell, "Metal2", low, level, high, level, width)
                via(cell, x, level, "Metal2", "Metal3", rows=max(1, int((width + 0.19) / 0.48)))
                reach.setdefault(net, []).append(level)
        level = tracks[ring_net][0][0]
        via(cell, ring.left + RING_WIDTH / 2, level, "Metal1", "Metal2")
        via(cell, ring.right - RING_WIDTH / 2, level, "Metal1", "Metal2")

    bottom = min(ring.bottom for _, ring, _, _, _ in placed) - 1.0
    top = max(ring.top for _, ring, _, _, _ in placed) + 1.0
    taps = decoupling(cell, spine_x, x_right + CAP_GAP, bottom)
    for net, level in taps:
        reach[net].append(level)
    top = max(top, max(reach[VB1]) + 1.0, max(reach[BIAS_GROUND]) + 1.0)
    for net, (x, width) in spine_x.items():
        low, high = min(reach[net]), max(reach[net])
        if net in (VB1, VB2, DRAIN1, DRAIN2, PD, VDD, BIAS_GROUND, STEP):
            low = bottom
        if net in (IREF, PD, VDD, BIAS_GROUND, SUBSTRATE, LOW_GAIN):
            high = top
        rect(cell, "Metal3", x - width / 2, low - 0.2, x + width / 2, high + 0.2)

    # ports
    for net in (VB1, VB2, DRAIN1, DRAIN2, STEP):
        d.port("Metal3", spine_x[net][0], bottom, net)
    for net in dict.fromkeys((IREF, PD, VDD, BIAS_GROUND, SUBSTRATE, LOW_GAIN)):
        d.port("Metal3", spine_x[net][0], top, net)
    d.bottom = bottom
    return d


def plate_tap(cell, cap_x, y, low_metal):
    """Brings a net from low_metal up to the top plate of the MIM whose left edge is cap_x."""
    tap_x = cap_x - TAP_OFFSET
    via(cell, tap_x, y, low_metal, "TopMetal2")
    rect(cell, "TopMetal2", tap_x - 1.0, y - 1.0, cap_x + 5.0, y + 1.0)
    via(cell, cap_x + 4.0, y, "TopMetal1", "TopMetal2")
    return tap_x


def plate_drops(cell, cap_x, y, w, metal="Metal4"):
    """Via4 along the bottom plate margin below the MIM at (cap_x, y)."""
    count = max(1, int(w // 8))
    for index in range(count):
        via(cell, cap_x + 2.0 + index * (w - 4.0) / max(1, count - 1), y - 0.3, metal, "Metal5")


def decoupling(cell, spine_x, cap_x, bottom):
    # vb2 below vb1, with their bottom plates 0.6 um apart
    taps = []
    for index, net in enumerate((VB2, VB1)):
        cap_y = bottom + 0.6 + index * (DECOUPLE_L + 1.8)
        mim(cell, cap_x, cap_y, DECOUPLE_W, DECOUPLE_L)
        level = cap_y + DECOUPLE_L / 2
        tap_x = plate_tap(cell, cap_x, level, "Metal4")
        spine = spine_x[net][0]
        strap(cell, "Metal4", spine, level, tap_x, level, 0.6)
        via(cell, spine, level, "Metal3", "Metal4")
        taps.append((net, level))

        plate_drops(cell, cap_x, cap_y, DECOUPLE_W)
        vss = spine_x[BIAS_GROUND][0]
        strap(cell, "Metal4", vss, cap_y - 0.3, cap_x + DECOUPLE_W - 2.0, cap_y - 0.3, 0.4)
        via(cell, vss, cap_y - 0.3, "Metal3", "Metal4")
        taps.append((BIAS_GROUND, cap_y - 0.3))
    return taps


def island(cell, x, y, length):
    """A Metal4 to TopMetal2 stack, one cut wide and length um tall, for a tap between plates."""
    via(cell, x, y, "Metal4", "Metal5", columns=2, rows=int((length + 0.19) / 0.48))
    via(cell, x, y, "Metal5", "TopMetal1", rows=int((length - 0.42) / 0.84))
    via(cell, x, y, "TopMetal1", "TopMetal2", rows=int((length + 0.06) / 1.96))


def plate_vias(cell, x, y, w, l, columns=8, rows=8):
    via(cell, x + w / 2, y + l / 2, "TopMetal1", "TopMetal2", columns=columns, rows=rows)


def group_tiles(group):
    scale = GROUP_AREAS[group] / sum(w * l for _, _, w, l in TILES[group])
    assert scale <= 1.0, "%s needs %.0f um2 more" % (group, (scale - 1.0) * GROUP_AREAS[group])
    tiles = [(x, y, w, snap(l * scale)) for x, y, w, l in TILES[group]]
    for _, _, w, l in tiles:
        assert w * l <= MIM_LIMIT
    return tiles


def bridges(cell, tiles, keep_out):
    # bottom plates of neighbouring tiles joined on Metal5 across their gap
    for index, (x, y, w, l) in enumerate(tiles):
        for ox, oy, ow, ol in tiles[index + 1:]:
            gap_x = max(ox - (x + w), x - (ox + ow))
            gap_y = max(oy - (y + l), y - (oy + ol))
            if 0.0 < gap_x < SIDE_GAP and gap_y < 0.0:
                low, high = max(y, oy) + 1.0, min(y + l, oy + ol) - 1.0
                for band_low, band_high in keep_out:
                    if low < band_high and high > band_low:
                        low = max(low, band_high)
                if high > low:
                    rect(cell, "Metal5", min(x + w, ox + ow) - 0.6, low, max(x, ox) + 0.6, high)
            elif 0.0 < gap_y < STACK_GAP and gap_x < 0.0:
                low, high = max(x, ox) + 1.0, min(x + w, ox + ow) - 1.0
                rect(cell, "Metal5", low, min(y + l, oy + ol) - 0.6, high, max(y, oy) + 0.6)


def damping(cell, x, y):
    """A damping resistor under its group's plate, in its own ring, with its low end on the
    bias ground strap and its ring on the substrate strap."""
    low, high, ring = ringed_resistor(cell, ("rsil", DAMP_W, DAMP_L), x, y)
    via(cell, high[0], high[1], "Metal1", "Metal5", columns=10, rows=2)
    via(cell, low[0], low[1], "Metal1", "Metal3", columns=10, rows=2)
    ground_x = ring.left - 2.0
    rect(cell, "Metal3", ground_x - 1.0, low[1] - 0.5, low[0] + 2.0, low[1] + 0.5)
    strap(cell, "Metal3", ground_x, low[1], ground_x, SUPPLY_GROUND_LEVEL, 2.0)
    via(cell, ground_x, SUPPLY_GROUND_LEVEL, "Metal3", "Metal4", columns=3, rows=3)
    tie_x = ring.left - 5.0
    via(cell, tie_x, ring.bottom + RING_WIDTH / 2, "Metal1", "Metal3")
    rect(cell, "Metal1", tie_x - 0.3, ring.bottom, ring.left + RING_WIDTH, ring.bottom + RING_WIDTH)
    strap(cell, "Metal3", tie_x, ring.bottom, tie_x, SUBSTRATE_LEVEL, 2.0)
    via(cell, tie_x, SUBSTRATE_LEVEL, "Metal3", "Metal4", columns=3, rows=3)


def lna_supply(layout):
    d = Drawing(layout, "lna_supply")
    cell = d.cell
    tap_x = SIDE_X - TAP_OFFSET
    low, high, ring = ringed_resistor(cell, FILTER, FILTER_X, FILTER_Y)
    vdd_y = low[1] - ISLAND / 2 - 6.0

    # capacitor tiles
    placed = {}
    for group in TILES:
        tiles = group_tiles(group)
        for x, y, w, l in tiles:
            mim(cell, x, y, w, l)
            plate_vias(cell, x, y, w, l)
        bridges(cell, tiles, [(vdd_y - ISLAND, vdd_y + ISLAND)])
        placed[group] = tiles

    # vdd on TopMetal2 over the decoupling tiles
    top = CORE_TOP - 0.6
    for left in VDD_STRAPS:
        bottom = min(y for group in (DECOUPLE + "_1", DECOUPLE + "_2") for x, y, w, _ in placed[group]
                     if x <= left and left + STRAP_WIDTH <= x + w)
        rect(cell, "TopMetal2", left, bottom + 1.0, left + STRAP_WIDTH, top)
    rect(cell, "TopMetal2", VDD_STRAPS[0], VDD_BAR[0], VDD_STRAPS[-1] + STRAP_WIDTH, VDD_BAR[1])
    d.port("TopMetal2", VDD_STRAPS[0] + STRAP_WIDTH / 2, top - 1.0, VDD)

    # vdd1 on TopMetal2 over the filter tiles, down to Metal5 beside the gap between the stages
    for left, (x, y, w, l) in zip(VDD1_STRAPS, placed[FILTER_GROUP]):
        rect(cell, "TopMetal2", left, y, left + STRAP_WIDTH, y + l)
    island_x = GAP_X - 0.75
    rect(cell, "TopMetal2", VDD1_STRAPS[0], VDD1_BAR[0], island_x + 1.0, VDD1_BAR[1])
    # no Via4 here, because the core's Metal3 to Metal5 stack below lays its own
    via(cell, island_x, VDD1_BAR[1] - 2.0, "Metal5", "TopMetal1", rows=4)
    via(cell, island_x, VDD1_BAR[1] - 2.0, "TopMetal1", "TopMetal2", rows=2)

    # filter bottom plates onto the substrate strap in the channel above stage 1
    for left in VDD1_STRAPS:
        via(cell, left + STRAP_WIDTH / 2, VSS_IN_LEVEL, "Metal4", "Metal5", columns=20, rows=4)

    # damping resistors, each under a plate of its own group
    for x, y in DAMP_PLACES.values():
        damping(cell, x, y)

    # bias ground and substrate straps on Metal4, out to the left edge
    strap(cell, "Metal4", 1.0, SUPPLY_GROUND_LEVEL, STRAP_END, SUPPLY_GROUND_LEVEL, 2.0)
    strap(cell, "Metal4", 1.0, SUBSTRATE_LEVEL, STRAP_END, SUBSTRATE_LEVEL, 2.0)
    d.port("Metal4", 1.0, SUPPLY_GROUND_LEVEL, BIAS_GROUND)
    d.port("Metal4", 1.0, SUBSTRATE_LEVEL, SUBSTRATE)

    # vdd1 filter above the bias cell, its ring on the substrate strap
    via(cell, low[0], low[1], "Metal1", "Metal4", columns=40, rows=2)
    via(cell, high[0], high[1], "Metal1", "Metal4", columns=40, rows=2)
    tie_x = ring.left + RING_WIDTH / 2
    via(cell, tie_x, ring.top - RING_WIDTH / 2, "Metal1", "Metal3")
    strap(cell, "Metal3", tie_x, ring.top - RING_WIDTH / 2, tie_x, SUBSTRATE_LEVEL, 1.0)
    via(cell, tie_x, SUBSTRATE_LEVEL, "Metal3", "Metal4")

    # vdd tap in the gap left of the side column, and the vdd wire to the bias cell
    island(cell, tap_x, vdd_y, ISLAND)
    rect(cell, "TopMetal2", VDD_STRAPS[2], vdd_y - ISLAND / 2, tap_x + 1.0, vdd_y + ISLAND / 2)
    rect(cell, "Metal4", tap_x - WIRE / 2, vdd_y - ISLAND / 2, tap_x + 0.5, low[1] + 0.8)
    rect(cell, "Metal4", low[0] - 25.0, low[1] - WIRE / 2, tap_x + 0.5, low[1] + 0.8)
    d.vdd_wire = (low[0] - 25.0, low[1] - WIRE / 2, tap_x + 0.5, low[1] + 0.8)

    # vdd1 across on Metal4 and down to the gap between the stages on Metal3
    rect(cell, "Metal4", VDD1_X - WIRE / 2, high[1] - 0.8, FILTER_X + FILTER[1], high[1] + WIRE / 2)
    rect(cell, "Metal3", VDD1_X - WIRE / 2, 92.0, VDD1_X + WIRE / 2, high[1] + WIRE / 2)
    via(cell, VDD1_X, high[1] + 1.0, "Metal3", "Metal4", columns=8, rows=6)
    return d


def lna_step(layout, name, ground):
    """One shunt: two MIMs side by side, then a column with the step resistor, the switch
    in its ring and the bleed. The strip runs from y = 0 to STEP_HEIGHT."""
    d = Drawing(layout, name)
    cell = d.cell

    # dc block, bottom plates joined between the two
    cap_y = 4.5
    for x in (0.0, STEP_CAP + 2.0):
        mim(cell, x, cap_y, STEP_CAP, STEP_CAP)
    rect(cell, "Metal5", STEP_CAP - 0.6, cap_y + 6.0, STEP_CAP + 2.6, cap_y + STEP_CAP - 6.0)
    rect(cell, "TopMetal1", 4.0, cap_y + STEP_CAP - 6.0, 2 * STEP_CAP - 2.0, cap_y + STEP_CAP - 1.0)
    right = 2 * STEP_CAP + 2.0
    column = right + 2.0

    # step resistor turned a quarter, the block on its left head and the switch node on its right
    pcell, w, l = STEP_RESISTOR
    width = float(w.rstrip("u"))
    length = snap(float(l.rstrip("u")))
    resistor_y = 22.0
    cursor = column + RESISTOR_PAD
    place(cell, pcell, {"w": w, "l": f"{length:.3f}u"}, cursor + length, resistor_y, rotation=1)
    block_pad = (cursor - RESISTOR_PAD, resistor_y + 0.02, cursor - 0.13, resistor_y + width - 0.02)
    switch_pad = (cursor + length + 0.13, resistor_y + 0.02, cursor + length + RESISTOR_PAD, resistor_y + width - 0.02)
    rect(cell, "Metal1", *block_pad)
    rect(cell, "Metal1", *switch_pad)
    rect(cell, "Metal5", right - 2.0, 30.0, block_pad[2], 34.0)
    stack(cell, "Metal1", "Metal5", block_pad[0], 30.0, block_pad[2], 34.0)

    # switch in its own ring, source strips on the ground
    row_x = column + 4.6
    row_y = 8.0
    stripes = [ground if index % 2 == 0 else SWITCH for index in range(STEP_SWITCH_FINGERS + 1)]
    ring, tracks = mos_row(cell, [Device("nmos", STEP_SWITCH_W, LOGIC_L, stripes, STEP)], row_x, row_y, "ptap", SUBSTRATE)

    # bleed, upright beside the ring
    bleed_x = ring.right + 0.6
    bleed_low, bleed_high = resistor(cell, BLEED, bleed_x, 4.0)
    collector = (bleed_x + 1.0, 2.1, bleed_x + 2.5, STEP_HEIGHT - 1.5)
    rect(cell, "Metal3", *collector)
    d.port("Metal3", (collector[0] + collector[2]) / 2, STEP_HEIGHT - 2.0, ground)

    # tracks across the ring; the substrate track ties the ring
    for net, levels in tracks.items():
        for level, track in levels:
            if net == SWITCH:
                strap(cell, "Metal2", switch_pad[0], level, ring.right - 0.3, level, track)
            elif net != ground:
                strap(cell, "Metal2", ring.left + 0.1, level, ring.right - 0.3, level, track)
            else:
                strap(cell, "Metal2", ring.left + 0.1, level, collector[2], level, track)
                via(cell, (collector[0] + collector[2]) / 2, level, "Metal2", "Metal3")
            if net == SUBSTRATE:
                via(cell, ring.left + RING_WIDTH / 2, level, "Metal1", "Metal2")
                via(cell, ring.right - RING_WIDTH / 2, level, "Metal1", "Metal2")

    # switch node from its track up the resistor's right head to the top of the bleed
    switch_level = tracks[SWITCH][0][0]
    rect(cell, "Metal2", switch_pad[0], switch_level - 0.15, switch_pad[2], bleed_high[3])
    via(cell, (switch_pad[0] + switch_pad[2]) / 2, resistor_y + width / 2, "Metal1", "Metal2", rows=10)
    rect(cell, "Metal2", switch_pad[0], bleed_high[1], bleed_high[2], bleed_high[3])
    via(cell, (bleed_high[0] + bleed_high[2]) / 2, (bleed_high[1] + bleed_high[3]) / 2, "Metal1", "Metal2")

    # bleed's low head to the ground collector
    rect(cell, "Metal2", bleed_low[0], bleed_low[1], collector[2], bleed_low[3])
    via(cell, (bleed_low[0] + bleed_low[2]) / 2, (bleed_low[1] + bleed_low[3]) / 2, "Metal1", "Metal2")
    via(cell, (collector[0] + collector[2]) / 2, (bleed_low[1] + bleed_low[3]) / 2, "Metal2", "Metal3")

    # gate track down to the step line along the bottom
    gate_level = tracks[STEP][0][0]
    gate_x = (ring.left + ring.right) / 2
    via(cell, gate_x, gate_level, "Metal2", "Metal3")
    rect(cell, "Metal3", gate_x - 0.3, 0.5, gate_x + 0.3, gate_level + 0.2)
    d.port("Metal3", gate_x, 1.0, STEP)
    d.node_x = (0.0, right)
    return d


def shifted(ports, net, origin):
    layer_name, x, y = ports[net]
    return layer_name, x + origin[0], y + origin[1]


def lna_core(layout):
    d = Drawing(layout, "lna_core")
    cell = d.cell
    stage1 = lna_stage1(layout)
    stage2 = lna_stage2(layout)
    supply = lna_supply(layout)
    bias = lna_bias(layout)
    box = bias.cell.dbbox()
    bias_origin = (SIDE_X - (box.right - 0.6 - DECOUPLE_W), BIAS_BOTTOM - box.bottom)
    for part, origin in ((stage1, STAGE1_ORIGIN), (stage2, STAGE2_ORIGIN),
                         (supply, SUPPLY_ORIGIN), (bias, bias_origin)):
        cell.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans(db.DVector(*origin))))
    right = SUPPLY_ORIGIN[0] + supply.cell.dbbox().right
    top = SUPPLY_ORIGIN[1] + supply.cell.dbbox().top
    bias_bottom = BIAS_BOTTOM
    bias_top = bias.ports[IREF][2] + bias_origin[1]

    def spine(net):
        return bias.ports[net][1] + bias_origin[0]

    # d1 between the stages
    # metal only, because each stage lays its cuts on its own grid and the two would overlap
    for metal in ("Metal2", "Metal3", "Metal4"):
        rect(cell, metal, STAGE1_SIZE[0] - 1.0, 0.0, STAGE2_ORIGIN[0] + 1.0, 4.0)

    # substrate ties from ring to ring below d1, and up the left edge to the supply
    rect(cell, "Metal1", 93.0, 4.7, STAGE2_ORIGIN[0] + 67.1, 5.6)
    _, x, y = shifted(stage1.ports, SUBSTRATE, STAGE1_ORIGIN)
    rect(cell, "Metal4", 0.6, y - 2.0, x + 2.0, y + 2.0)
    _, _, ring_y = shifted(supply.ports, SUBSTRATE, SUPPLY_ORIGIN)
    rect(cell, "Metal3", 0.6, y - 2.0, 2.4, ring_y + 1.0)
    via(cell, 1.5, y, "Metal3", "Metal4", columns=3, rows=6)
    via(cell, 1.5, ring_y, "Metal3", "Metal4", columns=3, rows=3)
    x = spine(SUBSTRATE)
    rect(cell, "Metal3", x - 0.6, bias_top - 0.5, x + 0.6, ring_y + 1.0)
    via(cell, x, ring_y, "Metal3", "Metal4", columns=2, rows=3)

    # bias ground up to the supply strap, and the stage diodes onto the bias cell's bottom strap
    _, _, vss_y = shifted(supply.ports, BIAS_GROUND, SUPPLY_ORIGIN)
    x = spine(BIAS_GROUND)
    rect(cell, "Metal3", x - 0.6, bias_top - 0.5, x + 0.6, vss_y + 1.0)
    via(cell, x, vss_y, "Metal3", "Metal4", columns=2, rows=3)
    strap_y = bias_origin[1] + bias.bottom + 0.3
    for stage, origin in ((stage1, STAGE1_ORIGIN), (stage2, STAGE2_ORIGIN)):
        _, x, y = shifted(stage.ports, BIAS_GROUND, origin)
        rect(cell, "Metal3", x - 0.4, y - 1.0, x + 0.4, strap_y + 0.4)
        via(cell, x, strap_y, "Metal3", "Metal4")

    # vb1 across the channel above stage 1
    _, x, y = shifted(stage1.ports, VB1, STAGE1_ORIGIN)
    vb1_x = spine(VB1)
    rect(cell, "Metal4", vb1_x - 0.6, y - 1.0, x + 0.75, y + 1.0)
    rect(cell, "Metal3", vb1_x - 0.6, y - 1.0, vb1_x + 0.6, bias_bottom + 0.5)
    via(cell, vb1_x, y, "Metal3", "Metal4", columns=2, rows=3)

    # stage-1 diode drain across the channel on Metal4
    _, x, y = shifted(stage1.ports, DRAIN1, STAGE1_ORIGIN)
    drain1_x = spine(DRAIN1)
    rect(cell, "Metal4", drain1_x - 0.6, y - 1.0, x + 0.65, y + 1.0)
    rect(cell, "Metal3", drain1_x - 0.6, y - 1.0, drain1_x + 0.6, bias_bottom + 0.5)
    via(cell, drain1_x, y, "Metal3", "Metal4", columns=2, rows=3)
    via(cell, x, y, "Metal3", "Metal4", columns=2, rows=3)

    # pd to both clamps on Metal2, under the bias cell
    _, x1, y = shifted(stage1.ports, PD, STAGE1_ORIGIN)
    _, x2, _ = shifted(stage2.ports, PD, STAGE2_ORIGIN)
    pd_x = spine(PD)
    rect(cell, "Metal2", min(x1, pd_x) - 0.4, y - 0.5, x2 + 0.75, y + 0.5)
    rect(cell, "Metal3", pd_x - 0.3, y - 0.5, pd_x + 0.3, bias_bottom + 0.5)
    via(cell, pd_x, y, "Metal2", "Metal3")

    # vb2 across the top of stage 2
    _, x, y = shifted(stage2.ports, VB2, STAGE2_ORIGIN)
    vb2_x = spine(VB2)
    rect(cell, "Metal2", vb2_x - 0.6, y - 0.5, x + 0.75, y + 0.5)
    rect(cell, "Metal3", vb2_x - 0.6, y - 0.5, vb2_x + 0.6, bias_bottom + 0.5)
    via(cell, vb2_x, y, "Metal2", "Metal3", columns=2)
    stack(cell, "Metal2", "Metal3", x - 0.75, y - 0.5, x + 0.75, y + 0.5)

    # stage-2 diode drain across the top of stage 2 on Metal2
    _, x, y = shifted(stage2.ports, DRAIN2, STAGE2_ORIGIN)
    drain2_x = spine(DRAIN2)
    rect(cell, "Metal2", drain2_x - 0.6, y - 0.5, x + 0.65, y + 0.5)
    rect(cell, "Metal3", drain2_x - 0.6, y - 0.5, drain2_x + 0.6, bias_bottom + 0.5)
    via(cell, drain2_x, y, "Metal2", "Metal3", columns=2)
    via(cell, x, y, "Metal2", "Metal3", columns=2)

    # vdd1 from the supply down the gap between the stages on Metal5
    rect(cell, "Metal3", VDD1_X - WIRE / 2, 92.0, VDD1_X + WIRE / 2, bias_bottom + 0.5)
    stack(cell, "Metal3", "Metal5", GAP_X - 2.0, 92.0, VDD1_X + WIRE / 2, 96.0)
    rect(cell, "Metal5", GAP_X - 2.0, 0.0, GAP_X + 2.0, 96.0)

    # vdd from the bias spine to the supply's vdd wire
    x = spine(VDD)
    wire = supply.vdd_wire
    y = SUPPLY_ORIGIN[1] + (wire[1] + wire[3]) / 2
    rect(cell, "Metal3", x - 0.8, bias_top - 0.5, x + 0.8, y + 1.0)
    via(cell, x, y, "Metal3", "Metal4", columns=2, rows=3)

    # iref and pd up to the top edge
    for net in (IREF, PD, LOW_GAIN):
        x = spine(net)
        rect(cell, "Metal3", x - 0.3, bias_top - 0.5, x + 0.3, top)
        label(cell, "Metal3", x, top - 0.3, net)

    # vss and out to the right edge
    _, x, y = shifted(stage2.ports, VSS, STAGE2_ORIGIN)
    rect(cell, "Metal4", x - 2.0, y - 2.0, right, y + 2.0)
    label(cell, "Metal4", right - 0.5, y, VSS)
    _, x, y = shifted(stage2.ports, OUT, STAGE2_ORIGIN)
    rect(cell, "Metal5", x, y - 2.0, right, y + 2.0)
    label(cell, "Metal5", right - 0.5, y, OUT)

    # ports that the parts bring to the core's edges
    for part, origin, nets in ((stage1, STAGE1_ORIGIN, (LG1, S1, D1)),
                               (stage2, STAGE2_ORIGIN, (LG2A, LG2B, D2)),
                               (supply, SUPPLY_ORIGIN, (VDD, SUBSTRATE, BIAS_GROUND))):
        for net in nets:
            layer_name, x, y = shifted(part.ports, net, origin)
            label(cell, layer_name, x, y, net)
    label(cell, "Metal5", GAP_X, 0.5, VDD1)

    # gain step below the stages
    step_bottom = -STEP_HEIGHT
    gates = []
    for node, ground in ((D1, VSS_IN), (D2, VSS)):
        left, (tap_left, tap_right) = STEP_BLOCKS[node]
        block = lna_step(layout, "lna_step_" + node, ground)
        origin = (left, step_bottom)
        cell.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(db.DVector(*origin))))

        # node from its bus down onto the top plates
        stack(cell, "Metal4", "TopMetal1", tap_left, 0.5, tap_right, 3.5)
        rect(cell, "TopMetal1", tap_left, -8.0, tap_right, 3.5)
        gates.append(shifted(block.ports, STEP, origin)[1])
        _, x, y = shifted(block.ports, ground, origin)
        via(cell, x, y, "Metal3", "Metal5")
        grounds = {VSS_IN: 7.0, VSS: 10.5}
        rect(cell, "Metal5", x - 0.75, y - 0.5, x + 0.75, grounds[ground] + 1.5)
        stack(cell, "Metal4", "Metal5", x - 0.75, grounds[ground] - 0.5, x + 0.55 if ground == VSS_IN else x + 0.75,
              grounds[ground] + 1.5)

    # step drive from the bias spine across the channel and down the gap between the stages
    x = spine(STEP)
    rect(cell, "Metal3", x - 0.3, STEP_LEVEL - 0.5, x + 0.3, bias_bottom + 0.5)
    via(cell, x, STEP_LEVEL, "Metal3", "Metal4")
    rect(cell, "Metal4", min(x, STEP_DROP_X) - 0.3, STEP_LEVEL - 0.5, max(x, STEP_DROP_X) + 0.3, STEP_LEVEL + 0.5)
    via(cell, STEP_DROP_X, STEP_LEVEL, "Metal3", "Metal4")
    rect(cell, "Metal3", STEP_DROP_X - 0.3, 7.0, STEP_DROP_X + 0.3, STEP_LEVEL + 0.3)
    via(cell, STEP_DROP_X, 7.0, "Metal3", "Metal5")
    level = step_bottom + 1.0
    rect(cell, "Metal5", STEP_DROP_X - 0.3, level - 0.3, STEP_DROP_X + 0.3, 7.2)
    via(cell, STEP_DROP_X, level, "Metal3", "Metal5")
    strap(cell, "Metal3", min(gates), level, max(gates), level, 0.6)
    return d


def main():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    core = lna_core(layout)
    box = core.cell.dbbox()
    print("lna_core", box, "area %.0f um2" % (box.width() * box.height()))
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)


main()
