#!/usr/bin/env python3
"""Supply rejection from avdd to the output at 1 kHz, state A and code 16."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from norcab import fixture, spice, waves  # noqa: E402

TRANSFER = """.options method=gear
.control
op
ac dec 20 10 10meg
wrdata {name}.txt real(v(vbg)) imag(v(vbg))
.endc
"""


def supply_transfer(folder, header, netlist, name="psrr"):
    """Frequencies and the complex transfer from avdd to vbg at code 16, state A."""
    start = spice.nodeset(spice.settle(folder, header, netlist, fixture.reference(0, 16)))
    circuit = fixture.reference(0, 16, supply="vavdd avdd 0 dc {vdd} ac 1")
    spice.run(folder, name, f"* supply transfer\n{header}\n{netlist}\n{circuit}{start}\n{TRANSFER.format(name=name)}")
    return waves.read_transfer(folder / f"{name}.txt")


def main():
    header, netlist, folder = spice.environment()
    freq, transfer = supply_transfer(folder, header, netlist)
    gain = 20 * np.log10(np.abs(transfer))
    at_1k = float(np.interp(3.0, np.log10(freq), gain))
    worst = float(gain.max())
    print(f"psrr_1k_db = {-at_1k:.2f}")
    print(f"psrr_worst_db = {-worst:.2f}")
    print(f"psrr_worst_khz = {freq[int(np.argmax(gain))] / 1e3:.3f}")


if __name__ == "__main__":
    spice.command(main, "psrr")
