"""Noise figure over the band, and the main contributions at three points."""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import BOLTZMANN, T0, MeasureError, emit, noise_figure_db, read_wrdata  # noqa: E402
from measure.netlist import flatten, read_subcircuits  # noqa: E402

SOURCE_RESISTANCE = 100.0

# contributor groups, both halves together; devices of the core are grouped by
# the nets they touch, so that the extracted core (renumbered devices) reads the same
GROUPS = ["m1", "rf", "m2", "m3", "rl3", "tank", "bias", "modes", "mixer", "input"]
OUTSIDE_CORE = [("tank", r"\.xtanks\.xl[12][pn]\."), ("mixer", r"\.xload\."), ("input", r"\.xin\.")]
CORE = re.compile(r"\.xcore\.(.+)\.[^.]+$")
RESISTORS = ("rppd", "rhigh", "rsil")


# the mode pins and their inverters' outputs, and the nets inside the
# low-gain branches (feedback, stage-1 load, stage-3 load, steal)
MODE_GATES = {"enable", "en_b", "low_gain", "lg", "lg_b", "fast_settle", "fs", "fs_b"}
MODE_NETS = {"fbs", "lgs", "lgm", "l3s", "st3"}


def role(net):
    """The lna_half name of a core net: xhp_g1 is g1, d1p is d1, ib2n is ib2, lg_b is lg_b."""
    local = re.sub(r"^(x[a-z0-9]+_)+", "", net)
    match = re.fullmatch(r"(d1|d2|ib[123]|in|out)[pn]", local)
    return match.group(1) if match else local


def classify(element):
    roles = [role(net) for net in element.nets]
    if element.model.startswith("sg13_lv_") and roles[1] in MODE_GATES:
        return "modes"
    if element.model in RESISTORS and MODE_NETS & set(roles[:2]):
        return "modes"
    if element.model == "sg13_lv_pmos" or any(net.startswith("xbias_") for net in element.nets):
        return "bias"
    if element.model == "sg13_lv_nmos":
        gate = roles[1]
        return {"g1": "m1", "g2": "m2", "g3": "m3"}.get(gate, "bias" if gate.startswith("ib") else "other")
    if element.model in RESISTORS:
        ends = set(roles[:2])
        if ends == {"d1", "nf"}:
            return "rf"
        if ends in ({"d1", "vdd"}, {"d2", "vdd"}):
            return "tank"
        if ends == {"vdd", "d3"}:
            return "rl3"
        if any(end.startswith("ib") for end in ends):
            return "bias"
    return "other"


def core_groups(path):
    """instance path under the core -> contributor group."""
    return {element.path: classify(element)
            for element in flatten(read_subcircuits(path), "touwave_core")}


def group_of(name, core):
    match = CORE.search(name)
    if match:
        if match.group(1) not in core:
            raise MeasureError(f"noise source {name} is no device of the core's netlist")
        return core[match.group(1)]
    return next((label for label, regex in OUTSIDE_CORE if re.search(regex, name)), "other")


def read_summary(path):
    """name -> value of every `name = value` line of a noise summary."""
    values = {}
    pattern = re.compile(r"^(\S+)\s*=\s*([-+0-9.eE]+)$")
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
    for needed in ("onoise_spectrum", "inoise_spectrum"):
        if not values.get(needed):
            raise MeasureError(f"{path}: no {needed} line")
    return values


def contributions(path, core):
    """Share of the noise factor per group, from ngspice's noise summary."""
    values = read_summary(path)
    output = values["onoise_spectrum"]
    source = 4 * BOLTZMANN * T0 * SOURCE_RESISTANCE * output / values["inoise_spectrum"]
    devices = {name[len("onoise_"):]: value for name, value in values.items()
               if name.startswith("onoise_") and name != "onoise_spectrum"}

    # a device's sub-terms (name_idid, name_thermal, ...) are already in its total
    totals = {name: value for name, value in devices.items()
              if not any(name.startswith(other + "_") for other in devices)}
    shares = defaultdict(float)
    for name, value in totals.items():
        shares[group_of(name, core)] += value / source
    if abs(sum(totals.values()) - output) > 0.02 * output:
        raise MeasureError(f"{path}: contributions do not add up to onoise_spectrum")
    return shares


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    data = read_wrdata(folder / "noise.txt", ["frequency", "inoise_spectrum"])
    nf = noise_figure_db(data["inoise_spectrum"].real, SOURCE_RESISTANCE)
    emit("nf_max_db", float(np.max(nf)))
    emit("nf_min_db", float(np.min(nf)))

    core = core_groups(folder / "cells.spice")
    for label in ("3g1", "4g0", "4g8"):
        shares = contributions(folder / f"contrib_{label}.txt", core)
        emit(f"nf_{label}_db", 10 * np.log10(1 + sum(shares.values())))
        for group in GROUPS + ["other"]:
            emit(f"share_{group}_{label}", shares.get(group, 0.0))


if __name__ == "__main__":
    main()
