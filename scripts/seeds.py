#!/usr/bin/env python3
"""Markdown table of every powerup and drift run of a signoff run, nominal and each seed, for the README.

    python3 scripts/seeds.py [SPEC_FOLDER]   (default build/signoff/norcab/spec)
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
SAMPLE = re.compile(r"^(tt|slow|fast)(?:_sample_(\d+))?$")


def figures(log):
    found = {}
    for line in log.read_text().splitlines():
        key, equals, value = line.partition("=")
        if equals and re.fullmatch(r"[a-z0-9_]+", key.strip()):
            try:
                found[key.strip()] = float(value)
            except ValueError:
                continue
    return found


def runs(spec, bench, log):
    table = {}
    if not (spec / bench).is_dir():
        return table
    for folder in (spec / bench).iterdir():
        match = SAMPLE.match(folder.name)
        if match and (folder / log).exists():
            table[match.group(1), int(match.group(2) or 0)] = figures(folder / log)
    return table


def main():
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/norcab/spec"
    powerup = runs(spec, "powerup", "post.log")
    drift = runs(spec, "drift", "command.log")
    if not powerup or not drift:
        sys.exit(f"seeds: {spec} holds no powerup or drift runs")
    print("| corner | seed | difference before (mV) | difference after (mV) | code | drift (ppm/C) | vbg at 27 C (V) |")
    print("|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        for seed in range(11):
            up, sweep = powerup.get((corner, seed)), drift.get((corner, seed))
            if up is None and sweep is None:
                continue
            up, sweep = up or {}, sweep or {}
            cells = [f"{up[key]:.3f}" if key in up else "missing" for key in ("difference_before_mv", "difference_mv")]
            cells.append(f"{int(up['final_code'])}" if "final_code" in up else "missing")
            cells += [f"{sweep['drift_ppm']:.1f}" if "drift_ppm" in sweep else "missing",
                      f"{sweep['vbg_27_v']:.4f}" if "vbg_27_v" in sweep else "missing"]
            print(f"| {corner} | {seed or 'nominal'} | " + " | ".join(cells) + " |")
    print()
    print("| corner | vbg at 27 C, mean of 10 seeds (V) | sigma (mV) | largest drift of 10 seeds (ppm/C) |")
    print("|---|---|---|---|")
    for corner in CORNERS:
        seeds = [drift[corner, seed] for seed in range(1, 11) if (corner, seed) in drift]
        volts = np.array([run["vbg_27_v"] for run in seeds if "vbg_27_v" in run])
        drifts = [run["drift_ppm"] for run in seeds if "drift_ppm" in run]
        if volts.size < 2 or not drifts:
            print(f"| {corner} | missing | missing | missing |")
            continue
        print(f"| {corner} | {volts.mean():.4f} | {volts.std(ddof=1) * 1e3:.2f} | {max(drifts):.1f} |")


if __name__ == "__main__":
    main()
