"""Supply current of the IP from 2 us after enable falls, and the time it takes to reach 1 uA."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import NotSettledError, emit, read_wrdata, time_in_band  # noqa: E402

LIMIT_A = 1e-6
HOLD_S = 2e-6


def main():
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "off.txt", ["time", "idd", "tfall_s"])
    time, current = data["time"], data["idd"]
    fall = float(data["tfall_s"][0])
    late = time >= fall + HOLD_S
    if not np.any(late):
        raise SystemExit(f"the record ends before {HOLD_S * 1e6:g} us after enable falls")
    emit("off_current_ua", float(np.max(np.abs(current[late]))) * 1e6)
    try:
        emit("off_time_us", time_in_band(time, current, -LIMIT_A, LIMIT_A, fall) * 1e6)
    except NotSettledError as error:
        print(error)
        emit("off_time_us", (time[-1] - fall) * 1e6)


if __name__ == "__main__":
    main()
