#!/usr/bin/env python3
"""Draw a GDS with the kit's layer colours into a PNG (KLayout in batch)."""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels (default 900)")
    args = parser.parse_args(argv)
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (Path(args.gds), colours):
        if not path.is_file():
            print(f"plot_layout: {path} does not exist", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()

    # the implant, well and marker layers only hide the drawing at this scale
    hidden = {(64, 20), (64, 16), (64, 5), (93, 44), (94, 20), (81, 4), (122, 16), (95, 20), (235, 4), (81, 23)}
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        if (props.source_layer, props.source_datatype) in hidden:
            props.visible = False
            view.set_layer_properties(layers, props)
        layers.next()

    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width() * 1.05))
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
