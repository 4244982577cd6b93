import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from towpath.measure import MeasureError, find_pulses, step_response  # noqa: E402
from towpath.waveform import WaveformError, read, run_folder  # noqa: E402


def main():
    waveform = read(run_folder() / "pulse.txt", required=("v(out)", "i(vsipm)"))
    t, out, current = waveform.time, waveform["v(out)"], waveform["i(vsipm)"]
    pulse = find_pulses(t, current)[0]
    step = step_response(t, out, current, pulse)
    return {
        "rise_ns": step.rise * 1e9,
        "overshoot_pct": step.overshoot_pct,
        "out_baseline_v": step.baseline,
        "out_settled_v": step.settled,
        "pulse_ua": step.input_step * 1e6,
    }


if __name__ == "__main__":
    try:
        figures = main()
    except (WaveformError, MeasureError) as error:
        print(f"pulse_post: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
