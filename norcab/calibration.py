"""The powerup deck's whole circuit and logic on a fast supply ramp, for command benches."""

import os
import re
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# an operating point of the whole circuit with its logic, from nodesets or initial conditions of the
# settled reference, did not converge (doc/notes/powerup_runtime.md), so each run starts the reference
# on a fast ramp, which leaves the start-up from a 10 us ramp to the powerup bench
RAMP_START_US = 0.2


def ramp(rise_us, later=""):
    """Avdd from 0 to vdd in rise_us, then the pwl points of later."""
    return f"pwl(0 0 {RAMP_START_US}u 0 {RAMP_START_US + rise_us}u {{vdd}}{later})"


def replace_line(deck, pattern, line):
    """The deck with the one line that matches pattern replaced, or an error if it is not there once."""
    deck, count = re.subn(pattern, lambda match: line, deck, flags=re.I | re.M)
    if count != 1:
        raise MeasureError(f"the powerup deck has {count} lines matching {pattern}, not one")
    return deck


def whole_circuit(folder, stop_us, stop_when, step_ns=50, rise_us=1, supply=None, ripple=None, clock_cycles=None):
    """The powerup deck with avdd up in rise_us and rst_n released at 3.0 V, until stop_when (ngspice's
    conditions) or stop_us; supply replaces the ramp, and ripple is an expression of a voltage in series
    with the supply, for a behavioural source."""
    supply = supply or ramp(rise_us)
    deck = (ROOT / "benches/powerup.sp").read_text().split("\n", 1)[1]
    top = (ROOT / "spice/norcab.spice").read_text()
    # ngspice lowers the case of a path in sim_args, so the compiled logic is linked into the run folder
    image = folder / "cal_ctrl.vvp"
    image.unlink(missing_ok=True)
    image.symlink_to(ROOT / "build/cal_ctrl.vvp")
    logic = (ROOT / "spice/cal_ctrl.spice").read_text().replace("$ROOT/build/cal_ctrl.vvp", "./cal_ctrl.vvp")
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    top = top.replace(".include cal_ctrl.spice", f".include {stdcells}\n{logic}")
    deck = replace_line(deck, r"^\.include \.\./spice/norcab\.spice$", top)
    for include in ("clock.inc", "logic_supply.inc"):
        deck = replace_line(deck, rf"^\.include {re.escape(include)}$", (ROOT / "benches" / include).read_text())
    source = f"vavdd avdd_s 0 {supply}" if ripple is None else f"vavdd avdd_r 0 {supply}\nbripple avdd_s avdd_r v = {ripple}"
    deck = replace_line(deck, r"^vavdd avdd_s 0 pwl\(.*\)$", source)
    deck = replace_line(deck, r"^\.param trst = .*$", f".param trst = {{{RAMP_START_US}u + {rise_us}u*min(3.0/vdd, 1)}}")
    if clock_cycles is not None:
        deck = replace_line(deck, r"^\.param clock_cycles = .*$", f".param clock_cycles = {clock_cycles}")
    deck = replace_line(deck, r"^tran 50n \S+ uic$", f"stop {stop_when}\ntran {step_ns}n {stop_us}u uic")
    return re.sub(r"(?im)^\.end\s*$", "", deck)
