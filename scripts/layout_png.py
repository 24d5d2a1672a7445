# PNG of a drawn cell from the GDS that `signoff extract` writes, for doc/
#
# usage: python3 scripts/layout_png.py CELL.gds OUT.png (with $PYTHON_EXE,
# which has the klayout module)

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: layout_png.py CELL.gds OUT.png")
    source, target = arguments
    if not os.path.isfile(source):
        sys.exit(f"layout_png.py: {source} is missing")

    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(source, True)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 900, 700)


if __name__ == "__main__":
    main(sys.argv[1:])
