"""Draw the OTA core's layout from its GDS into a PNG for the datasheet (run with KLayout's Python)."""

import argparse

import klayout.lay as lay

# LAYERS SHOWN
# Implants, contacts and vias are left out, so that devices and wiring stay readable at this size.
SHOWN = {
    (64, 18): ("deep n-well", 0x6080ff),
    (64, 20): ("n-well", 0x8080ff),
    (65, 20): ("diffusion", 0x00cc66),
    (65, 44): ("tap", 0x009944),
    (66, 20): ("poly", 0xff3030),
    (67, 20): ("li1", 0xc080ff),
    (68, 20): ("met1", 0x3090ff),
    (69, 20): ("met2", 0xff60c0),
    (70, 20): ("met3", 0xffc030),
    (71, 20): ("met4", 0x40e0e0),
    (72, 20): ("met5", 0xe0e0e0),
    (89, 44): ("capm", 0xff8000),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    view = lay.LayoutView()
    index = view.load_layout(args.gds, False)
    view.clear_layers()
    for (layer, datatype), (name, colour) in SHOWN.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1 if layer < 67 else 5
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
