import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic.py"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def run_bench(folder, path=None):
    env = os.environ | {"SIGNOFF_DIR": str(folder)}
    if path is not None:
        env["PATH"] = path
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          timeout=600, cwd=ROOT, env=env)


def test_logic_bench(tmp_path):
    run = run_bench(tmp_path)
    assert run.returncode == 0, run.stderr[-4000:]
    assert logic.read_count(run.stdout, "failures") == 0, run.stdout[-4000:]
    assert logic.read_count(run.stdout, "unknown_outputs") == 0, run.stdout[-4000:]
    assert logic.read_figure(run.stdout, "max_residual_lsb") <= 0.5
    assert logic.read_count(run.stdout, "flipped_decision_cases") > 0
    assert logic.read_count(run.stdout, "reruns") > 0
    assert logic.read_count(run.stdout, "bracket_errors") > 0
    illegal = logic.read_count(run.stdout, "illegal_states")
    assert illegal > 0
    assert logic.read_count(run.stdout, "illegal_states_recovered") == illegal
    assert logic.read_count(run.stdout, "duties_run") == len(logic.DUTIES) == 3
    assert 70.0 <= logic.read_figure(run.stdout, "rdy_to_done_one_search_us") <= 71.0
    assert 119.0 <= logic.read_figure(run.stdout, "rdy_to_done_rerun_us") <= 120.0


def test_logic_bench_fails_without_its_tools(tmp_path):
    run = run_bench(tmp_path, path=str(tmp_path))
    assert run.returncode != 0
    assert "failures" not in run.stdout


def test_figures_of_a_known_output():
    text = ("FAIL at 2500 ns: mismatch 1.00, rdy at 3, tail: 1 unknown outputs\n"
            "max_residual_lsb = 0.375\n"
            "reruns = 7\n"
            "illegal_states_recovered = 3\n"
            "failures = 12\n"
            "unknown_outputs = 0\n")
    assert logic.read_figure(text, "max_residual_lsb") == 0.375
    assert logic.read_count(text, "reruns") == 7
    assert logic.read_count(text, "illegal_states_recovered") == 3
    assert logic.read_count(text, "failures") == 12
    assert logic.read_count(text, "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "",
    "failures = \n",
    "failures = x\n",
    "failures = nan\n",
    "failures = 2.5\n",
    "failures = -1\n",
    "failures = 0\nfailures = 0\n",
    "max_failures = 0\n",
])
def test_figures_reject_garbled_output(text):
    with pytest.raises(logic.BenchError):
        logic.read_count(text, "failures")
