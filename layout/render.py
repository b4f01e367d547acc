import os
import sys

import klayout.lay as lay

WIDTH = 800


def render(gds_path, png_path):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds_path, True)

    # The kit's layer properties give the usual colours, falling back to defaults
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image_with_options(png_path, WIDTH, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
