#!/usr/bin/env python3
import argparse
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from towpath.figures import FigureError, figures, printed  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "towpath" / "spec"
LAST_CODE = 63
DARK = (("0.0", "0 uA"), ("5e-06", "5 uA"))


def samples(runs, corner, dark):
    folders = sorted((runs / "channel").glob(f"{corner}_idark_{dark}_sample_*"))
    return [figures(folder) for folder in folders], folders


def main():
    parser = argparse.ArgumentParser(description="Print the trim coverage of a signoff run: untrimmed baseline, "
                                     "its spread, the trim range and the final codes with their margins in sigma")
    parser.add_argument("runs", nargs="?", default=str(RUNS), help="the spec folder of a signoff run")
    arguments = parser.parse_args()
    runs = Path(arguments.runs)

    corners = sorted({folder.name for folder in (runs / "ac").iterdir() if folder.is_dir()})
    if not corners:
        sys.exit(f"trim_table: no ac runs in {runs}")
    print("| Corner | Dark | Untrimmed (mV) | Sigma (mV) | Trim range (mV) | Step near the code (mV) | Final code | "
          "Codes over the mismatch run | Sigma (codes) | Margin to 0 | Margin to 63 |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    try:
        for corner in corners:
            trim_range = printed(figures(runs / "ac" / corner), "trim_range_mv", corner)
            # The trim range is clipped at the low codes where the post-amplifier runs out of input range, so
            # the step is the model bench's, the dac's fitted step times the core's slope near the code
            step = printed(figures(runs / "model" / corner), "step_mv", corner)
            for dark, label in DARK:
                nominal_folder = runs / "channel" / f"{corner}_idark_{dark}"
                nominal = figures(nominal_folder)
                code = printed(nominal, "final_code", nominal_folder)
                untrimmed = printed(nominal, "baseline_untrimmed_mv", nominal_folder)
                drawn, folders = samples(runs, corner, dark)
                if len(drawn) < 2:
                    print(f"| {corner} | {label} | {untrimmed:.1f} | no mismatch run | {trim_range:.0f} | "
                          f"{step:.2f} | {code:g} | | | | |")
                    continue
                codes = [printed(values, "final_code", folder) for values, folder in zip(drawn, folders)]
                spread = statistics.stdev(printed(values, "baseline_untrimmed_mv", folder)
                                          for values, folder in zip(drawn, folders))
                # The untrimmed spread in codes, or the spread of the final codes where that is wider
                # (at ss_cold_low the untrimmed level sits below the post-amplifier's input range)
                sigma = max(spread / step, statistics.stdev(codes))
                print(f"| {corner} | {label} | {untrimmed:.1f} | {spread:.1f} | {trim_range:.0f} | {step:.2f} | "
                      f"{code:g} | {min(codes):g} to {max(codes):g} | {sigma:.2f} | "
                      f"{min(codes) / sigma:.1f} | {(LAST_CODE - max(codes)) / sigma:.1f} |")
    except (FigureError, OSError) as error:
        sys.exit(f"trim_table: {error}")


if __name__ == "__main__":
    main()
