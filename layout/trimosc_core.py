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


def pcell(name, x, y, **params):
    """Place one of the kit's PCells with its lower left Activ corner at (x, y)."""
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    cell = variants[key]
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).bbox()
    if activ.empty():
        activ = db.Box(0, 0, 0, 0)
    origin = (nm(x) - activ.left, nm(y) - activ.bottom)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(*origin)))
    return cell, db.Trans(*origin)


def shapes_of(cell, trans, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).transformed(trans)
    return [polygon.bbox() for polygon in region.merged().each()]


class Mos:
    """One MOS PCell, with the place of each terminal in um."""

    def __init__(self, kind, x, y, w, l, net_left, gate, net_right):
        self.cell, trans = pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=1)
        fingers = sorted(shapes_of(self.cell, trans, "Metal1"), key=lambda b: b.left)
        activ = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).transformed(trans).bbox()
        poly = shapes_of(self.cell, trans, "GatPoly")[0]
        self.left, self.right = fingers[0], fingers[-1]
        self.x0, self.x1 = activ.left / 1000, activ.right / 1000
        self.bottom, self.top = activ.bottom / 1000, activ.top / 1000
        self.gate_x = poly.center().x / 1000
        self.gate_half = poly.width() / 2000
        self.poly_top = poly.top / 1000
        self.nets = (net_left, gate, net_right)

    def finger_x(self, side):
        finger = self.left if side == 0 else self.right
        return finger.center().x / 1000

    def gate_pad(self):
        """Poly head with one contact above the channel; returns the M1 pad's centre."""
        half = max(0.15, self.gate_half)
        box("GatPoly", self.gate_x - half, self.top + 0.1, self.gate_x + half, self.top + 0.485)
        cy = self.top + 0.335
        box("Cont", self.gate_x - 0.08, cy - 0.08, self.gate_x + 0.08, cy + 0.08)
        box("Metal1", self.gate_x - 0.155, cy - 0.155, self.gate_x + 0.155, cy + 0.155)
        return self.gate_x, cy


class Channel:
    """Horizontal Metal2 tracks, one a net, between two rows."""

    def __init__(self, y, nets, pitch=0.7):
        self.y = {net: y + pitch * index for index, net in enumerate(nets)}
        self.span = {}

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def drop(self, net, x, y, width=0.16):
        """Metal1 from a terminal at (x, y) to the net's track, then Via1."""
        track = self.y[net]
        box("Metal1", x - width / 2, y, x + width / 2, track)
        via("Metal1", "Metal2", x, track)
        self.reach(net, x)

    def draw(self):
        for net, (low, high) in self.span.items():
            y = self.y[net]
            box("Metal2", low - 0.2, y - 0.15, high + 0.2, y + 0.15)


def link(net, x, channels):
    """Metal3 riser joining one net's tracks in several channels."""
    ys = [channel.y[net] for channel in channels]
    for channel in channels:
        via("Metal2", "Metal3", x, channel.y[net])
        channel.reach(net, x)
    box("Metal3", x - 0.15, min(ys), x + 0.15, max(ys))


def row(items, x, y, gap, below, above):
    """Place devices left to right; each item is a Mos spec, a stack or a tap."""
    placed = []
    runs = [[]]
    for kind, *spec in items:
        if kind == "gap":
            x += spec[0]
            continue
        if kind == "ptap":
            tap(x, y, below)
            x += 0.78 + gap
            continue
        if kind == "ntap":
            ntap(x, y, below)
            x += 1.0 + gap
            runs.append([])
            continue
        if kind == "stack":
            mos, w, l, left, gate, right, count = spec
            devices = stack(mos, x, y, w, l, left, gate, right, count, below, above)
            placed += devices
            x = devices[-1].x1 + gap
            continue
        w, l, left, gate, right = spec
        device = Mos(kind, x, y, w, l, left, gate, right)
        below.drop(left, device.finger_x(0), device.bottom + 0.1)
        below.drop(right, device.finger_x(1), device.bottom + 0.1)
        gx, gy = device.gate_pad()
        above.drop(gate, gx, gy)
        placed.append(device)
        runs[-1].append(device)
        x = device.x1 + gap

    # one pSD over each run of PMOS between NWell ties
    for run in runs:
        if run and run[0].cell.name.startswith("pmos"):
            box("pSD", run[0].x0 - 0.3, y - 0.35, run[-1].x1 + 0.3, y + 1.35)
    return placed, x


def stack(kind, x, y, w, l, left, gate, right, count, below, above):
    """Devices in series sharing their inner diffusions, with one gate net."""
    devices = []
    for index in range(count):
        device = Mos(kind, x, y, w, l, left, gate, right)
        devices.append(device)
        x = device.x1 - 0.3
    # inner diffusions carry no wire, so widen their Metal1 to the minimum area
    for device in devices[:-1]:
        x = device.finger_x(1)
        box("Metal1", x - 0.08, device.bottom - 0.3, x + 0.08, device.bottom + 0.1)

    pads = [device.gate_pad() for device in devices]
    gy = pads[0][1]
    box("Metal1", pads[0][0] - 0.155, gy - 0.155, pads[-1][0] + 0.155, gy + 0.155)
    below.drop(left, devices[0].finger_x(0), devices[0].bottom + 0.1)
    below.drop(right, devices[-1].finger_x(1), devices[-1].bottom + 0.1)
    above.drop(gate, (pads[0][0] + pads[-1][0]) / 2, gy)
    return devices


def tap(x, y, channel):
    """Substrate tie to VSS."""
    pcell("ptap1", x, y)
    channel.drop("VSS", x + 0.39, y + 0.39, width=0.5)


def ntap(x, y, channel):
    """NWell tie to VDD."""
    pcell("ntap1", x, y, w="1u", l="1u")
    channel.drop("VDD", x + 0.5, y + 0.5, width=0.5)


# capacitor array: C1, C2 and the Vref filter in 1 pF units, ringed by dummies
PITCH = 30.0
UNIT = 25.8
ARRAY_Y = 50.0
ROLES = [
    "DDDD",
    "D21D",
    "DFFD",
    "D12D",
    "DDDD",
]
LANE = {("1", 1): -1.0, ("F", 1): 2.5, ("2", 1): 0.0,
        ("2", 2): -1.0, ("F", 2): 2.5, ("1", 2): 0.0}
JOIN_Y = {"1": 45.0, "2": 44.0, "F": 47.0}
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

print(f"capacitor array: {len(ROLES) * len(ROLES[0])} units, {sum(len(lane) for lane in lanes.values())} active")

# bottom plates: one Metal5 sheet with a window round each island
sheet = db.Region(db.Box(nm(-0.6), nm(ARRAY_Y - 0.6), nm(3 * PITCH + 29.2), nm(ARRAY_Y + 4 * PITCH + UNIT + 0.6)))
for row_index, roles in enumerate(ROLES):
    for column, role in enumerate(roles):
        if role != "D":
            cx, cy = column * PITCH + 27.9, ARRAY_Y + row_index * PITCH + 12.9
            sheet -= db.Region(db.Box(nm(cx - 1.3), nm(cy - 1.3), nm(cx + 1.3), nm(cy + 1.3)))
top.shapes(layout.layer(*LAYERS["Metal5"])).insert(sheet)

# threshold resistor: 48 legs in series and a dummy leg at each end
LEGS = 48
LEG_L = 153.48
LEG_PITCH = 1.0
RES_X = 125.0
RES_Y = ARRAY_Y
for index in range(LEGS + 2):
    pcell("rppd", RES_X + index * LEG_PITCH, RES_Y, w="0.5u", l=f"{LEG_L}u", b=0)
pad_low = (RES_Y - 0.43, RES_Y - 0.13)
pad_high = (RES_Y + LEG_L + 0.13, RES_Y + LEG_L + 0.43)


def leg_x(index):
    return RES_X + index * LEG_PITCH


# fill the implant and blocking layers between legs, which would leave gaps under their spacing rules
far_leg = RES_X + (LEGS + 1) * LEG_PITCH
box("pSD", RES_X - 0.18, RES_Y - 0.61, far_leg + 0.68, RES_Y + LEG_L + 0.61)
box("EXTBlock", RES_X - 0.2, RES_Y - 0.61, far_leg + 0.7, RES_Y + LEG_L + 0.61)
box("SalBlock", RES_X - 0.2, RES_Y, far_leg + 0.7, RES_Y + LEG_L)

for index in range(1, LEGS):
    ends = pad_high if index % 2 else pad_low
    box("Metal1", leg_x(index) + 0.02, ends[0], leg_x(index + 1) + 0.48, ends[1])

# dummy legs shorted to VSS along their outer side
for index, side in ((0, -1), (LEGS + 1, 1)):
    edge = leg_x(index) + (0.02 if side < 0 else 0.48)
    box("Metal1", edge, pad_low[0], edge + side * 0.6, pad_high[1])
    box("Metal1", leg_x(index) + 0.02, pad_high[0], leg_x(index) + 0.48, pad_high[1])

print(f"threshold resistor: {LEGS} legs of {LEG_L} um and two dummies")

# transistor rows below the array
# Tracks of the slow comparator nodes (buffer, drive, drive2) alternate with
# nets of the other end of the rows, because neighbouring tracks of these
# nodes coupled tens of fF and delayed the comparator by microseconds.
ch0 = Channel(1.0, ["buffer", "mirror", "drive", "stage1", "drive2", "knee", "comp_out", "stage2", "VSS"])
ch1 = Channel(10.5, ["buffer", "mirror", "drive", "stage1", "drive2", "knee", "stage2", "VSS"])
ch2 = Channel(16.5, ["buffer", "VDD", "drive", "tail", "drive2", "mirror", "comp_out", "stage1", "starve",
                     "stage2", "i_comp"])
ch3 = Channel(27.0, ["buffer", "inn", "drive", "VDD", "drive2", "inp", "i_comp"])
ch4 = Channel(32.0, ["VSS", "c1", "c2", "ramp", "vref", "inp", "inn"])
ch5 = Channel(39.5, ["st1", "st2", "rs1", "rs2", "sw_a", "sw_b"])
channels = [ch0, ch1, ch2, ch3, ch4, ch5]

# comparator PMOS: the input pair as ABBA halves between dummies
ROW_P = 24.0
p_items = [
    ("ntap",),
    ("pmos", 0.5, 1, "VDD", "VDD", "VDD"),
    ("pmos", 0.5, 1, "tail", "inn", "mirror"),
    ("pmos", 0.5, 1, "tail", "inp", "stage1"),
    ("pmos", 0.5, 1, "stage1", "inp", "tail"),
    ("pmos", 0.5, 1, "mirror", "inn", "tail"),
    ("pmos", 0.5, 1, "VDD", "VDD", "VDD"),
    ("ntap",),
    ("pmos", 1, 2, "VDD", "i_comp", "i_comp"),
    ("pmos", 1, 2, "VDD", "i_comp", "tail"),
    ("pmos", 1, 2, "VDD", "i_comp", "tail"),
    ("pmos", 1, 2, "VDD", "i_comp", "tail"),
    ("pmos", 1, 2, "VDD", "i_comp", "stage2"),
    ("ntap",),
    ("pmos", 1, 3, "VDD", "i_comp", "buffer"),
    ("pmos", 1, 2, "VDD", "i_comp", "starve"),
    ("pmos", 1, 2, "VDD", "i_comp", "starve"),
    ("pmos", 1, 2, "VDD", "i_comp", "starve"),
    ("pmos", 1, 2, "VDD", "i_comp", "starve"),
    ("pmos", 0.15, 0.13, "starve", "buffer", "drive"),
    ("pmos", 0.15, 0.13, "VDD", "drive", "drive2"),
    ("pmos", 0.3, 0.13, "VDD", "drive2", "comp_out"),
    ("ntap",),
]
P_START = 48.0
p_devices, p_end = row(p_items, P_START, ROW_P, 1.0, ch2, ch3)
box("NWell", P_START - 0.4, ROW_P - 0.6, p_end - 0.6, ROW_P + 1.6)

# comparator NMOS: the mirror as ABBA halves between dummies, the output
# stage under its PMOS partners
ROW_N = 8.3
n_items = [
    ("ptap",),
    ("nmos", 0.5, 2, "VSS", "VSS", "VSS"),
    ("nmos", 0.5, 2, "VSS", "mirror", "mirror"),
    ("nmos", 0.5, 2, "VSS", "mirror", "stage1"),
    ("nmos", 0.5, 2, "stage1", "mirror", "VSS"),
    ("nmos", 0.5, 2, "mirror", "mirror", "VSS"),
    ("nmos", 0.5, 2, "VSS", "VSS", "VSS"),
    ("ptap",),
    ("nmos", 0.15, 0.13, "mirror", "stage1", "stage1"),
    ("nmos", 0.5, 1, "VSS", "stage1", "stage2"),
    ("nmos", 0.3, 0.6, "knee", "stage2", "stage2"),
    ("nmos", 0.3, 0.6, "VSS", "knee", "knee"),
    ("ptap",),
]
n_output = [
    ("ptap",),
    ("nmos", 0.3, 0.6, "VSS", "stage2", "buffer"),
    ("nmos", 0.5, 0.13, "VSS", "buffer", "drive"),
    ("nmos", 0.5, 0.13, "VSS", "drive", "drive2"),
    ("nmos", 0.15, 0.13, "VSS", "drive2", "comp_out"),
    ("ptap",),
]
row(n_items, 50.0, ROW_N, 1.0, ch0, ch1)
row(n_output, p_devices[-3].x0 - 3.8, ROW_N, 1.0, ch0, ch1)

# switches: reset, steering and swap stacks, c1 side mirrored on the c2 side
ROW_S = 37.0
s_items = [
    ("ptap",),
    ("stack", "nmos", 0.5, 0.13, "VSS", "rs1", "c1", 3),
    ("stack", "nmos", 0.3, 0.13, "ramp", "st1", "c1", 2),
    ("stack", "nmos", 0.3, 0.13, "c1", "sw_a", "inp", 3),
    ("stack", "nmos", 0.3, 0.13, "vref", "sw_b", "inp", 3),
    ("ptap",),
    ("stack", "nmos", 0.3, 0.13, "inn", "sw_a", "vref", 3),
    ("stack", "nmos", 0.3, 0.13, "inn", "sw_b", "c2", 3),
    ("stack", "nmos", 0.3, 0.13, "c2", "st2", "ramp", 2),
    ("stack", "nmos", 0.5, 0.13, "c2", "rs2", "VSS", 3),
    ("ptap",),
]
row(s_items, 55.92, ROW_S, 1.6, ch4, ch5)

print("transistor rows: comparator NMOS, comparator PMOS, switches")

# capacitor lanes: one lane of each net runs on to its track, the other joins it
for role, net in (("1", "c1"), ("2", "c2"), ("F", "vref")):
    (through_x, through_y), (joined_x, joined_y) = sorted(lanes[role], key=lambda lane: -lane[1])
    box("Metal4", through_x - 0.15, ch4.y[net], through_x + 0.15, through_y)
    box("Metal4", joined_x - 0.15, JOIN_Y[role], joined_x + 0.15, joined_y)
    via("Metal2", "Metal4", through_x, ch4.y[net])
    ch4.reach(net, through_x)
    via("Metal3", "Metal4", through_x, JOIN_Y[role])
    via("Metal3", "Metal4", joined_x, JOIN_Y[role])
    far = leg_x(1) + 0.25 if net == "vref" else joined_x
    box("Metal3", min(through_x, far) - 0.15, JOIN_Y[role] - 0.15, max(through_x, far) + 0.15, JOIN_Y[role] + 0.15)

# resistor ends: vref on leg 1, VSS on the last leg and both dummies
via("Metal1", "Metal3", leg_x(1) + 0.25, JOIN_Y["F"])
box("Metal1", leg_x(1) + 0.1, JOIN_Y["F"], leg_x(1) + 0.4, pad_low[1])
VSS_Y = 48.3
for index in (0, LEGS, LEGS + 1):
    x = leg_x(index) + 0.25
    box("Metal1", x - 0.15, VSS_Y, x + 0.15, pad_low[1])
    via("Metal1", "Metal2", x, VSS_Y)
box("Metal2", 34.6, VSS_Y - 0.2, leg_x(LEGS + 1) + 0.45, VSS_Y + 0.2)

# bottom plates to VSS through a tab below the sheet
box("Metal5", 34.6, VSS_Y - 0.4, 35.4, ARRAY_Y)
via("Metal2", "Metal5", 35.0, VSS_Y)

# risers between channels, each near its devices
# Supplies rise at the left end; a riser to the switch tracks keeps clear of
# the capacitor lanes' via stacks.
link("VSS", 46.0, [ch0, ch1, ch4])
link("VDD", 45.2, [ch2, ch3])
taken = [46.0, 45.2]
lane_stacks = [lane for role in lanes for lane, _ in sorted(lanes[role], key=lambda lane: -lane[1])[:1]]
risers = [
    ("mirror", [ch0, ch1, ch2]), ("stage1", [ch0, ch1, ch2]), ("stage2", [ch0, ch1, ch2]),
    ("knee", [ch0, ch1]), ("buffer", [ch0, ch1, ch2, ch3]), ("drive", [ch0, ch1, ch2, ch3]),
    ("drive2", [ch0, ch1, ch2, ch3]), ("comp_out", [ch0, ch2]), ("i_comp", [ch2, ch3]),
    ("inp", [ch3, ch4]), ("inn", [ch3, ch4]),
]
for net, joined in risers:
    spans = [channel.span[net] for channel in joined if net in channel.span]
    target = round(sum(low + high for low, high in spans) / (2 * len(spans)), 1)
    blocked = taken + (lane_stacks if ch4 in joined else [])
    for step in range(400):
        x = round(target + (step // 2) * 0.1 * (1 if step % 2 else -1), 3)
        if all(abs(x - other) >= 0.8 for other in blocked):
            break
    taken.append(x)
    link(net, x, joined)

# VSS riser on to the resistor's and the array's line
box("Metal3", 35.0 - 0.15, ch0.y["VSS"], 35.0 + 0.15, VSS_Y)
via("Metal2", "Metal3", 35.0, ch0.y["VSS"])
via("Metal2", "Metal3", 35.0, VSS_Y)
ch0.reach("VSS", 35.0)

for channel in channels:
    channel.draw()

# ports, labelled on their Metal2 tracks at the left end
ports = {
    "VSS": ch0, "VDD": ch2, "comp_out": ch0, "i_comp": ch3, "ramp": ch4, "vref": ch4,
    "st1": ch5, "st2": ch5, "rs1": ch5, "rs2": ch5, "sw_a": ch5, "sw_b": ch5,
}
for net, channel in ports.items():
    label("Metal2", net, channel.span[net][0], channel.y[net])
for net in ("c1", "c2"):
    label("Metal2", net, ch4.span[net][0], ch4.y[net])

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
print(f"wrote {OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
