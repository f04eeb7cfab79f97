"""The model benches: fit the corner's parameters from the core's runs, and
(model) compare the model's 4 GHz gain with the transistors' transient gain."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import decks  # noqa: E402
import params  # noqa: E402
from measure import (MeasureError, available_power_dbm, compression_point, emf_peak_from_dbm,  # noqa: E402
                     emit, fundamental, noise_figure_db, read_wrdata)
from post_function import TONE_HZ, tone_gains  # noqa: E402

TONE_DBM = -40
SEED = 1


class BenchError(Exception):
    pass


def spice(folder, name, text):
    """Run one deck in folder with the kit's models; its log is name.log."""
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text()
    if result.returncode != 0 or "simulation interrupted" in text.lower() or "\nError" in text:
        raise BenchError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")


def block_runs(folder, header, netlist):
    """ac sweep, .noise and the compression sweep of the core at this corner."""
    spice(folder, "small_signal", decks.small_signal(header, netlist))
    spice(folder, "compression", decks.compression(header, netlist))

    ac = read_wrdata(folder / "model_ac.txt", ["frequency", "emf", "outd"])
    noise = read_wrdata(folder / "model_noise.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    sweep = read_wrdata(folder / "model_compression.txt", ["time", "emf", "outd"])

    powers, amplitudes, gains = [], [], []
    for index, power in enumerate(decks.COMPRESSION_DBM):
        start = index * decks.STEP_S + decks.SETTLE_S
        stop = (index + 1) * decks.STEP_S
        emf = fundamental(sweep["time"], sweep["emf"], decks.COMPRESSION_HZ, start, stop)
        out = fundamental(sweep["time"], sweep["outd"], decks.COMPRESSION_HZ, start, stop)
        powers.append(available_power_dbm(abs(emf)))
        amplitudes.append(abs(emf) / 2)
        gains.append(20 * math.log10(abs(out / (emf / 2))))
    return {
        "ac": (ac["frequency"].real, ac["outd"] / (ac["emf"] / 2)),
        "noise": (noise["frequency"], noise["inoise_spectrum"]),
        "compression": (np.array(powers), np.array(amplitudes), np.array(gains)),
    }


def fit(runs):
    """Parameters of the corner, as the generator writes them, and the fits' figures."""
    p, gain_residual = params.fit_gain(*runs["ac"])
    p["fs_hz"] = params.FS_HZ
    p["noise_v_rthz"] = params.fit_noise(*runs["noise"])
    powers, amplitudes, gains = runs["compression"]
    icp_dbm = compression_point(powers, gains)
    icp_amplitude = float(emf_peak_from_dbm(icp_dbm)) / 2
    p["comp_hz"] = decks.COMPRESSION_HZ
    p["vsat_v"], p["rapp_p"], p["cubic_per_v2"] = params.fit_compression(amplitudes, gains, icp_amplitude)
    return p, {"fit_residual_db": gain_residual, "icp_transistor_dbm": icp_dbm}


# the model in Icarus

def model_run(folder, parameter_file, samples, noise):
    """Output samples of the model for the input samples, one a clock. The
    parameter file is built into the compiled model, so each file and noise
    setting has its own."""
    build = folder / f"drive_{Path(parameter_file).stem}_noise{int(noise)}.vvp"
    if not build.exists():
        command = ["iverilog", "-g2012", f"-Pdrive_touwave.PARAMS=\"{parameter_file}\"",
                   f"-Pdrive_touwave.NOISE={int(noise)}", f"-Pdrive_touwave.SEED={SEED}",
                   "-o", str(build), str(ROOT / "model" / "touwave.sv"),
                   str(ROOT / "model" / "drive_touwave.sv")]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    source, sink = folder / "model_in.txt", folder / "model_out.txt"
    np.savetxt(source, samples, fmt="%.9e")
    result = subprocess.run(["vvp", "-n", str(build), f"+in={source}", f"+out={sink}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise BenchError(f"the model run failed:\n{result.stdout}{result.stderr}")
    out = np.loadtxt(sink, ndmin=1)
    if out.size != samples.size or not np.all(np.isfinite(out)):
        raise BenchError(f"the model gave {out.size} finite samples for {samples.size}")
    return out


def tone_gain(folder, parameter_file, freq, amplitude, settle=1024, measure=2048):
    """Complex gain of the model at freq for a matched input amplitude. Both
    lengths are multiples of 128 samples, whole periods of 3.5 and 4 GHz."""
    n = np.arange(settle + measure)
    drive = amplitude * np.sin(2 * math.pi * freq * n / params.FS_HZ)
    out = model_run(folder, parameter_file, drive, noise=False)
    basis = np.exp(-2j * math.pi * freq * n[settle:] / params.FS_HZ)
    return (out[settle:] @ basis) / (drive[settle:] @ basis)


def model_noise_density(folder, parameter_file, block=256, blocks=1024):
    """One-sided output density of the model at 4 GHz with no input: Hann
    windowed blocks, their 4 GHz bins averaged."""
    settle = block
    out = model_run(folder, parameter_file, np.zeros(settle + block * blocks), noise=True)
    window = np.hanning(block)
    n = np.arange(block)
    basis = window * np.exp(-2j * math.pi * TONE_HZ * n / params.FS_HZ)
    records = out[settle:].reshape(blocks, block)
    power = np.mean(abs(records @ basis) ** 2)
    return 2 * power / (params.FS_HZ * (window @ window))


def transistor_tone_gain(folder, header, netlist):
    """The function stimulus: power-up, then the -40 dBm tone; 4 GHz gain
    against half the EMF, measured as the function bench measures it."""
    spice(folder, "function", decks.function(header, netlist))
    return tone_gains(folder / "function.txt")[1]


def main():
    mode = sys.argv[1] if len(sys.argv) == 2 else ""
    if mode not in ("params", "model"):
        raise BenchError("usage: bench.py params|model")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    shutil.copy(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit",
                folder / ".spiceinit")

    runs = block_runs(folder, header, netlist)
    kind = "extracted core" if decks.extracted(netlist) else "schematic core"
    source = f"the {kind}'s ac, noise and compression runs"
    p, figures = fit(runs)
    parameter_file = folder / f"{corner}.txt"
    params.write(parameter_file, corner, p, source)
    emit("fit_residual_db", figures["fit_residual_db"])

    if mode == "params":
        params.write(ROOT / "build" / "model" / "params" / f"{corner}.txt", corner, p, source)
        return

    matched = float(emf_peak_from_dbm(TONE_DBM)) / 2
    model_gain = 20 * math.log10(abs(tone_gain(folder, parameter_file, TONE_HZ, matched)))
    transistor_gain = transistor_tone_gain(folder, header, netlist)
    emit("model_gain_db", model_gain)
    emit("transistor_gain_db", transistor_gain)
    emit("gain_error_db", abs(model_gain - transistor_gain))

    # noise at 4 GHz, both referred to the matched input
    density = model_noise_density(folder, parameter_file) / 10 ** (model_gain / 10)
    nf_model = params.noise_figure_db(density)
    freq, emf_density = runs["noise"]
    nf_transistor = noise_figure_db(np.interp(TONE_HZ, freq, emf_density))
    emit("nf_model_db", nf_model)
    emit("nf_transistor_db", nf_transistor)
    emit("nf_error_db", abs(nf_model - nf_transistor))

    # compression at the sweep's frequency, over the same available powers
    powers = np.array(decks.COMPRESSION_DBM, dtype=float)
    gains = [20 * math.log10(abs(tone_gain(folder, parameter_file, p["comp_hz"],
                                           float(emf_peak_from_dbm(power)) / 2)))
             for power in powers]
    icp_model = compression_point(powers, np.array(gains))
    emit("icp_model_dbm", icp_model)
    emit("icp_transistor_dbm", figures["icp_transistor_dbm"])
    emit("icp_error_db", abs(icp_model - figures["icp_transistor_dbm"]))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, params.FitError, OSError) as error:
        sys.exit(f"model bench: {error}")
