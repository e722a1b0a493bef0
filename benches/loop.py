#!/usr/bin/env python3
"""Reference loop gain, broken at x by double injection, in both mirror states at codes 0, 16 and 31,
with the saturation margin of the current path and the drop across the conducting swap switches."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from norcab import fixture, spice  # noqa: E402
from norcab.measure import MeasureError, double_injection, phase_margin, saturation_margin, switch_drop  # noqa: E402

CASES = [(state, code) for state in (0, 1) for code in (0, 16, 31)]

# mirror, its cascodes, the collector cascodes and the output device, with their polarity
SATURATED = {
    "xcore.xma": -1, "xcore.xmb": -1, "xcore.xmca": -1, "xcore.xmcb": -1,
    "xcore.xmn1": 1, "xcore.xmn2": 1, "xdrv.xmo": -1,
}

# conducting swap switches in state a and state b
SWITCHES = {0: ("xcore.xsa1", "xcore.xsb1"), 1: ("xcore.xsa2", "xcore.xsb2")}

POLARITY = {1: "nsg13_hv_nmos", -1: "nsg13_hv_pmos"}

BREAK = """vz xb xa dc 0 ac 1
iz 0 xb dc 0 ac 0
"""

ANALYSIS = """.options method=gear
.control
op
let vout = v(vbg)
echo "operating point vbg $&vout"
{probes}
ac dec 20 100 100meg
let re = real(-v(xa) / v(xb))
let im = imag(-v(xa) / v(xb))
wrdata {name}-v.txt re im
alter vz acmag = 0
alter iz acmag = 1
ac dec 20 100 100meg
let re = real(i(vz) / (1 - i(vz)))
let im = imag(i(vz) / (1 - i(vz)))
wrdata {name}-i.txt re im
.endc
"""


def read(path):
    data = np.loadtxt(path, ndmin=2)
    if data.ndim != 2 or data.shape[1] < 4:
        raise MeasureError(f"{path.name} is not two columns of frequency and value")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def probe(device, polarity, quantity):
    block, name = device.split(".")
    return f"@n.{block}.{name}.{POLARITY[polarity]}[{quantity}]"


def probes(state):
    lines = []
    for device, polarity in SATURATED.items():
        lines += [f"print {probe(device, polarity, 'vds')}", f"print {probe(device, polarity, 'vdss')}"]
    lines += [f"print {probe(device, -1, 'vds')}" for device in SWITCHES[state]]
    return "\n".join(lines)


def read_probe(log, text):
    found = re.findall(rf"^{re.escape(text)}\s*=\s*(\S+)\s*$", log, re.M | re.I)
    if len(found) != 1:
        raise MeasureError(f"{text} was printed {len(found)} times, not once")
    return float(found[0])


def main():
    header, netlist, folder = spice.environment()
    margins, saturation, drops = [], [], []
    for state, code in CASES:
        circuit = fixture.reference(state, code, "xa", "xb")
        settled = spice.settle(folder, header, netlist, circuit + BREAK, name=f"settle-{state}-{code}")
        start = spice.nodeset(settled)
        name = f"loop-{state}-{code}"
        analysis = ANALYSIS.format(name=name, probes=probes(state))
        log = spice.run(folder, name, f"* {name}\n{header}\n{netlist}\n{circuit}{BREAK}{start}\n{analysis}")
        label = "ab"[state]
        devices = {device: (read_probe(log, probe(device, polarity, "vds")), read_probe(log, probe(device, polarity, "vdss")))
                   for device, polarity in SATURATED.items()}
        margin, device = saturation_margin(devices)
        drop, switch = switch_drop({device: read_probe(log, probe(device, -1, "vds")) for device in SWITCHES[state]})
        print(f"saturation_{label}{code}_mv = {margin * 1e3:.1f}")
        print(f"least margin in state {label} code {code}: {device}")
        print(f"switch_drop_{label}{code}_mv = {drop * 1e3:.1f}")
        print(f"largest drop in state {label} code {code}: {switch}")
        saturation.append(margin)
        drops.append(drop)

        runs = {kind: read(folder / f"{name}-{kind}.txt") for kind in "vi"}
        (freq, tv), (freq_i, ti) = runs["v"], runs["i"]
        if not np.allclose(freq, freq_i):
            raise MeasureError(f"the injections of state {state} code {code} have different sweeps")
        margin, crossing = phase_margin(freq, double_injection(tv, ti))
        print(f"phase_margin_{label}{code}_deg = {margin:.2f}")
        print(f"unity_gain_{label}{code}_mhz = {crossing / 1e6:.4f}")
        margins.append(margin)
    print(f"phase_margin_deg = {min(margins):.2f}")
    print(f"saturation_mv = {min(saturation) * 1e3:.1f}")
    print(f"switch_drop_mv = {max(drops) * 1e3:.1f}")


if __name__ == "__main__":
    spice.command(main, "loop")
