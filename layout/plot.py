# ---------------------------------------------------------------------------
# plot.py : small PNG picture of a drawn cell
# ---------------------------------------------------------------------------
"""$PYTHON_EXE layout/plot.py CELL.gds OUT.png"""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour; drawn from the substrate up
LAYERS = [
    ((64, 20), 0x9fc5e8, "nwell"),
    ((65, 20), 0x93c47d, "diff"),
    ((66, 20), 0xe06666, "poly"),
    ((67, 20), 0x8e7cc3, "li"),
    ((68, 20), 0x6fa8dc, "met1"),
    ((69, 20), 0xf6b26b, "met2"),
    ((70, 20), 0x76a5af, "met3"),
    ((89, 44), 0xc27ba0, "capm"),
    ((71, 20), 0xffd966, "met4"),
    ((72, 20), 0xb4a7d6, "met5"),
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds)
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if layer < 70 else 5
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    top = layout.top_cell().dbbox()
    width = 800
    height = int(width * top.height() / top.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
