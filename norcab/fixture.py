"""The reference without its calibration logic: core, trim DAC, bias and driver, with static swap and code."""


def levels(state, code, half=True, high="vdd"):
    """Bench sources for swap, trim and half at the avdd level high, each through 1 kohm, with complements."""
    if state not in (0, 1) or not 0 <= code <= 31:
        raise ValueError(f"no such case: state {state}, code {code}")
    bits = {"swap": state, "half": int(half)}
    bits |= {f"t{k}": (code >> k) & 1 for k in range(5)}
    lines = []
    for name, bit in bits.items():
        other = "swapb" if name == "swap" else f"{name}b"
        lines.append(f"v{name} {name}_s 0 dc {{{bit}*{high}}}")
        lines.append(f"r{name} {name}_s {name} 1k")
        lines.append(f"v{other} {other}_s 0 dc {{{1 - bit}*{high}}}")
        lines.append(f"r{other} {other}_s {other} 1k")
    return "\n".join(lines)


# preamplifier input capacitor and the reference buffer of the adc
VBG_LOAD = """cin vbg 0 2p
cload vbg 0 10p"""


def reference(state, code, x_core="x", x_driver="x", supply="vavdd avdd 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})", half=True,
              high="vdd"):
    """The analog blocks as they sit in norcab, with the preamplifier input and the 10 pF load."""
    return f"""{supply}
{levels(state, code, half, high)}
vpre pre_en 0 dc 0
vpreb pre_enb 0 dc {{{high}}}
xcore avdd 0 vbg {x_core} g da db vcp vcn swap swapb core
xdac avdd 0 g da db t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b half halfb trim_dac
xbias avdd 0 g vbg vcp vcn vnb ipre pre_en pre_enb bias
xdrv avdd 0 {x_driver} vbg vnb driver
{VBG_LOAD}
rpre ipre 0 100k
* the extracted core ties each resistor body net to ground through 1e15 ohm only, below the
* pivot tolerance, so .op found a singular matrix; 1e12 ohm from every node gives them a dc path
.options rshunt=1e12
"""
