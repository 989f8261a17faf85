"""Render the drawn leaves side by side to doc/layout.png with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
LEAVES = ["lna_core", "sf_buffer", "test_switch", "env_detector", "lna_bias"]
PNG = os.path.join(ROOT, "doc", "layout.png")
WIDTH = 1600
GAP = 8.0    # um between leaves

# drawing layers only, as markers would hide the devices at this scale
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (66, 44), (67, 20),
         (67, 44), (68, 20), (68, 44), (69, 20), (70, 20), (71, 20), (86, 20), (89, 44)}


def sheet():
    """One layout holding every leaf, placed left to right with their bottoms aligned."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leaves")
    x = 0
    for leaf in LEAVES:
        path = os.path.join(ROOT, "build", "gds", f"{leaf}.gds")
        if not os.path.isfile(path):
            sys.exit(f"plot: {path} is missing (make layout)")
        source = db.Layout()
        source.read(path)
        cell = source.cell(leaf)
        if cell is None:
            sys.exit(f"plot: {path} has no top cell {leaf}")
        target = layout.create_cell(leaf)
        target.copy_tree(cell)
        box = target.bbox()
        top.insert(db.CellInstArray(target.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(GAP / layout.dbu)
    return layout


def main():
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech",
                              "sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"plot: the kit's layer colours {properties} are missing")
    layout = sheet()
    gds = os.path.join(ROOT, "build", "gds", "leaves.gds")
    layout.write(gds)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    shown = view.cellview(0).layout()
    for node in view.each_layer():
        info = shown.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = shown.top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, WIDTH, height)
    print(f"wrote {os.path.relpath(PNG, ROOT)}, {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    sys.exit(main())
