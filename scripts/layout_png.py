# picture of a drawn cell for the documentation: python3 layout_png.py CELL.gds OUT.png
# the kit's layer colours, every layer shown, 800 pixels on the longer side
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: layout_png.py CELL.gds OUT.png")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"no layout {gds}")
    layer_colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(layer_colours):
        sys.exit(f"no layer properties {layer_colours}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layer_colours)
    view.max_hier()

    box = view.active_cellview().cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        sys.exit(f"{gds} draws nothing")
    longer = 800
    scale = longer / max(box.width(), box.height())
    width = max(100, int(box.width() * scale))
    height = max(100, int(box.height() * scale))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
