import argparse
import datetime
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from towpath.figures import FigureError, figures, printed  # noqa: E402
from towpath.waveform import WaveformError, read  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CONFIG = "signoff/towpath.toml"
BUILD = ROOT / "build" / "plots"
IMAGES = ROOT / "doc" / "img"
DECKS = ROOT / "scripts" / "plotdecks"

AC_CORNERS = ["tt", "ss_hot_low", "ss_cold_low", "ff_cold_low", "ff_hot_high"]
PULSE_CORNERS = ["tt", "ss_hot_low", "ff_hot_high"]
OVERLOAD_CORNERS = ["tt", "ss_cold_low"]
RETURNS = {"200ua": "200 uA", "1ma": "1 mA"}
CODE_PINS = ["v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
COLOURS = {
    "tt": "tab:blue",
    "ss_hot_low": "tab:red",
    "ss_cold_low": "tab:purple",
    "ff_cold_low": "tab:green",
    "ff_hot_high": "tab:orange",
}
ROW = re.compile(r"^row \S+, (met|missed|measured) on ")


class PlotError(Exception):
    pass


# RUNS

def simulate(bench, corners, jobs, at=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", str((BUILD / bench).relative_to(ROOT))]
    if at:
        command += ["--at", at]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # signoff sim also exits non-zero when a limit is missed, and a missed limit still draws
    rows = [line for line in result.stdout.splitlines() if line.startswith("row ")]
    judged = all(ROW.match(line) for line in rows)
    missed = [line for line in rows if ROW.match(line) and ROW.match(line).group(1) == "missed"]
    if result.returncode != 0 and not (judged and missed):
        raise PlotError(f"signoff sim {bench} failed (exit {result.returncode}):\n"
                        f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    for line in missed:
        print(f"  {line}", flush=True)


def run_folder(bench, corner):
    base = BUILD / bench / "spec" / bench
    if (base / corner).is_dir():
        return base / corner
    folders = sorted(base.glob(f"{corner}_*"))
    if len(folders) != 1:
        raise PlotError(f"{base}: expected one run folder for corner {corner}, found {len(folders)}")
    return folders[0]


def netlists(bench):
    # signoff's values.csv says schematic while any cell of the run is, so read the core's netlist itself
    path = BUILD / bench / "netlists" / "core.spice"
    try:
        first = path.read_text().splitlines()[0]
    except (OSError, IndexError) as error:
        raise PlotError(f"{path}: cannot read the core's netlist ({error})") from None
    return "extracted core" if "extracted" in first else "schematic core"


def sweep(bench, corner, control, data):
    """Rerun the bench's own netlist with the lines of a plot deck added at the end of its control block."""
    source = run_folder(bench, corner)
    folder = BUILD / bench / "plot" / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(source / "cells.spice", folder)
    shutil.copy(BUILD / bench / "spice" / ".spiceinit", folder)

    lines = (source / "run.sp").read_text().splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends:
        raise PlotError(f"{source / 'run.sp'}: no control block to extend")
    extra = (DECKS / control).read_text().splitlines()
    (folder / "plot.sp").write_text("\n".join(lines[:ends[-1]] + extra + lines[ends[-1]:]) + "\n")

    with (folder / "plot.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not (folder / data).exists():
        raise PlotError(f"{folder / 'plot.log'}: the plot deck {control} failed (exit {result.returncode})")
    return folder / data


# DRAWING

def new_figure(rows=1, heights=None):
    canvas, axes = plt.subplots(rows, 1, figsize=(8, 5), dpi=100, sharex=True,
                                gridspec_kw={"height_ratios": heights} if heights else None)
    return canvas, axes


def finish(canvas, title, caption, name):
    canvas.suptitle(title, fontsize=12)
    canvas.text(0.01, 0.01, caption, fontsize=7.5, color="0.3")
    canvas.tight_layout(rect=(0, 0.035, 1, 1))
    IMAGES.mkdir(parents=True, exist_ok=True)
    path = IMAGES / name
    canvas.savefig(path, dpi=100)
    plt.close(canvas)
    print(f"{path.relative_to(ROOT)}: {path.stat().st_size // 1024} kB", flush=True)


def caption(bench, corners, label, extra=""):
    return f"Bench {bench} at {', '.join(corners)}{extra}, {netlists(bench)}; {label}"


def bandwidth(frequency, magnitude):
    target = magnitude[0] / math.sqrt(2)
    for index in range(1, len(frequency)):
        if magnitude[index] < target:
            low, high = magnitude[index - 1], magnitude[index]
            share = math.log(low / target) / math.log(low / high)
            return frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
    return None


def engineering(hertz):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if hertz >= scale:
            return f"{hertz / scale:.3g} {unit}"
    return f"{hertz:.3g} Hz"


# PLOTS

def plot_transimpedance(label, jobs):
    simulate("ac", AC_CORNERS, jobs)
    canvas, axis = new_figure()
    for corner in AC_CORNERS:
        folder = run_folder("ac", corner)
        values = figures(folder)
        at_1mhz = printed(values, "tz_1mhz_dbohm", folder)
        waveform = read(sweep("ac", corner, "ac.control", "ac.txt"), required=("tz_ohm",), scale="frequency")
        frequency, magnitude = waveform["frequency"], waveform["tz_ohm"]
        decibels = [20 * math.log10(value) for value in magnitude]

        # The sweep reruns the bench's netlist, so it must agree with the bench's figure at 1 MHz
        nearest = min(range(len(frequency)), key=lambda index: abs(math.log(frequency[index] / 1e6)))
        if abs(frequency[nearest] / 1e6 - 1) > 1e-6 or abs(decibels[nearest] - at_1mhz) > 0.01:
            raise PlotError(f"ac {corner}: sweep gives {decibels[nearest]:.3f} dBOhm at "
                            f"{frequency[nearest]:.4g} Hz, the bench {at_1mhz:.3f} dBOhm at 1 MHz")

        corner_bandwidth = bandwidth(frequency, magnitude)
        reach = f"-3 dB at {engineering(corner_bandwidth)}" if corner_bandwidth else "no -3 dB point below 1 GHz"
        axis.semilogx(frequency, decibels, color=COLOURS[corner],
                      label=f"{corner}, code {int(printed(values, 'code', folder))}: "
                            f"{at_1mhz:.2f} dBOhm at 1 MHz, {reach}")
    axis.axvline(1e6, color="0.6", linestyle=":", linewidth=1)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Transimpedance (dBOhm)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    finish(canvas, "Channel transimpedance at the calibrated code, 30 pF detector",
           caption("ac", AC_CORNERS, label), "transimpedance.png")


def plot_pulse(label, jobs):
    simulate("pulse", PULSE_CORNERS, jobs)
    canvas, (upper, lower) = new_figure(2, [3, 1])
    for corner in PULSE_CORNERS:
        folder = run_folder("pulse", corner)
        values = figures(folder)
        waveform = read(folder / "pulse.txt", required=("v(out)", "i(vsipm)"))
        nanoseconds = [value * 1e9 for value in waveform.time]
        pulse_ua = printed(values, "pulse_ua", folder)
        upper.plot(nanoseconds, waveform["v(out)"], color=COLOURS[corner],
                   label=f"{corner}, code {int(printed(values, 'code', folder))}: "
                         f"rise {printed(values, 'rise_ns', folder):.2f} ns, "
                         f"overshoot {printed(values, 'overshoot_pct', folder):.1f} %")
        if corner == "tt":
            lower.plot(nanoseconds, [value * 1e6 for value in waveform["i(vsipm)"]], color="0.3")
    upper.set_ylabel("out (V)")
    upper.legend(fontsize=8, loc="center")
    lower.set_ylabel("SiPM (uA)")
    lower.set_xlabel("Time (ns)")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    finish(canvas, f"Response to a {pulse_ua:g} uA pulse with 2 ns edges, 30 pF detector",
           caption("pulse", PULSE_CORNERS, label), "pulse_response.png")


def plot_noise(label, jobs):
    simulate("noise", ["tt"], jobs)
    folder = run_folder("noise", "tt")
    values = figures(folder)
    waveform = read(sweep("noise", "tt", "noise.control", "noise.txt"),
                    required=("onoise_spectrum",), scale="frequency")
    frequency, density = waveform["frequency"], waveform["onoise_spectrum"]
    onoise_mv = printed(values, "onoise_mv", folder)

    # The spectrum is the bench's own analysis, so its integral must give the bench's total
    power = sum((frequency[index + 1] - frequency[index]) * (density[index] ** 2 + density[index + 1] ** 2) / 2
                for index in range(len(frequency) - 1))
    if abs(1e3 * math.sqrt(power) / onoise_mv - 1) > 0.02:
        raise PlotError(f"noise tt: the spectrum integrates to {1e3 * math.sqrt(power):.4f} mV rms, "
                        f"the bench prints {onoise_mv:.4f} mV")

    canvas, axis = new_figure()
    axis.loglog(frequency, [value * 1e9 for value in density], color=COLOURS["tt"],
                label=f"tt, code {int(printed(values, 'code', folder))}: {onoise_mv:.3f} mV rms "
                      f"from {engineering(frequency[0])} to {engineering(frequency[-1])}")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise (nV/sqrt(Hz))")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    finish(canvas, "Output noise density at the calibrated code, 30 pF detector",
           caption("noise", ["tt"], label), "output_noise.png")


def plot_calibration(label, jobs):
    simulate("channel", ["tt"], jobs, at="idark=0")
    folder = run_folder("channel", "tt")
    values = figures(folder)
    waveform = read(folder / "channel.txt",
                    required=("v(vdd)", "v(out)", "v(vref)", "v(done)", "v(half)", *CODE_PINS))
    microseconds = [value * 1e6 for value in waveform.time]

    # Code pins read as set above half the final supply
    threshold = waveform["v(vdd)"][-1] / 2
    pins = [waveform[name] for name in CODE_PINS]
    codes = []
    for index in range(len(microseconds)):
        code = sum(1 << (5 - bit) for bit, pin in enumerate(pins) if pin[index] > threshold)
        codes.append(code + (0.5 if waveform["v(half)"][index] > threshold else 0))

    canvas, (upper, lower) = new_figure(2, [2, 1])
    upper.plot(microseconds, waveform["v(vdd)"], color="0.5", label="vdd")
    upper.plot(microseconds, waveform["v(done)"], color="tab:green", label="done")
    upper.plot(microseconds, waveform["v(vref)"], color="tab:orange", linestyle="--", label="vref")
    upper.plot(microseconds, waveform["v(out)"], color=COLOURS["tt"], label="out")
    upper.set_ylabel("Voltage (V)")
    upper.legend(fontsize=8, loc="lower right", ncol=4)
    lower.step(microseconds, codes, where="post", color="tab:purple")
    lower.set_ylabel("Code")
    lower.set_xlabel("Time (us)")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    lower.text(0.01, 0.9, f"final code {printed(values, 'final_code', folder):g}, "
                          f"calibration {printed(values, 'cal_time_ns', folder):.0f} ns, "
                          f"baseline error {printed(values, 'baseline_error_mv', folder):.2f} mV, "
                          f"pulse {printed(values, 'pulse_tz_dbohm', folder):.2f} dBOhm",
               transform=lower.transAxes, fontsize=8, verticalalignment="top")
    finish(canvas, f"Power-up calibration and a {printed(values, 'pulse_ua', folder):g} uA pulse, whole channel",
           caption("channel", ["tt"], label, extra=", idark 0"), "calibration.png")


def plot_overload(label, jobs):
    simulate("overload", OVERLOAD_CORNERS, jobs)
    canvas, axes = new_figure(2)
    for axis, (strength, name) in zip(axes, RETURNS.items()):
        for corner in OVERLOAD_CORNERS:
            folder = run_folder("overload", corner)
            values = figures(folder)
            waveform = read(folder / f"overload_{strength}.txt", required=("v(out)",))
            axis.plot([value * 1e9 for value in waveform.time], waveform["v(out)"], color=COLOURS[corner],
                      label=f"{corner}: recovery {printed(values, f'recovery_{strength}_ns', folder):.0f} ns, "
                            f"departure {printed(values, f'departure_{strength}_mv', folder):.0f} mV")
        axis.set_ylabel(f"out, {name} (V)")
        axis.legend(fontsize=8, loc="upper right")
        axis.grid(True, alpha=0.3)
        axis.set_xlim(0, 700)
    axes[-1].set_xlabel("Time (ns)")
    finish(canvas, "Returns of 10 ns from 50 ns, then 2 uA probes at 212 and 612 ns",
           caption("overload", OVERLOAD_CORNERS, label), "overload_response.png")


PLOTS = {
    "transimpedance": plot_transimpedance,
    "pulse": plot_pulse,
    "noise": plot_noise,
    "calibration": plot_calibration,
    "overload": plot_overload,
}


def default_label():
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches", "rtl", "signoff"],
                             cwd=ROOT, capture_output=True, text=True)
    if commit.returncode == 0 and changes.returncode == 0 and not changes.stdout.strip():
        return f"signoff sim, {today}, commit {commit.stdout.strip()}"
    return f"signoff sim, {today}, working tree"


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots into doc/img from fresh bench runs.")
    parser.add_argument("plots", nargs="*", help=f"which plots, of {', '.join(PLOTS)} (default all)")
    parser.add_argument("--run", help="the runs' origin for the captions, for example "
                                      "'signoff sim, 2026-12-24, commit 1a2b3c4' (default: today, "
                                      "and the commit if circuits, benches, rtl and signoff are clean)")
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=[1, 2], help="simulations at once")
    arguments = parser.parse_args()

    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {' '.join(unknown)}; plots are {' '.join(PLOTS)}")

    label = arguments.run or default_label()
    failed = []
    for name in arguments.plots or list(PLOTS):
        try:
            PLOTS[name](label, arguments.jobs)
        except (PlotError, FigureError, WaveformError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: not drawn: {' '.join(failed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
