#!/usr/bin/env python3
# Layout picture of the QVCO core
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# GDS layer, datatype, name, fill colour, stipple (0 is solid)
LAYERS = [
    (64, 20, "nwell", 0x9aa0a6, 8),
    (65, 20, "diff", 0x2e8b57, 0),
    (65, 44, "tap", 0x6b8e23, 0),
    (66, 20, "poly", 0xc0392b, 0),
    (67, 20, "li1", 0x8e44ad, 4),
    (68, 20, "met1", 0x1f77b4, 4),
    (69, 20, "met2", 0xd35400, 5),
    (70, 20, "met3", 0x16a085, 9),
    (89, 44, "capm", 0xf1c40f, 3),
    (71, 20, "met4", 0x7f8c8d, 10),
    (72, 20, "met5", 0xe84393, 11),
]


def main():
    parser = argparse.ArgumentParser(description="draw the flattened QVCO core into a PNG")
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "extracted", "qvco_core.gds"),
                        help="GDS that 'signoff extract signoff/qvco_core.toml qvco_core' writes from layout/qvco_core.mag")
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "plots", "qvco_core_layout.png"))
    parser.add_argument("--width", type=int, default=900, help="image width in pixels")
    arguments = parser.parse_args()
    if not os.path.isfile(arguments.gds):
        sys.exit(f"plot_layout: {arguments.gds} is missing; run signoff extract first")

    # read the cell and check that it holds the layers drawn
    layout = db.Layout()
    layout.read(arguments.gds)
    top = layout.top_cell()
    box = top.dbbox()
    print(f"plot_layout: {top.name} from {arguments.gds}, {box.width():.1f} x {box.height():.1f} um", flush=True)
    found = {(info.layer, info.datatype) for info in map(layout.get_info, layout.layer_indexes())}
    missing = [name for layer, datatype, name, _, _ in LAYERS if (layer, datatype) not in found]
    if len(missing) == len(LAYERS):
        sys.exit("plot_layout: the GDS holds none of the layers drawn")

    # set up the view with one entry per layer
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(arguments.gds, True)
    view.clear_layers()
    for layer, datatype, name, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    # write the picture at the cell's own aspect ratio
    height = round(arguments.width * box.height() / box.width())
    os.makedirs(os.path.dirname(os.path.abspath(arguments.output)), exist_ok=True)
    view.save_image(arguments.output, arguments.width, height)
    print(f"plot_layout: wrote {arguments.output} ({arguments.width} x {height} px, "
          f"{os.path.getsize(arguments.output) // 1024} kB)", flush=True)


if __name__ == "__main__":
    main()
