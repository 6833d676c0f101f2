#!/usr/bin/env python3
"""Layout picture of drawn cells."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000
GAP = 0.08
NAME_LAYER = (255, 0)


def kit_layer_file():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    return path if path.exists() else None


def read_top(path):
    """Return the layout read from PATH and its top cell."""
    if not path.is_file():
        sys.exit(f"layout_png: no such GDS: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        sys.exit(f"layout_png: cannot read {path}: {error}")
    tops = layout.top_cells()
    named = [cell for cell in tops if cell.name == path.stem]
    if named:
        return layout, named[0]
    if len(tops) == 1:
        return layout, tops[0]
    sys.exit(f"layout_png: {path} has {len(tops)} top cells and none named {path.stem}")


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: layout_png.py OUT.png GDS...")
    out = Path(argv[1])
    sources = [Path(arg) for arg in argv[2:]]

    # Copy every top cell into one layout, side by side
    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("layout_png")
    cells = [read_top(path) for path in sources]
    height = max(cell.dbbox().height() for _, cell in cells)
    widths = sum(cell.dbbox().width() for _, cell in cells)
    gap = GAP * max(height, widths / (4 * len(cells)))

    # Keep names about 14 pixels high however wide the row is
    name_size = max(0.12 * height, 0.014 * (widths + gap * (len(cells) - 1)))
    name_layer = sheet.layer(*NAME_LAYER)
    generator = db.TextGenerator.default_generator()
    x = 0.0
    for path, (layout, cell) in zip(sources, cells):
        box = cell.dbbox()
        if box.empty():
            sys.exit(f"layout_png: {path} top cell {cell.name} is empty")

        # Scale the name to the common height and centre cell and name in one slot
        text = generator.text(cell.name, sheet.dbu, 1.0)
        text = generator.text(cell.name, sheet.dbu, name_size / (text.bbox().height() * sheet.dbu))
        text_box = text.bbox()
        text_width = text_box.width() * sheet.dbu
        slot = max(box.width(), text_width)

        copy = sheet.create_cell(cell.name)
        copy.copy_tree(cell)
        left = x + (slot - box.width()) / 2
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(left - box.left, -box.bottom)))

        text.move(round((x + (slot - text_width) / 2) / sheet.dbu) - text_box.left,
                  round(-1.4 * name_size / sheet.dbu) - text_box.bottom)
        top.shapes(name_layer).insert(text)

        print(f"layout_png: {path}: cell {cell.name}, {box.width():.2f} x {box.height():.2f} um")
        x += slot + gap

    # Draw with the kit's layer colours on white
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(sheet, False)
    view.active_cellview().cell = top
    layers = kit_layer_file()
    if layers:
        view.load_layer_props(str(layers))
    else:
        view.add_missing_layers()
    name_props = lay.LayerPropertiesNode()
    name_props.source = f"{NAME_LAYER[0]}/{NAME_LAYER[1]}@{index + 1}"
    name_props.fill_color = 0x202020
    name_props.frame_color = 0x202020
    name_props.dither_pattern = 0
    view.insert_layer(view.end_layers(), name_props)
    view.max_hier()
    view.zoom_fit()

    # Size the picture to the drawing
    extent = top.dbbox()
    rows = max(120, round(WIDTH * extent.height() / extent.width() * 1.1))
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), WIDTH, rows)
    print(f"layout_png: wrote {out} ({WIDTH} x {rows} px, {len(cells)} cells, "
          f"{'kit' if layers else 'default'} layer colours)")


if __name__ == "__main__":
    main(sys.argv)
