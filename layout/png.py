"""Conveyor layout picture."""

import os
import sys

import pya

LAYERS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(gds, png, width=1400):
    if not os.path.exists(gds):
        sys.exit(f"png: no layout at {gds}; run make layout first")
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # frame the top cell with a small margin
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"png: {png} from {gds}, {width} x {height} pixels")


if __name__ == "__main__":
    main(*sys.argv[1:3])
