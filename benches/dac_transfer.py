#!/usr/bin/env python3
"""State difference of the static reference at every trim code, half unit off and on, with DNL, INL and half step."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from norcab import fixture, spice  # noqa: E402
from norcab.measure import MeasureError, dac_linearity, half_step  # noqa: E402

CODES = 32

# every op makes a new current plot, so the loop vectors live in the const plot; none may take
# a node's name (half), which the op plot would resolve first
# reltol 1e-6: one lsb is about 0.4 mV of difference on 1.07 V, and the dnl is read to 0.01 of it
SWEEP = """.options reltol=1e-6 vntol=1e-9
.control
set numdgt=12
op
let high = v(avdd)
set high = "$&high"
setplot const
let halfon = 0
while halfon < 2
  let level = halfon * $high
  let levelb = (1 - halfon) * $high
  alter vhalf dc = $&level
  alter vhalfb dc = $&levelb
  let code = 0
  while code < 32
    let rest = code
    let bit = 4
    while bit >= 0
      let weight = 2 ^ bit
      let on = floor(rest / weight)
      let rest = rest - on * weight
      let level = on * $high
      let levelb = (1 - on) * $high
      alter vt{$&bit} dc = $&level
      alter vt{$&bit}b dc = $&levelb
      let bit = bit - 1
    end
    let state = 0
    while state < 2
      let level = state * $high
      let levelb = (1 - state) * $high
      alter vswap dc = $&level
      alter vswapb dc = $&levelb
      op
      echo "point $&halfon $&code $&state"
      print v(vbg)
      setplot const
      let state = state + 1
    end
    let code = code + 1
  end
  let halfon = halfon + 1
end
.endc
"""

# nets that fixture.levels drives, each with its source side
DRIVEN = {f"{net}{suffix}" for net in ["swap", "half"] + [f"t{k}" for k in range(5)]
          for suffix in ("", "b", "_s", "b_s")}

POINT = re.compile(r"^point (\d+) (\d+) (\d+)\s*$")
VALUE = re.compile(r"^v\(vbg\)\s*=\s*(\S+)\s*$")


def read_points(log):
    """vbg[half, code, state] from the labelled prints of the sweep."""
    vbg = np.full((2, CODES, 2), np.nan)
    label = None
    for line in log.splitlines():
        line = line.strip()
        if match := POINT.match(line):
            label = tuple(int(word) for word in match.groups())
        elif (match := VALUE.match(line)) and label is not None:
            if not np.isnan(vbg[label]):
                raise MeasureError(f"point {label} was printed twice")
            vbg[label] = float(match.group(1))
            label = None
    if np.isnan(vbg).any():
        raise MeasureError(f"the sweep printed {np.count_nonzero(~np.isnan(vbg))} of {vbg.size} points")
    return vbg


def top_nets(voltages):
    """The settled voltages of the undriven nets at the top of the fixture."""
    kept = {}
    for name, volts in voltages.items():
        net = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if "." not in net and net.lower() not in DRIVEN:
            kept[name] = volts
    return kept


def main():
    header, netlist, folder = spice.environment()
    circuit = fixture.reference(0, 16, half=False)
    settled = spice.settle(folder, header, netlist, circuit)

    # nodesets on the top nets only: with the dac's steered nodes held at their code 16 levels,
    # the op at code 5 failed its gmin and source stepping and fell into the off state
    start = spice.nodeset(top_nets(settled))
    log = spice.run(folder, "dac_transfer", f"* dac_transfer\n{header}\n{netlist}\n{circuit}{start}\n{SWEEP}")
    vbg = read_points(log)
    if np.abs(vbg - settled["v(vbg)"]).max() > 0.05:
        raise MeasureError("an operating point lies over 50 mV from the settled output, so it left the working state")
    difference = (vbg[:, :, 1] - vbg[:, :, 0]) * 1e3

    lsb, dnl, inl, crossing = dac_linearity(difference[0])
    lsb_half, dnl_half, inl_half, crossing_half = dac_linearity(difference[1])
    step = half_step(difference[0], difference[1], lsb)

    # per-code table: difference in the lsb of the half-off transfer, dnl and inl of each half
    # against its own end points
    rows = ["half code vbg_a_v vbg_b_v difference_mv difference_lsb dnl_lsb inl_lsb"]
    for half, (dnls, inls) in enumerate(((dnl, inl), (dnl_half, inl_half))):
        for code in range(CODES):
            step_dnl = f"{dnls[code]:.4f}" if code < CODES - 1 else "-"
            rows.append(f"{half} {code} {vbg[half, code, 0]:.9f} {vbg[half, code, 1]:.9f} {difference[half, code]:.5f} "
                        f"{difference[half, code] / lsb:.4f} {step_dnl} {inls[code]:.4f}")
    (folder / "dac_transfer.txt").write_text("\n".join(rows) + "\n")

    print(f"dac_lsb_mv = {lsb:.5f}")
    print(f"dac_lsb_half_mv = {lsb_half:.5f}")
    print(f"dac_dnl_lsb = {max(np.abs(dnl).max(), np.abs(dnl_half).max()):.4f}")
    print(f"dac_inl_lsb = {max(np.abs(inl).max(), np.abs(inl_half).max()):.4f}")
    print(f"half_step_lsb = {step:.4f}")
    print(f"difference_code_0_mv = {difference[0, 0]:.4f}")
    print(f"difference_code_31_mv = {difference[0, -1]:.4f}")
    for name, value in (("zero_code", crossing), ("zero_code_half", crossing_half)):
        if value is None:
            print(f"{name}: the difference keeps its sign over all codes")
        else:
            print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    spice.command(main, "dac_transfer")
