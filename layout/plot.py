#!/usr/bin/env python3
"""Amris core layout picture"""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the core's GDS as a small PNG.")
    parser.add_argument("--gds", type=Path, default=ROOT / "build/gds/amris_core.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/amris_core_layout.png")
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"plot: no GDS at {args.gds}, run make layout first", file=sys.stderr)
        return 1

    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # keep the picture's aspect ratio that of the cell
    box = view.box()
    height = max(200, round(args.width * box.height() / box.width()))
    view.save_image(str(args.out), args.width, height)
    print(f"wrote {args.out.relative_to(ROOT) if args.out.is_relative_to(ROOT) else args.out}, {args.width} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
