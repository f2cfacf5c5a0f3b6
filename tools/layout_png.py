#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_png.py: small PNG of a GDS top cell
# ----------------------------------------------------------------------------
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=500)
    parser.add_argument("--max-kb", type=int, default=100)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no GDS at {args.gds}")
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)

    size_kb = os.path.getsize(args.png) / 1024
    if size_kb > args.max_kb:
        sys.exit(f"layout_png: {args.png} is {size_kb:.0f} kB, over {args.max_kb} kB")
    print(f"{args.png}: {args.width} x {height} px, {size_kb:.0f} kB")


if __name__ == "__main__":
    main()
