#!/usr/bin/env python3
"""Drift by the box method: calibrate the whole circuit at 27 C, hold the code, sweep -40 to 105 C."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from norcab import calibration, fixture, spice, waves  # noqa: E402
from norcab.measure import MeasureError, average, box_drift_ppm  # noqa: E402

CALIBRATION_TEMP = 27

# the run ends when the check phase swaps to state B, near 75 us at tt, and the output is read over
# the microsecond before, in state A with the final code and the half unit
CALIBRATION_STOP_US = 100
SETTLED_WINDOW = 1e-6

# largest step (ns) and avdd ramp (us) of each try
CALIBRATION_TRIES = ((50, 1), (50, 2), (40, 1))

SWEEP = """.options method=gear reltol=1e-5
.control
op
dc temp {start} {stop} {step}
wrdata {name}.txt v(vbg)
.endc
"""


def at_temperature(header, temp):
    return re.sub(r"(?im)^\.temp .*$", f".temp {temp}", header)


def main():
    header, netlist, folder = spice.environment()
    calibrate = at_temperature(header, CALIBRATION_TEMP)
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.2"))
    # ss at 27 C and 3.0 V stopped with a timestep too small in an hbt of the core for some seeds
    # (doc/notes/calibration_stall.md); another ramp or largest step lands elsewhere
    checking = f"when v(xdut.half) > {dvdd / 2} when v(xdut.swap) > {dvdd / 2}"
    for step_ns, rise_us in CALIBRATION_TRIES:
        deck = calibration.whole_circuit(folder, CALIBRATION_STOP_US, checking, step_ns, rise_us)
        name = f"calibrate-{step_ns}ns-{rise_us}us"
        try:
            spice.run(folder, name, f"* calibration at {CALIBRATION_TEMP} C\n{calibrate}\n{netlist}\n{deck}", minutes=25)
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or (step_ns, rise_us) == CALIBRATION_TRIES[-1]:
                raise
            print(f"calibration run with a {step_ns} ns largest step and a {rise_us} us ramp stopped with a timestep too small; run again")
    data = waves.read_table(folder / "powerup.txt")
    time, half_rail = data["time"], dvdd / 2
    if min(np.interp(time[-1], time, data[f"v(xdut.{net})"]) for net in ("half", "swap")) < half_rail:
        raise MeasureError("calibration did not reach the check phase")
    code = sum(int(np.interp(time[-1], time, data[f"v(xdut.t{k})"]) > half_rail) << k for k in range(5))
    calibrated = average(time, data["v(vbg)"], time[-1] - SETTLED_WINDOW, time[-1])
    print(f"calibrated_code = {code}")

    circuit = fixture.reference(0, code)
    start = spice.nodeset(spice.settle(folder, calibrate, netlist, circuit))
    static = fixture.reference(0, code, supply="vavdd avdd 0 dc {vdd}")
    temps, volts = [], []
    for name, stop, step in (("hot", 105, 6.5), ("cold", -40, -6.7)):
        text = f"* drift {name}\n{calibrate}\n{netlist}\n{static}{start}\n" + SWEEP.format(start=CALIBRATION_TEMP, stop=stop, step=step, name=name)
        spice.run(folder, name, text)
        sweep = np.loadtxt(folder / f"{name}.txt", ndmin=2)
        temps += list(sweep[:, 0])
        volts += list(sweep[:, 1])
    temps, volts = np.array(temps), np.array(volts)
    order = np.argsort(temps)
    temps, volts = temps[order], volts[order]
    if temps.min() > -40 + 0.05 or temps.max() < 105 - 0.05:
        raise MeasureError(f"the sweep covered {temps.min():g} to {temps.max():g} C, not -40 to 105 C")
    nominal = float(np.interp(CALIBRATION_TEMP, temps, volts))
    print(f"vbg_27_v = {nominal:.5f}")
    # the sweep carries the calibrated seed's draw only while both decks expand the reference
    # blocks first and in the same order, so the two outputs at 27 C must agree
    print(f"draw_agreement_mv = {abs(nominal - calibrated) * 1e3:.4f}")
    print(f"box_mv = {(volts.max() - volts.min()) * 1e3:.3f}")
    print(f"drift_ppm = {box_drift_ppm(temps, volts, nominal):.2f}")


if __name__ == "__main__":
    spice.command(main, "drift")
