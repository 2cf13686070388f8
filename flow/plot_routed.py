import argparse

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour: M1 (cell pins and rails) to M6
METALS = ((19, 0xb0b0b0), (20, 0x1f77b4), (30, 0xd62728), (40, 0x2ca02c), (50, 0xff7f0e), (60, 0x9467bd))


def main():
    parser = argparse.ArgumentParser(description="picture of the routed control logic from the flow's final GDS")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=640)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for layer, colour in METALS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/0@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.width = 0
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.pixels, args.pixels)


if __name__ == "__main__":
    main()
