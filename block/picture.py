# A picture of the routed block with the kit's layer colours
# Usage: $PYTHON_EXE block/picture.py GDS LAYER_PROPERTIES PNG

import sys

import klayout.lay as lay

WIDTH = 1600
HEIGHT = 1600


def main(gds, properties, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: block/picture.py GDS LAYER_PROPERTIES PNG")
    main(*sys.argv[1:])
