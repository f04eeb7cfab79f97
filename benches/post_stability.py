"""Least Edwards-Sinsky mu of the differential and common-mode two-ports."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import emit, least_mu, mixed_mode, read_wrdata  # noqa: E402


def main():
    names = [f"s_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "sparams.txt", ["frequency"] + names)
    count = len(data["frequency"])
    s4 = np.empty((count, 4, 4), dtype=complex)
    for row in range(4):
        for column in range(4):
            s4[:, row, column] = data[f"s_{row + 1}_{column + 1}"]
    differential, common = mixed_mode(s4)
    emit("mu_dd_min", least_mu(differential))
    emit("mu_cc_min", least_mu(common))
    emit("mu_min", min(least_mu(differential), least_mu(common)))


if __name__ == "__main__":
    main()
