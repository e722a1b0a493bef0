#!/usr/bin/env python3

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/cal_ctrl.sv"
BENCHES = {
    "cal_ctrl_tb": ROOT / "tests/logic/cal_ctrl_tb.sv",
    "cal_ctrl_reset_tb": ROOT / "tests/logic/cal_ctrl_reset_tb.sv",
}
# clock duty cycles the main testbench runs at, the nominal one first
DUTIES = (0.5, 0.4, 0.6)
COMPILE_SECONDS = 60
RUN_SECONDS = 300


class BenchError(Exception):
    pass


def read_figure(text, name):
    found = re.findall(rf"^{re.escape(name)} = (.*?)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{name} was printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name} reads '{found[0]}', not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} reads {found[0]}")
    return value


def read_count(text, name):
    value = read_figure(text, name)
    if value < 0 or value != int(value):
        raise BenchError(f"{name} reads {value}, not a count")
    return int(value)


def simulate(folder, top, duty=None):
    name = top if duty is None else f"{top}_duty{round(100 * duty)}"
    overrides = [] if duty is None else [f"-P{top}.DUTY={duty}"]
    image = folder / f"{name}.vvp"
    try:
        build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, *overrides, "-o", str(image),
                                str(BENCHES[top]), str(RTL)],
                               capture_output=True, text=True, timeout=COMPILE_SECONDS, cwd=folder)
    except subprocess.TimeoutExpired:
        raise BenchError(f"iverilog took more than {COMPILE_SECONDS} s on {name}") from None
    sys.stderr.write(build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on {name} with exit code {build.returncode}")

    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=RUN_SECONDS, cwd=folder)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran for more than {RUN_SECONDS} s") from None
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stderr.write(run.stdout[-4000:] + run.stderr[-4000:])
        raise BenchError(f"vvp stopped on {name} with exit code {run.returncode}")
    return run.stdout


def duty_run(folder, duty):
    text = simulate(folder, "cal_ctrl_tb", duty)
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(f"duty {duty:.0%}: {line}")
    if abs(read_figure(text, "duty") - duty) > 1e-6:
        raise BenchError(f"the testbench ran at a duty of {read_figure(text, 'duty')}, not {duty}")
    failures = read_count(text, "failures")
    calibrations = read_count(text, "calibrations")
    timed = read_count(text, "half_cycles_timed")
    print(f"duty {duty:.0%}: {calibrations} calibrations, {timed} half cycles timed, {failures} failures")
    return text, failures, calibrations


def measure(folder):
    failures = 0
    calibrations = 0
    texts = []
    for duty in DUTIES:
        text, duty_failures, duty_calibrations = duty_run(folder, duty)
        texts.append(text)
        failures += duty_failures
        calibrations += duty_calibrations

    # the other figures come from the nominal duty
    main = texts[0]
    residual = read_figure(main, "max_residual_lsb")
    flipped = read_count(main, "flipped_decision_cases")
    reruns = read_count(main, "reruns")
    bracket_errors = read_count(main, "bracket_errors")
    illegal = read_count(main, "illegal_states")
    recovered = read_count(main, "illegal_states_recovered")
    one_search = read_figure(main, "rdy_to_done_one_search_us")
    rerun = read_figure(main, "rdy_to_done_rerun_us")

    reset = simulate(folder, "cal_ctrl_reset_tb")
    for line in reset.splitlines():
        if line.startswith("FAIL") or "unknown" in line and " = " not in line:
            print(f"reset test: {line}")
    unknown = read_count(reset, "unknown_outputs")
    failures += read_count(reset, "failures")

    print(f"{calibrations} calibrations checked against the model at duties of "
          f"{', '.join(f'{duty:.0%}' for duty in DUTIES)}")
    print(f"duties_run = {len(DUTIES)}")
    print(f"max_residual_lsb = {residual:.3f}")
    print(f"flipped_decision_cases = {flipped}")
    print(f"reruns = {reruns}")
    print(f"bracket_errors = {bracket_errors}")
    print(f"illegal_states = {illegal}")
    print(f"illegal_states_recovered = {recovered}")
    print(f"rdy_to_done_one_search_us = {one_search:.3f}")
    print(f"rdy_to_done_rerun_us = {rerun:.3f}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"{tool} is not installed")
    try:
        if os.environ.get("SIGNOFF_DIR"):
            measure(Path(os.environ["SIGNOFF_DIR"]).resolve())
        else:
            (ROOT / "build").mkdir(exist_ok=True)
            with tempfile.TemporaryDirectory(prefix="logic-", dir=ROOT / "build") as folder:
                measure(Path(folder))
    except (BenchError, OSError) as problem:
        sys.exit(f"logic bench: {problem}")


if __name__ == "__main__":
    main()
