#!/usr/bin/env python3
"""Writes a small PNG of a GDS for the documents; needs KLayout's Python module."""
import sys

import klayout.lay as lay

SHOWN = {(64, 20): "#c0c0ff", (65, 20): "#40c040", (66, 20): "#ff4040", (68, 20): "#4060ff",
         (69, 20): "#c060ff", (70, 20): "#40c0c0"}  # nwell, diff, poly, met1, met2, met3


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), color in SHOWN.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.fill_color = props.frame_color = int(color[1:], 16)
        props.dither_pattern = 1 if layer in (64, 65) else 0
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
