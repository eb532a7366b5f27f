"""Draws a GDS cell into a PNG with the metal and device layers of SKY130."""
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour, drawn from the bottom up
LAYERS = [
    (65, 20, 0x30a030),   # diffusion
    (66, 20, 0xd03030),   # poly
    (67, 20, 0x8080ff),   # local interconnect
    (68, 20, 0x3060d0),   # metal1
    (69, 20, 0xc060c0),   # metal2
    (70, 20, 0x40c0c0),   # metal3
    (89, 44, 0xe0a020),   # MIM
    (71, 20, 0x90a040),   # metal4
    (72, 20, 0x808080),   # metal5
]


def main(gds, cell, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.select_cell(layout.cell(cell).cell_index(), index)
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: layout_png.py GDS CELL PNG WIDTH")
    main(sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]))
