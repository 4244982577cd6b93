#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from pathlib import Path

TABLES = Path(__file__).resolve().parent.parent / "tables" / "gmid"
LOG_COLUMNS = ("id_w_ua_per_um", "ft_ghz")


class TableError(Exception):
    pass


def load(device, corner):
    device = device.removeprefix("sky130_fd_pr__")
    path = TABLES / f"{device}_{corner}.csv"
    if not path.is_file():
        known = sorted(p.stem for p in TABLES.glob("*.csv"))
        raise TableError(f"no table {path.name} (run make tables); tables: {', '.join(known) or 'none'}")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise TableError(f"{path.name} holds no rows")
    return [{key: float(value) for key, value in row.items()} for row in rows]


def select(rows, length, vds):
    lengths = sorted({row["l_um"] for row in rows})
    if not any(math.isclose(length, value) for value in lengths):
        raise TableError(f"L {length:g} um is not tabulated; lengths: {', '.join(f'{v:g}' for v in lengths)}")
    drains = sorted({row["vds_v"] for row in rows})
    if vds is None:
        vds = max(drains)
    if not any(math.isclose(vds, value) for value in drains):
        raise TableError(f"Vds {vds:g} V is not tabulated; Vds points: {', '.join(f'{v:g}' for v in drains)}")
    chosen = [r for r in rows if math.isclose(r["l_um"], length) and math.isclose(r["vds_v"], vds)]
    return sorted(chosen, key=lambda row: row["vgs_v"]), vds


def interpolate(low, high, fraction):
    point = {}
    for key in low:
        a, b = low[key], high[key]
        if key in LOG_COLUMNS and a > 0 and b > 0:
            point[key] = math.exp(math.log(a) + fraction * (math.log(b) - math.log(a)))
        else:
            point[key] = a + fraction * (b - a)
    return point


def at_gmid(curve, gmid):
    # Only the branch above the gm/ID peak is single-valued; leakage bends the curve below it
    peak = max(range(len(curve)), key=lambda i: curve[i]["gm_id_per_v"])
    branch = curve[peak:]
    highest, lowest = branch[0]["gm_id_per_v"], branch[-1]["gm_id_per_v"]
    if not lowest <= gmid <= highest:
        raise TableError(f"gm/ID {gmid:g} is outside the table's {lowest:.3g} to {highest:.3g} /V")
    for low, high in zip(branch, branch[1:]):
        if high["gm_id_per_v"] <= gmid <= low["gm_id_per_v"]:
            span = low["gm_id_per_v"] - high["gm_id_per_v"]
            fraction = 0.0 if span == 0 else (low["gm_id_per_v"] - gmid) / span
            return interpolate(low, high, fraction)
    raise TableError(f"gm/ID {gmid:g} not bracketed")


def at_vgs(curve, vgs):
    if not curve[0]["vgs_v"] <= vgs <= curve[-1]["vgs_v"]:
        raise TableError(f"Vgs {vgs:g} V is outside the table's {curve[0]['vgs_v']:g} to {curve[-1]['vgs_v']:g} V")
    for low, high in zip(curve, curve[1:]):
        if low["vgs_v"] <= vgs <= high["vgs_v"]:
            return interpolate(low, high, (vgs - low["vgs_v"]) / (high["vgs_v"] - low["vgs_v"]))
    raise TableError(f"Vgs {vgs:g} V not bracketed")


def lookup(device, corner, length, gmid=None, vgs=None, vds=None):
    curve, vds = select(load(device, corner), length, vds)
    point = at_gmid(curve, gmid) if gmid is not None else at_vgs(curve, vgs)
    point["vds_v"] = vds
    return point


def main():
    parser = argparse.ArgumentParser(
        description="Look up a gm/ID table point (PMOS voltages are magnitudes)."
    )
    parser.add_argument("device", help="for example nfet_01v8_lvt")
    parser.add_argument("--corner", default="tt", help="tt, ss_cold, ss_hot, ff_cold or ff_hot")
    parser.add_argument("--l", type=float, required=True, help="length in um")
    parser.add_argument("--vds", type=float, help="tabulated Vds (default the highest)")
    target = parser.add_mutually_exclusive_group(required=True)
    target.add_argument("--gmid", type=float, help="gm/ID in 1/V")
    target.add_argument("--vgs", type=float, help="Vgs in V")
    parser.add_argument("--id", type=float, help="drain current in A, to print the width it needs")
    args = parser.parse_args()

    try:
        point = lookup(args.device, args.corner, args.l, args.gmid, args.vgs, args.vds)
    except TableError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1

    print(f"{args.device} {args.corner}, L {args.l:g} um, Vds {point['vds_v']:g} V")
    print(f"gm/ID  = {point['gm_id_per_v']:.3g} /V")
    print(f"ID/W   = {point['id_w_ua_per_um']:.4g} uA/um")
    print(f"gm/gds = {point['gm_gds']:.3g}")
    print(f"Vgs    = {point['vgs_v']:.3f} V")
    print(f"Vth    = {point['vth_v']:.3f} V")
    print(f"ft     = {point['ft_ghz']:.3g} GHz")
    if args.id is not None:
        width = args.id * 1e6 / point["id_w_ua_per_um"]
        gm = point["gm_id_per_v"] * args.id
        print(f"W      = {width:.3g} um for ID {args.id * 1e6:g} uA (gm {gm * 1e3:.3g} mS)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
