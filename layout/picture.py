"""Render a cell of the built GDS to a PNG with the kit's layer colours. Runs under KLayout's Python."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# metals, vias and devices; implants and markers only clutter the picture
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0), (31, 0)}


def main(gds, cell, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.cellview(index).cell_name = cell
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layers, props)
        layers.next()
    view.zoom_fit()
    view.save_image(target, 900, 1200)


if __name__ == "__main__":
    main(*sys.argv[1:4])
