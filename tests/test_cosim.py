import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
SUBCIRCUIT = ROOT / "spice" / "cal_ctrl.spice"

TARGET_CODE = 21
CASES = {
    "prompt": {"rdy_time": "5u", "stop_time": "80u"},
    # rdy after the 128-cycle time-out, which ends at about 129.5 us
    "late": {"rdy_time": "140u", "stop_time": "215u"},
}


def figures(text):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)}


def prepare(folder, case):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    folder.mkdir()
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")

    subcircuit = folder / "cal_ctrl.spice"
    subcircuit.write_text(SUBCIRCUIT.read_text().replace("$ROOT", str(ROOT)))

    deck = DECK.read_text().replace("$ROOT/spice/cal_ctrl.spice", str(subcircuit))
    for name, value in case.items():
        deck, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", deck,
                              flags=re.MULTILINE)
        assert count == 1, name
    (folder / "deck.sp").write_text(deck)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    for tool in ("iverilog", "ngspice", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")

    subprocess.run(["make", "-f", "mk/logic.mk", "build/cal_ctrl.vvp"], cwd=ROOT,
                   check=True, timeout=120)

    environment = dict(os.environ, PDK="ihp-sg13g2")
    base = tmp_path_factory.mktemp("cosim")
    processes = {}
    for name, case in CASES.items():
        folder = base / name
        prepare(folder, case)
        processes[name] = subprocess.Popen(
            ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    logs = {}
    for name, process in processes.items():
        output, _ = process.communicate(timeout=900)
        assert process.returncode == 0, output[-3000:]
        assert "mismatched XSPICE/co-simulator" not in output, output[-3000:]
        logs[name] = output
    return logs


def test_prompt_rdy(runs):
    result = figures(runs["prompt"])
    assert result.get("final_code") == TARGET_CODE, runs["prompt"][-3000:]
    assert result["done"] > 0.9
    assert result["error"] < 0.1
    assert result["half"] > 0.9
    assert 75e-6 < result["done_time"] < 77e-6
    assert "error_time" not in result


def test_late_rdy(runs):
    result = figures(runs["late"])
    assert result.get("final_code") == TARGET_CODE, runs["late"][-3000:]
    assert result["done"] > 0.9
    assert result["error"] > 0.9
    assert 128e-6 < result["error_time"] < 131e-6
    assert 210e-6 < result["done_time"] < 212e-6
