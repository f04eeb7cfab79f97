"""The wake-up bench's two cases, read back from a synthetic record."""

import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, read_figures

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import post_startup  # noqa: E402
import post_wakeup  # noqa: E402

TIMES = {"trise_s": 20e-9, "tdrop_s": 1.07e-6, "trise2_s": 1.08603e-6,
         "tone_start_s": 1.007e-6, "tone_stop_s": 1.02e-6,
         "tone_start2_s": 2.07303e-6, "tone_stop2_s": 2.08603e-6}
TARGETS = {name: 1e-3 for name in post_startup.SIGNALS}
GAIN_DB = 20.0


def record(full_settle, short_settle, full_error_db=0.0, short_error_db=0.0, stop=2.3e-6):
    """Currents off before each rise, then rising linearly to the target by the settle time
    after it (the 2 % band is entered at 98 % of that time); a 4 GHz tone in each window with
    its output error_db away from the final gain. The short off drops the currents to zero."""
    fine = [np.arange(TIMES[start], TIMES[end], 2e-12)
            for start, end in (("tone_start_s", "tone_stop_s"), ("tone_start2_s", "tone_stop2_s"))]
    time = np.unique(np.concatenate([np.arange(0.0, stop, 1e-9)] + fine))
    time = time[time < stop]
    level = np.zeros_like(time)
    for rise, settle, end in ((TIMES["trise_s"], full_settle, TIMES["tdrop_s"]),
                              (TIMES["trise2_s"], short_settle, stop)):
        inside = (time >= rise) & (time < end)
        level[inside] = np.minimum((time[inside] - rise) / settle, 1.0)
    data = {"time": time}
    data.update({name: TARGETS[name] * level for name in post_startup.SIGNALS})
    emf = np.zeros_like(time)
    outd = np.zeros_like(time)
    for start, stop_tone, error in ((TIMES["tone_start_s"], TIMES["tone_stop_s"], full_error_db),
                                    (TIMES["tone_start2_s"], TIMES["tone_stop2_s"], short_error_db)):
        burst = (time >= start) & (time < stop_tone)
        wave = 8.944e-3 * np.sin(2 * np.pi * 4e9 * time[burst])
        emf[burst] = wave
        outd[burst] = 0.5 * wave * 10 ** ((GAIN_DB - error) / 20)
    data.update({"emf": emf, "pkgd": emf / 2, "outd": outd})
    return data


def figures(tmp_path, capsys, data):
    """Write the three files as the deck does, run the post script, read its figures."""
    def write(name, columns):
        names = list(columns)
        rows = np.column_stack([np.atleast_1d(columns[key]) for key in names])
        header = "".join(f" {key:<17}" for key in names)
        np.savetxt(tmp_path / name, rows, fmt="% .10e", header=header, comments="")
    write("started.txt", {**TIMES, **TARGETS})
    write("final.txt", {"emf": 1.0, "pkgd": 0.5, "outd": 0.5 * 10 ** (GAIN_DB / 20)})
    write("wakeup.txt", data)
    post_wakeup.os.environ["SIGNOFF_DIR"] = str(tmp_path)
    post_wakeup.main()
    (tmp_path / "post.log").write_text(capsys.readouterr().out)
    return read_figures(tmp_path / "post.log")


def test_worse_case_in_both_orders(tmp_path, capsys):
    found = figures(tmp_path, capsys, record(0.3e-6, 0.5e-6, 0.1, 0.3))
    assert found["wakeup_full_us"] == pytest.approx(0.294, abs=0.002)
    assert found["wakeup_short_us"] == pytest.approx(0.49, abs=0.002)
    assert found["wakeup_us"] == pytest.approx(found["wakeup_short_us"])
    assert found["gain_error_db"] == pytest.approx(0.3, abs=0.002)
    assert found["started"] == 1

    found = figures(tmp_path, capsys, record(0.5e-6, 0.3e-6, 0.3, 0.1))
    assert found["wakeup_us"] == pytest.approx(0.49, abs=0.002)
    assert found["wakeup_short_us"] == pytest.approx(0.294, abs=0.002)
    assert found["gain_error_db"] == pytest.approx(0.3, abs=0.002)
    assert found["gain_error_full_db"] == pytest.approx(0.3, abs=0.002)


def test_short_off_that_never_restarts(tmp_path, capsys):
    data = record(0.3e-6, 0.3e-6)
    for name in post_startup.SIGNALS:
        data[name][data["time"] >= TIMES["trise2_s"]] = 0.0
    found = figures(tmp_path, capsys, data)
    assert found["started"] == 0
    assert found["wakeup_short_us"] > 1.0


def test_record_ending_before_the_second_deadline(tmp_path, capsys):
    with pytest.raises(MeasureError, match="before the deadline"):
        figures(tmp_path, capsys, record(0.3e-6, 0.3e-6, stop=1.9e-6))


def test_record_without_the_output(tmp_path, capsys):
    data = record(0.3e-6, 0.3e-6)
    del data["outd"]
    with pytest.raises(MeasureError, match="outd"):
        figures(tmp_path, capsys, data)
