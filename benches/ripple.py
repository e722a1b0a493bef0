#!/usr/bin/env python3
"""The whole circuit calibrating with an AVDD sine at the frequency where one decision is most sensitive, and
with an AVDD step in the middle of the search; the state difference after calibration and error of each."""

import cmath
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from norcab import calibration, spice, waves  # noqa: E402
from norcab.measure import MeasureError  # noqa: E402
from noise import preamp_step  # noqa: E402
from psrr import supply_transfer  # noqa: E402
from powerup_post import calibration as check_phase  # noqa: E402

RIPPLE_V = 2e-3
STEP_V = 20e-3
STEP_RISE = 100e-9
HARMONICS = range(1, 9)

# two decisions are enough to find the decision period and the instants of release and strobe
TIMING_STOP_US = 40

# room for one rerun, done near 125 us; the run ends at done
STOP_US = 135
CLOCK_CYCLES = 132


def decision_timing(folder, header, netlist, dvdd):
    """Decision period, and release and strobe of the first decision, from a run on a steady supply."""
    deck = calibration.whole_circuit(folder, TIMING_STOP_US, f"when v(done) > {dvdd / 2}")
    spice.run(folder, "timing", f"* decision timing\n{header}\n{netlist}\n{deck}")
    data = waves.read_table(folder / "powerup.txt")
    time = data["time"]
    release = waves.edges(time, data["v(xdut.az)"], dvdd / 2, rising=False)
    strobe = waves.edges(time, data["v(xdut.strobe)"], dvdd / 2, rising=True)
    if len(release) < 2 or not strobe or strobe[0] < release[0]:
        raise MeasureError("the timing run shows fewer than two auto-zero releases or no strobe after the first")
    return release[1] - release[0], release[0], strobe[0]


def most_sensitive(freq, transfer, pole, period, gap):
    """Harmonic of the decision rate with the largest weight of an avdd sine on one decision, and that weight."""
    freq, transfer = np.asarray(freq, dtype=float), np.asarray(transfer, dtype=complex)
    if freq.shape != transfer.shape or freq.size < 2 or np.any(np.diff(freq) <= 0) \
            or not (np.all(np.isfinite(freq)) and np.all(np.isfinite(transfer))):
        raise MeasureError("the supply transfer needs finite values at rising frequencies")
    if not (pole > 0 and period > 0 and 0 < gap < period):
        raise MeasureError(f"pole {pole}, period {period} and gap {gap} are not a decision's")
    best = None
    for harmonic in HARMONICS:
        f = harmonic / period
        if f > freq[-1]:
            break
        gain = np.interp(f, freq, transfer.real) + 1j * np.interp(f, freq, transfer.imag)
        weight = abs(gain) * 2 * abs(math.sin(math.pi * f * gap)) / abs(1 + 1j * f / pole)
        if best is None or weight > best[1]:
            best = (f, weight, gain)
    if best is None:
        raise MeasureError("no harmonic of the decision rate lies in the supply transfer's range")
    return best


def run_case(folder, header, netlist, name, dvdd, supply=None, ripple=None):
    """Code, error and state difference after a calibration on this supply."""
    deck = calibration.whole_circuit(folder, STOP_US, f"when v(done) > {dvdd / 2}", supply=supply, ripple=ripple,
                                      clock_cycles=CLOCK_CYCLES)
    spice.run(folder, name, f"* {name}\n{header}\n{netlist}\n{deck}", minutes=30)
    (folder / "powerup.txt").rename(folder / f"{name}.txt")
    data = waves.read_table(folder / f"{name}.txt")
    _, code, error, difference, _ = check_phase(data, dvdd)
    # seven decisions for one search and its bracket, fourteen with a rerun
    print(f"{name}_decisions = {len(waves.edges(data['time'], data['v(xdut.strobe)'], dvdd / 2))}")
    print(f"{name}_code = {code}")
    print(f"{name}_error = {error}")
    print(f"{name}_difference_mv = {abs(difference) * 1e3:.4f}")
    return error, abs(difference)


def main():
    header, netlist, folder = spice.environment()
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.2"))
    freq, transfer = supply_transfer(folder, header, netlist, "ripple_ac")
    pole, _ = preamp_step(folder, header, netlist)
    period, release, strobe = decision_timing(folder, header, netlist, dvdd)
    gap = strobe - release
    f, weight, gain = most_sensitive(freq, transfer, pole, period, gap)
    print(f"decision_period_us = {period * 1e6:.3f}")
    print(f"ripple_khz = {f / 1e3:.2f}")
    print(f"ripple_weight = {weight:.4f}")

    # phase that puts the largest error on every decision, which sees vbg at the strobe minus vbg at the release
    omega = 2 * math.pi * f
    seen = gain / (1 + 1j * f / pole) * (cmath.exp(1j * omega * strobe) - cmath.exp(1j * omega * release))
    phase = math.pi / 2 - cmath.phase(seen)
    # the sine stops when the half unit comes on, so the check phase reads the state difference undisturbed
    sine = f"{RIPPLE_V}*sin({omega}*time + {phase}) * (v(xdut.half) < {dvdd / 2})"
    # the step rises midway between release and strobe of the third decision
    step_at = release + 2 * period + gap / 2
    step = calibration.ramp(1, f" {step_at} {{vdd}} {step_at + STEP_RISE} {{vdd + {STEP_V}}}")

    cases = [run_case(folder, header, netlist, "sine", dvdd, ripple=sine),
             run_case(folder, header, netlist, "step", dvdd, supply=step)]
    undetected = [difference for error, difference in cases if not error]
    # both cases ending with error high leave no undetected difference
    print(f"undetected_mv = {max(undetected, default=0.0) * 1e3:.4f}")


if __name__ == "__main__":
    spice.command(main, "ripple")
