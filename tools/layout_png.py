#!/usr/bin/env python3
"""Small PNG of a drawn block, from its GDS, with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LONGEST_SIDE = 900


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    layers = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layers.is_file():
        raise FileNotFoundError(f"{layers} is missing")
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise ValueError(f"{gds} holds an empty top cell")
    scale = LONGEST_SIDE / max(box.width(), box.height())
    view.save_image(str(png), max(100, round(box.width() * scale)), max(100, round(box.height() * scale)))


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: layout_png.py CELL.gds CELL.png")
    try:
        render(Path(argv[1]), Path(argv[2]))
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"layout_png.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
