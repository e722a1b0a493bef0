"""Figures read from the reports and logs of the OpenROAD flow on cal_ctrl."""

import math
import re


class ReportError(ValueError):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text}, not a finite number")
    return value


def route_violations(log, drc_report):
    """Violations left by the detailed router: its last count in the log, which its DRC report must list one by one."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", log, re.M)
    if not counts:
        raise ReportError("the detailed route log has no count of violations")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.$", log, re.M):
        raise ReportError("the detailed route log does not reach the end of routing")
    if not counts[-1].isdigit():
        raise ReportError(f"the last violation count is {counts[-1]!r}")
    count = int(counts[-1])

    listed = len(re.findall(r"^violation type: ", drc_report, re.M))
    entries = re.findall(r"^violation type: .*\n\tsrcs: .*\n\tbbox = .* on Layer \S+$", drc_report, re.M)
    stray = [line for line in drc_report.splitlines() if line.strip() and not line.startswith(("violation type: ", "\t"))]
    if stray or listed != len(entries):
        raise ReportError("the DRC report holds lines that are not violations")
    if listed != count:
        raise ReportError(f"the router counted {count} violations and its DRC report lists {listed}")
    return count


def time_unit_ns(text):
    """Check that report_units gives times in nanoseconds."""
    units = re.findall(r"^\s*time (\S+)$", text, re.M)
    if units != ["1ns"]:
        raise ReportError(f"report_units gives the time unit as {units or 'nothing'}, not 1ns")


def worst_slack_ns(text):
    """Worst of the setup and hold slacks from report_worst_slack -max and -min, in ns."""
    time_unit_ns(text)
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"expected one 'worst slack {side}' line, found {len(found)}")
        slacks[side] = _number(found[0], f"the worst {side} slack")
    return min(slacks.values())


def total_power_uw(text):
    """Total power in uW from the Total row of report_power, whose columns are in watts."""
    header = re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*\n\s+Power\s+Power\s+Power\s+Power \(Watts\)$", text, re.M)
    if not header:
        raise ReportError("no report_power table in watts")
    rows = re.findall(r"^Total\s+(.*)$", text[header.end():], re.M)
    if len(rows) != 1:
        raise ReportError(f"expected one Total row in the power table, found {len(rows)}")
    words = rows[0].split()
    if len(words) != 5 or not re.fullmatch(r"\d+(\.\d+)?%", words[4]):
        raise ReportError(f"the Total row reads {rows[0]!r}")
    internal, switching, leakage, total = (_number(word, "a power") for word in words[:4])
    if min(internal, switching, leakage) < 0 or total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ReportError(f"the Total row does not add up: {rows[0]!r}")
    return total * 1e6


def _one_positive(pattern, text, name):
    """The one match of pattern in text as a positive number."""
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"expected one {name}, found {len(found)}")
    value = _number(found[0], name)
    if value <= 0:
        raise ReportError(f"{name} is {found[0]}")
    return value


def clock_period_ns(sdc):
    """Period of the one create_clock in an SDC, in ns."""
    return _one_positive(r"^\s*create_clock\b.*?\s-period\s+(\S+)", sdc, "clock period of a create_clock")


def nominal_voltage_v(liberty):
    """Supply voltage of a Liberty library, from its nom_voltage."""
    return _one_positive(r"^\s*nom_voltage\s*:\s*([^;\s]+)\s*;", liberty, "nom_voltage of the library")


def charge_per_cycle_pc(power_uw, period_ns, supply_v):
    """Charge drawn from the supply in one clock cycle, in pC."""
    if power_uw < 0 or period_ns <= 0 or supply_v <= 0:
        raise ReportError(f"no charge from {power_uw} uW, {period_ns} ns and {supply_v} V")
    return power_uw * period_ns * 1e-3 / supply_v


def box_area_um2(text, name):
    """Area of the line 'box NAME x0 y0 x1 y1' (in um) that the report session prints."""
    found = re.findall(rf"^box {name} (.*)$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"expected one box {name}, found {len(found)}")
    corners = found[0].split()
    if len(corners) != 4:
        raise ReportError(f"box {name} reads {found[0]!r}")
    x0, y0, x1, y1 = (_number(word, f"a corner of box {name}") for word in corners)
    if x1 <= x0 or y1 <= y0:
        raise ReportError(f"box {name} is empty: {found[0]!r}")
    return (x1 - x0) * (y1 - y0)


def session_problems(text):
    """Error and warning lines of an OpenROAD session, which void its figures."""
    return [line for line in text.splitlines() if re.match(r"\s*(\[(ERROR|WARNING) \w+-\d+\]|Error:|Warning:)", line)]
