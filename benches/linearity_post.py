import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from towpath.measure import MeasureError, decibels, find_pulses, gain_errors_pct, step_response, worst  # noqa: E402
from towpath.waveform import WaveformError, read, run_folder  # noqa: E402

BASELINE_SPAN = 50e-9  # s before each pulse onset
SMALL_SIGNAL = 0.05    # largest reference pulse, as a fraction of the largest pulse


def main():
    waveform = read(run_folder() / "linearity.txt", required=("v(out)", "i(vsipm)"))
    t, out, current = waveform.time, waveform["v(out)"], waveform["i(vsipm)"]

    # The smallest pulse sets the small-signal transimpedance, so it must sit well inside the range
    pulses = find_pulses(t, current, floor=0.005)
    steps = [step_response(t, out, current, pulse, baseline_span=BASELINE_SPAN) for pulse in pulses]
    if len(steps) < 3:
        raise MeasureError(f"{len(steps)} pulses found, the train needs a small one and at least two large ones")
    reference = min(steps, key=lambda step: abs(step.input_step))
    largest = max(abs(step.input_step) for step in steps)
    if abs(reference.input_step) > SMALL_SIGNAL * largest:
        raise MeasureError(
            f"smallest pulse {reference.input_step * 1e6:.3g} uA is above {SMALL_SIGNAL:.0%} of the largest"
        )
    gain = (reference.settled - reference.baseline) / reference.input_step
    if gain <= 0:
        raise MeasureError("output moves against the input current")

    large = [step for step in steps if step is not reference]
    errors = gain_errors_pct(
        [step.input_step for step in large], [step.settled - step.baseline for step in large], gain
    )
    index, value = worst(errors)

    figures = {
        "error_pct": abs(value),
        "worst_pulse_ua": large[index].input_step * 1e6,
        "tz_small_dbohm": decibels(gain),
    }
    for step, error in zip(large, errors):
        figures[f"error_{abs(round(step.input_step * 1e6))}ua_pct"] = error
    return figures


if __name__ == "__main__":
    try:
        figures = main()
    except (WaveformError, MeasureError) as error:
        print(f"linearity_post: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
