"""Gain, ripple, S11 and per-stage gains from the ac bench's table."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import band_stats, differential_impedance, emit, read_wrdata, s11_db  # noqa: E402

STAGE_POINTS = {"3g1": 3.1e9, "4g0": 4.0e9, "4g8": 4.8e9}


def main():
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "ac.txt",
                       ["frequency", "emf", "pkgd", "outd", "isrc", "g1", "d1", "g2", "d2", "g3", "outs"])
    freq = data["frequency"].real

    # gain against the pkg voltage and against half the EMF; the lower one counts
    pkg_min, pkg_ripple = band_stats(freq, 20 * np.log10(np.abs(data["outd"] / data["pkgd"])))
    emf_min, emf_ripple = band_stats(freq, 20 * np.log10(np.abs(data["outd"] / (0.5 * data["emf"]))))
    emit("gain_pkg_min_db", pkg_min)
    emit("gain_emf_min_db", emf_min)
    emit("gain_pkg_ripple_db", pkg_ripple)
    emit("gain_emf_ripple_db", emf_ripple)
    emit("gain_min_db", min(pkg_min, emf_min))
    emit("gain_ripple_db", max(pkg_ripple, emf_ripple))

    # S11 of the differential input at the pkg nodes
    zin = differential_impedance(data["pkgd"], 0.0, data["isrc"])
    emit("s11_max_db", float(np.max(s11_db(zin, 100.0))))

    # stage gains, gate to drain (stage 3 into the mixer pair)
    stages = {"stage1": ("d1", "g1"), "stage2": ("d2", "g2"), "stage3": ("outs", "g3")}
    for label, target in STAGE_POINTS.items():
        index = int(np.argmin(np.abs(freq - target)))
        if abs(freq[index] - target) > 1e6:
            raise SystemExit(f"ac.txt has no point at {target:g} Hz")
        for stage, (output, gate) in stages.items():
            emit(f"{stage}_{label}_db", 20 * np.log10(abs(data[output][index] / data[gate][index])))


if __name__ == "__main__":
    main()
