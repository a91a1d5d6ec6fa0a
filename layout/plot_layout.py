"""Generates doc/plots/tc_array_layout.png, a picture of the drawn array, from build/gds/tc_array.gds."""

import os
import sys

import klayout.lay as lay

# layers shown, lowest first, with a fill colour for each
SHOWN = [("nwell", 64, 20, 0xd8d8f0), ("diff", 65, 20, 0x3fa34d), ("tap", 65, 44, 0x8ccf7e),
         ("poly", 66, 20, 0xd0342c), ("li1", 67, 20, 0x9b59b6), ("met1", 68, 20, 0x5dade2),
         ("met2", 69, 20, 0xe1a32a), ("met3", 70, 20, 0x17a589), ("met4", 71, 20, 0x1f3a93)]


def main(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, datatype, colour in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if name in ("nwell", "diff", "tap", "poly") else 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tc_array.gds"
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/tc_array_layout.png"
    os.makedirs(os.path.dirname(target), exist_ok=True)
    main(source, target)
