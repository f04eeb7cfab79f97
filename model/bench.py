"""The model benches: fit the parameters of the run's condition from the
core's runs, and (model, crossing) compare the model with transistor runs that
the fit never saw."""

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
                     emit, fundamental, iip3_dbm, noise_figure_db, read_wrdata)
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


def sweep_gains(path, freq, powers):
    """Available power, matched amplitude and gain of each step of a stepped
    compression sweep, and its step count."""
    sweep = read_wrdata(path, ["time", "emf", "outd"])
    measured, amplitudes, gains = [], [], []
    for index in range(len(powers)):
        start = index * decks.step_s(freq) + decks.settle_s(freq)
        stop = (index + 1) * decks.step_s(freq)
        emf = fundamental(sweep["time"], sweep["emf"], freq, start, stop)
        out = fundamental(sweep["time"], sweep["outd"], freq, start, stop)
        measured.append(available_power_dbm(abs(emf)))
        amplitudes.append(abs(emf) / 2)
        gains.append(20 * math.log10(abs(out / (emf / 2))))
    return np.array(measured), np.array(amplitudes), np.array(gains), sweep["time"].size


def two_tone_record(path, tones, window_s):
    """Tone power, matched amplitudes, output tones and third-order products
    (2 f1 - f2, 2 f2 - f1) of a two-tone run, and its step count. The source
    is ideal, so its set power is used. Measured on the 10 ps steps it reads
    about 0.05 dB low, which would bias the intercept by as much."""
    data = read_wrdata(path, ["time", "emf", "outd"])
    window = (decks.TWO_TONE_SETTLE_S, decks.TWO_TONE_SETTLE_S + window_s)
    low, high = tones
    emf = np.array([fundamental(data["time"], data["emf"], freq, *window) for freq in tones])
    measured = available_power_dbm(abs(emf))
    if np.any(abs(measured - decks.TWO_TONE_DBM) > 0.2):
        raise BenchError(f"{path.name}: tones of {measured[0]:.2f} and {measured[1]:.2f} dBm, "
                         f"set to {decks.TWO_TONE_DBM} dBm")
    outputs = [fundamental(data["time"], data["outd"], freq, *window) for freq in tones]
    products = [fundamental(data["time"], data["outd"], freq, *window)
                for freq in (2 * low - high, 2 * high - low)]
    amplitude = float(emf_peak_from_dbm(decks.TWO_TONE_DBM)) / 2
    return {"tone_dbm": float(decks.TWO_TONE_DBM), "amplitudes": np.array([amplitude, amplitude]),
            "outputs": outputs, "products": products, "steps": data["time"].size}


def label(freq):
    """3.5e9 -> 3g5"""
    return f"{freq / 1e9:.1f}".replace(".", "g")


def block_runs(folder, header, netlist):
    """ac sweeps, .noise runs, the compression sweeps and the two-tone runs
    that the fit uses."""
    spice(folder, "small_signal", decks.small_signal(header, netlist))
    spice(folder, "compression", decks.compression(header, netlist))
    spice(folder, "lg_compression", decks.compression(
        header, netlist, decks.COMPRESSION_HZ, decks.LOW_GAIN_COMPRESSION_DBM, "model_lg_compression.txt",
        low_gain=1))
    two_tones = []
    for tones in decks.FIT_TONE_PAIRS_HZ:
        name = f"fit_twotone_{label(sum(tones) / 2)}"
        spice(folder, name, decks.two_tone(header, netlist, tones, decks.FIT_WINDOW_S, f"{name}.txt"))
        two_tones.append(two_tone_record(folder / f"{name}.txt", tones, decks.FIT_WINDOW_S))

    runs = {"two_tones": two_tones}
    for mode in ("", "lg_"):
        ac = read_wrdata(folder / f"model_{mode}ac.txt", ["frequency", "emf", "outd"])
        noise = read_wrdata(folder / f"model_{mode}noise.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"])
        runs[f"{mode}ac"] = (ac["frequency"].real, ac["outd"] / (ac["emf"] / 2))
        runs[f"{mode}noise"] = (noise["frequency"], noise["inoise_spectrum"])
    runs["compression"] = sweep_gains(folder / "model_compression.txt", decks.COMPRESSION_HZ,
                                      decks.COMPRESSION_DBM)
    runs["lg_compression"] = sweep_gains(folder / "model_lg_compression.txt", decks.COMPRESSION_HZ,
                                         decks.LOW_GAIN_COMPRESSION_DBM)
    return runs


def fit(runs):
    """Parameters of the corner, as the generator writes them, and the fits' figures."""
    p, gain_residual = params.fit_gain(*runs["ac"])
    p["fs_hz"] = params.FS_HZ
    p["noise_v_rthz"] = params.fit_noise(*runs["noise"])
    p["comp_hz"] = decks.COMPRESSION_HZ
    figures = {"fit_residual_db": gain_residual}

    # The transistors' IIP3 moves by up to 3 dB between 3.5 and 4.5 GHz,
    # falling at ss_hot and rising at the other corners, which no single cubic
    # term follows. The geometric mean of the two pairs' cubic terms puts the
    # model's IIP3 near 4 GHz halfway between the transistors' at the two.
    sizes = []
    for tones, run in zip(decks.FIT_TONE_PAIRS_HZ, runs["two_tones"]):
        sizes.append(params.fit_cubic(tones, run["amplitudes"], run["outputs"], run["products"], p))
        centre = label(sum(tones) / 2)
        figures[f"fit_iip3_transistor_{centre}_dbm"] = iip3_dbm(run["tone_dbm"], run["outputs"], run["products"])
        figures[f"fit_twotone_{centre}_steps"] = run["steps"]
    cubic_size = math.sqrt(sizes[0] * sizes[1])

    powers, amplitudes, gains, steps = runs["compression"]
    icp_dbm = compression_point(powers, gains)
    icp_amplitude = float(emf_peak_from_dbm(icp_dbm)) / 2
    two_tone_amplitude = float(runs["two_tones"][0]["amplitudes"][0])
    p["vsat_v"], p["rapp_p"], p["cubic_per_v2"] = params.fit_compression(
        amplitudes, gains, icp_amplitude, cubic_size, two_tone_amplitude)
    figures["fit_icp_transistor_dbm"] = icp_dbm
    figures["fit_compression_steps"] = steps
    figures["saturation_im3_db"] = params.saturation_im3_db(two_tone_amplitude, p["vsat_v"], p["rapp_p"],
                                                            p["cubic_per_v2"])

    # Low gain has no two-tone run, so its cubic term is zero and the Rapp
    # curve alone carries its compression. The coupling capacitors are the
    # same in both modes, so low gain keeps the high-gain high-pass; left free,
    # its corner ran down towards 0 Hz, where the section's pole sits on z = 1.
    low, figures["lg_fit_residual_db"] = params.fit_gain(*runs["lg_ac"], fixed={"hp_hz": p["hp_hz"]})
    low["noise_v_rthz"] = params.fit_noise(*runs["lg_noise"])
    low["comp_hz"] = decks.COMPRESSION_HZ
    powers, amplitudes, gains, steps = runs["lg_compression"]
    icp_dbm = compression_point(powers, gains)
    low["vsat_v"], low["rapp_p"] = params.fit_saturation(amplitudes, gains, float(emf_peak_from_dbm(icp_dbm)) / 2)
    low["cubic_per_v2"] = 0.0
    p.update({params.LOW_GAIN + name: value for name, value in low.items()})
    figures["lg_fit_icp_transistor_dbm"] = icp_dbm
    figures["lg_fit_compression_steps"] = steps
    return p, figures


# the model in Icarus

def model_run(folder, parameter_file, samples, noise, low_gain=0):
    """Output samples of the model for the input samples, one a clock, and
    low_gain (0, 1 or one value a sample). enable rises wake_s ahead of the
    first sample, so the first sample meets a woken amplifier. The parameter
    file is built into the compiled model, so each file and noise setting has
    its own."""
    build = folder / f"drive_{Path(parameter_file).stem}_noise{int(noise)}.vvp"
    if not build.exists():
        command = ["iverilog", "-g2012", f"-Pdrive_touwave.PARAMS=\"{parameter_file}\"",
                   f"-Pdrive_touwave.NOISE={int(noise)}", f"-Pdrive_touwave.SEED={SEED}",
                   "-o", str(build), str(ROOT / "model" / "touwave.sv"),
                   str(ROOT / "model" / "drive_touwave.sv")]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")

    p = params.read(Path(parameter_file))
    wake = int(p["wake_s"] * p["fs_hz"] + 0.5)
    samples = np.asarray(samples, dtype=float)
    low_gain = np.broadcast_to(np.asarray(low_gain, dtype=int), samples.shape)
    columns = np.column_stack([np.concatenate([np.zeros(wake), samples]),
                               np.ones(wake + samples.size, dtype=int),
                               np.concatenate([np.full(wake, low_gain[0]), low_gain])])
    source, sink = folder / "model_in.txt", folder / "model_out.txt"
    np.savetxt(source, columns, fmt=["%.9e", "%d", "%d"])
    result = subprocess.run(["vvp", "-n", str(build), f"+in={source}", f"+out={sink}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise BenchError(f"the model run failed:\n{result.stdout}{result.stderr}")
    out = np.loadtxt(sink, ndmin=1)
    if out.size != wake + samples.size or not np.all(np.isfinite(out)):
        raise BenchError(f"the model gave {out.size} finite samples for {wake + samples.size}")
    if np.any(out[:wake] != 0):
        raise BenchError("the model's output is not zero while it wakes")
    return out[wake:]


def tone_gain(folder, parameter_file, freq, amplitude, settle=1024, measure=2560, low_gain=0):
    """Complex gain of the model at freq for a matched input amplitude. 2560
    samples hold whole periods of every multiple of 25 MHz, 3.1 to 4.8 GHz
    among them."""
    n = np.arange(settle + measure)
    drive = amplitude * np.sin(2 * math.pi * freq * n / params.FS_HZ)
    out = model_run(folder, parameter_file, drive, noise=False, low_gain=low_gain)
    basis = np.exp(-2j * math.pi * freq * n[settle:] / params.FS_HZ)
    return (out[settle:] @ basis) / (drive[settle:] @ basis)


def model_two_tone(folder, parameter_file, tones, amplitude, settle=640, measure=6400):
    """Output tones and third-order products of the model for two tones of a
    matched amplitude each. 6400 samples hold whole periods of every multiple
    of 10 MHz."""
    n = np.arange(settle + measure)
    drive = amplitude * sum(np.sin(2 * math.pi * freq * n / params.FS_HZ) for freq in tones)
    out = model_run(folder, parameter_file, drive, noise=False)[settle:]
    low, high = tones

    def amplitude_at(freq):
        return 2 * (out @ np.exp(-2j * math.pi * freq * n[settle:] / params.FS_HZ)) / measure

    return ([amplitude_at(freq) for freq in tones],
            [amplitude_at(freq) for freq in (2 * low - high, 2 * high - low)])


def model_noise_density(folder, parameter_file, frequencies, block=640, blocks=512):
    """One-sided output density of the model at each frequency with no input:
    Hann windowed blocks overlapping by half, each frequency's bin averaged.
    640 samples put every multiple of 100 MHz on a bin."""
    settle = block
    out = model_run(folder, parameter_file, np.zeros(settle + block * blocks), noise=True)[settle:]
    starts = np.arange(0, out.size - block + 1, block // 2)
    records = np.stack([out[start:start + block] for start in starts])
    window = np.hanning(block)
    n = np.arange(block)
    densities = []
    for freq in frequencies:
        basis = window * np.exp(-2j * math.pi * freq * n / params.FS_HZ)
        power = np.mean(abs(records @ basis) ** 2)
        densities.append(2 * power / (params.FS_HZ * (window @ window)))
    return densities


def committed_parameters(name, parameter_file):
    """Copy the committed parameter file of that name into the run folder."""
    committed = ROOT / "model" / "params" / f"{name}.txt"
    if not committed.is_file():
        raise BenchError(f"{committed} is missing: the model has no parameters for {name}")
    shutil.copy(committed, parameter_file)
    print(f"parameter file: model/params/{name}.txt")


def condition(environ):
    """The run's parameter file name and its condition in words."""
    process, res, cap = environ["SIGNOFF_PROCESS"], environ["SIGNOFF_RES"], environ["SIGNOFF_CAP"]
    vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
    name = params.condition_name(process, vdd, temp, res, cap)
    return name, f"{name}: {process} transistors with {res} passives, {vdd:g} V, {temp:g} C"


def crossing(folder, header, netlist, parameter_file):
    """The model's 4 GHz gain against the transistors' at the run's supply and
    temperature. The tone starts from the operating point, as the fit's runs
    do, because start-up is the function row's."""
    spice(folder, "crossing_tone", decks.crossing_tone(header, netlist, TONE_DBM))
    compare_tone(folder, parameter_file, "crossing_tone.txt", TONE_DBM)


def compare_tone(folder, parameter_file, data, power, prefix="", low_gain=0):
    """The model's gain at 4 GHz for the matched amplitude of a one-step tone
    run on the transistors, against theirs, printed with the given prefix."""
    _, amplitudes, gains, steps = sweep_gains(folder / data, decks.COMPARE_HZ, [power])
    model_gain = 20 * math.log10(abs(tone_gain(folder, parameter_file, decks.COMPARE_HZ, amplitudes[0],
                                               low_gain=low_gain)))
    emit(f"{prefix}tone_steps", steps)
    emit(f"{prefix}model_gain_db", model_gain)
    emit(f"{prefix}transistor_gain_db", gains[0])
    emit(f"{prefix}gain_error_db", abs(model_gain - gains[0]))


def main():
    mode = sys.argv[1] if len(sys.argv) == 2 else ""
    if mode not in ("params", "model", "crossing"):
        raise BenchError("usage: bench.py params|model|crossing")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    name, words = condition(os.environ)
    shutil.copy(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit",
                folder / ".spiceinit")

    parameter_file = folder / f"{name}.txt"
    if mode == "params":
        runs = block_runs(folder, header, netlist)
        kind = "extracted core" if decks.extracted(netlist) else "schematic core"
        source = (f"the {kind}'s ac, noise, compression and two-tone runs in both modes "
                  f"and the wake-up and gain-switching records")
        p, figures = fit(runs)
        p["wake_s"] = params.wake_s(name)
        p["switch_s"] = params.switch_s()
        params.write(parameter_file, words, p, source)
        for figure, value in figures.items():
            emit(figure, value)
        params.write(ROOT / "build" / "model" / "params" / f"{name}.txt", words, p, source)
        return

    # The model as committed, which signoff's rebuilt check holds equal to a
    # fresh fit on the same core, so the fit's runs are not repeated here.
    committed_parameters(name, parameter_file)
    if mode == "crossing":
        crossing(folder, header, netlist, parameter_file)
        return
    spice(folder, "edge_noise", decks.edge_noise(header, netlist))
    noise = read_wrdata(folder / "model_noise.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    runs = {"noise": (noise["frequency"], noise["inoise_spectrum"])}

    # gain at 4 GHz after the function bench's power-up
    matched = float(emf_peak_from_dbm(TONE_DBM)) / 2
    model_gain = 20 * math.log10(abs(tone_gain(folder, parameter_file, TONE_HZ, matched)))
    spice(folder, "function", decks.function(header, netlist))
    transistor_gain = tone_gains(folder / "function.txt")[1]
    emit("function_steps", read_wrdata(folder / "function.txt", ["time", "emf", "pkgd", "outd"])["time"].size)
    emit("model_gain_db", model_gain)
    emit("transistor_gain_db", transistor_gain)
    emit("gain_error_db", abs(model_gain - transistor_gain))

    # low-gain gain at 4 GHz
    spice(folder, "lg_tone", decks.low_gain_tone(header, netlist))
    compare_tone(folder, parameter_file, "lg_tone.txt", decks.LOW_GAIN_COMPARE_DBM, "lg_", low_gain=1)

    # NF at the band edges, both referred to the matched input
    edges = params.BAND_HZ
    densities = model_noise_density(folder, parameter_file, edges)
    freq, emf_density = runs["noise"]
    errors = []
    for edge, density in zip(edges, densities):
        gain = abs(tone_gain(folder, parameter_file, edge, matched)) ** 2
        nf_model = params.noise_figure_db(density / gain)
        at_edge = np.flatnonzero(abs(freq - edge) < 1e3)
        if at_edge.size != 1:
            raise BenchError(f"the .noise run holds no point at {edge / 1e9:g} GHz")
        nf_transistor = noise_figure_db(emf_density[at_edge[0]])
        errors.append(abs(nf_model - nf_transistor))
        emit(f"nf_model_{label(edge)}_db", nf_model)
        emit(f"nf_transistor_{label(edge)}_db", nf_transistor)
        emit(f"nf_error_{label(edge)}_db", errors[-1])
    emit("nf_error_db", max(errors))

    # compression at 4 GHz, over the same available powers
    spice(folder, "compare_compression", decks.compression(
        header, netlist, decks.COMPARE_HZ, decks.COMPARE_DBM, "compare_compression.txt"))
    powers, _, gains, steps = sweep_gains(folder / "compare_compression.txt", decks.COMPARE_HZ,
                                          decks.COMPARE_DBM)
    icp_transistor = compression_point(powers, gains)
    model_gains = [20 * math.log10(abs(tone_gain(folder, parameter_file, decks.COMPARE_HZ,
                                                 float(emf_peak_from_dbm(power)) / 2)))
                   for power in powers]
    icp_model = compression_point(powers, np.array(model_gains))
    emit("compression_steps", steps)
    emit("icp_model_dbm", icp_model)
    emit("icp_transistor_dbm", icp_transistor)
    emit("icp_error_db", abs(icp_model - icp_transistor))

    # IIP3 at 4 GHz
    spice(folder, "twotone", decks.two_tone(header, netlist, decks.COMPARE_TONES_HZ, decks.COMPARE_WINDOW_S,
                                            "twotone.txt"))
    two_tone = two_tone_record(folder / "twotone.txt", decks.COMPARE_TONES_HZ, decks.COMPARE_WINDOW_S)
    iip3_transistor = iip3_dbm(two_tone["tone_dbm"], two_tone["outputs"], two_tone["products"])
    outputs, products = model_two_tone(folder, parameter_file, decks.COMPARE_TONES_HZ,
                                       two_tone["amplitudes"][0])
    iip3_model = iip3_dbm(two_tone["tone_dbm"], outputs, products)
    emit("twotone_steps", two_tone["steps"])
    emit("iip3_model_dbm", iip3_model)
    emit("iip3_transistor_dbm", iip3_transistor)
    emit("iip3_error_db", abs(iip3_model - iip3_transistor))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, params.FitError, OSError) as error:
        sys.exit(f"model bench: {error}")
