"""Input 1 dB compression at 4 GHz from the p1db bench's amplitude sweep."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import (available_power_dbm, compression_point, emit, fundamental,  # noqa: E402
                     read_wrdata)

TONE_HZ = 4e9
WINDOW = (4e-9, 10e-9)
POWERS_DBM = [-40, -30, -26, -24, -22, -20, -18, -16, -14, -12, -10, -8, -6]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    available, gain = [], []
    for power in POWERS_DBM:
        data = read_wrdata(folder / f"p1db_{power}.txt", ["time", "emf", "pkgd", "outd"])
        emf = fundamental(data["time"], data["emf"], TONE_HZ, *WINDOW)
        out = fundamental(data["time"], data["outd"], TONE_HZ, *WINDOW)
        available.append(available_power_dbm(abs(emf)))
        gain.append(20 * np.log10(abs(out / (0.5 * emf))))
    emit("small_signal_gain_db", gain[0])
    emit("ip1db_dbm", compression_point(np.array(available), np.array(gain)))


if __name__ == "__main__":
    main()
