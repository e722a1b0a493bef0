#!/usr/bin/env python3
"""Figures of the powerup bench from the waveforms that benches/powerup.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from norcab.measure import MeasureError, average, settling_time, whole_cycles  # noqa: E402
from norcab import waves  # noqa: E402

RAMP_END = 11e-6
WINDOW = 0.5e-6


def calibration(data, dvdd):
    """Time of done, final code, error level, and the state difference (B minus A) in the check phase and in the first trial."""
    time = data["time"]
    vbg = data["v(vbg)"]
    half_rail = dvdd / 2
    done_rise = waves.edges(time, data["v(done)"], half_rail, rising=True)
    if not done_rise:
        raise MeasureError("done never rose")
    done_at = done_rise[0]
    swap_rise = waves.edges(time, data["v(xdut.swap)"], half_rail, rising=True, before=done_at)
    swap_fall = waves.edges(time, data["v(xdut.swap)"], half_rail, rising=False, before=done_at)
    if len(swap_rise) < 6 or len(swap_fall) < 6:
        raise MeasureError(f"the search and check phase swapped {len(swap_rise)} times, not 6 or more")

    def level(at):
        return average(time, vbg, at - WINDOW, at)

    end = time[-1]
    code = sum(int(np.interp(end, time, data[f"v(xdut.t{k})"]) > half_rail) << k for k in range(5))
    error = int(np.interp(end, time, data["v(error)"]) > half_rail)
    check = level(swap_fall[-1]) - level(swap_rise[-1])
    before = level(swap_fall[0]) - level(swap_rise[0])
    return done_at, code, error, check, before


def figures(data, dvdd, start=RAMP_END):
    """Figures of one run as printed, in order; settle_us counts from start (the end of the supply ramp)."""
    time = data["time"]
    vbg = data["v(vbg)"]
    half_rail = dvdd / 2
    done_at, code, error, check, before = calibration(data, dvdd)

    # the output's movement over one auto-zero phase before the first release, the phase's length
    # taken from the second decision
    first_swap = waves.edges(time, data["v(xdut.swap)"], half_rail, rising=True)[0]
    az_fall = waves.edges(time, data["v(xdut.az)"], half_rail, rising=False)
    first = [at for at in az_fall if at < first_swap]
    second = [at for at in az_fall if at > first_swap]
    az_rise = [at for at in waves.edges(time, data["v(xdut.az)"], half_rail, rising=True)
               if first and second and first[-1] < at < second[0]]
    if not az_rise:
        raise MeasureError("the first two decisions show no auto-zero phase between their releases")
    msb_start = first[-1] - (second[0] - az_rise[0])
    msb_drift = abs(np.interp(first[-1], time, vbg) - np.interp(msb_start, time, vbg))

    end = time[-1]
    final = average(time, vbg, end - 10e-6, end)
    vbg_settle = start + settling_time(time, vbg, final, 1e-3 * final, start=start)
    # the logic draws its charge at each clock edge, so dvdd is averaged over whole cycles while the clock runs
    clock_start, clock_stop = whole_cycles(waves.edges(time, data["v(clk)"], half_rail), done_at)
    supply_ua = 1e6 * (average(time, -data["i(vavdd)"], done_at + 5e-6, end)
                       + average(time, -data["i(vdvdd)"], clock_start, clock_stop))
    collector = max(data["v(xdut.xcore.c1)"].max(), data["v(xdut.xcore.c2)"].max())

    return [
        f"final_code = {code}",
        f"error_level = {error}",
        f"done_us = {done_at * 1e6:.3f}",
        f"difference_mv = {abs(check) * 1e3:.4f}",
        f"difference_signed_mv = {check * 1e3:.4f}",
        f"difference_before_mv = {abs(before) * 1e3:.4f}",
        f"msb_drift_mv = {msb_drift * 1e3:.4f}",
        f"settle_us = {(max(done_at, vbg_settle) - start) * 1e6:.3f}",
        f"supply_ua = {supply_ua:.3f}",
        f"vbg_v = {final:.5f}",
        f"collector_max_v = {collector:.4f}",
    ]


def main(folder, table="powerup", start=RAMP_END):
    """Print the figures of one run."""
    data = waves.read_table(folder / f"{table}.txt")
    for line in figures(data, float(os.environ.get("SIGNOFF_DVDD", "1.2")), start):
        print(line)


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (MeasureError, OSError, ValueError, KeyError) as error:
        print(f"powerup_post: {error}", file=sys.stderr)
        sys.exit(1)
