#!/usr/bin/env python3
"""Agreement of the Verilog-A model with the transistors: block runs over temperature at codes 0, 16 and 31
in both states and at three supplies, a fit of the model's parameters to them, the model's own calibration
search at 27 C, and the compiled model against the transistors at that code over -40 to 105 C."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from norcab import fixture, model, spice  # noqa: E402
from norcab.measure import MeasureError  # noqa: E402

CALIBRATION_TEMP = 27
SUPPLIES = (3.0, 3.6)
LOGIC_HIGH = 1.2
# the sweeps start at 27 C, where the operating point is found, and step out to each end
SWEEPS = (("hot", 105, 6.5), ("cold", -40, -6.7))
OUTPUT_RANGE = (0.9, 1.25)
# start-up ends by 13 us after the ramp at every corner
SETTLE_US = 30.0


def circuit(code, half, swap, supply, ramp=False):
    """The static reference with its supply and bit levels at this case's own AVDD."""
    source = f"vavdd avdd 0 dc {supply}" + (f" pwl(0 0 1u 0 11u {supply})" if ramp else "")
    return fixture.reference(swap, code, supply=source, half=bool(half), high=f"{supply:g}")


def sweep_lines(tag, probe="v(vbg)"):
    lines = []
    for end, stop, step in SWEEPS:
        lines += [f"dc temp {CALIBRATION_TEMP} {stop} {step}", f"wrdata {tag}-{end}.txt {probe}"]
    return lines


def read_sweep(folder, tag):
    parts = [np.loadtxt(folder / f"{tag}-{end}.txt", ndmin=2)[:, :2] for end, _, _ in SWEEPS]
    data = np.vstack(parts)
    data = data[np.argsort(data[:, 0], kind="stable")]
    temps, volts = data[:, 0], data[:, 1]
    if temps.min() > -40 + 0.05 or temps.max() < 105 - 0.05:
        raise MeasureError(f"{tag}: the sweep covered {temps.min():g} to {temps.max():g} C, not -40 to 105 C")
    if not np.all(np.isfinite(volts)) or volts.min() < OUTPUT_RANGE[0] or volts.max() > OUTPUT_RANGE[1]:
        raise MeasureError(f"{tag}: the output left {OUTPUT_RANGE[0]} to {OUTPUT_RANGE[1]} V, so the core is not in its working state")
    return temps, volts


def settled(folder, header, netlist, code, half, supply):
    """A .nodeset from the reference settled from its ramp in state A; both states of a code share it."""
    voltages = spice.settle(folder, header, netlist, circuit(code, half, 0, supply, ramp=True), stop_us=SETTLE_US,
                            name=f"settle-{code}-{half}-{supply:g}")
    return spice.nodeset(voltages)


def transistors(folder, header, netlist, starts, case, name):
    """An operating point at 27 C for one (code, half, swap, supply), then the sweep out to each end."""
    control = [".options method=gear reltol=1e-5", ".control", "op"] + sweep_lines(name) + [".endc"]
    code, half, _, supply = case
    if (code, half, supply) not in starts:
        # a nodeset from code 16 left code 31 in a wrong operating point, so each code settles on its own
        starts[code, half, supply] = settled(folder, header, netlist, code, half, supply)
    start = starts[code, half, supply]
    spice.run(folder, name, f"* {name}\n{header}\n{netlist}\n{circuit(*case)}{start}\n" + "\n".join(control), minutes=5)
    temps, volts = read_sweep(folder, name)
    # a sweep that lost its operating point shows as a kink of millivolts between two steps
    kink = np.max(np.abs(np.diff(volts, 2))) if volts.size > 2 else 0.0
    if kink > 1e-3:
        raise MeasureError(f"{name}: the sweep has a kink of {kink * 1e3:.2f} mV, so a point left the working state")
    return temps, volts


def compiled(folder, params, code, half, swap, supply):
    """The model from model/norcab.va, compiled with OpenVAF here, swept over the same temperatures."""
    osdi = folder / "norcab.osdi"
    build = subprocess.run(["openvaf", str(ROOT / "model/norcab.va"), "-o", str(osdi)],
                           capture_output=True, text=True, timeout=300)
    (folder / "openvaf.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not osdi.exists():
        raise MeasureError(f"openvaf failed: {(build.stdout + build.stderr).strip()[-400:]}")

    bits = {"swap": swap, "half": half} | {f"t{k}": (code >> k) & 1 for k in range(5)}
    sources = "\n".join(f"v{name} {name} 0 dc {bit * LOGIC_HIGH}" for name, bit in bits.items())
    deck = f"""* compiled model at code {code}, half {half}, state {'B' if swap else 'A'}
{model.card(params)}
nmodel avdd 0 vbg t4 t3 t2 t1 t0 half swap norcab_fit
vavdd avdd 0 dc {supply}
{sources}
.control
pre_osdi norcab.osdi
{chr(10).join(sweep_lines("model"))}
.endc
"""
    spice.run(folder, "model", deck)
    return read_sweep(folder, "model")


def main():
    header, netlist, folder = spice.environment()
    # every sweep starts from an operating point at 27 C, so the nodesets are taken there too
    header = re.sub(r"(?im)^\.temp .*$", f".temp {CALIBRATION_TEMP}", header)
    vdd = float(os.environ["SIGNOFF_VDD"])

    # block runs for the fit
    cases = [(code, 0, swap, vdd) for code in (0, 16, 31) for swap in (0, 1)]
    cases += [(16, 0, 0, supply) for supply in SUPPLIES if abs(supply - vdd) > 0.01]
    starts = {}
    runs = [transistors(folder, header, netlist, starts, case, f"fit{index}") for index, case in enumerate(cases)]
    columns = [[] for _ in range(6)]
    for (code, half, swap, supply), (temps, volts) in zip(cases, runs):
        for column, values in zip(columns, (code, half, swap, supply, temps, volts)):
            column.extend(np.broadcast_to(values, temps.shape))
    params, residual = model.fit(*columns)
    print(f"fit_points = {len(residual)}")
    print(f"fit_rms_mv = {np.sqrt(np.mean(residual ** 2)) * 1e3:.4f}")
    print(f"fit_max_mv = {np.max(np.abs(residual)) * 1e3:.4f}")
    for key, value in params.items():
        print(f"parameter {key} {value:.8g}")
    (folder / "norcab_fit.mod").write_text(f"* fitted at corner {os.environ.get('SIGNOFF_CORNER', '?')}\n{model.card(params)}\n")

    # the model's own calibration, then both views at that code
    code = model.search(params, vdd, CALIBRATION_TEMP)
    print(f"calibrated_code = {code}")
    temps, volts = transistors(folder, header, netlist, starts, (code, 1, 0, vdd), "check")
    model_temps, model_volts = compiled(folder, params, code, 1, 0, vdd)
    if model_temps.shape != temps.shape or np.max(np.abs(model_temps - temps)) > 1e-6:
        raise MeasureError("the model's sweep and the transistors' do not share their temperatures")
    error = np.abs(model_volts - volts)
    worst = int(np.argmax(error))
    print(f"error_at_c = {temps[worst]:.1f}")
    print(f"error_mv = {error[worst] * 1e3:.4f}")


if __name__ == "__main__":
    spice.command(main, "model")
