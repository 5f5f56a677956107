"""Layout picture of the drawn CDS amplifier cells."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds_paths, png_path, width=900):
    """Place the cells side by side and save one picture with the kit's layer colours."""
    layout = db.Layout()
    top = layout.create_cell("cds_amp_cells")
    x = 0
    for path in gds_paths:
        if not os.path.isfile(path):
            raise SystemExit(f"layout_png: no {path}; run make layout first")
        source = db.Layout()
        source.read(path)
        cell = source.top_cell()
        copy = layout.create_cell(cell.name)
        copy.copy_tree(cell)
        box = copy.bbox()
        top.insert(db.CellInstArray(copy.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(10 / layout.dbu)

    # Draw with the kit's layer table and no text, so that labels do not cover the devices.
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = "cds_amp_cells"
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    bbox = layout.cell(layout.cell_by_name("cds_amp_cells")).dbbox()
    height = max(int(width * bbox.height() / bbox.width()), 100)
    view.save_image(png_path, width, height)
    print(f"layout_png: wrote {png_path} ({width} x {height} px)")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: layout_png.py OUT.png CELL.gds [CELL.gds ...]")
    render(sys.argv[2:], sys.argv[1])
