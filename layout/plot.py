"""Render build/gds/lna_core.gds to doc/layout.png with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
GDS = os.path.join(ROOT, "build", "gds", "lna_core.gds")
PNG = os.path.join(ROOT, "doc", "layout.png")
WIDTH = 1400

# drawing layers only, as markers would hide the devices at this scale
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (66, 44), (67, 20),
         (67, 44), (68, 20), (68, 44), (69, 20), (86, 20)}


def main():
    if not os.path.isfile(GDS):
        sys.exit(f"plot: {GDS} is missing (make layout)")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech",
                              "sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"plot: the kit's layer colours {properties} are missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(GDS, True)
    view.load_layer_props(properties)
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, WIDTH, height)
    print(f"wrote {os.path.relpath(PNG, ROOT)}, {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    sys.exit(main())
