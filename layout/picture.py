# Layout picture

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                                "klayout", "tech", "sg13g2.lyp")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a GDS cell into a PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=700)
    arguments = parser.parse_args(argv)

    # load the layout and the kit's colours
    if not os.path.isfile(arguments.gds):
        print(f"picture: no such GDS file: {arguments.gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    if arguments.cell:
        layout = view.cellview(0).layout()
        cell = layout.cell(arguments.cell)
        if cell is None:
            print(f"picture: no cell {arguments.cell} in {arguments.gds}", file=sys.stderr)
            return 1
        view.cellview(0).cell = cell
    view.max_hier()
    view.zoom_fit()

    # write the picture
    view.save_image(arguments.png, arguments.width, arguments.height)
    print(f"wrote {arguments.png}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
