"""Input 1 dB compression at 4 GHz from the p1db bench's stepped amplitude sweep."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import (MeasureError, available_power_dbm, compression_point, emit,  # noqa: E402
                     fundamental, read_wrdata)

TONE_HZ = 4e9
# the deck's powers in each mode; the post script reads each step's power
# back from the EMF
HIGH_GAIN_DBM = [-40, -22, -18, -16, -14, -12, -10]
LOW_GAIN_DBM = [-40, -10, -6, -4, -2, 0, 2]
STEP_S = 2e-9
# the first 0.5 ns of each step is left for the amplitude step to settle
# (within 0.03 dB of a 1 ns settle at tt in both modes)
SETTLE_S = 0.5e-9


def sweep(data):
    """Available power and gain against half the EMF, one point a step."""
    steps = int(round(float(data["time"].real[-1]) / STEP_S))
    if steps != len(HIGH_GAIN_DBM):
        raise MeasureError(f"the run ends after {steps} steps of the sweep, not {len(HIGH_GAIN_DBM)}")
    available, gain = [], []
    for index in range(steps):
        window = (index * STEP_S + SETTLE_S, (index + 1) * STEP_S)
        emf = fundamental(data["time"], data["emf"], TONE_HZ, *window)
        out = fundamental(data["time"], data["outd"], TONE_HZ, *window)
        available.append(available_power_dbm(abs(emf)))
        gain.append(20 * np.log10(abs(out / (0.5 * emf))))
    return available, gain


def main():
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "p1db.txt", ["time", "emf", "pkgd", "outd"])
    available, gain = sweep(data)
    emit("small_signal_gain_db", gain[0])
    emit("ip1db_dbm", compression_point(np.array(available), np.array(gain)))


if __name__ == "__main__":
    main()
