"""Picture of a drawn block, with the kit's layer colours.

Run with the Python that carries the klayout module ($PYTHON_EXE):
    python plot.py build/layout/disc.gds doc/plots/disc_layout.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 640


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    if box.empty():
        sys.exit(f"error: {gds} has nothing drawn")
    height = max(200, min(800, round(WIDTH * box.height() / box.width())))

    view = lay.LayoutView()
    view.load_layout(gds, True)
    pdk = os.environ.get("PDK", "sky130A")
    props = os.path.join(os.environ["PDK_ROOT"], pdk, "libs.tech", "klayout", "tech", f"{pdk}.lyp")
    view.load_layer_props(props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, WIDTH, height)
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds PICTURE.png")
    main(*sys.argv[1:])
