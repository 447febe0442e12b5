import os
import sys

import klayout.lay as lay

HEIGHT = 1200  # pixels; the width follows the cell's aspect
COLOURS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"  # the kit's layer colours


def main(argv):
    if len(argv) != 2:
        print("usage: plot_layout.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = argv
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), COLOURS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox()
    width = round(HEIGHT * box.width() / box.height())
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(png, width, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
