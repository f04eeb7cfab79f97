"""Tests of the measurement module: each figure on a signal with a known answer,
and each refusal on a missing or garbled input."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import (BOLTZMANN, MeasureError, NotSettledError, available_power_dbm,
                     band_stats, compression_point, differential_impedance, emf_peak_from_dbm,
                     emit, fundamental, iip3_dbm, least_mu, mixed_mode, noise_figure_db, read_figures,
                     read_wrdata, s11_db, settling_time, stability_mu, time_in_band,
                     tone_envelope, worst, z_to_s)

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------- read_wrdata

def test_read_wrdata_complex_ac_from_ngspice():
    # rc_ac.dat was written by ngspice 45 from rc_ac.sp: 100 ohm, 1 pF low-pass.
    data = read_wrdata(CASES / "rc_ac.dat", ["v(out)", "I(V1)"])
    assert set(data) == {"frequency", "v(out)", "I(V1)"}
    f = data["frequency"]
    assert f.dtype == float
    np.testing.assert_allclose(f, [1e9, 10 ** 9.5, 1e10], rtol=1e-8)
    expected = 1 / (1 + 2j * np.pi * f * 100 * 1e-12)
    assert np.iscomplexobj(data["v(out)"])
    np.testing.assert_allclose(data["v(out)"], expected, rtol=1e-7)
    np.testing.assert_allclose(data["I(V1)"], -(1 - expected) / 100, rtol=1e-7)


def test_read_wrdata_real_columns(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency       inoise_spectrum onoise_spectrum\n"
                    " 3.10000000e+09  1.65760661e-18  2.07200827e-19 \n"
                    " 4.80000000e+09  1.75760661e-18  2.17200827e-19 \n")
    data = read_wrdata(path, ["onoise_spectrum"])
    assert not np.iscomplexobj(data["onoise_spectrum"])
    np.testing.assert_array_equal(data["onoise_spectrum"], [2.07200827e-19, 2.17200827e-19])
    np.testing.assert_array_equal(data["frequency"], [3.1e9, 4.8e9])
    assert set(read_wrdata(path, None)) == {"frequency", "inoise_spectrum", "onoise_spectrum"}


@pytest.mark.parametrize("name, message", [
    ("absent.dat", "cannot read"),
    ("empty.dat", "empty file"),
    ("header_only.dat", "no data rows"),
    ("short_row.dat", "line 3 has 2 fields, the header names 3"),
    ("not_numeric.dat", "line 3 is not numeric"),
    ("nan_value.dat", "line 3: 'v\\(out\\)' is not finite"),
    ("no_singlescale.dat", "wr_singlescale"),
])
def test_read_wrdata_refuses_garbled_files(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name, ["v(out)"])


def test_read_wrdata_missing_name():
    with pytest.raises(MeasureError, match="no vector 'v\\(in2\\)'.*v\\(out\\)"):
        read_wrdata(CASES / "rc_ac.dat", ["v(out)", "v(in2)"])


# ---------------------------------------------------------------- band_stats

def test_band_stats_takes_the_band_inclusive():
    freq = np.linspace(3.0e9, 5.0e9, 201)  # 10 MHz steps, 171 points in band
    rising = 15 + 2 * (freq - 3.95e9) / 1e9
    assert band_stats(freq, rising) == pytest.approx((13.3, 3.4), abs=1e-9)
    falling = 15 - 2 * (freq - 3.95e9) / 1e9
    assert band_stats(freq, falling) == pytest.approx((13.3, 3.4), abs=1e-9)
    # a dip outside the band is ignored, one inside is not
    dipped = rising.copy()
    dipped[freq < 3.05e9] = 0
    assert band_stats(freq, dipped)[0] == pytest.approx(13.3)
    dipped[np.argmin(abs(freq - 4.0e9))] = 11.0
    assert band_stats(freq, dipped) == pytest.approx((11.0, 16.7 - 11.0))


def test_band_stats_refuses_thin_or_short_sweeps():
    coarse = np.linspace(3.1e9, 4.8e9, 20)
    with pytest.raises(MeasureError, match="20 points in the band.*fewer than 35"):
        band_stats(coarse, np.zeros(20))
    short = np.linspace(3.2e9, 5e9, 100)
    with pytest.raises(MeasureError, match="do not cover the band"):
        band_stats(short, np.zeros(100))
    freq = np.linspace(3e9, 5e9, 201)
    gain = np.full(201, 14.0)
    gain[50] = np.nan
    with pytest.raises(MeasureError, match="gain: not finite at index 50"):
        band_stats(freq, gain)
    with pytest.raises(MeasureError, match="201 points, gain 200"):
        band_stats(freq, np.full(200, 14.0))


# ---------------------------------------------------------------- noise figure

def test_noise_figure_known_densities():
    k_t0_4 = 4 * BOLTZMANN * 290 * 100
    np.testing.assert_allclose(noise_figure_db([0.0, k_t0_4, 3 * k_t0_4]),
                               [0.0, 10 * math.log10(2), 10 * math.log10(4)], atol=1e-12)
    assert noise_figure_db(k_t0_4 / 2, source_resistance=50) == pytest.approx(10 * math.log10(2))
    assert noise_figure_db(4 * BOLTZMANN * 300 * 100, t0=300) == pytest.approx(10 * math.log10(2))


def test_noise_figure_refuses_bad_density():
    with pytest.raises(MeasureError, match="negative"):
        noise_figure_db([1e-18, -1e-18])
    with pytest.raises(MeasureError, match="not finite"):
        noise_figure_db([1e-18, float("nan")])
    with pytest.raises(MeasureError, match="complex"):
        noise_figure_db(np.array([1e-18 + 0j]))


def test_noise_figure_of_a_3db_pad_in_ngspice(tmp_path):
    """ngspice 45 .noise on tests/cases/pad3db.sp: F = 1 + (L - 1) T / T0 with L = 2."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH; this test needs ngspice 45")
    run = subprocess.run([ngspice, "-b", str(CASES / "pad3db.sp")], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    for celsius, expected_db in ((-20, 2.72), (27, 3.09), (85, 3.49)):
        data = read_wrdata(tmp_path / f"pad3db_{celsius}.dat", ["inoise_spectrum"])
        assert len(data["frequency"]) == 5
        nf = noise_figure_db(data["inoise_spectrum"])
        np.testing.assert_allclose(nf, expected_db, atol=0.02, err_msg=f"{celsius} C")
        physical = 10 * math.log10(1 + (2 - 1) * (273.15 + celsius) / 290)
        np.testing.assert_allclose(nf, physical, atol=1e-4, err_msg=f"{celsius} C")


# ---------------------------------------------------------------- impedance and S

def abcd_to_s(a, b, c, d, z0):
    """Textbook two-port ABCD to S, reference z0 at both ports."""
    den = a + b / z0 + c * z0 + d
    return np.array([[(a + b / z0 - c * z0 - d) / den, 2 * (a * d - b * c) / den],
                     [2 / den, (-a + b / z0 - c * z0 + d) / den]])


def series(z):
    return np.array([[1, z], [0, 1]], dtype=complex)


def shunt(z):
    return np.array([[1, 0], [1 / z, 1]], dtype=complex)


def test_s11_cannot_tell_50_from_200_ohm():
    np.testing.assert_allclose(s11_db([50, 200, 150]),
                               20 * np.log10([1 / 3, 1 / 3, 1 / 5]), atol=1e-12)
    assert s11_db(25, z0=50) == pytest.approx(20 * math.log10(1 / 3))


def test_differential_impedance():
    z = differential_impedance(0.6 + 0.1j, -0.4 - 0.1j, 0.01)
    assert z == pytest.approx(100 + 20j)
    with pytest.raises(MeasureError, match="differential current is zero"):
        differential_impedance([1, 1], [0, 0], [0.01, 0])


def test_z_to_s_one_port_keeps_the_sign():
    s = z_to_s(np.array([[[50.0]], [[200.0]]]), 100.0)
    np.testing.assert_allclose(s[:, 0, 0], [-1 / 3, 1 / 3], atol=1e-15)


def test_z_to_s_of_a_tee_matches_abcd():
    za, zb, zc = 30.0 + 20j, 70.0, -45j
    z = np.array([[[za + zc, zc], [zc, zb + zc]]])
    abcd = series(za) @ shunt(zc) @ series(zb)
    np.testing.assert_allclose(z_to_s(z, 50.0)[0], abcd_to_s(*abcd.ravel(), 50.0), atol=1e-12)


def test_z_to_s_per_port_reference():
    z = np.array([[[50.0, 0], [0, 50.0]]])
    np.testing.assert_allclose(z_to_s(z, [50.0, 200.0])[0], [[0, 0], [0, -0.6]], atol=1e-15)
    with pytest.raises(MeasureError, match="shape"):
        z_to_s(np.ones((2, 3)), 50.0)


def four_port_pad(rs=30.0, rx=120.0, rg=80.0):
    """Z of: rs from in+ to out+ and in- to out-, rx from in+ to in-, rg from each out to ground."""
    gs, gx, gg = 1 / rs, 1 / rx, 1 / rg
    y = np.array([[gs + gx, -gx, -gs, 0],
                  [-gx, gs + gx, 0, -gs],
                  [-gs, 0, gs + gg, 0],
                  [0, -gs, 0, gs + gg]])
    return np.linalg.inv(y)[None]


def test_mixed_mode_of_a_known_network():
    rs, rx, rg, z0 = 30.0, 120.0, 80.0, 50.0
    sdd, scc = mixed_mode(z_to_s(four_port_pad(rs, rx, rg), z0))
    # Half circuits, each against z0 (= 2 z0 differential, z0/2 common):
    # differential: rx/2 to the virtual ground, rs, rg; common: rx carries nothing.
    half_dd = abcd_to_s(*(shunt(rx / 2) @ series(rs) @ shunt(rg)).ravel(), z0)
    half_cc = abcd_to_s(*(series(rs) @ shunt(rg)).ravel(), z0)
    np.testing.assert_allclose(sdd[0], half_dd, atol=1e-12)
    np.testing.assert_allclose(scc[0], half_cc, atol=1e-12)
    assert abs(sdd[0, 0, 0] - scc[0, 0, 0]) > 0.1


def test_mixed_mode_crossed_outputs_flip_the_differential_sign():
    s = z_to_s(four_port_pad(), 50.0)
    crossed = s[:, [0, 1, 3, 2]][:, :, [0, 1, 3, 2]]  # out+ and out- swapped
    sdd, scc = mixed_mode(s)
    sdd_x, scc_x = mixed_mode(crossed)
    assert sdd[0, 1, 0].real > 0.1
    np.testing.assert_allclose(sdd_x[0, 1, 0], -sdd[0, 1, 0], atol=1e-12)
    np.testing.assert_allclose(sdd_x[0, 0, 0], sdd[0, 0, 0], atol=1e-12)
    np.testing.assert_allclose(scc_x[0], scc[0], atol=1e-12)
    with pytest.raises(MeasureError, match="expected 4 ports"):
        mixed_mode(np.zeros((1, 2, 2)))


# ---------------------------------------------------------------- stability

def two_port(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


def test_mu_of_known_two_ports():
    # matched 3 dB pad: mu = mu' = 1 / |S12 S21| = 2
    mu, mu_p = stability_mu(two_port(0, 2 ** -0.5, 2 ** -0.5, 0))
    assert (mu[0], mu_p[0]) == pytest.approx((2.0, 2.0))
    # unilateral: mu = 1/|S22|, mu' = 1/|S11|
    mu, mu_p = stability_mu(two_port(0.5, 0, 3.0, 0.3j))
    assert (mu[0], mu_p[0]) == pytest.approx((1 / 0.3, 1 / 0.5))
    # potentially unstable: K < 1
    mu, mu_p = stability_mu(two_port(0.8, 0.2, 5.0, 0.8))
    assert mu[0] == pytest.approx(0.36 / (0.8 + 0.36 * 0.8 + 1.0))
    assert mu[0] < 1 and mu_p[0] < 1
    # negative input resistance: |S11| > 1
    assert least_mu(two_port(1.2, 0.01, 2.0, 0.2)) < 0


def test_least_mu_takes_both_mus_and_every_frequency():
    a = two_port(0.5, 0, 2.0, 0.25)   # mu = 4,   mu' = 2
    b = two_port(0.25, 0, 2.0, 0.5)   # mu = 2,   mu' = 4
    c = two_port(0.8, 0, 2.0, 0.1)    # mu = 10,  mu' = 1.25
    assert least_mu(a) == pytest.approx(2.0)
    assert least_mu(b) == pytest.approx(2.0)
    assert least_mu(np.concatenate([a, c])) == pytest.approx(1.25)
    assert least_mu(np.concatenate([c, b])) == pytest.approx(1.25)


def test_mu_is_the_distance_to_the_unstable_region():
    """Edwards-Sinsky: mu = least |Gamma_L| with |Gamma_in| = 1; mu' the same at the source."""
    rng = np.random.default_rng(7)
    edge = np.exp(2j * np.pi * np.linspace(0, 1, 100001))
    for _ in range(6):
        s11, s12, s21, s22 = 0.6 * np.exp(2j * np.pi * rng.random(4)) * (0.5 + rng.random(4))
        s21 *= 4
        mu, mu_p = stability_mu(two_port(s11, s12, s21, s22))
        x, y = edge - s11, edge - s22
        assert mu[0] == pytest.approx(np.abs(x / (s12 * s21 + x * s22)).min(), rel=1e-6)
        assert mu_p[0] == pytest.approx(np.abs(y / (s12 * s21 + y * s11)).min(), rel=1e-6)


# ---------------------------------------------------------------- fundamental

def ragged_time(periods, points_per_period, seed=3):
    """Non-uniform time points over [0, periods] in units of one period."""
    rng = np.random.default_rng(seed)
    steps = rng.exponential(size=periods * points_per_period)
    steps *= rng.choice([0.2, 5.0], size=steps.size)
    t = np.concatenate(([0], np.cumsum(steps)))
    return t / t[-1] * periods


def test_fundamental_amplitude_and_phase():
    f = 4e9
    t = ragged_time(12, 400) / f
    w = 2 * np.pi * f
    v = 0.3 + 0.7 * np.cos(w * t + 0.4) + 0.2 * np.cos(2 * w * t - 1.0)
    # 6.6 periods in the window: 6 whole ones from t_start are used
    a = fundamental(t, v, f, 1.3 / f, 7.9 / f)
    assert abs(a - 0.7 * np.exp(0.4j)) < 1e-3  # the data's own piecewise-linear error
    assert fundamental(t, np.sin(w * t), f, 0.5 / f, 10.5 / f) == pytest.approx(-1j, abs=1e-3)


def test_fundamental_integrates_a_sparse_triangle_exactly():
    # Triangle of peak 1, sampled at its corners and a few ragged points between:
    # exact as piecewise linear, fundamental 8 / pi^2 in phase with cos.
    f = 1e9
    corners = np.arange(0, 9) * 0.5
    extra = np.array([0.1, 0.13, 0.9, 2.2, 2.27, 2.31, 3.7])
    t = np.sort(np.concatenate((corners, extra)))
    phase = t % 1.0
    v = np.where(phase <= 0.5, 1 - 4 * phase, -3 + 4 * phase)
    a = fundamental(t / f, v, f, 0.0, 4.0 / f)
    assert a == pytest.approx(8 / np.pi ** 2, abs=1e-12)


def test_fundamental_refuses_short_or_uncovered_windows():
    f = 4e9
    t = np.linspace(0, 5 / f, 1001)
    v = np.cos(2 * np.pi * f * t)
    with pytest.raises(MeasureError, match="do not cover the window"):
        fundamental(t, v, f, 1 / f, 6 / f)
    with pytest.raises(MeasureError, match="less than one cycle"):
        fundamental(t, v, f, 1 / f, 1.9 / f)
    with pytest.raises(MeasureError, match="time is not increasing"):
        fundamental(t[::-1], v, f, 1 / f, 3 / f)


# ---------------------------------------------------------------- power and compression

def test_available_power_and_its_inverse():
    assert available_power_dbm(1.0) == pytest.approx(10 * math.log10(1.25))
    assert available_power_dbm(1.0, source_resistance=50) == pytest.approx(10 * math.log10(2.5))
    assert emf_peak_from_dbm(-20.0) == pytest.approx(math.sqrt(8e-3))
    powers = np.array([-40.0, -22.0, 3.0])
    np.testing.assert_allclose(available_power_dbm(emf_peak_from_dbm(powers)), powers)
    with pytest.raises(MeasureError):
        available_power_dbm(0.0)


def test_compression_point_interpolates_the_bracketing_pair():
    power = np.array([-40, -35, -31, -28, -25, -23, -22, -19.5, -16])  # ragged steps

    def gain(p):
        return 15 - 0.01 * np.maximum(p + 30, 0) ** 2

    def between(p0, p1, target):
        return p0 + (p1 - p0) * (gain(p0) - target) / (gain(p0) - gain(p1))

    # 1 dB down between -22 (14.36 dB) and -19.5 (13.8975 dB): -20.054 dBm
    assert compression_point(power, gain(power)) == pytest.approx(between(-22, -19.5, 14.0), abs=1e-9)
    assert between(-22, -19.5, 14.0) == pytest.approx(-20.0541, abs=1e-4)
    # 0.5 dB down between -23 (14.51 dB) and -22 (14.36 dB)
    assert compression_point(power, gain(power), drop_db=0.5) == pytest.approx(
        between(-23, -22, 14.5), abs=1e-9)


def test_compression_point_refers_to_the_lowest_power_gain():
    power = np.arange(-30.0, -23.0)
    gain = np.array([15.0, 15.3, 15.5, 15.2, 14.6, 13.9, 13.0])  # expands first
    assert compression_point(power, gain) == pytest.approx(-26 + 0.6 / 0.7, abs=1e-9)


def test_compression_point_refusals():
    with pytest.raises(MeasureError, match="not strictly increasing"):
        compression_point([-30, -20, -20, -10], [15, 14.5, 14, 13])
    with pytest.raises(MeasureError, match="fewer than 3"):
        compression_point([-30, -20], [15, 13])
    with pytest.raises(MeasureError, match="never falls 1 dB"):
        compression_point([-30, -25, -20], [15, 14.8, 14.5])


def test_iip3_of_a_cubic_from_its_two_tone_record():
    # y = x - 0.1 x^3 with two 0.1 V tones: intercept at 4 / (3 * 0.1) V^2,
    # in dB of V^2 here, read through fundamental() as the benches read it
    f1, f2 = 3.8e9, 4.2e9
    t = np.linspace(0, 5e-9, 20001)
    x = 0.1 * (np.sin(2 * np.pi * f1 * t) + np.sin(2 * np.pi * f2 * t))
    y = x - 0.1 * x ** 3
    tones = [fundamental(t, y, f, 0, 5e-9) for f in (f1, f2)]
    products = [fundamental(t, y, f, 0, 5e-9) for f in (2 * f1 - f2, 2 * f2 - f1)]
    # the tones' own compression, 1 - 9/4 * 0.1 * 0.01, lowers it by 0.01 dB
    expected = 10 * math.log10(4 / 0.3) + 10 * math.log10(1 - 0.00225)
    assert iip3_dbm(20 * math.log10(0.1), tones, products) == pytest.approx(expected, abs=2e-3)


def test_iip3_averages_the_two_sides_in_db():
    # lower product 60 dB and upper 80 dB below its tone: 0 and +10 dBm
    assert iip3_dbm(-30, [2.0, 1.0j], [2e-3, -1e-4]) == pytest.approx(5.0, abs=1e-9)
    assert iip3_dbm(-30, [1.0, 1.0], [1e-2, 1e-2]) == pytest.approx(-10.0, abs=1e-9)


def test_iip3_refusals():
    with pytest.raises(MeasureError, match="expected 2 of each"):
        iip3_dbm(-30, [1.0, 1.0, 1.0], [1e-2, 1e-2])
    with pytest.raises(MeasureError, match="is zero"):
        iip3_dbm(-30, [1.0, 1.0], [1e-2, 0.0])
    with pytest.raises(MeasureError, match="not finite"):
        iip3_dbm(-30, [1.0, np.nan], [1e-2, 1e-2])
    with pytest.raises(MeasureError, match="no data"):
        iip3_dbm(-30, [], [])


# ---------------------------------------------------------------- settling

T_SETTLE = np.array([0.0, 0.4, 1.0, 2.0, 3.0, 4.0, 5.0])


def test_settling_time_last_entry_into_the_band():
    ringing = np.array([0.0, 0.3, 1.0, 1.05, 1.0, 1.0, 1.0])        # 1.02 at t = 2.6
    early = np.array([0.0, -0.2, -0.45, -0.5, -0.5, -0.5, -0.5])    # -0.49 at t = 1.8
    late = np.array([0.0, -0.2, -0.4, -0.45, -0.47, -0.5, -0.5])    # -0.49 at t = 3 + 2/3
    targets = {"ringing": 1.0, "bias": -0.5}
    assert settling_time(T_SETTLE, {"ringing": ringing, "bias": early}, 0.5,
                         targets) == pytest.approx(2.6 - 0.5)
    assert settling_time(T_SETTLE, {"bias": early, "ringing": ringing}, 0.5,
                         targets) == pytest.approx(2.6 - 0.5)
    assert settling_time(T_SETTLE, {"ringing": ringing, "bias": late}, 0.5,
                         targets) == pytest.approx(3 + 2 / 3 - 0.5)
    assert settling_time(T_SETTLE, {"bias": late, "ringing": ringing}, 0.5,
                         targets) == pytest.approx(3 + 2 / 3 - 0.5)
    # in band from t_ref on: settled at once
    assert settling_time(T_SETTLE, {"bias": late}, 4.5, {"bias": -0.5}) == 0.0


def test_settling_time_with_a_loose_band():
    ringing = np.array([0.0, 0.3, 1.0, 1.05, 1.0, 1.0, 1.0])
    # 10 % band: 0.9 reached between t = 0.4 (0.3) and 1.0 (1.0), at 0.4 + 0.6 * 0.6 / 0.7
    got = settling_time(T_SETTLE, {"r": ringing}, 0.0, {"r": 1.0}, tolerance=0.1)
    assert got == pytest.approx(0.4 + 0.6 * 0.6 / 0.7)


def test_settling_refuses_a_bias_that_never_started():
    started = np.array([0.0, 0.3, 1.0, 1.0, 1.0, 1.0, 1.0])
    leakage = np.full(7, 1e-9)
    with pytest.raises(NotSettledError, match="i_bias2 ends at 1e-09, 1 of its target"):
        settling_time(T_SETTLE, {"i_bias1": started, "i_bias2": leakage}, 0.5,
                      {"i_bias1": 1.0, "i_bias2": 1e-3})
    drifting = np.array([0.0, 0.3, 1.0, 1.0, 1.0, 1.01, 1.03])
    with pytest.raises(NotSettledError, match="v_ref ends at 1.03, 0.03 of its target"):
        settling_time(T_SETTLE, {"v_ref": drifting}, 0.5, {"v_ref": 1.0})


def test_settling_refuses_bad_targets():
    sig = {"a": np.ones(7)}
    with pytest.raises(MeasureError, match="target of a is 0.0"):
        settling_time(T_SETTLE, sig, 0.5, {"a": 0.0})
    with pytest.raises(MeasureError, match="differ in b"):
        settling_time(T_SETTLE, sig, 0.5, {"a": 1.0, "b": 1.0})
    with pytest.raises(MeasureError, match="differ in a"):
        settling_time(T_SETTLE, sig, 0.5, {})
    with pytest.raises(MeasureError, match="outside the record"):
        settling_time(T_SETTLE, sig, 6.0, {"a": 1.0})


def test_time_in_band_last_entry_from_either_side():
    # falls from 5 into [0, 1] at t = 1.5 (from above), rises from -1 at 3.5 (from below)
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    from_above = np.array([5.0, 3.0, -1.0, 0.5, 0.5, 0.5])
    # leaves at 2, back in between t = 2 (-1) and 3 (0.5): 2 + 1 / 1.5
    assert time_in_band(t, from_above, 0.0, 1.0, 0.0) == pytest.approx(2 + 1 / 1.5)
    from_below = np.array([-1.0, -1.0, -1.0, -1.0, 1.0, 0.8])
    assert time_in_band(t, from_below, 0.0, 1.0, 0.5) == pytest.approx(3.5 - 0.5)
    # inside from t_ref on
    assert time_in_band(t, from_above, -2.0, 1.0, 2.5) == 0.0


def test_time_in_band_refusals():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(NotSettledError, match="ends at 2"):
        time_in_band(t, np.array([0.0, 0.5, 2.0]), 0.0, 1.0, 0.0)
    with pytest.raises(MeasureError, match="empty"):
        time_in_band(t, np.zeros(3), 1.0, 1.0, 0.0)
    with pytest.raises(MeasureError, match="outside the record"):
        time_in_band(t, np.zeros(3), -1.0, 1.0, 3.0)
    with pytest.raises(MeasureError, match="not finite"):
        time_in_band(t, np.array([0.0, np.nan, 0.0]), -1.0, 1.0, 0.0)


def test_tone_envelope_follows_a_step_in_amplitude():
    # 1 GHz tone of 1 V that steps to 0.5 V at 10 ns, windows of 2 ns
    t = np.linspace(0, 20e-9, 20001)
    v = np.where(t < 10e-9, 1.0, 0.5) * np.sin(2 * np.pi * 1e9 * t)
    ends, amplitudes = tone_envelope(t, v, 1e9, 0.0, 20e-9, 2e-9)
    assert ends[0] == pytest.approx(2e-9)
    assert np.diff(ends) == pytest.approx(np.full(ends.size - 1, 0.5e-9))
    before, after = ends <= 10e-9 + 1e-15, ends >= 12e-9 - 1e-15
    assert amplitudes[before] == pytest.approx(np.ones(before.sum()), abs=1e-3)
    assert amplitudes[after] == pytest.approx(np.full(after.sum(), 0.5), abs=1e-3)
    with pytest.raises(MeasureError, match="no window"):
        tone_envelope(t, v, 1e9, 0.0, 1e-9, 2e-9)


# ---------------------------------------------------------------- worst and emit

def test_worst_in_both_orders():
    assert worst({"s1": 12.5, "s2": 11.0}, "min") == ("s2", 11.0)
    assert worst({"s1": 11.0, "s2": 12.5}, "min") == ("s1", 11.0)
    assert worst({"s1": 12.5, "s2": 11.0}, "max") == ("s1", 12.5)
    assert worst({"s1": 11.0, "s2": 12.5}, "max") == ("s2", 12.5)
    assert worst({"tt": -7.0, "ss_hot": -6.2, "ff_cold": -8.0}, "max") == ("ss_hot", -6.2)


def test_worst_refusals():
    with pytest.raises(MeasureError, match="no values"):
        worst({}, "min")
    with pytest.raises(MeasureError, match="sample s2 is nan"):
        worst({"s1": 1.0, "s2": float("nan")}, "max")
    with pytest.raises(MeasureError, match="expected 'min' or 'max'"):
        worst({"s1": 1.0}, "least")


def test_emit_prints_one_line(capsys):
    emit("ac.gain_min_db", 12.3456789)
    emit("power.power_mw", np.float64(18.25), digits=3)
    assert capsys.readouterr().out == "ac.gain_min_db = 12.3457\npower.power_mw = 18.2\n"


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -np.inf, 1 + 1j, "12"])
def test_emit_refuses_non_finite(value, capsys):
    with pytest.raises(MeasureError, match="noise.nf_max_db"):
        emit("noise.nf_max_db", value)
    assert capsys.readouterr().out == ""


def test_read_figures_reads_back_what_emit_printed(tmp_path, capsys):
    emit("gain_db", 21.3139)
    emit("icp_dbm", -14.0536)
    log = tmp_path / "post.log"
    log.write_text("Note: a line of ngspice\n" + capsys.readouterr().out + "done\n")
    assert read_figures(log) == {"gain_db": 21.3139, "icp_dbm": -14.0536}


def test_read_figures_refuses_a_log_without_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("Note: nothing printed\n")
    with pytest.raises(MeasureError, match="holds no figure"):
        read_figures(log)
    with pytest.raises(MeasureError, match="cannot read"):
        read_figures(tmp_path / "missing.log")


def test_emit_refuses_bad_names():
    with pytest.raises(MeasureError, match="figure name"):
        emit("ac gain", 1.0)
