#!/usr/bin/env python3
import argparse
import os
import sys
import tempfile
from pathlib import Path

import gdstk
import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "core.gds"
IMAGE = ROOT / "doc" / "img" / "core_layout.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
NAME_LAYER = (255, 0)
BLOCKS = ("tia", "postamp", "bias")


def named_copy(source, target):
    """The core with each block's name written across it on a layer of its own."""
    library = gdstk.read_gds(str(source))
    tops = [cell for cell in library.top_level() if cell.name == "core"]
    if not tops:
        raise SystemExit(f"layout_png: no top cell core in {source}")
    core = tops[0]
    found = set()
    for reference in core.references:
        name = reference.cell.name if isinstance(reference.cell, gdstk.Cell) else reference.cell
        if name not in BLOCKS:
            continue
        (x0, y0), (x1, y1) = reference.bounding_box()
        size = min(x1 - x0, y1 - y0) / 5
        core.add(*gdstk.text(name, size, (x0 + size / 2, (y0 + y1) / 2 - size / 2),
                             layer=NAME_LAYER[0], datatype=NAME_LAYER[1]))
        found.add(name)
    if found != set(BLOCKS):
        raise SystemExit(f"layout_png: blocks missing from core: {', '.join(sorted(set(BLOCKS) - found))}")
    library.write_gds(str(target))
    (x0, y0), (x1, y1) = core.bounding_box()
    return x1 - x0, y1 - y0


def main():
    parser = argparse.ArgumentParser(description="Draw the core's layout, with its blocks named, as a PNG")
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--out", default=str(IMAGE))
    parser.add_argument("--run", required=True, help="the run that drew the layout, for the record")
    arguments = parser.parse_args()

    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / "core_named.gds"
        width, height = named_copy(Path(arguments.gds), copy)
        view = lay.LayoutView()
        view.load_layout(str(copy), True)
        if PROPERTIES.is_file():
            view.load_layer_props(str(PROPERTIES))
        view.add_missing_layers()
        names = view.begin_layers()
        while not names.at_end():
            node = names.current()
            if node.source_layer == NAME_LAYER[0] and node.source_datatype == NAME_LAYER[1]:
                node.fill_color = 0xFFFFFF
                node.frame_color = 0xFFFFFF
                node.dither_pattern = 0
                view.set_layer_properties(names, node)
            names.next()
        view.set_config("background-color", "#000000")
        view.max_hier()
        view.zoom_fit()
        pixels = 700
        view.save_image_with_options(arguments.out, pixels, int(pixels * height / width), 0, 0, 0,
                                     db.DBox(), False)
    print(f"{arguments.out}: core {width:.1f} x {height:.1f} um ({width * height:.0f} um2), {arguments.run}")


if __name__ == "__main__":
    main()
