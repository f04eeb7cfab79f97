"""Touwave model parameters from one corner's ac sweep, .noise run, compression
sweep and two-tone run, in the model's input quantity (the matched differential
voltage, half the source EMF)."""

import math
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

# 64 GS/s keeps the third harmonics of the band under Nyquist and folds no
# odd harmonic up to the seventh back into it; 4 GHz is fs/16
FS_HZ = 64e9
BAND_HZ = (3.1e9, 4.8e9)
FIT_SPAN_HZ = (1e9, 10e9)
# the transient comparison point and the band edges, where the model's NF is
# compared; the fits never see them
COMPARE_HZ = 4e9
COMPARE_GUARD_HZ = 50e6
EDGE_GUARD_HZ = 10e6
SOURCE_OHM = 100.0
# Rapp orders the compression fit may choose, and how far below the cubic's
# own the saturation's IM3 must stay at the two-tone level
RAPP_ORDERS = np.arange(1.0, 12.01, 0.5)
SATURATION_IM3_MAX_DB = -40.0

# each mode's set; the low-gain names carry the prefix lg_
MODE_NAMES = ["gain", "tank1_hz", "tank1_q", "tank2_hz", "tank2_q", "hp_hz",
              "noise_v_rthz", "comp_hz", "vsat_v", "rapp_p", "cubic_per_v2"]
LOW_GAIN = "lg_"
NAMES = (["fs_hz"] + MODE_NAMES + ["wake_s", "switch_s"]
         + [LOW_GAIN + name for name in MODE_NAMES])


# Each process is fitted with the passives that the corners pair it with.
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "touwave.limits.toml"
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}

RECORDS = Path(__file__).resolve().parents[1] / "doc" / "records"
WAKEUP_RECORD = RECORDS / "wakeup_matrix.md"
WAKEUP_HEADER = ["corner", "mode", "off", "wakeup_us", "gain_error_db"]
GAIN_SWITCH_RECORD = RECORDS / "gain_switch_ss_cold.md"


class FitError(Exception):
    """The runs do not give a parameter the model can stand on."""


# linear part, as the model computes it

def _s_of(freq, corner_hz, fs_hz):
    """Bilinear s at freq, prewarped at corner_hz."""
    w = 2 * math.pi * corner_hz
    c = w / math.tan(w / (2 * fs_hz))
    z_inv = np.exp(-2j * math.pi * np.asarray(freq, dtype=float) / fs_hz)
    return c * (1 - z_inv) / (1 + z_inv)


def bandpass(freq, centre_hz, q, fs_hz=FS_HZ):
    w = 2 * math.pi * centre_hz
    s = _s_of(freq, centre_hz, fs_hz)
    return (w / q) * s / (s * s + (w / q) * s + w * w)


def highpass(freq, corner_hz, fs_hz=FS_HZ):
    w = 2 * math.pi * corner_hz
    s = _s_of(freq, corner_hz, fs_hz)
    return s / (s + w)


def response(freq, p):
    """The model's discrete-time gain at freq for parameters p."""
    fs = p.get("fs_hz", FS_HZ)
    return first_response(freq, p) * bandpass(freq, p["tank2_hz"], p["tank2_q"], fs) * highpass(freq, p["hp_hz"], fs)


def first_response(freq, p):
    """Gain from the model's input to its cubic term: the gain and the first tank."""
    return p["gain"] * bandpass(freq, p["tank1_hz"], p["tank1_q"], p.get("fs_hz", FS_HZ))


# gain

def fit_gain(freq, gain, fixed=None):
    """Tanks, high-pass and gain fitted to the magnitude of the complex gain
    (output over matched input) between 1 and 10 GHz, the band weighted five
    times, the 4 GHz comparison point left out. The sign follows the phase.
    fixed holds parameters kept at the given values."""
    fixed = dict(fixed or {})
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    keep = ((freq >= FIT_SPAN_HZ[0]) & (freq <= FIT_SPAN_HZ[1])
            & (abs(freq - COMPARE_HZ) > COMPARE_GUARD_HZ))
    if keep.sum() < 30 or not np.all(np.isfinite(gain[keep])) or np.any(gain[keep] == 0):
        raise FitError(f"{keep.sum()} usable ac points between 1 and 10 GHz")
    f, target = freq[keep], 20 * np.log10(abs(gain[keep]))
    in_band = (f >= BAND_HZ[0]) & (f <= BAND_HZ[1])
    weight = np.where(in_band, 1.0, 0.2)

    names = ["gain", "tank1_hz", "tank1_q", "tank2_hz", "tank2_q", "hp_hz"]
    keys = [name for name in names if name not in fixed]

    def unpack(x):
        return dict(zip(keys, np.exp(x))) | fixed

    def residual(x):
        return weight * (20 * np.log10(abs(response(f, unpack(x)))) - target)

    # start: a tank near each band edge, loaded Q near 1, the interstage high-pass
    start = dict(zip(names, [10 ** (target[in_band].mean() / 20), 3.0e9, 1.0, 4.9e9, 1.3, 0.6e9]))
    with np.errstate(over="ignore", invalid="ignore"):
        x = _levenberg_marquardt(residual, np.log([start[key] for key in keys]))
    p = unpack(x)

    ratio = gain[keep][in_band] / response(f[in_band], p)
    if abs(np.angle(ratio)).mean() > math.pi / 2:
        p["gain"] = -p["gain"]
    error = 20 * np.log10(abs(response(f[in_band], p))) - target[in_band]
    return p, float(abs(error).max())


def _levenberg_marquardt(residual, x, iterations=300):
    damping = 1e-2
    r = residual(x)
    for _ in range(iterations):
        jacobian = np.empty((r.size, x.size))
        for j in range(x.size):
            dx = np.zeros_like(x)
            dx[j] = 1e-6
            jacobian[:, j] = (residual(x + dx) - r) / 1e-6
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)) + 1e-12 * np.eye(x.size),
                               -jacobian.T @ r)
        # a step that throws a corner past the sampling rate's half is refused
        try:
            trial = residual(x + step)
        except (ValueError, OverflowError):
            trial = np.full_like(r, np.nan)
        if np.all(np.isfinite(trial)) and trial @ trial < r @ r:
            x, r = x + step, trial
            damping /= 3
        else:
            damping *= 5
        if damping > 1e8:
            break
    if not np.all(np.isfinite(x)):
        raise FitError("the gain fit did not converge")
    return x


# noise

def fit_noise(freq, emf_density):
    """Input-referred noise density in the model's input quantity: the mean of
    .noise's EMF-referred density (V^2/Hz) inside the band, its edges left out
    for the comparison, over four."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(emf_density, dtype=float)
    in_band = (freq > BAND_HZ[0] + EDGE_GUARD_HZ) & (freq < BAND_HZ[1] - EDGE_GUARD_HZ)
    if in_band.sum() < 10 or not np.all(np.isfinite(density[in_band])) or np.any(density[in_band] <= 0):
        raise FitError(f"{in_band.sum()} usable noise points in the band")
    return math.sqrt(density[in_band].mean() / 4)


def noise_figure_db(matched_density):
    """NF from an input-referred density in the matched quantity (V^2/Hz), four
    times smaller than the EMF-referred density that measure takes."""
    return float(measure.noise_figure_db(4 * matched_density, SOURCE_OHM))


# compression

def nonlinearity(v, vsat, p, cubic):
    """The model's output nonlinearity, input-referred: a cubic term, then a
    smooth saturation at vsat (Rapp's form). A compressive cubic term is held
    at its peak beyond it, so the curve never folds back."""
    v = np.asarray(v, dtype=float)
    if cubic < 0:
        peak = 1 / math.sqrt(-3 * cubic)
        v = np.clip(v, -peak, peak)
    w = v * (1 + cubic * v * v)
    return w / (1 + np.abs(w / vsat) ** (2 * p)) ** (1 / (2 * p))


def describing_gain(amplitude, vsat, p, cubic):
    """Fundamental gain of the nonlinearity driven by a sine of each amplitude."""
    phase = np.linspace(0, 2 * math.pi, 2048, endpoint=False)
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    drive = np.multiply.outer(amplitude, np.sin(phase))
    return 2 * (nonlinearity(drive, vsat, p, cubic) * np.sin(phase)).mean(axis=-1) / amplitude


def two_tone_products(amplitude, vsat, p, cubic, grid=64):
    """(fundamental, lower third-order product) of the nonlinearity driven by
    two tones of the given amplitude each, from its values over a grid of both
    tones' phases. Products above order grid - 1 would alias."""
    phase = 2 * math.pi * np.arange(grid) / grid
    first, second = np.meshgrid(phase, phase, indexing="ij")
    out = nonlinearity(amplitude * (np.sin(first) + np.sin(second)), vsat, p, cubic)
    fundamental = 2 * np.mean(out * np.exp(-1j * first))
    product = 2 * np.mean(out * np.exp(-1j * (2 * first - second)))
    return abs(fundamental), abs(product)


def saturation_im3_db(amplitude, vsat, p, cubic):
    """The saturation curve's own lower product at a two-tone amplitude, in dB
    against the cubic term's, (3/4) |cubic| A^3."""
    _, product = two_tone_products(amplitude, vsat, p, 0.0)
    return 20 * math.log10(max(product, 1e-300) / (0.75 * abs(cubic) * amplitude ** 3))


def fit_cubic(tones_hz, amplitudes, outputs, products, p):
    """Size of the cubic coefficient (1/V^2, referred to the input at comp_hz)
    that gives the model the two-tone run's third-order products, the
    geometric mean of both sides. The cubic term sits behind the gain G and the
    first tank and ahead of the rest, K, so either side's product against its
    tone is (3/4) c A1 A2 |G1 G2| |K(product)| / |K(tone)|, with c referred
    through |G(comp_hz)|^2. The sign is left to the compression fit, because the
    products' phase carries the transistors' memory."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    outputs = np.asarray(outputs, dtype=complex)
    products = np.asarray(products, dtype=complex)
    if (amplitudes.size != 2 or outputs.size != 2 or products.size != 2
            or not np.all(np.isfinite(outputs)) or not np.all(np.isfinite(products))
            or np.any(amplitudes <= 0) or np.any(outputs == 0) or np.any(products == 0)):
        raise FitError("the two-tone run gives no usable tones and products")
    low, high = tones_hz
    ratio = math.sqrt(abs(products[0] / outputs[0]) * abs(products[1] / outputs[1]))

    def rest(freq):
        return abs(response(freq, p) / first_response(freq, p))

    spread = math.sqrt(rest(2 * low - high) * rest(2 * high - low) / (rest(low) * rest(high)))
    first = abs(first_response(np.array([low, high]), p)).prod()
    comp = abs(first_response(p["comp_hz"], p))
    return float(4 / 3 * ratio * comp ** 2 / (first * spread * amplitudes.prod()))


def _saturation_for(icp_amplitude, p, cubic):
    """vsat that puts the 1 dB point on icp_amplitude."""
    target = 10 ** (-1 / 20)
    low, high = icp_amplitude / 10, icp_amplitude * 10
    for _ in range(60):
        middle = math.sqrt(low * high)
        if describing_gain(icp_amplitude, middle, p, cubic)[0] > target:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def fit_compression(amplitude, gain_db, icp_amplitude, cubic_size, two_tone_amplitude):
    """vsat, p and the signed cubic coefficient from a sweep of matched input
    amplitudes and gains, with the cubic's size already set by the two-tone run.
    The 1 dB point is held on the sweep's own. Of the Rapp orders whose own IM3
    stays SATURATION_IM3_MAX_DB below the cubic's at the two-tone amplitude,
    the order and the sign that follow the other points best are chosen."""
    amplitude = np.asarray(amplitude, dtype=float)
    drop = np.asarray(gain_db, dtype=float) - gain_db[0]
    best = None
    for sign in (1.0, -1.0):
        cubic = sign * cubic_size
        for p in RAPP_ORDERS:
            vsat = _saturation_for(icp_amplitude, p, cubic)
            at_icp = 20 * math.log10(describing_gain(icp_amplitude, vsat, p, cubic)[0])
            if abs(at_icp + 1) > 0.01:
                continue
            if saturation_im3_db(two_tone_amplitude, vsat, p, cubic) > SATURATION_IM3_MAX_DB:
                continue
            error = 20 * np.log10(describing_gain(amplitude, vsat, p, cubic)) - drop
            cost = float(error @ error)
            if best is None or cost < best[0]:
                best = (cost, vsat, float(p), float(cubic))
    if best is None:
        raise FitError("no Rapp order holds the 1 dB point with a negligible IM3 of its own")
    return best[1], best[2], best[3]


def fit_saturation(amplitude, gain_db, icp_amplitude):
    """vsat and p of a Rapp curve with no cubic term, the 1 dB point held on
    the sweep's own and the order chosen to follow the other points best."""
    amplitude = np.asarray(amplitude, dtype=float)
    drop = np.asarray(gain_db, dtype=float) - gain_db[0]
    best = None
    for p in RAPP_ORDERS:
        vsat = _saturation_for(icp_amplitude, p, 0.0)
        error = 20 * np.log10(describing_gain(amplitude, vsat, p, 0.0)) - drop
        cost = float(error @ error)
        if best is None or cost < best[0]:
            best = (cost, vsat, float(p))
    return best[1], best[2]


def low_gain_set(p):
    """The low-gain names of p without their prefix, as response() takes them."""
    return {name: p[LOW_GAIN + name] for name in MODE_NAMES} | {"fs_hz": p.get("fs_hz", FS_HZ)}


# parameter file of a condition

def condition_name(process, vdd, temp, res, cap, limits=LIMITS):
    """Name of the parameter file for a process, supply (V), temperature (C)
    and passive corners: the locked corner's name where one matches, else the
    condition in the kit's Liberty style (ss_1p32V_85C)."""
    if process not in PASSIVES:
        raise FitError(f"the model has no parameters for {process} transistors")
    if res != PASSIVES[process] or cap != PASSIVES[process]:
        raise FitError(f"the model pairs {process} transistors with {PASSIVES[process]} passives, "
                       f"not res {res} and cap {cap}")
    for corner in tomllib.loads(limits.read_text())["corner"]:
        if (corner["process"] == process and math.isclose(corner["vdd"], vdd)
                and math.isclose(corner["temp"], temp)):
            return corner["name"]
    return f"{process}_{vdd:.2f}V_{temp:g}C".replace(".", "p").replace("-", "m")


# wake-up and switching times from the records

def table_rows(path, header):
    """Rows of the markdown table in path whose header is exactly header."""
    if not path.is_file():
        raise FitError(f"{path} is missing")
    lines = path.read_text().splitlines()

    def cells(line):
        return [cell.strip() for cell in line.strip().strip("|").split("|")]

    for number, line in enumerate(lines):
        if line.strip().startswith("|") and cells(line) == header:
            break
    else:
        raise FitError(f"{path}: no table headed {' | '.join(header)}")
    rows = []
    for line in lines[number + 2:]:
        if not line.strip().startswith("|"):
            break
        row = cells(line)
        if len(row) != len(header):
            raise FitError(f"{path}: row of {len(row)} cells: {line.strip()}")
        rows.append(dict(zip(header, row)))
    return rows


def _positive(path, text):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{path}: {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise FitError(f"{path}: {text!r} is not a positive time")
    return value


def wake_s(name, path=WAKEUP_RECORD):
    """The worst wake-up over both modes and both off periods of the corner
    of that name. The record runs the four corners alone, so any other
    condition takes the slowest wake-up of the whole record."""
    times, slowest = [], []
    for row in table_rows(path, WAKEUP_HEADER):
        if row["mode"] not in ("high", "low") or row["off"] not in ("full", "short"):
            raise FitError(f"{path}: mode {row['mode']!r} or off {row['off']!r} unknown")
        slowest.append(_positive(path, row["wakeup_us"]))
        if row["corner"] == name:
            times.append(slowest[-1])
    if not slowest:
        raise FitError(f"{path}: no wake-up rows")
    return max(times or slowest) * 1e-6


def switch_s(path=GAIN_SWITCH_RECORD):
    """The gain-switching time at the slowest corner, which every corner takes."""
    rows = [row for row in table_rows(path, ["figure", "value"]) if row["figure"] == "gain_switch_ns"]
    if len(rows) != 1:
        raise FitError(f"{path}: {len(rows)} rows of gain_switch_ns")
    return _positive(path, rows[0]["value"]) * 1e-9


# file

def write(path, condition, p, source):
    lines = [f"# Touwave model parameters, {condition}",
             f"# generated by model/params.py from {source}; do not edit"]
    for name in NAMES:
        lines.append(f"{name} = {p[name]:.4g}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read(path):
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, _, value = line.partition("=")
        name = name.strip()
        if name not in NAMES or name in values:
            raise FitError(f"{path}:{number}: unknown or repeated name {name!r}")
        values[name] = float(value)
    missing = set(NAMES) - set(values)
    if missing:
        raise FitError(f"{path}: missing {', '.join(sorted(missing))}")
    return values
