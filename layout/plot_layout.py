"""Render a drawn block to a PNG for the documentation.

Usage: python plot_layout.py GDS PNG   (needs KLayout's Python module)
"""
import sys

import klayout.db as db
import klayout.lay as lay

# IHP SG13G2 layers shown, with colours: (layer, datatype): (fill, frame)
LAYERS = {
    (31, 0): 0xC0C0C0,   # NWell
    (1, 0): 0x00A000,    # Activ
    (5, 0): 0xD00000,    # GatPoly
    (8, 0): 0x0000FF,    # Metal1
    (10, 0): 0xFF00FF,   # Metal2
    (30, 0): 0x00C0C0,   # Metal3
    (50, 0): 0xC08000,   # Metal4
    (67, 0): 0x8080FF,   # Metal5
    (36, 0): 0x404040,   # MIM
    (126, 0): 0xFFA0A0,  # TopMetal1
}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if layer in (67, 126, 36) else 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    # Fit the image to the cell's outline, at most 600 pixels a side
    box = view.active_cellview().layout().top_cell().dbbox()
    scale = 600 / max(box.width(), box.height())
    view.save_image(png, round(box.width() * scale) + 20, round(box.height() * scale) + 20)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
