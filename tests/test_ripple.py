import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
spec = importlib.util.spec_from_file_location("ripple_bench", ROOT / "benches" / "ripple.py")
ripple = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ripple)

from norcab.measure import MeasureError  # noqa: E402

FREQ = np.logspace(4, 7, 61)
PERIOD = 7.5e-6
GAP = 3.5e-6


def test_flat_transfer_picks_the_first_harmonic():
    f, weight, gain = ripple.most_sensitive(FREQ, np.ones_like(FREQ, dtype=complex), 1e12, PERIOD, GAP)
    assert f == pytest.approx(1 / PERIOD)
    assert weight == pytest.approx(2 * abs(np.sin(np.pi * GAP / PERIOD)), rel=1e-6)
    assert gain == pytest.approx(1)


def test_pole_and_transfer_weigh_the_choice_both_ways():
    rising = FREQ / 1e5 + 0j
    f_rising, _, _ = ripple.most_sensitive(FREQ, rising, 1e12, PERIOD, GAP)
    assert f_rising == pytest.approx(8 / PERIOD)
    f_falling, _, _ = ripple.most_sensitive(FREQ, 1e5 / FREQ + 0j, 1e12, PERIOD, GAP)
    assert f_falling == pytest.approx(1 / PERIOD)

    # with the pole at the decision rate, the rising transfer's weight peaks at the third harmonic
    pole = 1 / PERIOD
    expected = {n: n / PERIOD / 1e5 * 2 * abs(np.sin(np.pi * n * GAP / PERIOD)) / abs(1 + 1j * n) for n in range(1, 9)}
    best = max(expected, key=expected.get)
    assert best == 3
    f, weight, _ = ripple.most_sensitive(FREQ, rising, pole, PERIOD, GAP)
    assert f == pytest.approx(best / PERIOD)
    assert weight == pytest.approx(expected[best], rel=1e-3)


def test_garbled_transfer_fails():
    with pytest.raises(MeasureError):
        ripple.most_sensitive(FREQ[::-1], np.ones_like(FREQ, dtype=complex), 1e5, PERIOD, GAP)
    with pytest.raises(MeasureError):
        ripple.most_sensitive(FREQ, np.full(FREQ.shape, np.nan, dtype=complex), 1e5, PERIOD, GAP)
    with pytest.raises(MeasureError):
        ripple.most_sensitive(FREQ, np.ones_like(FREQ, dtype=complex), 1e5, PERIOD, 2 * PERIOD)
