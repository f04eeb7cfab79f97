"""Noise figure over the band, and the main contributions at three points."""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import BOLTZMANN, T0, MeasureError, emit, noise_figure_db, read_wrdata  # noqa: E402

SOURCE_RESISTANCE = 100.0

# contributor groups: both halves together, every parallel instance together
GROUPS = [
    ("m1", r"\.xm1[a-z]?\."), ("rf", r"\.xrf\."), ("m2", r"\.xm2[a-z]?\."),
    ("m3", r"\.xm3[a-z]?\."), ("rl3", r"\.xrl3\."), ("tank", r"\.xr[12]\.|\.xl[12][pn]\."),
    ("bias", r"\.xrb[123]\.|\.xmb[123][a-z]?\.|\.xbias\."), ("mixer", r"xload\."),
    ("input", r"xin\."),
]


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


def contributions(path):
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
        group = next((label for label, regex in GROUPS if re.search(regex, name)), "other")
        shares[group] += value / source
    if abs(sum(totals.values()) - output) > 0.02 * output:
        raise MeasureError(f"{path}: contributions do not add up to onoise_spectrum")
    return shares


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    data = read_wrdata(folder / "noise.txt", ["frequency", "inoise_spectrum"])
    nf = noise_figure_db(data["inoise_spectrum"].real, SOURCE_RESISTANCE)
    emit("nf_max_db", float(np.max(nf)))
    emit("nf_min_db", float(np.min(nf)))

    for label in ("3g1", "4g0", "4g8"):
        shares = contributions(folder / f"contrib_{label}.txt")
        emit(f"nf_{label}_db", 10 * np.log10(1 + sum(shares.values())))
        for group in [g for g, _ in GROUPS] + ["other"]:
            emit(f"share_{group}_{label}", shares.get(group, 0.0))


if __name__ == "__main__":
    main()
