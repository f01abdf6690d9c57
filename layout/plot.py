"""Render a GDS top cell to a PNG with KLayout's layout view."""
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("64/20", "#b0d8b0", "nwell"),
    ("65/20", "#40a040", "diff"),
    ("65/44", "#70c070", "tap"),
    ("66/20", "#d04040", "poly"),
    ("67/20", "#8080ff", "li"),
    ("68/20", "#3070d0", "met1"),
    ("69/20", "#d0a020", "met2"),
    ("68/44", "#202020", "via1"),
    ("70/20", "#c060c0", "met3"),
    ("89/44", "#e0c0e0", "capm"),
    ("71/20", "#60b0b0", "met4"),
]


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for source, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{source}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(width * box.height() / box.width()) + 1
    view.save_image(png, width, height)
    print(f"area = {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *map(int, sys.argv[3:4]))
