#!/usr/bin/env python3
"""Output noise of the reference from .noise at code 16 in state A, and an estimate of the noise in one decision.

The decision compares two samples of vbg 3.5 us apart (auto-zero release, then the strobe), seen through
the preamplifier, so the vbg noise is weighted by 4 sin^2(pi f dt) and by one pole at the preamplifier's
bandwidth. That pole comes from the preamplifier's step response at the corner, in the set-up of the
preamp_az bench. The preamplifier's own noise and kT/C are not in this figure.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from norcab import fixture, spice  # noqa: E402
from norcab.measure import MeasureError, decision_noise, step_pole  # noqa: E402

SAMPLE_GAP = 3.5e-6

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


def preamp_pole(folder, header, netlist):
    """Pole of the preamplifier in its amplifying phase, from a 1 mV step 3.5 us before the strobe."""
    log = spice.run(folder, "step", f"* preamplifier step\n{header}\n{netlist}\n{STEP}")
    found = dict(re.findall(r"^(step_settled|step_strobe) = ([-+0-9.eE]+)\s*$", log, re.M))
    if set(found) != {"step_settled", "step_strobe"}:
        raise MeasureError("the step run printed no step figures")
    settled, strobe = float(found["step_settled"]), float(found["step_strobe"])
    print(f"preamp_step_gain = {abs(settled) / 1e-3:.2f}")
    return step_pole(settled, strobe, SAMPLE_GAP)


def main():
    header, netlist, folder = spice.environment()
    pole = preamp_pole(folder, header, netlist)
    print(f"preamp_pole_khz = {pole / 1e3:.2f}")
    start = spice.nodeset(spice.settle(folder, header, netlist, fixture.reference(0, 16)))
    circuit = fixture.reference(0, 16, supply="vavdd avdd 0 dc {vdd} ac 1")
    spice.run(folder, "noise", f"* noise\n{header}\n{netlist}\n{circuit}{start}\n{ANALYSIS}")
    data = np.loadtxt(folder / "noise.txt", ndmin=2)
    if data.shape[1] < 2 or not np.all(np.isfinite(data)) or np.any(data[:, 1] <= 0):
        raise MeasureError("noise.txt is not frequency and a positive density")
    freq, density = data[:, 0], data[:, 1]
    at_10k = 10 ** float(np.interp(4.0, np.log10(freq), np.log10(density)))
    print(f"noise_10k_nv = {at_10k * 1e9:.2f}")
    print(f"noise_100_nv = {10 ** float(np.interp(2.0, np.log10(freq), np.log10(density))) * 1e9:.2f}")
    print(f"decision_noise_uv = {decision_noise(freq, density, pole, SAMPLE_GAP) * 1e6:.2f}")


if __name__ == "__main__":
    spice.command(main, "noise")
