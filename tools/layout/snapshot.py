#!/usr/bin/env python3
# Layout snapshot for the documentation

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render a layout to a PNG with the kit's layer colours.")
    parser.add_argument("layout")
    parser.add_argument("image")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=560)
    args = parser.parse_args()

    if not os.path.isfile(args.layout):
        print(f"error: no layout {args.layout}")
        return 2
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(colours):
        print(f"error: no layer properties {colours}")
        return 2

    # Load the layout with every hierarchy level drawn
    view = lay.LayoutView()
    view.load_layout(args.layout, True)
    view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()

    # Hide the boundary and text layers, which only clutter a small picture
    for layer in view.each_layer():
        if layer.source_datatype in (4, 25) or layer.source_layer in (189, 63):
            layer.visible = False

    view.save_image(args.image, args.width, args.height)
    print(f"snapshot: wrote {args.image} ({os.path.getsize(args.image)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
