"""IIP3 from the lower third-order product of the two-tone bench."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import available_power_dbm, emit, fundamental, read_wrdata  # noqa: E402

TONES_HZ = (4.00e9, 4.02e9)
PRODUCT_HZ = 2 * TONES_HZ[0] - TONES_HZ[1]
# 50 ns holds whole periods of both tones and the product
WINDOW = (5e-9, 55e-9)


def main():
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "twotone.txt", ["time", "emf", "outd"])
    emf = fundamental(data["time"], data["emf"], TONES_HZ[0], *WINDOW)
    out = fundamental(data["time"], data["outd"], TONES_HZ[0], *WINDOW)
    product = fundamental(data["time"], data["outd"], PRODUCT_HZ, *WINDOW)
    tone_dbm = available_power_dbm(abs(emf))
    emit("tone_dbm", tone_dbm)
    emit("gain_db", 20 * math.log10(abs(out / (emf / 2))))
    emit("im3_dbc", 20 * math.log10(abs(product / out)))
    emit("iip3_dbm", tone_dbm + 10 * math.log10(abs(out / product)))


if __name__ == "__main__":
    main()
