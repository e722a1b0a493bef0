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

# mirror, its cascodes, the collector cascodes and the output device:
# block, name, model, gate, drain, source (nets inside the block)
SATURATED = [
    ("core", "mirror a", "sg13_hv_pmos", "g", "da", "avdd"),
    ("core", "mirror b", "sg13_hv_pmos", "g", "db", "avdd"),
    ("core", "cascode a", "sg13_hv_pmos", "vcp", "pa", "da"),
    ("core", "cascode b", "sg13_hv_pmos", "vcp", "pb", "db"),
    ("core", "collector cascode q1", "sg13_hv_nmos", "vcn", "x", "c1"),
    ("core", "collector cascode q2", "sg13_hv_nmos", "vcn", "g", "c2"),
    ("driver", "output device", "sg13_hv_pmos", "x", "vbg", "sl"),
]

# conducting swap switches in state a and state b, as pairs of core nets
SWITCHES = {0: (("x", "pa"), ("g", "pb")), 1: (("g", "pa"), ("x", "pb"))}

# instance and port nets of each block in the fixture; x is broken into xa and xb
BLOCKS = {
    "core": ("xcore", {"avdd": "avdd", "vbg": "vbg", "x": "xa", "g": "g", "da": "da", "db": "db", "vcp": "vcp", "vcn": "vcn"}),
    "driver": ("xdrv", {"avdd": "avdd", "x": "xb", "vbg": "vbg", "vnb": "vnb"}),
}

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


def node(block, net):
    instance, ports = BLOCKS[block]
    return f"v({ports[net]})" if net in ports else f"v({instance}.{net})"


def vdsat_probes(netlist):
    """The vdss probe of every finger of each device that must stay saturated."""
    probes = {}
    for block, name, model, gate, drain, source in SATURATED:
        instance = BLOCKS[block][0]
        fingers = spice.instances(netlist, block, model, gate, (drain, source))
        probes[name] = [f"@n.{instance}.{finger}.n{model}[vdss]" for finger in fingers]
    return probes


def read_probe(log, text):
    found = re.findall(rf"^{re.escape(text)}\s*=\s*(\S+)\s*$", log, re.M | re.I)
    if len(found) != 1:
        raise MeasureError(f"{text} was printed {len(found)} times, not once")
    return float(found[0])


def read(path):
    data = np.loadtxt(path, ndmin=2)
    if data.ndim != 2 or data.shape[1] < 4:
        raise MeasureError(f"{path.name} is not two columns of frequency and value")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def main():
    header, netlist, folder = spice.environment()
    vdsat = vdsat_probes(netlist)
    nodes = sorted({node(block, net) for block, _, _, _, drain, source in SATURATED for net in (drain, source)}
                   | {node("core", net) for pairs in SWITCHES.values() for pair in pairs for net in pair})
    prints = "\n".join(f"print {text}" for text in nodes + [probe for probes in vdsat.values() for probe in probes])
    margins, saturation, drops = [], [], []
    for state, code in CASES:
        circuit = fixture.reference(state, code, "xa", "xb")
        settled = spice.settle(folder, header, netlist, circuit + BREAK, name=f"settle-{state}-{code}")
        start = spice.nodeset(settled)
        name = f"loop-{state}-{code}"
        analysis = ANALYSIS.format(name=name, probes=prints)
        log = spice.run(folder, name, f"* {name}\n{header}\n{netlist}\n{circuit}{BREAK}{start}\n{analysis}")
        label = "ab"[state]

        devices = {}
        for block, device, model, _, drain, source in SATURATED:
            polarity = 1 if model.endswith("nmos") else -1
            vds = polarity * (read_probe(log, node(block, drain)) - read_probe(log, node(block, source)))
            devices[device] = (vds, max(read_probe(log, probe) for probe in vdsat[device]))
        margin, device = saturation_margin(devices)
        drop, switch = switch_drop({f"{a}-{b}": read_probe(log, node("core", a)) - read_probe(log, node("core", b))
                                    for a, b in SWITCHES[state]})
        print(f"saturation_{label}{code}_mv = {margin * 1e3:.1f}")
        print(f"least margin in state {label} code {code}: {device}")
        print(f"switch_drop_{label}{code}_mv = {drop * 1e3:.1f}")
        print(f"largest drop in state {label} code {code}: switch {switch}")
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
