# ==============================================================================
# png.py -- KLayout picture of a drawn cell
# ==============================================================================

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# ------------------------------------------------------------------------------
# Layers shown, GDS layer/datatype and colour
# ------------------------------------------------------------------------------
LAYERS = [
    ("nwell",  64, 20, 0xc8c8ff),
    ("diff",   65, 20, 0x40c040),
    ("tap",    65, 44, 0x80a040),
    ("poly",   66, 20, 0xff4040),
    ("rpoly",  66, 13, 0xffa000),
    ("li",     67, 20, 0xa060ff),
    ("met1",   68, 20, 0x4080ff),
    ("met2",   69, 20, 0xff60c0),
    ("met3",   70, 20, 0x40d0d0),
    ("capm",   89, 44, 0xe0e000),
    ("met4",   71, 20, 0x808080),
]


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell to a PNG file.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    if top is None:
        sys.exit(f"png: no top cell in {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()

    box = top.dbbox()
    height = max(200, int(args.width * box.height() / box.width()))
    # The whole cell as target, so the picture is not cut to the default viewport
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
