import sys
from bisect import bisect_left
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from towpath.measure import (  # noqa: E402
    MeasureError,
    extreme,
    find_pulses,
    largest_departure,
    mean_over,
    recovery_time,
)
from towpath.waveform import WaveformError, read, run_folder  # noqa: E402

RETURNS = {"200ua": "overload_200ua.txt", "1ma": "overload_1ma.txt"}
LINES = ("nbias", "pbias", "pweak", "dac_ref")
TOLERANCE = 10e-3
DEADLINE = 50e-9
SPAN = 1e-6
BASELINE_SPAN = 20e-9
PROBE_WINDOW = 100e-9


def measure(path):
    waveform = read(path, required=("v(out)", "i(vsipm)", *LINES))
    t, out, current = waveform.time, waveform["v(out)"], waveform["i(vsipm)"]

    # Return, then the probes after it
    strong = find_pulses(t, current)[0]
    # The probe search starts where the trailing edge has run its full length, back on the base
    first = bisect_left(t, strong.trailing + 2 * (strong.trailing - strong.release))
    try:
        probes = find_pulses(t[first:], current[first:])
    except MeasureError:
        probes = []
    if not probes or probes[0].amplitude * strong.amplitude <= 0 or abs(probes[0].amplitude) > 0.1 * abs(strong.amplitude):
        raise MeasureError(f"{path.name}: no probe pulse after the return")
    windows = [(probe.onset, probe.onset + PROBE_WINDOW) for probe in probes]

    # Recovery and later departure of out
    begin = strong.onset - BASELINE_SPAN
    if begin < t[0]:
        raise MeasureError(f"{path.name}: less than {BASELINE_SPAN:.3g} s of record before the return")
    baseline = mean_over(t, out, begin, strong.onset)
    end = strong.trailing
    figures = {
        "recovery_ns": 1e9 * recovery_time(t, out, baseline, TOLERANCE, end, end + SPAN, windows),
        "departure_mv": 1e3 * abs(largest_departure(t, out, baseline, end + DEADLINE, end + SPAN, windows)),
    }

    # Probe heights, to show the channel is not blinded
    heights = [extreme(t, out, probe.onset, probe.onset + PROBE_WINDOW, 1)[1] - baseline for probe in probes]
    figures["probe_mv"] = 1e3 * min(heights)

    # Bias lines after the deadline, to name the one that carries a late tail
    for line in LINES:
        level = waveform[line]
        figures[f"{line}_late_mv"] = 1e3 * abs(largest_departure(
            t, level, mean_over(t, level, begin, strong.onset), end + DEADLINE, end + SPAN))
    return figures


def main():
    folder = run_folder()
    results = {name: measure(folder / file) for name, file in RETURNS.items()}
    figures = {}
    for name, values in results.items():
        for figure, value in values.items():
            figures[f"{figure.rsplit('_', 1)[0]}_{name}_{figure.rsplit('_', 1)[1]}"] = value
    figures["recovery_ns"] = max(values["recovery_ns"] for values in results.values())
    figures["departure_mv"] = max(values["departure_mv"] for values in results.values())
    return figures


if __name__ == "__main__":
    try:
        figures = main()
    except (WaveformError, MeasureError) as error:
        print(f"overload_post: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
