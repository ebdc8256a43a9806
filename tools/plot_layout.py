import argparse
import os
import sys

import klayout.db as kdb
import klayout.lay as klay

# SKY130 DRAWING LAYERS
LAYERS = [
    ("nwell", 64, 20, 0xb0b0b0, 9),
    ("diff", 65, 20, 0x2e8b57, 1),
    ("tap", 65, 44, 0x6b8e23, 1),
    ("poly", 66, 20, 0xd62728, 1),
    ("li1", 67, 20, 0x9467bd, 5),
    ("met1", 68, 20, 0x1f77b4, 3),
    ("met2", 69, 20, 0xff7f0e, 2),
    ("met3", 70, 20, 0x8c564b, 6),
    ("met4", 71, 20, 0x17becf, 7),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="zintap_tdc")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    layout = kdb.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"plot_layout: no cell {args.cell} in {args.gds}")
    box = cell.dbbox()

    view = klay.LayoutView()
    view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, colour, pattern in LAYERS:
        props = klay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_box(box.enlarged(2.0, 2.0))

    height = int(args.width * (box.height() + 4.0) / (box.width() + 4.0))
    view.save_image(args.png, args.width, height)
    size = os.path.getsize(args.png)
    print(f"{args.cell} bbox {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, "
          f"{args.png} {size // 1024} kB")
    if size > 200 * 1024:
        sys.exit(f"plot_layout: {args.png} is over 200 kB")


if __name__ == "__main__":
    main()
