import klayout.db as db

# nets
IREF = "iref"
PD = "pd"
VB1 = "vb1"
VB2 = "vb2"
VDD = "vdd"
VSS = "vss"
ON = "on"
OFF = "off"
REFERENCE = "reference"
MIRROR = "mirror"

# the one ground that ties the p-substrate and every nmos body
SUBSTRATE = VSS

# reference row
REFERENCE_W = 8.0
REFERENCE_L = 2.0
REFERENCE_COUNT = 5
SINK_COUNT = 1

# mirror row
PDIODE_W = 2.0
PDIODE_COUNT = 2
SOURCE_L = 0.5
SOURCE1_W = 1.835
SOURCE1_COUNT = 33
SOURCE2_W = 1.83
SOURCE2_COUNT = 50

# switch, buffer and clamps
SWITCH_W = 16.0
SWITCH_FINGERS = 4
LOGIC_L = 0.13
INVERTER_N_W = 1.0
INVERTER_P_W = 2.0
CLAMP_W = 1.0

# bias decoupling
DECOUPLE_W = 36.0
DECOUPLE_L = 36.0

# drawing pitches (um)
GRID = 0.005
DEVICE_GAP = 0.5
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
TRACK_SPACE = 0.3
SPINE_WIDTH = 0.6
SPINE_SPACE = 0.6
RING_WIDTH = 0.6
RING_CLEARANCE = 0.6
ROW_GAP = 2.6

# wider Metal2 for the mirror outputs and their supply
TRACK_WIDTHS = {VDD: 1.0, VB1: 0.8, VB2: 0.8}

# spines: net, channel (left or right), width
SPINES = [
    (VB1, "left", 1.2), (IREF, "left", SPINE_WIDTH), (PD, "left", SPINE_WIDTH),
    (ON, "left", SPINE_WIDTH), (OFF, "left", SPINE_WIDTH), (REFERENCE, "left", SPINE_WIDTH),
    (VSS, "left", 1.2), (SUBSTRATE, "left", 1.2),
    (MIRROR, "right", SPINE_WIDTH), (VB2, "right", 1.2), (VDD, "right", 1.6),
]
SPINES = list({net: (net, side, width) for net, side, width in SPINES}.values())
SD_ORDER = list(dict.fromkeys([SUBSTRATE, VSS, VDD, IREF, REFERENCE, MIRROR, VB1, VB2, ON, OFF]))
GATE_ORDER = [REFERENCE, MIRROR, ON, OFF, PD, VSS, VDD]

# room left of a MIM for its top plate tap: the TopMetal1 island keeps 1.64 um from the
# plates on both sides, and a large cmim draws its plate only 0.02 um inside the MIM edge
CAP_GAP = 4.0
TAP_OFFSET = 2.7


# supply decoupling and the vdd1 filter
DECOUPLE = "decouple"
VDD1 = "vdd1"
SUPPLY_CAP = 58.0
DAMP_W = 10.0
DAMP_L = 2.0
FILTER_W = 10.0
FILTER_L = 16.0
# the filter capacitor in two pieces under the MIM.g limit, one in the grid and one beside it
FILTER_CAPS = [(58.0, 57.47), (36.0, 92.6)]
MIM_PITCH = SUPPLY_CAP + 1.8
# grid tiles (column, row): the two damped groups, then the first filter piece
GROUPS = {
    DECOUPLE + "_1": [(0, 0), (1, 0), (2, 0), (0, 1)],
    DECOUPLE + "_2": [(1, 1), (2, 1), (0, 2), (1, 2)],
}
FILTER_TILE = (2, 2)
# left edge of the side column, clear of the grid for the plate taps between them
SIDE_X = 3 * MIM_PITCH + 4.2
# bottom of the second filter piece, above the bias decoupling
FILTER_SIDE_Y = 0.6 + 2 * (DECOUPLE_L + 1.8)
FILTER_Y = 92.0
DAMP_OFFSET = 20.0
WIRE = 6.0
ISLAND = 8.0
VDD1_X = 100.0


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
    rect_box = db.DBox(snap(x) - 0.1, snap(y) - 0.1, snap(x) + 0.1, snap(y) + 0.1)
    cell.shapes(layer(layout, name, "pin")).insert(rect_box)
    cell.shapes(layer(layout, name, "pin")).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
    cell.shapes(layer(layout, name, "text")).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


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
    first = METALS.index(bottom)
    last = METALS.index(top)
    for index in range(first, last):
        cut = CUTS[index]
        size, space, below, above, pad = CUT_RULES[cut]
        width, height = cut_array(cell, cut, x, y, columns, rows)
        for metal, enclosure in ((METALS[index], below), (METALS[index + 1], above)):
            half_x = max(width / 2 + enclosure, pad / 2)
            half_y = max(height / 2 + enclosure, pad / 2)
            if metal in ("TopMetal1", "TopMetal2"):
                half_x = max(half_x, 0.82)
                half_y = max(half_y, 0.82)
            rect(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


def contact(cell, x, y):
    # gate contact with a metal1 pad sized for a via1 on top
    rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, "Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)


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
            low = start + offset + index * pitch
            if horizontal:
                rect(cell, "Cont", low, coordinate - 0.08, low + 0.16, coordinate + 0.08)
            else:
                rect(cell, "Cont", coordinate - 0.08, low, coordinate + 0.08, low + 0.16)
    if kind == "ptap":
        for side in sides:
            rect(cell, "pSD", side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
    else:
        rect(cell, "NWell", x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)


def track_width(net):
    return TRACK_WIDTHS.get(net, TRACK_WIDTH)


def mos(layout, kind, finger_w, l, fingers):
    return layout.create_cell(kind, "SG13_dev", {
        "w": "%gu" % round(finger_w * fingers, 4), "l": "%gu" % l, "ng": fingers,
    })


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
    layout = cell.layout()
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
        pcell = mos(layout, device.kind, device.finger_w, device.l, device.fingers)
        cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(db.DVector(snap(cursor), snap(y)))))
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
            contact(cell, center, track)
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
    dummy = Device("nmos", REFERENCE_W, REFERENCE_L, [VSS, VSS], VSS)
    reference = Device("nmos", REFERENCE_W, REFERENCE_L, [VSS, REFERENCE], REFERENCE)
    sink = Device("nmos", REFERENCE_W, REFERENCE_L, [VSS, MIRROR], REFERENCE)
    half = REFERENCE_COUNT // 2
    middle = [reference] * half + [sink] * SINK_COUNT + [reference] * (REFERENCE_COUNT - half)
    return [dummy] + middle + [dummy]


def mirror_devices():
    # pairs share their drain, so an odd bank keeps one single finger next to the diode
    def pair(net, finger_w):
        return Device("pmos", finger_w, SOURCE_L, [VDD, net, VDD], MIRROR)

    def single(net, finger_w):
        return Device("pmos", finger_w, SOURCE_L, [VDD, net], MIRROR)

    dummy = Device("pmos", SOURCE1_W, SOURCE_L, [VDD, VDD, VDD], VDD)
    source1 = [pair(VB1, SOURCE1_W)] * (SOURCE1_COUNT // 2)
    source2 = [pair(VB2, SOURCE2_W)] * (SOURCE2_COUNT // 2)
    odd1 = [single(VB1, SOURCE1_W)] * (SOURCE1_COUNT % 2)
    odd2 = [single(VB2, SOURCE2_W)] * (SOURCE2_COUNT % 2)
    diode = [pair(MIRROR, PDIODE_W)] * (PDIODE_COUNT // 2) + [single(MIRROR, PDIODE_W)] * (PDIODE_COUNT % 2)
    left = interleave(source1[:len(source1) // 2], source2[:len(source2) // 2])
    right = interleave(source1[len(source1) // 2:], source2[len(source2) // 2:])
    return [dummy] + left + odd1 + diode + odd2 + right[::-1] + [dummy]


def switch_devices(kind):
    gate = ON if kind == "nmos" else OFF
    stripes = [REFERENCE if index % 2 == 0 else IREF for index in range(SWITCH_FINGERS + 1)]
    return [Device(kind, SWITCH_W / SWITCH_FINGERS, LOGIC_L, stripes, gate)]


def logic_devices(kind):
    if kind == "nmos":
        return [Device("nmos", INVERTER_N_W, LOGIC_L, [VSS, ON], PD),
                Device("nmos", INVERTER_N_W, LOGIC_L, [VSS, OFF], ON)]
    return [Device("pmos", INVERTER_P_W, LOGIC_L, [VDD, ON], PD),
            Device("pmos", INVERTER_P_W, LOGIC_L, [VDD, OFF], ON)]


def clamp_devices(kind):
    if kind == "nmos":
        return [Device("nmos", CLAMP_W, LOGIC_L, [VSS, net], OFF) for net in (REFERENCE, VB1, VB2)]
    return [Device("pmos", CLAMP_W, LOGIC_L, [VDD, MIRROR], ON)]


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
]


def lna_bias(layout, name="lna_bias"):
    cell = layout.create_cell(name)

    # rows
    left_channel = [spine for spine in SPINES if spine[1] == "left"]
    right_channel = [spine for spine in SPINES if spine[1] == "right"]
    row_x = sum(width + SPINE_SPACE for _, _, width in left_channel) + 2.0
    cursor = 0.0
    placed = []
    for row_name, devices, kind, ring_net in ROWS:
        devices = devices()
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
    top = max(top, max(reach[VB1]) + 1.0, max(reach[VSS]) + 1.0)
    for net, (x, width) in spine_x.items():
        low, high = min(reach[net]), max(reach[net])
        if net in (VB1, VB2, PD, VDD, VSS):
            low = bottom
        if net in (IREF, PD, VDD, VSS, SUBSTRATE):
            high = top
        rect(cell, "Metal3", x - width / 2, low - 0.2, x + width / 2, high + 0.2)

    # ports
    for net in (VB1, VB2):
        label(cell, "Metal3", spine_x[net][0], bottom, net)
    for net in dict.fromkeys((IREF, PD, VDD, VSS, SUBSTRATE)):
        label(cell, "Metal3", spine_x[net][0], top, net)
    return cell


def mim(cell, x, y, w, l):
    layout = cell.layout()
    pcell = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l})
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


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
        vss = spine_x[VSS][0]
        strap(cell, "Metal4", vss, cap_y - 0.3, cap_x + DECOUPLE_W - 2.0, cap_y - 0.3, 0.4)
        via(cell, vss, cap_y - 0.3, "Metal3", "Metal4")
        taps.append((VSS, cap_y - 0.3))
    return taps


def tile_origin(column, row):
    return 0.6 + column * MIM_PITCH, 0.6 + row * MIM_PITCH


def rsil(cell, x, y, w, l):
    layout = cell.layout()
    pcell = layout.create_cell("rsil", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l})
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


def resistor(cell, x, y, w, l):
    """An rsil in its own substrate ring, with pads beyond each head for via arrays.
    Returns the centres of the lower and upper pads and the ring box."""
    rsil(cell, x, y, w, l)
    rect(cell, "Metal1", x + 0.02, y - 1.33, x + w - 0.02, y - 0.07)
    rect(cell, "Metal1", x + 0.02, y + l + 0.07, x + w - 0.02, y + l + 1.33)
    margin = 1.5 + RING_WIDTH
    ring = db.DBox(snap(x - 0.18 - margin), snap(y - 0.53 - margin),
                   snap(x + w + 0.18 + margin), snap(y + l + 0.53 + margin))
    tie_ring(cell, ring, "ptap")
    return (x + w / 2, y - 0.7), (x + w / 2, y + l + 0.7), ring


def island(cell, x, y, length):
    """A Metal4 to TopMetal2 stack, one cut wide and length um tall, for a tap between plates."""
    via(cell, x, y, "Metal4", "Metal5", columns=2, rows=int((length + 0.19) / 0.48))
    via(cell, x, y, "Metal5", "TopMetal1", rows=int((length - 0.42) / 0.84))
    via(cell, x, y, "TopMetal1", "TopMetal2", rows=int((length + 0.06) / 1.96))


def plate_vias(cell, x, y, w, l, columns=8, rows=8):
    via(cell, x + w / 2, y + l / 2, "TopMetal1", "TopMetal2", columns=columns, rows=rows)


def lna_supply(layout, name="lna_supply"):
    cell = layout.create_cell(name)

    # decoupling tiles, bottom plates joined within each group
    for net, tiles in GROUPS.items():
        for column, row in tiles:
            x, y = tile_origin(column, row)
            mim(cell, x, y, SUPPLY_CAP, SUPPLY_CAP)
            plate_vias(cell, x, y, SUPPLY_CAP, SUPPLY_CAP)
            for other in tiles:
                if other in ((column + 1, row), (column, row + 1)):
                    ox, oy = tile_origin(*other)
                    rect(cell, "Metal5", x - 0.6, y - 0.6, ox + SUPPLY_CAP + 0.6, oy + SUPPLY_CAP + 0.6)

    # filter pieces, bottom plates joined across the tap gap
    grid_x, grid_y = tile_origin(*FILTER_TILE)
    grid_w, grid_l = FILTER_CAPS[0]
    side_w, side_l = FILTER_CAPS[1]
    mim(cell, grid_x, grid_y, grid_w, grid_l)
    mim(cell, SIDE_X, FILTER_SIDE_Y, side_w, side_l)
    plate_vias(cell, grid_x, grid_y, grid_w, grid_l)
    plate_vias(cell, SIDE_X, FILTER_SIDE_Y, side_w, side_l, columns=6, rows=16)
    overlap_low = max(grid_y, FILTER_SIDE_Y) + 2.0
    overlap_high = min(grid_y + grid_l, FILTER_SIDE_Y + side_l) - 2.0
    rect(cell, "Metal5", grid_x + grid_w, overlap_low, SIDE_X, overlap_high)

    # vdd on TopMetal2: a strap down each column and one across the bottom row
    for column in range(3):
        x, _ = tile_origin(column, 0)
        rows = 3 if column != FILTER_TILE[0] else FILTER_TILE[1]
        top = tile_origin(column, rows - 1)[1] + SUPPLY_CAP
        rect(cell, "TopMetal2", x + 19.0, 0.6, x + 39.0, top)
    rect(cell, "TopMetal2", 0.6, 19.6, tile_origin(2, 0)[0] + 39.0, 39.6)

    # vdd1 on TopMetal2 over both filter pieces
    rect(cell, "TopMetal2", grid_x + 19.0, grid_y + 1.0, grid_x + 39.0, grid_y + grid_l)
    rect(cell, "TopMetal2", SIDE_X + 8.0, FILTER_SIDE_Y, SIDE_X + 28.0, FILTER_SIDE_Y + side_l)
    bridge_y = (overlap_low + overlap_high) / 2
    rect(cell, "TopMetal2", grid_x + 19.0, bridge_y - 8.0, SIDE_X + 28.0, bridge_y + 8.0)

    # damping resistors under their group's first plate in column 0
    vss_x = 8.0
    vss_y = tile_origin(0, 2)[1] + 30.0
    ring_x, ring_y = (vss_x, vss_y) if SUBSTRATE == VSS else (vss_x - 4.0, vss_y + 4.0)
    for net, tiles in GROUPS.items():
        column, row = [tile for tile in tiles if tile[0] == 0][0]
        x, y = tile_origin(column, row)
        low, high, ring = resistor(cell, x + DAMP_OFFSET, y + DAMP_OFFSET, DAMP_W, DAMP_L)
        via(cell, high[0], high[1], "Metal1", "Metal5", columns=10, rows=2)
        via(cell, low[0], low[1], "Metal1", "Metal3", columns=10, rows=2)
        rect(cell, "Metal3", vss_x - 1.0, low[1] - 0.5, low[0] + 2.0, low[1] + 0.5)
        via(cell, ring_x, ring.bottom + RING_WIDTH / 2, "Metal1", "Metal3")
        rect(cell, "Metal1", ring_x - 0.3, ring.bottom, ring.left + RING_WIDTH, ring.bottom + RING_WIDTH)
        strap(cell, "Metal3", ring_x, ring.bottom, ring_x, ring_y, 2.0)
        strap(cell, "Metal3", vss_x, low[1], vss_x, vss_y, 2.0)

    # vss along row 2 on Metal4, onto the grid filter plate
    strap(cell, "Metal4", 1.0, vss_y, grid_x + grid_w - 4.0, vss_y, 2.0)
    via(cell, vss_x, vss_y, "Metal3", "Metal4", columns=3, rows=3)
    via(cell, grid_x + grid_w - 6.0, vss_y, "Metal4", "Metal5", columns=3, rows=3)
    label(cell, "Metal4", 1.0, vss_y, VSS)
    if SUBSTRATE != VSS:
        strap(cell, "Metal4", 1.0, ring_y, tile_origin(2, 1)[0] + 30.0, ring_y, 2.0)
        via(cell, ring_x, ring_y, "Metal3", "Metal4", columns=3, rows=3)
        label(cell, "Metal4", 1.0, ring_y, SUBSTRATE)

    # vdd1 filter under the plate taps, beside the bias cell's top
    filter_x = tile_origin(2, 1)[0] + 30.0
    low, high, ring = resistor(cell, filter_x, FILTER_Y, FILTER_W, FILTER_L)
    via(cell, low[0], low[1], "Metal1", "Metal4", columns=10, rows=2)
    via(cell, high[0], high[1], "Metal1", "Metal4", columns=10, rows=2)
    tie_x = ring.left + RING_WIDTH / 2
    via(cell, tie_x, ring.top - RING_WIDTH / 2, "Metal1", "Metal3")
    strap(cell, "Metal3", tie_x, ring.top - RING_WIDTH / 2, tie_x, ring_y, 1.0)
    via(cell, tie_x, ring_y, "Metal3", "Metal4")

    # plate taps in the gap left of the side column, tall enough for the stage-1 current
    tap_x = SIDE_X - TAP_OFFSET
    vdd_y = high[1] - ISLAND - 8.0
    vdd1_y = high[1] + 2.0
    island(cell, tap_x, vdd_y, ISLAND)
    island(cell, tap_x, vdd1_y, ISLAND)
    rect(cell, "TopMetal2", tile_origin(2, 1)[0] + 19.0, vdd_y - ISLAND / 2, tap_x + 1.0, vdd_y + ISLAND / 2)
    rect(cell, "TopMetal2", tap_x - 1.0, vdd1_y - ISLAND / 2, SIDE_X + 10.0, vdd1_y + ISLAND / 2)
    rect(cell, "Metal4", tap_x - WIRE / 2, low[1] - WIRE / 2, tap_x + 0.5, vdd_y + ISLAND / 2)
    rect(cell, "Metal4", low[0] - 5.0, low[1] - WIRE / 2, tap_x + 0.5, low[1] + 0.8)

    # vdd1 across on Metal4 and down to the bottom edge on Metal3
    rect(cell, "Metal4", VDD1_X - WIRE / 2, high[1] - WIRE / 2, tap_x + 0.5, high[1] + WIRE / 2)
    rect(cell, "Metal3", VDD1_X - WIRE / 2, 0.0, VDD1_X + WIRE / 2, high[1] + WIRE / 2)
    via(cell, VDD1_X, high[1], "Metal3", "Metal4", columns=8, rows=8)
    label(cell, "Metal3", VDD1_X, 0.5, VDD1)
    label(cell, "TopMetal2", tile_origin(0, 2)[0] + 29.0, tile_origin(0, 2)[1] + SUPPLY_CAP - 2.0, VDD)
    return cell
