"""Transistors of the extracted core against the schematic: fingers, sizes and rfmode per gate net."""

import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import MeasureError  # noqa: E402
from measure.netlist import flatten, read_subcircuits  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "touwave_core.spice"
SCHEMATIC = ROOT / "cells" / "touwave_core.spice"
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")

# the P half's signal nets, as the extraction names them
SIGNAL_NETS = {"g1": "xhp_g1", "d1": "d1p", "g2": "xhp_g2", "d2": "d2p", "g3": "xhp_g3",
               "d3": "xhp_d3", "out": "outp"}


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    return round(float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6, 4)


def fingers(path):
    """(gate net, model, finger w, l, rfmode) once for every transistor finger of the core."""
    found = []
    for element in flatten(read_subcircuits(path), "touwave_core"):
        if element.model in TRANSISTORS:
            count = int(element.params.get("ng", "1"))
            key = (element.nets[1], element.model, microns(element.params["w"]) / count,
                   microns(element.params["l"]), element.params.get("rfmode", "0"))
            found += [key] * count
    return Counter(found)


def wiring(path):
    """net -> (capacitance to vss, all wiring capacitance on it) in fF, from the Cw lines."""
    to_vss, total = Counter(), Counter()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw"):
            first, second, farads = words[1], words[2], float(words[3]) * 1e15
            for net, other in ((first, second), (second, first)):
                total[net] += farads
                if other == "vss":
                    to_vss[net] += farads
    return to_vss, total


def main():
    try:
        schematic, drawn = fingers(SCHEMATIC), fingers(EXTRACTED)
    except MeasureError as error:
        sys.exit(f"{error} (run signoff extract signoff/touwave_core.toml first)")

    print(f"{'gate net':<12} {'model':<13} {'w/finger':>8} {'l':>5} {'rfmode':>6} "
          f"{'schematic':>9} {'extracted':>9}")
    differing = 0
    for key in sorted(set(schematic) | set(drawn)):
        gate, model, width, length, rfmode = key
        note = ""
        if schematic[key] != drawn[key]:
            if schematic[key] == 0 and gate in ("vss", "vdd"):
                note = "  dummy"
            else:
                note = "  differs"
                differing += 1
        print(f"{gate:<12} {model:<13} {width:>8g} {length:>5g} {rfmode:>6} "
              f"{schematic[key]:>9} {drawn[key]:>9}{note}")

    to_vss, total = wiring(EXTRACTED)
    for name, net in SIGNAL_NETS.items():
        print(f"wiring_{name}_ff = {total[net]:.1f}  (to vss {to_vss[net]:.1f})")

    print(f"rf_fingers_schematic = {sum(n for key, n in schematic.items() if key[4] == '1')}")
    print(f"rf_devices_extracted = {sum(n for key, n in drawn.items() if key[4] == '1')}")
    print(f"groups_differing = {differing}")
    if differing:
        sys.exit("the extracted transistors differ from the schematic's intent")


if __name__ == "__main__":
    main()
