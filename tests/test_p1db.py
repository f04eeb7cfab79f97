"""The p1db bench's stepped sweep, read back from a synthetic record."""

import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import post_p1db  # noqa: E402


def record(steps, gain_db, compress_from=None):
    """EMF stepping through the bench's powers, output gain_db above half of it,
    losing 2 dB a step from step compress_from on."""
    time = np.arange(0, steps * post_p1db.STEP_S, 1e-12)
    index = np.minimum((time / post_p1db.STEP_S).astype(int), steps - 1)
    powers = np.array(post_p1db.POWERS_DBM)[index]
    emf = np.sqrt(0.8 * 10 ** (powers / 10)) * np.sin(2 * np.pi * post_p1db.TONE_HZ * time)
    loss = np.zeros_like(time)
    if compress_from is not None:
        loss = 2.0 * np.maximum(index - compress_from + 1, 0)
    outd = 0.5 * emf * 10 ** ((gain_db - loss) / 20)
    return {"time": time, "emf": emf, "pkgd": emf / 2, "outd": outd}


def test_steps_follow_the_record_length():
    available, gain = post_p1db.sweep(record(11, 20.0))
    assert len(available) == 11
    assert available[0] == pytest.approx(-40, abs=0.01)
    assert available[-1] == pytest.approx(-8, abs=0.01)
    assert np.allclose(gain, 20.0, atol=0.01)


def test_compression_inside_a_short_sweep():
    available, gain = post_p1db.sweep(record(11, 20.0, compress_from=8))
    assert gain[7] == pytest.approx(20.0, abs=0.01)
    assert gain[8] == pytest.approx(18.0, abs=0.01)


def test_record_too_short():
    with pytest.raises(MeasureError):
        post_p1db.sweep(record(1, 20.0))
