#!/usr/bin/env python3
"""Copies the extracted core for simulation without its shorted dummy devices, and with the
self-heating of its HBTs off.

Every terminal of a shorted dummy sits on one net, so it carries no current and holds no charge,
and LVS drops it too. Kept in the netlist, the 56 dummy HBTs at exactly zero current stopped
.op from converging in the kit's npn13G2 model, with and without its self-heating. Their wiring
capacitance stays, since it is extracted on the nets and not on the devices.

A unit HBT dissipates under 1 uW, which heats it by about 10 mK through the card's thermal
resistance, while the self-heating network stopped calibration transients with a timestep too small.
"""

import re
import sys
from pathlib import Path


def shorted(words):
    nets = [word for word in words[1:] if "=" not in word][:-1]
    return len(nets) >= 2 and len(set(nets)) == 1


def simulation_copy(text):
    """The netlist without the instances whose terminals are all one net, and how many were dropped.

    Every npn13G2 left gets selft=0.
    """
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and shorted(words):
            count += 1
            continue
        if len(words) >= 6 and words[0][0] in "xX" and words[5].lower() == "npn13g2" and "selft=0" not in words:
            line += " selft=0"
        lines.append(line)
    return "\n".join(lines) + "\n", count


def main(source, target):
    text = Path(source).read_text()
    if not re.search(r"^\.subckt\s+core\s", text, re.I | re.M):
        sys.exit(f"{source} holds no subcircuit core")
    kept, count = simulation_copy(text)
    if count == 0:
        sys.exit(f"{source} holds no shorted dummy")
    Path(target).write_text(f"* written by layout/extracted.py from {source}: {count} shorted dummies dropped, hbt self-heating off\n" + kept)
    print(f"{count} shorted dummies dropped")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extracted.py EXTRACTED TARGET")
    main(*sys.argv[1:])
