import math

import pytest

from towpath.measure import (
    MeasureError,
    crossing,
    decibels,
    find_pulses,
    gain_errors_pct,
    largest_departure,
    mean_over,
    overshoot_pct,
    recovery_time,
    settle_time,
    step_response,
    value_at,
    worst,
)

# ANALYTIC TWO-POLE RESPONSE

PAIR_HZ = 46e6


def two_pole_step(t, zeta, frequency=PAIR_HZ):
    if t <= 0:
        return 0.0
    natural = 2 * math.pi * frequency
    damped = natural * math.sqrt(1 - zeta**2)
    envelope = math.exp(-zeta * natural * t) / math.sqrt(1 - zeta**2)
    return 1 - envelope * math.sin(damped * t + math.acos(zeta))


def analytic_rise(zeta, frequency=PAIR_HZ):
    damped = 2 * math.pi * frequency * math.sqrt(1 - zeta**2)

    def solve(level):
        low, high = 0.0, math.pi / damped  # monotonic up to the first peak
        for _ in range(200):
            middle = (low + high) / 2
            if two_pole_step(middle, zeta, frequency) < level:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    return solve(0.9) - solve(0.1)


def analytic_overshoot_pct(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


def trapezoid(t, start, stop, edge):
    if t <= start or t >= stop + edge:
        return 0.0
    if t < start + edge:
        return (t - start) / edge
    if t <= stop:
        return 1.0
    return (stop + edge - t) / edge


def pulse_record(zeta, current=20e-6, gain=1e4, baseline=1.15, onset=100e-9, width=400e-9,
                 stop=700e-9, step=0.02e-9, edge=0.1e-9):
    """Input pulse and output whose rising and falling edges differ, so a swapped edge shows."""
    times = [i * step for i in range(int(round(stop / step)) + 1)]
    middle = edge / 2
    inputs = [current * trapezoid(t, onset, onset + width, edge) for t in times]
    outputs = [
        baseline + gain * current * (
            two_pole_step(t - onset - middle, zeta) - two_pole_step(t - onset - width - middle, 0.9, 20e6)
        )
        for t in times
    ]
    return times, outputs, inputs


# STEP FIGURES

@pytest.mark.parametrize("zeta", [0.5, 0.6])
@pytest.mark.parametrize("current, gain", [(20e-6, 1e4), (-20e-6, 1e4), (20e-6, -1e4)])
def test_two_pole_rise_and_overshoot(zeta, current, gain):
    t, out, inputs = pulse_record(zeta, current, gain)
    pulse = find_pulses(t, inputs)[0]
    figures = step_response(t, out, inputs, pulse)

    assert figures.baseline == pytest.approx(1.15, abs=1e-9)
    assert figures.settled - figures.baseline == pytest.approx(gain * current, rel=1e-6)
    assert figures.input_step == pytest.approx(current, rel=1e-9)
    assert figures.rise == pytest.approx(analytic_rise(zeta), rel=0.01)
    assert figures.overshoot_pct == pytest.approx(analytic_overshoot_pct(zeta), rel=0.01)


def test_analytic_values_are_the_textbook_ones():
    assert analytic_overshoot_pct(0.5) == pytest.approx(16.30, abs=0.01)
    assert analytic_overshoot_pct(0.6) == pytest.approx(9.48, abs=0.01)
    # Normalised 10-90 % rise of a two-pole pair at zeta 0.5 is about 1.64 / wn
    assert analytic_rise(0.5) * 2 * math.pi * PAIR_HZ == pytest.approx(1.64, abs=0.01)


def test_falling_edge_is_not_taken_for_the_rise():
    t, out, inputs = pulse_record(0.5)
    figures = step_response(t, out, inputs, find_pulses(t, inputs)[0])
    assert figures.rise < 0.6 * analytic_rise(0.9, 20e6)


def test_settled_level_needs_a_quiet_record_before_the_pulse():
    t, out, inputs = pulse_record(0.5, onset=10e-9)
    with pytest.raises(MeasureError, match="before the input onset"):
        step_response(t, out, inputs, find_pulses(t, inputs)[0])


@pytest.mark.parametrize("first, second", [(0.10, 0.15), (0.15, 0.10)])
def test_overshoot_takes_the_higher_peak_in_either_order(first, second):
    t = [i * 1e-9 for i in range(101)]
    y = [1.0] * len(t)
    y[30], y[60] = 1.0 + first, 1.0 + second
    assert overshoot_pct(t, y, 0.0, 1.0, 0.0, 100e-9) == pytest.approx(15.0)


def test_overshoot_of_a_falling_step_is_below_the_settled_level():
    t = [i * 1e-9 for i in range(101)]
    y = [1.0 - 0.2] * len(t)
    y[30] = 0.75
    y[50] = 0.82
    assert overshoot_pct(t, y, 1.0, 0.8, 0.0, 100e-9) == pytest.approx(25.0)


# SAMPLES, WINDOWS AND CROSSINGS

def test_value_and_mean_on_an_uneven_ramp():
    t = [0.0, 1.0, 1.5, 4.0, 10.0]
    y = [2 * x for x in t]
    assert value_at(t, y, 3.0) == pytest.approx(6.0)
    assert mean_over(t, y, 1.2, 7.0) == pytest.approx(8.2)
    with pytest.raises(MeasureError, match="outside"):
        value_at(t, y, 11.0)
    with pytest.raises(MeasureError, match="outside"):
        mean_over(t, y, 5.0, 12.0)


def test_crossing_direction():
    t = [i * 0.01 for i in range(201)]
    y = [math.sin(math.pi * x) for x in t]
    assert crossing(t, y, 0.5, 1) == pytest.approx(1 / 6, abs=1e-3)
    assert crossing(t, y, 0.5, -1) == pytest.approx(5 / 6, abs=1e-3)
    assert crossing(t, y, -0.5, 0) == pytest.approx(7 / 6, abs=1e-3)
    with pytest.raises(MeasureError, match="never seen rising"):
        crossing(t, y, 2.0, 1)


# START-UP

def excursions(heights, places=(20, 50)):
    t = [i * 1e-9 for i in range(101)]
    y = [0.5] * len(t)
    for height, place in zip(heights, places):
        for i in range(place, place + 5):
            y[i] = 0.5 + height
    return t, y


@pytest.mark.parametrize("heights", [(0.02, 0.008), (0.008, 0.02)])
def test_settle_time_is_the_last_exit_in_either_order(heights):
    t, y = excursions(heights)
    # The later excursion ends at sample 54; the band edge sits between samples 54 and 55
    expected = 54e-9 + 1e-9 * (heights[1] - 0.005) / heights[1]
    assert settle_time(t, y, 0.5, 0.005, 0.0, 100e-9) == pytest.approx(expected)


@pytest.mark.parametrize("heights, sample", [((0.02, 0.004), 24), ((0.004, 0.02), 54)])
def test_settle_time_ignores_excursions_inside_the_band(heights, sample):
    t, y = excursions(heights)
    large = max(heights)
    expected = sample * 1e-9 + 1e-9 * (large - 0.005) / large
    assert settle_time(t, y, 0.5, 0.005, 0.0, 100e-9) == pytest.approx(expected)


def test_settle_time_fails_when_not_settled():
    t, y = excursions((0.02,), (95,))
    with pytest.raises(MeasureError, match="not within"):
        settle_time(t, y, 0.5, 0.005, 0.0, 97e-9)


# PULSES

@pytest.mark.parametrize("amplitudes", [(5e-6, 50e-6), (50e-6, 5e-6), (-5e-6, -50e-6)])
def test_pulses_of_unequal_height_in_either_order(amplitudes):
    t = [i * 0.5e-9 for i in range(2001)]
    x = [
        sum(a * trapezoid(s, start, start + 200e-9, 2e-9) for a, start in zip(amplitudes, (100e-9, 600e-9)))
        for s in t
    ]
    pulses = find_pulses(t, x)
    assert [p.amplitude for p in pulses] == pytest.approx(list(amplitudes))
    assert [p.leading for p in pulses] == pytest.approx([101e-9, 601e-9])
    assert [p.trailing for p in pulses] == pytest.approx([301e-9, 801e-9])
    assert [p.onset for p in pulses] == pytest.approx([100e-9, 600e-9])
    assert [p.release for p in pulses] == pytest.approx([300e-9, 800e-9])


def test_flat_input_holds_no_pulse():
    with pytest.raises(MeasureError, match="no pulse"):
        find_pulses([0.0, 1.0, 2.0], [1e-6, 1e-6, 1e-6])


# LINEARITY AND WORST CASE

@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [2.0, -3.0, 1.0], [-3.0, 2.0, 1.0], [1.0, 2.0, -3.0]])
def test_worst_is_the_largest_magnitude_in_any_order(values):
    index, value = worst(values)
    assert value == -3.0
    assert values[index] == -3.0


def test_gain_errors():
    errors = gain_errors_pct([10e-6, 50e-6], [0.099, 0.25], 1e4)
    assert errors == pytest.approx([-1.0, -50.0])
    with pytest.raises(MeasureError):
        gain_errors_pct([10e-6], [0.1], 0.0)


def test_decibels():
    assert decibels(1e4) == pytest.approx(80.0)
    assert decibels(2e4) == pytest.approx(86.0206)
    with pytest.raises(MeasureError):
        decibels(-1e4)


# OVERLOAD

def decay(height, tau, start=10e-9, stop=1e-6, step=0.1e-9, baseline=1.1):
    times = [i * step for i in range(int(round(stop / step)) + 1)]
    return times, [baseline + (height * math.exp(-(t - start) / tau) if t >= start else 0.0) for t in times]


@pytest.mark.parametrize("height", [0.3, -0.3])
def test_recovery_of_an_exponential_either_sign(height):
    t, y = decay(height, 20e-9)
    assert recovery_time(t, y, 1.1, 0.01, 10e-9, 900e-9) == pytest.approx(20e-9 * math.log(30), rel=0.005)


def test_recovery_skips_an_excluded_bump_only():
    t, y = decay(0.3, 10e-9)
    bump = [value + (0.05 if 300e-9 < time < 320e-9 else 0.0) for time, value in zip(t, y)]
    assert recovery_time(t, bump, 1.1, 0.01, 10e-9, 900e-9, [(290e-9, 400e-9)]) == pytest.approx(
        10e-9 * math.log(30), rel=0.005)
    assert recovery_time(t, bump, 1.1, 0.01, 10e-9, 900e-9) == pytest.approx(310e-9, abs=0.2e-9)


def test_recovery_is_the_whole_span_when_never_back():
    t, y = decay(0.3, 1e-6)
    assert recovery_time(t, y, 1.1, 0.01, 10e-9, 900e-9) == pytest.approx(890e-9, abs=0.2e-9)


def test_recovery_window_must_lie_in_the_record():
    t, y = decay(0.3, 10e-9)
    with pytest.raises(MeasureError):
        recovery_time(t, y, 1.1, 0.01, 10e-9, 2e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_largest_departure_keeps_its_sign_in_either_order(order):
    t = [i * 1e-9 for i in range(101)]
    bumps = [(20, 0.015), (60, -0.02)]
    if order:
        bumps = [(20, -0.02), (60, 0.015)]
    y = [1.0 + sum(height for at, height in bumps if at <= i < at + 5) for i in range(101)]
    expected = -0.02
    assert largest_departure(t, y, 1.0, 0.0, 100e-9) == pytest.approx(expected)
    assert largest_departure(t, y, 1.0, 0.0, 100e-9, [(55e-9, 70e-9)] if not order else [(15e-9, 30e-9)]) == (
        pytest.approx(0.015))


def test_largest_departure_needs_samples_outside_the_windows():
    t = [i * 1e-9 for i in range(101)]
    with pytest.raises(MeasureError):
        largest_departure(t, [1.0] * 101, 1.0, 10e-9, 50e-9, [(0.0, 60e-9)])
