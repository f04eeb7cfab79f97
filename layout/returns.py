#!/usr/bin/env python3
"""Source return of each stage to the vss rail, estimated from the drawn core."""

import argparse
import math
import sys

import klayout.db as db

# Typical sheet (ohm/sq) and cut (ohm) values of the kit: libs.tech/magic/ihp-sg13g2-extract.tech,
# style ngspice, default variant, which libs.tech/parasitics/itf/sg13g2_typ.itf repeats.
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088}
CUT = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0}
LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0)}

# A bus that collects its current evenly along its length and is fed from one end
# carries a third of its end-to-end resistance.
ALONG = 1 / 3

# Every path is that of the P half in lna_half coordinates (um); the N half is its mirror.
# Source pickups: the vias counted in the drawn GDS over the y span of the rf devices'
# source pads, every cut carrying an equal share. A cut counts for the nearest strip of an
# rf device when that strip is a source and lies within REACH, which takes in the extra
# columns over the gaps beside a device's edge sources.
# Devices: left edge, finger pitch, fingers, turned over. Segments: (name, layers, box,
# direction, factor) for metal, (name, cut layer, box) for a via array and
# ("source pickups", devices, span, cut layers) for the pickups of one row.
# A stage is its branches in parallel, each a list of segments in series, then its
# common segments. The older form, with "pickups" of every row in parallel ahead of the
# branches, is kept for the drawing before widening.
M1_DEVICES = [(56.2, 0.51, 5, False), (59.55, 0.51, 5, True), (63.65, 0.51, 5, False),
              (67.0, 0.51, 5, True), (71.1, 0.51, 5, False)]
M2_DEVICES = [(x, 0.51, 4, False) for x in (108.61, 111.75, 114.89, 118.03)]
M3_DEVICES = [(x, 0.64, 5, False) for x in (166.74, 172.78, 180.56, 186.6)]
REACH = 0.56
STRAP_LAYERS = ("Metal3", "Metal4")
SHEET_LAYERS = ("Metal3", "Metal4", "Metal5")

# The upper M1 row reaches the rail along its bus and down the strap at the right end;
# the lower row drops straight onto the rail under the whole row.
STAGES = {
    "m1": {
        "branches": [
            [("source pickups", M1_DEVICES, (10.0, 13.72), ("Via1",)),
             ("Via2 under the source sheets", "Via2", (56.2, 10.0, 79.85, 13.75)),
             ("lower source bus", SHEET_LAYERS, (56.2, 10.3, 79.85, 12.925), "y", ALONG)],
            [("source pickups", M1_DEVICES, (21.38, 25.1), ("Via1",)),
             ("Via2 under the source sheets", "Via2", (56.2, 21.35, 79.85, 25.1)),
             ("upper source bus", SHEET_LAYERS, (56.2, 22.175, 74.85, 24.8), "x", ALONG),
             ("strap between the rows", SHEET_LAYERS, (74.85, 12.925, 79.85, 22.175), "y", 1.0)],
        ],
        "common": [("sheet to the rail", SHEET_LAYERS, (56.2, 5.0, 79.85, 10.3), "y", 1.0)],
    },
    "m2": {
        "pickups": [(M2_DEVICES, (39.6, 44.6), ("Via1",))],
        "common": [
            ("Via2 under the source sheet", "Via2", (98.6, 39.6, 120.37, 44.55)),
            ("source sheet and bus", ("Metal2",) + SHEET_LAYERS, (108.565, 39.65, 120.37, 44.3), "x", ALONG),
            ("strap past the d2 track", SHEET_LAYERS, (97.9, 35.55, 108.565, 39.65), "y", 1.0),
            ("sheet to the rail", SHEET_LAYERS, (97.9, 5.0, 123.4, 35.55), "fan", 1.0),
        ],
    },
    "m3": {
        "pickups": [(M3_DEVICES, (37.0, 39.0), ("Via1",))],
        "common": [
            ("Via2 under the source sheet", "Via2", (165.0, 37.05, 194.84, 38.95)),
            ("sheet over the g3 bus", ("Metal3",), (165.0, 34.6, 194.84, 37.3), "y", 1.0),
            ("sheet to the rail", SHEET_LAYERS, (165.0, 5.0, 194.84, 34.6), "y", 1.0),
        ],
    },
}

# the drawing before the returns were widened, for comparison, with the M2 row 6 um
# left of where it is now
M2_DEVICES_BEFORE = [(x - 6.0, pitch, fingers, turned) for x, pitch, fingers, turned in M2_DEVICES]
BEFORE = {
    "m1": {
        "pickups": [(M1_DEVICES, (10.0, 12.25), ("Via1", "Via2")),
                    (M1_DEVICES, (22.85, 25.1), ("Via1", "Via2"))],
        "branches": [
            [("lower source bus", STRAP_LAYERS, (56.2, 10.3, 74.85, 12.25), "x", ALONG)],
            [("upper source bus", STRAP_LAYERS, (56.2, 22.85, 74.85, 24.8), "x", ALONG),
             ("strap between the rows", ("Metal3",), (74.85, 12.25, 79.85, 22.85), "y", 1.0)],
        ],
        "common": [("strap to the rail", ("Metal3",), (74.85, 5.0, 79.85, 10.3), "y", 1.0)],
    },
    "m2": {
        "pickups": [(M2_DEVICES_BEFORE, (42.1, 44.6), ("Via1", "Via2"))],
        "common": [
            ("source bus", STRAP_LAYERS, (100.4, 42.1, 114.37, 44.3), "x", ALONG),
            ("strap", ("Metal3",), (98.6, 5.0, 100.4, 42.1), "y", 1.0),
        ],
    },
    "m3": {
        "pickups": [(M3_DEVICES, (37.0, 38.0), ("Via1", "Via2"))],
        "common": [
            ("source bus", STRAP_LAYERS, (165.0, 37.3, 191.84, 38.0), "x", ALONG),
            ("strap", ("Metal3",), (191.84, 5.0, 194.84, 37.3), "y", 1.0),
        ],
    },
}


def region(cell, layer, box):
    """Drawn shapes of one layer in lna_half, clipped to a box in um."""
    index = cell.layout().find_layer(*LAYERS[layer])
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    return shapes.merged() & db.Region(db.DBox(*box).to_itype(cell.layout().dbu))


def cuts(cell, layer, box):
    """Cuts wholly inside a box."""
    inside = region(cell, layer, box)
    full = (0.19 / cell.layout().dbu) ** 2
    return sum(1 for polygon in inside.each() if polygon.area() >= full * 0.99)


def metal(cell, layers, box, direction):
    """Ohms of layers in parallel across a box. The width is the drawn area over the
    length. A fan spreads from a strap at the left edge: one side widens at 45 degrees
    until it meets the right edge, then runs at full width (a hand estimate)."""
    x1, y1, x2, y2 = box
    length = (x2 - x1) if direction == "x" else (y2 - y1)
    conductance = 0.0
    for layer in layers:
        area = region(cell, layer, box).area() * cell.layout().dbu ** 2
        if area <= 0:
            raise SystemExit(f"no {layer} drawn in {box}")
        width = area / length
        if direction == "fan":
            grow = min(length, width - STRAP_WIDTH)
            squares = math.log((STRAP_WIDTH + grow) / STRAP_WIDTH) + (length - grow) / width
        else:
            squares = length / width
        conductance += 1 / (SHEET[layer] * squares)
    return 1 / conductance


STRAP_WIDTH = 108.565 - 97.9


def strips(devices):
    """(centre, is a source) of every strip; an nmos PCell starts with a source strip."""
    found = []
    for left, pitch, fingers, turned in devices:
        size = fingers * pitch + 0.30
        for k in range(fingers + 1):
            offset = 0.15 + k * pitch
            found.append((left + (size - offset if turned else offset), k % 2 == 0))
    return found


def source_cuts(cell, layer, devices, span):
    """Cuts over the span that belong to a source strip of the rf devices."""
    every = strips(devices)
    left = min(x for x, _ in every) - REACH
    right = max(x for x, _ in every) + REACH
    count = 0
    for polygon in region(cell, layer, (left, span[0], right, span[1])).each():
        box = polygon.bbox().to_dtype(cell.layout().dbu)
        if box.width() < 0.189 or box.height() < 0.189:
            continue
        centre = box.center().x
        distance, source = min((abs(centre - x), source) for x, source in every)
        count += source and distance <= REACH
    return count


def pickup(cell, devices, span, layers):
    """(ohms, counts): the source vias of the rf devices, one layer after the other."""
    ohms, counts = 0.0, {}
    for layer in layers:
        count = source_cuts(cell, layer, devices, span)
        if count == 0:
            raise SystemExit(f"no {layer} on the sources in {span}")
        counts[layer] = count
        ohms += CUT[layer] / count
    return ohms, counts


def segment(cell, item):
    if len(item) == 4:
        _, devices, span, layers = item
        ohms, counts = pickup(cell, devices, span, layers)
        return ohms, ", ".join(f"{n} x {k}" for k, n in counts.items())
    if len(item) == 3:
        name, layer, box = item
        count = cuts(cell, layer, box)
        if count == 0:
            raise SystemExit(f"{name}: no {layer} in {box}")
        return CUT[layer] / count, f"{count} x {layer}"
    name, layers, box, direction, factor = item
    x1, y1, x2, y2 = box
    length = (x2 - x1) if direction == "x" else (y2 - y1)
    return factor * metal(cell, layers, box, direction), \
        f"{'+'.join(layers)}, {length:.1f} um" + (", fed from one end" if factor != 1.0 else "")


def series(cell, items, lines):
    total = 0.0
    for item in items:
        ohms, what = segment(cell, item)
        lines.append(f"  {item[0]:<28} {what:<36} {ohms:.4f}")
        total += ohms
    return total


def stage(cell, path, lines):
    total = 0.0
    if "pickups" in path:
        conductance = 0.0
        for devices, span, layers in path["pickups"]:
            ohms, counts = pickup(cell, devices, span, layers)
            lines.append(f"  {'source pickups':<28} {', '.join(f'{n} x {k}' for k, n in counts.items()):<36} {ohms:.4f}")
            conductance += 1 / ohms
        total = 1 / conductance
    if "branches" in path:
        conductance = sum(1 / series(cell, branch, lines) for branch in path["branches"])
        lines.append(f"  {'both rows in parallel':<65} {1 / conductance:.4f}")
        total += 1 / conductance
    return total + series(cell, path["common"], lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--before", action="store_true", help="the paths as drawn before widening")
    arguments = parser.parse_args()
    layout = db.Layout()
    layout.read(arguments.gds)
    cell = layout.cell("lna_half")
    if cell is None:
        sys.exit(f"{arguments.gds}: no cell lna_half")

    print("sheet ohm/sq: " + ", ".join(f"{k} {v}" for k, v in SHEET.items())
          + "; cut ohm: " + ", ".join(f"{k} {v}" for k, v in CUT.items()))
    for name, path in (BEFORE if arguments.before else STAGES).items():
        lines = []
        ohms = stage(cell, path, lines)
        print(f"{name.upper()}, per half")
        print("\n".join(lines))
        print(f"return_{name}_ohm = {ohms:.4g}")


if __name__ == "__main__":
    main()
