"""Known answers for the model's parameter generator and the model bench's decks."""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import decks  # noqa: E402
import params  # noqa: E402
from measure import BOLTZMANN, T0, emf_peak_from_dbm, noise_figure_db  # noqa: E402

CASES = Path(__file__).parent / "cases"
KNOWN = {"fs_hz": 64e9, "gain": -12.0, "tank1_hz": 3.1e9, "tank1_q": 1.0, "tank2_hz": 4.9e9,
         "tank2_q": 1.3, "hp_hz": 0.7e9, "noise_v_rthz": 6e-10, "comp_hz": 3.5e9,
         "vsat_v": 0.07, "rapp_p": 3.0, "cubic_per_v2": 15.0}
KNOWN.update({"wake_s": 20e-9, "switch_s": 3e-9})
KNOWN.update({params.LOW_GAIN + name: KNOWN[name] for name in params.MODE_NAMES})
KNOWN[params.LOW_GAIN + "gain"] = -3.0


def test_response_is_the_gain_where_both_tanks_peak():
    p = dict(KNOWN, tank1_hz=4e9, tank2_hz=4e9, hp_hz=1e3)
    assert abs(params.response(4e9, p)) == pytest.approx(12.0, rel=1e-6)
    assert params.response(4e9, p).real < 0


def test_prewarped_sections_peak_exactly_at_their_frequency():
    freq = np.linspace(3.9e9, 4.1e9, 2001)
    peak = freq[np.argmax(abs(params.bandpass(freq, 4e9, 1.3)))]
    assert peak == pytest.approx(4e9, abs=1e5)
    assert abs(params.highpass(0.7e9, 0.7e9)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_gain_fit_recovers_its_parameters_and_never_reads_4_ghz():
    freq = np.linspace(1e9, 10e9, 181)
    gain = params.response(freq, KNOWN)
    # a wrong value at the comparison point must not move the fit
    gain[np.abs(freq - 4e9) < 1e6] *= 0.5
    fitted, residual = params.fit_gain(freq, gain)
    for name in ["gain", "tank1_hz", "tank1_q", "tank2_hz", "tank2_q", "hp_hz"]:
        assert fitted[name] == pytest.approx(KNOWN[name], rel=2e-3), name
    assert residual < 1e-3


def test_gain_fit_refuses_too_few_points():
    freq = np.linspace(1e9, 2e9, 10)
    with pytest.raises(params.FitError):
        params.fit_gain(freq, params.response(freq, KNOWN))


def test_noise_is_referred_to_half_the_emf():
    freq = np.linspace(3.1e9, 4.8e9, 35)
    emf_density = np.full(freq.size, 4e-18)
    assert params.fit_noise(freq, emf_density) == pytest.approx(1e-9)
    # the same NF from either quantity
    assert params.noise_figure_db(1e-18) == pytest.approx(noise_figure_db(4e-18), abs=1e-9)


def test_nf_of_a_matched_quantity_at_the_source_noise_is_3_db():
    source = BOLTZMANN * T0 * params.SOURCE_OHM
    assert params.noise_figure_db(source) == pytest.approx(10 * math.log10(2))


def test_rapp_one_db_point_known_answer():
    # p = 2: the fundamental drops by 1 dB at 1.00144 times the saturation
    drop = 20 * math.log10(params.describing_gain(1.00144, 1.0, 2.0, 0.0)[0])
    assert drop == pytest.approx(-1.0, abs=2e-3)


def test_cubic_term_gives_its_expansion():
    amplitude = 0.01
    gain = params.describing_gain(amplitude, 1e3, 2.0, 100.0)[0]
    assert gain == pytest.approx(1 + 0.75 * 100 * amplitude ** 2, rel=1e-6)


def test_compressive_cubic_never_folds_back():
    v = np.linspace(0, 2, 2001)
    out = params.nonlinearity(v, 10.0, 2.0, -5.0)
    assert np.all(np.diff(out) >= -1e-12)


def test_noise_fit_leaves_the_band_edges_to_the_comparison():
    freq = np.linspace(3.1e9, 4.8e9, 35)
    emf_density = np.full(freq.size, 4e-18)
    emf_density[[0, -1]] = 4e-16
    assert params.fit_noise(freq, emf_density) == pytest.approx(1e-9)


def test_two_tone_products_of_a_cubic():
    # y = x + 2 x^3, 0.05 V a tone: product 3/4 * 2 * A^3, tones 1 + 9/4 * 2 * A^2
    fundamental, product = params.two_tone_products(0.05, 1e3, 8.0, 2.0)
    assert product == pytest.approx(0.75 * 2 * 0.05 ** 3, rel=1e-6)
    assert fundamental == pytest.approx(0.05 * (1 + 2.25 * 2 * 0.05 ** 2), rel=1e-6)


def test_saturation_im3_against_the_cubic():
    # Rapp p = 1 is w / sqrt(1 + w^2), whose own cubic term is -1/2
    assert params.saturation_im3_db(1e-3, 1.0, 1.0, 0.5) == pytest.approx(0.0, abs=0.01)
    assert params.saturation_im3_db(1e-3, 1.0, 1.0, 0.25) == pytest.approx(6.02, abs=0.01)
    # a high order leaves nothing at small signal
    assert params.saturation_im3_db(14e-3, 0.07, 8.0, 27.0) < -100


def model_two_tone(p, tones, amplitude, cubic):
    """Tones and products of the model's cubic term as phasors: behind the gain
    and the first tank, ahead of the second tank and the high-pass."""
    first = params.first_response(np.array(tones), p) * amplitude
    c = cubic / abs(params.first_response(p["comp_hz"], p)) ** 2
    low, high = tones
    products = np.array([0.75 * c * first[0] ** 2 * np.conj(first[1]),
                         0.75 * c * first[1] ** 2 * np.conj(first[0])])
    rest = params.response(np.array([low, high, 2 * low - high, 2 * high - low]), p) / \
        params.first_response(np.array([low, high, 2 * low - high, 2 * high - low]), p)
    return list(first * rest[:2]), list(products * rest[2:])


@pytest.mark.parametrize("cubic", [15.0, -15.0])
def test_cubic_fit_recovers_its_size_through_the_gains(cubic):
    tones = (3.4e9, 3.6e9)
    outputs, products = model_two_tone(KNOWN, tones, 14e-3, cubic)
    size = params.fit_cubic(tones, [14e-3, 14e-3], outputs, products, KNOWN)
    assert size == pytest.approx(abs(cubic), rel=1e-9)
    # the same products against tones twice as large give a cubic four times smaller
    size = params.fit_cubic(tones, [28e-3, 28e-3], outputs, products, KNOWN)
    assert size == pytest.approx(abs(cubic) / 4, rel=1e-9)


def test_cubic_fit_recovers_the_compiled_models_cubic(tmp_path):
    # the model itself in Icarus, its saturation far away, two tones at -30 dBm
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH; this test needs iverilog and vvp")
    known = dict(KNOWN, vsat_v=10.0, rapp_p=8.0, cubic_per_v2=-15.0)
    path = tmp_path / "known.txt"
    params.write(path, "known", known, "a test")
    amplitude = float(emf_peak_from_dbm(decks.TWO_TONE_DBM)) / 2
    outputs, products = bench.model_two_tone(tmp_path, path, decks.COMPARE_TONES_HZ, amplitude)
    size = params.fit_cubic(decks.COMPARE_TONES_HZ, [amplitude, amplitude], outputs, products, known)
    assert size == pytest.approx(15.0, rel=0.01)


def test_cubic_fit_refuses_missing_products():
    tones = (3.4e9, 3.6e9)
    outputs, products = model_two_tone(KNOWN, tones, 14e-3, 15.0)
    with pytest.raises(params.FitError):
        params.fit_cubic(tones, [14e-3, 14e-3], outputs, [products[0], 0.0], KNOWN)
    with pytest.raises(params.FitError):
        params.fit_cubic(tones, [14e-3, 14e-3], outputs, products[:1], KNOWN)
    with pytest.raises(params.FitError):
        params.fit_cubic(tones, [14e-3, 14e-3], [np.nan, outputs[1]], products, KNOWN)


def one_db_amplitude(vsat, p, cubic):
    low, high = 0.01, 0.5
    for _ in range(60):
        middle = (low + high) / 2
        if params.describing_gain(middle, vsat, p, cubic)[0] > 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    return middle


@pytest.mark.parametrize("cubic", [20.0, -8.0])
def test_compression_fit_takes_the_sign_and_holds_the_one_db_point(cubic):
    amplitude = emf_peak_from_dbm(np.array(decks.COMPRESSION_DBM, dtype=float)) / 2
    truth = 20 * np.log10(params.describing_gain(amplitude, 0.09, 6.0, cubic))
    icp_amplitude = one_db_amplitude(0.09, 6.0, cubic)
    vsat, p, fitted_cubic = params.fit_compression(amplitude, truth, icp_amplitude, abs(cubic), 14e-3)
    assert fitted_cubic == pytest.approx(cubic)
    assert p == pytest.approx(6.0, abs=0.5)
    drop = 20 * math.log10(params.describing_gain(icp_amplitude, vsat, p, fitted_cubic)[0])
    assert drop == pytest.approx(-1.0, abs=0.01)
    fitted = 20 * np.log10(params.describing_gain(amplitude, vsat, p, fitted_cubic))
    assert np.max(abs(fitted - truth)) < 0.1
    assert params.saturation_im3_db(14e-3, vsat, p, fitted_cubic) <= params.SATURATION_IM3_MAX_DB


def test_compression_fit_refuses_a_cubic_that_alone_compresses_past_the_point():
    # -200 / V^2 alone is 1 dB down near 43 mV, below the asked 60 mV
    amplitude = emf_peak_from_dbm(np.array(decks.COMPRESSION_DBM, dtype=float)) / 2
    gains = np.linspace(0, -6, amplitude.size)
    with pytest.raises(params.FitError):
        params.fit_compression(amplitude, gains, 0.06, 200.0, 50e-3)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "tt.txt"
    params.write(path, "tt", KNOWN, "a test")
    text = path.read_text()
    assert text.startswith("# Touwave model parameters, tt\n# generated by model/params.py")
    back = params.read(path)
    for name in params.NAMES:
        assert back[name] == pytest.approx(KNOWN[name], rel=1e-3)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("hp_hz", "hp1_hz"), "unknown"),
    (lambda text: text + "gain = 3\n", "repeated"),
    (lambda text: text.replace("\nrapp_p = 3\n", "\n"), "missing"),
])
def test_parameter_file_errors(tmp_path, change, message):
    path = tmp_path / "tt.txt"
    params.write(path, "tt", KNOWN, "a test")
    path.write_text(change(path.read_text()))
    with pytest.raises(params.FitError, match=message):
        params.read(path)


LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
"""


@pytest.mark.parametrize("condition, name", [
    (("tt", 1.2, 27.0, "typ", "typ"), "tt"),
    (("ss", 1.08, 85.0, "wcs", "wcs"), "ss_hot"),
    (("ss", 1.32, 85.0, "wcs", "wcs"), "ss_1p32V_85C"),
    (("ss", 1.08, -20.0, "wcs", "wcs"), "ss_1p08V_m20C"),
    (("tt", 1.08, 27.0, "typ", "typ"), "tt_1p08V_27C"),
    (("ff", 1.32, -20.0, "bcs", "bcs"), "ff_1p32V_m20C"),
])
def test_condition_names_a_locked_corner_or_its_supply_and_temperature(tmp_path, condition, name):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    assert params.condition_name(*condition, limits=limits) == name


@pytest.mark.parametrize("condition, message", [
    (("ss", 1.08, 85.0, "bcs", "bcs"), "pairs ss transistors with wcs"),
    (("ff", 1.32, -20.0, "bcs", "typ"), "pairs ff transistors with bcs"),
    (("sf", 1.2, 27.0, "typ", "typ"), "no parameters for sf"),
])
def test_condition_refuses_what_the_files_do_not_pair(tmp_path, condition, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    with pytest.raises(params.FitError, match=message):
        params.condition_name(*condition, limits=limits)


def test_condition_of_the_project_corners():
    assert params.condition_name("ss", 1.08, -20.0, "wcs", "wcs") == "ss_cold"
    assert params.condition_name("ff", 1.32, -20.0, "bcs", "bcs") == "ff_cold"


def wakeup_record(path, rows):
    lines = ["| corner | mode | off | wakeup_us | gain_error_db |", "|---|---|---|---|---|"]
    lines += [f"| {corner} | {mode} | full | {time} | 0.01 |" for corner, mode, time in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("rows", [
    [("tt", "high", "0.30"), ("tt", "low", "0.25"), ("ss_hot", "high", "0.55"), ("ss_hot", "low", "0.45")],
    [("ss_hot", "low", "0.45"), ("ss_hot", "high", "0.55"), ("tt", "low", "0.25"), ("tt", "high", "0.30")],
])
def test_wake_time_of_a_corner_and_of_a_condition_the_record_never_ran(tmp_path, rows):
    path = wakeup_record(tmp_path / "wakeup.md", rows)
    assert params.wake_s("tt", path) == pytest.approx(0.30e-6)
    assert params.wake_s("ss_hot", path) == pytest.approx(0.55e-6)
    assert params.wake_s("tt_1p08V_85C", path) == pytest.approx(0.55e-6)


def test_wake_time_refuses_an_empty_or_garbled_record(tmp_path):
    with pytest.raises(params.FitError, match="no wake-up rows"):
        params.wake_s("tt", wakeup_record(tmp_path / "empty.md", []))
    with pytest.raises(params.FitError, match="not a number"):
        params.wake_s("tt", wakeup_record(tmp_path / "garbled.md", [("tt", "high", "fast")]))
    with pytest.raises(params.FitError, match="missing"):
        params.wake_s("tt", tmp_path / "absent.md")


def test_known_answer_files_hold_every_name():
    for name in ["model_known.txt", "model_known_cubic.txt"]:
        assert set(params.read(CASES / name)) == set(params.NAMES)


def test_nodeset_follows_the_netlist():
    assert "xcore.xbias_n1" in decks.nodeset(CASES / "core_extracted.spice")
    assert "xcore.xbias.n1" in decks.nodeset(CASES / "core_schematic.spice")


def test_compression_steps_start_in_phase_and_add_up():
    deck = decks.compression("header.spice", CASES / "core_extracted.spice")
    sources = [line.split() for line in deck.splitlines() if line.startswith(("vsrc ", "vstep"))]
    assert len(sources) == len(decks.COMPRESSION_DBM)
    total = 0.0
    for index, words in enumerate(sources):
        amplitude, freq, delay = (float(words[6]), float(words[7]), float(words[8].rstrip(")")))
        total += amplitude
        assert total == pytest.approx(emf_peak_from_dbm(decks.COMPRESSION_DBM[index]), rel=1e-6)
        assert (freq * delay) == pytest.approx(round(freq * delay), abs=1e-6)
    assert sources[-1][2] == "0"


def test_two_tone_deck_sets_both_tones():
    deck = decks.two_tone("header.spice", CASES / "core_extracted.spice", decks.COMPARE_TONES_HZ,
                          decks.COMPARE_WINDOW_S, "t.txt")
    sources = [line.split() for line in deck.splitlines() if line.startswith(("vsrc ", "vtone2 "))]
    assert [float(words[7]) for words in sources] == list(decks.COMPARE_TONES_HZ)
    for words in sources:
        assert float(words[6]) == pytest.approx(emf_peak_from_dbm(decks.TWO_TONE_DBM), rel=1e-6)
    assert sources[0][1:3] == ["emf", "tone2"] and sources[1][1:3] == ["tone2", "0"]
    # each window holds whole periods of both tones and both products
    pairs = [(tones, decks.FIT_WINDOW_S) for tones in decks.FIT_TONE_PAIRS_HZ]
    for (low, high), window in pairs + [(decks.COMPARE_TONES_HZ, decks.COMPARE_WINDOW_S)]:
        for freq in (low, high, 2 * low - high, 2 * high - low):
            assert freq * window == pytest.approx(round(freq * window), abs=1e-6)


def test_crossing_tone_is_one_high_gain_step_at_4_ghz_on_5_ps():
    deck = decks.crossing_tone("header.spice", CASES / "core_extracted.spice", -40)
    sources = [line.split() for line in deck.splitlines() if line.startswith(("vsrc ", "vstep"))]
    assert len(sources) == 1
    assert float(sources[0][6]) == pytest.approx(emf_peak_from_dbm(-40), rel=1e-6)
    assert float(sources[0][7]) == 4e9
    assert ".param low=0" in deck
    assert f"tran 5p {decks.step_s(4e9):.10g} 0 5p" in deck
