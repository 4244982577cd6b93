import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from towpath.measure import (  # noqa: E402
    MeasureError,
    crossing,
    decibels,
    find_pulses,
    mean_over,
    settle_time,
    step_response,
    value_at,
)
from towpath.tracking import LEVEL_BITS, level_at  # noqa: E402
from towpath.waveform import WaveformError, read, run_folder  # noqa: E402

STARTUP_BAND = 5e-3     # V around the untrimmed level
STROBE_GUARD = 2e-9     # s before the first strobe, ahead of any kickback
BASELINE_SPAN = 50e-9   # s before the pulse onset
SUPPLY_SETTLE = 200e-9  # s after done, before the supply current is averaged


def main():
    required = ("v(vdd)", "i(vdd)", "v(out)", "v(vref)", "v(en)", "v(done)", "i(vsipm)", "v(strobe)")
    waveform = read(run_folder() / "channel.txt", required=required + LEVEL_BITS)
    t = waveform.time
    out, vref, current = waveform["v(out)"], waveform["v(vref)"], waveform["i(vsipm)"]

    # Supply and logic edges
    supply = waveform["v(vdd)"][-1]
    logic = supply / 2
    supply_up = crossing(t, waveform["v(vdd)"], 0.9 * supply, 1, what="v(vdd)")
    enabled = crossing(t, waveform["v(en)"], logic, 1, what="v(en)")
    done = crossing(t, waveform["v(done)"], logic, 1, start=enabled, what="v(done) after en")
    first_strobe = crossing(t, waveform["v(strobe)"], logic, 1, start=enabled, what="v(strobe) after en")

    # Untrimmed baseline and start-up
    untrimmed_at = first_strobe - STROBE_GUARD
    if untrimmed_at <= supply_up:
        raise MeasureError("first strobe comes before the supply reaches 90 %")
    untrimmed = value_at(t, out, untrimmed_at)
    untrimmed_offset = untrimmed - value_at(t, vref, untrimmed_at)
    settled_at = settle_time(t, out, untrimmed, STARTUP_BAND, supply_up, untrimmed_at)
    reset_code, reset_half = divmod(level_at(waveform, untrimmed_at, logic), 2)

    # Trimmed baseline
    pulses = [p for p in find_pulses(t, current) if p.onset > done]
    if not pulses:
        raise MeasureError("no input pulse after done")
    pulse = pulses[0]
    # The baseline and the supply current are both read between done and the pulse
    if pulse.onset - done < SUPPLY_SETTLE + BASELINE_SPAN:
        raise MeasureError(f"less than {(SUPPLY_SETTLE + BASELINE_SPAN) * 1e9:g} ns between done and the pulse")
    offset = mean_over(t, [o - r for o, r in zip(out, vref)], pulse.onset - BASELINE_SPAN, pulse.onset)
    final_code, final_half = divmod(level_at(waveform, pulse.onset, logic), 2)

    # Supply current at the calibrated code, up to the pulse
    supply_current = -mean_over(t, waveform["i(vdd)"], done + SUPPLY_SETTLE, pulse.onset)

    # Pulse transimpedance
    step = step_response(t, out, current, pulse, baseline_span=BASELINE_SPAN)
    output_step = step.settled - step.baseline
    if output_step * step.input_step <= 0:
        raise MeasureError(
            f"output step of {output_step * 1e3:.4g} mV against an input step of {step.input_step * 1e6:.4g} uA"
        )

    return {
        "startup_ns": (settled_at - supply_up) * 1e9,
        "cal_time_ns": (done - enabled) * 1e9,
        "baseline_error_mv": abs(offset) * 1e3,
        "baseline_untrimmed_mv": untrimmed_offset * 1e3,
        "pulse_tz_dbohm": decibels(output_step / step.input_step),
        "idd_trimmed_ma": supply_current * 1e3,
        "reset_code": reset_code + 0.5 * reset_half,
        "final_code": final_code + 0.5 * final_half,
        "baseline_offset_mv": offset * 1e3,
        "pulse_step_mv": output_step * 1e3,
        "pulse_ua": step.input_step * 1e6,
    }


if __name__ == "__main__":
    try:
        figures = main()
    except (WaveformError, MeasureError) as error:
        print(f"channel_post: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
