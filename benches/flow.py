#!/usr/bin/env python3
"""The stock OpenROAD flow on cal_ctrl, judged afterwards one corner at a time."""

import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from norcab.flow_report import (ReportError, box_area_um2, charge_per_cycle_pc, clock_period_ns,  # noqa: E402
                                nominal_voltage_v, route_violations, session_problems, total_power_uw,
                                worst_slack_ns)

SETUP = ROOT / "flow"
THREADS = 2
ACTIVITY = 0.1
FLOW_MINUTES = 25
SESSION_MINUTES = 5
STAGE_FOLDERS = ("results", "logs", "reports", "objects")


class FlowError(RuntimeError):
    pass


running = set()


def stop(number, _frame):
    for group in list(running):
        try:
            os.killpg(group, signal.SIGKILL)
        except ProcessLookupError:
            pass
    sys.exit(128 + number)


def run(command, log, folder, env, minutes):
    """Run a tool into its log in its own process group, which a time-out or a stop kills whole."""
    with open(log, "w") as stream:
        process = subprocess.Popen([str(word) for word in command], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                   stdout=stream, stderr=subprocess.STDOUT, process_group=0)
        running.add(process.pid)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            code = None
        finally:
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            process.wait()
            running.discard(process.pid)
    if code is None:
        raise FlowError(f"{Path(command[0]).name} had not finished after {minutes} minutes; see {log}")
    if code != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {code}; see {log}")
    return Path(log).read_text(errors="replace")


def flow_variables(make, folder, env, names):
    text = run(make + [f"print-{name}" for name in names], folder / "variables.log", folder, env, 2)
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            found[name] = value.strip()
    if set(found) != set(names) or not all(found.values()):
        raise FlowError(f"the flow did not give {sorted(set(names) - set(found))}; see {folder / 'variables.log'}")
    return found


def one_liberty(value, name):
    files = value.split()
    if len(files) != 1 or not Path(files[0]).is_file():
        raise FlowError(f"{name} should be one Liberty file, not {value!r}")
    return files[0]


def session(folder, env, name, liberty, activity=None):
    settings = env | {"FLOW_LIBERTY": liberty}
    if activity is not None:
        settings["FLOW_ACTIVITY"] = str(activity)
    command = ["openroad", "-no_init", "-no_splash", "-threads", THREADS, "-exit", SETUP / "corner.tcl"]
    text = run(command, folder / f"{name}.log", folder, settings, SESSION_MINUTES)
    if problems := session_problems(text):
        raise FlowError(f"the {name} session printed: {problems[0].strip()}; see {folder / name}.log")
    return text


def main():
    signal.signal(signal.SIGTERM, stop)
    signal.signal(signal.SIGINT, stop)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in STAGE_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    env = os.environ | {"FLOW_HOME": flow_home, "TMPDIR": "/tmp", "QT_QPA_PLATFORM": "offscreen"}
    make = ["make", "--no-print-directory", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={SETUP / 'config.mk'}",
            f"WORK_HOME={folder}", f"NUM_CORES={THREADS}"]

    found = flow_variables(make, folder, env, ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES",
                                               "TYP_LIB_FILES", "SDC_FILE"])
    typical_liberty = one_liberty(found["TYP_LIB_FILES"], "TYP_LIB_FILES")
    period = clock_period_ns(Path(found["SDC_FILE"]).read_text())
    supply = nominal_voltage_v(Path(typical_liberty).read_text(errors="replace"))
    run(make + ["finish"], folder / "flow.log", folder, env, FLOW_MINUTES)

    results, logs, reports = (Path(found[name]) for name in ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"))
    violations = route_violations((logs / "5_2_route.log").read_text(), (reports / "5_route_drc.rpt").read_text())
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")
    env |= {"FLOW_ODB": str(results / "6_final.odb"), "FLOW_SPEF": str(results / "6_final.spef"),
            "CAL_CTRL_SDC": found["SDC_FILE"]}

    slow = session(folder, env, "slow", one_liberty(found["SLOW_LIB_FILES"], "SLOW_LIB_FILES"))
    fast = session(folder, env, "fast", one_liberty(found["FAST_LIB_FILES"], "FAST_LIB_FILES"))
    typical = session(folder, env, "typical", typical_liberty, ACTIVITY)

    power = total_power_uw(typical)

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {worst_slack_ns(slow):.4f}")
    print(f"slack_fast_ns = {worst_slack_ns(fast):.4f}")
    print(f"logic power at the typical corner ({Path(typical_liberty).stem}), {1e3 / period:g} MHz clock "
          f"(period {period:g} ns in the SDC), inputs toggling {ACTIVITY} times a clock cycle, "
          f"activity propagated through the logic")
    print(f"input_activity = {ACTIVITY}")
    print(f"clock_mhz = {1e3 / period:g}")
    print(f"logic_power_uw = {power:.4f}")
    print(f"charge from the {supply:g} V supply in one clock cycle")
    print(f"charge_per_cycle_pc = {charge_per_cycle_pc(power, period, supply):.3f}")
    print(f"core_area_um2 = {box_area_um2(slow, 'core'):.2f}")
    print(f"die_area_um2 = {box_area_um2(slow, 'die'):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
