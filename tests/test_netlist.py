"""Flattening a core netlist and grouping its noise sources by net."""

import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure.netlist import flatten, read_subcircuits

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import post_noise  # noqa: E402


def test_schematic_nets_named_as_extracted():
    elements = flatten(read_subcircuits(CASES / "core_schematic.spice"), "touwave_core")
    by_path = {element.path: element for element in elements}
    assert by_path["xhp.xm1a"].nets == ["d1p", "xhp_g1", "vss", "vss"]
    assert by_path["xhp.xm1a"].params["ng"] == "5"
    assert by_path["xo1p"].params["ng"] == "2"
    assert len(elements) == 6


@pytest.mark.parametrize("case", ["core_schematic.spice", "core_extracted.spice"])
def test_groups_by_net(case):
    groups = post_noise.core_groups(CASES / case)
    assert sorted(groups.values()).count("m1") == (1 if "schematic" in case else 2)
    assert sorted(groups.values()).count("rf") == 1
    assert sorted(groups.values()).count("bias") == 3
    assert "tank" not in groups.values()


def test_group_of_names():
    groups = post_noise.core_groups(CASES / "core_extracted.spice")
    assert post_noise.group_of("n.xcore.x1.nsg13_lv_nmos", groups) == "m1"
    assert post_noise.group_of("n.xcore.x2.nr1", groups) == "rf"
    assert post_noise.group_of("n.xtanks.xl1p.r1", groups) == "tank"
    assert post_noise.group_of("n.xload.xswpa.nsg13_lv_nmos", groups) == "mixer"
    with pytest.raises(MeasureError):
        post_noise.group_of("n.xcore.x99.nsg13_lv_nmos", groups)


def test_missing_netlist(tmp_path):
    with pytest.raises(MeasureError):
        read_subcircuits(tmp_path / "none.spice")
    with pytest.raises(MeasureError):
        flatten(read_subcircuits(CASES / "core_extracted.spice"), "lna_half")


def test_mode_devices_grouped_apart():
    groups = post_noise.core_groups(CASES / "core_modes_extracted.spice")
    assert post_noise.role("lg_b") == "lg_b"
    assert post_noise.role("xbias_vgp") == "vgp"
    assert [groups[f"x{n}"] for n in range(8)] == [
        "m1", "modes", "modes", "modes", "modes", "modes", "modes", "bias"]
