#!/usr/bin/env python3
import argparse
import functools
import importlib.util
import json
import math
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from towpath.logic import (  # noqa: E402
    COLUMNS, ChannelModel, LogicError, decode, level_changes, level_series, read_setup,
)
from towpath.measure import MeasureError, crossing, find_pulses, gain_errors_pct, step_response, value_at  # noqa: E402
from towpath.model_fit import FitError, compile_model  # noqa: E402
from towpath.waveform import WaveformError, read  # noqa: E402

CORNERS = ("tt", "ss_hot_low", "ss_cold_low", "ff_cold_low", "ff_hot_high")
MODEL_PARAMETERS = (
    "tz", "fn", "zeta", "fp", "swing", "offset", "step", "half_step", "noise_white", "noise_flicker",
)
PULSES_UA = (1, 2, 5, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100)
PULSE_PERIOD = 600e-9      # s, one pulse each
PULSE_WIDTH = 300e-9       # s, plateau
BASELINE_SPAN = 50e-9      # s before each onset
POSITIONS = (0.2, 0.5, 0.8)  # of a step below each decision level, the untrimmed offsets of each code
SPECTRUM_POINTS = (1e3, 1e4, 1e5, 1e6, 1e7, 3e7, 1e8, 3e8, 1e9)  # Hz


class RecordError(Exception):
    pass


def parameters(fit_base, corner):
    path = fit_base / "spec" / "model" / corner / "model_params.json"
    try:
        values = json.loads(path.read_text())
    except FileNotFoundError:
        raise RecordError(f"{path}: no fitted parameters (run the model bench at {corner} first)") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not JSON ({error})") from None
    missing = [name for name in MODEL_PARAMETERS if name not in values]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return {name: float(values[name]) for name in MODEL_PARAMETERS}


def model_card(values):
    fields = " ".join(f"{name}={values[name]:.8g}" for name in MODEL_PARAMETERS)
    return f".model channel_model towpath_channel {fields}"


@functools.cache
def logic_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_deck(deck, osdi, folder):
    """Runs a deck in its own folder with the logic bench's error check, and returns ngspice's log."""
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck.replace("OSDI_FILE", str(osdi)))
    bench = logic_bench()
    try:
        bench.run(["ngspice", "-b", "deck.sp"], folder / "ngspice.log", folder)
    except bench.BenchError as error:
        raise RecordError(str(error)) from None
    return (folder / "ngspice.log").read_text(errors="replace")


# LINEARITY

def linearity(values, osdi, folder):
    points = []
    for index, peak in enumerate(PULSES_UA):
        onset = 100e-9 + index * PULSE_PERIOD
        points += [(onset, 0), (onset + 2e-9, peak), (onset + 2e-9 + PULSE_WIDTH, peak), (onset + 4e-9 + PULSE_WIDTH, 0)]
    source = " ".join(f"{time:.6g} {current}u" for time, current in points)
    stop = 100e-9 + len(PULSES_UA) * PULSE_PERIOD
    deck = f"""towpath-sipm model, pulse train
{model_card(values)}
Vdd vdd 0 1.8
Cdet in 0 30p
Isipm 0 sipm PWL({source})
Vsipm sipm in 0
Nchannel vdd 0 in out code code code code code code code channel_model
Vcode code 0 0
Cload out 0 1p
.control
pre_osdi OSDI_FILE
save v(out) i(vsipm)
tran 0.5n {stop:.6g}
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(out) i(vsipm)
.endc
.end
"""
    run_deck(deck, osdi, folder)
    waveform = read(folder / "linearity.txt", required=("v(out)", "i(vsipm)"))
    t, out, current = waveform.time, waveform["v(out)"], waveform["i(vsipm)"]
    steps = [step_response(t, out, current, pulse, baseline_span=BASELINE_SPAN) for pulse in find_pulses(t, current, floor=0.005)]
    if len(steps) != len(PULSES_UA):
        raise RecordError(f"{len(steps)} pulses found in the model's record, {len(PULSES_UA)} driven")
    reference = steps[0]
    gain = (reference.settled - reference.baseline) / reference.input_step
    errors = gain_errors_pct(
        [step.input_step for step in steps[1:]], [step.settled - step.baseline for step in steps[1:]], gain
    )
    pulses = {peak: (1e9 * step.rise, step.overshoot_pct) for peak, step in zip(PULSES_UA, steps) if peak in (1, 20)}
    return {peak: error for peak, error in zip(PULSES_UA[1:], errors)}, pulses


# NOISE

def spectrum(values, osdi, folder):
    deck = f"""towpath-sipm model, output noise
{model_card(values)}
Vdd vdd 0 1.8
Cdet in 0 30p
Isipm 0 in dc 0 ac 1
Nchannel vdd 0 in out code code code code code code code channel_model
Vcode code 0 0
Cload out 0 1p
.control
pre_osdi OSDI_FILE
noise v(out) Isipm dec 50 1k 1g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata spectrum.txt onoise_spectrum
setplot noise2
noise v(out) Isipm dec 50 1k 500meg
setplot noise4
print onoise_total
.endc
.end
"""
    log = run_deck(deck, osdi, folder)
    path = folder / "spectrum.txt"
    lines = [line for line in path.read_text().splitlines() if line.strip()] if path.exists() else []
    if len(lines) < 2:
        raise RecordError("the model's noise run wrote no spectrum")
    frequency, density = [], []
    for line in lines[1:]:
        fields = line.split()
        frequency.append(float(fields[0]))
        density.append(float(fields[1]))
    totals = [line.split("=")[1] for line in log.splitlines() if line.strip().startswith("onoise_total")]
    if not totals:
        raise RecordError("the model's noise run printed no onoise_total")
    points = {}
    for target in SPECTRUM_POINTS:
        index = min(range(len(frequency)), key=lambda i: abs(math.log(frequency[i] / target)))
        points[target] = density[index]
    band = 0.0
    for index in range(1, len(frequency)):
        band += 0.5 * (density[index] ** 2 + density[index - 1] ** 2) * (frequency[index] - frequency[index - 1])
    return {"density": points, "total_1g": math.sqrt(band), "total_500m": float(totals[-1])}


# CALIBRATION


def supplies():
    corners = tomllib.loads((ROOT / "signoff" / "towpath.limits.toml").read_text())["corner"]
    return {corner["name"]: float(corner["vdd"]) for corner in corners}


def calibration(values, supply, folder):
    """Every code from 0 to 63 and the ends beyond, searched by the logic in d_cosim on the model."""
    bench = logic_bench()

    # The untrimmed offset is set by a DC input current, so the output limit is lifted as in the logic bench
    parameters = {name: values[name] for name in ("tz", "fn", "zeta", "fp", "offset", "step", "half_step")}
    parameters["swing"] = 10.0
    planned = [bench.Plan(f"code_{code:02d}_at_{round(100 * share)}", code + share)
               for code in ((k * bench.ORDER_STRIDE) % 64 for k in range(64)) for share in POSITIONS]
    planned += [bench.Plan(name, position) for name, position in bench.BEYOND.items()]

    folder.mkdir(parents=True)
    try:
        outcomes = bench.simulate(folder, parameters, planned, supply=supply, saved=("out", "vref"))
    except bench.BenchError as error:
        raise RecordError(str(error)) from None
    setup = read_setup(folder / "cases.json")
    waveform = read(folder / "logic.txt", required=("v(out)", "v(vref)", "v(en)", "v(done)"))
    t = waveform.time
    logic = supply / 2
    results = []
    for case, outcome in zip(setup.cases, outcomes, strict=True):
        enabled = crossing(t, waveform["v(en)"], logic, 1, start=case.start, stop=case.stop, what=f"en in {case.name}")
        done = crossing(t, waveform["v(done)"], logic, 1, start=enabled, stop=case.stop, what=f"done in {case.name}")
        settled = case.stop - 100e-9
        residual = value_at(t, waveform["v(out)"], settled) - value_at(t, waveform["v(vref)"], settled)
        untrimmed = setup.model.baseline(0b100000, 0, case.current) - setup.vref
        results.append({
            "case": case.name,
            "untrimmed_mv": 1e3 * untrimmed,
            "expected": outcome.code,
            "failed": bool(outcome.problems),
            "problems": outcome.problems,
            "residual_mv": 1e3 * residual,
            "time_ns": 1e9 * (done - enabled),
        })
    return results


# TRACKING
TRACK_SPAN = 10e-6          # A, dark current at the top of the ramp
TRACK_RAMP = 30e-6          # s, each way
TRACK_HOLD = 15e-6          # s, at 0, at the top and at 0 again
TRACK_SETTLE = 5e-6         # s after the current stops changing, before the level must hold
END_BEYOND = 3.5           # steps past code 63 or code 0, half cell off
END_RUNS = {"top": (60.5, 63 + END_BEYOND), "bottom": (3.5, -END_BEYOND)}  # positions searched, then pushed
END_PUSH = 5e-6             # s from the run's start
END_HOLD = 18e-6            # s after the push
END_SETTLE = 8e-6           # s after the push, before the level must hold
TRACK_TAIL = 10             # periods after track drops


def tracking(values, supply, folder):
    """The logic in d_cosim tracking the model while the dark current ramps, and pushed past both code ends."""
    bench = logic_bench()
    parameters = {name: values[name] for name in ("tz", "fn", "zeta", "fp", "offset", "step", "half_step")}
    parameters["swing"] = 10.0
    model = ChannelModel.from_parameters(parameters)
    period = bench.PERIOD
    current, en, rst_n, track = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    rst_n += [(bench.POWER_ON_RESET * period, 0.0), (bench.POWER_ON_RESET * period + bench.EDGE, supply)]

    def run_start(start, stop):
        bench.edges(en, start, bench.CALIBRATION["en"], supply)
        bench.edges(track, start, ((2, 1), ((stop - start) / period, 0)), supply)

    def drive(instant, amperes, edge=bench.CURRENT_EDGE):
        current.extend([(instant, current[-1][1]), (instant + edge, amperes)])

    # Dark current ramp; windows are (start, stop) where the level must hold
    start = bench.FIRST_START * period
    rises = start + TRACK_HOLD
    top = rises + TRACK_RAMP
    falls = top + TRACK_HOLD
    bottom = falls + TRACK_RAMP
    stop = bottom + TRACK_HOLD
    current += [(rises, 0.0), (top, TRACK_SPAN), (falls, TRACK_SPAN), (bottom, 0.0)]
    run_start(start, stop)
    windows = {"ramp": (start + TRACK_SETTLE, stop),
               "holds": [(at + TRACK_SETTLE, at + TRACK_HOLD) for at in (start, top, bottom)]}
    start = stop + TRACK_TAIL * period

    # Pushed past each end
    for name, (searched, pushed) in END_RUNS.items():
        stop = start + END_PUSH + END_HOLD
        drive(start, bench.current_at(model, searched))
        drive(start + END_PUSH, bench.current_at(model, pushed))
        run_start(start, stop)
        windows[name] = (start + END_PUSH + END_SETTLE, stop)
        start = stop + TRACK_TAIL * period

    folder.mkdir(parents=True)
    delta = bench.DELTA_SHARE * model.step
    try:
        bench.write_deck(folder, parameters, current, en, rst_n, track, start, supply, delta, saved=("out", "vref"))
        bench.run(["ngspice", "-b", "logic.sp"], folder / "ngspice.log", folder)
    except bench.BenchError as error:
        raise RecordError(str(error)) from None
    waveform = read(folder / "logic.txt", required=COLUMNS + ("v(out)", "v(vref)"))
    trace = decode(waveform, supply)
    t = waveform.time
    error = [o - r for o, r in zip(waveform["v(out)"], waveform["v(vref)"])]

    def largest(window):
        return max(abs(value) for time, value in zip(t, error) if window[0] <= time < window[1])

    ramp = level_series(trace, *windows["ramp"])
    result = {
        "delta_mv": 1e3 * delta,
        "ramp_levels": (min(ramp), max(ramp)),
        "ramp_error_mv": 1e3 * largest(windows["ramp"]),
        "hold_error_mv": 1e3 * max(largest(window) for window in windows["holds"]),
        "hold_changes": sum(level_changes(level_series(trace, *window))[0] for window in windows["holds"]),
        "jumps": level_changes(ramp)[1],
    }
    for name in END_RUNS:
        series = level_series(trace, *windows[name])
        moves, jumps = level_changes(series)
        result[name] = {"levels": (min(series), max(series)), "changes": moves, "jumps": jumps}
    return result


# REPORT

def commit():
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if described.returncode != 0:
        raise RecordError(f"git describe failed: {described.stderr.strip()}")
    return described.stdout.strip()


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def report(version, fits, linearities, pulses, spectra, calibrations, trackings, limits):
    lines = [
        "Long records on the model",
        "==========================",
        "",
        "Every figure on this page comes from the Verilog-A model (models/towpath_channel.va), fitted at each corner "
        "by the model bench from the extracted core and the dac alone, and simulated in ngspice. None of them is a "
        f"transistor figure. They were made by ``make records`` on commit {version}, which runs the model bench at "
        "the five corners and then scripts/records.py. A figure outside the specification's limit is marked as a miss "
        "and kept.",
        "",
        "Fitted parameters",
        "-----------------",
        "",
    ]
    lines += table(
        ["Corner", "tz (kOhm)", "fn (MHz)", "zeta", "fp (MHz)", "swing (V)", "offset (V)", "step (mV)", "half (mV)",
         "white (nV/rtHz)", "flicker (V^2)"],
        [[corner, f"{v['tz'] / 1e3:.3f}", f"{v['fn'] / 1e6:.1f}", f"{v['zeta']:.3f}", f"{v['fp'] / 1e6:.1f}",
          f"{v['swing']:.3f}", f"{v['offset']:.4f}", f"{1e3 * v['step']:.2f}", f"{1e3 * v['half_step']:.2f}",
          f"{1e9 * math.sqrt(v['noise_white']):.0f}", f"{v['noise_flicker']:.3g}"] for corner, v in fits.items()],
    )

    lines += [
        "Linearity, 1 to 100 uA",
        "----------------------",
        "",
        "A train of 300 ns pulses with 2 ns edges into 30 pF, each settled step held against the 1 uA pulse's "
        "transimpedance. The specification's stretch row asks for 3 % up to 50 uA at tt, on the schematic; the model "
        "limits the output with the knee fitted to the core's DC transfer, so the record shows where that knee sits.",
        "",
    ]
    header = ["Corner"] + [f"{peak} uA (%)" for peak in PULSES_UA[1:]]
    rows = []
    for corner, errors in linearities.items():
        rows.append([corner] + [fixed(errors[peak]) for peak in PULSES_UA[1:]])
    lines += table(header, rows)
    for corner, errors in linearities.items():
        up_to_50 = max(abs(errors[peak]) for peak in PULSES_UA[1:] if peak <= 50)
        if up_to_50 > limits["linearity"]:
            held = "a miss, kept" if corner == "tt" else "the row is stated at tt only, so this is recorded, not judged"
            lines.append(f"- {corner}: {up_to_50:.2f} % up to 50 uA on the model, over the stretch row's "
                         f"{limits['linearity']:g} % ({held}).")
    lines.append("")

    lines += [
        "Pulse response",
        "--------------",
        "",
        "Rise (10 to 90 %) and overshoot of the 1 uA and 20 uA pulses of the same train. The model is fitted to the "
        "core's small-signal response, so both pulses rise alike on it. The specification's rows hold the 20 uA "
        "pulse on the extracted core, which rises faster than its small-signal response (design review, finding 27), "
        "so these figures describe the model and are not held to the rows' limits.",
        "",
    ]
    lines += table(
        ["Corner", "1 uA rise (ns)", "1 uA overshoot (%)", "20 uA rise (ns)", "20 uA overshoot (%)"],
        [[corner, fixed(record[1][0]), fixed(record[1][1]), fixed(record[20][0]), fixed(record[20][1])]
         for corner, record in pulses.items()],
    )

    lines += [
        "Output noise spectrum, 1 kHz to 1 GHz",
        "-------------------------------------",
        "",
        "The model's .noise at out, with 30 pF at in and 1 pF at out. Densities in nV/rtHz.",
        "",
    ]
    header = ["Corner"] + [frequency_name(f) for f in SPECTRUM_POINTS] + ["1 kHz to 500 MHz (mV)", "1 kHz to 1 GHz (mV)"]
    rows = []
    for corner, record in spectra.items():
        rows.append([corner] + [f"{1e9 * record['density'][f]:.3g}" for f in SPECTRUM_POINTS]
                    + [f"{1e3 * record['total_500m']:.3f}", f"{1e3 * record['total_1g']:.3f}"])
    lines += table(header, rows)
    for corner, record in spectra.items():
        if 1e3 * record["total_500m"] > limits["noise"]:
            lines.append(f"- {corner}: {1e3 * record['total_500m']:.3f} mV rms on the model, over the "
                         f"{limits['noise']:g} mV limit (a miss, kept).")
    lines.append("")

    lines += [
        "Calibration over every code",
        "---------------------------",
        "",
        "The search logic in d_cosim trims the model at each corner's supply, three times for every code from 0 to 63 "
        "(untrimmed offsets 0.2, 0.5 and 0.8 of a step from the decision level, set by a DC input current) and "
        "four times beyond the ends. The model's output limit is lifted for these runs, so the input acts as a pure "
        "offset. The residual is out - vref after the half cell, and offsets beyond the ends leave the residual "
        "that the range allows.",
        "",
    ]
    header = ["Corner", "Cases", "Codes reached", "Failed", "Untrimmed offsets (mV)", "Residual in range (mV)",
              "Residual beyond the ends (mV)", "Calibration time (ns)"]
    rows = []
    for corner, results in calibrations.items():
        inside = [r for r in results if r["case"].startswith("code_")]
        beyond = [r for r in results if not r["case"].startswith("code_")]
        failed = [r for r in results if r["failed"]]
        rows.append([
            corner, str(len(results)), f"{len({r['expected'] for r in results})} (0 to 63)", str(len(failed)),
            f"{min(r['untrimmed_mv'] for r in results):.0f} to {max(r['untrimmed_mv'] for r in results):.0f}",
            f"{min(r['residual_mv'] for r in inside):.2f} to {max(r['residual_mv'] for r in inside):.2f}",
            f"{min(r['residual_mv'] for r in beyond):.1f} to {max(r['residual_mv'] for r in beyond):.1f}",
            f"{max(r['time_ns'] for r in results):.0f}",
        ])
    lines += table(header, rows)
    for corner, results in calibrations.items():
        for r in results:
            if r["failed"]:
                lines.append(f"- {corner}, case {r['case']}: {'; '.join(r['problems'])} (a miss, kept).")
            if r["case"].startswith("code_") and abs(r["residual_mv"]) > limits["baseline"]:
                lines.append(f"- {corner}, case {r['case']}: residual {r['residual_mv']:.1f} mV over the "
                             f"{limits['baseline']:g} mV limit (a miss, kept).")
            if r["time_ns"] > limits["calibration"]:
                lines.append(f"- {corner}, case {r['case']}: calibration {r['time_ns']:.0f} ns over the "
                             f"{limits['calibration']:g} ns limit (a miss, kept).")
    lines.append("")

    lines += [
        "Tracking",
        "--------",
        "",
        f"After a search at no dark current, the logic in d_cosim tracks the model at each corner's supply while the "
        f"dark current ramps from 0 to {TRACK_SPAN * 1e6:g} uA in {TRACK_RAMP * 1e6:g} us and back, with "
        f"{TRACK_HOLD * 1e6:g} us held at 0, at the top and at 0 again. The comparator's reference moves by delta, "
        "0.3 of the corner's step, on alternate strobes, as in the logic bench. The largest deviation of out from vref, "
        "either sign, is taken "
        f"from {TRACK_SETTLE * 1e6:g} us after the search to the end of the ramp run, and over the last "
        f"{(TRACK_HOLD - TRACK_SETTLE) * 1e6:g} us of each hold. Level changes are counted in those three windows "
        "at constant current, and a jump is a change of more than one level from one clock edge to the next. Two "
        f"more runs search a level near each end, then set the input current so that code 63 sits {END_BEYOND:g} steps "
        f"below vref, or code 0 {END_BEYOND:g} steps above it (half cell off); their levels are read over the last "
        f"{(END_HOLD - END_SETTLE) * 1e6:g} us. The model's output limit is "
        "lifted as for the calibration (the ramp's input term stays far below the fitted knee).",
        "",
    ]
    header = ["Corner", "delta (mV)", "Levels on the ramp", "Largest deviation on the ramp (mV)",
              "Largest deviation held (mV)", "Level changes held", "Jumps", "Top end: levels, changes",
              "Bottom end: levels, changes"]
    rows = []
    for corner, r in trackings.items():
        ends = [f"{r[end]['levels'][0]} to {r[end]['levels'][1]}, {r[end]['changes']}" for end in ("top", "bottom")]
        rows.append([corner, f"{r['delta_mv']:.2f}", f"{r['ramp_levels'][0]} to {r['ramp_levels'][1]}",
                     f"{r['ramp_error_mv']:.2f}", f"{r['hold_error_mv']:.2f}", str(r["hold_changes"]),
                     str(r["jumps"] + r["top"]["jumps"] + r["bottom"]["jumps"])] + ends)
    lines += table(header, rows)
    misses = []
    for corner, r in trackings.items():
        if r["ramp_error_mv"] > limits["baseline"]:
            misses.append(f"- {corner}: out departs {r['ramp_error_mv']:.1f} mV from vref while tracking, over the "
                          f"{limits['baseline']:g} mV budget (a miss, kept).")
        if r["hold_changes"]:
            misses.append(f"- {corner}: {r['hold_changes']} level changes at constant current (a miss, kept).")
        jumps = r["jumps"] + r["top"]["jumps"] + r["bottom"]["jumps"]
        if jumps:
            misses.append(f"- {corner}: {jumps} jumps of more than one level (a miss, kept).")
        for end, level in (("top", 127), ("bottom", 0)):
            if r[end]["levels"] != (level, level):
                misses.append(f"- {corner}: the {end} run holds levels {r[end]['levels'][0]} to "
                              f"{r[end]['levels'][1]}, not {level} (a miss, kept).")
    lines += misses or ["No miss at any corner."]
    lines.append("")
    return "\n".join(lines)


def fixed(value, digits=2):
    """value to digits decimals, with no minus sign on a printed zero"""
    text = f"{value:.{digits}f}"
    return text[1:] if float(text) == 0 and text.startswith("-") else text


def frequency_name(frequency):
    for unit, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if frequency >= scale:
            return f"{frequency / scale:g} {unit}"
    return f"{frequency:g} Hz"


def spec_limits():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "towpath.limits.toml").read_text())["spec"]}
    return {
        "linearity": rows["linearity"]["max"],
        "noise": rows["output_noise"]["max"],
        "baseline": rows["baseline_error"]["max"],
        "calibration": rows["calibration_time"]["max"],
    }


def main():
    parser = argparse.ArgumentParser(description="Long records on the model at the five corners")
    parser.add_argument("fits", type=Path, help="signoff sim folder of the model bench at the five corners")
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args()

    version = commit()
    supply = supplies()
    limits = spec_limits()
    fits, linearities, pulses, spectra, calibrations, trackings = {}, {}, {}, {}, {}, {}
    with tempfile.TemporaryDirectory(prefix="records_") as work:
        work = Path(work)
        osdi = compile_model(work)
        for corner in CORNERS:
            fits[corner] = parameters(arguments.fits, corner)
            linearities[corner], pulses[corner] = linearity(fits[corner], osdi, work / corner / "linearity")
            spectra[corner] = spectrum(fits[corner], osdi, work / corner / "noise")
            calibrations[corner] = calibration(fits[corner], supply[corner], work / corner / "calibration")
            trackings[corner] = tracking(fits[corner], supply[corner], work / corner / "tracking")
            print(f"{corner}: records made", file=sys.stderr)
    arguments.output.write_text(report(version, fits, linearities, pulses, spectra, calibrations, trackings, limits))


if __name__ == "__main__":
    try:
        main()
    except (RecordError, FitError, LogicError, MeasureError, WaveformError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
