#!/usr/bin/env python3
"""Yield of the drift and state difference rows from the Verilog-A model over a thousand mismatch draws,
set beside the transistor seeds of the drift bench.

    python3 scripts/model_yield.py FIT_FOLDER SEED_FOLDER [LABEL]

FIT_FOLDER holds the model bench's fitted card of each corner as CORNER/norcab_fit.mod (make model_yield
puts them there). SEED_FOLDER is the spec folder of a signoff run with the drift bench's seeds
(drift/CORNER_sample_N/hot.txt and cold.txt). LABEL names that run.
"""

import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from norcab import model  # noqa: E402
from norcab.measure import MeasureError, box_drift_ppm  # noqa: E402

PARTS = 1000
SEED = 7
CORNERS = {"tt": (3.3, 27.0), "slow": (3.0, -40.0), "fast": (3.6, 105.0)}
CALIBRATION_TEMP = 27.0
TEMPS = np.arange(-40.0, 105.1, 5.0)
DRIFT_LIMIT = 80.0
DIFFERENCE_LIMIT = 1e-3

# kit mismatch per instance, and the instance counts of the core
HBT_AREA = 0.10
Q1_UNITS, Q2_UNITS = 128, 16
RSIL_SHEET = 1.2e-2     # %um over sqrt(w l)
RSIL_WIDTH = 0.01       # um^1.5 over sqrt(l)
R1_UNITS, R2_UNITS, RSIL_W, RSIL_L = 12, 45, 1.0, 64.0
PMOS_VTH = 4.5e-3       # V um
PMOS_BETA = 0.4e-2      # um
MIRROR_W, MIRROR_L, MIRROR_GM_ID = 32.0, 10.0, 4.0


def sigmas():
    """Relative sigma of Q1's and Q2's area, of R2/R1 and of the mirror ratio, from the kit's figures."""
    unit_r = math.hypot(RSIL_SHEET / math.sqrt(RSIL_W * RSIL_L), RSIL_WIDTH / math.sqrt(RSIL_L) / RSIL_W)
    area = MIRROR_W * MIRROR_L
    return {
        "dq1": HBT_AREA / math.sqrt(Q1_UNITS),
        "dq2": HBT_AREA / math.sqrt(Q2_UNITS),
        "dres": unit_r * math.sqrt(1 / R1_UNITS + 1 / R2_UNITS),
        "dmirror": math.sqrt(2) * math.hypot(MIRROR_GM_ID * PMOS_VTH, PMOS_BETA) / math.sqrt(area),
    }


def read_card(path):
    text = Path(path).read_text()
    found = re.search(r"^\.model\s+\S+\s+norcab\s+(.*)$", text, re.M)
    if not found:
        raise MeasureError(f"{path} holds no .model card of norcab")
    params = {}
    for pair in found.group(1).split():
        key, _, value = pair.partition("=")
        params[key] = float(value)
    missing = set(model.FITTED) - set(params)
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(sorted(missing))}")
    return {key: value for key, value in params.items() if key in model.FITTED}


def compiled_sweep(folder, cards, codes, supply):
    """Every part at its code with the half unit, state A, swept over temperature in the compiled model."""
    lines = ["* model yield", "vhi hi 0 dc 1.2", "vlo lo 0 dc 0", f"vavdd avdd 0 dc {supply}"]
    for index, (card, code) in enumerate(zip(cards, codes)):
        bits = " ".join("hi" if (code >> k) & 1 else "lo" for k in range(4, -1, -1))
        lines.append(card.replace("norcab_fit norcab", f"part{index} norcab"))
        lines.append(f"n{index} avdd 0 out{index} {bits} hi lo part{index}")
    lines += [".control", "pre_osdi norcab.osdi", f"dc temp {TEMPS[0]} {TEMPS[-1]} {TEMPS[1] - TEMPS[0]}",
              "wrdata sweep.txt " + " ".join(f"v(out{index})" for index in range(len(cards))), ".endc", ".end"]
    (folder / "yield.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "yield.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
        raise MeasureError(f"ngspice failed on the yield deck: {(done.stdout + done.stderr)[-400:]}")
    data = np.loadtxt(folder / "sweep.txt", ndmin=2)
    if data.shape != (TEMPS.size, 2 * len(cards)):
        raise MeasureError(f"sweep.txt has shape {data.shape}, not {TEMPS.size} by {2 * len(cards)}")
    return data[:, 1::2].T


def seed_figures(spec, corner):
    """vbg at 27 C and the box drift of each transistor seed of the drift bench at one corner."""
    folders = sorted((spec / "drift").glob(f"{corner}_sample_*"))
    if not folders:
        raise MeasureError(f"no drift seeds of corner {corner} under {spec}")
    nominal, drift = [], []
    for folder in folders:
        data = np.vstack([np.loadtxt(folder / f"{name}.txt", ndmin=2)[:, :2] for name in ("cold", "hot")])
        data = data[np.argsort(data[:, 0])]
        at_27 = float(np.interp(CALIBRATION_TEMP, data[:, 0], data[:, 1]))
        nominal.append(at_27)
        drift.append(box_drift_ppm(data[:, 0], data[:, 1], at_27))
    return np.array(nominal), np.array(drift)


def sigma_interval(count, confidence=0.9):
    """Range of true sigma over sample sigma that a sample of count values leaves open, from chi-square."""
    from scipy.stats import chi2
    tail = (1 - confidence) / 2
    return (math.sqrt((count - 1) / chi2.ppf(1 - tail, count - 1)), math.sqrt((count - 1) / chi2.ppf(tail, count - 1)))


def corner_yield(folder, params, corner, draws, spec):
    supply, temp = CORNERS[corner]
    parts = [params | {name: float(values[index]) for name, values in draws.items()} for index in range(PARTS)]

    # drift: calibrated at 27 C, then the code held over temperature
    drift_codes = [model.search(part, supply, CALIBRATION_TEMP) for part in parts]
    cards = [model.card(part) for part in parts]
    volts = compiled_sweep(folder, cards, drift_codes, supply)
    twin = np.array([model.vbg(part, code, 1, 0, supply, TEMPS) for part, code in zip(parts, drift_codes)])
    agreement = float(np.max(np.abs(volts - twin)))
    if agreement > 1e-6:
        raise MeasureError(f"the compiled model and its equations differ by {agreement * 1e3:.4f} mV")
    at_27 = volts[:, int(np.argmin(np.abs(TEMPS - CALIBRATION_TEMP)))]
    drift = np.array([box_drift_ppm(TEMPS, row, nominal) for row, nominal in zip(volts, at_27)])

    # state difference: calibrated at the corner's temperature and read there
    codes = [model.search(part, supply, temp) for part in parts]
    difference = np.array([abs(model.vbg(part, code, 1, 1, supply, temp) - model.vbg(part, code, 1, 0, supply, temp))
                           for part, code in zip(parts, codes)])

    seeds_27, seeds_drift = seed_figures(spec, corner)
    low, high = sigma_interval(len(seeds_drift))
    lines = [
        f"## {corner} ({supply} V, difference read at {temp:g} C)",
        f"model parts: {PARTS}, codes {min(codes)} to {max(codes)} (drift: {min(drift_codes)} to {max(drift_codes)})",
        f"compiled model against its equations: {agreement * 1e6:.3f} uV at most",
        f"parts over {DRIFT_LIMIT:g} ppm/C: {np.mean(drift > DRIFT_LIMIT) * 100:.1f} %",
        f"parts over {DIFFERENCE_LIMIT * 1e3:g} mV of state difference: {np.mean(difference > DIFFERENCE_LIMIT) * 100:.1f} %",
        f"drift ppm/C: mean {drift.mean():.2f}, sigma {drift.std(ddof=1):.2f}, mean + 3 sigma {drift.mean() + 3 * drift.std(ddof=1):.2f}, largest {drift.max():.2f}",
        f"state difference mV: mean {difference.mean() * 1e3:.3f}, largest {difference.max() * 1e3:.3f}",
        f"vbg at 27 C: mean {at_27.mean():.5f} V, sigma {at_27.std(ddof=1) * 1e3:.3f} mV",
        f"transistor seeds: {len(seeds_drift)}, drift mean {seeds_drift.mean():.2f}, sigma {seeds_drift.std(ddof=1):.2f}, largest {seeds_drift.max():.2f} ppm/C",
        f"transistor seeds: vbg at 27 C mean {seeds_27.mean():.5f} V, sigma {seeds_27.std(ddof=1) * 1e3:.3f} mV",
        f"sigma of vbg, model over seeds: {at_27.std(ddof=1) / seeds_27.std(ddof=1):.2f}; "
        f"sigma of drift, model over seeds: {drift.std(ddof=1) / seeds_drift.std(ddof=1):.2f}; "
        f"{len(seeds_drift)} seeds leave the true sigma between {low:.2f} and {high:.2f} times theirs (90 %)",
    ]
    return lines


def main():
    if len(sys.argv) < 3:
        raise MeasureError("usage: model_yield.py FIT_FOLDER SEED_FOLDER [LABEL]")
    fits, spec = Path(sys.argv[1]), Path(sys.argv[2])
    label = sys.argv[3] if len(sys.argv) > 3 else str(spec)
    spread = sigmas()
    rng = np.random.default_rng(SEED)
    draws = {name: rng.normal(0.0, sigma, PARTS) for name, sigma in spread.items()}

    print(f"# generated by scripts/model_yield.py (make model_yield): model fitted by the model bench at each corner "
          f"(core extracted, other blocks schematic), transistor seeds from {label}")
    print(f"sigmas drawn (relative): " + ", ".join(f"{name} {value * 100:.4f} %" for name, value in spread.items()))
    print(f"seed of the draws: {SEED}; the search is the logic's (bit kept when vbg(B) < vbg(A), half unit on after it)")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        build = subprocess.run(["openvaf", str(ROOT / "model/norcab.va"), "-o", str(folder / "norcab.osdi")],
                               capture_output=True, text=True, timeout=300)
        if build.returncode != 0:
            raise MeasureError(f"openvaf failed: {build.stderr[-400:]}")
        for corner in CORNERS:
            params = read_card(fits / corner / "norcab_fit.mod")
            print()
            print("\n".join(corner_yield(folder, params, corner, draws, spec)))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"model_yield: {error}", file=sys.stderr)
        sys.exit(1)
