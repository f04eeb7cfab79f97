"""The p1db bench's stepped sweep, read back from a synthetic record."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import post_p1db  # noqa: E402


def record(powers, gain_db, compress_from=None):
    """EMF stepping through powers, output gain_db above half of it, losing
    2 dB a step from step compress_from on."""
    steps = len(powers)
    time = np.arange(0, steps * post_p1db.STEP_S, 1e-12)
    index = np.minimum((time / post_p1db.STEP_S).astype(int), steps - 1)
    emf = np.sqrt(0.8 * 10 ** (np.array(powers)[index] / 10)) * np.sin(2 * np.pi * post_p1db.TONE_HZ * time)
    loss = np.zeros_like(time)
    if compress_from is not None:
        loss = 2.0 * np.maximum(index - compress_from + 1, 0)
    outd = 0.5 * emf * 10 ** ((gain_db - loss) / 20)
    return {"time": time, "emf": emf, "pkgd": emf / 2, "outd": outd}


@pytest.mark.parametrize("powers", [post_p1db.HIGH_GAIN_DBM, post_p1db.LOW_GAIN_DBM])
def test_powers_are_read_back_from_the_emf(powers):
    available, gain = post_p1db.sweep(record(powers, 20.0))
    assert np.allclose(available, powers, atol=0.01)
    assert np.allclose(gain, 20.0, atol=0.01)


def test_compression_between_two_steps():
    available, gain = post_p1db.sweep(record(post_p1db.HIGH_GAIN_DBM, 20.0, compress_from=5))
    assert gain[4] == pytest.approx(20.0, abs=0.01)
    assert gain[5] == pytest.approx(18.0, abs=0.01)


@pytest.mark.parametrize("steps", [1, 6, 8])
def test_record_of_the_wrong_length(steps):
    powers = (post_p1db.LOW_GAIN_DBM * 2)[:steps]
    with pytest.raises(MeasureError):
        post_p1db.sweep(record(powers, 20.0))


def test_deck_steps_through_the_same_powers():
    deck = (ROOT / "benches" / "p1db.sp").read_text()
    pairs = re.findall(r"^\.param a\d+=\{sqrt\(0\.8\*10\^\(\(low > 0\.5 \? (-?\d+) : (-?\d+)\)/10\)\)\}$",
                       deck, re.MULTILINE)
    # the first step is the small-signal reference, the same in both modes
    first = re.search(r"^\.param a0=\{sqrt\(0\.8\*10\^\((-?\d+)/10\)\)\}$", deck, re.MULTILINE)
    assert first, "no .param a0 line"
    assert [int(first.group(1))] + [int(low) for low, _ in pairs] == post_p1db.LOW_GAIN_DBM
    assert [int(first.group(1))] + [int(high) for _, high in pairs] == post_p1db.HIGH_GAIN_DBM
    assert re.search(r"^\.param step=2n$", deck, re.MULTILINE)
    assert re.search(r"^tran 4p 14n 0 4p$", deck, re.MULTILINE)
