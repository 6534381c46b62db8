import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200  # pixels; the height follows the cell's aspect ratio
SCALE_UM = 10


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: png.py CELL [PNG]")
    cell = sys.argv[1]
    root = Path(__file__).resolve().parent.parent
    gds = root / "build" / "layout" / f"{cell}.gds"
    png = Path(sys.argv[2]).resolve() if len(sys.argv) == 3 else root / "doc" / f"{cell}_layout.png"
    if not gds.is_file():
        sys.exit(f"no {gds}: run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    index = view.load_layout(str(gds), True)

    # Kit layer colours where the PDK gives them
    props = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if props.is_file():
        view.load_layer_props(str(props))
    view.add_missing_layers()

    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"{gds} has no cell {cell}")
    view.select_cell(top.cell_index(), index)
    view.max_hier()

    # A small margin around the cell, with a scale bar below it
    box = top.dbbox()
    margin = 0.03 * max(box.width(), box.height())
    bar = db.DBox(box.left, box.bottom - 2.5 * margin, box.left + SCALE_UM, box.bottom - 2.0 * margin)
    scale = layout.layer(db.LayerInfo(255, 0, "scale"))
    top.shapes(scale).insert(bar)
    top.shapes(scale).insert(db.DText(f"{SCALE_UM:g} um", db.DTrans(bar.right + margin / 2, bar.bottom)))
    view.add_missing_layers()
    box = box.enlarged(margin, margin) + bar.enlarged(margin, margin)
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image_with_options(str(png), WIDTH, height, 0, 1, 0, box, False)
    print(f"wrote {os.path.relpath(png, root)} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
