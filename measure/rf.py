"""Small-signal and power figures: gain over the band, noise figure, S-parameters,
mixed-mode S, stability, available power, compression and intercept."""

import numpy as np

from .errors import MeasureError, finite_array, finite_vector

BOLTZMANN = 1.380649e-23  # J/K
T0 = 290.0                # K, the reference temperature of the noise figure


def band_stats(freq, gain_db, f_low=3.1e9, f_high=4.8e9, min_points=35):
    """(least gain, ripple = max - min) of gain_db over f_low <= freq <= f_high."""
    freq = finite_vector(freq, "frequency")
    gain_db = finite_vector(gain_db, "gain")
    if freq.shape != gain_db.shape:
        raise MeasureError(f"frequency has {freq.size} points, gain {gain_db.size}")
    if not f_low < f_high:
        raise MeasureError(f"band {f_low:g} to {f_high:g} Hz is empty")
    slack = 1e-9 * f_high  # the 8 digits that wrdata prints
    if freq.min() > f_low + slack or freq.max() < f_high - slack:
        raise MeasureError(f"data span {freq.min():g} to {freq.max():g} Hz, "
                           f"do not cover the band {f_low:g} to {f_high:g} Hz")
    inside = (freq >= f_low - slack) & (freq <= f_high + slack)
    count = int(inside.sum())
    if count < min_points:
        raise MeasureError(f"{count} points in the band {f_low:g} to {f_high:g} Hz, "
                           f"fewer than {min_points}")
    band = gain_db[inside]
    return float(band.min()), float(band.max() - band.min())


def noise_figure_db(input_density_v2_per_hz, source_resistance=100.0, t0=T0):
    """NF = 10 log10(1 + S_in / (4 k T0 Rs)).

    S_in is the input-referred noise density in V^2/Hz of the circuit with its
    source resistance noiseless, referred to the source's EMF (ngspice's
    inoise_spectrum after `set sqrnoise`; without it ngspice gives V/sqrt(Hz),
    to be squared). The source's own noise at t0 is the 1 in F.
    """
    density = finite_array(input_density_v2_per_hz, "input noise density")
    if np.any(density < 0):
        raise MeasureError("input noise density is negative")
    if not source_resistance > 0 or not t0 > 0:
        raise MeasureError("source resistance and t0 must be positive")
    factor = 1.0 + density / (4.0 * BOLTZMANN * t0 * source_resistance)
    return 10.0 * np.log10(factor)


def differential_impedance(v_pos, v_neg, i_diff):
    """Zin = (v_pos - v_neg) / i_diff, i_diff flowing into the + node and out of the - node."""
    v_pos = finite_array(v_pos, "v_pos", complex)
    v_neg = finite_array(v_neg, "v_neg", complex)
    i_diff = finite_array(i_diff, "i_diff", complex)
    if np.any(i_diff == 0):
        raise MeasureError("differential current is zero")
    return (v_pos - v_neg) / i_diff


def s11_db(z_in, z0=100.0):
    """20 log10 |(Zin - z0) / (Zin + z0)|."""
    z_in = finite_array(z_in, "input impedance", complex)
    gamma = (z_in - z0) / (z_in + z0)
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(gamma))


def _stack(matrices, what, size=None):
    matrices = np.asarray(matrices, dtype=complex)
    if matrices.ndim != 3 or matrices.shape[1] != matrices.shape[2]:
        raise MeasureError(f"{what}: expected shape (F, N, N), got {matrices.shape}")
    if size is not None and matrices.shape[1] != size:
        raise MeasureError(f"{what}: expected {size} ports, got {matrices.shape[1]}")
    if matrices.shape[0] == 0 or not np.all(np.isfinite(matrices)):
        raise MeasureError(f"{what}: empty or not finite")
    return matrices


def z_to_s(z, z0):
    """S = G^-1/2 (Z - G) (Z + G)^-1 G^1/2, G = diag(z0), for z of shape (F, N, N).

    z0 is one real reference resistance for all ports, or one per port.
    """
    z = _stack(z, "Z")
    ports = z.shape[1]
    z0 = np.broadcast_to(np.asarray(z0, dtype=float), (ports,))
    if np.any(z0 <= 0):
        raise MeasureError("reference impedance must be positive")
    g = np.diag(z0)
    root = np.diag(np.sqrt(z0))
    try:
        inverse = np.linalg.inv(z + g)
    except np.linalg.LinAlgError:
        raise MeasureError("Z + z0 is singular") from None
    return np.linalg.inv(root) @ (z - g) @ inverse @ root


# Single-ended waves (in+, in-, out+, out-) to mixed-mode (d1, d2, c1, c2):
# a_d = (a_+ - a_-)/sqrt2, a_c = (a_+ + a_-)/sqrt2 at each port pair.
_MIXED = np.array([[1, -1, 0, 0],
                   [0, 0, 1, -1],
                   [1, 1, 0, 0],
                   [0, 0, 1, 1]]) / np.sqrt(2.0)


def mixed_mode(s4):
    """(Sdd, Scc), each (F, 2, 2), from a single-ended 4-port (in+, in-, out+, out-).

    All four ports refer to one z0; Sdd then refers to 2 z0, Scc to z0/2
    (Bockelman and Eisenstadt). Smm = M S M^T, M orthogonal.
    """
    s4 = _stack(s4, "S", 4)
    smm = _MIXED @ s4 @ _MIXED.T
    return smm[:, :2, :2], smm[:, 2:, 2:]


def stability_mu(s2):
    """(mu, mu') per frequency of two-ports s2 of shape (F, 2, 2) (Edwards and Sinsky).

    mu  = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|)
    mu' = (1 - |S22|^2) / (|S11 - Delta conj(S22)| + |S12 S21|)
    Both above 1 at a frequency means unconditionally stable there.
    """
    s2 = _stack(s2, "S", 2)
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    feedback = np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + feedback)
        mu_prime = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + feedback)
    if np.any(np.isnan(mu)) or np.any(np.isnan(mu_prime)):
        raise MeasureError("mu is undefined (a matched, unilateral two-port?)")
    return mu, mu_prime


def least_mu(s2):
    """The least of mu and mu' over all frequencies."""
    mu, mu_prime = stability_mu(s2)
    return float(min(mu.min(), mu_prime.min()))


def available_power_dbm(emf_peak, source_resistance=100.0):
    """Available power of a source of peak EMF emf_peak behind R: 10 log10(E^2 / (8 R) / 1 mW)."""
    emf_peak = finite_array(emf_peak, "EMF")
    if np.any(emf_peak <= 0) or not source_resistance > 0:
        raise MeasureError("EMF and source resistance must be positive")
    power = 10.0 * np.log10(emf_peak ** 2 / (8.0 * source_resistance) / 1e-3)
    return power


def emf_peak_from_dbm(power_dbm, source_resistance=100.0):
    """Peak EMF behind R whose available power is power_dbm: sqrt(8 R 1 mW 10^(P/10))."""
    power_dbm = finite_array(power_dbm, "power")
    if not source_resistance > 0:
        raise MeasureError("source resistance must be positive")
    emf = np.sqrt(8.0 * source_resistance * 1e-3 * 10.0 ** (power_dbm / 10.0))
    return emf


def compression_point(power_dbm, gain_db, drop_db=1.0):
    """Input power at which the gain first falls drop_db below the gain at the lowest power.

    Linear interpolation between the two powers that bracket the drop.
    """
    power = finite_vector(power_dbm, "input power")
    gain = finite_vector(gain_db, "gain")
    if power.shape != gain.shape:
        raise MeasureError(f"{power.size} powers but {gain.size} gains")
    if power.size < 3:
        raise MeasureError(f"{power.size} points in the power sweep, fewer than 3")
    if np.any(np.diff(power) <= 0):
        raise MeasureError("input powers are not strictly increasing")
    if not drop_db > 0:
        raise MeasureError("drop_db must be positive")
    target = gain[0] - drop_db
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise MeasureError(f"gain never falls {drop_db:g} dB below {gain[0]:.3f} dB "
                           f"up to {power[-1]:g} dBm (least {gain.min():.3f} dB)")
    k = int(below[0])
    fraction = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    return float(power[k - 1] + fraction * (power[k] - power[k - 1]))


def iip3_dbm(tone_dbm, fundamentals, products):
    """Input third-order intercept of a two-tone test at tone_dbm a tone.

    fundamentals are the output amplitudes at f1 and f2 (f1 < f2), products
    those at 2 f1 - f2 and 2 f2 - f1. Each side gives tone_dbm + 10 log10
    |fundamental / product| with its own neighbour, and the two are averaged
    in dB, so a gain slope across the tones cancels.
    """
    tone_dbm = float(finite_array(tone_dbm, "tone power"))
    fundamentals = finite_vector(fundamentals, "fundamentals", complex)
    products = finite_vector(products, "products", complex)
    if fundamentals.size != 2 or products.size != 2:
        raise MeasureError(f"{fundamentals.size} fundamentals and {products.size} products, "
                           "expected 2 of each")
    if np.any(fundamentals == 0) or np.any(products == 0):
        raise MeasureError("a fundamental or a product is zero")
    sides = tone_dbm + 10.0 * np.log10(np.abs(fundamentals / products))
    return float(sides.mean())
