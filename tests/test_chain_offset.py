import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
spec = importlib.util.spec_from_file_location("chain_offset_post", ROOT / "benches" / "chain_offset_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

from norcab.measure import MeasureError, line_slope, trip_point  # noqa: E402

DVDD = 1.2


def test_trip_point_of_a_known_search():
    steps = [0, 100e-6, 50e-6, 75e-6, 62.5e-6]
    below = [True, False, True, False, True]
    trip, half_width = trip_point(steps, np.array(below))
    assert trip == pytest.approx(68.75e-6)
    assert half_width == pytest.approx(6.25e-6)


def test_trip_point_ignores_the_order_of_the_decisions():
    steps = np.array([-40e-6, 30e-6, -10e-6, 10e-6])
    below = np.array([True, False, True, False])
    assert trip_point(steps, below) == pytest.approx(trip_point(steps[::-1], below[::-1]))
    assert trip_point(steps, below)[0] == pytest.approx(0.0)


@pytest.mark.parametrize("steps, below", [
    ([0, 1e-6, 2e-6], [True, True, True]),
    ([0, 1e-6, 2e-6], [False, False, False]),
    ([0, 1e-6, 2e-6], [True, False, True]),
    ([0, np.nan, 2e-6], [True, False, False]),
    ([0, 1e-6], [True, False, True]),
    ([0, 1e-6], [1, 0]),
])
def test_trip_point_rejects_garbled_decisions(steps, below):
    with pytest.raises(MeasureError):
        trip_point(steps, np.array(below))


def test_line_slope_keeps_its_sign():
    x = np.array([0.0, 1.0, 2.0, 4.0])
    assert line_slope(x, 3 - 2 * x) == pytest.approx(-2)
    with pytest.raises(MeasureError):
        line_slope([1.0, 1.0], [0.0, 1.0])


def sequence(preamp, latch, gain, decisions=post.DECISIONS, first=100e-6):
    """Waveforms of the bench's search for a chain with a preamplifier offset of `preamp` at out minus ref
    and a latch trip point of `latch`, both in volts at the latch, and a gain of `gain` at the strobe."""
    time = np.arange(0, post.FIRST_RELEASE + post.PERIOD * decisions, 5e-9)
    out = np.full(time.shape, 0.45)
    ref = np.full(time.shape, 0.45)
    acc = np.zeros(time.shape)
    cmp = np.zeros(time.shape)
    op = np.zeros(time.shape)
    on = np.zeros(time.shape)
    step, size = 0.0, first
    for k in range(decisions):
        strobe = post.FIRST_RELEASE + post.STROBE + post.PERIOD * k
        window = (time >= strobe - post.STROBE) & (time < strobe + 0.5e-6)
        spread = preamp - gain * step
        out[window] += spread
        acc[time >= strobe - post.STROBE] = 1e3 * step
        high = spread > latch
        after = time >= strobe + 10e-9
        cmp[after] = DVDD if high else 0.0
        decided = after & (time < strobe + 0.5e-6)
        op[decided], on[decided] = (DVDD, 0.0) if high else (0.0, DVDD)
        step += size if high else -size
        size /= 2
    return {"time": time, "v(out)": out, "v(ref)": ref, "v(cmp)": cmp, "v(acc)": acc,
            "v(xlatch.op)": op, "v(xlatch.on)": on}


def figures(data):
    return dict(line.split(" = ") for line in post.figures(data, DVDD))


def test_figures_of_a_known_chain():
    # 0.5 mV of preamplifier offset and a latch that trips at -1 mV, over a gain of 40: 37.5 uV
    found = figures(sequence(0.5e-3, -1e-3, 40))
    assert float(found["decision_offset_signed_uv"]) == pytest.approx(37.5, abs=3.2)
    assert float(found["decision_offset_uv"]) == pytest.approx(37.5, abs=3.2)
    assert float(found["gain_strobe"]) == pytest.approx(40, rel=1e-3)
    assert float(found["latch_trip_mv"]) == pytest.approx(-1, abs=0.13)
    assert float(found["resolve_ns"]) == pytest.approx(10, abs=5.1)


def test_negative_offset_prints_its_magnitude():
    found = figures(sequence(-0.5e-3, 1e-3, 40))
    assert float(found["decision_offset_signed_uv"]) == pytest.approx(-37.5, abs=3.2)
    assert float(found["decision_offset_uv"]) == pytest.approx(37.5, abs=3.2)


def test_trip_point_beyond_the_search_fails():
    with pytest.raises(MeasureError):
        figures(sequence(0.5e-3, -20e-3, 40))


def test_short_record_fails():
    data = sequence(0.5e-3, -1e-3, 40)
    keep = data["time"] < post.FIRST_RELEASE + 3 * post.PERIOD
    with pytest.raises(MeasureError):
        post.figures({name: values[keep] for name, values in data.items()}, DVDD)


def test_unresolved_latch_fails():
    data = sequence(0.5e-3, -1e-3, 40)
    data["v(xlatch.on)"] = data["v(xlatch.op)"].copy()
    with pytest.raises(MeasureError):
        post.figures(data, DVDD)
