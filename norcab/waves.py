"""Waveform tables written by ngspice's wrdata, and threshold crossings in them."""

from pathlib import Path

import numpy as np

from .measure import MeasureError


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as {column name: array}."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{Path(path).name} holds no data")
    names = lines[0].split()
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{Path(path).name} has a line that is not numbers: {error}") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise MeasureError(f"{Path(path).name} has {len(names)} names but rows of another length")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{Path(path).name} holds a value that is not a number")
    return dict(zip(names, values.T))


def edges(time, signal, threshold, rising=True, before=None):
    """Times at which the signal crosses the threshold in one direction, interpolated."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal need equal lengths")
    above = signal > threshold
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    found = []
    for k in index:
        share = (threshold - signal[k]) / (signal[k + 1] - signal[k])
        at = time[k] + share * (time[k + 1] - time[k])
        if before is None or at < before:
            found.append(at)
    return found


def read_transfer(path):
    """A frequency sweep written by wrdata of the real and imaginary part (frequency, real, frequency,
    imaginary), as frequencies and complex values."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{Path(path).name} has a line that is not numbers: {error}") from None
    if data.shape[1] != 4 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{Path(path).name} is not frequency and a complex value in four columns")
    if not np.array_equal(data[:, 0], data[:, 2]) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{Path(path).name} has frequency columns that differ or do not rise")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]
