from bisect import bisect_left
from dataclasses import dataclass

from towpath.measure import MeasureError, crossings, extreme, mean_over, value_at

LEVEL_BITS = ("v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)", "v(half)")

# QUIET SPANS
# The baseline is read as the mean of out over a span just ahead of each tracking strobe, where the
# comparator has been reset for 60 ns and the dead band settled for as long. A span is used only
# well clear of a dark count and of a dark-current step.
SPAN_START = 45e-9      # s ahead of the strobe's rising edge
SPAN_STOP = 5e-9
COUNT_CLEARANCE = 300e-9    # s after a count's onset
STEP_CLEARANCE = 1e-6       # s after a dark-current step

# STROBE KICK
# Each edge of a tracking strobe is compared with the mean of out just before it. An edge is left out
# where the level changed, a count began or the dark current stepped shortly before it or within the
# window, since those move out by themselves.
KICK_REFERENCE = (35e-9, 3e-9)  # s ahead of the edge
KICK_WINDOW = 60e-9             # s after the edge
KICK_CLEARANCE = 300e-9         # s ahead of the edge, for a level change or a count

COUNT_THRESHOLD = 1e-6  # A, a count's current while it lasts


@dataclass(frozen=True)
class Change:
    instant: float      # falling strobe edge on which the level moved
    before: int
    after: int


@dataclass(frozen=True)
class Phase:
    step: float         # instant of the dark-current step that opens the phase
    stop: float         # next step or the end of the record
    level_before: int
    level_after: int
    last_change: float  # s, or None
    changes: int


def level_at(waveform, instant, threshold):
    level = 0
    for name in LEVEL_BITS:
        level = 2 * level + (value_at(waveform.time, waveform[name], instant) > threshold)
    return level


def strobe_edges(waveform, threshold, start):
    t, strobe = waveform.time, waveform["v(strobe)"]
    return crossings(t, strobe, threshold, 1, start), crossings(t, strobe, threshold, -1, start)


def level_changes(waveform, falls, threshold, settle=20e-9):
    """Changes of the 7-bit level from just before each falling strobe edge to just after it."""
    changes = []
    for fall in falls:
        if fall + settle > waveform.time[-1]:
            break
        before = level_at(waveform, fall - settle, threshold)
        after = level_at(waveform, fall + settle, threshold)
        if before != after:
            changes.append(Change(fall, before, after))
    return changes


def current_steps(t, current, height):
    """Instants where a stepped current passes half of its step, in either direction."""
    if height <= 0:
        raise MeasureError("dark-current step of zero height")
    steps = crossings(t, current, 0.5 * height)
    if not steps:
        raise MeasureError("the dark current never steps")
    return steps


def count_onsets(t, current, threshold=COUNT_THRESHOLD):
    return crossings(t, current, threshold, 1)


def phases(waveform, steps, changes, threshold, guard=20e-9):
    """Level before each step, level at the next step (or the end), and the last change between."""
    end = waveform.time[-1]
    found = []
    for index, step in enumerate(steps):
        stop = steps[index + 1] if index + 1 < len(steps) else end
        inside = [change for change in changes if step < change.instant < stop]
        found.append(Phase(
            step=step,
            stop=stop,
            level_before=level_at(waveform, step - guard, threshold),
            level_after=level_at(waveform, stop - guard, threshold),
            last_change=inside[-1].instant if inside else None,
            changes=len(inside),
        ))
    return found


def tracking_time(phase):
    if phase.last_change is None:
        raise MeasureError(f"the level never moved after the step at {phase.step * 1e6:.3f} us")
    return phase.last_change - phase.step


def quiet(instant_start, instant_stop, counts, steps):
    return (all(not (onset - COUNT_CLEARANCE <= instant_stop and onset >= instant_start - COUNT_CLEARANCE)
                for onset in counts)
            and all(not (step <= instant_stop and step >= instant_start - STEP_CLEARANCE) for step in steps))


def baselines(waveform, rises, counts, steps):
    """(instant, mean of out - vref) over the quiet span ahead of each strobe."""
    t = waveform.time
    offset = [o - r for o, r in zip(waveform["v(out)"], waveform["v(vref)"])]
    found = []
    for rise in rises:
        start, stop = rise - SPAN_START, rise - SPAN_STOP
        if start < t[0] or not quiet(start, stop, counts, steps):
            continue
        found.append((rise, mean_over(t, offset, start, stop)))
    return found


def tracking_error(phase, readings):
    """Worst |out - vref| from the phase's last level change to its end."""
    start = phase.last_change if phase.last_change is not None else phase.step
    values = [value for instant, value in readings if start < instant <= phase.stop]
    if not values:
        raise MeasureError(
            f"no quiet baseline between {start * 1e6:.3f} and {phase.stop * 1e6:.3f} us"
        )
    return max(abs(value) for value in values)


def wander(changes, start, stop):
    return sum(1 for change in changes if start <= change.instant < stop)


def strobe_kick(waveform, edges, changes, counts, steps, least=10):
    """Largest departure of out within KICK_WINDOW of a strobe edge from its mean just ahead of it."""
    t, out = waveform.time, waveform["v(out)"]
    moved = [change.instant for change in changes]
    worst, used = 0.0, 0
    for edge in edges:
        if edge - KICK_REFERENCE[0] < t[0] or edge + KICK_WINDOW > t[-1]:
            continue
        if any(edge - KICK_CLEARANCE <= instant <= edge + KICK_WINDOW for instant in moved + counts):
            continue
        if any(edge - STEP_CLEARANCE <= step <= edge + KICK_WINDOW for step in steps):
            continue
        reference = mean_over(t, out, edge - KICK_REFERENCE[0], edge - KICK_REFERENCE[1])
        low = extreme(t, out, edge, edge + KICK_WINDOW, -1)[1]
        high = extreme(t, out, edge, edge + KICK_WINDOW, 1)[1]
        worst = max(worst, reference - low, high - reference)
        used += 1
    if used < least:
        raise MeasureError(f"only {used} strobe edges clear of level changes, counts and steps (at least {least})")
    return worst, used


def mean_current(t, current, rises):
    """Mean current over a whole number of strobe periods, from the first rising edge to the last."""
    if len(rises) < 2:
        raise MeasureError("fewer than two strobes to average the current over")
    return mean_over(t, current, rises[0], rises[-1])


def band_offsets(waveform, rises, counts, steps, threshold):
    """Mean shift of the comparator's input difference from out - vref, ahead of strobes with band_up high
    and with band_down high. The kicks move both inputs alike and drop out of the difference."""
    t = waveform.time
    inputs = zip(waveform["v(xchannel.xrest.xcomparator.ip)"], waveform["v(xchannel.xrest.xcomparator.in)"],
                 waveform["v(out)"], waveform["v(vref)"])
    shift = [(positive - negative) - (o - r) for positive, negative, o, r in inputs]
    sides = {"up": [], "down": []}
    for rise in rises:
        start, stop = rise - SPAN_START, rise - SPAN_STOP
        if start < t[0] or not quiet(start, stop, counts, steps):
            continue
        up = value_at(t, waveform["v(band_up)"], rise) > threshold
        down = value_at(t, waveform["v(band_down)"], rise) > threshold
        if up == down:
            continue
        sides["up" if up else "down"].append(mean_over(t, shift, start, stop))
    if not sides["up"] or not sides["down"]:
        raise MeasureError("no quiet strobe with band_up high, or none with band_down high")
    return sum(sides["up"]) / len(sides["up"]), sum(sides["down"]) / len(sides["down"])


def level_steps(changes, readings):
    """Out's move across each single-step level change, from the quiet baselines either side."""
    instants = [instant for instant, _ in readings]
    moves = []
    for change in changes:
        if abs(change.after - change.before) != 1:
            continue
        index = bisect_left(instants, change.instant)
        if index == 0 or index == len(readings):
            continue
        before, after = readings[index - 1], readings[index]
        # Both readings must be the strobes either side of the change
        if change.instant - before[0] > 150e-9 or after[0] - change.instant > 150e-9:
            continue
        moves.append(abs(after[1] - before[1]))
    return moves
