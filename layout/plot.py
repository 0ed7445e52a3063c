"""Renders the drawn core's GDS to a small PNG for the documents."""

import sys

import klayout.lay as lay

# layer, colour; drawn in this order, diffusion and poly under the metals
STYLE = [
    ("64/20", 0xc8e6c9), ("65/20", 0x4caf50), ("65/44", 0x8d6e63), ("66/20", 0xe53935),
    ("66/13", 0xff9800), ("67/20", 0x8e24aa), ("68/20", 0x1e88e5), ("69/20", 0xfdd835),
    ("70/20", 0x00acc1),
]


def render(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for source, colour in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = source
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(100, int(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
