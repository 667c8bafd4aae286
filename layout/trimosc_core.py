#!/usr/bin/env python3
# Drawn trimosc core

import os
import sys
from pathlib import Path

kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)

OUT = Path("build/gds/trimosc_core.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "SalBlock": (28, 0), "EXTBlock": (111, 0),
}
LABEL = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("trimosc_core")
variants = {}


def nm(value):
    return int(round(value * 1000))


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, LABEL)).insert(db.Text(text, nm(x), nm(y)))


def via(lower, upper, x, y):
    """Stack of vias from one metal to another at one point, each with its landing pads."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        box(METALS[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for level in range(first, last):
        box(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def variant(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


def pcell(name, x, y, **params):
    """Place one of the kit's PCells with its lower left Activ corner, or its origin, at (x, y)."""
    cell = variant(name, **params)
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).bbox()
    if activ.empty():
        activ = db.Box(0, 0, 0, 0)
    trans = db.Trans(nm(x) - activ.left, nm(y) - activ.bottom)
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes_of(cell, trans, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).transformed(trans)
    return [polygon.bbox() for polygon in region.merged().each()]


def activ_width(kind, w, l):
    cell = variant(kind, w=f"{w}u", l=f"{l}u", ng=1)
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).bbox().width() / 1000


class Mos:
    """One MOS PCell, with the place of each terminal in um."""

    def __init__(self, kind, x, y, w, l):
        self.cell, trans = pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=1)
        fingers = sorted(shapes_of(self.cell, trans, "Metal1"), key=lambda b: b.left)
        activ = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).transformed(trans).bbox()
        poly = shapes_of(self.cell, trans, "GatPoly")[0]
        self.left, self.right = fingers[0], fingers[-1]
        self.x0, self.x1 = activ.left / 1000, activ.right / 1000
        self.bottom, self.top = activ.bottom / 1000, activ.top / 1000
        self.gate_x = poly.center().x / 1000
        self.gate_half = poly.width() / 2000
        self.poly_ends = (poly.bottom / 1000, poly.top / 1000)
        self.l = l

    def finger_x(self, side):
        finger = self.left if side == 0 else self.right
        return finger.center().x / 1000

    def end(self, toward):
        return self.top - 0.1 if toward > 0 else self.bottom + 0.1

    def gate_pad(self, toward):
        """Poly head with one contact beyond the gate's end on one side; returns the Metal1 pad's centre."""
        edge = self.top if toward > 0 else self.bottom
        if self.l >= 0.5:
            x, y = self.gate_x, edge + toward * 0.335
            box("GatPoly", x - self.gate_half, edge + toward * 0.1, x + self.gate_half, edge + toward * 0.485)
        else:
            # turn a short gate aside, clear of the drain finger's wire
            x, y = self.x1 + 0.45, edge + toward * 0.45
            poly_end = self.poly_ends[1] if toward > 0 else self.poly_ends[0]
            box("GatPoly", self.gate_x - self.gate_half, poly_end, self.gate_x + self.gate_half, y + toward * 0.1)
            box("GatPoly", self.gate_x - self.gate_half, y - 0.1, x, y + 0.1)
            box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
        return x, y

    def tie(self, toward):
        """Short the gate of a dummy to its left finger."""
        x, y = self.gate_pad(toward)
        finger = self.finger_x(0)
        box("Metal1", finger - 0.08, self.end(toward), finger + 0.08, y)
        box("Metal1", finger - 0.08, y - 0.155, x, y + 0.155)


class Channel:
    """Horizontal Metal2 tracks between two rows, filled once every wire to them is known."""

    def __init__(self, bottom, top, order, pitch=0.7, packed=False):
        self.bottom, self.top, self.order, self.pitch, self.packed = bottom, top, order, pitch, packed
        self.stubs = []
        self.points = {}
        self.y = {}

    def drop(self, net, x, y, width=0.16):
        """Metal1 from a terminal at (x, y) to the net's track."""
        self.stubs.append((net, x, y, width))
        self.touch(net, x)

    def touch(self, net, x):
        if net not in self.order:
            raise ValueError(f"net {net} has no track in the channel at {self.bottom} um")
        self.points.setdefault(net, []).append(x)

    def assign(self):
        """Give each net the lowest free track, in the channel's order; packed channels share tracks."""
        ends = []
        for net in self.order:
            if net not in self.points:
                continue
            low, high = min(self.points[net]), max(self.points[net])
            free = [index for index, end in enumerate(ends) if end + 1.0 <= low] if self.packed else []
            index = free[0] if free else len(ends)
            if index == len(ends):
                ends.append(high)
            ends[index] = high
            self.y[net] = round(self.bottom + self.pitch * index, 3)
        if ends and self.bottom + self.pitch * (len(ends) - 1) > self.top:
            raise ValueError(f"the channel at {self.bottom} um needs {len(ends)} tracks")

        # check wires from opposite rows that would meet
        for net, x, y, _ in self.stubs:
            for other, x2, y2, _ in self.stubs:
                if net != other and abs(x - x2) < 0.5 and y < self.y[net] and y2 > self.y[other]:
                    if self.y[net] + 0.6 > self.y[other]:
                        raise ValueError(f"wires of {net} and {other} meet at x = {x:.2f} um")

    def draw(self):
        for net, x, y, width in self.stubs:
            box("Metal1", x - width / 2, y, x + width / 2, self.y[net])

        # land close wires of one net on one pad, which leaves no notch between them
        for net in self.points:
            xs = sorted(x for other, x, _, _ in self.stubs if other == net)
            groups = []
            for x in xs:
                if groups and x - groups[-1][-1] < 0.7:
                    groups[-1].append(x)
                else:
                    groups.append([x])
            for group in groups:
                y = self.y[net]
                box("Metal1", group[0] - 0.2, y - 0.2, group[-1] + 0.2, y + 0.2)
                box("Metal2", group[0] - 0.2, y - 0.2, group[-1] + 0.2, y + 0.2)
                placed = []
                for x in group:
                    if all(x - other >= 0.45 for other in placed):
                        box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                        placed.append(x)
        for net, points in self.points.items():
            box("Metal2", min(points) - 0.2, self.y[net] - 0.15, max(points) + 0.2, self.y[net] + 0.15)


def row(items, x, y, gap, below, above, gates, nets_side):
    """Place devices left to right and wire them; nets_side(net) says toward which channel a finger goes."""
    placed = []
    runs = [[]]
    for kind, *spec in items:
        if kind == "gap":
            x += spec[0]
        elif kind == "at":
            x = max(x, spec[0])
        elif kind == "ptap":
            pcell("ptap1", x, y)
            (below if nets_side("VSS") < 0 else above).drop("VSS", x + 0.39, y + 0.39, width=0.5)
            x += 0.78 + gap
        elif kind == "ntap":
            pcell("ntap1", x, y, w="1u", l="1u")
            (below if nets_side("VDD") < 0 else above).drop("VDD", x + 0.5, y + 0.5, width=0.5)
            x += 1.0 + gap
            runs.append([])
        elif kind == "stack":
            devices = stack(x, y, *spec, below, above)
            placed += devices
            x = devices[-1].x1 + gap
        else:
            w, l, left, gate, right = spec
            device = Mos(kind, x, y, w, l)
            channel = {-1: below, 1: above}
            for side, net in ((0, left), (1, right)):
                toward = nets_side(net)
                channel[toward].drop(net, device.finger_x(side), device.end(toward))
            if gate == left:
                device.tie(gates)
            else:
                channel[gates].drop(gate, *device.gate_pad(gates))
            placed.append(device)
            runs[-1].append(device)
            x = device.x1 + gap

    # one pSD over each run of PMOS between NWell ties
    for run in runs:
        if run and run[0].cell.name.startswith("pmos"):
            box("pSD", run[0].x0 - 0.3, y - 0.35, run[-1].x1 + 0.3, y + 1.35)
    return placed, x


def stack(x, y, kind, w, l, left, gate, right, count, below, above):
    """Devices in series sharing their inner diffusions, with one gate net."""
    devices = []
    for index in range(count):
        device = Mos(kind, x, y, w, l)
        devices.append(device)
        x = device.x1 - 0.3

    # inner diffusions carry no wire, so widen their Metal1 to the minimum area
    for device in devices[:-1]:
        x = device.finger_x(1)
        box("Metal1", x - 0.08, device.bottom - 0.3, x + 0.08, device.bottom + 0.1)

    pads = [(device.gate_x, device.top + 0.335) for device in devices]
    for device in devices:
        box("GatPoly", device.gate_x - 0.15, device.top + 0.1, device.gate_x + 0.15, device.top + 0.485)
    for px, py in pads:
        box("Cont", px - 0.08, py - 0.08, px + 0.08, py + 0.08)
    gy = pads[0][1]
    box("Metal1", pads[0][0] - 0.155, gy - 0.155, pads[-1][0] + 0.155, gy + 0.155)
    below.drop(left, devices[0].finger_x(0), devices[0].bottom + 0.1)
    below.drop(right, devices[-1].finger_x(1), devices[-1].bottom + 0.1)
    above.drop(gate, (pads[0][0] + pads[-1][0]) / 2, gy)
    return devices


risers = []


def link(net, x, channels, ends=()):
    """Metal3 riser joining the net's tracks in several channels, and any fixed ends."""
    for channel in channels:
        channel.touch(net, x)
    risers.append((net, x, channels, ends))


# capacitor array: C1 and C2 common-centroid inside a ring of dummy units
# The Vref filter units sit at two corners of the ring, where they face the
# timing capacitors only across a corner, to keep Vref clear of the ramps.
PITCH = 30.0
UNIT = 25.8
ARRAY_Y = 32.0
ROLES = [
    "FDDD",
    "D21D",
    "D12D",
    "FDDD",
]
LANE = {("1", 1): -1.3, ("2", 1): 1.0, ("2", 2): -1.3, ("1", 2): 1.0, ("F", 0): 1.0}
JOIN_Y = {"1": 30.2, "2": 27.6}
CENTER = 2 * PITCH + 27.9 - 1.3 - PITCH / 2
SHEET_TOP = ARRAY_Y + (len(ROLES) - 1) * PITCH + UNIT + 0.6
lanes = {}

for row_index, roles in enumerate(ROLES):
    for column, role in enumerate(roles):
        x, y = column * PITCH, ARRAY_Y + row_index * PITCH
        pcell("cmim", x, y, w=f"{UNIT}u", l=f"{UNIT}u")

        # top plate stub into the channel on its right, the same on every unit
        island_x, island_y = x + 27.9, y + 12.9
        box("TopMetal1", x + 25.0, y + 12.0, x + 28.55, y + 13.8)
        box("TopVia1", island_x - 0.21, island_y - 0.21, island_x + 0.21, island_y + 0.21)
        if role == "D":
            continue

        # active unit: Metal5 island, down to its Metal4 lane
        box("Metal5", island_x - 0.7, island_y - 0.7, island_x + 0.7, island_y + 0.7)
        via("Metal4", "Metal5", island_x, island_y)
        lane_x = island_x + LANE[(role, column)]
        box("Metal4", min(island_x, lane_x) - 0.15, island_y - 0.15, max(island_x, lane_x) + 0.15, island_y + 0.15)
        lanes.setdefault(role, []).append((lane_x, island_y))

# bottom plates: one Metal5 sheet with a window round each island
# The sheet is cut over the two channels that carry the C1 and C2 lanes, to
# keep their capacitance low; straps across the channels between the rows and
# the dummies' landings hold the sheet together.
sheet = db.Region(db.Box(nm(-0.6), nm(ARRAY_Y - 0.6), nm(3 * PITCH + 29.2), nm(SHEET_TOP)))
for column in (1, 2):
    left = column * PITCH + 26.4
    sheet -= db.Region(db.Box(nm(left), nm(ARRAY_Y - 0.6), nm(left + 3.0), nm(SHEET_TOP)))
    for row_index, roles in enumerate(ROLES):
        y = ARRAY_Y + row_index * PITCH
        if row_index:
            sheet += db.Region(db.Box(nm(left), nm(y - 3.6), nm(left + 3.0), nm(y - 0.6)))
        if roles[column] == "D":
            sheet += db.Region(db.Box(nm(left), nm(y + 12.2), nm(left + 2.2), nm(y + 13.6)))
for row_index, roles in enumerate(ROLES):
    for column, role in enumerate(roles):
        if role != "D":
            cx, cy = column * PITCH + 27.9, ARRAY_Y + row_index * PITCH + 12.9
            sheet -= db.Region(db.Box(nm(cx - 1.3), nm(cy - 1.3), nm(cx + 1.3), nm(cy + 1.3)))
top.shapes(layout.layer(*LAYERS["Metal5"])).insert(sheet)
print(f"capacitor array: {len(ROLES) * len(ROLES[0])} units, {sum(len(lane) for lane in lanes.values())} active")

# threshold resistor left of the array: 48 legs in series, a dummy leg at each end
LEGS = 48
LEG_L = 153.48
LEG_PITCH = 1.0
RES_Y = SHEET_TOP - LEG_L - 0.43


def leg_x(index):
    """Leg 1 carries vref and is nearest the array; legs 0 and LEGS + 1 are the dummies."""
    return -8.5 - index * LEG_PITCH


for index in range(LEGS + 2):
    pcell("rppd", leg_x(index), RES_Y, w="0.5u", l=f"{LEG_L}u", b=0)
pad_low = (RES_Y - 0.43, RES_Y - 0.13)
pad_high = (RES_Y + LEG_L + 0.13, RES_Y + LEG_L + 0.43)

# fill the implant and blocking layers between legs, which would leave gaps under their spacing rules
near, far = leg_x(0), leg_x(LEGS + 1)
box("pSD", far - 0.18, RES_Y - 0.61, near + 0.68, RES_Y + LEG_L + 0.61)
box("EXTBlock", far - 0.2, RES_Y - 0.61, near + 0.7, RES_Y + LEG_L + 0.61)
box("SalBlock", far - 0.2, RES_Y, near + 0.7, RES_Y + LEG_L)

for index in range(1, LEGS):
    ends = pad_high if index % 2 else pad_low
    box("Metal1", leg_x(index + 1) + 0.02, ends[0], leg_x(index) + 0.48, ends[1])

# dummy legs shorted to VSS along their outer side
for index, side in ((0, 1), (LEGS + 1, -1)):
    edge = leg_x(index) + (0.48 if side > 0 else 0.02)
    box("Metal1", edge, pad_low[0], edge + side * 0.6, pad_high[1])
print(f"threshold resistor: {LEGS} legs of {LEG_L} um and two dummies")

# transistor rows below the array, from the bottom up
rail_vss = Channel(0.8, 0.8, ["VSS"])
middle = Channel(3.7, 8.6, ["mirror", "stage2", "stage1", "drive", "comp_out", "drive2",
                            "tail", "starve", "i_comp", "inp", "inn"], pitch=0.7, packed=True)
rail_vdd = Channel(12.6, 12.6, ["VDD"])
# Vref sits beside VSS, and each comparator input only beside VSS or its own
# capacitor, because a ramping neighbour would couple into Vref through the
# input that holds Vref in that phase.
switch_wires = Channel(16.0, 20.2, ["vref", "VSS", "inp", "c1", "ramp", "c2", "inn"])
switch_gates = Channel(23.2, 27.4, ["st1", "st2", "rs1", "rs2", "sw_a", "sw_b", "VDD"])
channels = [rail_vss, middle, rail_vdd, switch_wires, switch_gates]
ROW_N, ROW_P, ROW_S = 2.0, 10.4, 21.5

# comparator PMOS, gates down: starved sources, output chain with the stage2 pull-ups beside the
# input pair, the pair as ABBA halves between dummies at the NMOS mirror's pitch, then bias and tail
p_items = [
    ("ntap",),
    ("pmos", 1, 2, "VDD", "i_comp", "starve"),
    ("pmos", 1, 2, "VDD", "i_comp", "starve"),
    ("pmos", 1, 2, "VDD", "i_comp", "starve"),
    ("pmos", 1, 2, "VDD", "i_comp", "starve"),
    ("ntap",),
    ("pmos", 0.3, 0.13, "VDD", "drive2", "comp_out"),
    ("pmos", 0.15, 0.13, "VDD", "drive", "drive2"),
    ("pmos", 0.15, 0.13, "starve", "stage2", "drive"),
    ("pmos", 1, 2, "VDD", "i_comp", "stage2"),
    ("ntap",),
    ("pmos", 0.5, 1, "VDD", "VDD", "VDD"),
    ("pmos", 0.5, 1, "tail", "inp", "mirror"),
    ("pmos", 0.5, 1, "tail", "inn", "stage1"),
    ("pmos", 0.5, 1, "stage1", "inn", "tail"),
    ("pmos", 0.5, 1, "mirror", "inp", "tail"),
    ("pmos", 0.5, 1, "VDD", "VDD", "VDD"),
    ("ntap",),
    ("pmos", 1, 2, "VDD", "i_comp", "tail"),
    ("pmos", 1, 2, "VDD", "i_comp", "tail"),
    ("pmos", 1, 2, "VDD", "i_comp", "tail"),
    ("pmos", 1, 3, "VDD", "i_comp", "tail"),
    ("pmos", 1, 2, "VDD", "i_comp", "i_comp"),
    ("ntap",),
]
PAIR = 11
PAIR_GAP = 2.0


def supply_side_p(net):
    return 1 if net == "VDD" else -1


def supply_side_n(net):
    return -1 if net == "VSS" else 1


# centre the input pair under the switches, between the capacitor lanes
widths = []
for kind, *spec in p_items:
    widths.append(1.0 if kind == "ntap" else activ_width(kind, spec[0], spec[1]))
gaps = [PAIR_GAP if PAIR <= index < PAIR + 5 else 1.0 for index in range(len(p_items))]
pair_left = sum(width + gap for width, gap in zip(widths[:PAIR], gaps[:PAIR]))
pair_width = sum(width + gap for width, gap in zip(widths[PAIR:PAIR + 6], gaps[PAIR:PAIR + 6])) - gaps[PAIR + 5]
P_START = round(CENTER - pair_left - pair_width / 2, 1)

x = P_START
p_devices = []
for index, item in enumerate(p_items):
    placed, x = row([item], x, ROW_P, gaps[index], middle, rail_vdd, -1, supply_side_p)
    p_devices += placed
box("NWell", P_START - 0.4, ROW_P - 0.6, x - 0.6, ROW_P + 1.6)
mp12, mp11, mp10, mp7 = p_devices[4:8]
dummy_p, mp2a, mp1a, mp1b = p_devices[8:12]

# comparator NMOS, gates up, the output chain under its PMOS partners and the second stage's
# pull-down with the clamp between the mirror's inner halves, which keeps stage1 short
n_items = [
    ("at", mp12.x0 - 1.78),
    ("ptap",),
    ("at", mp12.x0),
    ("nmos", 0.15, 0.13, "VSS", "drive2", "comp_out"),
    ("at", mp11.x0),
    ("nmos", 0.5, 0.13, "VSS", "drive", "drive2"),
    ("at", mp10.x0),
    ("nmos", 0.5, 0.13, "VSS", "stage2", "drive"),
    ("ptap",),
    ("at", dummy_p.x0 - 2.2),
    ("nmos", 0.5, 2, "VSS", "VSS", "VSS"),
    ("nmos", 0.5, 2, "VSS", "mirror", "mirror"),
    ("nmos", 0.5, 2, "VSS", "mirror", "stage1"),
    ("nmos", 0.3, 0.6, "stage2", "stage1", "VSS"),
    ("nmos", 0.15, 0.13, "mirror", "stage1", "stage1"),
    ("nmos", 0.5, 2, "stage1", "mirror", "VSS"),
    ("nmos", 0.5, 2, "mirror", "mirror", "VSS"),
    ("nmos", 0.5, 2, "VSS", "VSS", "VSS"),
    ("ptap",),
]
row(n_items, P_START - 1.0, ROW_N, 1.0, rail_vss, middle, 1, supply_side_n)

# switches: reset, steering and swap stacks, the c1 side mirrored on the c2 side, then the Vref replica
s_items = [
    ("ptap",),
    ("stack", "nmos", 0.5, 0.13, "VSS", "rs1", "c1", 3),
    ("stack", "nmos", 0.3, 0.13, "ramp", "st1", "c1", 2),
    ("stack", "nmos", 0.15, 0.13, "c1", "sw_a", "inp", 3),
    ("stack", "nmos", 0.3, 0.13, "vref", "sw_b", "inp", 3),
    ("ptap",),
    ("stack", "nmos", 0.3, 0.13, "inn", "sw_a", "vref", 3),
    ("stack", "nmos", 0.15, 0.13, "inn", "sw_b", "c2", 3),
    ("stack", "nmos", 0.3, 0.13, "c2", "st2", "ramp", 2),
    ("stack", "nmos", 0.5, 0.13, "c2", "rs2", "VSS", 3),
    ("ptap",),
]


def switch_side(net):
    return 1 if net == "VDD" else -1


_, x = row(s_items, round(CENTER - 15.98, 2), ROW_S, 1.6, switch_wires, switch_gates, 1, switch_side)

# off-current sources from VDD into the ramp and Vref, in their own well beside the c2 side
j_items = [("ntap",)] + [("pmos", 0.15, 2, "VDD", "VDD", "ramp")] * 4 + [("pmos", 0.15, 2, "VDD", "VDD", "vref"), ("ntap",)]
well_x = x + 0.4
_, x = row(j_items, well_x + 0.6, ROW_S, 1.6, switch_wires, switch_gates, 1, switch_side)
box("NWell", well_x, ROW_S - 0.6, x - 1.0, ROW_S + 1.6)

# Vref replica of the on switches' gate area, gates on VDD
r_items = [("ptap",)] + [("nmos", 0.3, 0.13, "vref", "VDD", "vref")] * 4 + [("ptap",)]
_, x = row(r_items, x + 0.8, ROW_S, 1.6, switch_wires, switch_gates, 1, switch_side)
link("VDD", x + 0.4, [rail_vdd, switch_gates])
print("transistor rows: comparator PMOS and NMOS facing a shared channel, switches")

# comparator inputs rise from the middle channel to the switch tracks
link("inn", mp1b.x0 - PAIR_GAP / 2, [middle, switch_wires])
link("inp", mp1a.x0 - PAIR_GAP / 2, [middle, switch_wires])

# capacitor lanes: one lane of C1 and of C2 runs on to its track, the other joins it
through = {}
for role, net in (("1", "c1"), ("2", "c2")):
    (through_x, through_y), (joined_x, joined_y) = sorted(lanes[role], key=lambda lane: -lane[1])
    through[net] = (through_x, through_y)
    box("Metal4", joined_x - 0.15, JOIN_Y[role], joined_x + 0.15, joined_y)
    switch_wires.touch(net, through_x)
    via("Metal3", "Metal4", through_x, JOIN_Y[role])
    via("Metal3", "Metal4", joined_x, JOIN_Y[role])
    box("Metal3", min(through_x, joined_x) - 0.15, JOIN_Y[role] - 0.15, max(through_x, joined_x) + 0.15, JOIN_Y[role] + 0.15)

# filter lane: the upper corner unit's lane passes the lower one's island
through["vref"] = sorted(lanes["F"], key=lambda lane: -lane[1])[0]
switch_wires.touch("vref", through["vref"][0])

# resistor ends: vref on leg 1, VSS on the last leg and both dummies
via("Metal1", "Metal3", leg_x(1) + 0.25, pad_low[0] + 0.15)
box("Metal3", leg_x(1) + 0.1, pad_low[0] - 0.05, -5.85, pad_low[0] + 0.35)
link("vref", -6.0, [switch_wires], [pad_low[0] - 0.05])
RES_VSS_Y = RES_Y - 1.3
for index in (0, LEGS, LEGS + 1):
    x = leg_x(index) + 0.25
    box("Metal1", x - 0.15, RES_VSS_Y, x + 0.15, pad_low[1])
    via("Metal1", "Metal2", x, RES_VSS_Y)
box("Metal2", leg_x(LEGS + 1) + 0.05, RES_VSS_Y - 0.2, -3.8, RES_VSS_Y + 0.2)
via("Metal2", "Metal3", -4.0, RES_VSS_Y)
link("VSS", -4.0, [rail_vss], [RES_VSS_Y])

# VSS from the comparator rail to the switch row and the bottom plates
link("VSS", 1.0, [rail_vss, switch_wires])
switch_wires.touch("VSS", 2.0)

for channel in channels:
    channel.assign()
print(f"comparator channel: {len(set(middle.y.values()))} tracks of {len(middle.y)} nets")

# risers and via stacks that land on tracks
for net, x, joined, ends in risers:
    ys = [channel.y[net] for channel in joined] + list(ends)
    box("Metal3", x - 0.15, min(ys), x + 0.15, max(ys))
    for channel in joined:
        via("Metal2", "Metal3", x, channel.y[net])
for net, (x, y) in through.items():
    box("Metal4", x - 0.15, switch_wires.y[net], x + 0.15, y)
    via("Metal2", "Metal4", x, switch_wires.y[net])
box("Metal5", 1.6, switch_wires.y["VSS"] - 0.2, 2.4, ARRAY_Y)
via("Metal2", "Metal5", 2.0, switch_wires.y["VSS"])

for channel in channels:
    channel.draw()

# ports, labelled on their Metal2 tracks at the left end
ports = {
    "VSS": rail_vss, "VDD": rail_vdd, "comp_out": middle, "i_comp": middle, "ramp": switch_wires,
    "vref": switch_wires, "st1": switch_gates, "st2": switch_gates, "rs1": switch_gates, "rs2": switch_gates,
    "sw_a": switch_gates, "sw_b": switch_gates, "c1": switch_wires, "c2": switch_wires,
}
for net, channel in ports.items():
    label("Metal2", net, min(channel.points[net]), channel.y[net])

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
print(f"wrote {OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
