"""Tests of layout/rules.py on small layouts drawn on the fly."""

import itertools
import json
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

LAYOUT = Path(__file__).resolve().parents[1] / "layout"
sys.path.insert(0, str(LAYOUT))
import rules  # noqa: E402

SCRIPT = LAYOUT / "rules.py"

# Layers and rule values are typed in again here, so that a slip in rules.py
# shows up as a failure instead of being copied into the expectation.
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# layer, rule, width above, run above, least space, narrow neighbour, probe space (um)
SPACING_RULES = [
    ("metal1", "e", 0.3, 1.0, 0.22, 0.16, 0.2),
    ("metal1", "f", 10.0, 10.0, 0.6, 0.16, 0.5),
    *[(name, "e", 0.39, 1.0, 0.24, 0.2, 0.2) for name in ("metal2", "metal3", "metal4", "metal5")],
    *[(name, "f", 10.0, 10.0, 0.6, 0.2, 0.5) for name in ("metal2", "metal3", "metal4", "metal5")],
    ("topmetal2", "br", 5.0, 50.0, 5.0, 2.0, 4.0),
]
VIOLATION_NAMES = [f"{layer}_{rule}_violations" for layer, rule, *_ in SPACING_RULES]

FIGURE_NAMES = ["lu_b_nplus_areas", "lu_b_ties", "lu_b_max_um", "lu_b_errors"]
for layer in METALS:
    FIGURE_NAMES += [f"{layer}_{rule}_violations" for name, rule, *_ in SPACING_RULES if name == layer]
    FIGURE_NAMES.append(f"{layer}_wide_space_min_um")

counter = itertools.count()


# Drawing helpers

def write(tmp_path, shapes, cells=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, box in shapes.get(name, []) if isinstance(shapes, dict) else shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / f"case{next(counter)}.gds"
    layout.write(str(path))
    return path


def measure(tmp_path, shapes):
    return rules.measure(write(tmp_path, shapes))


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def corner_area(distance):
    # N+ square whose far corner lies at the given distance from (0, 0), on a 3-4-5 diagonal
    x, y = 0.6 * distance, 0.8 * distance
    return nplus(x - 2, y - 2, x, y)


ORIGIN_TIE = tie(-1, -1, 0, 0)


# LU.b

@pytest.mark.parametrize("distance, errors", [(19.9, 0), (20.1, 1)])
def test_tie_distance_is_euclidean_to_far_corner(tmp_path, distance, errors):
    figures = measure(tmp_path, ORIGIN_TIE + corner_area(distance))
    assert figures["lu_b_max_um"] == pytest.approx(distance, abs=0.005)
    assert figures["lu_b_errors"] == errors
    assert figures["lu_b_nplus_areas"] == 1
    assert figures["lu_b_ties"] == 1


@pytest.mark.parametrize("length, errors", [(19.4, 0), (19.6, 1)])
def test_strip_running_away_from_tie_reads_its_far_end(tmp_path, length, errors):
    figures = measure(tmp_path, tie(-1.5, 0, -0.5, 1) + nplus(0, 0, length, 1))
    assert figures["lu_b_max_um"] == pytest.approx(length + 0.5, abs=0.005)
    assert figures["lu_b_errors"] == errors


def test_nplus_inside_nwell_is_ignored(tmp_path):
    far_area = nplus(50, 0, 52, 2)
    inside = measure(tmp_path, ORIGIN_TIE + corner_area(10) + far_area + [(NWELL, (45, -5, 60, 10))])
    assert inside["lu_b_max_um"] == pytest.approx(10, abs=0.005)
    assert inside["lu_b_errors"] == 0
    assert inside["lu_b_nplus_areas"] == 1

    outside = measure(tmp_path, ORIGIN_TIE + corner_area(10) + far_area)
    assert outside["lu_b_max_um"] == pytest.approx(52.038, abs=0.005)
    assert outside["lu_b_errors"] == 1


def test_nplus_partly_inside_nwell_counts_its_outer_part(tmp_path):
    shapes = tie(-1.5, 0, -0.5, 1) + nplus(0, 0, 40, 1) + [(NWELL, (19.4, -5, 50, 5))]
    figures = measure(tmp_path, shapes)
    assert figures["lu_b_max_um"] == pytest.approx(19.9, abs=0.005)
    assert figures["lu_b_errors"] == 0


def test_tie_inside_nwell_is_no_tie(tmp_path):
    shapes = tie(-15, 0, -14, 1) + nplus(0, 0, 1, 1) + tie(-3, 0, -2, 1)
    near = measure(tmp_path, shapes)
    assert near["lu_b_max_um"] == pytest.approx(3, abs=0.005)
    assert near["lu_b_ties"] == 2

    walled = measure(tmp_path, shapes + [(NWELL, (-4, -1, -1, 2))])
    assert walled["lu_b_max_um"] == pytest.approx(15, abs=0.005)
    assert walled["lu_b_ties"] == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_nearest_of_two_ties_counts(tmp_path, reverse):
    ties = [tie(-5, 0, -4, 1), tie(12, 0, 13, 1)]
    if reverse:
        ties.reverse()
    figures = measure(tmp_path, ties[0] + nplus(0, 0, 1, 1) + ties[1])
    assert figures["lu_b_max_um"] == pytest.approx(5, abs=0.005)
    assert figures["lu_b_ties"] == 2


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_two_areas_counts(tmp_path, reverse):
    areas = [corner_area(8), corner_area(25)]
    if reverse:
        areas.reverse()
    figures = measure(tmp_path, areas[0] + ORIGIN_TIE + areas[1])
    assert figures["lu_b_max_um"] == pytest.approx(25, abs=0.005)
    assert figures["lu_b_errors"] == 1
    assert figures["lu_b_nplus_areas"] == 2


def test_every_far_area_is_an_error(tmp_path):
    figures = measure(tmp_path, ORIGIN_TIE + corner_area(21) + corner_area(30) + corner_area(5))
    assert figures["lu_b_errors"] == 2
    assert figures["lu_b_max_um"] == pytest.approx(30, abs=0.005)


def test_overlapping_shapes_make_one_area(tmp_path):
    figures = measure(tmp_path, ORIGIN_TIE + nplus(30, 0, 32, 2) + nplus(31, 1, 33, 3))
    assert figures["lu_b_nplus_areas"] == 1
    assert figures["lu_b_errors"] == 1
    assert figures["lu_b_max_um"] == pytest.approx(33.136, abs=0.005)


def test_butted_tie_measures_from_shared_edge(tmp_path):
    shapes = [(ACTIV, (-1, 0, 10, 1)), (PSD, (-1.2, -0.2, 0, 1.2))]
    figures = measure(tmp_path, shapes)
    assert figures["lu_b_max_um"] == pytest.approx(10, abs=0.005)
    assert (figures["lu_b_nplus_areas"], figures["lu_b_ties"]) == (1, 1)


def test_guard_ring_reaches_inward(tmp_path):
    # the farthest point is the middle of the area, not one of its corners
    ring = tie(0, 0, 40, 1) + tie(0, 39, 40, 40) + tie(0, 1, 1, 39) + tie(39, 1, 40, 39)
    figures = measure(tmp_path, ring + nplus(19, 19, 21, 21))
    assert figures["lu_b_max_um"] == pytest.approx(19, abs=0.005)
    assert figures["lu_b_ties"] == 1


def test_no_tie_reads_infinite(tmp_path):
    figures = measure(tmp_path, corner_area(5))
    assert figures["lu_b_max_um"] == float("inf")
    assert figures["lu_b_errors"] == 1


def test_no_nplus_gives_no_distance(tmp_path):
    figures = measure(tmp_path, ORIGIN_TIE)
    assert "lu_b_max_um" not in figures
    assert figures["lu_b_errors"] == 0
    assert figures["lu_b_nplus_areas"] == 0


# Wide-metal spacing

def line_pair(layer, width, space, run, neighbour, length):
    # wide line at x = 0, neighbour to its right along the first `run` um
    return [
        (METALS[layer], (0, 0, width, length)),
        (METALS[layer], (width + space, 0, width + space + neighbour, run)),
    ]


def spacing_cases():
    for layer, rule, width, run, space, neighbour, probe in SPACING_RULES:
        wide = width + 0.01
        long_run = run + 0.1
        cases = [
            ("space inside", wide, space - 0.001, long_run, 1),
            ("space at rule", wide, space, long_run, 0),
            ("space outside", wide, space + 0.001, long_run, 0),
            ("width below", width - 0.01, probe, long_run, 0),
            ("width at", width, probe, long_run, 0),
            ("width above", wide, probe, long_run, 1),
            ("run below", wide, probe, run - 0.1, 0),
            ("run at", wide, probe, run, 0),
            ("run above", wide, probe, long_run, 1),
        ]
        for label, line_width, line_space, line_run, count in cases:
            values = (layer, rule, line_width, line_space, line_run, neighbour, count)
            yield pytest.param(*values, id=f"{layer}.{rule} {label}")


@pytest.mark.parametrize("layer, rule, width, space, run, neighbour, count", list(spacing_cases()))
def test_spacing_rule_edges(tmp_path, layer, rule, width, space, run, neighbour, count):
    length = 3 * run + 5
    figures = measure(tmp_path, line_pair(layer, width, space, run, neighbour, length))
    expected = {name: 0 for name in VIOLATION_NAMES}
    expected[f"{layer}_{rule}_violations"] = count
    assert {name: figures[name] for name in VIOLATION_NAMES} == expected


@pytest.mark.parametrize("reverse", [False, True])
def test_smaller_of_two_spaces_is_reported(tmp_path, reverse):
    lines = [(METALS["metal1"], (-0.46, 0, -0.3, 5)), (METALS["metal1"], (0.56, 0, 0.72, 5))]
    if reverse:
        lines.reverse()
    figures = measure(tmp_path, lines[:1] + [(METALS["metal1"], (0, 0, 0.31, 5))] + lines[1:])
    assert figures["metal1_wide_space_min_um"] == pytest.approx(0.25, abs=0.0005)
    assert figures["metal1_e_violations"] == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_two_violations_on_both_sides(tmp_path, reverse):
    lines = [(METALS["metal3"], (-0.41, 0, -0.21, 5)), (METALS["metal3"], (0.62, 0, 0.82, 5))]
    if reverse:
        lines.reverse()
    figures = measure(tmp_path, lines[:1] + [(METALS["metal3"], (0, 0, 0.4, 5))] + lines[1:])
    assert figures["metal3_e_violations"] == 2
    assert figures["metal3_wide_space_min_um"] == pytest.approx(0.21, abs=0.0005)


def test_two_wide_lines_count_once(tmp_path):
    shapes = [(METALS["metal1"], (0, 0, 0.31, 5)), (METALS["metal1"], (0.52, 0, 0.83, 5))]
    figures = measure(tmp_path, shapes)
    assert figures["metal1_e_violations"] == 1
    assert figures["metal1_wide_space_min_um"] == pytest.approx(0.21, abs=0.0005)


def test_notch_beside_wide_arm_counts(tmp_path):
    metal = METALS["metal2"]
    shapes = [(metal, (0, 0, 0.4, 5)), (metal, (0, 0, 1, 0.4)), (metal, (0.63, 0, 1, 5))]
    assert measure(tmp_path, shapes)["metal2_e_violations"] == 1


def test_inductor_line_is_not_wide(tmp_path):
    shapes = line_pair("topmetal2", 6, 4, 60, 2, 80)
    assert measure(tmp_path, shapes)["topmetal2_br_violations"] == 1
    covered = measure(tmp_path, shapes + [(IND, (-1, -1, 7, 81))])
    assert covered["topmetal2_br_violations"] == 0
    neighbour_covered = measure(tmp_path, shapes + [(IND, (9, -1, 13, 61))])
    assert neighbour_covered["topmetal2_br_violations"] == 1


@pytest.mark.parametrize(
    "width, space, run, reading",
    [
        (0.31, 0.5, 1.1, 0.5),
        (0.31, 0.5, 0.9, 1000),
        (0.29, 0.5, 1.1, 1000),
        (0.31, 15, 5, 15),
        (0.31, 25, 5, 1000),
    ],
)
def test_least_space_reading(tmp_path, width, space, run, reading):
    figures = measure(tmp_path, line_pair("metal1", width, space, run, 0.16, 10))
    assert figures["metal1_wide_space_min_um"] == pytest.approx(reading, abs=0.0005)
    assert figures["metal2_wide_space_min_um"] == 1000


def test_named_cell_is_measured(tmp_path):
    shapes = {"near": ORIGIN_TIE + corner_area(5), "far": ORIGIN_TIE + corner_area(30)}
    path = write(tmp_path, shapes, ("near", "far"))
    assert rules.measure(path, "near")["lu_b_max_um"] == pytest.approx(5, abs=0.005)
    assert rules.measure(path, "far")["lu_b_max_um"] == pytest.approx(30, abs=0.005)


def test_values_match_kit():
    table = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / (
        "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    )
    assert table.is_file(), f"the kit's rule table {table} is missing"
    kit = json.loads(table.read_text())["drc_rules"]
    assert kit["LU_b"] == 20.0
    for layer, rule, width, run, space, *_ in SPACING_RULES:
        key = {"metal1": "M1_", "topmetal2": "TM2_"}.get(layer, "Mn_") + rule.replace("br", "bR")
        assert (kit[key + "_w"], kit[key + "_cr"], kit[key]) == (width, run, space)


# Same cell as the extraction

def labelled(tmp_path, names):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    for layer, box in ORIGIN_TIE + corner_area(5):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for index, name in enumerate(names):
        cell.shapes(layout.layer(8, 25)).insert(db.DText(name, index, 0))
    path = tmp_path / f"labelled{next(counter)}.gds"
    layout.write(str(path))
    return path


def netlist(tmp_path, text):
    path = tmp_path / f"core{next(counter)}.spice"
    path.write_text(text)
    return path


def test_netlist_ports_equal_labels(tmp_path):
    spice = netlist(tmp_path, "* extracted\n.subckt core inp outp vss\nC1 inp vss 1f\n.ends core\n")
    figures = rules.measure(labelled(tmp_path, ["inp", "outp", "vss"]), netlist=spice)
    assert figures["netlist_ports"] == 3


@pytest.mark.parametrize("labels, text, message", [
    (["inp", "vss"], ".subckt core inp outp vss\n.ends\n", "differ from the ports"),
    (["inp", "outp", "vdd", "vss"], ".subckt core inp outp vss\n.ends\n", "differ from the ports"),
    (["inp", "outp", "vss"], ".subckt other inp outp vss\n.ends\n", "no subcircuit core"),
])
def test_netlist_of_another_cell_fails(tmp_path, labels, text, message):
    with pytest.raises(rules.LayoutError, match=message):
        rules.measure(labelled(tmp_path, labels), netlist=netlist(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(rules.LayoutError, match="no such netlist"):
        rules.measure(labelled(tmp_path, ["inp"]), netlist=tmp_path / "absent.spice")


# Command line

def run(*arguments):
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def test_command_prints_every_figure(tmp_path):
    shapes = ORIGIN_TIE + corner_area(19.9) + line_pair("metal1", 0.31, 0.219, 1.1, 0.16, 5)
    result = run(write(tmp_path, shapes))
    assert result.returncode == 0
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in lines)
    figures = dict(line.split(" = ") for line in lines)
    assert list(figures) == FIGURE_NAMES
    assert float(figures["lu_b_max_um"]) == pytest.approx(19.9, abs=0.005)
    assert figures["lu_b_errors"] == "0"
    assert figures["metal1_e_violations"] == "1"
    assert figures["metal1_wide_space_min_um"] == "0.219"
    assert figures["topmetal2_wide_space_min_um"] == "1000.000"


def failure_cases(tmp_path):
    good = write(tmp_path, ORIGIN_TIE + corner_area(5))
    data = good.read_bytes()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[: len(data) // 2])
    text = tmp_path / "notes.gds"
    text.write_text("HEADER 600\n")
    return {
        "missing": ([tmp_path / "absent.gds"], "no such file"),
        "garbled": ([garbled], "not a GDS file"),
        "text": ([text], "not a GDS file"),
        "cut": ([cut], "unreadable GDS"),
        "no cell named": ([good, "--cell", "nothing"], "no cell named nothing"),
        "several tops": ([write(tmp_path, {}, ("left", "right"))], "several top cells"),
        "no top": ([write(tmp_path, [], ())], "no top cell"),
        "empty": ([write(tmp_path, [])], "holds no shapes"),
    }


def test_failures_are_plain_and_print_no_figure(tmp_path):
    for label, (arguments, message) in failure_cases(tmp_path).items():
        result = run(*arguments)
        assert result.returncode != 0, label
        assert result.stdout == "", label
        assert len(result.stderr.splitlines()) == 1, label
        assert message in result.stderr, label
