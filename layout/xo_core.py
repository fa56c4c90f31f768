#!/usr/bin/env python3
"""Draws the xo_core layout on SKY130 with klayout.db and writes it as GDS."""

import sys
from collections import defaultdict

import klayout.db as db

# pseudo-resistor, as in ip/pseudores.spice
# each side is a chain of gate-to-source-tied pfets (w, l) from its pin to MID, in a well on its pin
PAIR = [(1.0, 1.0)]
RESET_SWITCH = (0.42, 1.0)

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "m1res": (68, 13),
}
LABEL = 5
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}
METALS = ["li", "m1", "m2", "m3", "m4"]
CUT_ABOVE = {"li": "mcon", "m1": "via", "m2": "via2", "m3": "via3"}

# landing pads for the cut above and the cut below
PAD_UP = {"li": 0.33, "m1": 0.32, "m2": 0.37, "m3": 0.5}
PAD_DOWN = {"m1": 0.29, "m2": 0.32, "m3": 0.5, "m4": 0.5}

SD = 0.29
UNIT_W, UNIT_L = 4.0, 8.0
CAP, CAP_GAP, AXIS_GAP = 26.0, 1.0, 2.0
CDEC_W, CDEC_L, CDEC_FINGERS, CDEC_ROWS, CDEC_PITCH = 26.0, 20.0, 10, 4, 27.63

# floorplan, with the core's axis at x = 0
CDEC_Y = 36.0
MIM_Y = CDEC_Y + 3.43
DAC_X, DAC_Y, DAC_PITCH = -106.0, 2.6, 5.4
ISLAND = 2 * UNIT_L + 3 * SD
ISLAND_PITCH = ISLAND + 0.27
VSS_RAIL, VDD_RAIL = 0.7, 1.9
VS_LINE = 34.2
PIN_X = 3.6
INVERTER_Y = 3.0
BIT_X = -16.3
XIN_LINE, XOUT_LINE = 10.0, 8.0

# xout servo, right of the reset switch under the C_dec field
SERVO_WELL = (10.0, 15.7, 103.0, 35.3)
TAIL_X, TAIL_ROWS = 20.9, [33.9 - 3.14 * (n // 2) - 1.67 * (n % 2) - 0.6 * (n > 3) for n in range(12)]
SPINE_X = TAIL_X + 4 * (20.0 + SD) + SD + 0.2
WELL_TAP_Y = TAIL_ROWS[3] - 0.74
LP_ORIGIN, CAP_ORIGIN, GM_ORIGIN = (12.0, 32.3), (10.5, 23.0), (11.0, 16.6)
LOW_TAP_Y, FIRST_ROW_Y, SECOND_ROW_Y, UPPER_DIVIDER_Y = 2.7, 3.8, 6.6, 5.7
LPM_X, GMA_X, DIVIDER_X = 31.6, 32.6, 59.83
VBP_LINE, SERVO_VSS_X, SERVO_VDD_X = 5.0, 99.5, 101.8
SERVO_TRACKS = {"LPM": 13.3, "GMA": 13.9, "XLP": 14.5, "VMID": 15.1}

# unit sources, bottom row first: the code bit of each unit, D for the bias diode
DAC_ROWS = ["43424344", "342D1434", "43410243", "44342434"]
TRACKS = ["VBP", "G0", "G1", "G2", "G3", "G4"]


def grid(value):
    return round(value / 0.005) * 5


class Drawing:
    def __init__(self):
        self.shapes = defaultdict(db.Region)
        self.implant = {"n": db.Region(), "p": db.Region()}
        self.labels = []

    def rect(self, layer, x1, y1, x2, y2):
        self.shapes[layer].insert(db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))

    def square(self, layer, x, y, size):
        x, y, half = grid(x), grid(y), grid(size / 2)
        self.shapes[layer].insert(db.Box(x - half, y - half, x + half, y + half))

    def cuts(self, layer, x1, y1, x2, y2, pitch=None):
        """As many cuts as fit in the box, centred. Returns their x and y places."""
        size, space = CUTS[layer]
        step = pitch or size + space
        places = []
        for low, high in ((x1, x2), (y1, y2)):
            count = max(1, int((high - low - size) / step + 1e-6) + 1)
            start = (low + high) / 2 - (count - 1) * step / 2
            places.append([start + n * step for n in range(count)])
        for x in places[0]:
            for y in places[1]:
                self.square(layer, x, y, size)
        return places

    def via(self, x, y, lower, upper, bottom_pad=True):
        """Stacked cuts from one metal up to another, with a pad on each."""
        for metal in METALS[METALS.index(lower):METALS.index(upper)]:
            cut, above = CUT_ABOVE[metal], METALS[METALS.index(metal) + 1]
            self.square(cut, x, y, CUTS[cut][0])
            if bottom_pad or metal != lower:
                self.square(metal, x, y, PAD_UP[metal])
            self.square(above, x, y, PAD_DOWN[above])

    def diff(self, kind, x1, y1, x2, y2):
        self.rect("diff", x1, y1, x2, y2)
        self.implant[kind].insert(db.Box(grid(x1 - 0.125), grid(y1 - 0.125), grid(x2 + 0.125), grid(y2 + 0.125)))

    def tap(self, kind, x1, y1, x2, y2, pitch=None):
        """An n tap (in a well) or a p tap, contacted along its length under li."""
        self.rect("tap", x1, y1, x2, y2)
        self.implant[kind].insert(db.Box(grid(x1 - 0.125), grid(y1 - 0.125), grid(x2 + 0.125), grid(y2 + 0.125)))
        self.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, pitch)
        if x2 - x1 >= y2 - y1:
            self.rect("li", x1, y1 + 0.12, x2, y2 - 0.12)
        else:
            self.rect("li", x1 + 0.12, y1, x2 - 0.12, y2)

    def poly_contact(self, x, y, li_pad=True):
        self.square("licon", x, y, 0.17)
        self.square("npc", x, y, 0.37)
        if li_pad:
            self.square("li", x, y, 0.33)

    def label(self, layer, text, x, y):
        self.labels.append((LAYERS[layer][0], text, x, y))


class Mos:
    """A diffusion strip with vertical gate fingers and a licon column under li in every source and drain."""

    def __init__(self, drawing, kind, x0, y0, w, l, fingers, poly=(0.13, 0.13)):
        self.x0, self.y0, self.l = x0, y0, l
        pitch = l + SD
        self.x1 = x0 + fingers * pitch + SD
        self.columns = [x0 + SD / 2 + k * pitch for k in range(fingers + 1)]
        self.gates = [x0 + SD + k * pitch for k in range(fingers)]
        drawing.diff(kind, x0, y0, self.x1, y0 + w)
        for left in self.gates:
            drawing.rect("poly", left, y0 - poly[0], left + l, y0 + w + poly[1])
        count = max(1, int((w - 0.2 - 0.17) / 0.34 + 1e-6) + 1)
        start = y0 + w / 2 - (count - 1) * 0.34 / 2
        self.contacts = [start + n * 0.34 for n in range(count)]
        self.li_low, self.li_high = self.contacts[0] - 0.165, self.contacts[-1] + 0.165
        if self.li_high - self.li_low < 0.4:
            self.li_low, self.li_high = y0 + w / 2 - 0.2, y0 + w / 2 + 0.2
        for x in self.columns:
            for y in self.contacts:
                drawing.square("licon", x, y, 0.17)
            drawing.rect("li", x - 0.085, self.li_low, x + 0.085, self.li_high)

    def gate_centre(self, n):
        return self.gates[n] + self.l / 2

    def strap(self, drawing, column):
        """Metal1 along one column. Returns its lower and upper end."""
        x = self.columns[column]
        places = drawing.cuts("mcon", x - 0.085, self.contacts[0] - 0.085, x + 0.085, self.contacts[-1] + 0.085, 0.36)[1]
        drawing.rect("m1", x - 0.145, places[0] - 0.145, x + 0.145, places[-1] + 0.145)
        return places[0] - 0.145, places[-1] + 0.145


def rails(drawing):
    drawing.rect("m3", -108.0, VSS_RAIL - 0.4, 108.0, VSS_RAIL + 0.4)
    drawing.rect("m3", -108.0, VDD_RAIL - 0.4, 108.0, VDD_RAIL + 0.4)
    drawing.label("m3", "VSS", 60.0, VSS_RAIL)
    drawing.label("m3", "VDD", 60.0, VDD_RAIL)


def mim_field(drawing):
    """C1 on XIN left of the axis, C2 on XOUT its mirror image, over one metal3 bottom plate on VSS."""
    span = AXIS_GAP / 2 + 4 * CAP + 3 * CAP_GAP
    for sign, name in ((-1, "XIN"), (1, "XOUT")):
        for column in range(4):
            inner = AXIS_GAP / 2 + column * (CAP + CAP_GAP)
            x1, x2 = sorted((sign * inner, sign * (inner + CAP)))
            for row in range(4):
                y1 = MIM_Y + row * (CAP + CAP_GAP)
                drawing.rect("capm", x1, y1, x2, y1 + CAP)
                for n in range(6):
                    for m in range(3):
                        drawing.square("via3", x1 + 3 + 4 * n, y1 + 5 + 8 * m, 0.2)

        # join the top plates with metal4 strips over the via3 rows, not with a sheet: magic counts metal4 to
        # metal3 coupling under all metal4, capm or not, so a sheet gave 1.0 pF of wiring a side and the strips 0.29
        x1, x2 = sorted((sign * AXIS_GAP / 2, sign * span))
        for row in range(4):
            for m in range(3):
                y = MIM_Y + row * (CAP + CAP_GAP) + 5 + 8 * m
                drawing.rect("m4", x1, y - 0.3, x2, y + 0.3)
        spine = sorted((sign * AXIS_GAP / 2, sign * (PIN_X + 0.5)))
        drawing.rect("m4", spine[0], CDEC_Y - 0.85, spine[1], MIM_Y + 3 * (CAP + CAP_GAP) + 21.3)
        drawing.label("m4", name, sign * PIN_X, MIM_Y + 5)

        # down to the strip, in metal3 1.2 um clear of the plate
        drawing.via(sign * PIN_X, CDEC_Y - 0.6, "m2", "m4")
    drawing.rect("m3", -span - 0.5, MIM_Y - 2.0, span + 0.5, MIM_Y + 4 * CAP + 3 * CAP_GAP + 0.5)

    # plate to vss, with no via2 under a capm
    drawing.rect("m2", 8.0, MIM_Y - 1.3, 104.2, MIM_Y - 0.7)
    drawing.cuts("via2", 8.5, MIM_Y - 1.1, 100.5, MIM_Y - 0.9, 1.0)
    drawing.via(103.8, MIM_Y - 1.0, "m1", "m2")


def cdec(drawing):
    """VS decoupling under the MIM field: nfets in inversion, ten fingers a row, p taps between the rows."""
    x0 = -(CDEC_FINGERS * (CDEC_L + SD) + SD) / 2
    for row in range(CDEC_ROWS + 1):
        y = CDEC_Y + row * CDEC_PITCH
        drawing.tap("p", x0, y, -x0, y + 0.41, 1.0)
        drawing.rect("li", x0, y + 0.12, 104.2, y + 0.29)
        drawing.cuts("mcon", x0 + 0.5, y + 0.12, 104.0, y + 0.29, 1.0)
        drawing.rect("m1", x0, y + 0.06, 104.2, y + 0.35)
    for row in range(CDEC_ROWS):
        tap = CDEC_Y + row * CDEC_PITCH
        mos = Mos(drawing, "n", x0, tap + 0.68, CDEC_W, CDEC_L, CDEC_FINGERS, poly=(0.13, 0.75))
        for x in mos.columns:
            drawing.rect("li", x - 0.085, tap + 0.12, x + 0.085, mos.li_high)

        # gate bar on vs along the top of the row
        top = mos.y0 + CDEC_W
        drawing.rect("poly", mos.gates[0], top + 0.25, mos.gates[-1] + CDEC_L, top + 0.75)
        places = drawing.cuts("licon", mos.gates[0] + 0.1, top + 0.415, mos.gates[-1] + CDEC_L - 0.1, top + 0.585, 1.0)[0]
        drawing.rect("npc", places[0] - 0.185, top + 0.315, places[-1] + 0.185, top + 0.685)
        drawing.rect("li", -104.2, top + 0.415, places[-1] + 0.165, top + 0.585)
        drawing.cuts("mcon", -104.1, top + 0.415, places[-1] + 0.085, top + 0.585, 1.0)
        drawing.rect("m1", -104.2, top + 0.355, places[-1] + 0.145, top + 0.645)
    last = CDEC_Y + CDEC_ROWS * CDEC_PITCH
    drawing.rect("m1", -104.2, VS_LINE - 0.16, -103.4, last - 0.5)
    drawing.rect("m1", 103.4, VSS_RAIL - 0.25, 104.2, last + 0.35)
    drawing.via(-103.8, VS_LINE, "m1", "m2")
    drawing.via(103.8, VSS_RAIL, "m1", "m3")


def dac(drawing):
    """Unit sources and the bias diode in a common-centroid array inside a ring of shorted dummies."""
    rows = ["." * 8] + DAC_ROWS + ["." * 8]
    x_end = DAC_X + 5 * ISLAND + 4 * 0.27
    buses = {net: x_end + 0.7 + 0.6 * n for n, net in enumerate(TRACKS)}
    reach = defaultdict(list)
    for number, pattern in enumerate(rows):
        y = DAC_Y + number * DAC_PITCH
        slots = "." + pattern + "."
        drawing.tap("n", DAC_X, y - 1.1, x_end, y - 0.69, 0.5)
        drawing.rect("li", DAC_X - 0.9, y - 0.98, DAC_X, y - 0.81)
        drawing.via(DAC_X - 0.7, y - 0.895, "li", "m1")
        first = {}

        # two units an island, on a shared source
        for island in range(5):
            mos = Mos(drawing, "p", DAC_X + island * ISLAND_PITCH, y, UNIT_W, UNIT_L, 2, poly=(0.50, 0.13))
            drawing.rect("li", mos.columns[1] - 0.085, y - 0.98, mos.columns[1] + 0.085, mos.li_high)
            for finger in range(2):
                slot = slots[2 * island + finger]
                drain = mos.columns[2 * finger]
                if slot == ".":
                    centre = mos.gate_centre(finger)
                    drawing.rect("li", drain - 0.085, y - 0.98, drain + 0.085, mos.li_high)
                    drawing.rect("poly", mos.gates[finger], y - 0.50, mos.gates[finger] + UNIT_L, y - 0.17)
                    drawing.poly_contact(centre, y - 0.335, li_pad=False)
                    drawing.rect("li", centre - 0.085, y - 0.98, centre + 0.085, y - 0.17)
                    continue
                net = "VBP" if slot == "D" else "G" + slot
                track = y + 0.55 + 0.58 * TRACKS.index(net)
                mos.strap(drawing, 2 * finger)
                drawing.via(drain, track, "m1", "m2")
                first.setdefault(net, drain)
                reach[net].append(track)
                if slot == "D":
                    drawing.rect("li", drain - 0.085, y - 0.50, drain + 0.085, mos.li_high)
                    drawing.poly_contact(drain, y - 0.335, li_pad=False)
        if pattern == "." * 8:
            continue

        # gate bar on vbp, with a stub up to the vbp track
        left = DAC_X + UNIT_L + 2 * SD
        right = DAC_X + 4 * ISLAND_PITCH + SD + UNIT_L
        drawing.rect("poly", left, y - 0.50, right, y - 0.17)
        stub = left + UNIT_L / 2
        drawing.poly_contact(stub, y - 0.335)
        drawing.via(stub, y - 0.335, "li", "m1", bottom_pad=False)
        drawing.rect("m1", stub - 0.16, y - 0.495, stub + 0.16, y + 0.71)
        drawing.via(stub, y + 0.55, "m1", "m2")
        first["VBP"] = min(first.get("VBP", stub), stub)
        reach["VBP"].append(y + 0.55)
        for net, x in first.items():
            track = y + 0.55 + 0.58 * TRACKS.index(net)
            drawing.rect("m2", x - 0.16, track - 0.16, buses[net] + 0.16, track + 0.16)
            drawing.via(buses[net], track, "m1", "m2")

    # vdd down the left side
    drawing.rect("m1", DAC_X - 0.9, VDD_RAIL - 0.2, DAC_X - 0.5, DAC_Y + 5 * DAC_PITCH - 0.7)
    drawing.via(DAC_X - 0.7, VDD_RAIL, "m1", "m3")
    drawing.rect("nwell", DAC_X - 0.3, DAC_Y - 1.3, x_end + 0.3, DAC_Y + 5 * DAC_PITCH + 4.3)
    return buses, reach


def switches(drawing, buses, reach):
    """Group switches level with the top dummy row, each gate straight above its bit inverter's output."""
    y = DAC_Y + 5 * DAC_PITCH
    for bit in range(5):
        mos = Mos(drawing, "p", BIT_X + 2.0 * bit + 0.47, y, 4.0, 0.35, 1, poly=(0.50, 0.13))
        centre = mos.gate_centre(0)
        drawing.poly_contact(centre, y - 0.335)
        drawing.via(centre, y - 0.335, "li", "m2", bottom_pad=False)
        net, line = f"G{bit}", y + 0.55 + 0.65 * bit
        mos.strap(drawing, 0)
        drawing.via(mos.columns[0], line, "m1", "m2")
        drawing.rect("m2", buses[net] - 0.16, line - 0.16, mos.columns[0] + 0.16, line + 0.16)
        drawing.via(buses[net], line, "m1", "m2")
        reach[net].append(line)
        high = mos.strap(drawing, 1)[1]
        drawing.rect("m1", mos.columns[1] - 0.145, high - 0.1, mos.columns[1] + 0.145, VS_LINE + 0.16)
        drawing.via(mos.columns[1], VS_LINE, "m1", "m2")
    drawing.tap("n", mos.x1 + 0.4, y, mos.x1 + 0.81, y + 4.0, 0.5)
    drawing.rect("nwell", buses["VBP"] - 1.0, y - 0.7, mos.x1 + 1.0, y + 4.3)
    for net, places in reach.items():
        low = VSS_RAIL - 0.1 if net == "VBP" else min(places)
        drawing.rect("m1", buses[net] - 0.16, low - 0.16, buses[net] + 0.16, max(places) + 0.16)
    drawing.rect("m2", -104.0, VS_LINE - 0.16, -1.34, VS_LINE + 0.16)


def strap(drawing, buses):
    """IBIAS and VBP joined by a metal1 resistor (w=1, l=2), so that both stay ports."""
    x = buses["VBP"]
    drawing.rect("m1", x - 4.0, VSS_RAIL - 0.5, x + 0.16, VSS_RAIL + 0.5)
    drawing.rect("m1res", x - 3.0, VSS_RAIL - 0.5, x - 1.0, VSS_RAIL + 0.5)
    drawing.label("m1", "IBIAS", x - 3.5, VSS_RAIL)
    drawing.label("m1", "VBP", x, VSS_RAIL + 4.0)


def inverters(drawing, x0, count, inputs, outputs):
    """A row of inverters (w=0.42, l=0.5) at a 2 um pitch, in metal2 from input y to output y. Returns the rail
    ends and each inverter's input and output x."""
    y = INVERTER_Y
    left, right = x0 - 0.3, x0 + 2.0 * (count - 1) + 1.38
    drawing.tap("p", left, y, right, y + 0.41, 0.5)
    drawing.tap("n", left, y + 2.41, right, y + 2.82, 0.5)
    drawing.rect("nwell", left - 0.18, y + 1.5, right + 0.18, y + 3.0)
    places = []
    for n in range(count):
        x = x0 + 2.0 * n
        nfet = Mos(drawing, "n", x, y + 0.68, 0.42, 0.5, 1)
        pfet = Mos(drawing, "p", x, y + 1.72, 0.42, 0.5, 1)

        # input on a poly pad between the devices, over the source side
        drawing.rect("poly", x + SD, y + 1.10, x + SD + 0.5, y + 1.72)
        drawing.rect("poly", x, y + 1.23, x + SD + 0.5, y + 1.56)
        drawing.poly_contact(x + 0.165, y + 1.395, li_pad=False)
        drawing.rect("li", x - 0.02, y + 1.31, x + 0.35, y + 1.48)
        drawing.via(x + 0.165, y + 1.395, "li", "m2", bottom_pad=False)
        drawing.rect("m2", x + 0.005, inputs[n] - 0.16, x + 0.325, y + 1.395)

        # sources to the rails, drains joined in li
        output = nfet.columns[1]
        drawing.rect("li", nfet.columns[0] - 0.085, y + 0.12, nfet.columns[0] + 0.085, nfet.li_high)
        drawing.rect("li", pfet.columns[0] - 0.085, pfet.li_low, pfet.columns[0] + 0.085, y + 2.70)
        drawing.rect("li", output - 0.085, nfet.li_low, output + 0.085, pfet.li_high)
        drawing.via(output, y + 1.395, "li", "m2", bottom_pad=False)
        drawing.rect("m2", output - 0.16, y + 1.395, output + 0.16, outputs[n] + 0.16)
        places.append((x + 0.165, output))

    # n-tap rail to vdd at the left end, p-tap rail to vss at the right end
    for x, rail_y, rail, edge in ((left - 0.4, y + 2.615, VDD_RAIL, left), (right + 0.4, y + 0.205, VSS_RAIL, right)):
        drawing.rect("li", min(x, edge) - 0.2, rail_y - 0.085, max(x, edge) + 0.2, rail_y + 0.085)
        drawing.via(x, rail_y, "li", "m2")
        drawing.rect("m2", x - 0.16, rail, x + 0.16, rail_y)
        drawing.via(x, rail, "m2", "m3")
    return places


def bit_inverters(drawing):
    switch_gate = DAC_Y + 5 * DAC_PITCH - 0.335
    for bit, (x, _) in enumerate(inverters(drawing, BIT_X, 5, [0.45] * 5, [switch_gate] * 5)):
        drawing.label("m2", f"D{bit}", x, 0.6)


def pierce(drawing):
    """MN (w=20 as 4 x 5) under MP (w=100 as 10 x 10, in its own well on VS), gates on one poly bar on XIN."""
    tap = 13.0
    nfet = Mos(drawing, "n", -(4 * 0.79 + SD) / 2, tap + 0.68, 5.0, 0.5, 4, poly=(0.13, 0.67))
    bar = nfet.y0 + 5.0 + 0.17
    pfet = Mos(drawing, "p", -(10 * 0.54 + SD) / 2, bar + 0.63, 10.0, 0.25, 10, poly=(0.63, 0.13))
    drawing.tap("p", nfet.x0, tap, nfet.x1, tap + 0.41, 0.5)
    drawing.rect("poly", pfet.gates[0], bar, pfet.gates[-1] + 0.25, bar + 0.5)
    places = drawing.cuts("licon", pfet.gates[0], bar + 0.165, pfet.gates[-1] + 0.25, bar + 0.335, 0.5)[0]
    drawing.rect("npc", places[0] - 0.185, bar + 0.065, places[-1] + 0.185, bar + 0.435)
    drawing.rect("li", -PIN_X, bar + 0.165, places[-1] + 0.165, bar + 0.335)
    drawing.via(-PIN_X, bar + 0.25, "li", "m3")
    drawing.rect("m3", -PIN_X - 0.25, XIN_LINE - 0.25, -PIN_X + 0.25, CDEC_Y - 0.6)

    # sources to their taps, drains to xout
    for n in (0, 2, 4):
        drawing.rect("li", nfet.columns[n] - 0.085, tap + 0.12, nfet.columns[n] + 0.085, nfet.li_high)
    ntap = pfet.y0 + 10.0 + 0.27
    drawing.tap("n", pfet.x0, ntap, pfet.x1, ntap + 0.41, 0.5)
    for n in range(0, 11, 2):
        drawing.rect("li", pfet.columns[n] - 0.085, pfet.li_low, pfet.columns[n] + 0.085, ntap + 0.29)
    for n in (1, 3):
        nfet.strap(drawing, n)
        drawing.via(nfet.columns[n], tap + 3.2, "m1", "m2")
    for n in range(1, 11, 2):
        pfet.strap(drawing, n)
        drawing.via(pfet.columns[n], pfet.y0 + 5.0, "m1", "m2")
    drawing.rect("m2", nfet.columns[1] - 0.16, tap + 3.04, PIN_X + 0.16, tap + 3.36)
    drawing.rect("m2", pfet.columns[1] - 0.16, pfet.y0 + 4.84, PIN_X + 0.16, pfet.y0 + 5.16)
    drawing.rect("m2", PIN_X - 0.16, XOUT_LINE - 0.16, PIN_X + 0.16, CDEC_Y - 0.6)
    drawing.rect("nwell", pfet.x0 - 0.18, bar + 0.25, pfet.x1 + 0.18, ntap + 0.59)

    # vs up to its line, vss down to the rail
    drawing.via(-1.5, ntap + 0.205, "li", "m2")
    drawing.rect("m2", -1.66, ntap + 0.205, -1.34, VS_LINE + 0.16)
    drawing.label("m2", "VS", -1.5, VS_LINE)
    drawing.via(0.0, tap + 0.205, "li", "m2")
    drawing.rect("m2", -0.16, VSS_RAIL, 0.16, tap + 0.205)
    drawing.via(0.0, VSS_RAIL, "m2", "m3")


def chain(drawing, pin_x, y, direction):
    """One side of the pair: its well tap at pin_x, then PAIR towards MID (direction +1 or -1).
    Returns the far edge of the well and the column on MID."""
    high = max(w for w, _ in PAIR)
    tap = (pin_x, pin_x + 0.41) if direction > 0 else (pin_x - 0.41, pin_x)
    drawing.tap("n", tap[0], y, tap[1], y + high)
    edge = tap[1] + 0.27 if direction > 0 else tap[0] - 0.27
    previous = (tap[0] + tap[1]) / 2
    for w, l in PAIR:
        mos = Mos(drawing, "p", edge if direction > 0 else edge - l - 2 * SD, y, w, l, 1)
        source, drain = (mos.columns[0], mos.columns[1]) if direction > 0 else (mos.columns[1], mos.columns[0])

        # gate to source on a poly pad above the source
        drawing.rect("poly", min(source - 0.165, mos.gates[0]), y + w + 0.13, max(source + 0.165, mos.gates[0] + l), y + w + 0.50)
        drawing.poly_contact(source, y + w + 0.335, li_pad=False)
        drawing.rect("li", source - 0.085, mos.li_low, source + 0.085, y + w + 0.50)

        # source to the tap, or to the drain before it
        drawing.rect("li", min(previous, source) - 0.085, mos.li_low, max(previous, source) + 0.085, mos.li_low + 0.17)
        previous = drain
        edge = mos.x1 + 0.27 if direction > 0 else mos.x0 - 0.27
    well = (tap[0] - 0.18, edge - 0.09) if direction > 0 else (edge + 0.09, tap[1] + 0.18)
    drawing.rect("nwell", well[0], y - 0.18, well[1], y + high + 0.18)
    return well[1] if direction > 0 else well[0], previous


def pseudores(drawing):
    """The pair on its two wells (XIN, XOUT), the reset switch in an isolated p-well on its middle node, and its inverter."""
    y = 11.0
    high = max(w for w, _ in PAIR)
    a_tap = 6.0
    a_edge, a_mid = chain(drawing, a_tap, y, 1)
    b_tap = a_edge + 1.3 + 0.18 + sum(l + 2 * SD + 0.27 for _, l in PAIR)
    _, b_mid = chain(drawing, b_tap + 0.41, y, -1)
    b_edge = b_tap + 0.41 + 0.18

    # mid across the well gap in metal1
    middle = y + high / 2
    for x in (a_mid, b_mid):
        drawing.via(x, middle, "li", "m1", bottom_pad=False)
    drawing.rect("m1", a_mid - 0.145, middle - 0.145, b_mid + 0.145, middle + 0.145)

    # xin in metal3 and xout in metal2 onto the well taps
    a_x, b_x = a_tap + 0.205, b_tap + 0.205
    drawing.via(a_x, middle, "li", "m3", bottom_pad=False)
    drawing.rect("m3", a_x - 0.25, XIN_LINE - 0.25, a_x + 0.25, middle + 0.25)
    drawing.via(b_x, middle, "li", "m2", bottom_pad=False)
    drawing.rect("m2", b_x - 0.16, XOUT_LINE - 0.16, b_x + 0.16, middle)
    drawing.rect("m2", PIN_X - 0.16, XOUT_LINE - 0.16, b_x + 0.16, XOUT_LINE + 0.16)

    # reset switch, 4.5 um clear of the pair's wells, its bulk tied to its middle node by a p tap
    w, l = RESET_SWITCH
    hole_x = b_edge + 4.5 + 1.03
    ptap = (hole_x + 0.15, hole_x + 0.56)
    ys = 9.0
    hole = (hole_x, ys - 0.4, ptap[1] + 0.27 + 2 * l + 3 * SD + 0.39, ys + w + 0.58)
    drawing.tap("p", ptap[0], ys - 0.2, ptap[1], ys + w + 0.2)
    mos = Mos(drawing, "n", ptap[1] + 0.27, ys, w, l, 2, poly=(0.13, 0.17))
    tap_x = (ptap[0] + ptap[1]) / 2
    middle_x = mos.columns[1]
    drawing.rect("li", tap_x - 0.085, ys - 0.4, tap_x + 0.085, ys - 0.1)
    drawing.rect("li", tap_x - 0.085, ys - 0.4, middle_x + 0.085, ys - 0.23)
    drawing.rect("li", middle_x - 0.085, ys - 0.4, middle_x + 0.085, mos.li_low)
    xin_x = mos.columns[0]
    drawing.via(xin_x, ys + w / 2, "li", "m3", bottom_pad=False)
    drawing.rect("m3", xin_x - 0.25, ys + w / 2, xin_x + 0.25, XIN_LINE + 0.25)
    drawing.rect("m3", -PIN_X - 0.25, XIN_LINE - 0.25, xin_x + 0.25, XIN_LINE + 0.25)
    bar = ys + w + 0.17
    drawing.rect("poly", mos.gates[0], bar, mos.gates[1] + l, bar + 0.33)
    for n in range(2):
        drawing.poly_contact(mos.gate_centre(n), bar + 0.165, li_pad=False)
    drawing.rect("li", mos.gate_centre(0) - 0.165, bar + 0.08, mos.gate_centre(1) + 0.165, bar + 0.25)
    gate = (mos.gate_centre(0) + mos.gate_centre(1)) / 2
    drawing.via(gate, bar + 0.165, "li", "m2", bottom_pad=False)
    drain = mos.columns[2]
    drawing.rect("li", drain - 0.085, XOUT_LINE + 0.335, drain + 0.085, mos.li_high)
    drawing.via(drain, XOUT_LINE + 0.5, "li", "m1")
    drawing.rect("m1", b_x - 0.16, XOUT_LINE + 0.35, drain + 0.16, XOUT_LINE + 0.65)
    drawing.via(b_x, XOUT_LINE + 0.5, "m1", "m2")

    # deep n-well with its ring on vdd
    deep = (hole[0] - 1.03, hole[1] - 1.03, hole[2] + 1.03, hole[3] + 1.03)
    drawing.rect("dnwell", *deep)
    ring = db.Region(db.Box(*(grid(v + e) for v, e in zip(deep, (-0.4, -0.4, 0.4, 0.4))))) - db.Region(db.Box(*map(grid, hole)))
    drawing.shapes["nwell"].insert(ring)
    ntap = (hole[2] + 0.5, hole[2] + 0.91)
    drawing.tap("n", ntap[0], hole[1], ntap[1], hole[3])
    vdd_x = (ntap[0] + ntap[1]) / 2
    drawing.via(vdd_x, ys + w / 2, "li", "m2", bottom_pad=False)
    drawing.rect("m2", vdd_x - 0.16, VDD_RAIL, vdd_x + 0.16, ys + w / 2)
    drawing.via(vdd_x, VDD_RAIL, "m2", "m3")

    # reset inverter, its well 4.5 um clear of the deep n-well
    rst_n, rst = inverters(drawing, deep[2] + 0.4 + 5.5, 1, [0.45], [12.5])[0]
    drawing.label("m2", "RST_N", rst_n, 0.6)
    drawing.rect("m2", gate - 0.16, bar + 0.165, gate + 0.16, 12.66)
    drawing.rect("m2", gate - 0.16, 12.34, rst + 0.16, 12.66)
    return xin_x


def servo_well(drawing):
    """The n-well on VDD over the tails and the input devices, with one tap row across the tails."""
    drawing.rect("nwell", *SERVO_WELL)
    drawing.tap("n", SERVO_WELL[0] + 0.4, WELL_TAP_Y, SPINE_X - 0.25, WELL_TAP_Y + 0.41, 0.5)

    # vdd down the right side
    x, y = SERVO_VDD_X, WELL_TAP_Y + 0.205
    drawing.via(x, y, "li", "m2")
    drawing.rect("m2", x - 0.16, VDD_RAIL, x + 0.16, y)
    drawing.via(x, VDD_RAIL, "m2", "m3")


def tails(drawing):
    """Both tails snake through twelve rows of four l=20 units, pairs of rows sharing a gate bar on VBP, from the
    tap row outwards: the low-pass tail up to row 0, the transconductor tail down to row 11."""
    rows = []
    for n, y in enumerate(TAIL_ROWS):
        rows.append(Mos(drawing, "p", TAIL_X, y, 1.0, 20.0, 4, poly=(0.13, 0.5) if n % 2 else (0.5, 0.13)))
    for y in TAIL_ROWS[::2]:
        drawing.rect("poly", rows[0].gates[0], y - 0.5, SPINE_X + 0.33, y - 0.17)

    # turns across a bar at the right, across a gap at the left
    for upper in range(11):
        if upper == 3:
            continue
        a, b = rows[upper], rows[upper + 1]
        x = a.columns[4 if upper % 2 == 0 else 0]
        drawing.rect("li", x - 0.085, b.li_low, x + 0.085, a.li_high)

    # first units onto the tap row
    x = rows[0].columns[0]
    drawing.rect("li", x - 0.085, rows[4].li_high - 0.1, x + 0.085, WELL_TAP_Y + 0.3)
    drawing.rect("li", x - 0.085, WELL_TAP_Y + 0.11, x + 0.085, rows[3].li_low + 0.1)

    # vbp up from the dac's line to the foot of the spine
    contact = (SPINE_X + 0.165, TAIL_ROWS[-1] - 0.5)
    drawing.rect("poly", SPINE_X, contact[1] - 0.25, SPINE_X + 0.33, TAIL_ROWS[0] - 0.17)
    drawing.poly_contact(*contact)
    drawing.via(*contact, "li", "m3", bottom_pad=False)
    drawing.rect("m3", contact[0] - 0.2, VBP_LINE - 0.2, contact[0] + 0.2, contact[1])
    return rows[0], rows[-1]


def input_column(drawing, lp_end, gm_end):
    """Left of the tails: the low-pass pair on top, the MOS capacitor on XLP, the transconductor pair below.
    Returns the x of each net's drop to the channel under the well."""
    lp = Mos(drawing, "p", *LP_ORIGIN, 2.0, 2.0, 2, poly=(0.5, 0.13))
    cap = Mos(drawing, "p", *CAP_ORIGIN, 3.0, 5.0, 1, poly=(0.5, 0.13))
    gm = Mos(drawing, "p", *GM_ORIGIN, 4.0, 4.0, 2, poly=(0.13, 0.5))

    # low-pass pair: diode on XLP at the left, XOUT on the right gate in metal3 from its pin line
    low = lp.y0 - 0.335
    xlp = lp.gate_centre(0)
    for n in range(2):
        drawing.poly_contact(lp.gate_centre(n), low)
    x = lp.columns[0]
    drawing.rect("li", x - 0.085, low - 0.085, x + 0.085, lp.li_low)
    drawing.rect("li", x - 0.085, low - 0.085, xlp, low + 0.085)
    xout = lp.gate_centre(1)
    drawing.via(xout, low, "li", "m3", bottom_pad=False)
    drawing.via(PIN_X, low, "m2", "m3")
    drawing.rect("m3", PIN_X - 0.25, low - 0.25, xout + 0.25, low + 0.25)

    # low-pass tail over the top into row 0
    x, y = lp.columns[1], lp.y0 + 2.25
    drawing.rect("li", x - 0.085, lp.li_high - 0.1, x + 0.085, y + 0.085)
    drawing.rect("li", x - 0.085, y - 0.085, lp_end.columns[0] + 0.085, y + 0.085)

    # xlp straight down through the capacitor's gate and the transconductor's left gate
    cap_gate = cap.y0 - 0.335
    drawing.poly_contact(xlp, cap_gate)
    gm_top = gm.y0 + 4.335
    for n in range(2):
        drawing.poly_contact(gm.gate_centre(n), gm_top)
    for y in (low, cap_gate, gm_top):
        drawing.via(xlp, y, "li", "m2", bottom_pad=False)
    drawing.rect("m2", xlp - 0.16, SERVO_TRACKS["XLP"], xlp + 0.16, low)
    for x in cap.columns:
        drawing.rect("li", x - 0.085, cap.li_high - 0.1, x + 0.085, WELL_TAP_Y + 0.3)

    # lpm from the right drain
    x = lp.columns[2]
    drawing.via(x, lp.y0 + 1.0, "li", "m2")
    drawing.rect("m2", x - 0.16, SERVO_TRACKS["LPM"], x + 0.16, lp.y0 + 1.0)
    drops = {"XLP": xlp, "LPM": x}

    # transconductor: vmid from the right gate, gma from the left drain, xin in metal3 from the right drain
    vmid = gm.gate_centre(1)
    drawing.via(vmid, gm_top, "li", "m2", bottom_pad=False)
    drawing.rect("m2", vmid - 0.16, SERVO_TRACKS["VMID"], vmid + 0.16, gm_top)
    x, middle = gm.columns[0], gm.y0 + 2.0
    gm.strap(drawing, 0)
    drawing.via(x, middle, "m1", "m2")
    drawing.rect("m2", x - 0.16, SERVO_TRACKS["GMA"], x + 0.16, middle)
    drops.update(VMID=vmid, GMA=x)
    xin_x = gm.columns[2]
    drawing.via(xin_x, middle, "li", "m3", bottom_pad=False)
    drawing.rect("m3", xin_x - 0.25, XIN_LINE - 0.25, xin_x + 0.25, middle)

    # transconductor tail under the pair into row 11
    x, y = gm.columns[1], gm.y0 - 0.6
    low_end = gm.strap(drawing, 1)[0]
    drawing.rect("m1", x - 0.145, y - 0.15, x + 0.145, low_end + 0.1)
    tail_x = gm_end.columns[0]
    high = gm_end.strap(drawing, 0)[1]
    drawing.rect("m1", x - 0.145, y - 0.15, tail_x + 0.145, y + 0.15)
    drawing.rect("m1", tail_x - 0.145, y - 0.15, tail_x + 0.145, high)
    return drops


def mirror(drawing, x0, y, l, fingers, contact_x):
    """An nfet strip on one gate bar above it, diode-connected at its first column by a contact at contact_x."""
    mos = Mos(drawing, "n", x0, y, 1.0, l, fingers, poly=(0.13, 0.5))
    bar = y + 1.335
    drawing.rect("poly", min(mos.gates[0], contact_x - 0.215), y + 1.17, mos.gates[-1] + l, y + 1.5)
    drawing.poly_contact(contact_x, bar)
    x = mos.columns[0]
    drawing.rect("li", x - 0.085, mos.li_low, x + 0.085, y + 1.5)
    drawing.rect("li", x - 0.085, y + 1.17, contact_x + 0.165, y + 1.5)
    return mos, bar


def low_row(drawing):
    """The nfets in the substrate under the well on a p tap row on VSS: the gma mirror and the lower divider
    stack in the first row, the lpm mirror above the gma mirror. Returns the x of each net's rise to the channel."""
    drawing.tap("p", 31.5, LOW_TAP_Y, 102.9, LOW_TAP_Y + 0.41, 1.0)
    drawing.via(SERVO_VSS_X, LOW_TAP_Y + 0.205, "li", "m2")
    drawing.rect("m2", SERVO_VSS_X - 0.16, VSS_RAIL, SERVO_VSS_X + 0.16, LOW_TAP_Y + 0.205)
    drawing.via(SERVO_VSS_X, VSS_RAIL, "m2", "m3")
    lpm, lpm_bar = mirror(drawing, LPM_X, SECOND_ROW_Y, 8.0, 2, LPM_X + 0.145)
    gma, gma_bar = mirror(drawing, GMA_X, FIRST_ROW_Y, 8.0, 2, GMA_X + 0.145)
    lower, lower_bar = mirror(drawing, DIVIDER_X, FIRST_ROW_Y, 20.0, 2, DIVIDER_X + 0.145)
    for mos, column in ((gma, 1), (lower, 2)):
        x = mos.columns[column]
        drawing.rect("li", x - 0.085, LOW_TAP_Y + 0.12, x + 0.085, mos.li_low)

    # lpm source onto the gma source, stepping over the gma gate
    x, step = lpm.columns[1], SECOND_ROW_Y - 1.0
    drawing.rect("li", x - 0.085, step - 0.085, x + 0.085, lpm.li_low)
    drawing.rect("li", x - 0.085, step - 0.085, gma.columns[1] + 0.085, step + 0.085)
    drawing.rect("li", gma.columns[1] - 0.085, gma.li_high - 0.1, gma.columns[1] + 0.085, step + 0.085)

    # diodes and the lpm mirror's output up in metal2
    rises = {}
    for net, mos, bar in (("LPM", lpm, lpm_bar), ("GMA", gma, gma_bar), ("VMID", lower, lower_bar)):
        x = mos.columns[0]
        drawing.via(x, bar, "li", "m2", bottom_pad=False)
        rises[net] = (x, bar)
    x = lpm.columns[2]
    drawing.via(x, SECOND_ROW_Y + 0.5, "li", "m2")
    rises["XLP"] = (x, SECOND_ROW_Y + 0.5)

    # xin drain onto the xin line, its metal3 starting above the vbp line
    x, y = gma.columns[2], VBP_LINE + 1.0
    drawing.rect("li", x - 0.085, gma.li_high - 0.1, x + 0.085, y)
    drawing.via(x, y, "li", "m3")
    drawing.rect("m3", x - 0.25, y, x + 0.25, XIN_LINE + 0.25)
    return rises, x


def divider(drawing):
    """The upper divider stack over the lower one, VS on its drain and both gates, VMID on its source straight
    down to the lower stack's diode. A p tap on VSS runs along its top and down its right side."""
    y = UPPER_DIVIDER_Y
    upper = Mos(drawing, "n", DIVIDER_X, y, 8.0, 20.0, 2, poly=(0.13, 0.5))
    x = upper.columns[0]
    drawing.rect("li", x - 0.085, FIRST_ROW_Y + 1.4, x + 0.085, upper.li_low + 0.1)

    vs_x, bar = upper.columns[2], y + 8.0 + 0.335
    drawing.rect("poly", upper.gates[0], bar - 0.165, vs_x + 0.185, bar + 0.165)
    drawing.poly_contact(vs_x, bar)
    drawing.rect("li", vs_x - 0.085, upper.li_high - 0.1, vs_x + 0.085, bar)
    drawing.via(vs_x, y + 4.0, "li", "m3", bottom_pad=False)
    drawing.rect("m3", vs_x - 0.2, y + 4.0, vs_x + 0.2, VS_LINE + 0.2)
    drawing.rect("m3", -1.5, VS_LINE - 0.2, vs_x + 0.2, VS_LINE + 0.2)
    drawing.via(-1.5, VS_LINE, "m2", "m3")

    top, right = bar + 0.5, upper.x1 + 0.3
    drawing.tap("p", DIVIDER_X - 0.3, top, right + 0.41, top + 0.41, 1.0)
    drawing.tap("p", right, LOW_TAP_Y, right + 0.41, top + 0.41, 1.0)


def servo(drawing, buses, xin_x):
    servo_well(drawing)
    lp_end, gm_end = tails(drawing)
    drops = input_column(drawing, lp_end, gm_end)
    rises, xin_end = low_row(drawing)
    divider(drawing)

    # channel under the well: metal1 across, metal2 up and down
    for net, track in SERVO_TRACKS.items():
        x, bottom = rises[net]
        drawing.via(drops[net], track, "m1", "m2")
        drawing.via(x, track, "m1", "m2")
        drawing.rect("m1", drops[net] - 0.15, track - 0.15, x + 0.15, track + 0.15)
        drawing.rect("m2", x - 0.16, bottom, x + 0.16, track)
    drawing.rect("m3", xin_x - 0.25, XIN_LINE - 0.25, xin_end + 0.25, XIN_LINE + 0.25)

    # vbp across from the dac
    drawing.via(buses["VBP"], VBP_LINE, "m1", "m3")
    drawing.rect("m3", buses["VBP"], VBP_LINE - 0.2, SPINE_X + 0.365, VBP_LINE + 0.2)


def draw():
    drawing = Drawing()
    rails(drawing)
    mim_field(drawing)
    cdec(drawing)
    buses, reach = dac(drawing)
    switches(drawing, buses, reach)
    strap(drawing, buses)
    bit_inverters(drawing)
    pierce(drawing)
    xin_x = pseudores(drawing)
    servo(drawing, buses, xin_x)
    return drawing


def write(drawing, path):
    """Writes the GDS, with implants and nitride cuts merged across gaps under their spacing rules."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("xo_core")
    for name, region in drawing.shapes.items():
        if name != "npc":
            top.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
    for kind, layer in (("n", "nsdm"), ("p", "psdm")):
        top.shapes(layout.layer(*LAYERS[layer])).insert(drawing.implant[kind].merged().sized(190).sized(-190))
    top.shapes(layout.layer(*LAYERS["npc"])).insert(drawing.shapes["npc"].merged().sized(140).sized(-140))
    for number, text, x, y in drawing.labels:
        top.shapes(layout.layer(number, LABEL)).insert(db.Text(text, grid(x), grid(y)))
    layout.write(path)
    return top.dbbox()


if __name__ == "__main__":
    box = write(draw(), sys.argv[1])
    print(f"xo_core: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um^2")
