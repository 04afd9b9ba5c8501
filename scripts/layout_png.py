#!/usr/bin/env python3
# ============================================================================
# layout_png.py   Picture of the drawn core for the datasheet
# ============================================================================
"""Render a GDS file to a small PNG with KLayout's layout view."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from minroc import kit  # noqa: E402

LAYER_PROPERTIES = Path("libs.tech") / "klayout" / "tech" / "sky130A.lyp"


def layer_properties():
    return kit.kit_file(LAYER_PROPERTIES)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args()
    properties = layer_properties()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(args.out, args.width, args.height)


if __name__ == "__main__":
    main()
