import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from test_measure import analytic_overshoot_pct, analytic_rise, pulse_record, trapezoid

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LOGIC = 1.8


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / script)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result, figures


def write_waveform(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<16}" for name in names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value: .9e}" for value in row) + "\n")


def edge(t, at, rise=1e-9):
    """Logic level with a linear edge starting at at."""
    return LOGIC * min(max((t - at) / rise, 0.0), 1.0)


def lag(t, at, tau):
    return 0.0 if t < at else 1 - math.exp(-(t - at) / tau)


# PULSE

@pytest.mark.parametrize("zeta", [0.5, 0.6])
@pytest.mark.parametrize("current", [20e-6, -20e-6])
def test_pulse_post_known_two_pole_response(tmp_path, zeta, current):
    t, out, inputs = pulse_record(zeta, current)
    write_waveform(tmp_path / "pulse.txt", {"time": t, "v(out)": out, "i(vsipm)": inputs})
    result, figures = run_post("pulse_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["rise_ns"] == pytest.approx(analytic_rise(zeta) * 1e9, rel=0.01)
    assert figures["overshoot_pct"] == pytest.approx(analytic_overshoot_pct(zeta), rel=0.01)
    assert figures["out_baseline_v"] == pytest.approx(1.15, abs=1e-6)
    assert figures["out_settled_v"] == pytest.approx(1.15 + 1e4 * current, abs=1e-6)


def test_pulse_post_measures_the_first_of_two_pulses(tmp_path):
    t, out, inputs = pulse_record(0.5)
    later_t, later_out, later_inputs = pulse_record(0.6)
    shift = t[-1] + (t[1] - t[0])
    write_waveform(tmp_path / "pulse.txt", {
        "time": t + [shift + s for s in later_t],
        "v(out)": out + later_out,
        "i(vsipm)": inputs + later_inputs,
    })
    result, figures = run_post("pulse_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["overshoot_pct"] == pytest.approx(analytic_overshoot_pct(0.5), rel=0.01)


SCRIPTS = ["pulse_post.py", "channel_post.py", "linearity_post.py", "overload_post.py", "tracking_post.py"]


@pytest.mark.parametrize("script", SCRIPTS)
@pytest.mark.parametrize(
    "case, message",
    [
        ("no_such_run", "no such waveform file"),
        ("empty", "empty waveform file"),
        ("garbled", "not numeric|not finite"),
        ("missing_column", "no column"),
    ],
)
def test_bad_waveform_files_fail(script, case, message):
    result, figures = run_post(script, CASES / case)
    assert result.returncode != 0
    assert figures == {}
    assert script.removesuffix(".py") in result.stderr
    assert any(word in result.stderr for word in message.split("|"))


def test_post_without_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "pulse_post.py")],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# CHANNEL

VREF = 1.15
SUPPLY_TAU = 100e-9
PULSE_OHM = 1e4
TRIMMED_SUPPLY = 1.19e-3


def channel_record(untrimmed_offset, trimmed_offset, pulse_ohm=PULSE_OHM, strobes=True):
    times = [i * 0.5e-9 for i in range(10001)]
    untrimmed = VREF + untrimmed_offset
    columns = {name: [] for name in (
        "time", "v(vdd)", "i(vdd)", "v(out)", "v(vref)", "v(en)", "v(done)", "i(vsipm)",
        "v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)", "v(half)", "v(strobe)",
    )}
    final_code = (0, 1, 1, 0, 1, 0)
    for t in times:
        current = 20e-6 * trapezoid(t, 4.0e-6, 4.6e-6, 2e-9)
        if t < 2.1e-6:
            out = untrimmed * lag(t, 0.9e-6, SUPPLY_TAU)
        elif t < 3.6e-6:
            out = VREF + 0.06 * math.sin(2 * math.pi * t / 0.4e-6)
        else:
            out = VREF + trimmed_offset + pulse_ohm * 20e-6 * (
                lag(t, 4.001e-6, 10e-9) - lag(t, 4.601e-6, 10e-9)
            )
        strobe = 0.0
        if strobes and 2.0e-6 <= t < 3.3e-6:
            phase = (t - 2.0e-6) % 0.2e-6
            strobe = edge(phase, 0.0) - edge(phase, 0.1e-6)
        bits = (LOGIC, 0, 0, 0, 0, 0) if t < 3.4e-6 else tuple(LOGIC * bit for bit in final_code)
        # The search's current until 150 ns after done, and the pulse's own above it
        supply = 1.0e-3 if t < 3.65e-6 else TRIMMED_SUPPLY + 0.2e-3 * (current > 1e-6)
        values = (
            t, min(t / 1e-6, 1.0) * LOGIC, -supply, out, VREF, edge(t, 1.0e-6), edge(t, 3.5e-6), current,
            *bits, edge(t, 3.45e-6), strobe,
        )
        for column, value in zip(columns.values(), values):
            column.append(value)
    return columns


@pytest.mark.parametrize("untrimmed_offset, trimmed_offset", [(-0.12, 0.003), (0.08, -0.007)])
def test_channel_post_known_answers(tmp_path, untrimmed_offset, trimmed_offset):
    write_waveform(tmp_path / "channel.txt", channel_record(untrimmed_offset, trimmed_offset))
    result, figures = run_post("channel_post.py", tmp_path)
    assert result.returncode == 0, result.stderr

    untrimmed = VREF + untrimmed_offset
    untrimmed_at = 2.0e-6 + 0.5e-9 - 2e-9
    level = untrimmed * lag(untrimmed_at, 0.9e-6, SUPPLY_TAU)
    # out rises towards its untrimmed value, so the band's lower edge is entered last
    startup = -SUPPLY_TAU * math.log(1 - (level - 5e-3) / untrimmed)

    assert figures["startup_ns"] == pytest.approx(startup * 1e9, abs=0.5)
    assert figures["cal_time_ns"] == pytest.approx(2500.0, abs=0.01)
    assert figures["baseline_error_mv"] == pytest.approx(abs(trimmed_offset) * 1e3, abs=1e-3)
    assert figures["baseline_untrimmed_mv"] == pytest.approx((level - VREF) * 1e3, abs=1e-3)
    assert figures["pulse_tz_dbohm"] == pytest.approx(80.0, abs=0.01)
    assert figures["idd_trimmed_ma"] == pytest.approx(TRIMMED_SUPPLY * 1e3, abs=1e-4)
    assert figures["reset_code"] == 32
    assert figures["final_code"] == 26.5


def test_channel_post_factor_of_two_in_transimpedance(tmp_path):
    write_waveform(tmp_path / "channel.txt", channel_record(-0.12, 0.003, pulse_ohm=2 * PULSE_OHM))
    result, figures = run_post("channel_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["pulse_tz_dbohm"] == pytest.approx(86.02, abs=0.01)


def test_channel_post_rejects_an_inverted_output(tmp_path):
    write_waveform(tmp_path / "channel.txt", channel_record(-0.12, 0.003, pulse_ohm=-PULSE_OHM))
    result, figures = run_post("channel_post.py", tmp_path)
    assert result.returncode != 0
    assert "pulse_tz_dbohm" not in figures
    assert "against an input step" in result.stderr


def test_channel_post_needs_a_strobe(tmp_path):
    write_waveform(tmp_path / "channel.txt", channel_record(-0.12, 0.003, strobes=False))
    result, figures = run_post("channel_post.py", tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "v(strobe) after en" in result.stderr


# LINEARITY

def linearity_record(amplitudes, factors, ohm=PULSE_OHM):
    times = [i * 0.5e-9 for i in range(int(round((0.1e-6 + 0.5e-6 * len(amplitudes)) / 0.5e-9)) + 1)]
    columns = {"time": times, "v(out)": [], "i(vsipm)": []}
    starts = [0.1e-6 + 0.5e-6 * k for k in range(len(amplitudes))]
    for t in times:
        current = out = 0.0
        for start, amplitude, factor in zip(starts, amplitudes, factors):
            current += amplitude * trapezoid(t, start, start + 0.3e-6, 2e-9)
            out += ohm * amplitude * factor * (lag(t, start + 1e-9, 10e-9) - lag(t, start + 0.301e-6, 10e-9))
        columns["v(out)"].append(VREF + out)
        columns["i(vsipm)"].append(current)
    return columns


TRAIN = [1e-6, 5e-6, 10e-6, 20e-6, 30e-6, 40e-6, 50e-6]


@pytest.mark.parametrize("order", [1, -1])
def test_linearity_post_compression(tmp_path, order):
    compression = 800.0  # per A, 4 % at 50 uA
    factors = [1 - compression * amplitude for amplitude in TRAIN]
    expected = 100 * (factors[-1] / factors[0] - 1)
    write_waveform(tmp_path / "linearity.txt", linearity_record(TRAIN[::order], factors[::order]))
    result, figures = run_post("linearity_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["error_pct"] == pytest.approx(abs(expected), abs=0.01)
    assert figures["worst_pulse_ua"] == pytest.approx(50.0, rel=1e-6)
    assert figures["error_50ua_pct"] == pytest.approx(expected, abs=0.01)
    assert figures["tz_small_dbohm"] == pytest.approx(80.0 + 20 * math.log10(factors[0]), abs=0.001)


@pytest.mark.parametrize("order", [1, -1])
def test_linearity_post_worst_in_the_middle(tmp_path, order):
    factors = [1.0, 1.0, 0.99, 1.05, 1.0, 0.98, 1.0]
    write_waveform(tmp_path / "linearity.txt", linearity_record(TRAIN[::order], factors[::order]))
    result, figures = run_post("linearity_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["error_pct"] == pytest.approx(5.0, abs=0.01)
    assert figures["worst_pulse_ua"] == pytest.approx(20.0, rel=1e-6)
    assert figures["error_40ua_pct"] == pytest.approx(-2.0, abs=0.01)


def test_linearity_post_needs_a_small_pulse(tmp_path):
    write_waveform(tmp_path / "linearity.txt", linearity_record(TRAIN[3:], [1.0] * 4))
    result, figures = run_post("linearity_post.py", tmp_path)
    assert result.returncode != 0
    assert "smallest pulse" in result.stderr


# OVERLOAD

RETURN_ONSET = 50e-9
RETURN_END = 61e-9
PROBES = (212e-9, 612e-9)


def overload_record(tau, height, tail=0.0, probe_gain=1e4, stop=1.08e-6, step=0.25e-9, peak=1e-3):
    """A return, an output that decays from height with tau after it, two probes and a late bump of tail."""
    times = [i * step for i in range(int(round(stop / step)) + 1)]
    current, out, line = [], [], []
    for t in times:
        drive = peak * trapezoid(t, RETURN_ONSET, RETURN_END - 1e-9, 2e-9)
        probe = sum(2e-6 * trapezoid(t, at, at + 10e-9, 2e-9) for at in PROBES)
        level = 1.1 + probe_gain * probe
        if t >= RETURN_END:
            level += height * math.exp(-(t - RETURN_END) / tau)
            level += tail * math.exp(-((t - 800e-9) / 60e-9) ** 2)
        elif t > RETURN_ONSET + 1e-9:
            level += 0.5
        current.append(drive + probe)
        out.append(level)
        line.append(0.9 + (0.003 if 400e-9 < t < 450e-9 else 0.0))
    return {"time": times, "v(out)": out, "i(vsipm)": current, "nbias": line,
            "pbias": [1.04] * len(times), "pweak": [1.25] * len(times), "dac_ref": [1.08] * len(times)}


def write_overload(folder, weak, strong):
    write_waveform(folder / "overload_200ua.txt", weak)
    write_waveform(folder / "overload_1ma.txt", strong)


@pytest.mark.parametrize("sign", [1, -1])
def test_overload_post_known_recovery(tmp_path, sign):
    write_overload(tmp_path, overload_record(10e-9, sign * 0.3, peak=200e-6), overload_record(20e-9, sign * 0.3))
    result, figures = run_post("overload_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    # 0.3 V decaying to the 10 mV band takes tau ln 30
    assert figures["recovery_200ua_ns"] == pytest.approx(10 * math.log(30), rel=0.01)
    assert figures["recovery_1ma_ns"] == pytest.approx(20 * math.log(30), rel=0.01)
    assert figures["recovery_ns"] == pytest.approx(20 * math.log(30), rel=0.01)
    assert figures["departure_1ma_mv"] == pytest.approx(300 * math.exp(-50 / 20), rel=0.02)
    assert figures["probe_1ma_mv"] == pytest.approx(20, rel=0.01)
    assert figures["nbias_late_200ua_mv"] == pytest.approx(3, rel=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_overload_post_worst_return_in_either_order(tmp_path, order):
    # The first return recovers sooner but leaves the larger late bump
    records = [overload_record(8e-9, 0.2, tail=0.009), overload_record(12e-9, 0.2, tail=0.004)]
    if order:
        records.reverse()
    write_overload(tmp_path, *records)
    result, figures = run_post("overload_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["recovery_ns"] == pytest.approx(12 * math.log(20), rel=0.01)
    assert figures["departure_mv"] == pytest.approx(9, rel=0.02)


def test_overload_post_late_echo_sets_the_recovery(tmp_path):
    write_overload(tmp_path, overload_record(5e-9, 0.2), overload_record(5e-9, 0.2, tail=0.03))
    result, figures = run_post("overload_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert 750 < figures["recovery_1ma_ns"] < 900
    assert figures["departure_1ma_mv"] == pytest.approx(30, rel=0.02)


def test_overload_post_needs_the_probes(tmp_path):
    blind = overload_record(10e-9, 0.2)
    blind["i(vsipm)"] = [value if t < 150e-9 else 0.0 for t, value in zip(blind["time"], blind["i(vsipm)"])]
    write_overload(tmp_path, overload_record(10e-9, 0.2), blind)
    result, figures = run_post("overload_post.py", tmp_path)
    assert result.returncode != 0
    assert "probe" in result.stderr


def test_overload_post_needs_a_microsecond_of_record(tmp_path):
    short = overload_record(10e-9, 0.2, stop=900e-9)
    write_overload(tmp_path, short, short)
    result, figures = run_post("overload_post.py", tmp_path)
    assert result.returncode != 0
    assert figures == {}
