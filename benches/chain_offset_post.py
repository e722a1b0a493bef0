#!/usr/bin/env python3
"""Figures of the chain_offset bench from the decisions that benches/chain_offset.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from norcab.measure import MeasureError, line_slope, trip_point  # noqa: E402
from norcab import waves  # noqa: E402

FIRST_RELEASE = 6e-6
PERIOD = 7e-6
STROBE = 3.5e-6
RESOLVED = 0.4e-6
DECISIONS = 6


def decisions(data, dvdd, count=DECISIONS):
    """Step on vbg (V), cmp high, out minus ref at the strobe instant and the latch's resolving time, for each decision."""
    time = data["time"]
    strobes = FIRST_RELEASE + STROBE + PERIOD * np.arange(count)
    if time[-1] < strobes[-1] + RESOLVED:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.3g} us, before decision {count} resolved")

    # acc holds the step in mV per volt, and moves only after each strobe has ended
    steps = 1e-3 * np.interp(strobes, time, data["v(acc)"])
    high = np.interp(strobes + RESOLVED, time, data["v(cmp)"]) > dvdd / 2
    spread = np.interp(strobes, time, data["v(out)"] - data["v(ref)"])

    # resolved once op and on lie half a rail apart
    apart = np.abs(data["v(xlatch.op)"] - data["v(xlatch.on)"])
    crossings = waves.edges(time, apart, dvdd / 2, rising=True)
    resolve = []
    for strobe in strobes:
        later = [at for at in crossings if strobe < at < strobe + RESOLVED]
        if not later:
            raise MeasureError(f"the latch did not resolve within {RESOLVED * 1e9:.0f} ns of the strobe at {strobe * 1e6:.2f} us")
        resolve.append(later[0] - strobe)
    return steps, high, spread, np.array(resolve)


def figures(data, dvdd):
    """Figures of one run as printed, in order."""
    steps, high, spread, resolve = decisions(data, dvdd)

    # cmp high means out above ref, so that step lay below the trip point
    trip, half_width = trip_point(steps, high)
    gain = -line_slope(steps, spread)
    if gain <= 0:
        raise MeasureError(f"out minus ref fell by {gain:.3g} per volt of step, so vbg does not reach the latch")
    latch_trip = np.polyval(np.polyfit(steps, spread, 1), trip)

    return [
        f"decision_offset_uv = {abs(trip) * 1e6:.2f}",
        f"decision_offset_signed_uv = {trip * 1e6:.2f}",
        f"bracket_uv = {half_width * 1e6:.2f}",
        f"gain_strobe = {gain:.2f}",
        f"latch_trip_mv = {latch_trip * 1e3:.4f}",
        f"resolve_ns = {resolve.max() * 1e9:.1f}",
    ]


def main(folder):
    """Print the figures of one run."""
    data = waves.read_table(folder / "chain.txt")
    for line in figures(data, float(os.environ.get("SIGNOFF_DVDD", "1.2"))):
        print(line)


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (MeasureError, OSError, ValueError, KeyError) as error:
        print(f"chain_offset_post: {error}", file=sys.stderr)
        sys.exit(1)
