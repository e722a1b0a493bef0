#!/usr/bin/env python3
"""Datasheet plots from the waveforms of a signoff run: the power-up and calibration at tt, the
output against temperature at each corner and for each seed with the code held, the state difference
before the search and after calibration over the seeds, and the supply rejection and the output noise
density against frequency at each corner.

    python3 scripts/plots.py [SPEC_FOLDER [LABEL]]   (default build/signoff/norcab/spec)

LABEL names the run in the titles, such as "CI run of 2026-12-25".

Writes doc/powerup_tt.png, doc/drift.png, doc/difference.png, doc/psrr.png and doc/noise.png.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from norcab import waves  # noqa: E402
from norcab.measure import MeasureError  # noqa: E402

VIEW = "core extracted, other blocks schematic"


def powerup(spec, out, label):
    data = waves.read_table(spec / "powerup/tt/powerup.txt")
    time = data["time"] * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    top.plot(time, data["v(avdd)"], label="avdd")
    top.plot(time, data["v(vbg)"], label="vbg")
    top.plot(time, data["v(xdut.swap)"], label="swap")
    top.plot(time, data["v(done)"], label="done")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    final = np.mean(data["v(vbg)"][time > time[-1] - 10])
    bottom.plot(time, (data["v(vbg)"] - final) * 1e3)
    bottom.set_ylim(-5, 5)
    bottom.set_ylabel("vbg - final (mV)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"power-up and calibration, tt, {VIEW}, {label}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def sweep(folder):
    data = np.vstack([np.loadtxt(folder / f"{name}.txt", ndmin=2)[:, :2] for name in ("cold", "hot")])
    return data[np.argsort(data[:, 0])]


def drift(spec, out, label):
    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    colors = {"tt": "C0", "slow": "C1", "fast": "C2"}
    for corner, color in colors.items():
        for folder in sorted((spec / "drift").glob(f"{corner}_sample_*")):
            data = sweep(folder)
            axis.plot(data[:, 0], data[:, 1], color=color, linewidth=0.5, alpha=0.5)
        data = sweep(spec / "drift" / corner)
        axis.plot(data[:, 0], data[:, 1], color=color, linewidth=2, label=f"{corner} (thin: 10 seeds)")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("vbg (V)")
    axis.legend(fontsize=8)
    axis.set_title(f"output, code held from a calibration at 27 C, {VIEW}, {label}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def figure(log, name):
    for line in log.read_text().splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            return float(value)
    raise MeasureError(f"{log} has no {name}")


def difference(spec, out, label):
    logs = sorted((spec / "powerup").glob("*_sample_*/post.log"))
    if not logs:
        raise MeasureError(f"{spec} holds no powerup seed")
    before = [figure(log, "difference_before_mv") for log in logs]
    after = [figure(log, "difference_mv") for log in logs]
    fig, axis = plt.subplots(figsize=(6.4, 3.2))
    bins = np.linspace(0, max(before + after) * 1.05, 25)
    axis.hist(before, bins=bins, alpha=0.6, label="before the search (code 16)")
    axis.hist(after, bins=bins, alpha=0.6, label="after calibration")
    axis.axvline(1.0, color="k", linestyle="--", linewidth=1, label="limit 1 mV")
    axis.set_xlabel("state difference (mV)")
    axis.set_ylabel("seeds")
    axis.legend(fontsize=8)
    axis.set_title(f"{len(logs)} mismatch seeds at tt, slow and fast, {VIEW}, {label}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def spectrum(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or data.shape[0] < 10 or not np.all(np.isfinite(data[:, :2])):
        raise MeasureError(f"{path} is not a frequency sweep")
    return data[:, 0], data[:, 1]


def rejection(path):
    """Frequencies and the supply rejection in dB from the psrr bench's complex transfer."""
    freq, transfer = waves.read_transfer(path)
    if np.any(transfer == 0):
        raise MeasureError(f"{path} holds a transfer of zero")
    return freq, -20 * np.log10(np.abs(transfer))


def against_frequency(spec, out, bench, read, ylabel, limit, title, log_y=False):
    fig, axis = plt.subplots(figsize=(6.4, 3.2))
    for corner in ("tt", "slow", "fast"):
        freq, values = read(spec / bench / corner / f"{bench}.txt")
        axis.plot(freq, values, label=corner)
    axis.set_xscale("log")
    if log_y:
        axis.set_yscale("log")
    axis.axhline(limit[0], color="k", linestyle="--", linewidth=1, label=limit[1])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.legend(fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title(title, fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def psrr(spec, out, label):
    against_frequency(spec, out, "psrr", rejection, "supply rejection (dB)", (50, "limit at 1 kHz"),
                      f"avdd to vbg, state A, code 16, 10 pF, {VIEW}, {label}")


def noise(spec, out, label):
    def density(path):
        freq, values = spectrum(path)
        return freq, values * 1e9

    against_frequency(spec, out, "noise", density, "output noise (nV/rtHz)", (200, "limit at 10 kHz"),
                      f"vbg, .noise, state A, code 16, {VIEW}, {label}", log_y=True)


def main():
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/norcab/spec"
    label = sys.argv[2] if len(sys.argv) > 2 else str(spec)
    if not spec.is_dir():
        sys.exit(f"plots: no run folder {spec}")
    powerup(spec, ROOT / "doc/powerup_tt.png", label)
    drift(spec, ROOT / "doc/drift.png", label)
    difference(spec, ROOT / "doc/difference.png", label)
    psrr(spec, ROOT / "doc/psrr.png", label)
    noise(spec, ROOT / "doc/noise.png", label)


if __name__ == "__main__":
    main()
