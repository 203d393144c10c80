"""Draws doc/CELL.png from a drawn cell's built layout (make layout first): the core unless a cell is named,
optionally at a given width and height in pixels."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main(cell="hopcore", width="1000", height="900"):
    gds = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    png = os.path.join(ROOT, "doc", f"{cell}.png")
    if not os.path.exists(gds):
        sys.exit(f"no layout at {gds}; run make layout")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, int(width), int(height))
    print(f"{png} written")


if __name__ == "__main__":
    main(*sys.argv[1:])
