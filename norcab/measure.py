"""Measurements on simulation results: loop gain, box drift, settling, supply averaging."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} is empty or holds a value that is not a number")
    return array


def double_injection(tv, ti):
    """Loop gain from a voltage and a current injection at the same break (Middlebrook).

    tv = -v(return side) / v(forward side) with the series source driving the forward side,
    ti = i(into return side) / i(into forward side) with the current source at the break.
    """
    tv, ti = np.asarray(tv, dtype=complex), np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape or tv.size == 0 or not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("the two injections need equal, finite sweeps")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, gain):
    """Phase margin in degrees and unity-gain frequency of a negative-feedback loop gain.

    The loop gain is positive at the lowest frequency; the phase is unwrapped from there.
    """
    freq = _finite("frequency", freq)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != freq.shape or not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain and frequency differ in length or hold non-numbers")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    if gain[0].real <= 0:
        raise MeasureError("the loop gain is not positive at the lowest frequency, so the loop is not negative feedback")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls below 1")
    k = below[0]
    phase = np.unwrap(np.angle(gain))
    share = (math.log(magnitude[k - 1])) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    log_f = math.log(freq[k - 1]) + share * (math.log(freq[k]) - math.log(freq[k - 1]))
    crossing = math.exp(log_f)
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + math.degrees(phase_at), crossing


def box_drift_ppm(temps, volts, nominal=None):
    """Box-method drift: (max - min) / (nominal * (Tmax - Tmin)) in ppm/C; nominal defaults to the mean."""
    temps, volts = _finite("temperature", temps), _finite("voltage", volts)
    if temps.shape != volts.shape or temps.size < 2:
        raise MeasureError("temperature and voltage need two or more equal-length points")
    span = temps.max() - temps.min()
    if span <= 0:
        raise MeasureError("the temperature sweep has no span")
    reference = volts.mean() if nominal is None else float(nominal)
    if not reference > 0:
        raise MeasureError("the nominal output must be positive")
    return (volts.max() - volts.min()) / (reference * span) * 1e6


def settling_time(time, signal, final, band, start=0.0):
    """Time from start after which the signal stays within band of final. Fails if it never settles."""
    time, signal = _finite("time", time), _finite("signal", signal)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal need equal lengths")
    if band <= 0:
        raise MeasureError("the band must be positive")
    outside = np.nonzero((np.abs(signal - final) > band) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("the signal is still outside the band at the end of the record")
    return max(0.0, time[last + 1] - start)


def step_pole(settled, reached, delay):
    """Pole in Hz of a one-pole step response that has reached `reached` of its final `settled` after `delay` s."""
    settled, reached, delay = (float(_finite(name, [value])[0]) for name, value in
                               (("settled", settled), ("reached", reached), ("delay", delay)))
    if delay <= 0:
        raise MeasureError("the delay must be positive")
    if settled == 0:
        raise MeasureError("the settled step is zero")
    share = reached / settled
    if not 0 < share < 1:
        raise MeasureError(f"the step has reached {share:.3f} of its final value, which one pole cannot give")
    return -math.log(1 - share) / (2 * math.pi * delay)


def decision_noise(freq, density, pole, gap):
    """rms of the difference of two samples gap apart, through one pole, from a one-sided density."""
    freq, density = _finite("frequency", freq), _finite("density", density)
    if freq.shape != density.shape or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency and density need equal lengths and rising frequencies")
    if not (pole > 0 and gap > 0):
        raise MeasureError("the pole and the gap must be positive")
    weight = 4 * np.sin(math.pi * freq * gap) ** 2 / (1 + (freq / pole) ** 2)
    return math.sqrt(np.trapezoid(density ** 2 * weight, freq))


def average(time, signal, start, stop):
    """Time average of a waveform over [start, stop] by the trapezoid rule."""
    time, signal = _finite("time", time), _finite("signal", signal)
    if time.shape != signal.shape:
        raise MeasureError("time and signal differ in length")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the window lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def worst(values, key=abs):
    """The entry of largest magnitude (by key); fails on an empty or non-numeric list."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to choose from")
    _finite("values", values)
    return max(values, key=key)


def whole_cycles(rising, after):
    """Start and stop of the window of whole clock cycles from the first rising edge after a time to the last.

    Each end lies half a period before its edge, so a charge drawn at every edge is counted once per cycle.
    """
    rising = _finite("rising", rising)
    if rising.size < 2 or np.any(np.diff(rising) <= 0):
        raise MeasureError("the clock edges must be two or more and rising in time")
    period = float(np.median(np.diff(rising)))
    later = rising[rising > after]
    if later.size < 2:
        raise MeasureError(f"the clock has fewer than two rising edges after {after:g} s")
    return float(later[0] - period / 2), float(later[-1] - period / 2)


def saturation_margin(devices):
    """Smallest Vds beyond Vdsat over {name: (vds, vdsat)}, and the device that has it.

    The kit's PSP model reports vds and vdss of nmos and pmos alike as positive in forward
    operation, so a device biased the wrong way round gives a negative margin, never a large one.
    """
    if not devices:
        raise MeasureError("no device to judge")
    margins = {}
    for name, pair in devices.items():
        pair = _finite(f"{name} vds and vdsat", pair)
        if pair.shape != (2,):
            raise MeasureError(f"{name} needs exactly vds and vdsat")
        vds, vdsat = pair
        margins[name] = vds - abs(vdsat)
    name = min(margins, key=margins.get)
    return float(margins[name]), name


def switch_drop(drops):
    """Largest drop across the conducting switches, {name: vds}, and the switch that has it."""
    if not drops:
        raise MeasureError("no switch to judge")
    _finite("switch drops", list(drops.values()))
    name = max(drops, key=lambda key: abs(drops[key]))
    return abs(drops[name]), name


def dac_linearity(transfer):
    """Average step, DNL and INL in LSB, and the zero crossing, of a transfer over consecutive codes from 0.

    The LSB is the signed average step from the first code to the last, so a falling transfer has a
    negative LSB and the INL is taken against the line through the end points. The crossing is the
    first code, interpolated, where the transfer reaches zero; None when it stays on one side.
    """
    transfer = _finite("transfer", transfer)
    if transfer.ndim != 1 or transfer.size < 3:
        raise MeasureError("the transfer needs three or more codes")
    lsb = (transfer[-1] - transfer[0]) / (transfer.size - 1)
    if lsb == 0 or abs(lsb) < 1e-9 * np.abs(transfer).max():
        raise MeasureError("the transfer has no span from its first code to its last")
    dnl = np.diff(transfer) / lsb - 1
    inl = (transfer - transfer[0]) / lsb - np.arange(transfer.size)

    crossing = None
    for k in range(transfer.size):
        if transfer[k] == 0:
            crossing = float(k)
            break
        if k + 1 < transfer.size and transfer[k] * transfer[k + 1] < 0:
            crossing = float(k + transfer[k] / (transfer[k] - transfer[k + 1]))
            break
    return float(lsb), dnl, inl, crossing


def half_step(without, with_half, lsb):
    """Mean step in LSB that the half unit adds at each code, from the transfers without and with it."""
    without = _finite("transfer without the half unit", without)
    with_half = _finite("transfer with the half unit", with_half)
    if without.shape != with_half.shape or without.size == 0:
        raise MeasureError("the transfers with and without the half unit differ in length")
    if not np.isfinite(lsb) or lsb == 0:
        raise MeasureError("the lsb must be a number other than zero")
    return float(np.mean(with_half - without) / lsb)


BOLTZMANN = 1.380649e-23


def kt_over_c(capacitance, celsius):
    """rms of the thermal noise that a switch leaves on a capacitor when it opens."""
    capacitance, celsius = (float(_finite(name, [value])[0]) for name, value in
                            (("capacitance", capacitance), ("temperature", celsius)))
    if capacitance <= 0 or celsius <= -273.15:
        raise MeasureError("the capacitance and the absolute temperature must be positive")
    return math.sqrt(BOLTZMANN * (celsius + 273.15) / capacitance)


def _spectrum(freq, density):
    freq, density = _finite("frequency", freq), _finite("density", density)
    if freq.shape != density.shape or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency and density need equal lengths and rising frequencies")
    if np.any(density < 0):
        raise MeasureError("a noise density cannot be negative")
    return freq, density


def sampled_noise(freq, density, gap):
    """rms of one sample's noise that a second sample gap later does not cancel, from a one-sided density.

    Each of the two samples of a correlated double sampling gets half of the weight 4 sin^2(pi f gap).
    """
    freq, density = _spectrum(freq, density)
    if not gap > 0:
        raise MeasureError("the gap must be positive")
    weight = 2 * np.sin(math.pi * freq * gap) ** 2
    return math.sqrt(np.trapezoid(density ** 2 * weight, freq))


def window_noise(freq, density, window):
    """rms of a one-sided density averaged over a window of `window` s, as an integrating latch reads it."""
    freq, density = _spectrum(freq, density)
    if not window > 0:
        raise MeasureError("the window must be positive")
    return math.sqrt(np.trapezoid(density ** 2 * np.sinc(freq * window) ** 2, freq))


def without_parts(total, parts, tolerance=1e-3):
    """The density of a total with some of its uncorrelated parts taken out."""
    total = _finite("total density", total)
    power = total ** 2
    for part in parts:
        part = _finite("part density", part)
        if part.shape != total.shape:
            raise MeasureError("a part and the total differ in length")
        power = power - part ** 2
    if np.any(power < -tolerance * total ** 2):
        raise MeasureError("the parts hold more noise than the total")
    return np.sqrt(np.clip(power, 0, None))


def quadrature(terms):
    """Root of the sum of squares of uncorrelated rms terms, {name: value}."""
    if not terms:
        raise MeasureError("no terms to add")
    values = _finite("terms", list(terms.values()))
    if np.any(values < 0):
        raise MeasureError("an rms term cannot be negative")
    return math.sqrt(float(np.sum(values ** 2)))


def step_density(freq, sigma, step):
    """One-sided density of a random level held for `step` s with rms sigma (a trrandom source)."""
    freq = _finite("frequency", freq)
    if not (sigma >= 0 and step > 0):
        raise MeasureError("the rms must not be negative and the step must be positive")
    return sigma * np.sqrt(2 * step) * np.abs(np.sinc(freq * step))


def trip_point(steps, below):
    """Input step at which a comparator's decision changes, and half the width of the bracket around it.

    below[k] is true where the decision read steps[k] as below the trip point. The bracket runs from the
    highest step read below to the lowest read above, so the order of the decisions does not matter.
    """
    steps = _finite("steps", steps)
    below = np.asarray(below)
    if below.shape != steps.shape or below.dtype != bool:
        raise MeasureError("every step needs one decision, true or false")
    if below.all() or not below.any():
        side = "below" if below.all() else "above"
        raise MeasureError(f"every step from {steps.min():.4g} to {steps.max():.4g} read {side} the trip point")
    low, high = steps[below].max(), steps[~below].min()
    if low >= high:
        raise MeasureError(f"a step of {low:.4g} read below the trip point and {high:.4g} above it")
    return float((low + high) / 2), float((high - low) / 2)


def line_slope(x, y):
    """Slope of the least-squares line through the points, which need two distinct x."""
    x, y = _finite("x", x), _finite("y", y)
    if x.shape != y.shape or np.unique(x).size < 2:
        raise MeasureError("a line needs equal lengths and two distinct x")
    return float(np.polyfit(x, y, 1)[0])


def swap_residue(swapped, held, swap, strobe, settled):
    """Glitch of the swapped run against the held one, as {name: value} in volts and volt-seconds.

    Each run is (time, vbg, out minus ref). The settled step is the mean of vbg(swapped) - vbg(held)
    over the window settled (start, stop); the glitch is what is left above that step from the swap
    to the strobe, and the residue is the swapped run's out - ref at the strobe less the held run's.
    """
    (time_s, vbg_s, diff_s), (time_h, vbg_h, diff_h) = swapped, held
    start, stop = settled
    if not swap < strobe <= start < stop:
        raise MeasureError("the swap, strobe and settled window are out of order")
    step = average(time_s, vbg_s, start, stop) - average(time_h, vbg_h, start, stop)
    grid = np.linspace(swap, strobe, 3001)
    held_vbg = np.interp(grid, _finite("time", time_h), _finite("vbg", vbg_h))
    excess = np.interp(grid, _finite("time", time_s), _finite("vbg", vbg_s)) - held_vbg - step
    residue = np.interp(strobe, time_s, _finite("difference", diff_s)) - np.interp(strobe, time_h, diff_h)
    settled_residue = average(time_s, diff_s, start, stop) - average(time_h, diff_h, start, stop)
    return {
        "step": step,
        "peak": float(excess[np.argmax(np.abs(excess))]),
        "area": float(np.trapezoid(excess, grid)),
        "residue": float(residue),
        "settled_residue": float(settled_residue),
    }
