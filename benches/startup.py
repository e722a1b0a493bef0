#!/usr/bin/env python3
"""Start-up of core, bias, DAC and driver: 10 us and 1 ms ramps, avdd 100 us before dvdd, and a start from a settled off state."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from norcab import fixture, spice, waves  # noqa: E402
from norcab.measure import MeasureError, average, settling_time  # noqa: E402

# name: (avdd source, dvdd source, end of the avdd ramp in s, stop time in s, initial conditions)
CASES = {
    "ramp_10us": ("pwl(0 0 1u 0 11u {vdd})", "dc {dvdd}", 11e-6, 80e-6, ""),
    "ramp_1ms": ("pwl(0 0 1u 0 1001u {vdd})", "dc {dvdd}", 1001e-6, 1070e-6, ""),
    "avdd_first": ("pwl(0 0 1u 0 11u {vdd})", "pwl(0 0 111u 0 121u {dvdd})", 11e-6, 190e-6, ""),
    # avdd already up, on a mirror at avdd with no current anywhere. Every bench net starts at its
    # own level: with the drawn core's coupling capacitors, a start with avdd stepping under these
    # initial conditions, or with the level shifters' nets at zero, stopped at the first time point
    "settled_off": ("dc {vdd}", "dc {dvdd}", 0.0, 80e-6,
                    ".ic v(g)={vdd} v(xa)={vdd} v(da)={vdd} v(db)={vdd} v(vcp)={vdd} v(vcn)=0 v(vbg)=0 v(vnb)=0\n"
                    "+ v(xcore.pa)={vdd} v(xcore.pb)={vdd} v(xcore.st)={vdd} v(xcore.ok)={vdd}\n"
                    "+ v(xcore.nsw)={vdd} v(xcore.gsw)=0 v(xcore.nswb)=0 v(xcore.gswb)={vdd}\n"
                    "+ v(avdd)={vdd} v(avdd_s)={vdd} v(dvdd)={dvdd} v(dvdd_s)={dvdd} v(hi)={dvdd} v(lo)=0 v(t4)={vdd} v(t4b)=0\n"
                    "+ " + " ".join(f"v({net})=0 v({net}b)={{vdd}}" for net in ("t3", "t2", "t1", "t0", "half", "swap", "pre_en"))),
}

CIRCUIT = """vavdd avdd_s 0 {avdd}
ravdd avdd_s avdd 2
cavdd avdd 0 100p
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 2
cdvdd dvdd 0 100p

* logic in reset: code 16, state a, preamplifier off
rin_hi dvdd hi 1k
rin_lo lo 0 1k
xlu_t4 dvdd avdd 0 hi t4 t4b level_up
xlu_t3 dvdd avdd 0 lo t3 t3b level_up
xlu_t2 dvdd avdd 0 lo t2 t2b level_up
xlu_t1 dvdd avdd 0 lo t1 t1b level_up
xlu_t0 dvdd avdd 0 lo t0 t0b level_up
xlu_half dvdd avdd 0 lo half halfb level_up
xlu_swap dvdd avdd 0 lo swap swapb level_up
xlu_pre dvdd avdd 0 lo pre_en pre_enb level_up

xcore avdd 0 vbg xa g da db vcp vcn swap swapb core
xdac avdd 0 g da db t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b half halfb trim_dac
xbias avdd 0 g vbg vcp vcn vnb ipre pre_en pre_enb bias
xdrv avdd 0 xa vbg vnb driver
xdetect dvdd 0 vbg rdy vbg_detect
{load}
rpre ipre 0 100k
{ic}
* reltol 1e-5: at 1e-4 the avdd_first case stopped at tt with a NaN in the hbt self-heating
* while dvdd crossed 0.76 V and the level shifters flipped (doc/notes/startup_nan.md)
.options method=gear reltol=1e-5 klu
.control
save v(vbg) v(xa) v(g) v(vcn) v(xcore.c1) v(xcore.c2) {injectors}
tran 20n {stop} uic
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(vbg) v(xa) v(g) v(vcn) v(xcore.c1) v(xcore.c2) {injectors}
.endc
"""


def injectors(netlist):
    """Drain current probes of every finger of the two start-up injectors, on x and on g."""
    fingers = [finger for end in ("x", "g") for finger in spice.instances(netlist, "core", "sg13_hv_nmos", "st", (end, "vss"))]
    return " ".join(f"@n.xcore.{finger}.nsg13_hv_nmos[ids]" for finger in fingers), len(fingers)


def main():
    header, netlist, folder = spice.environment()
    probes, count = injectors(netlist)
    starts, injections, peaks, collectors = [], [], [], []
    for name, (avdd, dvdd, ramp_end, stop, ic) in CASES.items():
        body = CIRCUIT.format(avdd=avdd, dvdd=dvdd, ic=ic, load=fixture.VBG_LOAD, stop=f"{stop * 1e6:g}u", name=name, injectors=probes)
        spice.run(folder, name, f"* startup {name}\n{header}\n{netlist}\n{body}", minutes=25)
        data = waves.read_table(folder / f"{name}.txt")
        time, vbg = data["time"], data["v(vbg)"]
        final = average(time, vbg, stop - 5e-6, stop)
        if not 0.9 < final < 1.3:
            raise MeasureError(f"{name}: the output ended at {final:.3f} V, so the core did not start")
        start = settling_time(time, vbg, final, 0.01 * final, start=ramp_end)
        currents = [column for key, column in data.items() if key.startswith("@n.")]
        if len(currents) != count:
            raise MeasureError(f"{name}: {len(currents)} of {count} injector currents were written")
        injection = abs(sum(np.interp(stop, time, column) for column in currents))
        peak = vbg.max()
        collector = max(data["v(xcore.c1)"].max(), data["v(xcore.c2)"].max())
        print(f"start_{name}_us = {start * 1e6:.3f}")
        print(f"vbg_max_{name}_v = {peak:.4f}")
        print(f"collector_max_{name}_v = {collector:.4f}")
        starts.append(start)
        injections.append(injection)
        peaks.append(peak)
        collectors.append(collector)
    print(f"start_us = {max(starts) * 1e6:.3f}")
    print(f"injection_na = {max(injections) * 1e9:.4g}")
    print(f"vbg_max_v = {max(peaks):.4f}")
    print(f"collector_max_v = {max(collectors):.4f}")


if __name__ == "__main__":
    spice.command(main, "startup")
