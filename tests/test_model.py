import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from norcab import model  # noqa: E402
from norcab.measure import MeasureError  # noqa: E402

TEMPS = np.arange(-40.0, 105.1, 5.0)


def test_one_lsb_of_state_difference():
    # dvbg/dk at k = 1 from the equations by hand: gain (2 + ln 8) for the ptat term, 1 + 1/ln 8 for vbe2
    params = model.defaults()
    vt = model.BOLTZMANN_OVER_Q * 300.15
    slope = -vt * (params["gain"] * (2 + math.log(8)) + 1 + 1 / math.log(8))
    expected = slope * (1 / (1 + 15.5 * params["lsb"]) * (1 + 16 * params["lsb"]) - (1 + 15.5 * params["lsb"]) / (1 + 16 * params["lsb"]))
    difference = model.vbg({}, 15, 1, 1, 3.3, 27) - model.vbg({}, 15, 1, 0, 3.3, 27)
    assert difference == pytest.approx(expected, rel=2e-3)
    # a code below the balance reads lower in state b
    assert difference < 0


def test_supply_term():
    low = model.vbg({"psr": 2e-3}, 16, 0, 0, 3.0, 27)
    high = model.vbg({"psr": 2e-3}, 16, 0, 0, 3.6, 27)
    assert high - low == pytest.approx(1.2e-3, rel=1e-9)


@pytest.mark.parametrize("mismatch, code", [(3.3, 12), (-3.3, 19), (0.2, 15), (-15.2, 31), (15.8, 0)])
def test_search_truncates_like_the_logic(mismatch, code):
    params = {"dmirror": mismatch * model.defaults()["lsb"]}
    assert model.search(params, 3.3, 27) == code


def test_fit_recovers_parameters():
    truth = {"vbe0": 0.64, "vg": 1.19, "xti": 2.2, "tnf": 2e-4, "lsb": 5.2e-4, "offset": 3e-4, "psr": 4e-4}
    columns = [[] for _ in range(6)]
    for code, swap, supply in [(0, 0, 3.3), (0, 1, 3.3), (16, 0, 3.3), (16, 1, 3.3), (31, 0, 3.3), (31, 1, 3.3), (16, 0, 3.0), (16, 0, 3.6)]:
        volts = model.vbg(truth, code, 0, swap, supply, TEMPS)
        for column, values in zip(columns, (code, 0, swap, supply, TEMPS, volts)):
            column.extend(np.broadcast_to(values, TEMPS.shape))
    params, residual = model.fit(*columns)
    assert np.max(np.abs(residual)) < 1e-7
    for name, value in truth.items():
        assert params[name] == pytest.approx(value, rel=1e-3, abs=1e-6), name


def test_fit_refuses_bad_data():
    with pytest.raises(MeasureError):
        model.fit([0, 16], [0, 0], [0, 0], [3.3, 3.3], [27, 27], [1.06])
    with pytest.raises(MeasureError):
        model.fit([0] * 5 + [16] * 5, [0] * 10, [0] * 10, [3.3] * 10, list(TEMPS[:5]) * 2, [1.06] * 9 + [float("nan")])
    with pytest.raises(MeasureError):
        model.fit([], [], [], [], [], [])


def test_compiled_model_follows_the_equations(tmp_path):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    subprocess.run(["openvaf", str(ROOT / "model/norcab.va"), "-o", str(tmp_path / "norcab.osdi")],
                   check=True, capture_output=True, timeout=300)
    params = {"vbe0": 0.65, "vg": 1.18, "xti": 2.5, "gain": 3.72, "tnf": 1e-4, "lsb": 5.1e-4, "offset": -2e-4, "psr": 3e-4,
              "dq1": 0.01, "dq2": -0.02, "dmirror": 1.5e-3, "dres": -3e-3}
    cases = [(15, 1, 0, 3.3), (15, 1, 1, 3.3), (0, 0, 1, 3.0), (31, 0, 0, 3.6)]
    lines = [model.card(params).replace("norcab_fit norcab", "fitted norcab"), ".control", "pre_osdi norcab.osdi"]
    for index, (code, half, swap, supply) in enumerate(cases):
        bits = {"swap": swap, "half": half} | {f"t{k}": (code >> k) & 1 for k in range(5)}
        lines += [f"alter v{name} dc={1.2 * bit}" for name, bit in bits.items()]
        lines += [f"alter vavdd dc={supply}", "dc temp -40 105 5", f"wrdata case{index}.txt v(vbg)"]
    lines.append(".endc")
    sources = "\n".join(f"v{name} {name} 0 dc 0" for name in ("t4", "t3", "t2", "t1", "t0", "half", "swap"))
    deck = f"* model check\nn1 avdd 0 vbg t4 t3 t2 t1 t0 half swap fitted\nvavdd avdd 0 dc 3.3\n{sources}\n" + "\n".join(lines) + "\n.end\n"
    (tmp_path / "check.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    for index, (code, half, swap, supply) in enumerate(cases):
        data = np.loadtxt(tmp_path / f"case{index}.txt", ndmin=2)
        assert data.shape[0] == TEMPS.size
        expected = model.vbg(params, code, half, swap, supply, data[:, 0])
        assert np.max(np.abs(data[:, 1] - expected)) < 1e-8
