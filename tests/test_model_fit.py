import cmath
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from towpath.model_fit import (
    FitError,
    Noise,
    Response,
    baseline,
    band_integrals,
    fit_line,
    fit_noise,
    fit_response,
    fit_swing,
    limited,
    line_deviation,
    model_noise_rms,
    read_log,
    read_response,
    series_load,
    shunt_capacitance,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SWEEP = [1e3 * 10 ** (k / 20) for k in range(121)]  # 1 kHz to 1 GHz, 20 points a decade


def two_pole(frequency, tz, fn, zeta):
    s = 2j * math.pi * frequency
    wn = 2 * math.pi * fn
    return tz / ((s / wn) ** 2 + 2 * zeta * s / wn + 1)


# RESPONSE

@pytest.mark.parametrize("fn, zeta", [(46e6, 0.6), (20e6, 0.45), (46e6, 0.9)])
def test_two_pole_response_gives_back_its_pair(fn, zeta):
    fit = fit_response(SWEEP, [two_pole(f, 1e4, fn, zeta) for f in SWEEP])
    assert fit.tz == pytest.approx(1e4, rel=1e-4)
    assert fit.fn == pytest.approx(fn, rel=1e-3)
    assert fit.zeta == pytest.approx(zeta, rel=1e-3)
    # A pure pair leaves the post-amplifier pole far above the sweep
    assert fit.fp > 10 * SWEEP[-1]
    assert abs(fit.delay) < 1e-11


def test_pair_and_post_amplifier_pole_are_told_apart():
    known = Response(12e3, 46e6, 0.6, 150e6)
    fit = fit_response(SWEEP, [known.at(f) for f in SWEEP])
    assert (fit.tz, fit.fn, fit.zeta, fit.fp) == pytest.approx((12e3, 46e6, 0.6, 150e6), rel=1e-4)
    assert fit.error < 1e-6


def test_delay_is_taken_apart_from_the_poles():
    known = Response(1e4, 46e6, 0.6, 150e6)
    delayed = [known.at(f) * cmath.exp(-2j * math.pi * f * 1.5e-9) for f in SWEEP]
    fit = fit_response(SWEEP, delayed)
    assert (fit.fn, fit.zeta, fit.fp) == pytest.approx((46e6, 0.6, 150e6), rel=1e-4)
    assert fit.delay == pytest.approx(1.5e-9, rel=1e-4)


def test_inverted_response_is_refused():
    with pytest.raises(FitError, match="must rise"):
        fit_response(SWEEP, [-two_pole(f, 1e4, 46e6, 0.6) for f in SWEEP])


def test_sweep_that_stops_below_the_pair_is_refused():
    low = [f for f in SWEEP if f < 1e6]
    with pytest.raises(FitError, match="-90 degrees"):
        fit_response(low, [two_pole(f, 1e4, 46e6, 0.6) for f in low])


def test_response_with_a_hole_is_refused():
    values = [two_pole(f, 1e4, 46e6, 0.6) for f in SWEEP]
    values[40] = complex(math.nan, 0)
    with pytest.raises(FitError, match="not finite"):
        fit_response(SWEEP, values)


# NOISE

@pytest.mark.parametrize("white, flicker", [(2e-14, 5e-10), (8e-15, 0.0)])
def test_noise_fit_gives_back_the_densities_of_the_model(white, flicker):
    response = Response(1e4, 46e6, 0.6, 150e6)
    frequencies = [1e3 * 10 ** (k / 20) for k in range(114)]
    densities = [math.sqrt((white + flicker / f) * response.shape(f)) for f in frequencies]
    total = model_noise_rms(response, Noise(white, flicker), frequencies[0], frequencies[-1])
    noise = fit_noise(response, frequencies, densities, total)
    assert noise.white == pytest.approx(white, rel=1e-6)
    assert noise.flicker == pytest.approx(flicker, rel=1e-6, abs=1e-20)


def test_noise_integral_is_kept_when_the_core_shows_no_flicker():
    response = Response(1e4, 46e6, 0.6, 150e6)
    frequencies = [1e3 * 10 ** (k / 20) for k in range(114)]
    # The low end sits below what the total needs, as with noise that peaks near the pair
    densities = [100e-9] * len(frequencies)
    noise = fit_noise(response, frequencies, densities, 1.5e-3)
    assert noise.flicker == 0
    assert model_noise_rms(response, noise, frequencies[0], frequencies[-1]) == pytest.approx(1.5e-3, rel=1e-9)


def test_band_integral_of_a_pair_is_its_noise_bandwidth():
    # Noise bandwidth of a second-order low-pass is pi fn / (4 zeta)
    response = Response(1e4, 10e6, 0.5, 1e15)
    white, _ = band_integrals(response, 1.0, 1e12)
    assert white == pytest.approx(math.pi * 10e6 / 2, rel=1e-3)


def test_noise_spectrum_with_a_negative_density_is_refused():
    response = Response(1e4, 46e6, 0.6, 150e6)
    with pytest.raises(FitError, match="negative"):
        fit_noise(response, [1e3, 1e4, 1e5], [1e-7, -1e-7, 1e-7], 1e-3)


# OUTPUT LIMIT

def test_swing_of_a_limited_transfer_is_found():
    currents = [i * 1e-6 for i in range(101)]
    outputs = [1.1 + limited(1.05e4 * i, 0.62) for i in currents]
    swing, error = fit_swing(currents, outputs, 1.05e4)
    assert swing == pytest.approx(0.62, rel=1e-5)
    assert error < 1e-6


def test_falling_transfer_is_refused():
    currents = [i * 1e-6 for i in range(101)]
    outputs = [1.1 - 1e4 * i for i in currents]
    with pytest.raises(FitError, match="falls"):
        fit_swing(currents, outputs, 1e4)


def test_limit_is_linear_well_below_the_knee_and_flat_above_it():
    assert limited(0.25, 0.625) == pytest.approx(0.25, rel=1e-6)
    assert limited(2.0, 0.625) == pytest.approx(0.625, rel=1e-6)
    assert limited(-2.0, 0.625) == pytest.approx(-0.625, rel=1e-6)


# BASELINE AND DAC LINE

def test_baseline_from_the_core_and_the_dac():
    level = baseline(1.04e4, 0.682, 0.1e-6, 1.285e-6, 0.684e-6)
    assert level.offset == pytest.approx(0.682 + 1.04e4 * 0.1e-6)
    assert level.step == pytest.approx(13.364e-3)
    assert level.half_step == pytest.approx(7.1136e-3)


@pytest.mark.parametrize("slope, step", [(-1.04e4, 1.285e-6), (1.04e4, -1.285e-6)])
def test_baseline_with_a_swapped_sign_is_refused(slope, step):
    with pytest.raises(FitError, match="must rise"):
        baseline(slope, 0.682, 0.0, step, 0.684e-6)


@pytest.mark.parametrize("deviations, worst_code", [((0.3, -0.5), 32), ((-0.5, 0.3), 4)])
def test_dac_line_deviation_picks_the_larger_in_either_order(deviations, worst_code):
    codes = [0, 1, 2, 4, 8, 16, 31, 32, 63]
    currents = [1.3e-6 * code for code in codes]
    currents[codes.index(4)] += deviations[0] * 1.3e-6
    currents[codes.index(32)] += deviations[1] * 1.3e-6
    index, value = line_deviation(codes, currents, 0.0, 1.3e-6)
    assert codes[index] == worst_code
    assert value / 1.3e-6 == pytest.approx(-0.5)


def test_dac_line_fit_of_a_missing_group():
    codes = [0, 1, 2, 4, 8, 16, 31, 32, 63]
    # Bit 4 drives 8 units instead of 16
    currents = [1.3e-6 * (code - 8 * ((code >> 4) & 1)) for code in codes]
    offset, step = fit_line(codes, currents)
    _, value = line_deviation(codes, currents, offset, step)
    assert abs(value) / step > 2


def test_line_through_a_single_point_is_refused():
    with pytest.raises(FitError, match="two distinct"):
        fit_line([5, 5, 5], [1.0, 1.1, 1.2])


# LOADS

def test_series_and_shunt_loads_from_their_admittance():
    frequency = 1e6
    omega = 2 * math.pi * frequency
    admittance = 1 / (5.04e3 + 1 / (1j * omega * 2.07e-12))
    resistance, capacitance = series_load(admittance, frequency)
    assert resistance == pytest.approx(5.04e3, rel=1e-9)
    assert capacitance == pytest.approx(2.07e-12, rel=1e-9)
    assert shunt_capacitance(complex(6e-7, omega * 100e-15), frequency) == pytest.approx(100e-15)
    with pytest.raises(FitError, match="not capacitive"):
        shunt_capacitance(complex(1e-6, -1e-6), frequency)


# SIMULATION RESULTS

def test_reads_a_clean_log(tmp_path):
    path = tmp_path / "model_core_dc.log"
    path.write_text("Circuit: core\nitrim_a             =  4.0e-05\nout_v = 1.100009e+00\ncode = 31\n")
    values = read_log(path, ("itrim_a", "out_v", "code"))
    assert values == {"itrim_a": 4.0e-05, "out_v": 1.100009, "code": 31}


@pytest.mark.parametrize(
    "case, message",
    [
        ("no_such_run", "no such log"),
        ("model_empty", "empty log"),
        ("model_garbled", "tia_out_v is not a number"),
        ("model_failed", "line 7: meas dc itrim_a"),
    ],
)
def test_bad_logs_fail(case, message):
    with pytest.raises(FitError, match=message):
        read_log(CASES / case / "model_core_dc.log", ("itrim_a", "out_v"))


def test_log_without_a_required_value_fails(tmp_path):
    path = tmp_path / "model_core_ac.log"
    path.write_text("out_v = 1.1\n")
    with pytest.raises(FitError, match="no value printed for onoise_v"):
        read_log(path, ("out_v", "onoise_v"))


@pytest.mark.parametrize(
    "case, message",
    [
        ("no_such_run", "no such waveform file"),
        ("model_empty", "empty waveform file"),
        ("model_garbled", "line 4 is not numeric"),
    ],
)
def test_bad_responses_fail(case, message):
    with pytest.raises(FitError, match=message):
        read_response(CASES / case / "core_response.txt")


def test_bench_outside_a_run_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "model_bench.py")],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
    assert "tz_error_db" not in result.stdout


# CHANNEL WIRES

def bench_module():
    specification = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_wire_loads_are_read_from_the_channel():
    bench = bench_module()
    wires = bench.channel_wires((ROOT / "circuits" / "channel.spice").read_text())
    assert wires == pytest.approx({"wire_in": 100e-15, "wire_tia_out": 30e-15, "wire_out": 30e-15})


def test_channel_without_a_wire_load_fails():
    bench = bench_module()
    text = ".subckt channel_rest vdd vss in out tia_out\ncw_in in vss 100f\ncw_out out vss 30f\n.ends channel_rest\n"
    with pytest.raises(bench.BenchError, match="wire_tia_out"):
        bench.channel_wires(text)


@pytest.mark.parametrize("text, value", [("100f", 100e-15), ("1.5meg", 1.5e6), ("2p", 2e-12), ("10k", 1e4), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert bench_module().spice_number(text) == pytest.approx(value)
