#!/usr/bin/env python3
"""Generates doc/xo_core_layout.png from build/layout/xo_core.gds."""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, fill colour, solid (True) or outline only
STYLE = [
    ((64, 18), 0x303030, True),
    ((64, 20), 0x404858, True),
    ((65, 20), 0x2e8b57, True),
    ((65, 44), 0x6b8e23, True),
    ((66, 20), 0xc83232, True),
    ((67, 20), 0x5f9ea0, True),
    ((68, 20), 0x4169e1, True),
    ((69, 20), 0xba55d3, True),
    ((70, 20), 0xd4b000, False),
    ((89, 44), 0x00c8c8, False),
    ((71, 20), 0xff8c00, True),
]


def render(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (number, datatype), colour, solid in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 0 if solid else 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = layout.top_cell().dbbox().enlarged(2, 2)
    view.zoom_box(box)
    view.save_image(png, width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    render(sys.argv[1] if len(sys.argv) > 1 else "build/layout/xo_core.gds",
           sys.argv[2] if len(sys.argv) > 2 else "doc/xo_core_layout.png")
