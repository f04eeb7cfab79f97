"""Wake-up time of the six stage currents after enable rises, from a full off and after a
one-clock off, and the 4 GHz gain at each deadline."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import MeasureError, emit, fundamental, read_wrdata, worst  # noqa: E402
from post_startup import SIGNALS, settle_or_window  # noqa: E402

TONE_HZ = 4e9
WINDOW_S = 10e-9
# The currents carry the tone and the tanks' ring after it, so the tone's
# window and the next 10 ns are left out of their settling; they must be in
# their band on both sides of it.
RING_S = 10e-9
TIMES = ["trise_s", "tdrop_s", "trise2_s", "tone_start_s", "tone_stop_s", "tone_start2_s", "tone_stop2_s"]
TONES = ["emf", "pkgd", "outd"]


def gain_db(tones):
    """The lower of the gains against the pkg voltage and against half the EMF."""
    return min(20 * np.log10(abs(tones["outd"] / tones["pkgd"])),
               20 * np.log10(abs(tones["outd"] / (0.5 * tones["emf"]))))


def cases(times):
    """name -> (enable rising, tone start, tone stop, end of the case's record or None)."""
    return {"full": (times["trise_s"], times["tone_start_s"], times["tone_stop_s"], times["tdrop_s"]),
            "short": (times["trise2_s"], times["tone_start2_s"], times["tone_stop2_s"], None)}


def wake(record, targets, rise, tone_start, tone_stop, end):
    """(settling time, settled, per-signal settling, gain at the deadline) of one wake-up.
    Where end is given, the record is cut there, before the next power-down."""
    time = record["time"].real
    if time[-1] < tone_stop:
        raise MeasureError(f"the record ends at {time[-1]:g} s, before the deadline at {tone_stop:g} s")
    span = time < end if end is not None else np.ones(time.size, dtype=bool)
    quiet = span & ((time < tone_start) | (time > tone_stop + RING_S))
    grid = time[quiet]
    signals = {name: record[name].real[quiet] for name in SIGNALS}
    each = {name: settle_or_window(grid, {name: signals[name]}, rise, {name: targets[name]})[0]
            for name in SIGNALS}
    settle, settled = settle_or_window(grid, signals, rise, targets)

    # gain in the window that closes at the deadline
    window = (tone_stop - WINDOW_S, tone_stop)
    tones = {name: fundamental(time, record[name].real, TONE_HZ, *window) for name in TONES}
    return settle, settled, each, gain_db(tones)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    started = read_wrdata(folder / "started.txt", TIMES + SIGNALS)
    final = read_wrdata(folder / "final.txt", TONES)
    record = read_wrdata(folder / "wakeup.txt", ["time"] + SIGNALS + TONES)
    times = {name: float(started[name].real[0]) for name in TIMES}
    targets = {name: float(started[name].real[0]) for name in SIGNALS}
    final_db = gain_db({name: final[name][0] for name in TONES})
    emit("final_gain_db", final_db)

    settles, errors, all_settled = {}, {}, True
    for case, (rise, tone_start, tone_stop, end) in cases(times).items():
        settle, settled, each, deadline_db = wake(record, targets, rise, tone_start, tone_stop, end)
        for name, value in each.items():
            emit(f"{name}_{case}_us", value * 1e6)
        emit(f"wakeup_{case}_us", settle * 1e6)
        emit(f"deadline_gain_{case}_db", deadline_db)
        emit(f"gain_error_{case}_db", abs(deadline_db - final_db))
        settles[case], errors[case] = settle, abs(deadline_db - final_db)
        all_settled = all_settled and settled

    # the worse of the two cases
    emit("started", int(all_settled))
    emit("wakeup_us", worst(settles, "max")[1] * 1e6)
    emit("gain_error_db", worst(errors, "max")[1])


if __name__ == "__main__":
    main()
