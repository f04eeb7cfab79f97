"""Transient gain at 4 GHz after power-up, against the pkg voltage and half the EMF."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import emit, fundamental, read_wrdata  # noqa: E402

TONE_HZ = 4e9
TONE_START = 3e-6
WINDOW = (TONE_START + 10e-9, TONE_START + 20e-9)


def tone_gains(path):
    """4 GHz gain (dB) of a function.txt against the pkg voltage and against half the EMF."""
    data = read_wrdata(path, ["time", "emf", "pkgd", "outd"])
    time = data["time"]
    tones = {name: fundamental(time, data[name], TONE_HZ, *WINDOW) for name in ("emf", "pkgd", "outd")}
    gain_pkg = 20 * np.log10(abs(tones["outd"] / tones["pkgd"]))
    gain_emf = 20 * np.log10(abs(tones["outd"] / (0.5 * tones["emf"])))
    return float(gain_pkg), float(gain_emf)


def main():
    gain_pkg, gain_emf = tone_gains(Path(os.environ["SIGNOFF_DIR"]) / "function.txt")
    emit("gain_pkg_db", gain_pkg)
    emit("gain_emf_db", gain_emf)
    emit("gain_db", min(gain_pkg, gain_emf))


if __name__ == "__main__":
    main()
