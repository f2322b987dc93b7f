"""Writes doc/layout.png, a picture of the drawn core's two leaves, from the GDS that `make layout`
builds (build/layout/*.gds), with the kit's layer colours. Run with the klayout module of
$PYTHON_EXE: $PYTHON_EXE flow/layout_png.py [out.png]"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAVES = ("input_stage", "integrator_stage")
GAP_UM = 20.0


def main(out):
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    # both leaves side by side in one layout, each as an instance of its own top cell
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("core")
    x = 0.0
    for leaf in LEAVES:
        path = os.path.join(ROOT, "build/layout", f"{leaf}.gds")
        if not os.path.exists(path):
            raise SystemExit(f"layout_png: {path} is missing; run make layout first")
        part = db.Layout()
        part.read(path)
        cell = part.cell(leaf)
        if cell is None:
            raise SystemExit(f"layout_png: {path} has no cell {leaf}")
        box = cell.dbbox()
        target = core.create_cell(leaf)
        target.copy_tree(cell)
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    merged = os.path.join(ROOT, "build/layout/core_picture.gds")
    core.write(merged)
    view = lay.LayoutView()
    view.load_layout(merged, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(out, 1400, 600)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "doc/layout.png"))
