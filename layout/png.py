"""Render a built GDS to a small PNG with the kit's layer colours."""
import os
import sys

import klayout.lay as lay


def render(gds, png, width=1000, height=700):
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(gds):
        raise SystemExit(f"{gds}: no layout, run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: png.py LAYOUT.gds IMAGE.png")
    render(sys.argv[1], sys.argv[2])
