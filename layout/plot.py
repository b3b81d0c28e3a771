#!/usr/bin/env python3
"""Renders a GDS (the word pair unless told) to a PNG with KLayout and the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

KIT_LAYERS = "libs.tech/klayout/tech/sg13g2.lyp"

# wells, implant and the cell boundary only clutter a small picture
HIDDEN = {(31, 0), (14, 0), (189, 4)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/wordpair.gds")
    parser.add_argument("--out", default="doc/wordpair.png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(kit / KIT_LAYERS))
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        source = (props.source_layer, props.source_datatype)
        props.visible = source not in HIDDEN and props.source_datatype in (0,)
        view.set_layer_properties(layers, props)
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(0.3, 0.3)
    height = int(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.out, args.width, height)
    print(f"{args.out}: {args.width} x {height} px")


if __name__ == "__main__":
    main()
