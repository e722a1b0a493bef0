import math

import numpy as np
import pytest

from norcab.measure import (MeasureError, average, box_drift_ppm, dac_linearity, decision_noise, double_injection, half_step,
                            phase_margin, saturation_margin, settling_time, step_pole, switch_drop, whole_cycles, worst)
from norcab.measure import kt_over_c, quadrature, sampled_noise, step_density, swap_residue, window_noise, without_parts
from norcab.waves import edges, read_table


def two_pole(freq, dc=1000.0, p1=1e3, p2=1e6):
    s = 1j * freq
    return dc / ((1 + s / p1) * (1 + s / p2))


def test_phase_margin_of_a_known_two_pole_loop():
    freq = np.logspace(0, 9, 2000)
    dc, p1 = 1000.0, 1e3
    # crossing of dc/((1+jf/p1)(1+jf/p2)) with p2 at the unity-gain frequency of the first pole: 45 deg less a little
    p2 = dc * p1
    margin, crossing = phase_margin(freq, two_pole(freq, dc, p1, p2))
    f_u = crossing
    expected = 180 - math.degrees(math.atan(f_u / p1) + math.atan(f_u / p2))
    assert abs(margin - expected) < 0.2
    assert 51 < margin < 52
    assert 0.7e6 < crossing < 0.8e6


def test_phase_margin_rejects_positive_feedback():
    freq = np.logspace(0, 9, 500)
    with pytest.raises(MeasureError):
        phase_margin(freq, -two_pole(freq))


def test_phase_margin_rejects_garbled_input():
    freq = np.logspace(0, 9, 500)
    gain = two_pole(freq)
    gain[10] = np.nan
    with pytest.raises(MeasureError):
        phase_margin(freq, gain)
    with pytest.raises(MeasureError):
        phase_margin(freq[::-1], two_pole(freq[::-1]))
    with pytest.raises(MeasureError):
        phase_margin(freq, gain[:-1])


def test_double_injection_recovers_the_loop_of_loaded_ports():
    freq = np.logspace(2, 8, 300)
    s = 2j * np.pi * freq
    forward = 1e-3 * 200 / (1 + s / 1e5)
    y_return, y_forward = 1e-6 + s * 1e-12, s * 2e-12
    true = forward / (y_return + y_forward)
    tv = (forward + y_forward) / y_return
    ti = (forward + y_return) / y_forward
    assert np.allclose(double_injection(tv, ti), true)
    with pytest.raises(MeasureError):
        double_injection(tv, ti[:-1])


def test_box_drift_of_a_known_parabola():
    temps = np.linspace(-40, 105, 30)
    volts = 1.0 + 1e-6 * (temps - 30) ** 2
    expected = (volts.max() - volts.min()) / (1.0 * 145) * 1e6
    assert box_drift_ppm(temps, volts, nominal=1.0) == pytest.approx(expected)
    assert box_drift_ppm(temps, 2 * volts - 1.0, nominal=1.0) == pytest.approx(2 * expected)


def test_box_drift_rejects_garbled_input():
    with pytest.raises(MeasureError):
        box_drift_ppm([27], [1.0])
    with pytest.raises(MeasureError):
        box_drift_ppm([27, 27], [1.0, 1.1])
    with pytest.raises(MeasureError):
        box_drift_ppm([0, 1, 2], [1.0, float("nan"), 1.0])
    with pytest.raises(MeasureError):
        box_drift_ppm([0, 1], [1.0, 1.0], nominal=-1)


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 10001)
    signal = 1.0 - np.exp(-time / 1e-6)
    # within 1e-3 of 1 after ln(1000) time constants
    assert settling_time(time, signal, 1.0, 1e-3) == pytest.approx(1e-6 * math.log(1000), rel=2e-3)
    assert settling_time(time, signal, 1.0, 1e-3, start=2e-6) == pytest.approx(1e-6 * math.log(1000) - 2e-6, rel=5e-3)


def test_settling_time_fails_when_never_settled():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError):
        settling_time(time, time * 1e6, 0.0, 1e-3)
    with pytest.raises(MeasureError):
        settling_time(time, time, 0.0, 0.0)


def test_average_of_a_ramp_and_a_window_outside():
    time = np.linspace(0, 1, 11)
    assert average(time, 2 * time, 0.0, 1.0) == pytest.approx(1.0)
    assert average(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        average(time, time, 0.5, 1.5)


def test_whole_cycles_counts_one_charge_per_cycle():
    # 2.43 pC triangles at each 500 ns edge on 1 uA: 4.86 + 1 uA
    period, charge = 500e-9, 2.43e-12
    rising = np.arange(40) * period
    time = np.sort(np.concatenate([rising, rising + 0.5e-9, rising + 1e-9, rising + period / 2]))
    current = np.full(time.shape, 1e-6)
    current[np.isin(time, rising + 0.5e-9)] += 2 * charge / 1e-9
    start, stop = whole_cycles(rising, 3.1e-6)
    assert stop - start == pytest.approx(32 * period)
    assert average(time, current, start, stop) == pytest.approx(charge / period + 1e-6, rel=1e-6)


def test_whole_cycles_rejects_garbled_input():
    with pytest.raises(MeasureError):
        whole_cycles([1e-6], 0)
    with pytest.raises(MeasureError):
        whole_cycles([2e-6, 1e-6, 3e-6], 0)
    with pytest.raises(MeasureError):
        whole_cycles([0, 5e-7, 1e-6], 0.9e-6)


def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert worst([0.2, -0.5]) == -0.5
    assert worst([-0.5, 0.2]) == -0.5
    assert worst([0.5, -0.2]) == 0.5
    with pytest.raises(MeasureError):
        worst([])


def test_edges_and_tables(tmp_path):
    time = np.linspace(0, 4, 401)
    square = (np.floor(time) % 2 == 1).astype(float)
    rises = edges(time, square, 0.5, rising=True)
    falls = edges(time, square, 0.5, rising=False)
    assert len(rises) == 2 and len(falls) == 2
    assert rises[0] == pytest.approx(1.0, abs=0.01) and falls[0] == pytest.approx(2.0, abs=0.01)
    assert edges(time, square, 0.5, before=2.5) == rises[:1]
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1 2\n2 3\n")
    assert list(read_table(good)["v(a)"]) == [1, 2, 3]
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a)\n0 1\n1 x\n2 3\n")
    with pytest.raises(MeasureError):
        read_table(bad)
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 1 2\n1 2 3\n")
    with pytest.raises(MeasureError):
        read_table(short)


def test_saturation_margin_picks_the_smallest_in_both_orders():
    first = {"ma": (0.40, 0.30), "mn1": (0.25, 0.10)}
    second = dict(reversed(list(first.items())))
    for devices in (first, second):
        margin, name = saturation_margin(devices)
        assert name == "ma" and margin == pytest.approx(0.10, abs=1e-9)


def test_saturation_margin_of_a_reversed_device_is_negative():
    margin, name = saturation_margin({"mo": (-0.20, 0.15), "mn1": (0.5, 0.1)})
    assert name == "mo" and margin == pytest.approx(-0.35, abs=1e-9)


def test_saturation_margin_rejects_garbled_input():
    with pytest.raises(MeasureError):
        saturation_margin({})
    with pytest.raises(MeasureError):
        saturation_margin({"ma": (float("nan"), 0.3)})
    with pytest.raises(MeasureError):
        saturation_margin({"ma": (0.4,)})


def test_switch_drop_picks_the_largest_in_both_orders():
    assert switch_drop({"sa1": -0.012, "sb1": 0.031}) == (pytest.approx(0.031), "sb1")
    assert switch_drop({"sb1": 0.031, "sa1": -0.012}) == (pytest.approx(0.031), "sb1")
    assert switch_drop({"sa1": -0.040, "sb1": 0.031}) == (pytest.approx(0.040), "sa1")
    with pytest.raises(MeasureError):
        switch_drop({})
    with pytest.raises(MeasureError):
        switch_drop({"sa1": float("inf")})


def test_dac_linearity_of_a_known_rising_transfer():
    transfer = 0.5 * (np.arange(32) - 15.5)
    transfer[10] += 0.1
    lsb, dnl, inl, crossing = dac_linearity(transfer)
    assert lsb == pytest.approx(0.5)
    assert dnl.shape == (31,) and inl.shape == (32,)
    assert dnl[9] == pytest.approx(0.2) and dnl[10] == pytest.approx(-0.2)
    assert np.abs(np.delete(dnl, [9, 10])).max() < 1e-12
    assert inl[10] == pytest.approx(0.2) and inl[0] == inl[31] == pytest.approx(0.0)
    assert crossing == pytest.approx(15.5)


def test_dac_linearity_of_a_falling_transfer_keeps_the_sign():
    transfer = -0.5 * (np.arange(32) - 4.25)
    transfer[10] += 0.1
    lsb, dnl, inl, crossing = dac_linearity(transfer)
    assert lsb == pytest.approx(-0.5)
    assert dnl[9] == pytest.approx(-0.2) and dnl[10] == pytest.approx(0.2)
    assert inl[10] == pytest.approx(-0.2)
    assert crossing == pytest.approx(4.25)


def test_dac_linearity_without_a_crossing():
    assert dac_linearity(np.arange(32) + 1.0)[3] is None
    assert dac_linearity(np.arange(32) - 7.0)[3] == pytest.approx(7.0)


def test_dac_linearity_rejects_garbled_input():
    with pytest.raises(MeasureError):
        dac_linearity([0.1, 0.2])
    with pytest.raises(MeasureError):
        dac_linearity([0.1, float("nan"), 0.3])
    with pytest.raises(MeasureError):
        dac_linearity([0.2, 0.5, 0.2])
    with pytest.raises(MeasureError):
        dac_linearity(np.ones((4, 8)))


def test_half_step_of_a_known_offset():
    without = 0.4 * np.arange(32) - 6.0
    assert half_step(without, without + 0.2, 0.4) == pytest.approx(0.5)
    assert half_step(without, without - 0.2, 0.4) == pytest.approx(-0.5)
    with pytest.raises(MeasureError):
        half_step(without, without[:-1], 0.4)
    with pytest.raises(MeasureError):
        half_step(without, without + 0.2, 0.0)
    with pytest.raises(MeasureError):
        half_step(without, np.full(32, np.nan), 0.4)


def test_step_pole_of_a_known_response():
    settled = 62.4
    reached = settled * (1 - math.exp(-2 * math.pi * 67e3 * 3.5e-6))
    assert step_pole(settled, reached, 3.5e-6) == pytest.approx(67e3, rel=1e-9)
    # an inverting stage gives both figures negative
    assert step_pole(-settled, -reached, 3.5e-6) == pytest.approx(67e3, rel=1e-9)
    assert step_pole(settled, settled * 0.5, 1e-6) == pytest.approx(math.log(2) / (2 * math.pi * 1e-6))


def test_step_pole_rejects_garbled_input():
    for settled, reached, delay in ((62.4, 70.0, 3.5e-6), (62.4, -1.0, 3.5e-6), (0.0, 1.0, 3.5e-6),
                                    (62.4, 30.0, 0.0), (float("nan"), 30.0, 3.5e-6), (62.4, 62.4, 3.5e-6)):
        with pytest.raises(MeasureError):
            step_pole(settled, reached, delay)


def test_decision_noise_of_a_flat_density():
    # for a flat density d the variance is d^2 pi p (1 - exp(-2 pi p gap))
    freq = np.linspace(0, 2e8, 2_000_001)
    pole, gap, density = 67e3, 3.5e-6, 100e-9
    expected = density * math.sqrt(math.pi * pole * (1 - math.exp(-2 * math.pi * pole * gap)))
    assert decision_noise(freq, np.full(freq.shape, density), pole, gap) == pytest.approx(expected, rel=5e-3)
    # a higher pole lets more through
    assert decision_noise(freq, np.full(freq.shape, density), 2 * pole, gap) > 1.2 * expected


def test_decision_noise_rejects_garbled_input():
    freq = np.linspace(0, 1e6, 101)
    for args in ((freq, np.full(100, 1e-7), 67e3, 3.5e-6), (freq[::-1], np.full(101, 1e-7), 67e3, 3.5e-6),
                 (freq, np.full(101, np.nan), 67e3, 3.5e-6), (freq, np.full(101, 1e-7), 0.0, 3.5e-6)):
        with pytest.raises(MeasureError):
            decision_noise(*args)


def test_kt_over_c_of_two_picofarads():
    assert kt_over_c(2e-12, 105) == pytest.approx(51.08e-6, rel=1e-3)
    assert kt_over_c(1e-12, 27) == pytest.approx(64.36e-6, rel=1e-3)


def test_kt_over_c_rejects_garbled_input():
    for args in ((0.0, 27), (-2e-12, 27), (2e-12, -300), (float("nan"), 27)):
        with pytest.raises(MeasureError):
            kt_over_c(*args)


def test_sampled_noise_of_a_flat_density():
    # for a flat density d up to F the variance is d^2 (F - sin(2 pi F gap) / (2 pi gap))
    top, gap, density = 1e7, 3.5e-6, 20e-9
    freq = np.linspace(0, top, 1_000_001)
    expected = density * math.sqrt(top - math.sin(2 * math.pi * top * gap) / (2 * math.pi * gap))
    assert sampled_noise(freq, np.full(freq.shape, density), gap) == pytest.approx(expected, rel=1e-3)
    # noise far below 1 / gap cancels
    low = np.linspace(0, 1e3, 1001)
    assert sampled_noise(low, np.full(low.shape, density), gap) < 0.01 * density * math.sqrt(1e3)


def test_window_noise_of_a_flat_density():
    # a flat density d read over a window T has variance d^2 / (2 T)
    freq = np.linspace(0, 1e12, 2_000_001)
    window, density = 2e-9, 30e-9
    expected = density / math.sqrt(2 * window)
    assert window_noise(freq, np.full(freq.shape, density), window) == pytest.approx(expected, rel=2e-3)
    assert window_noise(freq, np.full(freq.shape, density), 2 * window) == pytest.approx(expected / math.sqrt(2), rel=2e-3)


def test_without_parts_and_quadrature():
    total = np.array([5.0, 10.0, 13.0])
    assert without_parts(total, [np.array([3.0, 6.0, 5.0])]) == pytest.approx([4.0, 8.0, 12.0])
    assert quadrature({"first": 3.0, "second": 4.0}) == pytest.approx(5.0)
    assert quadrature({"second": 4.0, "first": 3.0, "third": 12.0}) == pytest.approx(13.0)


def test_noise_terms_reject_garbled_input():
    freq = np.linspace(0, 1e6, 101)
    for call in (lambda: sampled_noise(freq, np.full(100, 1e-7), 3.5e-6),
                 lambda: sampled_noise(freq[::-1], np.full(101, 1e-7), 3.5e-6),
                 lambda: sampled_noise(freq, np.full(101, -1e-7), 3.5e-6),
                 lambda: sampled_noise(freq, np.full(101, 1e-7), 0.0),
                 lambda: window_noise(freq, np.full(101, np.nan), 1e-9),
                 lambda: window_noise(freq, np.full(101, 1e-7), -1e-9),
                 lambda: without_parts(np.array([1.0, 2.0]), [np.array([2.0, 1.0])]),
                 lambda: without_parts(np.array([1.0, 2.0]), [np.array([1.0])]),
                 lambda: quadrature({}),
                 lambda: quadrature({"first": -1.0}),
                 lambda: quadrature({"first": float("nan")})):
        with pytest.raises(MeasureError):
            call()


def test_step_density_holds_the_whole_variance():
    step, sigma = 250e-9, 3e-6
    freq = np.linspace(0, 4000 / step, 4_000_001)
    density = step_density(freq, sigma, step)
    assert math.sqrt(np.trapezoid(density ** 2, freq)) == pytest.approx(sigma, rel=1e-3)
    assert density[0] == pytest.approx(sigma * math.sqrt(2 * step))
    for args in ((freq, -1e-6, step), (freq, sigma, 0.0), (np.array([np.nan]), sigma, step)):
        with pytest.raises(MeasureError):
            step_density(*args)


def glitch_runs(step=-0.2e-3, pulses=((1e-3, 40.6e-6, 41.0e-6),)):
    time = np.linspace(0, 52e-6, 5201)
    vbg_held = np.full_like(time, 1.07)
    vbg = vbg_held + np.where(time >= 40.5e-6, step, 0.0)
    for height, start, stop in pulses:
        vbg = vbg + np.where((time >= start) & (time < stop), height, 0.0)
    diff = np.where(time >= 40.5e-6, 3e-3, 0.0)
    return (time, vbg, diff), (time, vbg_held, np.full_like(time, 0.5e-3))


def test_swap_residue_of_a_known_pulse():
    found = swap_residue(*glitch_runs(), 40.5e-6, 43.5e-6, (49e-6, 52e-6))
    assert found["step"] == pytest.approx(-0.2e-3, rel=1e-9)
    assert found["peak"] == pytest.approx(1e-3, rel=1e-6)
    # 1 mV for 0.4 us, within one grid step at each edge
    assert found["area"] == pytest.approx(0.4e-9, rel=0.01)
    assert found["residue"] == pytest.approx(2.5e-3)
    assert found["settled_residue"] == pytest.approx(2.5e-3)


def test_swap_residue_takes_the_larger_excursion_in_either_order():
    up_first = ((1e-3, 40.6e-6, 40.8e-6), (-2e-3, 41.0e-6, 41.2e-6))
    down_first = ((-1e-3, 40.6e-6, 40.8e-6), (2e-3, 41.0e-6, 41.2e-6))
    assert swap_residue(*glitch_runs(pulses=up_first), 40.5e-6, 43.5e-6, (49e-6, 52e-6))["peak"] == pytest.approx(-2e-3)
    assert swap_residue(*glitch_runs(pulses=down_first), 40.5e-6, 43.5e-6, (49e-6, 52e-6))["peak"] == pytest.approx(2e-3)


def test_swap_residue_rejects_garbled_runs():
    swapped, held = glitch_runs()
    broken = (swapped[0], swapped[1].copy(), swapped[2])
    broken[1][4100] = np.nan
    with pytest.raises(MeasureError):
        swap_residue(broken, held, 40.5e-6, 43.5e-6, (49e-6, 52e-6))
    with pytest.raises(MeasureError):
        swap_residue(swapped, held, 43.5e-6, 40.5e-6, (49e-6, 52e-6))
