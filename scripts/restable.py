#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "tables" / "res" / "res_high_po.csv"
DEVICE = "sky130_fd_pr__res_high_po_"
MULTIPLIERS = {"": 1.0, "k": 1e3, "K": 1e3, "M": 1e6, "meg": 1e6, "Meg": 1e6}


class TableError(Exception):
    pass


def load(table=TABLE):
    table = Path(table)
    if not table.is_file():
        raise TableError(f"no table {table} (run make tables)")
    with open(table) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    fits = {}
    for row in csv.DictReader(lines):
        key = (row["width"], row["corner"], float(row["temp_c"]))
        fits[key] = (float(row["sheet_ohm_per_um"]), float(row["ends_ohm"]))
    if not fits:
        raise TableError(f"{table.name} holds no rows")
    return fits


def width_label(width):
    if isinstance(width, (int, float)):
        return f"{width:.2f}".replace(".", "p")
    return str(width).removeprefix(DEVICE)


def coefficients(width, corner="typical", temp=27, table=TABLE):
    fits = load(table)
    label = width_label(width)
    widths = sorted({key[0] for key in fits})
    if label not in widths:
        raise TableError(f"unknown width {width}; widths: {', '.join(widths)}")
    corners = sorted({key[1] for key in fits})
    if corner not in corners:
        raise TableError(f"unknown corner {corner}; corners: {', '.join(corners)}")
    temperatures = sorted({key[2] for key in fits})
    match = [t for t in temperatures if math.isclose(t, temp)]
    if not match:
        raise TableError(f"{temp:g} C is not tabulated; temperatures: {', '.join(f'{t:g}' for t in temperatures)} C")
    return fits[label, corner, match[0]]


def resistance(width, length, corner="typical", temp=27, table=TABLE):
    if length <= 0:
        raise TableError(f"length {length:g} um is not positive")
    sheet, ends = coefficients(width, corner, temp, table)
    return sheet * length + ends


def length_for(width, ohms, corner="typical", temp=27, table=TABLE):
    sheet, ends = coefficients(width, corner, temp, table)
    if ohms <= ends:
        raise TableError(f"{ohms:g} Ohm is no more than the ends of the {width_label(width)} bar, {ends:.0f} Ohm")
    return (ohms - ends) / sheet


def parse_ohms(text):
    found = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*(k|K|M|meg|Meg)?(?:\s*[oO]hms?)?", text.strip())
    if not found:
        raise argparse.ArgumentTypeError(f"cannot read {text!r} as a resistance, for example 20k or 860")
    return float(found.group(1)) * MULTIPLIERS[found.group(2) or ""]


def format_ohms(ohms):
    for scale, unit in ((1e6, "MOhm"), (1e3, "kOhm")):
        if ohms >= scale:
            return f"{ohms / scale:.4g} {unit}"
    return f"{ohms:.4g} Ohm"


def spread(width, length, target=None):
    fits = load()
    label = width_label(width)
    corners = list(dict.fromkeys(key[1] for key in fits))
    temperatures = sorted({key[2] for key in fits})
    lines = ["corner  " + "".join(f"{t:>22g} C" for t in temperatures)]
    for corner in corners:
        cells = []
        for temperature in temperatures:
            value = resistance(label, length, corner, temperature)
            cell = format_ohms(value)
            if target:
                cell += f" ({(value / target - 1) * 100:+.1f} %)"
            cells.append(f"{cell:>24}")
        lines.append(f"{corner:<8}" + "".join(cells))
    return lines


def main():
    parser = argparse.ArgumentParser(description="Size or read a sky130_fd_pr__res_high_po bar from tables/res.")
    parser.add_argument("width", help="0p35, 0p69, 1p41, 2p85 or 5p73")
    parser.add_argument("ohms", nargs="?", type=parse_ohms, help="wanted value at typical 27 C, for example 20k")
    parser.add_argument("--length", type=float, help="length in um, to print what the bar draws")
    args = parser.parse_args()
    if (args.ohms is None) == (args.length is None):
        parser.error("give either a value or --length")

    try:
        if args.length is None:
            length = length_for(args.width, args.ohms)
            print(f"{DEVICE}{width_label(args.width)}: l = {length:.3f} um for {format_ohms(args.ohms)} at typical 27 C")
        else:
            length = args.length
            print(f"{DEVICE}{width_label(args.width)}, l = {length:g} um")
        for line in spread(args.width, length, args.ohms):
            print(line)
    except TableError as error:
        print(f"restable: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
