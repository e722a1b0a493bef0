import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

from norcab.measure import MeasureError  # noqa: E402
from norcab.waves import read_transfer  # noqa: E402


def write_transfer(path, freq, transfer):
    # the psrr bench's wrdata layout: frequency, real, frequency, imaginary
    np.savetxt(path, np.column_stack([freq, transfer.real, freq, transfer.imag]))


def test_rejection_of_a_known_one_pole_transfer(tmp_path):
    freq = np.logspace(1, 7, 61)
    # -40 dB flat with a pole at 1 kHz: 43.01 dB of rejection at 1 kHz and 60.04 dB at 10 kHz
    transfer = 0.01 / (1 + 1j * freq / 1e3)
    write_transfer(tmp_path / "psrr.txt", freq, transfer)
    found, rejection = plots.rejection(tmp_path / "psrr.txt")
    assert np.allclose(found, freq)
    assert np.interp(1e3, freq, rejection) == pytest.approx(43.01, abs=0.01)
    assert np.interp(1e4, freq, rejection) == pytest.approx(60.04, abs=0.01)


def test_rejection_uses_the_magnitude_not_the_real_part(tmp_path):
    freq = np.logspace(1, 7, 61)
    # a purely imaginary transfer has no real part, which the plot once took for its magnitude
    transfer = 1j * np.full(freq.shape, 0.1)
    write_transfer(tmp_path / "psrr.txt", freq, transfer)
    _, rejection = plots.rejection(tmp_path / "psrr.txt")
    assert np.allclose(rejection, 20.0)


def test_transfer_keeps_real_and_imaginary_apart(tmp_path):
    freq = np.array([1e3, 2e3, 4e3])
    transfer = np.array([0.5 - 0.25j, -0.1 + 0.2j, 0.3j])
    write_transfer(tmp_path / "t.txt", freq, transfer)
    found, values = read_transfer(tmp_path / "t.txt")
    assert np.allclose(found, freq)
    assert np.allclose(values, transfer)


def test_garbled_or_mismatched_tables_fail(tmp_path):
    (tmp_path / "text.txt").write_text("1e3 0.1 1e3 x\n2e3 0.1 2e3 0.2\n")
    with pytest.raises(MeasureError):
        read_transfer(tmp_path / "text.txt")
    np.savetxt(tmp_path / "two.txt", np.array([[1e3, 0.1], [2e3, 0.2]]))
    with pytest.raises(MeasureError):
        read_transfer(tmp_path / "two.txt")
    np.savetxt(tmp_path / "shifted.txt", np.array([[1e3, 0.1, 2e3, 0.0], [2e3, 0.1, 3e3, 0.0]]))
    with pytest.raises(MeasureError):
        read_transfer(tmp_path / "shifted.txt")
    write_transfer(tmp_path / "zero.txt", np.array([1e3, 2e3]), np.array([0j, 0.1 + 0j]))
    with pytest.raises(MeasureError):
        plots.rejection(tmp_path / "zero.txt")
