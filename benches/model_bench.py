import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from towpath.model_fit import (  # noqa: E402
    FitError,
    baseline,
    compile_model,
    fit_line,
    fit_noise,
    fit_response,
    fit_swing,
    line_deviation,
    read_log,
    read_response,
    read_sweep,
    series_load,
    shunt_capacitance,
)
from towpath.waveform import WaveformError, run_folder  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "circuits" / "channel.spice"

REFERENCE = 1.1  # V, the fixture's vref
PROBE = 1e6      # Hz, where the transimpedances and the load admittances are taken
CODES = (0, 1, 2, 4, 8, 16, 31, 32, 63)  # as swept in benches/model_blocks.sp
WIRES = {"in": "wire_in", "tia_out": "wire_tia_out", "out": "wire_out"}
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class BenchError(Exception):
    pass


# CHANNEL FILE

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"{text} is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def channel_wires(text):
    """Wire capacitors of channel_rest on the nets that the fit loads."""
    inside = False
    wires = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == "channel_rest"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c") and len(fields) >= 4:
            nodes = {fields[1], fields[2]}
            for net in WIRES:
                if nodes == {net, "vss"}:
                    wires[WIRES[net]] = wires.get(WIRES[net], 0.0) + spice_number(fields[3])
    missing = [name for name in WIRES.values() if name not in wires]
    if missing:
        raise BenchError(f"{CHANNEL}: no wire capacitor for {' '.join(missing)} in channel_rest")
    return wires


def without_includes(text):
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")) + "\n"


# SIMULATIONS

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set (run the bench through signoff)")
    return value


def simulate(deck, folder, required):
    text = (ROOT / "benches" / f"{deck}.sp").read_text()
    for token, value in (
        ("$SIGNOFF_HEADER", environment("SIGNOFF_HEADER")),
        ("$SIGNOFF_NETLIST", environment("SIGNOFF_NETLIST")),
        ("$SIGNOFF_DIR", str(folder)),
        ("$ROOT", str(ROOT)),
    ):
        text = text.replace(token, value)
    (folder / f"{deck}.sp").write_text(text)

    log = folder / f"{deck}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    return read_log(log, required)


def write_parameters(path, values):
    path.write_text("".join(f".param {name}={value:.9g}\n" for name, value in values.items()))


def decibels(value):
    if not (value > 0 and math.isfinite(value)):
        raise BenchError(f"transimpedance {value:.4g} ohm has no decibel value")
    return 20 * math.log10(value)


# BENCH

def main():
    folder = run_folder()
    channel_text = CHANNEL.read_text()
    wires = channel_wires(channel_text)
    (folder / "channel.spice").write_text(without_includes(channel_text))

    # Core trimmed by the bench current, and its DC transfers
    trim = simulate("model_core_dc", folder, ("itrim_a", "out_v", "tia_out_v", "dac_ref_a"))
    if abs(trim["out_v"] - REFERENCE) > 5e-3:
        raise BenchError(f"core trimmed to {trim['out_v']:.4f} V, not {REFERENCE} V")
    write_parameters(folder / "model_levels.spice", {
        "tia_out_level": trim["tia_out_v"],
        "dac_ref_current": -trim["dac_ref_a"],
        "trim_current": trim["itrim_a"],
    })
    currents, (outputs,) = read_sweep(folder / "core_trim_transfer.txt", ("v(out)",), "i-sweep")
    intercept, slope = fit_line(currents, outputs)
    currents, (outputs,) = read_sweep(folder / "core_input_transfer.txt", ("v(out)",), "i-sweep")

    # DAC line and the loads of the dac and comparator
    names = [f"dac_{kind}_{code}" for code in CODES for kind in ("current", "g", "b")]
    blocks = simulate("model_blocks", folder, ["comparator_g", "comparator_b", "dac_current_half"] + names)
    dac_currents = [blocks[f"dac_current_{code}"] for code in CODES]
    dac_offset, dac_step = fit_line(CODES, dac_currents)
    worst_index, deviation = line_deviation(CODES, dac_currents, dac_offset, dac_step)
    dac_half = blocks["dac_current_half"] - blocks["dac_current_0"]
    code = min(max((trim["itrim_a"] - dac_offset) / dac_step, 0), 63)
    capacitances = [shunt_capacitance(complex(blocks[f"dac_g_{c}"], blocks[f"dac_b_{c}"]), PROBE) for c in CODES]
    capacitance_offset, capacitance_step = fit_line(CODES, capacitances)
    dac_capacitance = capacitance_offset + capacitance_step * code
    comparator_resistance, comparator_capacitance = series_load(
        complex(blocks["comparator_g"], blocks["comparator_b"]), PROBE
    )
    write_parameters(folder / "model_loads.spice", {
        **wires,
        "dac_capacitance": dac_capacitance,
        "comparator_resistance": comparator_resistance,
        "comparator_capacitance": comparator_capacitance,
    })

    # Core loaded as in the channel: response, noise and output limit
    core = simulate("model_core_ac", folder, ("out_v", "onoise_v"))
    response = fit_response(*read_response(folder / "core_response.txt"))
    frequencies, (densities,) = read_sweep(folder / "core_noise.txt", ("onoise_spectrum",), "frequency")
    noise = fit_noise(response, frequencies, densities, core["onoise_v"])
    swing, swing_error = fit_swing(currents, outputs, response.tz)
    level = baseline(slope, intercept, dac_offset, dac_step, dac_half)

    parameters = {
        "tz": response.tz,
        "fn": response.fn,
        "zeta": response.zeta,
        "fp": response.fp,
        "swing": swing,
        "offset": level.offset,
        "step": level.step,
        "half_step": level.half_step,
        "noise_white": noise.white,
        "noise_flicker": noise.flicker,
    }
    corner = environment("SIGNOFF_CORNER")
    (folder / "model_params.json").write_text(json.dumps({"corner": corner, **parameters}, indent=2) + "\n")

    # Model in the channel's loading, and the channel on transistors
    card = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    (folder / "model_card.spice").write_text(
        f".param vdd={environment('SIGNOFF_VDD')}\n.temp {environment('SIGNOFF_TEMP')}\n"
        f".model towpath_fit towpath_channel {card}\n"
    )
    compile_model(folder)
    model = simulate("model_behaviour", folder, ("tz_ohm", "onoise_v", "code"))
    transistors = simulate("model_channel", folder, ("tz_ohm", "code"))

    model_dbohm = decibels(model["tz_ohm"])
    transistors_dbohm = decibels(transistors["tz_ohm"])
    return {
        "tz_error_db": abs(model_dbohm - transistors_dbohm),
        "tz_model_dbohm": model_dbohm,
        "tz_transistors_dbohm": transistors_dbohm,
        "tz_ohm": response.tz,
        "fn_mhz": response.fn / 1e6,
        "zeta": response.zeta,
        "fp_mhz": response.fp / 1e6,
        "delay_ns": 1e9 * response.delay,
        "fit_error_pct": 100 * response.error,
        "swing_v": swing,
        "swing_error_mv": 1e3 * swing_error,
        "offset_v": level.offset,
        "step_mv": 1e3 * level.step,
        "half_step_mv": 1e3 * level.half_step,
        "noise_white": noise.white,
        "noise_flicker": noise.flicker,
        "onoise_core_mv": 1e3 * core["onoise_v"],
        "onoise_model_mv": 1e3 * model["onoise_v"],
        "trim_current_ua": 1e6 * trim["itrim_a"],
        "dac_step_ua": 1e6 * dac_step,
        "dac_half_ua": 1e6 * dac_half,
        "dac_line_error_lsb": abs(deviation) / dac_step,
        "dac_line_error_code": CODES[worst_index],
        "dac_capacitance_ff": 1e15 * dac_capacitance,
        "comparator_resistance_kohm": comparator_resistance / 1e3,
        "comparator_capacitance_pf": 1e12 * comparator_capacitance,
        "code_model": model["code"],
        "code_transistors": transistors["code"],
    }


if __name__ == "__main__":
    try:
        figures = main()
    except (BenchError, FitError, WaveformError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
