"""Draws doc/hopcore.png from the built core layout (make layout first)."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main(gds=os.path.join(ROOT, "build", "layout", "hopcore.gds"), png=os.path.join(ROOT, "doc", "hopcore.png")):
    if not os.path.exists(gds):
        sys.exit(f"no layout at {gds}; run make layout")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, 1000, 900)
    print(f"{png} written")


if __name__ == "__main__":
    main(*sys.argv[1:])
