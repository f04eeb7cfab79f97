"""Touwave core layout: two LNA halves mirrored about the bias reference strip, from SG13G2 PCells."""

import os

import pya

# GDS layer, datatype; labels sit on the metal's datatype 25
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# cut size, cut space (arrays), metal enclosure below, metal enclosure above
CUT_RULES = {
    "Via1": (0.19, 0.29, 0.06, 0.06), "Via2": (0.19, 0.29, 0.06, 0.06),
    "Via3": (0.19, 0.29, 0.06, 0.06), "Via4": (0.19, 0.29, 0.06, 0.06),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
}

# V1.b1 and Vn.b1 ask for the wider array space in one direction only
ONE_WAY_SPACE = 0.22


def um(value):
    return int(round(value * 1000))


def on_grid(value, grid=0.005):
    """Round a centring offset down to the drawing grid, so an array stays inside its box."""
    return int(value / grid + 1e-6) * grid


class Drawing:
    """A cell with rectangles, via stacks, kit PCells and port labels in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layer(layer)).insert(
            pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer(layer, 25)).insert(pya.Text(text, pya.Trans(um(x), um(y))))

    def pcell(self, name, params, x=0.0, y=0.0, rotation=0, mirror=False):
        """Place a kit PCell; rotation in multiples of 90 degrees, mirror about the x axis first."""
        child = self.layout.create_cell(name, "SG13_dev", params)
        if child is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        trans = pya.Trans(rotation // 90, mirror, um(x), um(y))
        self.cell.insert(pya.CellInstArray(child.cell_index(), trans))
        return child

    def place(self, child, x=0.0, y=0.0, rotation=0, mirror=False):
        self.cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(rotation // 90, mirror, um(x), um(y))))

    def vias(self, x1, y1, x2, y2, lower, upper, dense=False):
        """Fill a box with the cut arrays joining metal 'lower' to metal 'upper', with the
        metal of every level in between covering the box. Dense arrays close up to the
        single-cut space along whichever axis gives more cuts."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            self.rect(METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            cut = CUTS[level]
            size, space, below, above = CUT_RULES[cut]
            margin = max(below, above)
            box = (x1 + margin, y1 + margin, x2 - margin, y2 - margin)
            spaces = [(space, space)]
            if dense and cut != "TopVia1":
                spaces = [(ONE_WAY_SPACE, space), (space, ONE_WAY_SPACE)]
            best = max(spaces, key=lambda pair: array_size(box, size, *pair))
            self.cut_array(cut, *box, size, *best)

    def cut_array(self, cut, x1, y1, x2, y2, size, space, space_y=None):
        space_x, space_y = space, space if space_y is None else space_y
        columns, rows = array_shape((x1, y1, x2, y2), size, space_x, space_y)
        if columns < 1 or rows < 1 or x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
            raise ValueError(f"no room for a {cut} in ({x1}, {y1}, {x2}, {y2})")
        x0 = x1 + on_grid((x2 - x1 - (columns * size + (columns - 1) * space_x)) / 2)
        y0 = y1 + on_grid((y2 - y1 - (rows * size + (rows - 1) * space_y)) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * (size + space_x)
                y = y0 + row * (size + space_y)
                self.rect(cut, x, y, x + size, y + size)


def array_shape(box, size, space_x, space_y):
    x1, y1, x2, y2 = box
    columns = int((x2 - x1 - size) / (size + space_x) + 1e-6) + 1
    rows = int((y2 - y1 - size) / (size + space_y) + 1e-6) + 1
    return columns, rows


def array_size(box, size, space_x, space_y):
    columns, rows = array_shape(box, size, space_x, space_y)
    return columns * rows


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout

# ---- LNA half (cell lna_half), the P half as drawn; the N half is its mirror image

# floorplan
CORE_WIDTH, HALF_HEIGHT = 250.0, 100.0
RAIL_TOP = 5.0
BIAS_X = {"ib1": 30.0, "ib2": 125.0, "ib3": 220.0}

# transistor sizes
M1_PARAMS = {"w": "22.5u", "l": "0.13u", "ng": "5"}
MB1_PARAMS = {"w": "13.5u", "l": "0.13u", "ng": "3"}
M2_PARAMS = {"w": "20u", "l": "0.13u", "ng": "4"}
MB2_PARAMS = {"w": "5u", "l": "0.13u", "ng": "1"}
M3_PARAMS = {"w": "10u", "l": "0.26u", "ng": "5"}
MB3_PARAMS = {"w": "2u", "l": "0.26u", "ng": "1"}

# stage 1 block: two mirrored rows of five around the drain strap
M1_BLOCK = {"x": 56.2, "y": 10.0, "count": 5, "gap": 0.5, "strap_gap": 1.25, "track_gap": 1.2,
            "spine": 13.0, "vss": 5.0}

# single rows, placed by the first device's active corner (a flipped row grows downwards)
ROWS = {
    "mb1": {"x": 60.0, "y": 30.0, "flip": False, "devices": [("diode", MB1_PARAMS)]},
    "m2": {"x": 107.0, "y": 44.6, "flip": True, "devices": [
        ("diode", MB2_PARAMS), ("rf", M2_PARAMS), ("rf", M2_PARAMS), ("rf", M2_PARAMS), ("rf", M2_PARAMS)]},
    "m3": {"x": 165.0, "y": 37.0, "flip": False, "devices": [
        ("dummy", MB3_PARAMS), ("rf", M3_PARAMS), ("diode", MB3_PARAMS), ("rf", M3_PARAMS),
        ("diode", MB3_PARAMS), ("diode", MB3_PARAMS), ("rf", M3_PARAMS), ("diode", MB3_PARAMS),
        ("rf", M3_PARAMS), ("dummy", MB3_PARAMS)]},
}

# resistors: kind, w, l, lower left corner of the body
RESISTORS = {
    "rf": ("rppd", 5.0, 9.7, 81.5, 18.0),
    "r1": ("rppd", 2.0, 3.5, 88.0, 10.0),
    "rb1": ("rhigh", 0.5, 4.5, 54.0, 29.5),
    "rb2": ("rppd", 1.0, 1.9, 122.5, 39.2),
    "r2": ("rppd", 1.0, 1.4, 130.0, 33.0),
    "rb3": ("rppd", 1.0, 1.0, 193.5, 38.3),
    "rl3": ("rppd", 2.0, 0.8, 205.5, 36.2),
}

# MIMs: w, l and the lower left corner of the MIM layer
MIMS = {
    "cin": (50.0, 50.0, 1.6, 7.2),
    "cf": (30.0, 30.0, 1.6, 58.0),
    "cb1": (30.0, 30.0, 55.0, 42.0),
    "cc2": (38.0, 38.0, 92.2, 48.4),
    "cb2": (30.0, 30.0, 110.4, 1.2),
    "cc3": (11.0, 11.0, 147.6, 34.6),
    "cb3": (30.0, 30.0, 218.4, 1.2),
    "cout": (40.0, 40.0, 208.2, 48.4),
    "decap1": (27.8, 50.0, 178.2, 48.4),
    "decap2": (69.6, 30.0, 145.2, 1.2),
    "clg": (20.0, 20.0, 150.0, 72.4),
}

# spans of the port wires and long vertical runs
WIRES = {
    "in": (40.0, 44.0),
    "out": (60.0, 64.0),
    "d1": (100.0, 104.0),
    "d2": (141.0, 145.0),
    "decap_vss": (196.0, 199.0),
    "decap_vdd": (201.0, 205.0),
}

# Metal4 on vss keeps this far from the vdd rail (Mn.f for sheets over 10 um)
RETURN_RAIL_GAP = RAIL_TOP + 0.7

# row cross-section, local y with the active area at 0..wf
BAR = (0.18, 0.87)
BAR_M1 = (0.25, 0.85)
CONTACT_ROWS = ((0.30, 0.46), (0.64, 0.80))
BUS = (0.25, 2.0)
PTAP = (2.3, 3.3)
TRACK_GAP = 0.6

# Pads on the source and drain strips hold one via with its end caps along the
# strip. We keep them 0.21 um wide so they stay clear of the gate fingers.
PAD = 0.105

# source bus and pads as a fraction of the finger width
SOURCE_REACH = 0.65

# A single column of vias may keep the V1.b and V2.b space; only arrays of more
# than three rows and columns need the 0.29 um of V1.b1.
COLUMN_SPACE = 0.22


def port_labels():
    """Label positions for the wrapper: layer, x, y on each port's wire."""
    labels = {
        "in": ("TopMetal1", 1.0, sum(WIRES["in"]) / 2),
        "out": ("Metal5", CORE_WIDTH - 0.5, sum(WIRES["out"]) / 2),
        "d1": ("TopMetal1", sum(WIRES["d1"]) / 2, HALF_HEIGHT - 0.5),
        "d2": ("TopMetal1", sum(WIRES["d2"]) / 2, HALF_HEIGHT - 0.5),
        "vdd": ("Metal4", CORE_WIDTH / 2, RAIL_TOP / 2),
        "vss": ("Metal3", CORE_WIDTH / 2, RAIL_TOP / 2),
    }
    labels.update({name: ("Metal2", x, 0.5) for name, x in BIAS_X.items()})
    return labels


class Frame:
    """Local coordinates of a row, optionally mirrored about its own x axis."""

    def __init__(self, draw, x0, y0, flip=False):
        self.draw, self.x0, self.y0, self.flip = draw, x0, y0, flip

    def x(self, value):
        return self.x0 + value

    def y(self, value):
        return self.y0 - value if self.flip else self.y0 + value

    def rect(self, layer, x1, y1, x2, y2):
        self.draw.rect(layer, self.x(x1), self.y(y1), self.x(x2), self.y(y2))

    def vias(self, x1, y1, x2, y2, lower, upper, dense=False):
        self.draw.vias(self.x(x1), self.y(y1), self.x(x2), self.y(y2), lower, upper, dense)

    def cuts(self, cut, x1, y1, x2, y2, space=0.29):
        y1, y2 = sorted((self.y(y1), self.y(y2)))
        self.draw.cut_array(cut, self.x(x1), y1, self.x(x2), y2, 0.19, space)

    def contact(self, xc, y1, y2):
        self.draw.rect("Cont", self.x(xc - 0.08), self.y(y1), self.x(xc + 0.08), self.y(y2))

    def pcell(self, name, params, x, y, width=0.0, mirrored=False):
        """Place a PCell; a mirrored one is turned over left to right within its width."""
        if mirrored:
            return self.draw.pcell(name, params, self.x(x + width), self.y(y), 180, not self.flip)
        return self.draw.pcell(name, params, self.x(x), self.y(y), 0, self.flip)

    def span(self, y1, y2):
        return tuple(sorted((self.y(y1), self.y(y2))))


def microns(text):
    return float(text.rstrip("u"))


def finger_geometry(params, mirrored=False):
    """Finger and strip centres of an nmos PCell, which starts with a source strip."""
    width, length, fingers = microns(params["w"]), microns(params["l"]), int(params["ng"])
    pitch = length + 0.38
    size = fingers * pitch + 0.30
    strips = [(0.15 + k * pitch, "s" if k % 2 == 0 else "d") for k in range(fingers + 1)]
    gates = [0.34 + length / 2 + k * pitch for k in range(fingers)]
    if mirrored:
        strips = sorted((round(size - x, 3), role) for x, role in strips)
        gates = sorted(round(size - x, 3) for x in gates)
    return {"wf": width / fingers, "l": length, "strips": strips, "gates": gates, "size": size,
            "mirrored": mirrored}


def gate_bar(frame, dx, geometry, side, metal_x=None):
    """Poly bar over the finger ends, two contacts a finger, Metal1 over them."""
    wf, half = geometry["wf"], geometry["l"] / 2
    sign, base = (-1, 0.0) if side == "outer" else (1, wf)
    left = dx + min(geometry["gates"]) - half - 0.09
    right = dx + max(geometry["gates"]) + half + 0.09
    frame.rect("GatPoly", left, base + sign * BAR[0], right, base + sign * BAR[1])
    for xc in geometry["gates"]:
        for y1, y2 in CONTACT_ROWS:
            frame.contact(dx + xc, base + sign * y1, base + sign * y2)
    m1_left, m1_right = metal_x if metal_x else (left, right)
    frame.rect("Metal1", m1_left, base + sign * BAR_M1[0], m1_right, base + sign * BAR_M1[1])
    return left, right


def nmos_row(draw, x0, y0, flip, devices, gap=0.8, double=False, strap_gap=1.25, track=2.0,
             track_metals=("Metal3",), track_gap=TRACK_GAP, diode_track=1.0, gate_x=(0.0, 0.0),
             source_x=(0.0, 0.0), ptap=True, source_sheet=False, pad_reach=SOURCE_REACH,
             drain_pad=None, drains_out=False, edge_columns=False):
    """A row of nmos PCells with every source on a Metal3/Metal4 bus over the outer half.

    Gates of the rf devices land on a Metal2 bus on the outer side, and their drains rise
    on Metal2 from the inner half to a track beyond the row. A source sheet joins the
    source pads on Metal2 as well, so Via2 becomes an array. Diodes close the gate on an
    inner bar and run to a second track further out. Dummies tie everything to vss.
    A double row also contacts the inner finger ends and straps them to the bus in the
    gaps between facing sources, so no strap runs beside a drain.

    The rf drains can instead take a shorter pad at the inner end (drain_pad, um), or
    drop their Via1 past the end of the finger (drains_out), and the source sheet and
    pads then grow over the length freed. edge_columns gives the source strips at the
    ends of an rf device more via columns over the gap beside them."""
    frame = Frame(draw, x0, y0, flip)
    placed, straps, dx = [], [], 0.0
    for kind, params, *mirror in devices:
        geometry = finger_geometry(params, bool(mirror and mirror[0]))
        facing = (placed[-1][3]["strips"][-1][1] if placed else "s") + geometry["strips"][0][1]
        if double and facing == "ss":
            straps.append(dx + 0.255 - (0.0 if placed else strap_gap))
            dx += strap_gap if placed else 0.0
        elif placed:
            dx += gap
        placed.append((kind, params, dx, geometry))
        dx += geometry["size"]
    row_end = dx
    if double and placed[-1][3]["strips"][-1][1] == "s":
        straps.append(row_end + 0.255)

    wf = placed[0][3]["wf"]
    track_lo = wf + BAR_M1[1] + track_gap
    track_hi = track_lo + track
    diode_lo = track_hi + TRACK_GAP
    diode_hi = diode_lo + diode_track
    source_top, drain_bottom = SOURCE_REACH * wf, 0.7 * wf
    pad_top = max(source_top, pad_reach * wf)
    sheet_top = min(source_top, drain_bottom - 0.25)

    # rf drain pads, and the source sheet's height over the rf devices
    if drains_out:
        rf_drain, rf_sheet_top = wf + 0.2, wf - 0.05
        source_top = rf_sheet_top
    elif drain_pad:
        rf_drain = wf - drain_pad
        rf_sheet_top = rf_drain - 0.25
    else:
        rf_drain, rf_sheet_top = drain_bottom, sheet_top
    rf_pad_top = max(pad_top, rf_sheet_top)
    source_bus = (0.3, source_top)
    left, right = -source_x[0], row_end + source_x[1]
    bus_left, bus_right = -gate_x[0], row_end + gate_x[1]

    # devices and finger ends
    rf_drains, diode_drains = [], []
    for kind, params, dx, geometry in placed:
        frame.pcell("nmos", params, dx, 0.0, geometry["size"], geometry["mirrored"])
        if kind in ("rf", "dummy"):
            bar_left, bar_right = gate_bar(frame, dx, geometry, "outer")
            if kind == "rf" and not double:
                frame.cuts("Via1", bar_left + 0.06, -0.645, bar_right - 0.06, -0.455)
        if kind == "rf" and double:
            gate_bar(frame, dx, geometry, "inner")
        if kind == "diode":
            gate_bar(frame, dx, geometry, "inner", (dx, dx + geometry["size"]))
        if kind == "dummy":
            xc = dx + geometry["gates"][0]
            frame.rect("Metal1", xc - 0.2, -BAR_M1[1], xc + 0.2, -PTAP[0] - 0.05)

        # sources picked up on the outer half, drains on the inner half
        for xc, role in geometry["strips"]:
            xs = dx + xc
            if role == "s" or kind == "dummy":
                top = rf_pad_top if kind == "rf" else pad_top
                frame.rect("Metal1", xs - PAD, 0.0, xs + PAD, top)
                frame.rect("Metal2", xs - PAD, 0.05, xs + PAD, top)
                frame.cuts("Via1", xs - 0.095, 0.1, xs + 0.095, top - 0.05, COLUMN_SPACE)
                if not source_sheet:
                    frame.cuts("Via2", xs - 0.095, source_bus[0] + 0.06, xs + 0.095,
                               source_bus[1] - 0.06, COLUMN_SPACE)
                continue
            top = track_hi if kind == "rf" else diode_hi
            if kind == "rf" and drains_out:
                frame.rect("Metal1", xs - PAD, wf - 0.3, xs + PAD, wf + 1.1)
                frame.rect("Metal2", xs - PAD, rf_drain, xs + PAD, top)
                frame.cuts("Via1", xs - 0.095, wf + 0.25, xs + 0.095, wf + 1.05, COLUMN_SPACE)
            else:
                bottom = rf_drain if kind == "rf" else drain_bottom
                frame.rect("Metal1", xs - PAD, bottom, xs + PAD, wf)
                frame.rect("Metal2", xs - PAD, bottom, xs + PAD, top)
                frame.cuts("Via1", xs - 0.095, bottom + 0.1, xs + 0.095, wf - 0.15)
            if kind == "rf":
                if "Metal3" in track_metals:
                    frame.cuts("Via2", xs - 0.095, track_lo + 0.06, xs + 0.095, track_hi - 0.06)
                rf_drains.append(xs)
            else:
                frame.cuts("Via1", xs - 0.095, wf + 0.455, xs + 0.095, wf + 0.645)
                diode_drains.append(xs)

    # edge sources
    # A second column sits over the gap beside the device, and two facing edge
    # sources share a third column in the middle of the gap instead.
    if edge_columns:
        for index, (kind, _, dx, geometry) in enumerate(placed):
            if kind != "rf":
                continue
            for side, (xc, role) in ((-1, geometry["strips"][0]), (1, geometry["strips"][-1])):
                neighbour = placed[index + side] if 0 <= index + side < len(placed) else None
                facing = (neighbour is not None and neighbour[0] == "rf"
                          and neighbour[3]["strips"][0 if side > 0 else -1][1] == "s")
                if role != "s" or (facing and side < 0):
                    continue
                xs = dx + xc
                if facing:
                    xt = neighbour[2] + neighbour[3]["strips"][0][0]
                    column, reach = (xs + xt) / 2, (xs - PAD, xt + PAD)
                else:
                    column = xs + side * (0.19 + COLUMN_SPACE)
                    reach = (min(xs, column) - PAD, max(xs, column) + PAD)
                frame.rect("Metal1", reach[0], 0.0, reach[1], rf_pad_top)
                frame.rect("Metal2", reach[0], 0.05, reach[1], rf_pad_top)
                frame.cuts("Via1", column - 0.095, 0.1, column + 0.095, rf_pad_top - 0.05, COLUMN_SPACE)

    # gate bus, on Metal1 too where the inner bars are strapped
    width = strap_gap - 0.51
    if any(kind == "rf" for kind, _, _, _ in placed):
        frame.rect("Metal2", bus_left, -BUS[0], bus_right, -BUS[1])
    if double:
        frame.vias(bus_left, -BUS[1], bus_right, -BUS[0], "Metal1", "Metal2")
        for strap in straps:
            frame.vias(strap, 0.1, strap + width, wf + BAR_M1[1], "Metal1", "Metal2")
            frame.rect("Metal1", strap, -BUS[0], strap + width, 0.1)
            frame.rect("Metal2", strap, -BUS[0], strap + width, 0.1)
        frame.rect("Metal1", straps[0], wf + BAR_M1[0], straps[-1] + width, wf + BAR_M1[1])

    # source bus and substrate ties
    # In a double row the gate straps cross the source sheet on Metal2, so the
    # sheet breaks at every strap and keeps the Mn.e space from it.
    if source_sheet:
        spans, start = [], left
        for strap in straps:
            if strap - 0.3 > start:
                spans.append((start, strap - 0.3))
            start = max(start, strap + width + 0.3)
        spans.append((start, right))
        for x1, x2 in spans:
            pieces = [(max(a, x1), min(b, x2), top) for a, b, top in
                      sheet_pieces(placed, left, right, sheet_top, rf_sheet_top) if a < x2 and b > x1]
            for index, (a, b, top) in enumerate(pieces):
                frame.rect("Metal2", a, 0.05, b, top)
                frame.rect("Metal3", a, 0.05, b, top)

                # Neighbouring arrays of another height keep 0.2 um apart, so the
                # cuts on either side stay an array space from each other.
                inner_left = a + (0.1 if index > 0 else 0.0)
                inner_right = b - (0.1 if index < len(pieces) - 1 else 0.0)
                frame.vias(inner_left, 0.05, inner_right, top, "Metal2", "Metal3", dense=True)
    frame.vias(left, source_bus[0], right, source_bus[1], "Metal3", "Metal4", dense=source_sheet)
    if ptap:
        frame.pcell("ptap1", {"w": f"{row_end:.2f}u", "l": "1u"}, 0.0, -PTAP[1])
        frame.vias(0.3, -PTAP[1] + 0.1, row_end - 0.3, -PTAP[0] - 0.1, "Metal1", "Metal3")
        frame.rect("Metal3", left, -PTAP[1] + 0.1, right, -PTAP[0] - 0.1)

    # drain tracks
    if rf_drains:
        for metal in track_metals:
            frame.rect(metal, rf_drains[0] - PAD, track_lo, rf_drains[-1] + PAD, track_hi)
    if diode_drains:
        frame.rect("Metal2", diode_drains[0] - PAD, diode_lo, diode_drains[-1] + PAD, diode_hi)

    return {
        "end": x0 + row_end,
        "x": (x0 + left, x0 + right),
        "gate_x": (x0 + bus_left, x0 + bus_right),
        "bus": frame.span(-BUS[0], -BUS[1]),
        "source": frame.span(*source_bus),
        "ptap": frame.span(-PTAP[1] + 0.1, -PTAP[0] - 0.1),
        "track": frame.span(track_lo, track_hi),
        "diode": frame.span(diode_lo, diode_hi),
        "rf_drains": [x0 + x for x in rf_drains],
        "diode_drains": [x0 + x for x in diode_drains],
    }


def sheet_pieces(placed, left, right, low, high):
    """x spans of a row's source sheet and their tops: high over the rf devices, low over
    the rest, changing halfway across the gap between two devices."""
    pieces = []
    for index, (kind, _, dx, _) in enumerate(placed):
        top = high if kind == "rf" else low
        if pieces and pieces[-1][2] == top:
            continue
        start = left
        if index:
            previous = placed[index - 1]
            start = (previous[2] + previous[3]["size"] + dx) / 2
            pieces[-1][1] = start
        pieces.append([start, right, top])
    return [tuple(piece) for piece in pieces]


def resistor(draw, kind, width, length, x, y):
    """Place a resistor with its body's lower left corner at (x, y); returns its two
    Metal1 terminals, bottom first, as (x1, y1, x2, y2)."""
    cell = draw.pcell(kind, {"w": f"{width}u", "l": f"{length}u", "b": "0"}, x, y)
    pin = draw.layout.find_layer(8, 2)
    terminals = []
    for shape in cell.shapes(pin).each():
        box = shape.dbbox()
        terminals.append((x + box.left, y + box.bottom, x + box.right, y + box.top))
    return sorted(terminals, key=lambda box: box[1])


def mim(draw, width, length, x, y):
    """Place a cmim with its MIM layer's lower left corner at (x, y)."""
    cell = draw.pcell("cmim", {"w": f"{width}u", "l": f"{length}u"}, x, y)
    top = cell.dbbox_per_layer(draw.layer("TopMetal1"))
    return {
        "mim": (x, y, x + width, y + length),
        "plate": (x - 0.6, y - 0.6, x + width + 0.6, y + length + 0.6),
        "top": (x + top.left, y + top.bottom, x + top.right, y + top.top),
    }


def via_row(draw, terminal, lower, upper=None):
    """One row of Via1 along a resistor terminal, clipped to the span lower..upper."""
    y1 = max(terminal[1], lower) + 0.055
    y2 = min(terminal[3], upper if upper is not None else terminal[3]) - 0.055
    draw.cut_array("Via1", terminal[0] + 0.06, y1, terminal[2] - 0.06, y2, 0.19, 0.29)


def draw_half(layout):
    draw = Drawing(layout, "lna_half")
    mims = {name: mim(draw, *entry) for name, entry in MIMS.items()}
    resistors = {name: resistor(draw, *entry) for name, entry in RESISTORS.items()}

    # supply rails
    draw.rect("Metal3", 0.0, 0.0, CORE_WIDTH, RAIL_TOP)
    draw.rect("Metal4", 0.0, 0.0, CORE_WIDTH, RAIL_TOP)

    draw_stage1(draw, mims, resistors)
    draw_stage2(draw, mims, resistors)
    draw_stage3(draw, mims, resistors)
    draw_decoupling(draw, mims)
    draw_modes(draw, mims)
    return draw.cell


def draw_stage1(draw, mims, resistors):
    block = M1_BLOCK
    bx, by = block["x"], block["y"]
    middle = finger_geometry(M1_PARAMS)["wf"] + BAR_M1[1] + block["track_gap"] + 1.0
    devices = [("rf", M1_PARAMS, index % 2 == 1) for index in range(block["count"])]
    cin, cf, cb1, cc2 = mims["cin"], mims["cf"], mims["cb1"], mims["cc2"]

    # M1 rows, drain strap shared between them
    # A 0.53 um drain pad still holds one Via1 a strip, and the source sheet and pads
    # then reach 3.7 um up the 4.5 um fingers.
    options = {"gap": block["gap"], "strap_gap": block["strap_gap"], "double": True, "track": 1.0,
               "track_metals": ("Metal2", "Metal3"), "track_gap": block["track_gap"],
               "gate_x": (block["strap_gap"] + 1.0, 0.0), "source_x": (0.0, block["vss"] + 0.9),
               "source_sheet": True, "drain_pad": 0.53}
    rows = [nmos_row(draw, bx, by, False, devices, **options),
            nmos_row(draw, bx, by + 2 * middle, True, devices, **options)]
    end = rows[0]["end"]

    # g1 spine under the Cin plate
    # We fill the space between the two buses with the stack, because at 9 ohm a via the
    # Metal2 to Metal5 drop needs hundreds of vias a level to stay well under 0.1 ohm.
    spine = (bx - block["spine"], bx - block["strap_gap"] - 0.7)
    bottom, top = rows[0]["bus"][0], rows[1]["bus"][1]
    draw.vias(spine[0], bottom, spine[1], top, "Metal2", "Metal5")
    draw.rect("Metal5", cin["plate"][2] - 0.5, bottom, spine[1] + 0.5, top + 2.7)

    # Cf plate joined to Cin
    draw.rect("Metal5", cf["plate"][0], cin["plate"][3] - 0.5, cf["plate"][2], cf["plate"][1] + 0.5)

    # vss down the right side, up to Cb1
    vss = (end + 0.9, end + 0.9 + block["vss"])
    draw.rect("Metal3", vss[0], 0.0, vss[1], cb1["plate"][1] + 1.0)
    draw.vias(vss[0], cb1["plate"][1] - 1.0, vss[1], cb1["plate"][1] + 1.0, "Metal3", "Metal5")

    # Metal4 on the strap between the source buses' own via arrays, and Metal5 on the
    # upper bus and down the strap
    # The upper row returns only through this strap. A Metal4 and Metal5 sheet across the
    # d1 track would shorten its path, but it adds about 5 fF on d1 and 0.04 dB of gain
    # loss, several times what the shorter return saves.
    lower, upper = rows[0]["source"], rows[1]["source"]
    draw.vias(vss[0], lower[1] + 0.3, vss[1], upper[0] - 0.3, "Metal3", "Metal5", dense=True)
    draw.vias(vss[0], upper[1] + 0.3, vss[1], cb1["plate"][1] - 1.3, "Metal3", "Metal4", dense=True)
    draw.vias(bx, upper[0], vss[1], upper[1], "Metal4", "Metal5", dense=True)
    draw.rect("Metal5", vss[0], upper[0] - 0.5, vss[1], upper[0])

    # lower sources straight down to the rail under the whole row, over the g1 bus, with
    # Metal5 on the lower bus as well, joined to the strap's
    draw.vias(bx, RETURN_RAIL_GAP, vss[1], lower[0] - 0.3, "Metal3", "Metal5", dense=True)
    draw.vias(bx, lower[0], vss[1], lower[1], "Metal4", "Metal5", dense=True)
    draw.rect("Metal3", bx, 0.0, vss[1], lower[0])
    draw.rect("Metal4", bx, RETURN_RAIL_GAP, vss[1], lower[0])
    draw.rect("Metal5", bx, lower[0] - 0.3, vss[1], lower[0])
    draw.rect("Metal5", vss[0], lower[1], vss[1], lower[1] + 0.3)

    # d1 to Rf, R1 and Cc2
    strap = (rows[0]["track"][0], rows[1]["track"][1])
    riser = (cc2["mim"][0] + 1.0, cc2["mim"][0] + 5.0)
    rf_bottom, rf_top = resistors["rf"]
    r1_bottom, r1_top = resistors["r1"]
    draw.rect("Metal2", end - 0.5, strap[0], riser[1], strap[1])
    draw.rect("Metal2", r1_top[0] - 0.5, r1_top[1] - 0.2, r1_top[2] + 1.5, strap[1])
    via_row(draw, rf_bottom, strap[0])
    via_row(draw, r1_top, r1_top[1])
    draw.vias(riser[0], strap[0] - 2.0, riser[1], strap[1], "Metal2", "TopMetal1")
    draw.rect("TopMetal1", riser[0], strap[0] - 2.0, riser[1], cc2["top"][1] + 1.0)
    draw.rect("TopMetal1", WIRES["d1"][0], cc2["top"][3] - 1.0, WIRES["d1"][1], HALF_HEIGHT)

    # nf round Cb1 to Cf
    stack = (rf_top[0], rf_top[3] + 0.5, rf_top[2], rf_top[3] + 2.5)
    draw.rect("Metal1", rf_top[0], rf_top[1], rf_top[2], stack[3])
    draw.vias(*stack, "Metal1", "TopMetal1")
    nf_x = (cb1["top"][2] + 1.8, cb1["top"][2] + 4.8)
    nf_y = (cb1["mim"][3] + 2.0, cb1["mim"][3] + 5.0)
    draw.rect("TopMetal1", stack[0], stack[1], nf_x[1], stack[3])
    draw.rect("TopMetal1", nf_x[0], stack[1], nf_x[1], nf_y[1])
    draw.rect("TopMetal1", cf["top"][2] - 3.0, nf_y[0], nf_x[1], nf_y[1])

    # R1 to vdd
    stack = (r1_bottom[0], RAIL_TOP + 0.6, r1_bottom[2], RAIL_TOP + 3.0)
    draw.rect("Metal1", stack[0], stack[1], stack[2], r1_bottom[3])
    draw.vias(*stack, "Metal1", "Metal4")
    draw.rect("Metal4", stack[0], 0.0, stack[2], stack[3])

    # in port
    draw.rect("TopMetal1", 0.0, WIRES["in"][0], cin["top"][0] + 2.0, WIRES["in"][1])

    # MB1 over the block
    spec = ROWS["mb1"]
    mb1 = nmos_row(draw, spec["x"], spec["y"], spec["flip"], spec["devices"], ptap=False)
    draw.rect("Metal3", mb1["x"][0], rows[1]["ptap"][0], mb1["x"][0] + 1.5, mb1["source"][1])

    # ib1 track from the input to MB1 and Cb1
    ib1 = mb1["diode"]
    ib1_x = BIAS_X["ib1"]
    island = (cb1["mim"][0] + 15.0, ib1[0], cb1["mim"][0] + 17.0, ib1[0] + 2.0)
    draw.rect("Metal2", ib1_x - 0.5, 0.0, ib1_x + 0.5, ib1[1])
    draw.rect("Metal2", ib1_x - 0.5, ib1[0], island[2], ib1[1])
    draw.vias(*island, "Metal2", "TopMetal1")
    draw.rect("TopMetal1", island[0], island[1], island[2], cb1["top"][1] + 1.0)

    # RB1 from the track into the spine
    rb1_bottom, rb1_top = resistors["rb1"]
    draw.rect("Metal1", rb1_top[0], rb1_top[1], rb1_top[2], ib1[1])
    via_row(draw, (rb1_top[0], ib1[0], rb1_top[2], ib1[1]), ib1[0] + 0.045, ib1[1] - 0.045)
    stack = (spine[1] - 1.5, top + 0.7, spine[1] + 0.5, top + 2.7)
    draw.rect("Metal1", rb1_bottom[0], stack[3] - 0.5, rb1_bottom[2], rb1_bottom[3])
    draw.vias(*stack, "Metal1", "Metal5")


def draw_stage2(draw, mims, resistors):
    spec = ROWS["m2"]
    row = nmos_row(draw, spec["x"], spec["y"], spec["flip"], spec["devices"],
                   gate_x=(0.0, 4.0), source_x=(8.4, 0.0), source_sheet=True, drains_out=True,
                   edge_columns=True)
    cc2, cb2, cc3 = mims["cc2"], mims["cb2"], mims["cc3"]
    rb2_bottom, rb2_top = resistors["rb2"]
    r2_bottom, r2_top = resistors["r2"]

    # g2 from Cc2 to the bus and RB2
    stack = (row["gate_x"][1] - 2.5, row["bus"][0], row["gate_x"][1], row["bus"][1])
    draw.vias(*stack, "Metal2", "Metal5")
    draw.rect("Metal5", stack[0], stack[1], stack[2], cc2["plate"][1] + 0.5)
    draw.rect("Metal1", rb2_top[0], rb2_top[1], rb2_top[2], row["bus"][1] - 0.1)
    via_row(draw, (rb2_top[0], row["bus"][0], rb2_top[2], row["bus"][1]), row["bus"][0] + 0.145, row["bus"][1] - 0.145)

    # ib2 track from the input to MB2, RB2 and Cb2
    ib2 = row["diode"]
    ib2_x = BIAS_X["ib2"]
    draw.rect("Metal2", row["diode_drains"][0] - PAD, ib2[0], ib2_x + 1.0, ib2[1])
    draw.rect("Metal2", ib2_x - 0.5, 0.0, ib2_x + 0.5, ib2[1])
    draw.rect("Metal1", rb2_bottom[0], ib2[0], rb2_bottom[2], rb2_bottom[3])
    via_row(draw, (rb2_bottom[0], ib2[0], rb2_bottom[2], ib2[1]), ib2[0] + 0.045, ib2[1] - 0.045)
    island = (ib2_x - 1.0, ib2[0] - 2.0, ib2_x + 1.0, ib2[0])
    draw.vias(*island, "Metal2", "TopMetal1")
    draw.rect("TopMetal1", island[0], cb2["top"][3] - 1.0, island[2], island[3])

    # vss down the left side, and a sheet below the tracks down to the rail, joined
    # to the Cb2 plate on Metal5. It keeps 0.6 um (Mn.f) from the d2 track and the ib2 island.
    # The row sits far enough right of the d1 riser that the strap past the d2 track is
    # 10.7 um wide, and its source sheet reaches 8.4 um back to the strap.
    draw.rect("Metal3", row["x"][0], 0.0, row["x"][0] + 1.8, row["ptap"][1])
    strap = (row["x"][0] - 0.7, row["rf_drains"][0] - PAD - 0.6)
    sheet = (strap[0], BIAS_X["ib2"] - 1.6, row["track"][0] - 0.6)
    draw.rect("Metal3", strap[0], 0.0, strap[1], row["source"][1])
    draw.rect("Metal4", strap[0], RETURN_RAIL_GAP, strap[1], row["source"][1])
    draw.rect("Metal3", sheet[0], 0.0, sheet[1], sheet[2])
    draw.rect("Metal4", sheet[0], RETURN_RAIL_GAP, sheet[1], sheet[2])
    draw.vias(sheet[0], RAIL_TOP + 4.6, sheet[1], sheet[2], "Metal3", "Metal5", dense=True)
    draw.vias(strap[0], sheet[2] + 0.35, strap[1], row["source"][0] - 0.35, "Metal3", "Metal5",
              dense=True)
    draw.rect("Metal5", strap[0], sheet[2] - 0.5, strap[1], sheet[2] + 0.35)

    # Metal5 on the source bus, joined to the strap's
    # We keep Metal4 and Metal5 off the d2 track. Every fF on d2 costs about 0.01 dB of
    # gain, more than a bridge to the sheet below would save.
    draw.vias(strap[0], row["source"][0], row["x"][1], row["source"][1], "Metal4", "Metal5", dense=True)
    draw.rect("Metal5", strap[0], row["source"][0] - 0.5, strap[1], row["source"][0])

    # d2 to R2, Cc3 and the port
    track = row["track"]
    riser = WIRES["d2"]
    draw.rect("Metal3", row["rf_drains"][-1], track[0], riser[1], track[1])
    draw.vias(riser[0], track[0], riser[1], track[1], "Metal3", "TopMetal1")
    draw.rect("TopMetal1", riser[0], track[0], riser[1], HALF_HEIGHT)
    draw.rect("TopMetal1", riser[1] - 0.5, cc3["top"][1] + 2.0, cc3["top"][0] + 1.0, cc3["top"][1] + 5.0)
    draw.rect("Metal1", r2_top[0], r2_top[1], r2_top[2], track[1] - 0.1)
    draw.vias(r2_top[0], track[0] + 0.1, r2_top[2], track[1] - 0.1, "Metal1", "Metal3")

    # R2 to vdd
    stack = (r2_bottom[0] - 0.5, r2_bottom[1] - 2.2, r2_bottom[2] + 0.5, r2_bottom[1] - 0.2)
    draw.rect("Metal1", r2_bottom[0], stack[1], r2_bottom[2], r2_bottom[3])
    draw.vias(*stack, "Metal1", "Metal4")
    draw.rect("Metal4", stack[0], 0.0, stack[2], stack[3])

    # Cb2 plate to vss
    plate = cb2["plate"]
    draw.vias(plate[0] + 2.0, RAIL_TOP + 1.0, plate[0] + 8.0, RAIL_TOP + 4.0, "Metal3", "Metal5")
    draw.rect("Metal3", plate[0] + 2.0, 0.0, plate[0] + 8.0, RAIL_TOP + 4.0)


def draw_stage3(draw, mims, resistors):
    spec = ROWS["m3"]
    row = nmos_row(draw, spec["x"], spec["y"], spec["flip"], spec["devices"],
                   gate_x=(5.0, 3.0), source_x=(0.0, 3.0), source_sheet=True, pad_reach=1.0,
                   drains_out=True, edge_columns=True)
    cc3, cb3, cout = mims["cc3"], mims["cb3"], mims["cout"]
    rb3_bottom, rb3_top = resistors["rb3"]
    rl3_bottom, rl3_top = resistors["rl3"]

    # g3 from Cc3 to the bus and RB3
    stack = (row["gate_x"][0], row["bus"][0], row["gate_x"][0] + 2.0, row["bus"][1])
    draw.vias(*stack, "Metal2", "Metal5")
    draw.rect("Metal5", cc3["plate"][2] - 0.5, stack[1], stack[2], stack[3])
    draw.rect("Metal1", rb3_bottom[0], row["bus"][0] + 0.1, rb3_bottom[2], rb3_bottom[3])
    via_row(draw, (rb3_bottom[0], row["bus"][0], rb3_bottom[2], row["bus"][1]), row["bus"][0] + 0.145, row["bus"][1] - 0.145)

    # ib3 track from the input to the diodes, RB3 and Cb3
    ib3 = row["diode"]
    ib3_x = BIAS_X["ib3"]
    draw.rect("Metal2", row["diode_drains"][0] - PAD, ib3[0], ib3_x + 0.5, ib3[1])
    draw.rect("Metal2", ib3_x - 0.5, 0.0, ib3_x + 0.5, ib3[1])
    draw.rect("Metal1", rb3_top[0], rb3_top[1], rb3_top[2], ib3[1] - 0.1)
    via_row(draw, (rb3_top[0], ib3[0], rb3_top[2], ib3[1]), ib3[0] + 0.045, ib3[1] - 0.145)
    island = (ib3_x - 1.0, cb3["plate"][3] + 0.6, ib3_x + 1.0, cb3["plate"][3] + 2.6)
    draw.vias(*island, "Metal2", "TopMetal1")
    draw.rect("TopMetal1", island[0], cb3["top"][3] - 1.0, island[2], island[3])

    # Cb3 plate to vss
    plate = cb3["plate"]
    draw.vias(plate[2] - 12.0, RAIL_TOP + 1.0, plate[2] - 4.0, RAIL_TOP + 4.0, "Metal3", "Metal5")
    draw.rect("Metal3", plate[2] - 12.0, 0.0, plate[2] - 4.0, RAIL_TOP + 4.0)

    # vss down the right side, and a sheet under the whole row onto the rail and
    # the decap2 plate; Metal3 crosses the g3 bus to reach the source bus
    draw.rect("Metal3", row["x"][1] - 3.0, 0.0, row["x"][1], row["source"][1])
    draw.rect("Metal3", row["x"][0], 0.0, row["x"][1], row["source"][1])
    draw.rect("Metal4", row["x"][0], RETURN_RAIL_GAP, row["x"][1], row["source"][1])
    draw.vias(row["x"][0], RETURN_RAIL_GAP + 0.2, row["x"][1], mims["decap2"]["plate"][3] - 0.8,
              "Metal3", "Metal5", dense=True)
    draw.vias(row["x"][0], mims["decap2"]["plate"][3] - 0.45, row["x"][1], row["ptap"][0] - 0.35,
              "Metal3", "Metal4", dense=True)

    # d3 to RL3 and Cout
    track = row["track"]
    riser = (cout["mim"][0] + 0.8, cout["mim"][0] + 4.8)
    draw.rect("Metal3", row["rf_drains"][0], track[0], riser[1], track[1])
    draw.vias(riser[0], track[0], riser[1], track[1], "Metal3", "TopMetal1")
    draw.rect("TopMetal1", riser[0], track[0], riser[1], cout["top"][1] + 1.0)
    draw.rect("Metal1", rl3_top[0], rl3_top[1], rl3_top[2], track[1] - 0.1)
    draw.vias(rl3_top[0], track[0] + 0.1, rl3_top[2], track[1] - 0.1, "Metal1", "Metal3")

    # RL3 to vdd
    stack = (rl3_bottom[0], rl3_bottom[1] - 2.2, rl3_bottom[2], rl3_bottom[1] - 0.2)
    draw.rect("Metal1", rl3_bottom[0], stack[1], rl3_bottom[2], rl3_bottom[3])
    draw.vias(*stack, "Metal1", "Metal4")
    draw.rect("Metal4", stack[0], 0.0, stack[2], stack[3])

    # out port
    draw.rect("Metal5", cout["plate"][2] - 1.0, WIRES["out"][0], CORE_WIDTH, WIRES["out"][1])


def draw_decoupling(draw, mims):
    upper, lower = mims["decap1"], mims["decap2"]

    # plates of both decaps joined
    draw.rect("Metal5", WIRES["decap_vss"][0], lower["plate"][3] - 1.0, WIRES["decap_vss"][1], upper["plate"][1] + 1.0)
    draw.rect("TopMetal1", WIRES["decap_vdd"][0], lower["top"][3] - 1.0, WIRES["decap_vdd"][1], upper["top"][1] + 1.0)

    # vdd island beside the lower decap
    island = (lower["plate"][0] - 2.8, RAIL_TOP + 1.0, lower["plate"][0] - 0.8, RAIL_TOP + 3.0)
    draw.vias(*island, "Metal4", "TopMetal1")
    draw.rect("Metal4", island[0], 0.0, island[2], island[3])
    draw.rect("TopMetal1", island[0], island[1], lower["top"][0] + 1.0, island[3])

    # vss into the lower plate
    plate = lower["plate"]
    draw.vias(plate[0] + 6.0, RAIL_TOP + 1.0, plate[0] + 14.0, RAIL_TOP + 4.0, "Metal3", "Metal5")
    draw.rect("Metal3", plate[0] + 6.0, 0.0, plate[0] + 14.0, RAIL_TOP + 4.0)

# ---- mode switches of each half: RB1 bypass, low-gain branches, power-down pull-downs

BYPASS_N = {"w": "2u", "l": "0.13u", "ng": "1"}
BYPASS_P = {"w": "2u", "l": "0.13u", "ng": "1"}
SWITCH_LG = {"w": "20u", "l": "0.13u", "ng": "4"}
SWITCH_FB = {"w": "25u", "l": "0.13u", "ng": "5"}
SWITCH_L3 = {"w": "20u", "l": "0.13u", "ng": "4"}
STEAL_L3 = {"w": "1u", "l": "0.13u", "ng": "1"}
PULL_DOWN = {"w": "1u", "l": "0.13u", "ng": "1"}

# kind, w, l, lower left corner of the body
MODE_RESISTORS = {
    "rfb": ("rppd", 4.0, 3.0, 87.7, 27.2),
    "rlg": ("rppd", 8.0, 0.6, 150.0, 70.2),
    "rhold": ("rhigh", 0.5, 10.0, 159.5, 59.3),
    "rl3lg": ("rppd", 2.0, 0.8, 222.0, 37.8),
    "rst3": ("rhigh", 0.5, 3.5, 236.5, 34.0),
}

# lower left corner of each transistor's active area
MODE_DEVICES = {"byn": (38.0, 11.0), "byp": (38.0, 14.6), "swfb": (88.0, 20.0), "swlg": (151.0, 62.0),
                "swl3": (226.0, 36.0), "st3": (232.0, 38.0)}

# control wires entering the half from the strip, Metal2 at these x
CONTROL_X = {"fs_b": 32.0, "fs": 34.0, "lg_b": 92.3, "lg": 148.3, "lg_b3": 224.8, "lg3": 234.5}

# a pull-down sits left of each ib wire, its en_b wire this far left of the ib wire
PULL_DOWN_EN = 4.0

# d1 to the low-gain MIM above Cc2, under the d2 riser on Metal5
LG_SPUR = (89.0, 92.0)
LG_BRIDGE = (137.0, 148.7)


def switch(draw, kind, params, x, y, side):
    """A kit transistor with its fingers joined by a contacted gate bar below ('outer') or
    above ('inner') the active area. Returns the strip centres and the bar's via point."""
    frame = Frame(draw, x, y)
    geometry = finger_geometry(params)
    frame.pcell(kind, params, 0.0, 0.0)
    left, right = gate_bar(frame, 0.0, geometry, side)
    wf = geometry["wf"]
    via_y = -0.55 if side == "outer" else wf + 0.55
    return {"strips": [x + xs for xs, _ in geometry["strips"]], "top": y + wf,
            "gate": (x + (left + right) / 2, y + via_y), "bar": (x + left, x + right)}


def via1(draw, x, y):
    draw.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def gate_drop(draw, x, device):
    """A control wire up the strip on Metal2 at x, over on Metal1 to the device's gate bar."""
    gy = device["gate"][1]
    draw.rect("Metal2", x - 0.15, 0.0, x + 0.15, gy + 0.25)
    via1(draw, x, gy)
    bar = device["bar"][0]
    draw.rect("Metal1", min(x - 0.15, bar), gy - 0.3, max(x + 0.15, bar + 0.1), gy + 0.3)


def pad_via(draw, x, y):
    """Via1 on a source/drain strip with its Metal1 and Metal2 pads."""
    draw.rect("Metal1", x - PAD, y - 0.2, x + PAD, y + 0.2)
    draw.rect("Metal2", x - PAD, y - 0.2, x + PAD, y + 0.2)
    via1(draw, x, y)


def d1_strap():
    """y span of the d1 strap between the two M1 rows, as draw_stage1 draws it."""
    track_lo = finger_geometry(M1_PARAMS)["wf"] + BAR_M1[1] + M1_BLOCK["track_gap"]
    return M1_BLOCK["y"] + track_lo, M1_BLOCK["y"] + track_lo + 2.0


def draw_modes(draw, mims):
    resistors = {name: resistor(draw, *entry) for name, entry in MODE_RESISTORS.items()}
    draw_bypass(draw)
    draw_feedback_switch(draw, resistors)
    draw_low_gain_load(draw, mims, resistors)
    draw_stage3_switch(draw, resistors)
    draw_stage3_steal(draw, resistors)
    for name in ("ib1", "ib2", "ib3"):
        draw_pull_down(draw, BIAS_X[name])


def draw_bypass(draw):
    """RB1 bypass between the ib1 wire and the g1 spine, so the g1 stub stays a few um long."""
    spine_x = M1_BLOCK["x"] - M1_BLOCK["spine"]
    ib1_x = BIAS_X["ib1"]
    nmos = switch(draw, "nmos", BYPASS_N, *MODE_DEVICES["byn"], "outer")
    pmos = switch(draw, "pmos", BYPASS_P, *MODE_DEVICES["byp"], "inner")
    bottom, top = MODE_DEVICES["byn"][1], MODE_DEVICES["byp"][1]

    # ib1 on the left strips, g1 on the right
    ib1, g1 = nmos["strips"]
    draw.rect("Metal1", ib1 - 0.08, nmos["top"] - 0.1, ib1 + 0.08, top + 0.1)
    draw.rect("Metal1", g1 - 0.08, nmos["top"] - 0.1, g1 + 0.08, top + 0.1)
    link = (bottom + nmos["top"]) / 2
    draw.rect("Metal1", ib1_x - 0.25, link - 0.15, ib1 + 0.08, link + 0.15)
    via1(draw, ib1_x, link)
    stub = (nmos["top"] + top) / 2
    pad_via(draw, g1, stub)
    draw.rect("Metal2", g1 - PAD, stub - 0.2, spine_x + 0.2, stub + 0.2)

    # pMOS well and its tie
    tap_x = pmos["strips"][-1] + 1.05
    draw.pcell("ntap1", {"w": "1u", "l": "2u"}, tap_x, top)
    draw.rect("NWell", MODE_DEVICES["byp"][0] - 0.4, top - 0.4, tap_x + 1.3, pmos["top"] + 0.4)
    supply = (tap_x + 0.2, tap_x + 1.0)
    draw.rect("Metal4", supply[0], 0.0, supply[1], RAIL_TOP + 2.0)
    draw.vias(supply[0], RAIL_TOP + 0.6, supply[1], RAIL_TOP + 2.0, "Metal1", "Metal4")
    draw.rect("Metal1", tap_x + 0.3, RAIL_TOP + 0.6, tap_x + 0.7, top + 0.1)

    # fs to the nMOS gate, fs_b to the pMOS gate
    for net, device in (("fs", nmos), ("fs_b", pmos)):
        x = CONTROL_X[net]
        gx, gy = device["gate"]
        draw.rect("Metal2", x - 0.15, 0.0, x + 0.15, gy + 0.2)
        draw.rect("Metal2", x - 0.15, gy - 0.2, gx + 0.22, gy + 0.2)
        via1(draw, gx, gy)


def draw_feedback_switch(draw, resistors):
    """RFB from Rf's top (nf) and the pMOS switch down to the d1 strap, right of Rf."""
    rf = RESISTORS["rf"]
    fbs, nf = resistors["rfb"]
    x0, y0 = MODE_DEVICES["swfb"]
    pmos = switch(draw, "pmos", SWITCH_FB, x0, y0, "outer")

    # nf: RFB's upper terminal beside Rf's
    draw.rect("Metal1", rf[3] + rf[1] - 0.1, nf[1], nf[0] + 0.1, nf[3])

    # fbs strips up to RFB, d1 strips down to the strap on Metal2
    strap_top = d1_strap()[1]
    for index, xs in enumerate(pmos["strips"]):
        if index % 2 == 0:
            draw.rect("Metal1", xs - 0.08, pmos["top"] - 0.1, xs + 0.08, fbs[3])
        else:
            pad_via(draw, xs, y0 + 0.35)
            draw.rect("Metal2", xs - PAD, strap_top - 0.2, xs + PAD, y0 + 0.55)

    # well tie up to vdd on Metal4
    tap_x = pmos["strips"][-1] + 0.9
    wf = finger_geometry(SWITCH_FB)["wf"]
    draw.pcell("ntap1", {"w": "1u", "l": f"{wf:g}u"}, tap_x, y0)
    draw.rect("NWell", x0 - 0.4, y0 - 0.4, tap_x + 1.4, pmos["top"] + 0.4)
    supply = (tap_x + 0.3, tap_x + 1.1)
    draw.vias(supply[0], pmos["top"] - 2.2, supply[1], pmos["top"] - 0.4, "Metal1", "Metal4")
    draw.rect("Metal4", supply[0], 0.0, supply[1], pmos["top"] - 0.4)

    # lg_b under the d1 strap on Metal1
    x = CONTROL_X["lg_b"]
    gy = pmos["gate"][1]
    turn = RESISTORS["r1"][4] + 1.5
    draw.rect("Metal2", x - 0.15, 0.0, x + 0.15, turn + 0.25)
    via1(draw, x, turn)
    draw.rect("Metal1", x - 0.15, turn - 0.25, x + 0.15, gy + 0.3)
    draw.rect("Metal1", pmos["bar"][1] - 0.1, gy - 0.3, x + 0.15, gy + 0.3)


def draw_low_gain_load(draw, mims, resistors):
    """CLG above the stage-3 row, with RLG, the switch and RHOLD under its lower edge.
    The switch's source goes to the bottom plate of decap1 (vss)."""
    clg, decap = mims["clg"], mims["decap1"]
    rlg_bottom, rlg_top = resistors["rlg"]
    hold_bottom, hold_top = resistors["rhold"]
    x0, y0 = MODE_DEVICES["swlg"]
    nmos = switch(draw, "nmos", SWITCH_LG, x0, y0, "outer")

    # d1 spur from the d1 wire to the top plate
    draw.rect("TopMetal1", WIRES["d1"][0], LG_SPUR[0], LG_BRIDGE[0] + 2.0, LG_SPUR[1])
    draw.vias(LG_BRIDGE[0], LG_SPUR[0], LG_BRIDGE[0] + 2.0, LG_SPUR[1], "Metal5", "TopMetal1")
    draw.rect("Metal5", LG_BRIDGE[0], LG_SPUR[0], LG_BRIDGE[1], LG_SPUR[1])
    draw.vias(LG_BRIDGE[1] - 2.0, LG_SPUR[0], LG_BRIDGE[1], LG_SPUR[1], "Metal5", "TopMetal1")
    draw.rect("TopMetal1", LG_BRIDGE[1] - 2.0, LG_SPUR[0], clg["top"][0] + 1.0, LG_SPUR[1])

    # lgm: bottom plate down to RLG
    stack = (rlg_top[0] + 1.0, clg["plate"][1] - 0.5, rlg_top[0] + 5.0, clg["plate"][1] + 1.5)
    draw.vias(*stack, "Metal1", "Metal5")
    draw.rect("Metal1", stack[0], rlg_top[1], stack[2], stack[1])

    # lgs: switch drains, RLG and RHOLD
    for index, xs in enumerate(nmos["strips"]):
        if index % 2 == 1:
            draw.rect("Metal1", xs - 0.08, nmos["top"] - 0.1, xs + 0.08, rlg_bottom[3])
    draw.rect("Metal1", rlg_bottom[2] - 0.5, hold_top[1], hold_top[2], rlg_bottom[3])

    # vss: sources, tie and RHOLD on a Metal2 bar into decap1's bottom plate
    bar = (y0 + 0.1, y0 + 0.7)
    for index, xs in enumerate(nmos["strips"]):
        if index % 2 == 0:
            pad_via(draw, xs, sum(bar) / 2)
    tap_x = nmos["strips"][-1] + 1.0
    wf = finger_geometry(SWITCH_LG)["wf"]
    draw.pcell("ptap1", {"w": "1u", "l": f"{wf:g}u"}, tap_x, y0)
    via1(draw, tap_x + 0.5, sum(bar) / 2)
    end = decap["plate"][0] + 3.5
    draw.rect("Metal2", x0 - 0.1, bar[0], end, bar[1])
    draw.vias(end - 2.0, bar[0] - 0.7, end, bar[1] + 0.7, "Metal2", "Metal5")
    foot = hold_bottom[1] - 0.5
    draw.rect("Metal1", hold_bottom[0], foot - 0.2, hold_bottom[2], hold_bottom[3])
    via1(draw, (hold_bottom[0] + hold_bottom[2]) / 2, foot)
    draw.rect("Metal2", hold_bottom[0], foot - 0.2, hold_bottom[2], bar[1])

    # lg to the gate bar
    gate_drop(draw, CONTROL_X["lg"], nmos)


def draw_stage3_switch(draw, resistors):
    """RL3LG and its pMOS right of Cb3's riser, from the d3 track to vdd."""
    l3s, d3 = resistors["rl3lg"]
    x0, y0 = MODE_DEVICES["swl3"]
    pmos = switch(draw, "pmos", SWITCH_L3, x0, y0, "outer")
    strips = pmos["strips"]

    # d3 track on to RL3LG's upper terminal
    draw.rect("Metal3", 213.0, 40.45, d3[2], 42.45)
    draw.rect("Metal1", d3[0], d3[1], d3[2], 42.3)
    draw.vias(d3[0], 40.6, d3[2], 42.3, "Metal1", "Metal3")

    # l3s: lower terminal and the drain strips on a Metal2 bar
    bar = (y0 + 0.15, y0 + 0.55)
    draw.rect("Metal1", l3s[0], bar[0] - 0.15, l3s[2], l3s[3])
    via1(draw, (l3s[0] + l3s[2]) / 2, sum(bar) / 2)
    draw.rect("Metal2", l3s[0], bar[0], strips[-2] + PAD, bar[1])
    for xs in strips[1::2]:
        pad_via(draw, xs, sum(bar) / 2)

    # sources and the well tie on a Metal1 bar above, down to the vdd rail on Metal4
    wf = finger_geometry(SWITCH_L3)["wf"]
    tap_x = strips[-1] + 0.9
    draw.pcell("ntap1", {"w": "1u", "l": f"{wf:g}u"}, tap_x, y0)
    draw.rect("NWell", x0 - 0.4, y0 - 0.4, tap_x + 1.4, pmos["top"] + 0.4)
    top = pmos["top"]
    for xs in strips[0::2]:
        draw.rect("Metal1", xs - 0.08, top - 0.1, xs + 0.08, top + 0.8)
    draw.rect("Metal1", strips[0] - 0.08, top + 0.3, tap_x + 0.8, top + 0.8)
    draw.rect("Metal1", tap_x + 0.2, top - 0.5, tap_x + 0.8, top + 0.8)
    supply = (tap_x + 0.3, tap_x + 1.1)
    draw.vias(supply[0], top - 2.2, supply[1], top - 0.4, "Metal1", "Metal4")
    draw.rect("Metal4", supply[0], 0.0, supply[1], top - 0.4)

    # lg_b from the strip to the gate bar
    gate_drop(draw, CONTROL_X["lg_b3"], pmos)


def draw_stage3_steal(draw, resistors):
    """XST3 and RST3 right of the stage-3 switch, from the ib3 track to the vss rail."""
    bottom, top = resistors["rst3"]
    x0, y0 = MODE_DEVICES["st3"]
    nmos = switch(draw, "nmos", STEAL_L3, x0, y0, "outer")
    ib3, node = nmos["strips"]

    # ib3 track on to the drain
    track = (43.05, 44.05)
    draw.rect("Metal2", BIAS_X["ib3"], track[0], ib3 + 0.35, track[1])
    draw.rect("Metal1", ib3 - 0.08, nmos["top"] - 0.1, ib3 + 0.08, sum(track) / 2 + 0.2)
    pad_via(draw, ib3, sum(track) / 2)

    # source over to RST3's upper terminal
    turn = (nmos["top"] + 0.7, nmos["top"] + 1.0)
    draw.rect("Metal1", node - 0.08, nmos["top"] - 0.1, node + 0.08, turn[1])
    draw.rect("Metal1", node - 0.08, turn[0], top[2], turn[1])
    draw.rect("Metal1", top[0], top[1], top[2], turn[1])

    # lower terminal and a tie down to the vss rail on Metal3
    strap = (bottom[0] - 0.25, bottom[2] + 0.25)
    foot = (bottom[1] - 1.4, bottom[1] - 0.4)
    draw.rect("Metal1", strap[0], foot[0], strap[1], bottom[3])
    draw.vias(strap[0], foot[0], strap[1], foot[1], "Metal1", "Metal3")
    draw.rect("Metal3", strap[0], 0.0, strap[1], foot[1])
    draw.pcell("ptap1", {"w": "1u", "l": "1u"}, strap[1] + 0.4, foot[0])
    draw.rect("Metal1", strap[1] - 0.1, foot[0] + 0.2, strap[1] + 1.2, foot[0] + 0.8)

    # lg from the strip to the gate bar
    gate_drop(draw, CONTROL_X["lg3"], nmos)


def draw_pull_down(draw, ib_x):
    """nMOS from an ib wire to vss, gate on en_b, with its own substrate tie."""
    en_x = ib_x - PULL_DOWN_EN
    nmos = switch(draw, "nmos", PULL_DOWN, ib_x - 2.9, RAIL_TOP + 2.0, "outer")
    source, drain = nmos["strips"]

    # drain to the ib wire
    pad_via(draw, drain, nmos["top"] - 0.45)
    draw.rect("Metal2", drain - PAD, nmos["top"] - 0.65, ib_x, nmos["top"] - 0.25)

    # gate to the en_b wire
    gy = nmos["gate"][1]
    draw.rect("Metal2", en_x - 0.15, 0.0, en_x + 0.15, gy + 0.3)
    via1(draw, en_x, gy)
    draw.rect("Metal1", en_x - 0.15, gy - 0.3, nmos["bar"][1], gy + 0.3)

    # source and tie to the vss rail
    tap = (ib_x - 6.2, nmos["top"] - 0.3)
    draw.pcell("ptap1", {"w": "1.5u", "l": "1u"}, *tap)
    draw.rect("Metal1", tap[0] + 0.3, tap[1] + 0.6, source + 0.08, tap[1] + 0.9)
    draw.rect("Metal1", source - 0.08, nmos["top"] - 0.1, source + 0.08, tap[1] + 0.9)
    draw.vias(tap[0], RAIL_TOP - 1.4, tap[0] + 1.5, RAIL_TOP - 0.1, "Metal1", "Metal3")
    draw.rect("Metal1", tap[0] + 0.3, RAIL_TOP - 0.2, tap[0] + 1.2, tap[1] + 0.5)

# ---- bias reference strip (cell bias_ref) on the axis

CORE_WIDTH, STRIP_HEIGHT = 250.0, 50.0
RAIL = 5.0

# pMOS rows, Activ from ROW_Y to ROW_Y + 10
ROW_Y = 20.0
UNIT_GAP = 0.3
UNIT_20 = {"w": "20u", "l": "1u", "ng": "2"}
UNIT_10 = {"w": "10u", "l": "1u", "ng": "1"}

# output pairs: first unit x, unit, units per output, wire x
OUTPUT_ROWS = [
    (2.5, UNIT_20, 11, 30.0),
    (87.0, UNIT_10, 11, 125.0),
    (176.5, UNIT_10, 17, 220.0),
]
MIRROR_X = 139.0
NWELL = (2.0, 17.56, 248.0, 32.44)
NTAP_X = (2.5, 247.5)
NTAP_Y = (17.8, 31.2)

# row metal, relative to ROW_Y
UPPER_BUS = (8.05, 8.55)
LOWER_BUS = (1.45, 1.95)
VDD_PADS = (4.5, 5.5)
VDD_BUS = (4.2, 5.8)
TOP_BAR = (10.18, 10.9)
TOP_BAR_METAL = (10.39, 10.69)
BOTTOM_BAR = (-0.9, -0.18)
BOTTOM_BAR_METAL = (-0.69, -0.39)

# nMOS core: MN2a, MN2b, MN1, MN2c, MN2d
CORE_Y = 10.0
CORE_UNIT = {"w": "4u", "l": "1u", "ng": "1"}
CORE_X = [140.0, 142.2, 144.4, 146.6, 148.8]
MN1 = 2
CORE_BAR = (14.18, 14.9)
NS_BUS, VGP_BUS, N1_BUS = 11.2, 12.3, 13.4

# start-up
STARTUP_UNIT = {"w": "2u", "l": "0.5u", "ng": "1"}
SENSE_X, INJECT_X, STARTUP_Y = 151.5, 153.6, 12.0
STB_LINE = (11.3, 11.6)
PULL_UNIT = {"w": "0.5u", "l": "10u", "ng": "1"}
PULL_X, PULL_Y = 157.0, 24.75

# reference resistor along x, substrate tie above it
RREF = {"w": "1u", "l": "19.5u", "b": "0"}
RREF_AT = (161.0, 6.0)
CORE_PTAP = (139.5, 8.0, 24.0)

# power straps, centre x
CORE_VSS = 162.2
VDD_STRAPS = [10.0, 40.0, 69.2, 100.0, 130.0, 151.0, 171.0, 195.0, 231.0, 245.4]
VSS_STRAPS = [20.0, 50.0, 95.0, 115.0, CORE_VSS, 205.0, 237.0]
STRAP = 2.0

# MIMs: x, y, w, l
XCGP = (138.4, 5.0, 40.0, 40.0)
XCGP_STRAPS = [151.0, 171.0]
DECAPS = [(2.0, 3.5, 64.8, 43.0), (71.6, 3.5, 64.8, 43.0), (183.0, 3.5, 60.0, 43.0)]
VDD_ISLANDS = [68.2, 244.4]
ISLAND = 2.0
VGP_ISLAND = (179.8, 29.64, 181.6, 31.44)

VIA = 0.19
STRIP_PAD = 0.29

# mode pins: two inverters a pin in the lower band at the left end, nMOS below, pMOS above
# (nMOS, pMOS) of the first and of the second inverter
PIN_INVERTERS = {
    "enable": ("en_b", "en", ({"w": "1u", "l": "0.13u", "ng": "1"}, {"w": "2u", "l": "0.13u", "ng": "1"}),
               ({"w": "2u", "l": "0.13u", "ng": "1"}, {"w": "4u", "l": "0.13u", "ng": "1"})),
    "low_gain": ("lg_b", "lg", ({"w": "1u", "l": "0.13u", "ng": "1"}, {"w": "2u", "l": "0.13u", "ng": "1"}),
                 ({"w": "2u", "l": "0.13u", "ng": "1"}, {"w": "4u", "l": "0.13u", "ng": "1"})),
    "fast_settle": ("fs_b", "fs", ({"w": "1u", "l": "0.13u", "ng": "1"}, {"w": "2u", "l": "0.13u", "ng": "1"}),
                    ({"w": "2u", "l": "0.13u", "ng": "1"}, {"w": "4u", "l": "0.13u", "ng": "1"})),
}
# x of each inverter pair, clear of the vdd strap at x = 10
PIN_COLUMNS = {"enable": (2.8, 4.8), "low_gain": (6.8, 11.2), "fast_settle": (13.2, 15.2)}
# y of each pin's Metal2 wire from the left edge
PIN_Y = {"enable": 8.3, "low_gain": 7.7, "fast_settle": 7.1}
INVERTER_N_Y, INVERTER_P_Y, INVERTER_GATE_Y = 7.0, 12.5, 10.7
PIN_PTAP = (2.0, 5.6, 17.5)

# control tracks on Metal1 in the upper band, and the x where each net drops to the halves
TRACK_Y = {"en_b": 33.2, "en": 34.0, "lg": 34.8, "lg_b": 35.6, "fs": 36.4, "fs_b": 37.2}
DROPS = {"en_b": [26.0, 121.0, 216.0], "fs_b": [32.0], "fs": [34.0], "lg_b": [92.3, 224.8], "lg": [148.3, 234.5]}

# power-down devices: lower left corners of their active areas
OFF_UNIT = {"w": "1u", "l": "0.13u", "ng": "1"}
OFF_VGP_UNIT = {"w": "8u", "l": "0.13u", "ng": "4"}
OFF_N1 = (158.0, 14.2)
OFF_STB = (164.5, 12.5)
OFF_VGP = (173.0, 27.0)
EN_B_RISER = 169.5
EN_RISER = 174.5


def unit_width(unit):
    return int(unit["ng"]) * 1.38 + 0.3


def mim_params(w, l):
    return {"w": f"{w:.2f}u", "l": f"{l:.2f}u"}


def inverter(draw, nparams, pparams, x):
    """An inverter column of the mode pins: nMOS below, pMOS above, gates joined in poly and
    contacted left of the devices. Returns the output's x."""
    n_top = INVERTER_N_Y + microns(nparams["w"])
    p_top = INVERTER_P_Y + microns(pparams["w"])
    draw.pcell("nmos", nparams, x, INVERTER_N_Y)
    draw.pcell("pmos", pparams, x, INVERTER_P_Y)
    geometry = finger_geometry(nparams)
    gate, half = x + geometry["gates"][0], geometry["l"] / 2
    source, drain = (x + xs for xs, _ in geometry["strips"])

    # gate
    y = INVERTER_GATE_Y
    draw.rect("GatPoly", gate - half, n_top, gate + half, INVERTER_P_Y)
    draw.rect("GatPoly", x - 0.75, y - 0.18, gate + half, y + 0.18)
    draw.rect("Cont", x - 0.58, y - 0.08, x - 0.42, y + 0.08)
    draw.rect("Metal1", x - 0.75, y - 0.7, x - 0.25, y + 0.2)

    # sources to the ties, drains joined
    draw.rect("Metal1", source - 0.08, PIN_PTAP[1] + 0.5, source + 0.08, INVERTER_N_Y + 0.1)
    draw.rect("Metal1", source - 0.08, p_top - 0.1, source + 0.08, NTAP_Y[0] + 0.5)
    draw.rect("Metal1", drain - 0.08, n_top - 0.1, drain + 0.08, INVERTER_P_Y + 0.1)
    return drain


class Bias:
    def __init__(self, layout):
        self.d = Drawing(layout, "bias_ref")
        self.cells = {}

    def device(self, name, params, x, y, rotation=0):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.d.layout.create_cell(name, "SG13_dev", params)
        self.d.place(self.cells[key], x, y, rotation)

    def cut(self, layer, x, y):
        self.d.rect(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def strip_via(self, x, y, y1=None, y2=None):
        """Via1 on a 0.16 um source/drain strip centred at x, on a wider Metal1 pad."""
        y1 = y - 0.24 if y1 is None else y1
        y2 = y + 0.24 if y2 is None else y2
        self.d.rect("Metal1", x - STRIP_PAD / 2, y1, x + STRIP_PAD / 2, y2)
        self.cut("Via1", x, y)

    def bar(self, x1, x2, poly, metal, gates):
        d = self.d
        d.rect("GatPoly", x1, poly[0], x2, poly[1])
        y = (poly[0] + poly[1]) / 2
        for x in gates:
            d.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        d.rect("Metal1", x1, metal[0], x2, metal[1])

    def pmos_row(self, x0, unit, roles):
        """pMOS units side by side. A role is 'dummy' or the bus ('upper', 'lower') its drain joins.
        Returns the x span of the gate bars and the drain strips by role."""
        d, width, fingers = self.d, unit_width(unit), int(unit["ng"])
        pitch = width + UNIT_GAP
        active, drains = [], {"upper": [], "lower": []}
        for index, role in enumerate(roles):
            u = x0 + index * pitch
            self.device("pmos", unit, u, ROW_Y)
            gates = [u + 0.84 + 1.38 * k for k in range(fingers)]
            for k in range(fingers + 1):
                x = u + 0.15 + 1.38 * k
                if role == "dummy" or k % 2 == 0:
                    self.strip_via(x, ROW_Y + 4.76, ROW_Y + VDD_PADS[0], ROW_Y + VDD_PADS[1])
                    self.cut("Via1", x, ROW_Y + 5.24)
                else:
                    bus = UPPER_BUS if role == "upper" else LOWER_BUS
                    self.strip_via(x, ROW_Y + sum(bus) / 2)
                    drains[role].append(x)
            if role == "dummy":
                # dummy gate to its own source strip, clear of the vgp bar
                self.bar(u + 0.25, u + width - 0.25, [ROW_Y + y for y in TOP_BAR], [ROW_Y + y for y in TOP_BAR_METAL], gates)
                d.rect("Metal1", u + 0.07, ROW_Y + 9.9, u + 0.4, ROW_Y + TOP_BAR_METAL[1])
            else:
                active.extend(gates)

        # vgp gate bars
        left, right = active[0] - 0.59, active[-1] + 0.59
        self.bar(left, right, [ROW_Y + y for y in TOP_BAR], [ROW_Y + y for y in TOP_BAR_METAL], active)
        self.bar(left, right, [ROW_Y + y for y in BOTTOM_BAR], [ROW_Y + y for y in BOTTOM_BAR_METAL], active)

        # buses and implant
        last = x0 + (len(roles) - 1) * pitch + width
        d.rect("Metal2", x0, ROW_Y + VDD_BUS[0], last, ROW_Y + VDD_BUS[1])
        # both drain buses span every active unit, so p and n see the same wire
        every = drains["upper"] + drains["lower"]
        for y1, y2 in (UPPER_BUS, LOWER_BUS):
            d.rect("Metal2", min(every) - 0.25, ROW_Y + y1, max(every) + 0.25, ROW_Y + y2)
        d.rect("pSD", x0 - 0.18, ROW_Y - 0.3, last + 0.18, ROW_Y + 10.3)
        return (left, right), drains

    def vgp_jumper(self, x1, x2):
        y = ROW_Y + sum(TOP_BAR_METAL) / 2
        self.cut("Via1", x1, y)
        self.cut("Via1", x2, y)
        self.d.rect("Metal2", x1 - 0.25, y - 0.25, x2 + 0.25, y + 0.25)

    def draw(self):
        d = self.d

        # rails and straps
        for y1, y2 in ((0.0, RAIL), (STRIP_HEIGHT - RAIL, STRIP_HEIGHT)):
            d.rect("Metal3", 0.0, y1, CORE_WIDTH, y2)
            d.rect("Metal4", 0.0, y1, CORE_WIDTH, y2)
        for x in VSS_STRAPS:
            d.rect("Metal3", x - STRAP / 2, 0.0, x + STRAP / 2, STRIP_HEIGHT)
        for x in VDD_STRAPS:
            d.rect("Metal4", x - STRAP / 2, 0.0, x + STRAP / 2, STRIP_HEIGHT)

        # output rows and their wires
        bars, spans = [], []
        for x0, unit, count, wire in OUTPUT_ROWS:
            roles = ["dummy"] + ["upper", "lower"] * count + ["dummy"]
            bars.append(self.pmos_row(x0, unit, roles)[0])
            spans.append((x0, x0 + len(roles) * (unit_width(unit) + UNIT_GAP)))
            d.rect("Metal2", wire - 0.5, ROW_Y + UPPER_BUS[0], wire + 0.5, STRIP_HEIGHT)
            d.rect("Metal2", wire - 0.5, 0.0, wire + 0.5, ROW_Y + LOWER_BUS[1])

        # mirror pair, MP1 drain on the lower bus, MP2 on the upper
        mirror, drains = self.pmos_row(MIRROR_X, UNIT_20, ["dummy", "lower", "upper", "dummy"])
        spans.append((MIRROR_X, MIRROR_X + 4 * (unit_width(UNIT_20) + UNIT_GAP)))

        # vgp along the rows
        self.vgp_jumper(bars[0][1] - 0.3, bars[1][0] + 0.3)
        self.vgp_jumper(bars[1][1] - 0.3, mirror[0] + 0.3)
        self.vgp_jumper(mirror[1] - 0.3, (VGP_ISLAND[0] + VGP_ISLAND[2]) / 2)

        # NWell and its taps
        d.rect("NWell", *NWELL)
        for y in NTAP_Y:
            self.device("ntap1", {"w": f"{NTAP_X[1] - NTAP_X[0]:.2f}u", "l": "1u"}, NTAP_X[0], y)

        # row buses and taps up to the vdd straps
        for x in VDD_STRAPS:
            if any(a < x - 0.5 and x + 0.5 < b for a, b in spans):
                d.vias(x - 0.5, ROW_Y + 4.3, x + 0.5, ROW_Y + 5.7, "Metal2", "Metal4")
            for y in NTAP_Y:
                d.vias(x - 0.5, y + 0.2, x + 0.5, y + 0.8, "Metal1", "Metal4")

        self.draw_core(drains["lower"][0], drains["upper"][0])
        self.draw_startup()
        self.draw_mims()
        self.draw_modes()
        return d.cell

    def draw_core(self, mp1_drain, mp2_drain):
        d = self.d
        top = CORE_Y + 4.0

        # MN1 and MN2a-d
        for index, u in enumerate(CORE_X):
            self.device("nmos", CORE_UNIT, u, CORE_Y)
            if index == MN1:
                d.rect("Metal1", u + 0.07, CORE_PTAP[1] + 0.5, u + 0.23, CORE_Y)
                self.strip_via(u + 1.53, N1_BUS)
            else:
                self.strip_via(u + 0.15, NS_BUS)
                self.strip_via(u + 1.53, VGP_BUS)

        # n1 gate bar, XSENSE included
        gates = [u + 0.84 for u in CORE_X] + [SENSE_X + 0.59]
        self.bar(CORE_X[0] + 0.25, SENSE_X + 0.93, CORE_BAR, (top + 0.39, top + 0.69), gates)
        link = CORE_X[MN1] + 0.84
        self.cut("Via1", link, top + 0.54)
        d.rect("Metal2", link - 0.25, N1_BUS - 0.17, link + 0.25, top + 0.79)

        # core buses
        d.rect("Metal2", CORE_X[0], NS_BUS - 0.17, CORE_X[-1] + 0.4, NS_BUS + 0.17)
        d.rect("Metal2", CORE_X[0] + 1.3, VGP_BUS - 0.17, INJECT_X + 1.3, VGP_BUS + 0.17)
        d.rect("Metal2", mp1_drain - 0.25, N1_BUS - 0.17, INJECT_X + 0.4, N1_BUS + 0.17)

        # n1 up to MP1, vgp up to the mirror bars on Metal3
        d.rect("Metal2", mp1_drain - 0.25, N1_BUS - 0.17, mp1_drain + 0.25, ROW_Y + LOWER_BUS[1])
        bottom_bar = ROW_Y + sum(BOTTOM_BAR_METAL) / 2
        self.cut("Via2", mp2_drain, VGP_BUS)
        d.rect("Metal3", mp2_drain - 0.25, VGP_BUS - 0.25, mp2_drain + 0.25, bottom_bar + 0.25)
        self.cut("Via2", mp2_drain, bottom_bar)
        self.cut("Via1", mp2_drain, bottom_bar)
        d.rect("Metal2", mp2_drain - 0.25, bottom_bar - 0.25, mp2_drain + 0.25, bottom_bar + 0.25)

        # MP2 diode
        top_bar = ROW_Y + sum(TOP_BAR_METAL) / 2
        self.cut("Via1", mp2_drain, top_bar)
        d.rect("Metal2", mp2_drain - 0.25, ROW_Y + UPPER_BUS[0], mp2_drain + 0.25, top_bar + 0.25)

        # substrate tie
        x, y, length = CORE_PTAP
        self.device("ptap1", {"w": f"{length:.2f}u", "l": "1u"}, x, y)
        d.vias(CORE_VSS - 0.5, y + 0.2, CORE_VSS + 0.5, y + 0.8, "Metal1", "Metal3")

        # reference resistor
        self.device("rppd", RREF, *RREF_AT, rotation=90)
        rx, ry = RREF_AT
        near = rx - 19.78
        self.cut("Via1", near, ry + 0.5)
        d.rect("Metal2", near - 0.25, ry + 0.26, near + 0.25, NS_BUS + 0.17)
        d.rect("Metal1", rx + 0.13, ry + 0.5, rx + 0.43, y + 0.5)

    def draw_startup(self):
        d = self.d

        # XSENSE and XINJ, stb line below them
        self.device("nmos", STARTUP_UNIT, SENSE_X, STARTUP_Y)
        self.device("nmos", STARTUP_UNIT, INJECT_X, STARTUP_Y)
        d.rect("Metal1", SENSE_X + 0.07, CORE_PTAP[1] + 0.5, SENSE_X + 0.23, STARTUP_Y)
        d.rect("Metal1", SENSE_X + 0.95, STB_LINE[0], SENSE_X + 1.11, STARTUP_Y)
        # XINJ's gate runs left on poly under its own source to the stb
        # contact, so its source strip drops on Metal1 to the tie like XSENSE's
        stb, tab = sum(STB_LINE) / 2, INJECT_X - 0.5
        d.rect("Metal1", SENSE_X + 0.95, STB_LINE[0], tab + 0.13, STB_LINE[1])
        d.rect("GatPoly", tab - 0.25, STB_LINE[0] - 0.2, INJECT_X + 0.84, STB_LINE[1] + 0.15)
        d.rect("GatPoly", INJECT_X + 0.34, STB_LINE[0] - 0.2, INJECT_X + 0.84, STARTUP_Y)
        d.rect("Cont", tab - 0.08, stb - 0.08, tab + 0.08, stb + 0.08)
        d.rect("Metal1", INJECT_X + 0.07, CORE_PTAP[1] + 0.5, INJECT_X + 0.23, STARTUP_Y)
        self.strip_via(INJECT_X + 1.03, VGP_BUS)

        # XPW
        self.device("pmos", PULL_UNIT, PULL_X, PULL_Y)
        d.rect("Metal2", MIRROR_X + 10.0, ROW_Y + VDD_BUS[0], PULL_X + 0.5, ROW_Y + VDD_BUS[1])
        self.strip_via(PULL_X + 0.15, PULL_Y + 0.25)
        drain = PULL_X + 10.53
        self.strip_via(drain, PULL_Y + 0.25)
        d.rect("Metal2", drain - 0.25, stb - 0.25, drain + 0.25, PULL_Y + 0.5)
        d.rect("Metal2", SENSE_X + 1.3, stb - 0.25, drain + 0.25, stb + 0.25)
        self.cut("Via1", SENSE_X + 1.5, stb)
        d.rect("GatPoly", CORE_VSS - 0.3, PULL_Y + 0.68, CORE_VSS + 0.3, PULL_Y + 1.6)
        d.rect("Cont", CORE_VSS - 0.08, PULL_Y + 1.22, CORE_VSS + 0.08, PULL_Y + 1.38)
        d.rect("Metal1", CORE_VSS - 0.3, PULL_Y + 1.0, CORE_VSS + 0.3, PULL_Y + 1.6)

    def draw_mims(self):
        d = self.d

        # XCGP, bottom plate on the vdd straps below it
        x, y, w, l = XCGP
        self.device("cmim", mim_params(w, l), x, y)
        for strap in XCGP_STRAPS:
            for y1 in (8.0, 38.0):
                d.vias(strap - 1.0, y1, strap + 1.0, y1 + 4.0, "Metal4", "Metal5")

        # XCGP top plate down to the vgp jumper
        x1, y1, x2, y2 = VGP_ISLAND
        d.vias(x1, y1, x2, y2, "Metal5", "TopMetal1")
        d.rect("TopMetal1", x + w - 0.9, y1, x2, y2)
        xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
        d.vias(xc - 0.4, yc - 0.4, xc + 0.4, yc + 0.4, "Metal2", "Metal5")

        # decoupling, bottom plates on the vss straps
        for x, y, w, l in DECAPS:
            self.device("cmim", mim_params(w, l), x, y)
            for strap in VSS_STRAPS:
                if x < strap < x + w:
                    for yc in (8.0, 42.0):
                        d.vias(strap - 0.5, yc - 0.5, strap + 0.5, yc + 0.5, "Metal3", "Metal5")

        # top plates to vdd islands beside them
        for x1 in VDD_ISLANDS:
            d.vias(x1, 5.5, x1 + ISLAND, 44.5, "Metal4", "Metal5")
            d.vias(x1, 5.5, x1 + ISLAND, 44.5, "Metal5", "TopMetal1")
        first, second, third = DECAPS
        y1, y2 = first[1] + 0.5, first[1] + first[3] - 0.5
        d.rect("TopMetal1", first[0] + first[2] - 1.0, y1, second[0] + 1.0, y2)
        d.rect("TopMetal1", third[0] + third[2] - 1.0, y1, VDD_ISLANDS[1] + ISLAND, y2)

    def draw_modes(self):
        outputs = self.draw_pins()
        self.draw_tracks(outputs)
        self.draw_power_down()

    def draw_pins(self):
        """Two inverters a pin; each output rises on Metal3 to its track. Returns the risers' x."""
        d = self.d
        outputs = {}
        for pin, (first_net, second_net, first, second) in PIN_INVERTERS.items():
            first_x, second_x = PIN_COLUMNS[pin]
            first_out = inverter(d, *first, first_x)
            second_out = inverter(d, *second, second_x)
            outputs[first_net], outputs[second_net] = first_out, second_out
            d.rect("Metal1", first_out - 0.08, INVERTER_GATE_Y - 0.15, second_x - 0.25, INVERTER_GATE_Y + 0.15)

            # pin wire from the left edge
            pad = first_x - 0.5
            y = PIN_Y[pin]
            d.rect("Metal2", 0.0, y - 0.15, pad + 0.15, y + 0.15)
            d.rect("Metal2", pad - 0.15, y - 0.15, pad + 0.15, INVERTER_GATE_Y - 0.3)
            self.cut("Via1", pad, INVERTER_GATE_Y - 0.5)

        # ties and the well over the pMOS, joined to the row's well and its tap
        x, y, length = PIN_PTAP
        self.device("ptap1", {"w": f"{length:.2f}u", "l": "1u"}, x, y)
        d.rect("Metal1", x + length - 0.5, y + 0.03, VSS_STRAPS[0] + 0.5, y + 0.97)
        d.vias(VSS_STRAPS[0] - 0.5, y + 0.1, VSS_STRAPS[0] + 0.5, y + 0.9, "Metal1", "Metal3")
        d.rect("NWell", x, INVERTER_P_Y - 0.6, max(max(PIN_COLUMNS.values())) + 1.4, NWELL[1] + 0.2)

        # risers to the upper band
        for net, xo in outputs.items():
            d.vias(xo - 0.24, INVERTER_GATE_Y + 0.6, xo + 0.24, INVERTER_GATE_Y + 1.08, "Metal1", "Metal3")
            d.rect("Metal3", xo - 0.21, INVERTER_GATE_Y + 0.6, xo + 0.21, TRACK_Y[net] + 0.3)
            d.vias(xo - 0.24, TRACK_Y[net] - 0.3, xo + 0.24, TRACK_Y[net] + 0.3, "Metal1", "Metal3")
        return outputs

    def draw_tracks(self, outputs):
        """Control tracks along the strip, dropping on Metal3 to both edges and on Metal2
        under the rails into the halves."""
        d = self.d
        risers = {"en_b": [EN_B_RISER], "en": [EN_RISER]}
        for net, y in TRACK_Y.items():
            drops = DROPS.get(net, [])
            end = max(drops + risers.get(net, [])) + 0.3
            d.rect("Metal1", outputs[net] - 0.24, y - 0.15, end, y + 0.15)
            for x in drops:
                d.vias(x - 0.3, y - 0.3, x + 0.3, y + 0.3, "Metal1", "Metal3")
                d.rect("Metal3", x - 0.21, RAIL + 0.3, x + 0.21, STRIP_HEIGHT - RAIL - 0.3)
                for y1 in (RAIL + 0.3, STRIP_HEIGHT - RAIL - 0.9):
                    d.vias(x - 0.3, y1, x + 0.3, y1 + 0.6, "Metal2", "Metal3")
                d.rect("Metal2", x - 0.15, 0.0, x + 0.15, RAIL + 0.9)
                d.rect("Metal2", x - 0.15, STRIP_HEIGHT - RAIL - 0.9, x + 0.15, STRIP_HEIGHT)

    def draw_power_down(self):
        """XOFFN1 and XOFFSTB beside the start-up, XOFFVGP in the row well, XPW's gate on en_b."""
        d = self.d
        n1 = switch(d, "nmos", OFF_UNIT, *OFF_N1, "inner")
        stb = switch(d, "nmos", OFF_UNIT, *OFF_STB, "inner")
        vgp = switch(d, "pmos", OFF_VGP_UNIT, *OFF_VGP, "outer")
        ptap_top = CORE_PTAP[1] + 0.9
        line = (n1["top"] + BAR_M1[0], n1["top"] + BAR_M1[1])

        # en_b from its track down to the three gates
        x = EN_B_RISER
        d.rect("Metal3", x - 0.21, line[0], x + 0.21, TRACK_Y["en_b"] + 0.3)
        for y1, y2 in (line, (PULL_Y + 1.0, PULL_Y + 1.6), (TRACK_Y["en_b"] - 0.3, TRACK_Y["en_b"] + 0.3)):
            d.vias(x - 0.3, y1, x + 0.3, y2, "Metal1", "Metal3")
        d.rect("Metal1", n1["bar"][0], line[0], x + 0.3, line[1])
        d.rect("Metal1", CORE_VSS - 0.3, PULL_Y + 1.0, x + 0.3, PULL_Y + 1.6)
        gx = stb["gate"][0]
        d.rect("Metal1", gx - 0.155, stb["top"] + 0.8, gx + 0.155, line[0] + 0.1)

        # n1 and stb drains, sources to the core's tie
        source, drain = n1["strips"]
        pad_via(d, drain, n1["top"] - 0.75)
        d.rect("Metal2", drain - PAD, N1_BUS - 0.17, drain + PAD, n1["top"] - 0.55)
        d.rect("Metal2", INJECT_X + 0.4, N1_BUS - 0.17, drain + PAD, N1_BUS + 0.17)
        d.rect("Metal1", source - 0.08, ptap_top - 0.1, source + 0.08, n1["top"] - 0.9)
        source, drain = stb["strips"]
        pad_via(d, drain, stb["top"] - 0.75)
        d.rect("Metal2", drain - PAD, STB_LINE[0] - 0.1, drain + PAD, stb["top"] - 0.55)
        d.rect("Metal1", source - 0.08, ptap_top - 0.6, source + 0.08, stb["top"] - 0.9)
        d.rect("Metal1", CORE_PTAP[0] + CORE_PTAP[2] - 0.3, ptap_top - 0.6, source + 0.08, ptap_top)

        # XOFFVGP: sources to the row's tap, drains to the vgp jumper, gate to en
        for source in vgp["strips"][0::2]:
            d.rect("Metal1", source - 0.08, vgp["top"] - 0.1, source + 0.08, NTAP_Y[1] + 0.3)
        for drain in vgp["strips"][1::2]:
            pad_via(d, drain, vgp["top"] - 0.5)
            d.rect("Metal2", drain - PAD, vgp["top"] - 0.7, drain + PAD, ROW_Y + sum(TOP_BAR_METAL) / 2 + 0.1)
        x = EN_RISER
        gy = vgp["gate"][1]
        d.rect("Metal1", vgp["bar"][0], gy - 0.3, x + 0.3, gy + 0.3)
        d.vias(x - 0.3, gy - 0.3, x + 0.3, gy + 0.3, "Metal1", "Metal3")
        d.rect("Metal3", x - 0.21, gy - 0.3, x + 0.21, TRACK_Y["en"] + 0.3)
        d.vias(x - 0.3, TRACK_Y["en"] - 0.3, x + 0.3, TRACK_Y["en"] + 0.3, "Metal1", "Metal3")


def draw_bias(layout):
    return Bias(layout).draw()

# ---- core: P half above the strip, N half mirrored below it

CORE_PORTS = {"in": "in", "out": "out", "d1": "d1", "d2": "d2"}
OUTPUT = "build/gds/touwave_core.gds"


def draw_core(layout):
    core = Drawing(layout, "touwave_core")
    half = draw_half(layout)
    strip = draw_bias(layout)
    core.place(strip, 0.0, HALF_HEIGHT)
    core.place(half, 0.0, HALF_HEIGHT + STRIP_HEIGHT)
    core.place(half, 0.0, HALF_HEIGHT, mirror=True)

    # ports, named as in the schematic
    top = HALF_HEIGHT + STRIP_HEIGHT
    for name, (layer, x, y) in port_labels().items():
        if name in CORE_PORTS:
            core.label(layer, f"{CORE_PORTS[name]}p", x, top + y)
            core.label(layer, f"{CORE_PORTS[name]}n", x, HALF_HEIGHT - y)
    for pin, y in PIN_Y.items():
        core.label("Metal2", pin, 0.3, HALF_HEIGHT + y)
    core.label("Metal4", "vdd", CORE_WIDTH / 2, HALF_HEIGHT + RAIL / 2)
    core.label("Metal3", "vss", CORE_WIDTH / 2, HALF_HEIGHT + RAIL / 2)
    return core.cell


def main():
    layout = new_layout()
    draw_core(layout)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"wrote {OUTPUT}")


main()
