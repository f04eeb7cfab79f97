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
from measure import (MeasureError, available_power_dbm, compression_point,  # noqa: E402
                     differential_impedance, fundamental, noise_figure_db, read_figures,
                     read_wrdata, s11_db)

RUN = ROOT / "build" / "signoff" / "touwave" / "spec"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
POWERS_DBM = [-40, -30, -26, -24, -22, -20, -18, -16, -14, -12, -10, -8, -6]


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
    path = folder("p1db", "tt")
    available, gain = [], []
    for power in POWERS_DBM:
        data = read(path / f"p1db_{power}.txt", ["time", "emf", "outd"])
        emf = fundamental(data["time"], data["emf"], 4e9, 4e-9, 10e-9)
        out = fundamental(data["time"], data["outd"], 4e9, 4e-9, 10e-9)
        available.append(float(available_power_dbm(abs(emf))))
        gain.append(20 * np.log10(abs(out / (0.5 * emf))))
    point = compression_point(np.array(available), np.array(gain))

    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(available, gain, "o-", label="gain at 4 GHz")
    axes.axhline(gain[0] - 1, color="gray", linestyle="--", linewidth=0.8)
    axes.axvline(point, color="tab:red", linestyle=":")
    axes.annotate(f"input P1dB {point:.1f} dBm", (point, gain[0] - 1), xytext=(-115, -40),
                  textcoords="offset points", arrowprops={"arrowstyle": "->"}, fontsize=9)
    axes.set_xlabel("Available input power, differential (dBm)")
    axes.set_ylabel("Gain outd / (EMF/2) (dB)")
    axes.set_title("Compression at 4 GHz, tt", fontsize=10)
    save(figure, axes, "compression.png", [path])


def startup():
    path = folder("startup", "tt_tramp_20n")
    names = ["i1p", "i1n", "i2p", "i2n", "v3p", "v3n"]
    started = read(path / "started.txt", names)
    ramp = read(path / "startup.txt", ["time"] + names)
    labels = {"i1": "stage 1 (L1 current)", "i2": "stage 2 (L2 current)", "v3": "stage 3 (drop on RL3)"}

    # each signal over its own started value, which is what the settling row judges
    figure, axes = plt.subplots(figsize=(6, 4))
    for name in names:
        target = float(started[name].real[0])
        style = "-" if name.endswith("p") else "--"
        axes.plot(ramp["time"].real * 1e6, 100 * ramp[name].real / target, style,
                  label=f"{labels[name[:2]]}, {name[-1].upper()}")
    axes.set_xlabel("Time from the start of the 20 ns supply ramp (us)")
    axes.set_ylabel("Share of the started value (%)")
    axes.set_xlim(0, 2)
    axes.set_title("Stage currents after power-up, tt", fontsize=10)
    axes.legend(fontsize=7)
    save(figure, axes, "startup.png", [path])


def main():
    stamp()
    gain_and_s11()
    noise()
    compression()
    startup()


if __name__ == "__main__":
    main()
