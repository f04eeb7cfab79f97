#!/usr/bin/env python3
"""Measure the LU.b tie distance and the wide-metal spacing of an IHP SG13G2 layout."""

import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)

TIE_REACH_UM = 20.0
DISC_SIDES = 256
SEARCH_UM = 20.0
NONE_FOUND_UM = 1000.0

# width above, run above, least space (um)
Rule = namedtuple("Rule", "width run space")
METAL1_RULES = {"e": Rule(0.3, 1.0, 0.22), "f": Rule(10.0, 10.0, 0.6)}
METALN_RULES = {"e": Rule(0.39, 1.0, 0.24), "f": Rule(10.0, 10.0, 0.6)}
METALS = {
    "metal1": ((8, 0), METAL1_RULES),
    "metal2": ((10, 0), METALN_RULES),
    "metal3": ((30, 0), METALN_RULES),
    "metal4": ((50, 0), METALN_RULES),
    "metal5": ((67, 0), METALN_RULES),
    "topmetal2": ((134, 0), {"br": Rule(5.0, 50.0, 5.0)}),
}

HELP = f"""\
figures, one per line as 'name = number':
  netlist_ports           ports of --netlist, all labelled in the cell (with --netlist)
  lu_b_nplus_areas        N+ active areas outside NWell (merged polygons)
  lu_b_ties               substrate ties (Activ under pSD, outside NWell)
  lu_b_max_um             greatest distance from any N+ point to its nearest tie,
                          'inf' when there is no tie, left out when there is no N+
  lu_b_errors             N+ areas with some point beyond {TIE_REACH_UM:g} um of a tie
  LAYER_RULE_violations   wide-metal space errors (M1.e/f, Mn.e/f, TM2.bR)
  LAYER_wide_space_min_um least space beside a wide line over a long enough run
                          (rule e, or bR on topmetal2), {NONE_FOUND_UM:g} when nothing
                          lies within {SEARCH_UM:g} um
"""


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != b"\x00\x06\x00\x02":
            raise LayoutError(f"{path}: not a GDS file")

    # reading
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(", in file")[0]
        raise LayoutError(f"{path}: unreadable GDS ({reason})")

    # cell choice
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"{path}: no top cell")
        if len(tops) > 1:
            names = ", ".join(top.name for top in tops)
            raise LayoutError(f"{path}: several top cells ({names}), pick one with --cell")
        cell = tops[0]

    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# LU.b

def disc(radius):
    # Vertices sit a little outside the circle so that the polygon errs
    # as much inside as outside it (under 1 nm at 20 um).
    vertex = radius * 2 / (1 + math.cos(math.pi / DISC_SIDES))
    angles = (2 * math.pi * k / DISC_SIDES for k in range(DISC_SIDES))
    return db.Polygon([db.Point(round(vertex * math.cos(a)), round(vertex * math.sin(a))) for a in angles])


def uncovered(area, ties, radius):
    # Sweep the disc along each tie edge instead of taking the Minkowski sum
    # of whole ties, which is far slower on large ties such as guard rings.
    near = ties.interacting(area.extents(round(radius)))
    pen = db.Region(disc(radius))
    reach = near.dup()
    for edge in near.edges().each():
        reach += pen.minkowski_sum(edge)
    return area - reach


def farthest(nplus, ties, step):
    # Each round carries on with only the N+ still uncovered, because large
    # discs over the whole layout make the booleans slow.

    # doubling, in database units
    low, high, rest = 0, step, nplus
    remaining = uncovered(rest, ties, high)
    while not remaining.is_empty():
        low, high, rest = high, 2 * high, remaining
        remaining = uncovered(rest, ties, high)

    # bisection
    while high - low > 1:
        middle = (low + high) // 2
        remaining = uncovered(rest, ties, middle)
        if remaining.is_empty():
            high = middle
        else:
            low, rest = middle, remaining
    return high


def latchup(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = (activ - psd - nwell).merged()
    ties = (activ & psd) - nwell
    figures = {"lu_b_nplus_areas": nplus.count(), "lu_b_ties": ties.count()}

    if nplus.is_empty():
        figures["lu_b_errors"] = 0
        return figures
    if ties.is_empty():
        figures["lu_b_max_um"] = math.inf
        figures["lu_b_errors"] = nplus.count()
        return figures

    distance = farthest(nplus, ties, round(1 / layout.dbu))
    figures["lu_b_max_um"] = distance * layout.dbu

    limit = round(TIE_REACH_UM / layout.dbu)
    beyond = uncovered(nplus, ties, limit) if distance > limit else db.Region()
    figures["lu_b_errors"] = nplus.overlapping(beyond).count()
    return figures


# Wide-metal spacing

def wide_spaces(metal, wide_source, rule, space, dbu):
    half = round(rule.width / 2 / dbu)
    wide = wide_source.sized(-half).sized(half)

    # Shielding stays off because with it KLayout hides the space between two
    # wide lines (each wide edge sits on its own metal edge). A space between
    # two wide lines then comes out twice, mirrored, so we keep one of each.
    run = round(rule.run / dbu) + 1
    pairs = metal.separation_check(wide, round(space / dbu), min_projection=run, shielded=False)
    spaces = {}
    for pair in pairs.each():
        edges = sorted((edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in (pair.first, pair.second))
        spaces[tuple(edges)] = pair.distance() * dbu
    return list(spaces.values())


def spacing(layout, cell):
    figures = {}
    for name, (layer, rules) in METALS.items():
        # rule counts
        metal = region(layout, cell, layer)
        wide_source = metal - region(layout, cell, IND) if name == "topmetal2" else metal
        for rule_name, rule in rules.items():
            violations = wide_spaces(metal, wide_source, rule, rule.space, layout.dbu)
            figures[f"{name}_{rule_name}_violations"] = len(violations)

        # least space, widening the search
        narrowest = min(rules.values(), key=lambda candidate: candidate.width)
        reach = 2 * max(rule.space for rule in rules.values())
        found = wide_spaces(metal, wide_source, narrowest, reach, layout.dbu)
        while not found and reach < SEARCH_UM:
            reach = min(2 * reach, SEARCH_UM)
            found = wide_spaces(metal, wide_source, narrowest, reach, layout.dbu)
        figures[f"{name}_wide_space_min_um"] = min(found, default=NONE_FOUND_UM)
    return figures


# Same cell as the extraction

def port_labels(layout, cell):
    """Texts on the pin-label datatype (25) of any layer, in the cell itself."""
    names = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 25:
            names.update(shape.text_string for shape in cell.shapes(index).each() if shape.is_text())
    return names


def netlist_ports(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such netlist")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell_name:
            return {word for word in words[2:] if "=" not in word}
    raise LayoutError(f"{path}: no subcircuit {cell_name}")


def same_cell(layout, cell, netlist):
    # The measured GDS must be the cell that was extracted, so its port labels
    # and the netlist's ports have to agree.
    labels, ports = port_labels(layout, cell), netlist_ports(netlist, cell.name)
    if labels != ports:
        raise LayoutError(f"cell {cell.name}: labels {sorted(labels)} differ from the "
                          f"ports {sorted(ports)} of {netlist}")
    return {"netlist_ports": len(ports)}


def measure(path, cell_name=None, netlist=None):
    layout, cell = load(path, cell_name)
    checked = same_cell(layout, cell, netlist) if netlist else {}
    return {**checked, **latchup(layout, cell), **spacing(layout, cell)}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules of an IHP SG13G2 GDS.",
        epilog=HELP,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    parser.add_argument("gds", help="layout to measure")
    parser.add_argument("--cell", help="cell to measure (default: the single top cell)")
    parser.add_argument("--netlist", help="extracted SPICE netlist of the same cell, whose "
                        "ports must equal the cell's port labels")
    arguments = parser.parse_args(argv)

    try:
        figures = measure(arguments.gds, arguments.cell, arguments.netlist)
    except LayoutError as error:
        sys.exit(f"rules.py: {error}")

    if "lu_b_max_um" not in figures:
        print("rules.py: no N+ active area outside NWell, so no LU.b distance", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
