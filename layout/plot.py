"""Picture of the drawn track-and-hold"""

import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom first, with their fill colours
SHOWN = [
    ((64, 20), 0x9ec9e2), ((65, 20), 0x2e9e3a), ((65, 44), 0x6fbf73),
    ((66, 20), 0xd02020), ((86, 20), 0xf0a0f0), ((67, 20), 0xa070d0),
    ((68, 20), 0x3050f0), ((69, 20), 0xe070b0), ((70, 20), 0x30b0b0),
    ((89, 44), 0xb08030), ((71, 20), 0xe0c030),
]


def main(gds, png, height=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour in SHOWN:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        properties.transparent = False
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = int(height * box.width() / box.height())
    view.save_image(png, width, height)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
