#!/usr/bin/env python3
"""Output noise of the reference from .noise at code 16 in state A, and an estimate of the noise in one decision.

A decision compares two samples of vbg 3.5 us apart (auto-zero release, then the strobe), and every
uncorrelated term of it adds in quadrature: the reference's output noise, kT/C of the input, hold and
ref capacitors, the preamplifier's own noise with the auto-zero closed and while it amplifies, and the
latch's. The figure is an estimate from .noise and kT/C, because a transient carries no device noise.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from norcab import fixture, spice  # noqa: E402
from norcab.measure import (MeasureError, decision_noise, kt_over_c, quadrature, sampled_noise,  # noqa: E402
                            step_density, step_pole, window_noise, without_parts)

SAMPLE_GAP = 3.5e-6
STEP_SIZE = 1e-3
SWITCHES = ("xsaz", "xsbias", "xsref", "xdaz", "xdbias", "xdref")
NOISE_STEP = 250e-9
NOISE_EDGE = 25e-9
COUPLING = 0.01

# auto-zero until 10 us, then a 1 mV step on vbg at 11 us, read 3.5 us after the step and once settled;
# a twin without the step takes out the slow tail of the auto-zero release
STEP = """vdvdd dvdd 0 {dvdd}
vavdd avdd 0 {vdd}
vaz azsrc 0 pwl(0 {vdd} 10u {vdd} 10.02u 0)
raz azsrc az 2k
vazb azbsrc 0 pwl(0 0 10u 0 10.02u {vdd})
razb azbsrc azb 2k
ipre avdd ipresrc 2u
ripre ipresrc ipre 10k
vvbg vbgsrc 0 pwl(0 1.07 11u 1.07 11.1u 1.071)
rvbg vbgsrc vbg 200
cvbg vbg 0 10p
xdut dvdd avdd 0 vbg ipre az azb out ref preamp
xload dvdd 0 out ref 0 q latch
ipre2 avdd ipresrc2 2u
ripre2 ipresrc2 ipre2 10k
vvbg2 vbgsrc2 0 1.07
rvbg2 vbgsrc2 vbg2 200
cvbg2 vbg2 0 10p
xtwin dvdd avdd 0 vbg2 ipre2 az azb out2 ref2 preamp
xload2 dvdd 0 out2 ref2 0 q2 latch
.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
tran 10n 40u
linearize v(out) v(ref) v(out2) v(ref2)
let diff = v(out) - v(ref) - v(out2) + v(ref2)
let before = diff[1095]
let strobe = diff[1455]
let settled = diff[3900]
let step_settled = settled - before
let step_strobe = strobe - before
echo "step_settled = $&step_settled"
echo "step_strobe = $&step_strobe"
.endc
"""

ANALYSIS = """.options method=gear
.control
op
noise v(vbg) vavdd dec 40 10 100meg
setplot noise1
wrdata noise.txt onoise_spectrum
print onoise_spectrum[0]
.endc
"""

# auto-zero closed, as at the release; the per-device spectra let the switches be taken out
AUTOZERO = """vdvdd dvdd 0 {{dvdd}}
vavdd avdd 0 {{vdd}}
vaz az 0 {{vdd}}
vazb azb 0 0
ipre avdd ipre 2u
vvbg vbg 0 dc 1.07 ac 1
xdut dvdd avdd 0 vbg ipre az azb out ref preamp
xload dvdd 0 out ref 0 q latch
.options method=gear
.control
op
echo "level_out = $&v(out)"
echo "level_inv = $&v(xdut.inv)"
echo "level_ninv = $&v(xdut.ninv)"
echo "level_ref = $&v(ref)"
echo "capacitor_input = $&@c.xdut.xcin.c1[capacitance]"
echo "capacitor_hold = $&@c.xdut.xcbias.c1[capacitance]"
echo "capacitor_ref = $&@c.xdut.xcref.c1[capacitance]"
noise v(xdut.inv, xdut.ninv) vvbg dec 20 1 10g 1
setplot noise1
wrdata autozero.txt onoise_spectrum {switches}
.endc
"""

# open loop after the release: a twin in auto-zero holds inv, ninv and ref at their sampled levels
# through noiseless 10 Mohm, whose corners with the node capacitors lie at 16 kHz or below, where
# the weighting is small
AMPLIFY = """vdvdd dvdd 0 {{dvdd}}
vavdd avdd 0 {{vdd}}
vaz az 0 {{vdd}}
vazb azb 0 0
vopen open 0 0
vopenb openb 0 {{vdd}}
ipre avdd ipre 2u
ipre2 avdd ipre2 2u
vvbg vbg 0 dc 1.07 ac 1
xhold dvdd avdd 0 vbg ipre az azb held heldref preamp
xholdload dvdd 0 held heldref 0 q latch
xdut dvdd avdd 0 vbg ipre2 open openb out ref preamp
xload dvdd 0 out ref 0 q2 latch
rinv xhold.inv xdut.inv 10meg noisy=0
rninv xhold.ninv xdut.ninv 10meg noisy=0
rref heldref ref 10meg noisy=0
.nodeset v(out)={out} v(ref)={ref} v(xdut.inv)={inv} v(xdut.ninv)={ninv}
.options method=gear
.control
noise v(out, ref) vvbg dec 20 1 10g
setplot noise1
wrdata amplify.txt onoise_spectrum
.endc
"""

# latch at the strobe: the noise twin has p1 and p2 held near their reset level through noiseless
# 1 kohm, so the density is its input pair's in the integration phase; the free twin gives the window,
# from the clock edge until op and on have left ground by a tenth of dvdd
LATCH = """vdvdd dvdd 0 {{dvdd}}
vclk clk 0 {{dvdd}}
vlevel level 0 {level}
vdiff inp level dc 0 ac 1
xlatch dvdd 0 inp level clk q latch
rp1 xlatch.p1 0 1k noisy=0
rp2 xlatch.p2 0 1k noisy=0
vstrobe strobe 0 pwl(0 0 10n 0 10.05n {{dvdd}})
xfree dvdd 0 level level strobe qfree latch
.options method=gear
.control
noise v(xlatch.p1, xlatch.p2) vdiff dec 20 1 100g
setplot noise1
wrdata latch.txt inoise_spectrum
tran 10p 100n
meas tran edge when v(strobe)={{dvdd/2}} rise=1
meas tran leave when v(xfree.op)={{dvdd/10}} rise=1
echo "latch_edge = $&edge"
echo "latch_leave = $&leave"
.endc
"""


def figures(log, names):
    """Named figures echoed by a run; every one must be there."""
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.M))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the run printed no {', '.join(missing)}")
    return {name: float(found[name]) for name in names}


def spectrum(path, columns):
    """Frequency and the density columns of a wrdata file, one pair per vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise MeasureError(f"{path.name} does not hold {columns} spectra")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def preamp_step(folder, header, netlist):
    """Pole of the preamplifier in its amplifying phase and its gain at the strobe, from a 1 mV step 3.5 us before it."""
    log = spice.run(folder, "step", f"* preamplifier step\n{header}\n{netlist}\n{STEP}")
    found = figures(log, ("step_settled", "step_strobe"))
    settled, strobe = found["step_settled"], found["step_strobe"]
    print(f"preamp_step_gain = {abs(settled) / STEP_SIZE:.2f}")
    print(f"preamp_strobe_gain = {abs(strobe) / STEP_SIZE:.2f}")
    return step_pole(settled, strobe, SAMPLE_GAP), abs(strobe) / STEP_SIZE


def reference_noise(folder, header, netlist):
    """Output density of the reference at code 16, state A."""
    start = spice.nodeset(spice.settle(folder, header, netlist, fixture.reference(0, 16)))
    circuit = fixture.reference(0, 16, supply="vavdd avdd 0 dc {vdd} ac 1")
    spice.run(folder, "noise", f"* noise\n{header}\n{netlist}\n{circuit}{start}\n{ANALYSIS}")
    data = np.loadtxt(folder / "noise.txt", ndmin=2)
    if data.shape[1] < 2 or not np.all(np.isfinite(data)) or np.any(data[:, 1] <= 0):
        raise MeasureError("noise.txt is not frequency and a positive density")
    return data[:, 0], data[:, 1]


def noise_sources(terms, level, pole):
    """trrandom sources for the powerup bench that give each term its share of one decision."""
    freq = np.linspace(0, 40 / NOISE_STEP, 400_001)
    unit = decision_noise(freq, step_density(freq, 1.0, NOISE_STEP), pole, SAMPLE_GAP)
    preamplifier = quadrature({name: terms[name] for name in ("input", "ref", "autozero", "amplify", "latch")})
    sources = (("vbg", "xdut.xpre.inv", level["capacitor_input"], terms["reference"]),
               ("inv", "xdut.xpre.inv", level["capacitor_input"], preamplifier),
               ("ninv", "xdut.xpre.ninv", level["capacitor_hold"], terms["hold"]))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    lines = [f"* generated by benches/noise.py at the {corner} corner: seeded noise of one decision for the powerup bench",
             f"* each source steps every {NOISE_STEP * 1e9:.0f} ns and reaches its node through a capacitor of "
             f"{COUPLING:g} of the node's own",
             "* vbg's share is coupled at inv, because the driver's loop would cancel a source on vbg itself "
             "and vbg reaches a decision only through the input capacitor",
             f"* a resistor gives each step an edge of {NOISE_EDGE * 1e9:.0f} ns, because a bare step into a capacitor "
             "stops the transient"]
    for name, node, capacitance, share in sources:
        sigma = share / unit * (1 + 1 / COUPLING)
        coupling = COUPLING * capacitance
        lines.append(f"vnoise_{name} noise_{name} 0 dc 0 trrandom(2 {NOISE_STEP:.4g} 0 {sigma:.6g} 0)")
        lines.append(f"rnoise_{name} noise_{name} edge_{name} {NOISE_EDGE / coupling:.6g}")
        lines.append(f"cnoise_{name} {node} edge_{name} {coupling:.6g}")
    return "\n".join(lines) + "\n"


def corner_celsius(header):
    found = re.findall(r"^\.temp\s+([-+0-9.eE]+)\s*$", header, re.M | re.I)
    if len(found) != 1:
        raise MeasureError("the header does not give one temperature")
    return float(found[0])


def main():
    header, netlist, folder = spice.environment()
    celsius = corner_celsius(header)
    pole, gain = preamp_step(folder, header, netlist)
    print(f"preamp_pole_khz = {pole / 1e3:.2f}")

    freq, density = reference_noise(folder, header, netlist)
    at_10k = 10 ** float(np.interp(4.0, np.log10(freq), np.log10(density)))
    print(f"noise_10k_nv = {at_10k * 1e9:.2f}")
    print(f"noise_100_nv = {10 ** float(np.interp(2.0, np.log10(freq), np.log10(density))) * 1e9:.2f}")
    terms = {"reference": decision_noise(freq, density, pole, SAMPLE_GAP)}

    switches = " ".join(f"onoise_n.xdut.{name}.nsg13_hv_nmos" for name in SWITCHES)
    log = spice.run(folder, "autozero", f"* auto-zero noise\n{header}\n{netlist}\n{AUTOZERO.format(switches=switches)}")
    level = figures(log, ("level_out", "level_inv", "level_ninv", "level_ref",
                          "capacitor_input", "capacitor_hold", "capacitor_ref"))
    terms["hold"] = kt_over_c(level["capacitor_hold"], celsius)
    terms["input"] = kt_over_c(level["capacitor_input"], celsius)
    terms["ref"] = kt_over_c(level["capacitor_ref"], celsius) / gain
    freq, (total, *parts) = spectrum(folder / "autozero.txt", 1 + len(SWITCHES))
    terms["autozero"] = sampled_noise(freq, without_parts(total, parts), SAMPLE_GAP)

    amplify = AMPLIFY.format(out=level["level_out"], ref=level["level_ref"], inv=level["level_inv"], ninv=level["level_ninv"])
    spice.run(folder, "amplify", f"* amplifying phase noise\n{header}\n{netlist}\n{amplify}")
    freq, (output,) = spectrum(folder / "amplify.txt", 1)
    terms["amplify"] = sampled_noise(freq, output, SAMPLE_GAP) / gain

    log = spice.run(folder, "latch", f"* latch noise\n{header}\n{netlist}\n{LATCH.format(level=level['level_out'])}")
    edge = figures(log, ("latch_edge", "latch_leave"))
    window = edge["latch_leave"] - edge["latch_edge"]
    if not 0 < window < 80e-9:
        raise MeasureError(f"the latch window of {window * 1e9:.3g} ns is not a decision")
    print(f"latch_window_ns = {window * 1e9:.3f}")
    freq, (latch,) = spectrum(folder / "latch.txt", 1)
    terms["latch"] = window_noise(freq, latch, window) / gain

    for name, value in terms.items():
        print(f"{name}_uv = {value * 1e6:.2f}")
    print(f"decision_noise_uv = {quadrature(terms) * 1e6:.2f}")
    (folder / "noise_sources.inc").write_text(noise_sources(terms, level, pole))


if __name__ == "__main__":
    spice.command(main, "noise")
