"""Time for the 4 GHz output tone to reach its final level after each low_gain edge."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import NotSettledError, emit, fundamental, read_wrdata, time_in_band, tone_envelope  # noqa: E402
from post_wakeup import gain_db  # noqa: E402

TONE_HZ = 4e9
ENVELOPE_S = 1e-9
BAND_DB = 0.5
# The final level is taken from the last 6 ns of its burst, clear of the
# output's response to the tone coming on.
FINAL_S = 6e-9
# The final window must hold its level to a fifth of the band, or it is no
# reference. A settled run holds it to about 0.001 dB.
HOLD_DB = 0.1
SIGNALS = ["emf", "pkgd", "outd"]
TIMES = ["tlow_s", "thigh_s", "tpre_s", "tsettle_s", "tfinal_s", "tend_s"]


def envelope_db(time, outd, start, stop, level):
    """Window ends and the output tone against level, in dB."""
    ends, amplitudes = tone_envelope(time, outd, TONE_HZ, start, stop, ENVELOPE_S)
    return ends, 20 * np.log10(amplitudes / level)


def edge_figures(name, record, ac, edge, times):
    """Final gain and settling time after one edge; a tone still outside the
    band at the end of its burst raises NotSettledError."""
    time = record["time"].real
    final_stop = edge + times["tend_s"]
    final_window = (final_stop - FINAL_S, final_stop)
    tones = {signal: fundamental(time, record[signal].real, TONE_HZ, *final_window) for signal in SIGNALS}
    level = abs(tones["outd"])
    final_db = gain_db(tones)
    emit(f"{name}_gain_db", final_db)
    emit(f"{name}_ac_error_db", abs(final_db - gain_db({signal: ac[signal][0] for signal in SIGNALS})))

    # final level held
    _, held = envelope_db(time, record["outd"].real, *final_window, level)
    if np.max(np.abs(held)) > HOLD_DB:
        raise NotSettledError(f"{name}: the tone moves by {np.max(np.abs(held)):.2f} dB within "
                              f"its final window, so the final level is not settled")

    ends, level_db = envelope_db(time, record["outd"].real, edge - times["tpre_s"],
                                 edge + times["tsettle_s"], level)
    try:
        settle = time_in_band(ends, level_db, -BAND_DB, BAND_DB, edge)
    except NotSettledError:
        raise NotSettledError(f"{name}: the tone is {level_db[-1]:+.2f} dB from its final level "
                              f"{times['tsettle_s'] * 1e9:g} ns after the edge, at the end of its "
                              f"burst, so its settling time is not measured") from None
    emit(f"{name}_ns", settle * 1e9)
    return settle, final_db


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    times = {name: float(value.real[0]) for name, value in read_wrdata(folder / "times.txt", TIMES).items()
             if name in TIMES}
    high_ac = read_wrdata(folder / "ac_high.txt", SIGNALS)
    low_ac = read_wrdata(folder / "ac_low.txt", SIGNALS)
    record = read_wrdata(folder / "switch.txt", ["time"] + SIGNALS)

    # high to low gain, then back
    settles, gains, failures = [], [], []
    for name, ac, edge in (("to_low", low_ac, times["tlow_s"]), ("to_high", high_ac, times["thigh_s"])):
        try:
            settle, final_db = edge_figures(name, record, ac, edge, times)
        except NotSettledError as error:
            failures.append(str(error))
            continue
        settles.append(settle)
        gains.append(final_db)
    if failures:
        raise SystemExit("; ".join(failures))
    emit("gain_step_db", gains[1] - gains[0])
    emit("gain_switch_ns", max(settles) * 1e9)


if __name__ == "__main__":
    main()
