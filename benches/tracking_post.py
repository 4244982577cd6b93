import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from towpath.measure import MeasureError, crossing  # noqa: E402
from towpath.tracking import (  # noqa: E402
    LEVEL_BITS,
    band_offsets,
    baselines,
    count_onsets,
    current_steps,
    level_changes,
    level_steps,
    mean_current,
    phases,
    strobe_edges,
    strobe_kick,
    tracking_error,
    tracking_time,
    wander,
)
from towpath.waveform import WaveformError, read, run_folder  # noqa: E402

DARK_STEP = 5e-6        # A, the bench's dark_step
STEPS = 2               # up, then down
WANDER_SPAN = 2e-6      # s at the end of each phase, where the level must hold still
COUNT_STROBE = (30e-9, 5e-9)    # s ahead of and after a strobe's rising edge, for a count that lands on it
TRACK_SETTLE = 200e-9   # s after track rises, before the first tracking strobe is counted


def main():
    required = ("v(vdd)", "v(out)", "v(vref)", "v(done)", "v(track)", "v(strobe)", "v(band_up)", "v(band_down)",
                "i(vdark)", "i(vcount)", "i(vref)", "v(xchannel.xrest.xcomparator.ip)",
                "v(xchannel.xrest.xcomparator.in)")
    waveform = read(run_folder() / "tracking.txt", required=required + LEVEL_BITS)
    t = waveform.time
    logic = waveform["v(vdd)"][-1] / 2

    # Sequence
    done = crossing(t, waveform["v(done)"], logic, 1, what="v(done)")
    tracked = crossing(t, waveform["v(track)"], logic, 1, start=done, what="v(track) after done")
    steps = current_steps(t, [abs(value) for value in waveform["i(vdark)"]], DARK_STEP)
    if len(steps) != STEPS or steps[0] <= tracked:
        raise MeasureError(f"expected {STEPS} dark-current steps after track rises, found {len(steps)}")
    counts = count_onsets(t, [abs(value) for value in waveform["i(vcount)"]])

    rises, falls = strobe_edges(waveform, logic, tracked + TRACK_SETTLE)
    changes = level_changes(waveform, falls, logic)
    readings = baselines(waveform, rises, counts, steps)
    windows = phases(waveform, steps, changes, logic)

    figures = {}
    names = ("up", "down")
    for name, phase in zip(names, windows):
        figures[f"level_before_{name}"] = phase.level_before
        figures[f"level_after_{name}"] = phase.level_after
        figures[f"tracking_time_{name}_us"] = tracking_time(phase) * 1e6
        figures[f"tracking_error_{name}_mv"] = tracking_error(phase, readings) * 1e3
        if phase.stop - WANDER_SPAN <= phase.step:
            raise MeasureError(f"phase from {phase.step * 1e6:.3f} us is shorter than the wander window")
        figures[f"wander_{name}"] = wander(changes, phase.stop - WANDER_SPAN, phase.stop)

    kick, edges = strobe_kick(waveform, sorted(rises + falls), changes, counts, steps)
    vref_current = mean_current(t, waveform["i(vref)"], rises)
    delta_up, delta_down = band_offsets(waveform, rises, counts, steps, logic)
    moves = level_steps(changes, readings)
    if not moves or max(moves) <= 0:
        raise MeasureError("no single-step level change that moves out, with quiet baselines either side")
    on_strobes = sum(1 for onset in counts
                     if any(rise - COUNT_STROBE[0] <= onset <= rise + COUNT_STROBE[1] for rise in rises))

    figures.update({
        "tracking_time_us": max(figures[f"tracking_time_{name}_us"] for name in names),
        "tracking_error_mv": max(figures[f"tracking_error_{name}_mv"] for name in names),
        "baseline_wander": sum(figures[f"wander_{name}"] for name in names),
        "strobe_kick_mv": kick * 1e3,
        "kick_edges": edges,
        "vref_current_ua": abs(vref_current) * 1e6,
        "delta_up_mv": -delta_up * 1e3,
        "delta_down_mv": delta_down * 1e3,
        "largest_step_mv": max(moves) * 1e3,
        "delta_steps": min(-delta_up, delta_down) / max(moves),
        "counts": len(counts),
        "counts_on_strobes": on_strobes,
    })
    return figures


if __name__ == "__main__":
    try:
        figures = main()
    except (WaveformError, MeasureError) as error:
        print(f"tracking_post: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
