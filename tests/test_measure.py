import math

import pytest

from leirapump import measure


def sine(offset, amplitude, frequency, stop, points=20001):
    time = [stop * k / (points - 1) for k in range(points)]
    return time, [offset + amplitude * math.sin(2 * math.pi * frequency * t) for t in time]


def test_mean_and_ripple_of_a_known_sine():
    time, value = sine(-2.4, 0.05, 2e6, 10e-6)
    assert measure.mean(time, value, 2e-6, 8e-6) == pytest.approx(-2.4, abs=1e-4)
    assert measure.ripple(time, value, 2e-6, 8e-6) == pytest.approx(0.1, rel=1e-3)


def test_mean_is_time_weighted():
    time = [0.0, 1.0, 1.1, 4.0]
    value = [0.0, 0.0, 3.0, 3.0]
    # 0.15 from the ramp plus 8.7 from the flat part, over 4 s
    assert measure.mean(time, value, 0.0, 4.0) == pytest.approx((0.15 + 8.7) / 4)


def test_settling_of_a_first_order_rise():
    tau = 2e-6
    time = [k * 1e-8 for k in range(4001)]
    value = [4.8 * (1 - math.exp(-t / tau)) for t in time]
    # within 2 %: t = tau * ln(50)
    assert measure.settling_time(time, value, 4.8, 0.02) == pytest.approx(tau * math.log(50), abs=2e-8)


def test_settling_of_a_negative_rail_counts_from_start():
    time = [k * 1e-8 for k in range(3001)]
    value = [-2.4 * (1 - math.exp(-(t - 5e-6) / 1e-6)) if t > 5e-6 else 0.0 for t in time]
    settled = measure.settling_time(time, value, -2.4, 0.02, start=5e-6)
    assert settled == pytest.approx(1e-6 * math.log(50), abs=2e-8)


def test_settling_fails_when_never_settled():
    time = [0.0, 1.0, 2.0]
    with pytest.raises(ValueError):
        measure.settling_time(time, [0.0, 0.0, 1.0], 4.8, 0.02)


def test_overshoot_still_counts_as_unsettled():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 5.0, 4.0, 4.8, 4.8]
    assert measure.settling_time(time, value, 4.8, 0.02) == pytest.approx(3.0)


def test_efficiency_of_known_powers():
    time = [0.0, 1e-6, 2e-6]
    p_in = [1.44e-3] * 3
    outputs = [[0.48e-3] * 3, [0.12e-3] * 3]
    assert measure.efficiency(time, outputs, p_in, 0, 2e-6) == pytest.approx(0.6 / 1.44)


def test_efficiency_rejects_negative_input_power():
    time = [0.0, 1.0]
    with pytest.raises(ValueError):
        measure.efficiency(time, [[1.0, 1.0]], [-1.0, -1.0], 0, 1)


def test_worst_in_both_orders():
    items = [("a", 5.2), ("b", 5.6)]
    assert measure.worst(items, key=lambda x: x[1])[0] == "b"
    assert measure.worst(list(reversed(items)), key=lambda x: x[1])[0] == "b"


@pytest.mark.parametrize("time, value", [([], []), ([0.0], [1.0]), ([0.0, 1.0], [1.0]), ([1.0, 0.0], [1.0, 1.0])])
def test_garbled_input_fails(time, value):
    with pytest.raises(ValueError):
        measure.ripple(time, value, 0.0, 1.0)


def test_empty_window_fails():
    with pytest.raises(ValueError):
        measure.mean([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 5.0, 6.0)


def test_cycle_means_of_a_ramp_with_ripple():
    # ramp of 1 V/us with a 2 MHz sine on top: each 500 ns mean is the ramp at the middle of its cycle
    time = [k * 1e-9 for k in range(3001)]
    value = [1e6 * t + 0.05 * math.sin(2 * math.pi * 2e6 * t) for t in time]
    means = measure.cycle_means(time, value, 0.5e-6, 3e-6, 500e-9)
    assert len(means) == 5
    for k, found in enumerate(means):
        assert found == pytest.approx(0.75 + 0.5 * k, abs=1e-3)


def test_cycle_means_leave_out_a_part_period():
    time = [k * 1e-9 for k in range(2001)]
    assert len(measure.cycle_means(time, [1.0] * 2001, 0.0, 1.7e-6, 500e-9)) == 3


def test_cycle_means_need_a_whole_period():
    time = [k * 1e-9 for k in range(2001)]
    with pytest.raises(ValueError):
        measure.cycle_means(time, [1.0] * 2001, 0.0, 0.4e-6, 500e-9)
    with pytest.raises(ValueError):
        measure.cycle_means(time, [1.0] * 2001, 0.0, 1e-6, 0.0)


def test_farthest_in_both_orders_and_either_side():
    assert measure.farthest([-2.39, -2.43, -2.41], -2.40) == -2.43
    assert measure.farthest([-2.41, -2.43, -2.39], -2.40) == -2.43
    assert measure.farthest([-2.38, -2.41], -2.40) == -2.38
    assert measure.farthest([-2.41, -2.38], -2.40) == -2.38
    with pytest.raises(ValueError):
        measure.farthest([], -2.40)


def pulses(time, period, high_from, high_to, level=1.8):
    return [level if high_from <= (t % period) < high_to else 0.0 for t in time]


def test_value_before_each_rising_edge():
    time = [k * 1e-9 for k in range(2001)]
    signal = pulses(time, 500e-9, 250e-9, 375e-9)
    value = [1e6 * t for t in time]  # 1 V/us, so the value names the edge's time
    found = measure.before_rising_edges(time, signal, 0.9, value, 0.0, 2e-6)
    assert found == pytest.approx([0.249, 0.749, 1.249, 1.749], abs=1e-6)
    # a window that starts after the first edge leaves it out
    assert len(measure.before_rising_edges(time, signal, 0.9, value, 0.3e-6, 2e-6)) == 3
    # the inverted signal rises where the pulses fall
    inverted = [1.8 - s for s in signal]
    found = measure.before_rising_edges(time, inverted, 0.9, value, 0.0, 2e-6)
    assert found == pytest.approx([0.374, 0.874, 1.374, 1.874], abs=1e-6)
    with pytest.raises(ValueError):
        measure.before_rising_edges(time, signal[:-1], 0.9, value, 0.0, 2e-6)


def test_integral_over_each_high_interval():
    time = [k * 1e-9 for k in range(2001)]
    signal = pulses(time, 500e-9, 125e-9, 250e-9)
    current = [2e-4 if s > 0.9 else 1e-5 for s in signal]
    found = measure.integrals_while_high(time, signal, 0.9, current, 0.0, 2e-6)
    # 0.2 mA for 125 ns is 25 pC; the samples next to each edge add at most one 1 ns step
    assert len(found) == 4
    for charge in found:
        assert charge == pytest.approx(25e-12, rel=0.02)
    # an interval cut by the window is left out, whichever end cuts it
    assert len(measure.integrals_while_high(time, signal, 0.9, current, 0.2e-6, 2e-6)) == 3
    assert len(measure.integrals_while_high(time, signal, 0.9, current, 0.0, 1.7e-6)) == 3
    with pytest.raises(ValueError):
        measure.integrals_while_high(time, signal, 0.9, current[:10], 0.0, 2e-6)
