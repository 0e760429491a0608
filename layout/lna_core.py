import math
import os

import klayout.db as db

# nets
LG1 = "lg1"
S1 = "s1"
D1 = "d1"
VB1 = "vb1"
LG2A = "lg2a"
LG2B = "lg2b"
D2 = "d2"
OUT = "out"
VB2 = "vb2"
PD = "pd"
VSS = "vss"

# devices, as in ip/lna_stage1.sp, ip/lna_stage2.sp and ip/lna_bias.sp
M1_FINGERS = 60
M1_FINGER_W = 4.0
M2_FINGERS = 30
M2_FINGER_W = 2.0
DIODE_FINGERS = 4
GATE_L = "0.13u"
CLAMP_W = "1u"
CIN_SIDE = "41.04u"
RB1 = ("rppd", "0.5u", "14.423u")
DAMP_S1 = ("rppd", "4u", "1.306u")
DAMP_S1_CAP = "34.89u"
CC_SIDE = "51.64u"
DAMP_D1 = ("rppd", "4u", "3.782u")
DAMP_D1_CAP = "36.51u"
RB2 = ("rppd", "0.5u", "3.846u")
RG2 = ("rsil", "2u", "2u")
DAMP_D2 = ("rppd", "4u", "37.511u")
DAMP_D2_CAP = "36.51u"
C2_SIDE = "16.28u"

# floorplan of the core
# stage 1 holds its parts below y = 64, so its top edge can come down to there
STAGE1_SIZE = (100.0, 100.0)
STAGE2_SIZE = (110.0, 100.0)
STAGE1_ORIGIN = (0.0, 0.0)
STAGE2_ORIGIN = (105.0, 0.0)

OUTPUT = "build/gds/lna_core.gds"

# layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
# cut size, cut space, lower and upper enclosure
CUT_RULES = {
    "Via1": (0.19, 0.29, 0.05, 0.05), "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05), "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.1, 0.42),
}

# finger geometry of the kit's nmos
STRIP_OFFSET = 0.15
FINGER_PITCH = 0.51
POLY_OFFSET = 0.34
STRIP_HALF = 0.105
GATE_GAP = 0.25


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self.ports = {}

    def box(self, layer, x1, y1, x2, y2):
        dbu = self.layout.dbu
        self.cell.shapes(self.index[layer]).insert(
            db.Box(round(min(x1, x2) / dbu), round(min(y1, y2) / dbu),
                   round(max(x1, x2) / dbu), round(max(y1, y2) / dbu)))

    def cuts(self, layer, x1, y1, x2, y2, size, space, margin):
        # cuts sit on one grid of the cell, so that stacks which overlap or abut share their cuts
        pitch = size + space
        places = []
        for low, high in ((x1, x2), (y1, y2)):
            first = math.ceil((low + margin) / pitch - 1e-6)
            last = math.floor((high - margin - size) / pitch + 1e-6)
            if last >= first:
                places.append([n * pitch for n in range(first, last + 1)])
            else:
                places.append([round((low + high - size) / 2 / 0.005) * 0.005])
        for x in places[0]:
            for y in places[1]:
                self.box(layer, x, y, x + size, y + size)

    def stack(self, lower, upper, x1, y1, x2, y2):
        first = METALS.index(lower)
        last = METALS.index(upper)
        for level in range(first, last + 1):
            self.box(METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            cut = CUTS[level]
            size, space, below, above = CUT_RULES[cut]
            self.cuts(cut, x1, y1, x2, y2, size, space, max(below, above))

    def contacts(self, x1, y1, x2, y2):
        self.cuts("Cont", x1, y1, x2, y2, 0.16, 0.2, 0.07)

    def place(self, pcell, params, x, y):
        device = self.layout.create_cell(pcell, "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))
        return device

    def tie_ring(self, x1, y1, x2, y2, width=0.6):
        bars = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                (x1, y1 + width, x1 + width, y2 - width),
                (x2 - width, y1 + width, x2, y2 - width)]
        for number, (a, b, c, d) in enumerate(bars):
            self.box("Activ", a, b, c, d)
            self.box("pSD", a - 0.1, b - 0.1, c + 0.1, d + 0.1)
            self.box("Metal1", a, b, c, d)
            if number < 2:
                self.contacts(a + 0.1, b, c - 0.1, d)
            else:
                self.contacts(a, b + 0.15, c, d - 0.15)

    def label(self, layer, x, y, text):
        self.ports.setdefault(text, (layer, x, y))
        number = LAYERS[layer][0]
        dbu = self.layout.dbu
        self.cell.shapes(self.layout.layer(number, 25)).insert(
            db.Text(text, db.Trans(round(x / dbu), round(y / dbu))))
        pin = self.layout.layer(number, 2)
        self.cell.shapes(pin).insert(
            db.Box(round((x - 0.1) / dbu), round((y - 0.1) / dbu),
                   round((x + 0.1) / dbu), round((y + 0.1) / dbu)))

    def mim(self, side, x, y):
        self.place("cmim", {"w": side, "l": side}, x, y)
        size = float(side.rstrip("u"))
        return x, y, x + size, y + size


def strip(x0, k):
    return x0 + STRIP_OFFSET + FINGER_PITCH * k


def poly(x0, k):
    return x0 + POLY_OFFSET + FINGER_PITCH * k


def finger_row(drawing, x0, y0, finger_w, fingers):
    # one pcell with a dummy finger at each end, whose gate and strips sit on the
    # outer source net, so that lvs drops them as shorted devices
    total = fingers + 2
    drawing.place("nmos", {"w": f"{finger_w * total:g}u", "l": GATE_L, "ng": total}, x0, y0)
    top = y0 + finger_w

    # dummy ends
    for gate, strips in ((0, (0, 1)), (total - 1, (total - 1, total))):
        centre = poly(x0, gate) + 0.065
        drawing.box("GatPoly", centre - 0.15, y0 - 0.55, centre + 0.15, y0 - 0.18)
        drawing.contacts(centre - 0.15, y0 - 0.55, centre + 0.15, y0 - 0.25)
        drawing.box("Metal1", strip(x0, strips[0]) - STRIP_HALF, y0 - 0.6,
                    strip(x0, strips[1]) + STRIP_HALF, top)

    # gate bar
    left = poly(x0, 1)
    right = poly(x0, fingers) + 0.13
    for k in range(1, fingers + 1):
        drawing.box("GatPoly", poly(x0, k), top, poly(x0, k) + 0.13, top + GATE_GAP + 0.3)
    drawing.box("GatPoly", left, top + GATE_GAP, right, top + GATE_GAP + 0.3)
    drawing.contacts(left, top + GATE_GAP, right, top + GATE_GAP + 0.3)
    drawing.box("Metal1", left, top + GATE_GAP, right, top + GATE_GAP + 1.0)
    drawing.stack("Metal1", "Metal2", left, top + GATE_GAP + 0.4, right, top + GATE_GAP + 1.0)
    drawing.box("Metal2", left, top + GATE_GAP, right, top + GATE_GAP + 1.0)

    # widened strips for via1
    for k in range(total + 1):
        drawing.box("Metal1", strip(x0, k) - STRIP_HALF, y0, strip(x0, k) + STRIP_HALF, top)
    return total


def strip_vias(drawing, x0, y0, finger_w, k, upper):
    x = strip(x0, k)
    count = int((finger_w - 0.2 - 0.19) / 0.48 + 1e-6) + 1
    for level in range(METALS.index(upper)):
        drawing.box(METALS[level + 1], x - STRIP_HALF, y0, x + STRIP_HALF, y0 + finger_w)
        for n in range(count):
            y = y0 + 0.1 + 0.48 * n
            drawing.box(CUTS[level], x - 0.095, y, x + 0.095, y + 0.19)


def amplifier_row(drawing, x0, y0, finger_w, fingers, drain_bus_top):
    total = finger_row(drawing, x0, y0, finger_w, fingers)
    sources = [0, total] + list(range(1, total, 2))
    for k in sources:
        strip_vias(drawing, x0, y0, finger_w, k, "Metal3")
    # drains leave on metal1 below the fingers, which keeps metal2 beside the source strips short
    for k in range(2, total, 2):
        x = strip(x0, k)
        drawing.box("Metal1", x - STRIP_HALF, y0 - 1.0, x + STRIP_HALF, y0)
        for y in (y0 - 0.95, y0 - 0.47):
            drawing.box("Via1", x - 0.095, y, x + 0.095, y + 0.19)
        drawing.box("Metal2", x - STRIP_HALF, drain_bus_top - 0.5, x + STRIP_HALF, y0 - 0.2)
    plate = (x0, y0, strip(x0, total) + STRIP_HALF, y0 + finger_w)
    drawing.box("Metal3", *plate)
    drawing.stack("Metal3", "Metal4", *plate)
    return plate


def diode_row(drawing, x0, y0, finger_w, fingers):
    total = finger_row(drawing, x0, y0, finger_w, fingers)
    top = y0 + finger_w
    for k in range(2, total, 2):
        drawing.box("Metal1", strip(x0, k) - STRIP_HALF, top, strip(x0, k) + STRIP_HALF,
                    top + GATE_GAP + 0.1)
    for k in range(1, total, 2):
        drawing.box("Metal1", strip(x0, k) - STRIP_HALF, y0 - 1.2, strip(x0, k) + STRIP_HALF, y0)
    bar = (strip(x0, 0) - STRIP_HALF, y0 - 1.2, strip(x0, total) + STRIP_HALF, y0 - 0.6)
    drawing.box("Metal1", *bar)
    gate = (poly(x0, 1), top + GATE_GAP, poly(x0, fingers) + 0.13, top + GATE_GAP + 1.0)
    return bar, gate


def clamp(drawing, x0, y0):
    drawing.place("nmos", {"w": CLAMP_W, "l": GATE_L, "ng": 1}, x0, y0)
    centre = poly(x0, 0) + 0.065
    drawing.box("GatPoly", centre - 0.15, y0 + 1.18, centre + 0.15, y0 + 1.75)
    drawing.contacts(centre - 0.15, y0 + 1.35, centre + 0.15, y0 + 1.65)
    drawing.box("Metal1", centre - 0.2, y0 + 1.3, centre + 0.2, y0 + 1.7)
    drawing.stack("Metal1", "Metal2", centre - 0.2, y0 + 1.3, centre + 0.2, y0 + 1.7)
    for k in (0, 1):
        drawing.box("Metal1", strip(x0, k) - STRIP_HALF, y0, strip(x0, k) + STRIP_HALF, y0 + 1.0)
    strip_vias(drawing, x0, y0, 1.0, 1, "Metal2")
    gate_pad = (centre - 0.2, y0 + 1.3, centre + 0.2, y0 + 1.7)
    return strip(x0, 0), strip(x0, 1), gate_pad


def resistor(drawing, size, x, y):
    # the kit's grid is 5 nm, so the length is rounded to it
    pcell, w, l = size
    length = round(float(l.rstrip("u")) / 0.005) * 0.005
    l = f"{length:.3f}u"
    drawing.place(pcell, {"w": w, "l": l}, x, y)
    width = float(w.rstrip("u"))
    if pcell == "rsil":
        low = (x + 0.02, y - 0.53, x + width - 0.02, y - 0.07)
        high = (x + 0.02, y + length + 0.07, x + width - 0.02, y + length + 0.53)
    else:
        low = (x + 0.02, y - 0.63, x + width - 0.02, y - 0.13)
        high = (x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.63)
    drawing.box("Metal1", *low)
    drawing.box("Metal1", *high)
    return low, high


def lna_stage1(layout):
    d = Drawing(layout, "lna_stage1")
    row_x, row_y, w = 52.0, 9.0, M1_FINGER_W
    gate_y = row_y + w + GATE_GAP
    right, top = STAGE1_SIZE

    # m1 and the stage-1 diode
    amplifier_row(d, row_x, row_y, w, M1_FINGERS, 4.0)
    diode_x = strip(row_x, M1_FINGERS + 2) + 1.6
    bar, diode_gate = diode_row(d, diode_x, row_y, w, DIODE_FINGERS)
    d.tie_ring(47.0, 5.5, 91.5, 18.5)
    d.box("Metal1", bar[0], 5.5, bar[2], bar[1])

    # gate strap over the bar, fed from the cin end
    d.box("Metal2", 43.0, gate_y, poly(row_x, M1_FINGERS) + 0.13, gate_y + 2.0)
    d.stack("Metal2", "Metal3", 43.0, gate_y + 0.6, poly(row_x, M1_FINGERS) + 0.13, gate_y + 2.0)

    # drain bus to the bottom and right edges
    d.stack("Metal2", "Metal4", row_x, 0.0, right, 4.0)
    d.label("Metal4", right - 4.0, 2.0, D1)

    # source plate to the bottom edge
    d.stack("Metal3", "Metal4", 44.0, row_y, row_x, row_y + w)
    d.stack("Metal3", "Metal4", 44.0, 0.0, 48.0, row_y)
    d.label("Metal4", 46.0, 0.5, S1)

    # cin, bottom plate to the gate hub, top plate to the left edge
    cin = d.mim(CIN_SIDE, 1.0, 1.0)
    d.box("Metal5", cin[2], gate_y + 0.3, 46.0, gate_y + 3.3)
    d.stack("Metal2", "Metal5", 43.0, gate_y + 0.3, 46.0, gate_y + 3.3)
    d.box("Metal2", 43.0, gate_y, row_x + 1.0, gate_y + 1.0)
    d.box("TopMetal1", 0.0, 15.0, 3.0, 25.0)
    d.label("TopMetal1", 0.8, 20.0, LG1)

    # power-down clamp, inside the ring
    source, drain, gate_pad = clamp(d, 49.0, gate_y + 1.2)
    d.box("Metal1", 47.5, gate_y + 1.2, source + STRIP_HALF, gate_y + 2.2)
    d.box("Metal2", drain - STRIP_HALF, gate_y + 0.5, drain + STRIP_HALF, gate_y + 2.2)
    d.stack("Metal2", "Metal3", *gate_pad)
    pd_x = (gate_pad[0] + gate_pad[2]) / 2
    d.box("Metal3", pd_x - 0.4, gate_pad[1], pd_x + 0.4, top)
    d.label("Metal3", pd_x, top - 0.5, PD)

    # rb1 from the gate hub to vb1
    low, high = resistor(d, RB1, 44.2, 20.0)
    d.stack("Metal1", "Metal2", *low)
    d.box("Metal2", low[0], gate_y + 3.0, low[2], low[3])
    d.stack("Metal1", "Metal4", *high)
    d.box("Metal4", low[0], high[1], 90.0, high[3] + 0.6)

    # vb1 from the diode to the top edge
    vb1_x = diode_gate[2] + 0.5
    d.box("Metal2", diode_gate[0], diode_gate[1], vb1_x + 1.5, diode_gate[3])
    d.stack("Metal2", "Metal4", vb1_x, diode_gate[1], vb1_x + 1.5, top)
    d.label("Metal4", vb1_x + 0.75, top - 0.5, VB1)

    # source damping above the row
    low, high = resistor(d, DAMP_S1, 60.0, 21.0)
    d.stack("Metal1", "Metal4", *low)
    d.box("Metal4", 60.0, row_y, 64.0, low[3])
    d.stack("Metal1", "Metal4", *high)
    d.box("Metal4", 60.0, high[1], 64.0, 26.0)
    d.stack("Metal4", "TopMetal1", 60.0, 23.5, 64.0, 26.0)
    damp_cap = d.mim(DAMP_S1_CAP, 52.0, 27.5)
    d.box("TopMetal1", 60.0, 23.5, 64.0, damp_cap[1] + 2.0)

    # ground strap from the ring to the top edge
    d.stack("Metal1", "Metal4", 93.0, 6.0, 97.0, 8.0)
    d.box("Metal1", 91.0, 6.0, 97.0, 8.0)
    d.stack("Metal2", "Metal4", 93.0, 8.0, 97.0, top)
    d.box("Metal5", damp_cap[2], 40.0, 97.0, 45.0)
    d.stack("Metal4", "Metal5", 93.0, 40.0, 97.0, 45.0)
    d.label("Metal4", 95.0, top - 0.5, VSS)
    return d


def lna_stage2(layout):
    d = Drawing(layout, "lna_stage2")
    row_x, row_y, w = 64.0, 9.0, M2_FINGER_W
    gate_y = row_y + w + GATE_GAP
    right, top = STAGE2_SIZE

    # m2 and the stage-2 diode
    amplifier_row(d, row_x, row_y, w, M2_FINGERS, 4.0)
    diode_x = strip(row_x, M2_FINGERS + 2) + 1.6
    bar, diode_gate = diode_row(d, diode_x, row_y, w, DIODE_FINGERS)
    d.tie_ring(58.5, 5.5, 88.5, 17.0)
    d.box("Metal1", bar[0], 5.5, bar[2], bar[1])

    # d2 bus to the bottom edge and c2
    d.stack("Metal2", "Metal4", row_x, 0.0, 97.0, 4.0)
    d.label("Metal4", 70.0, 0.5, D2)
    c2 = d.mim(C2_SIDE, 90.0, 6.0)
    d.stack("Metal4", "TopMetal1", 91.0, 0.0, 96.0, 3.5)
    d.box("TopMetal1", 91.0, 0.0, 96.0, 8.0)
    d.box("Metal5", c2[2], 10.0, right, 14.0)
    d.label("Metal5", right - 0.5, 12.0, OUT)

    # d1 from the left edge to the top plate of cc
    d.stack("Metal2", "Metal4", 0.0, 0.0, 14.0, 4.0)
    d.stack("Metal4", "TopMetal1", 4.0, 0.0, 12.0, 3.5)
    d.box("TopMetal1", 4.0, 0.0, 12.0, 9.0)
    d.label("Metal4", 0.5, 2.0, D1)
    cc = d.mim(CC_SIDE, 2.0, 7.0)

    # lg2a from the bottom plate of cc
    d.box("Metal5", 30.0, 0.0, 34.0, cc[1])
    d.stack("Metal2", "Metal5", 30.0, 0.0, 34.0, 3.0)
    d.label("Metal4", 32.0, 0.5, LG2A)

    # lg2b, rg2 and rb2
    d.stack("Metal2", "Metal3", 55.5, 0.0, 58.0, 3.0)
    d.box("Metal3", 55.5, 0.0, 58.0, 21.5)
    d.label("Metal3", 56.75, 0.5, LG2B)
    low, high = resistor(d, RG2, 59.5, 20.0)
    d.stack("Metal1", "Metal3", *high)
    d.box("Metal3", 55.5, high[1], high[2], high[3])
    d.stack("Metal1", "Metal2", *low)
    d.box("Metal2", 59.5, gate_y, 61.5, low[3])
    d.box("Metal2", 59.5, gate_y, row_x + 1.0, gate_y + 1.0)
    low, high = resistor(d, RB2, 56.5, 23.2)
    d.stack("Metal1", "Metal3", *low)
    d.box("Metal3", 55.5, 21.0, 58.0, low[3])
    d.stack("Metal1", "Metal2", *high)
    d.box("Metal2", high[0], high[1], high[2], 28.0)

    # power-down clamp
    source, drain, gate_pad = clamp(d, 62.3, gate_y + 1.3)
    d.box("Metal1", 59.0, gate_y + 1.3, source + STRIP_HALF, gate_y + 2.3)
    d.box("Metal2", 61.0, gate_y + 1.3, drain + STRIP_HALF, gate_y + 2.0)
    pd_x = (gate_pad[0] + gate_pad[2]) / 2
    d.box("Metal2", pd_x - 0.3, gate_pad[1], pd_x + 0.3, 19.7)
    d.box("Metal2", pd_x - 0.3, 19.0, 95.5, 19.7)
    d.box("Metal2", 94.0, 19.0, 95.5, top)
    d.label("Metal2", 94.75, top - 0.5, PD)

    # vb2 from the diode to rb2 and the top edge
    d.box("Metal2", diode_gate[0], diode_gate[1], 92.5, diode_gate[3])
    d.stack("Metal2", "Metal3", 91.0, diode_gate[1], 92.5, diode_gate[3])
    d.box("Metal3", 91.0, diode_gate[1], 92.5, top)
    d.stack("Metal2", "Metal3", 91.0, 27.0, 92.5, 28.0)
    d.box("Metal2", high[0], 27.0, 92.5, 28.0)
    d.label("Metal3", 91.75, top - 0.5, VB2)

    # source plate to the ground strap and the top edge
    d.stack("Metal3", "Metal4", row_x, row_y, 89.0, row_y + w + 1.6)
    d.stack("Metal3", "Metal4", 85.0, row_y, 89.0, top)
    d.stack("Metal1", "Metal3", 85.0, 16.4, 88.5, 17.0)
    d.label("Metal4", 87.0, top - 0.5, VSS)

    # drain damping
    low, high = resistor(d, DAMP_D2, 100.0, 29.0)
    d.stack("Metal1", "Metal4", *low)
    d.box("Metal4", 100.0, 26.5, 104.0, low[3])
    d.stack("Metal4", "TopMetal1", 100.0, 26.5, 104.0, 29.0)
    d.box("TopMetal1", 100.0, c2[3] - 1.0, 104.0, 29.0)
    d.stack("Metal1", "Metal4", *high)
    d.box("Metal4", 100.0, high[1], 104.0, 70.0)
    d.stack("Metal4", "TopMetal1", 100.0, 67.5, 104.0, 70.0)
    damp2_cap = d.mim(DAMP_D2_CAP, 47.0, 62.5)
    d.box("TopMetal1", damp2_cap[2] - 1.0, 67.5, 104.0, 70.0)

    # interstage damping
    low, high = resistor(d, DAMP_D1, 40.5, 61.4)
    d.stack("Metal1", "Metal4", *low)
    d.box("Metal4", 40.5, 60.0, 44.5, low[3])
    d.stack("Metal4", "TopMetal1", 40.5, 60.0, 44.5, 62.3)
    d.box("TopMetal1", 40.5, cc[3] - 1.0, 44.5, 62.3)
    d.stack("Metal1", "Metal4", *high)
    d.box("Metal4", 40.5, high[1], 44.5, 68.0)
    d.stack("Metal4", "TopMetal1", 40.5, 65.5, 44.5, 68.0)
    damp1_cap = d.mim(DAMP_D1_CAP, 2.0, 62.5)
    d.box("TopMetal1", damp1_cap[2] - 1.0, 65.5, 44.5, 68.0)

    # bottom plates of the damping capacitors to ground
    d.box("Metal5", damp1_cap[2], 85.0, damp2_cap[0], 90.0)
    d.box("Metal5", damp2_cap[2], 85.0, 89.0, 90.0)
    d.stack("Metal3", "Metal5", 85.0, 85.0, 89.0, 90.0)
    return d


def main():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    core = Drawing(layout, "lna_core")
    stages = ((lna_stage1(layout), STAGE1_ORIGIN), (lna_stage2(layout), STAGE2_ORIGIN))
    for stage, origin in stages:
        core.cell.insert(db.DCellInstArray(stage.cell.cell_index(), db.DTrans(*origin)))

    # d1 between the stages
    left = STAGE1_ORIGIN[0] + STAGE1_SIZE[0]
    for metal in ("Metal2", "Metal3", "Metal4"):
        core.box(metal, left - 1.0, 0.0, STAGE2_ORIGIN[0] + 1.0, 4.0)

    # ports of the core that the stages bring to their edges
    for stage, origin in stages:
        for name in (LG1, S1, D1, LG2A, LG2B, D2, OUT):
            if name in stage.ports and name not in core.ports:
                layer, x, y = stage.ports[name]
                core.label(layer, origin[0] + x, origin[1] + y, name)

    # lna_bias without its stage diodes, the supply decoupling and the vdd1 filter go
    # above the stages, from y = 105, and join vb1, vb2, pd and vss at the stage tops

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    for stage, origin in stages:
        single = db.Layout()
        single.technology_name = "sg13g2"
        single.dbu = layout.dbu
        single.create_cell(stage.cell.name).copy_tree(stage.cell)
        single.write(os.path.join(os.path.dirname(OUTPUT), stage.cell.name + ".gds"))


main()
