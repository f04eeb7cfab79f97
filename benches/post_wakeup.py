"""Wake-up time of the six stage currents after enable rises, and the 4 GHz gain at the deadline."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import emit, fundamental, read_wrdata  # noqa: E402
from post_startup import SIGNALS, settle_or_window  # noqa: E402

TONE_HZ = 4e9
WINDOW_S = 10e-9
# The currents carry the tone and the tanks' ring after it, so the tone's
# window and the next 10 ns are left out of their settling; they must be in
# their band on both sides of it.
RING_S = 10e-9


def gain_db(tones):
    """The lower of the gains against the pkg voltage and against half the EMF."""
    return min(20 * np.log10(abs(tones["outd"] / tones["pkgd"])),
               20 * np.log10(abs(tones["outd"] / (0.5 * tones["emf"]))))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    started = read_wrdata(folder / "started.txt", ["trise_s", "tone_start_s", "tone_stop_s"] + SIGNALS)
    final = read_wrdata(folder / "final.txt", ["emf", "pkgd", "outd"])
    wake = read_wrdata(folder / "wakeup.txt", ["time"] + SIGNALS + ["emf", "pkgd", "outd"])
    rise = float(started["trise_s"].real[0])
    tone_start = float(started["tone_start_s"].real[0])
    tone_stop = float(started["tone_stop_s"].real[0])
    time = wake["time"].real

    targets = {name: float(started[name].real[0]) for name in SIGNALS}
    quiet = (time < tone_start) | (time > tone_stop + RING_S)
    grid = time[quiet]
    signals = {name: wake[name].real[quiet] for name in SIGNALS}
    for name in SIGNALS:
        settle, _ = settle_or_window(grid, {name: signals[name]}, rise, {name: targets[name]})
        emit(f"{name}_wakeup_us", settle * 1e6)
    settle, settled = settle_or_window(grid, signals, rise, targets)
    emit("started", int(settled))
    emit("wakeup_us", settle * 1e6)

    # gain in the window that closes at the deadline, against the settled small-signal gain
    window = (tone_stop - WINDOW_S, tone_stop)
    tones = {name: fundamental(time, wake[name].real, TONE_HZ, *window) for name in ("emf", "pkgd", "outd")}
    final_db = gain_db({name: final[name][0] for name in ("emf", "pkgd", "outd")})
    window_db = gain_db(tones)
    emit("final_gain_db", final_db)
    emit("deadline_gain_db", window_db)
    emit("gain_error_db", abs(window_db - final_db))


if __name__ == "__main__":
    main()
