import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from towpath.figures import FigureError, figures, printed  # noqa: E402

LIMITS = ROOT / "signoff" / "towpath.limits.toml"
OWN_ROWS = ROOT / "signoff" / "towpath.toml"
# Rows stated on the extracted core, printed as extracted / schematic when a schematic run is given
SIDE_BY_SIDE = ("transimpedance", "rise_time", "overshoot", "output_noise", "loop_damping", "postamp_phase_margin")
VALUES = ROOT / "build" / "signoff" / "towpath" / "spec" / "values.csv"
MODEL_RUNS = ROOT / "build" / "signoff" / "towpath" / "spec" / "model"
# Rows that the model bench also gives a figure for, with the figure's name
MODEL_FIGURES = {"transimpedance": "tz_model_dbohm", "output_noise": "onoise_model_mv"}
# Where each row's figure comes from
SOURCES = {
    "function_typical": "channel, extracted core",
    "function": "channel, extracted core",
    "transimpedance": "extracted core / schematic / model",
    "baseline_error": "channel, extracted core",
    "baseline_error_mismatch": "channel, extracted core",
    "baseline_untrimmed": "channel, extracted core",
    "baseline_untrimmed_sigma": "channel, extracted core",
    "trim_range": "channel, extracted core",
    "calibration_time": "channel, extracted core",
    "rise_time": "extracted core / schematic",
    "overshoot": "extracted core / schematic",
    "output_noise": "extracted core / schematic / model",
    "supply_current": "channel, extracted core, vdd pin alone",
    "supply_current_trimmed": "channel, extracted core, vdd pin alone",
    "model_agreement": "model against extracted core",
    "model_dac_line": "model fit, schematic dac",
    "supply_gain_1mhz": "channel, extracted core",
    "supply_gain_10mhz": "channel, extracted core",
    "supply_gain_100mhz": "channel, extracted core",
    "linearity": "schematic",
    "loop_damping": "extracted core / schematic",
    "postamp_phase_margin": "extracted core / schematic",
    "startup": "channel, extracted core, 1 us supply ramp",
    "logic_bench": "RTL in d_cosim around the model",
    "logic_cases": "RTL in d_cosim around the model",
    "logic_reset": "RTL in Icarus",
    "flow_violations": "routed search logic",
    "setup_slack_slow": "routed search logic",
    "hold_slack_slow": "routed search logic",
    "setup_slack_fast": "routed search logic",
    "hold_slack_fast": "routed search logic",
    "overload_recovery": "extracted core",
    "overload_departure": "extracted core",
    "overload_clamp_leak": "schematic core blocks",
    "tracking_time": "channel with track, extracted core",
    "tracking_error": "channel with track, extracted core",
    "baseline_wander": "channel with track, extracted core",
    "strobe_kick": "channel with track, extracted core",
    "vref_current": "channel with track, extracted core",
}


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        text = "no limit"
    return text + (", stretch" if row.get("stretch") else "")


def worst(row, values):
    # A row with a limit shows its value nearest to failing, and a row without one shows its range
    if "max" in row and "min" in row:
        middle = (row["max"] + row["min"]) / 2
        return [max(values, key=lambda value: abs(value - middle))]
    if "max" in row:
        return [max(values)]
    if "min" in row:
        return [min(values)]
    return sorted(set([min(values), max(values)]))


def read_values(path, corners):
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        sys.exit(f"results_table: {error}")
    found = defaultdict(lambda: defaultdict(list))
    for record in records:
        corner = record["where"].split()[0].rstrip(",")
        if corner not in corners:
            sys.exit(f"results_table: unknown corner in {record}")
        try:
            found[record["row"]][corner].append(float(record["value"]))
        except ValueError:
            sys.exit(f"results_table: unparsed value in {record}")
    return found


def main():
    parser = argparse.ArgumentParser(description="Print the specification rows of a signoff run as a table by corner")
    parser.add_argument("values", nargs="?", default=str(VALUES), help="values.csv of a signoff run")
    parser.add_argument("--schematic", help="values.csv of a schematic run, printed beside the rows that it holds")
    parser.add_argument("--model", default=str(MODEL_RUNS), help="run folders of the model bench, one a corner")
    arguments = parser.parse_args()

    limits = tomllib.loads(LIMITS.read_text())
    rows = limits["spec"] + tomllib.loads(OWN_ROWS.read_text()).get("spec", [])
    corners = [corner["name"] for corner in limits["corner"]]
    found = read_values(arguments.values, corners)
    schematic = read_values(arguments.schematic, corners) if arguments.schematic else {}
    try:
        model = {corner: figures(Path(arguments.model) / corner) for corner in corners}
    except FigureError as error:
        sys.exit(f"results_table: {error}")

    print("| Row | Source | Limit | " + " | ".join(corners) + " |")
    print("|---|---|---|" + "---|" * len(corners))
    for row in rows:
        cells = []
        for corner in corners:
            values = found.get(row["name"], {}).get(corner)
            if values:
                text = " to ".join(f"{value:.4g}" for value in worst(row, values))
                beside = schematic.get(row["name"], {}).get(corner) if row["name"] in SIDE_BY_SIDE else None
                if beside:
                    text += " / " + " to ".join(f"{value:.4g}" for value in worst(row, beside))
                if row["name"] in MODEL_FIGURES:
                    try:
                        text += " / " + f"{printed(model[corner], MODEL_FIGURES[row['name']], corner):.4g}"
                    except FigureError as error:
                        sys.exit(f"results_table: {error}")
                cells.append(text)
            elif row["name"] not in found:
                cells.append("not built")
            elif "corners" in row and corner not in row["corners"]:
                cells.append("not held here")
            elif "samples" in row:
                cells.append("tt only")
            else:
                cells.append("no value")
        if row["name"] not in SOURCES:
            sys.exit(f"results_table: no source named for row {row['name']}")
        source = SOURCES[row["name"]]
        if not arguments.schematic:
            source = source.replace(" / schematic", "")
        print(f"| {row['name']} | {source} | {limit_text(row)} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
