#!/usr/bin/env python3
import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from towpath.figures import FigureError, figures, printed  # noqa: E402

CONFIG = ROOT / "benches" / "crossings.toml"
LIMITS = ROOT / "signoff" / "towpath.limits.toml"
HEADROOM_LIMIT_MV = 50  # every signal-path device above its vdsat at the 20 uA peak


def folders(base, bench, corner):
    found = sorted((base / "spec" / bench).glob(f"{corner}*"))
    found = [f for f in found if f.name == corner or f.name.startswith(corner + "_idark")]
    if not found:
        raise FigureError(f"{base}: no {bench} run at {corner}")
    return found


def limits():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    return {
        "transimpedance": rows["transimpedance"]["min"],
        "function": rows["function"]["min"],
        "rise": rows["rise_time"]["max"],
        "overshoot": rows["overshoot"]["max"],
        "noise": rows["output_noise"]["max"],
        "zeta": (rows["loop_damping"]["min"], rows["loop_damping"]["max"]),
        "phase": rows["postamp_phase_margin"]["min"],
        "baseline": rows["baseline_error"]["max"],
    }


def crossing(base, corner, bound):
    ac = figures(folders(base, "ac", corner)[0])
    pulse = figures(folders(base, "pulse", corner)[0])
    noise = figures(folders(base, "noise", corner)[0])
    stability = figures(folders(base, "stability", corner)[0])
    linearity_folder = folders(base, "linearity", corner)[0]
    linearity = figures(linearity_folder)
    channels = [(folder, figures(folder)) for folder in folders(base, "channel", corner)]

    margins = {name: value for name, value in linearity.items() if name.startswith("margin_")}
    if not margins:
        raise FigureError(f"{linearity_folder}: no headroom margins")
    tightest = min(margins, key=margins.get)
    pulse_tz = min(printed(v, "pulse_tz_dbohm", f) for f, v in channels)
    error = max(printed(v, "baseline_error_mv", f) for f, v in channels)
    codes = sorted(printed(v, "final_code", f) for f, v in channels)

    cells = [
        (printed(ac, "tz_1mhz_dbohm", corner), ">=", bound["transimpedance"], "{:.2f}"),
        (pulse_tz, ">=", bound["function"], "{:.2f}"),
        (printed(pulse, "rise_ns", corner), "<=", bound["rise"], "{:.2f}"),
        (printed(pulse, "overshoot_pct", corner), "<=", bound["overshoot"], "{:.1f}"),
        (printed(noise, "onoise_mv", corner), "<=", bound["noise"], "{:.3f}"),
        (printed(stability, "zeta", corner), "in", bound["zeta"], "{:.3f}"),
        (printed(stability, "postamp_pm_deg", corner), ">=", bound["phase"], "{:.1f}"),
        (error, "<=", bound["baseline"], "{:.2f}"),
        (margins[tightest], ">=", HEADROOM_LIMIT_MV, "{:.0f}"),
    ]
    text, misses = [], 0
    for value, sense, limit, style in cells:
        if sense == ">=":
            ok = value >= limit
        elif sense == "<=":
            ok = value <= limit
        else:
            ok = limit[0] <= value <= limit[1]
        misses += not ok
        text.append(style.format(value) + ("" if ok else " (miss)"))
    text[-1] += f" ({tightest.removeprefix('margin_').removesuffix('_mv')})"
    text.append(" and ".join(f"{code:g}" for code in codes))
    text.append(f"{printed(linearity, 'error_20ua_pct', corner):.2f}")
    return text, misses


def main():
    parser = argparse.ArgumentParser(description="Print the crossings of a make crossings run as an RST table")
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "crossings"))
    arguments = parser.parse_args()

    corners = [corner["name"] for corner in tomllib.loads(CONFIG.read_text())["corner"]]
    bound = limits()
    header = ["Crossing", "Tz 1 MHz (dBohm)", "20 uA pulse (dBohm)", "Rise (ns)", "Overshoot (%)", "Noise (mV)",
              "zeta", "Phase margin (deg)", "Baseline error (mV)", "Least headroom (mV)", "Final codes",
              "20 uA linearity (%)"]
    print(".. list-table::\n   :header-rows: 1\n")
    print("\n".join(("   * - " if i == 0 else "     - ") + name for i, name in enumerate(header)))
    total = 0
    try:
        for corner in corners:
            cells, misses = crossing(Path(arguments.folder), corner, bound)
            total += misses
            print("\n".join(("   * - " if i == 0 else "     - ") + cell for i, cell in enumerate([corner] + cells)))
    except FigureError as error:
        sys.exit(f"crossings_table: {error}")
    print(f"\n{total} misses", file=sys.stderr)


if __name__ == "__main__":
    main()
