#!/usr/bin/env python3
"""Small PNG of a drawn block from its built GDS, with the kit's KLayout layer colours. Run with $PYTHON_EXE."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def render(gds, png, width):
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise SystemExit(f"error: {gds} is missing; run make layout first")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        raise SystemExit(f"error: {properties} is missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=640)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
