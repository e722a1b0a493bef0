#!/usr/bin/env python3
"""Figures of the swap glitch bench from the two runs that benches/unit/swap_glitch.sp writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from norcab import waves  # noqa: E402
from norcab.measure import MeasureError, swap_residue  # noqa: E402

SWAP = 40.5e-6
STROBE = 43.5e-6
SETTLED = (49e-6, 52e-6)


def run(folder, name):
    data = waves.read_table(folder / f"{name}.txt")
    return data["time"], data["v(vbg)"], data["v(out)"] - data["v(ref)"]


def main(folder):
    found = swap_residue(run(folder, "swapped"), run(folder, "held"), SWAP, STROBE, SETTLED)
    print(f"state_difference_uv = {found['step'] * 1e6:.2f}")
    print(f"glitch_peak_mv = {found['peak'] * 1e3:.4f}")
    print(f"glitch_area_mv_us = {found['area'] * 1e9:.5f}")
    print(f"strobe_residue_mv = {found['residue'] * 1e3:.4f}")
    print(f"settled_residue_mv = {found['settled_residue'] * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (MeasureError, OSError, ValueError, KeyError) as error:
        print(f"swap_glitch_post: {error}", file=sys.stderr)
        sys.exit(1)
