#!/usr/bin/env python3
"""Render a GDS to PNG with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def render(gds, png, width):
    if not LAYER_PROPERTIES.is_file():
        raise FileNotFoundError(f"no layer properties at {LAYER_PROPERTIES}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(png), width, height)
    return width, height


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args()
    if not args.gds.is_file():
        print(f"plot_layout: no {args.gds}", file=sys.stderr)
        return 1
    try:
        width, height = render(args.gds, args.png, args.width)
    except (OSError, RuntimeError) as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    print(f"{args.png}: {width} x {height}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
