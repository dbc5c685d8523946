"""Picture of a layout for the design notes: picture.py GDS PNG [WIDTH HEIGHT]."""

import sys

import klayout.lay as lay

# Metals and the devices' own layers only; implants and markers would hide
# the wiring at this scale.
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0)}


def main(gds, png, width=700, height=900):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, int(width), int(height))


if __name__ == "__main__":
    main(*sys.argv[1:5])
