"""Writes a PNG of a GDS file: python3 layout/plot.py build/layout/ring_core.gds doc/ring_core_layout.png"""
import sys

import klayout.lay as lay

# layer, datatype and colour of what is drawn
LAYERS = [
    ((31, 0), 0xd0d0d0, "NWell"),
    ((1, 0), 0x30a030, "Activ"),
    ((5, 0), 0xd03030, "GatPoly"),
    ((8, 0), 0x3060d0, "Metal1"),
    ((10, 0), 0xc08020, "Metal2"),
    ((30, 0), 0x20a0a0, "Metal3"),
    ((50, 0), 0xa020a0, "Metal4"),
    ((67, 0), 0x202020, "Metal5"),
]


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box.enlarged(1, 1), False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
