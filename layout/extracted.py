#!/usr/bin/env python3
"""Copies the extracted core for simulation without its shorted dummy devices.

Every terminal of a shorted dummy sits on one net, so it carries no current and holds no charge,
and LVS drops it too. Kept in the netlist, the 56 dummy HBTs at exactly zero current stopped
.op from converging in the kit's npn13G2 model, with and without its self-heating. Their wiring
capacitance stays, since it is extracted on the nets and not on the devices.
"""

import re
import sys
from pathlib import Path


def shorted(words):
    nets = [word for word in words[1:] if "=" not in word][:-1]
    return len(nets) >= 2 and len(set(nets)) == 1


def drop_dummies(text):
    """The netlist without the instances whose terminals are all one net, and how many were dropped."""
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and shorted(words):
            count += 1
            continue
        lines.append(line)
    return "\n".join(lines) + "\n", count


def main(source, target):
    text = Path(source).read_text()
    if not re.search(r"^\.subckt\s+core\s", text, re.I | re.M):
        sys.exit(f"{source} holds no subcircuit core")
    kept, count = drop_dummies(text)
    if count == 0:
        sys.exit(f"{source} holds no shorted dummy")
    Path(target).write_text(f"* written by layout/extracted.py from {source}: {count} shorted dummies dropped\n" + kept)
    print(f"{count} shorted dummies dropped")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extracted.py EXTRACTED TARGET")
    main(*sys.argv[1:])
