#!/usr/bin/env python3
"""R2/R1 of the Brokaw core for the smallest box at tt, from the kit's full npn13G2 model.

The pair (128 units against 16, the final array) carries equal collector currents, forced by an ideal loop in the
bench, with R1 of 5.4 kohm in rsil. Prints the output at 27 C and the box drift for each ratio,
then Vbe of one unit of each device over temperature at the ratio of the smallest box.
Run through signoff's start-up file: SPICE_USERINIT_DIR must hold a .spiceinit with the kit's osdi.
"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from norcab.measure import box_drift_ppm  # noqa: E402

import numpy as np  # noqa: E402

RATIOS = (3.5, 3.6, 3.65, 3.7, 3.72, 3.74, 3.76, 3.78, 3.8, 3.85, 3.9)
Q1_UNITS = 128
Q2_UNITS = 16
R1 = 5.4e3


def deck(ratio):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    q1 = "\n".join(f"xq1_{k} c1 b e1 0 npn13G2" for k in range(Q1_UNITS))
    q2 = "\n".join(f"xq2_{k} c2 b e 0 npn13G2" for k in range(Q2_UNITS))
    return f"""* core ratio {ratio}
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerHBT.lib hbt_typ
vs top 0 2.0
rl1 top c1 80k
rl2 top c2 80k
{q2}
{q1}
xr1 e1 e 0 rsil w=2u l={R1 / 7 * 2e-6}
xr2 e 0 0 rsil w=2u l={R1 * ratio / 7 * 2e-6}
* ideal loop of the bench: equal collector voltages mean equal currents
eamp b0 0 c2 c1 1e5
voff b b0 0.9
.nodeset v(b)=1.07 v(e)=0.40 v(e1)=0.35
.control
dc temp -40 105 5
wrdata ratio.txt v(b) v(b)-v(e) v(b)-v(e1)
.endc
.end
"""


def main():
    print("| R2/R1 | output at 27 C (V) | box (mV) | drift (ppm/C) |")
    print("|---|---|---|---|")
    best = None
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        for ratio in RATIOS:
            (folder / "ratio.sp").write_text(deck(ratio))
            done = subprocess.run(["ngspice", "-b", "ratio.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
            if done.returncode != 0 or not (folder / "ratio.txt").exists():
                print(f"| {ratio} | no operating point in the ideal-loop bench | - | - |")
                continue
            data = np.loadtxt(folder / "ratio.txt")
            (folder / "ratio.txt").unlink()
            temps, volts = data[:, 0], data[:, 1]
            if volts.min() < 0.9:
                print(f"| {ratio} | the loop fell to its zero state | - | - |")
                continue
            nominal = float(np.interp(27, temps, volts))
            box = volts.max() - volts.min()
            print(f"| {ratio} | {nominal:.4f} | {box * 1e3:.2f} | {box_drift_ppm(temps, volts, nominal):.1f} |")
            if best is None or box < best[0]:
                best = (box, ratio, temps, data[:, 3], data[:, 5])
    if best is None:
        sys.exit("no ratio gave an operating point")

    box, ratio, temps, vbe2, vbe1 = best
    print(f"\nVbe of one unit at R2/R1 = {ratio}\n")
    print("| temperature (C) | Q2 unit (V) | Q1 unit (V) |")
    print("|---|---|---|")
    for temp in (-40, 0, 27, 65, 105):
        print(f"| {temp} | {np.interp(temp, temps, vbe2):.4f} | {np.interp(temp, temps, vbe1):.4f} |")


if __name__ == "__main__":
    main()
