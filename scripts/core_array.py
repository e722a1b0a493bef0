#!/usr/bin/env python3
"""Types out the unit HBTs and rsil units of the core between the markers in spice/core.spice."""

import re
import sys
from pathlib import Path

CORE = Path(__file__).resolve().parent.parent / "spice/core.spice"
BEGIN = "* begin of units typed out by scripts/core_array.py"
END = "* end of units"

Q1_SIDE = 64
Q2_UNITS = 16
R1_UNITS = 12
R2_UNITS = 45
RSIL_UNIT = "w=1u l=64u"


def string(name, first, last, count):
    nodes = [first] + [f"{name}_{k}" for k in range(1, count)] + [last]
    return [f"x{name}_{k + 1} {nodes[k]} {nodes[k + 1]} vss rsil {RSIL_UNIT}" for k in range(count)]


def units():
    lines = ["* q1 side a"]
    lines += [f"xq1a{k} c1 vbg e1 vss npn13G2" for k in range(1, Q1_SIDE + 1)]
    lines += ["* q2 in the middle"]
    lines += [f"xq2_{k} c2 vbg e vss npn13G2" for k in range(1, Q2_UNITS + 1)]
    lines += ["* q1 side b"]
    lines += [f"xq1b{k} c1 vbg e1 vss npn13G2" for k in range(1, Q1_SIDE + 1)]
    lines += ["* r1"]
    lines += string("r1", "e1", "e", R1_UNITS)
    lines += ["* r2"]
    lines += string("r2", "e", "vss", R2_UNITS)
    return "\n".join(lines)


def main():
    text = CORE.read_text()
    pattern = re.compile(re.escape(BEGIN) + r"\n.*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit(f"{CORE} has no markers")
    CORE.write_text(pattern.sub(lambda _: f"{BEGIN}\n{units()}\n{END}", text))


if __name__ == "__main__":
    main()
