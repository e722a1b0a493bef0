"""ngspice runs for command benches: the sign-off header and netlist, a settling transient, and operating points taken from it."""

import os
import re
import subprocess
import sys
from pathlib import Path


class SimulationError(RuntimeError):
    pass


ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|could not be simulated", re.I | re.M)


def environment():
    """The header, netlist and run folder that the sign-off tool hands a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run this bench through signoff") from None
    return header, netlist, folder


def run(folder, name, text, minutes=20):
    """Run one deck in folder and return its log; any ngspice error raises."""
    deck = folder / f"{name}.sp"
    deck.write_text(text if text.rstrip().endswith(".end") else text + "\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran out of time") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    lines = [line for line in log.splitlines() if ERROR.search(line) and "OSDI" not in line]
    if done.returncode != 0 or lines:
        raise SimulationError(f"{name}: ngspice failed: {'; '.join(lines[:3]) or f'exit code {done.returncode}'}")
    return log


def read_raw(path):
    """Node voltages at the last point of an ascii raw file, {name: volts}."""
    text = Path(path).read_text()
    head, _, values = text.partition("Values:")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+(\S+)\s*$", head.split("Variables:")[-1], re.M)
    numbers = values.split()
    count = len(names)
    if count == 0 or not numbers:
        raise SimulationError(f"{path} holds no data")
    points = []
    at = 0
    while at < len(numbers):
        block = numbers[at + 1: at + 1 + count]
        if len(block) < count:
            break
        points.append(block)
        at += 1 + count
    if not points:
        raise SimulationError(f"{path} holds no complete point")
    return {name: float(value) for (name, kind), value in zip(names, points[-1]) if kind == "voltage"}


def nodeset(voltages, skip=("avdd", "dvdd", "vss", "0")):
    """A .nodeset card for every node of a settled run, so an operating point lands on that state."""
    lines = []
    for name, volts in voltages.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if node.lower() in skip or "#" in node or node.lower().startswith(("v-sweep", "time")):
            continue
        lines.append(f".nodeset v({node})={volts:.9g}")
    if not lines:
        raise SimulationError("the settled run gave no node voltages")
    return "\n".join(lines)


def settle(folder, header, netlist, circuit, stop_us=30.0, name="settle"):
    """Power the circuit up by its own ramp (uic) and return the node voltages at the end."""
    start = stop_us - 0.2
    text = (f"* {name}\n{header}\n{netlist}\n{circuit}\n"
            f".options method=gear reltol=1e-4 klu\n"
            f".tran 20n {stop_us}u {start}u uic\n"
            f".control\nset filetype=ascii\nrun\nwrite {name}.raw\n.endc\n.end\n")
    run(folder, name, text)
    return read_raw(folder / f"{name}.raw")


def command(main, name):
    """Run a command bench's main; any failure to measure prints its reason and exits non-zero, so no figure stands."""
    from .measure import MeasureError
    try:
        main()
    except (MeasureError, SimulationError, OSError, ValueError, KeyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def instances(netlist, subckt, model, gate, ends):
    """Names of the MOS instances of subckt with this model, gate net and drain and source nets (either order).

    The drawn core comes back from extraction finger by finger and renumbered, so devices are
    found by what they connect, in the schematic and the extracted netlist alike.
    """
    text = re.sub(r"\n\+", " ", netlist)
    body = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends", text, re.I | re.M | re.S)
    if not body:
        raise SimulationError(f"the netlist has no subcircuit {subckt}")
    found = []
    for line in body.group(0).splitlines():
        words = line.lower().split()
        if len(words) < 6 or not words[0].startswith("x") or words[5] != model:
            continue
        drain, gate_net, source = words[1:4]
        if gate_net == gate and {drain, source} == set(ends):
            found.append(words[0])
    if not found:
        raise SimulationError(f"{subckt} has no {model} with gate {gate} between {ends[0]} and {ends[1]}")
    return found
