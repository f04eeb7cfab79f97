"""Gain step at 4 GHz, and the low-gain ripple, S11 and stage gains, from the lg_ac bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import band_stats, differential_impedance, emit, read_wrdata, s11_db  # noqa: E402
from post_ac import STAGE_POINTS  # noqa: E402

NAMES = ["frequency", "emf", "pkgd", "outd", "isrc", "g1", "d1", "g2", "d2", "g3", "outs"]
STEP_HZ = 4.0e9


def point(freq, target):
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > 1e6:
        raise SystemExit(f"the ac table has no point at {target:g} Hz")
    return index


def gains_db(data):
    """Gain against the pkg voltage and against half the EMF, in dB."""
    return (20 * np.log10(np.abs(data["outd"] / data["pkgd"])),
            20 * np.log10(np.abs(data["outd"] / (0.5 * data["emf"]))))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    high = read_wrdata(folder / "ac_hg.txt", NAMES[:5])
    low = read_wrdata(folder / "ac_lg.txt", NAMES)
    freq = low["frequency"].real
    if not np.allclose(freq, high["frequency"].real):
        raise SystemExit("the two modes were swept at different frequencies")

    # step at 4 GHz, each mode's gain the lower of its two definitions
    index = point(freq, STEP_HZ)
    high_db = min(gain[index] for gain in gains_db(high))
    low_db = min(gain[index] for gain in gains_db(low))
    emit("hg_gain_4g0_db", high_db)
    emit("lg_gain_4g0_db", low_db)
    emit("gain_step_db", high_db - low_db)

    # low-gain band figures, as the ac bench takes them in high gain
    stats = [band_stats(freq, gain) for gain in gains_db(low)]
    emit("lg_gain_min_db", min(least for least, _ in stats))
    emit("lg_ripple_db", max(ripple for _, ripple in stats))
    zin = differential_impedance(low["pkgd"], 0.0, low["isrc"])
    emit("lg_s11_max_db", float(np.max(s11_db(zin, 100.0))))
    zin = differential_impedance(high["pkgd"], 0.0, high["isrc"])
    emit("hg_s11_max_db", float(np.max(s11_db(zin, 100.0))))

    stages = {"stage1": ("d1", "g1"), "stage2": ("d2", "g2"), "stage3": ("outs", "g3")}
    for label, target in STAGE_POINTS.items():
        index = point(freq, target)
        for stage, (output, gate) in stages.items():
            emit(f"lg_{stage}_{label}_db", 20 * np.log10(abs(low[output][index] / low[gate][index])))


if __name__ == "__main__":
    main()
