"""Datasheet plots from the run folders of the last whole signoff run."""

import datetime
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import (MeasureError, differential_impedance, fundamental,  # noqa: E402
                     noise_figure_db, read_figures, read_wrdata, s11_db)

sys.path.insert(0, str(ROOT / "benches"))
import post_gain_switch  # noqa: E402
import post_p1db  # noqa: E402
import post_wakeup  # noqa: E402
from post_startup import SIGNALS  # noqa: E402

RUN = ROOT / "build" / "signoff" / "touwave" / "spec"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
STAGE_LABELS = {"i1": "stage 1 (L1 current)", "i2": "stage 2 (L2 current)", "v3": "stage 3 (drop on RL3)"}


def folder(bench, corner):
    """A run folder of the last signoff run, checked to hold the extracted core."""
    path = RUN / bench / corner
    cells = path / "cells.spice"
    if not cells.is_file():
        sys.exit(f"{path} is missing or holds no cells.spice: run or copy signoff run signoff/touwave.toml first")
    if "touwave_core, extracted by Magic" not in cells.read_text()[:500]:
        sys.exit(f"{path} did not simulate the extracted core")
    return path


def read(path, names):
    try:
        return read_wrdata(path, names)
    except MeasureError as error:
        sys.exit(str(error))


def figures(path):
    try:
        return read_figures(path)
    except MeasureError as error:
        sys.exit(str(error))


def stamp():
    """Generator and run, from the date of the run's values.csv."""
    values = RUN / "values.csv"
    if not values.is_file():
        sys.exit(f"{values} is missing: run or copy signoff run signoff/touwave.toml first")
    day = datetime.date.fromtimestamp(values.stat().st_mtime).isoformat()
    return f"doc/plots.py, signoff run {day}, extracted core"


def save(figure, axes, name, sources):
    axes.grid(True, alpha=0.3)
    figure.text(0.99, 0.01, stamp(), ha="right", va="bottom", fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    PLOTS.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOTS / name, dpi=100)
    plt.close(figure)
    for source in sources:
        print(f"doc/plots/{name}: {source.relative_to(ROOT)}")


def band_plot(name, ylabel, curves):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, (freq, values) in curves.items():
        axes.plot(freq / 1e9, values, label=corner)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=8)
    return figure, axes


def gain_and_s11():
    gain, s11, sources = {}, {}, []
    for corner in CORNERS:
        path = folder("ac", corner)
        data = read(path / "ac.txt", ["frequency", "emf", "pkgd", "outd", "isrc"])
        freq = data["frequency"].real

        # the least-gain row takes the lower of two gains, which is the EMF one here
        printed = figures(path / "post.log")
        if printed["gain_min_db"] != printed["gain_emf_min_db"]:
            sys.exit(f"{path}: the least gain is not the EMF-referred one, the plot would mislead")
        gain[corner] = (freq, 20 * np.log10(np.abs(data["outd"] / (0.5 * data["emf"]))))
        zin = differential_impedance(data["pkgd"], 0.0, data["isrc"])
        s11[corner] = (freq, s11_db(zin, 100.0))
        sources.append(path)

    figure, axes = band_plot("gain.png", "Gain outd / (EMF/2) (dB)", gain)
    axes.set_title("Differential gain against half the source EMF", fontsize=10)
    save(figure, axes, "gain.png", sources)

    figure, axes = band_plot("s11.png", "S11 (dB)", s11)
    axes.set_title("Differential S11 at the pkg nodes, 100 ohm", fontsize=10)
    save(figure, axes, "s11.png", sources)


def noise():
    curves, sources = {}, []
    for corner in CORNERS:
        path = folder("noise", corner)
        data = read(path / "noise.txt", ["frequency", "inoise_spectrum"])
        curves[corner] = (data["frequency"].real, noise_figure_db(data["inoise_spectrum"].real, 100.0))
        sources.append(path)
    figure, axes = band_plot("nf.png", "NF (dB)", curves)
    axes.set_title("Noise figure, 100 ohm source at 290 K", fontsize=10)
    save(figure, axes, "nf.png", sources)


def compression():
    figure, axes = plt.subplots(figsize=(6, 4))
    sources = []
    low_runs = sorted(path.name for path in (RUN / "p1db").glob("tt_low_*"))
    if len(low_runs) != 1:
        sys.exit(f"{RUN / 'p1db'}: expected one low-gain run at tt, found {low_runs}")
    for label, run in (("high gain", "tt"), ("low gain", low_runs[0])):
        path = folder("p1db", run)
        data = read(path / "p1db.txt", ["time", "emf", "pkgd", "outd"])
        available, gain = post_p1db.sweep(data)
        point = figures(path / "post.log")["ip1db_dbm"]
        line, = axes.plot(available, gain, "o-", markersize=3, label=f"{label}, input P1dB {point:.1f} dBm")
        axes.axvline(point, color=line.get_color(), linestyle=":")
        sources.append(path)
    axes.set_xlabel("Available input power, differential (dBm)")
    axes.set_ylabel("Gain outd / (EMF/2) (dB)")
    axes.set_title("Compression at 4 GHz, tt, both gain modes", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, axes, "compression.png", sources)


def stage_curves(path, record, time_name, offset):
    """The six stage signals of a run over their started values, which is what the
    settling rows judge, against time from offset in us."""
    started = read(path / "started.txt", SIGNALS)
    data = read(path / record, [time_name] + SIGNALS)
    figure, axes = plt.subplots(figsize=(6, 4))
    for name in SIGNALS:
        target = float(started[name].real[0])
        style = "-" if name.endswith("p") else "--"
        axes.plot((data[time_name].real - offset) * 1e6, 100 * data[name].real / target, style,
                  label=f"{STAGE_LABELS[name[:2]]}, {name[-1].upper()}")
    axes.set_ylabel("Share of the started value (%)")
    return figure, axes


def startup():
    path = folder("startup", "tt_tramp_20n")
    figure, axes = stage_curves(path, "startup.txt", "time", 0.0)
    axes.set_xlabel("Time from the start of the 20 ns supply ramp (us)")
    axes.set_xlim(0, 2)
    axes.set_title("Stage currents after power-up, tt", fontsize=10)
    axes.legend(fontsize=7)
    save(figure, axes, "startup.png", [path])


def wakeup():
    path = folder("wakeup", "ss_cold")
    times = read(path / "started.txt", post_wakeup.TIMES + SIGNALS)
    rise = float(times["trise_s"].real[0])
    settle = figures(path / "post.log")["wakeup_full_us"]

    figure, axes = stage_curves(path, "wakeup.txt", "time", rise)
    axes.axvline(settle, color="gray", linestyle=":")
    axes.axvspan((float(times["tone_start_s"].real[0]) - rise) * 1e6,
                 (float(times["tone_stop_s"].real[0]) - rise) * 1e6, color="gold", alpha=0.4)
    axes.set_xlabel("Time from enable rising (us)")
    axes.set_xlim(-0.1, 1.04)
    axes.set_title(f"Wake-up from a full off, ss_cold: within 2 % after {settle:.2f} us\n"
                   "(tone window shaded)", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, axes, "wakeup.png", [path])


def gain_switch():
    path = folder("gain_switch", "tt")
    names = post_gain_switch.TIMES
    times = {name: float(value.real[0]) for name, value in read(path / "times.txt", names).items()
             if name in names}
    record = read(path / "switch.txt", ["time"] + post_gain_switch.SIGNALS)
    time, outd = record["time"].real, record["outd"].real
    printed = figures(path / "post.log")

    # each burst against the final level of high gain
    final_stop = times["thigh_s"] + times["tend_s"]
    reference = abs(fundamental(time, outd, 4e9, final_stop - post_gain_switch.FINAL_S, final_stop))
    figure, axes = plt.subplots(figsize=(6, 4))
    for name, edge in (("to_low", times["tlow_s"]), ("to_high", times["thigh_s"])):
        for start, stop in ((edge - times["tpre_s"], edge + times["tsettle_s"]),
                            (edge + times["tfinal_s"], edge + times["tend_s"])):
            ends, level_db = post_gain_switch.envelope_db(time, outd, start, stop, reference)
            axes.plot((ends - edge) * 1e9, level_db, color="tab:blue" if name == "to_low" else "tab:red",
                      label=None if start > edge else
                      f"low_gain {'rising' if name == 'to_low' else 'falling'}, "
                      f"{printed[name + '_ns']:.2f} ns to 0.5 dB")
    axes.set_xlabel("Time from the low_gain edge (ns)")
    axes.set_ylabel("4 GHz output against high gain (dB)")
    axes.set_title("Gain switching, -40 dBm tone in gated bursts, tt", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, axes, "gain_switch.png", [path])


def main():
    stamp()
    gain_and_s11()
    noise()
    compression()
    startup()
    wakeup()
    gain_switch()


if __name__ == "__main__":
    main()
