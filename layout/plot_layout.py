#!/usr/bin/env python3
"""Writes a PNG of a GDS cell with KLayout's layer colours, for the datasheet."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawing layers of sky130 shown, with their colours
# (layer, datatype), name, colour, KLayout dither pattern (0 solid, 2 and 3 sparse)
LAYERS = [
    ((64, 20), "nwell", 0xc8c8f0, 0),
    ((65, 20), "diff", 0x30a030, 0),
    ((66, 20), "poly", 0xd02020, 0),
    ((68, 20), "met1", 0x2060e0, 3),
    ((69, 20), "met2", 0xe040e0, 2),
    ((70, 20), "met3", 0x20b0b0, 2),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        print(f"plot_layout: no GDS at {args.gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.clear_layers()
    for (layer, datatype), name, colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
