#!/usr/bin/env python3
"""Latch-up and wide-metal spacing check"""

import argparse
import math
import os
import sys

import klayout.db as db

# Layers, numbered as in the kit's KLayout DRC deck
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b, SG13G2 Layout Rules, section 7.2.2
TIE_REACH_UM = 20.0

# Wide-line spacing, SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25:
# (rule, layer, line wider than, parallel run longer than, least space), in um
SPACING_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACING_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6),
    ]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# The reach is grown with a 256-sided polygon whose sides touch the 20 um circle, with
# sides on both axes. Axis-parallel distances are exact; elsewhere the reach can be up
# to 1.5 nm long, below the 5 nm layout grid.
CIRCLE_SIDES = 256


class CheckError(Exception):
    pass


class FlatLayout:
    def __init__(self, path, top_name):
        if not os.path.isfile(path):
            raise CheckError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise CheckError(f"{path}: cannot be read ({error})") from error
        if not self.layout.has_cell(top_name):
            raise CheckError(f"{path}: no top cell {top_name}")
        self.top = self.layout.cell(top_name)
        self.dbu = self.layout.dbu

        # refuse cells that are referenced but not in the file, whose shapes are lost
        for index in self.top.called_cells():
            cell = self.layout.cell(index)
            if cell.is_ghost_cell():
                raise CheckError(f"{path}: cell {cell.name} is placed but not defined")
        if self.top.bbox().empty():
            raise CheckError(f"{path}: top cell {top_name} has no shapes")

    def region(self, layer, name):
        layer_number, datatype = layer
        index = self.layout.find_layer(layer_number, datatype)
        if index is None:
            print(f"  {name} ({layer_number}/{datatype}): not in the layout")
            return db.Region()
        try:
            region = db.Region(self.top.begin_shapes_rec(index))
            region.merge()
        except RuntimeError as error:
            raise CheckError(f"{name} ({layer_number}/{datatype}) cannot be read: {error}") from error
        print(f"  {name} ({layer_number}/{datatype}): {region.count()} polygons")
        return region

    def um(self, value):
        return value * self.dbu

    def place(self, box):
        centre = box.center()
        return f"({self.um(centre.x):.3f}, {self.um(centre.y):.3f}) um"


def distance_to_edge(point, edge):
    dx, dy = edge.dx(), edge.dy()
    length_squared = dx * dx + dy * dy
    along = 0.0
    if length_squared:
        along = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length_squared
        along = min(1.0, max(0.0, along))
    return math.hypot(point.x - edge.p1.x - along * dx, point.y - edge.p1.y - along * dy)


def distance_to_polygon(point, polygon):
    if polygon.inside(point):
        return 0.0
    return min(distance_to_edge(point, edge) for edge in polygon.each_edge())


def circle(radius):
    step = 2 * math.pi / CIRCLE_SIDES
    corner = radius / math.cos(step / 2)
    points = [
        db.Point(round(corner * math.cos((k + 0.5) * step)), round(corner * math.sin((k + 0.5) * step)))
        for k in range(CIRCLE_SIDES)
    ]
    return db.Polygon(points)


def check_latchup(flat):
    print("LU.b: N+ Activ in PWell within 20 um of a pSD-PWell tie")
    activ = flat.region(ACTIV, "Activ")
    psd = flat.region(PSD, "pSD")
    nsd_block = flat.region(NSD_BLOCK, "nSD:block")
    nwell = flat.region(NWELL, "NWell")
    pwell_block = flat.region(PWELL_BLOCK, "PWell:block")

    # derive the wells and diffusions as the kit's deck does
    # The deck also cuts a 1 nm ring at the DigiSub outline out of PWell. It moves no
    # distance here, so it is left out.
    pwell = db.Region(flat.top.bbox()) - pwell_block - nwell
    nplus = (activ - (psd + nsd_block)) & pwell
    ties = activ & psd & pwell
    print(f"  {nplus.count()} N+ areas in PWell, {ties.count()} substrate ties")

    # grow the ties by the reach and keep what is left of N+
    reach = round(TIE_REACH_UM / flat.dbu)
    covered = ties.minkowski_sum(circle(reach)) if not ties.is_empty() else db.Region()
    beyond = nplus - covered

    violations = 0
    tie_polygons = list(ties.each())
    for piece in beyond.each():
        farthest = 0.0
        place = piece.bbox()
        for point in piece.each_point_hull():
            distance = min((distance_to_polygon(point, tie) for tie in tie_polygons), default=math.inf)
            if distance > farthest:
                farthest = distance
                place = db.Box(point, point)
        violations += 1
        if math.isinf(farthest):
            figure = "with no substrate tie in the layout"
        else:
            figure = f"{flat.um(farthest):.3f} um from the nearest substrate tie"
        print(f"  LU.b violation: N+ at {flat.place(place)} lies {figure}")
    print(f"LU.b: {violations} violations")
    return violations


def normalised(pair):
    edges = sorted([pair.first, pair.second], key=lambda edge: (edge.bbox().left, edge.bbox().bottom))
    return tuple((edge.bbox().left, edge.bbox().bottom, edge.bbox().right, edge.bbox().top) for edge in edges)


def parallel_run(pair):
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0.0
    dx, dy = first.dx() / length, first.dy() / length
    starts = [(point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy for point in (second.p1, second.p2)]
    return max(0.0, min(length, max(starts)) - max(0.0, min(starts)))


def check_spacing(flat):
    print("Wide-line spacing on Metal1 to Metal5 and TopMetal2")
    metals = {name: flat.region(layer, name) for name, layer in METALS.items()}
    inductor = flat.region(IND, "IND")

    total = 0
    for rule, name, width_um, run_um, space_um in SPACING_RULES:
        metal = metals[name]

        # keep the parts of each line wider than the rule's width
        # TM2.bR is not checked within IND, as the kit's rule says.
        base = metal - inductor if rule == "TM2.bR" else metal
        half = round(width_um / 2 / flat.dbu)
        wide = base.sized(-half).sized(half) & base

        # find spaces under the limit beside a wide part over a run above the limit
        # Shielding is judged here on the gap itself. KLayout's own shielding takes the
        # wide part's copy of a line as a shield and so misses the gap between two wide lines.
        pairs = metal.separation_check(
            wide,
            round(space_um / flat.dbu),
            False,
            db.Metrics.Projection,
            None,
            round(run_um / flat.dbu) + 1,
            None,
            False,
        )
        seen = set()
        violations = 0
        for pair in pairs.each():
            key = normalised(pair)
            if key in seen:
                continue
            seen.add(key)
            if not (db.Region(pair.polygon(0)) & metal).is_empty():
                continue
            violations += 1
            print(
                f"  {rule} violation: space {flat.um(pair.distance()):.3f} um over a run of "
                f"{flat.um(parallel_run(pair)):.3f} um at {flat.place(pair.bbox())}, "
                f"at least {space_um} um beside a line wider than {width_um} um"
            )
        print(f"{rule}: {violations} violations")
        total += violations
    return total


def main():
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("top")
    arguments = parser.parse_args()

    print(f"reading {arguments.gds}, top cell {arguments.top}")
    try:
        flat = FlatLayout(arguments.gds, arguments.top)
        latchup = check_latchup(flat)
        spacing = check_spacing(flat)
    except CheckError as error:
        print(f"check_rules: error: {error}")
        return 2
    total = latchup + spacing
    print(f"check_rules: {total} violations ({latchup} LU.b, {spacing} wide-line spacing)")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
