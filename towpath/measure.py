import math
from bisect import bisect_left, bisect_right
from dataclasses import dataclass


class MeasureError(Exception):
    pass


# SAMPLES AND WINDOWS

def value_at(t, y, instant):
    if not t[0] <= instant <= t[-1]:
        raise MeasureError(f"instant {instant:.4g} s lies outside the record ({t[0]:.4g} to {t[-1]:.4g} s)")
    index = bisect_left(t, instant)
    if t[index] == instant:
        return y[index]
    t0, t1 = t[index - 1], t[index]
    return y[index - 1] + (y[index] - y[index - 1]) * (instant - t0) / (t1 - t0)


def mean_over(t, y, start, stop):
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(
            f"window {start:.4g} to {stop:.4g} s is empty or outside the record ({t[0]:.4g} to {t[-1]:.4g} s)"
        )
    # Trapezoids on the sample grid, since ngspice steps are uneven
    inner = range(bisect_right(t, start), bisect_left(t, stop))
    points = [(start, value_at(t, y, start))] + [(t[i], y[i]) for i in inner] + [(stop, value_at(t, y, stop))]
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (stop - start)


def extreme(t, y, start, stop, direction):
    """Time and value of the maximum (direction > 0) or minimum (direction < 0) within a window."""
    indices = range(bisect_left(t, start), bisect_right(t, stop))
    if not indices:
        raise MeasureError(f"no sample between {start:.4g} and {stop:.4g} s")
    index = max(indices, key=lambda i: y[i] * direction)
    return t[index], y[index]


# CROSSINGS

def crossings(t, y, level, direction=0, start=None, stop=None):
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    found = []
    for i in range(max(1, bisect_left(t, start)), len(t)):
        if t[i - 1] > stop:
            break
        before, after = y[i - 1] - level, y[i] - level
        rising = before < 0 <= after
        falling = before > 0 >= after
        if (rising and direction >= 0) or (falling and direction <= 0):
            instant = t[i - 1] + (t[i] - t[i - 1]) * before / (before - after)
            if start <= instant <= stop:
                found.append(instant)
    return found


def crossing(t, y, level, direction=0, start=None, stop=None, what="signal"):
    found = crossings(t, y, level, direction, start, stop)
    if not found:
        sense = {1: "rising through", -1: "falling through", 0: "crossing"}[direction]
        raise MeasureError(f"{what} never seen {sense} {level:.4g}")
    return found[0]


# STEP FIGURES

def rise_time(t, y, baseline, settled, start, stop=None):
    """10-90 % transition time of a step from baseline to settled, either sign."""
    step = settled - baseline
    if step == 0:
        raise MeasureError("step of zero height")
    direction = 1 if step > 0 else -1
    low = crossing(t, y, baseline + 0.1 * step, direction, start, stop, "output")
    high = crossing(t, y, baseline + 0.9 * step, direction, low, stop, "output")
    return high - low


def overshoot_pct(t, y, baseline, settled, start, stop):
    """Peak excursion beyond the settled level, in percent of the step; negative if it never gets there."""
    step = settled - baseline
    if step == 0:
        raise MeasureError("step of zero height")
    _, peak = extreme(t, y, start, stop, 1 if step > 0 else -1)
    return 100.0 * (peak - settled) / step


def settle_time(t, y, target, tolerance, start, stop):
    """Instant from which y stays within tolerance of target up to stop."""
    if abs(value_at(t, y, stop) - target) > tolerance:
        raise MeasureError(
            f"not within {tolerance:.4g} of {target:.4g} at {stop:.4g} s (value {value_at(t, y, stop):.4g})"
        )
    entered = start
    for edge in (target - tolerance, target + tolerance):
        found = crossings(t, y, edge, 0, start, stop)
        if found:
            entered = max(entered, found[-1])
    return entered


# PULSES

@dataclass
class Pulse:
    base: float       # level before the pulse
    amplitude: float  # signed peak departure from base
    onset: float      # last sample on the base (within 1 %) before the leading edge
    leading: float    # leading edge through 50 %
    release: float    # last sample on the plateau (within 1 %), or end of record
    trailing: float   # trailing edge through 50 %, or end of record


def find_pulses(t, x, floor=0.02):
    """Rectangular pulses on a flat base, either sign, each returning to base before the next."""
    base = x[0]
    high, low = max(x) - base, base - min(x)
    direction = 1 if high >= low else -1
    reach = max(high, low)
    if reach == 0:
        raise MeasureError("input holds no pulse")

    pulses = []
    index = 0
    count = len(t)
    while index < count:
        while index < count and direction * (x[index] - base) <= floor * reach:
            index += 1
        if index >= count:
            break
        first = index
        while index < count and direction * (x[index] - base) > floor * reach:
            index += 1
        last = min(index, count - 1)
        begin = t[max(first - 1, 0)]
        end = t[last]
        _, peak = extreme(t, x, begin, end, direction)
        amplitude = peak - base
        margin = 0.01 * abs(amplitude)
        start = max(first - 1, 0)
        while start > 0 and direction * (x[start] - base) > margin:
            start -= 1
        onset = t[start]
        leading = crossing(t, x, base + 0.5 * amplitude, direction, begin, end, "input")
        ended = index < count
        if ended:
            stop = last - 1
            while stop > first and direction * (x[stop] - peak) < -margin:
                stop -= 1
            release = t[stop]
            trailing = crossing(t, x, base + 0.5 * amplitude, -direction, release, end, "input")
        else:
            release = trailing = t[-1]
        pulses.append(Pulse(base, amplitude, onset, leading, release, trailing))
    if not pulses:
        raise MeasureError("input holds no pulse")
    return pulses


@dataclass
class StepFigures:
    baseline: float
    settled: float
    rise: float
    overshoot_pct: float
    input_step: float


def step_response(t, out, current, pulse, baseline_span=20e-9, settled_fraction=0.2):
    """Figures of the output's response to one input pulse."""
    if pulse.onset - baseline_span < t[0]:
        raise MeasureError(f"less than {baseline_span:.3g} s of record before the input onset")
    plateau = pulse.release - pulse.leading
    if plateau <= 0:
        raise MeasureError("pulse has no plateau")
    window = (pulse.release - settled_fraction * plateau, pulse.release)

    baseline = mean_over(t, out, pulse.onset - baseline_span, pulse.onset)
    settled = mean_over(t, out, *window)
    input_step = mean_over(t, current, *window) - mean_over(t, current, pulse.onset - baseline_span, pulse.onset)
    rise = rise_time(t, out, baseline, settled, pulse.onset, pulse.release)
    overshoot = overshoot_pct(t, out, baseline, settled, pulse.onset, pulse.release)
    return StepFigures(baseline, settled, rise, overshoot, input_step)


# LINEARITY

def gain_errors_pct(input_steps, output_steps, gain):
    """Deviation of each output step from gain times its input step, in percent of the latter."""
    if gain == 0:
        raise MeasureError("small-signal gain of zero")
    errors = []
    for driven, seen in zip(input_steps, output_steps, strict=True):
        ideal = gain * driven
        if ideal == 0:
            raise MeasureError("input step of zero height")
        errors.append(100.0 * (seen - ideal) / ideal)
    return errors


def worst(values):
    """Index and value of the entry of largest magnitude."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    index = max(range(len(values)), key=lambda i: abs(values[i]))
    return index, values[index]


def decibels(ratio):
    if ratio <= 0 or not math.isfinite(ratio):
        raise MeasureError(f"ratio {ratio:.4g} has no decibel value")
    return 20.0 * math.log10(ratio)


# OVERLOAD

def _excluded(instant, windows):
    return any(begin <= instant <= end for begin, end in windows)


def _kept(t, start, stop, excluded):
    """Indices of the samples from start to stop that lie outside the excluded windows."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(
            f"window {start:.4g} to {stop:.4g} s is empty or outside the record ({t[0]:.4g} to {t[-1]:.4g} s)"
        )
    indices = [i for i in range(bisect_left(t, start), bisect_right(t, stop)) if not _excluded(t[i], excluded)]
    if not indices:
        raise MeasureError(f"no sample between {start:.4g} and {stop:.4g} s outside the excluded windows")
    return indices


def recovery_time(t, y, baseline, tolerance, start, stop, excluded=()):
    """Time after start from which y stays within tolerance of baseline up to stop.

    Samples inside the excluded windows (begin, end) are skipped. If y leaves the band at stop, the
    whole span is returned.
    """
    indices = _kept(t, start, stop, excluded)
    left = start
    for i in indices:
        departure = y[i] - baseline
        if abs(departure) <= tolerance:
            continue
        left = t[i]
        following = i + 1
        if following < len(t) and t[following] <= stop and not _excluded(t[following], excluded):
            after = y[following] - baseline
            if abs(after) <= tolerance:
                # Back inside the band between the two samples: the edge crossing ends the excursion
                edge = math.copysign(tolerance, departure)
                left = t[i] + (t[following] - t[i]) * (departure - edge) / (departure - after)
    return left - start


def largest_departure(t, y, baseline, start, stop, excluded=()):
    """Signed value of y - baseline of largest magnitude between start and stop, outside the excluded windows."""
    return max((y[i] - baseline for i in _kept(t, start, stop, excluded)), key=abs)
