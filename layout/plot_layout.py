#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  PNG view of a drawn GDS
# ============================================================================
"""Renders a GDS cell with the kit's KLayout layer colours into a PNG."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=500)
    parser.add_argument("--box", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="window in um, the whole cell by default")
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"no layout at {args.gds}")

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    if args.box:
        view.zoom_box(db.DBox(*args.box))
    else:
        view.zoom_fit()
    view.save_image(str(args.png), args.width, args.height)


if __name__ == "__main__":
    main()
