"""Settling of the six stage currents after the supply ramp, against the started point."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import NotSettledError, emit, read_wrdata, settling_time  # noqa: E402

# stage-1 and stage-2 currents are the tank inductor currents; stage 3 is
# read as the drop across RL3, which settles with its current
SIGNALS = ["i1p", "i1n", "i2p", "i2n", "v3p", "v3n"]


def settle_or_window(time, signals, tramp, targets):
    """(settling time after the ramp, True), or (the whole window, False) where a
    signal ends outside its band, as a dead or wrongly started bias does."""
    try:
        return settling_time(time, signals, tramp, targets), True
    except NotSettledError as error:
        print(error)
        return time[-1] - tramp, False


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    started = read_wrdata(folder / "started.txt", ["tramp_s"] + SIGNALS)
    ramp = read_wrdata(folder / "startup.txt", ["time"] + SIGNALS)
    tramp = float(started["tramp_s"].real[0])
    targets = {name: float(started[name].real[0]) for name in SIGNALS}
    signals = {name: ramp[name].real for name in SIGNALS}
    time = ramp["time"].real

    for name in SIGNALS:
        settle, _ = settle_or_window(time, {name: signals[name]}, tramp, {name: targets[name]})
        emit(f"{name}_settle_us", settle * 1e6)
    settle, settled = settle_or_window(time, signals, tramp, targets)
    emit("started", int(settled))
    emit("settle_us", settle * 1e6)


if __name__ == "__main__":
    main()
