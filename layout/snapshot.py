"""Writes a PNG of a GDS cell with the layers that show the floorplan."""

import argparse
import sys

from klayout import db, lay

# GDS layer, datatype, fill colour
LAYERS = [
    ((64, 20), 0xC0C0C0),  # nwell
    ((65, 20), 0x30A030),  # diff
    ((66, 20), 0xD03030),  # poly
    ((67, 20), 0x9050D0),  # li
    ((68, 20), 0x3060E0),  # met1
    ((69, 20), 0xE040E0),  # met2
    ((70, 20), 0x20B0B0),  # met3
    ((71, 20), 0xE0A020),  # met4
    ((89, 44), 0x804000),  # capm
]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    if top is None:
        sys.exit(f"{args.gds}: no top cell")
    box = top.dbbox()
    if box.empty():
        sys.exit(f"{args.gds}: empty layout")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
