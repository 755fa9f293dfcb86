#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  --  datasheet picture of a GDS layout
# ============================================================================
"""Draws the top cells of GDS files side by side with the kit's layer colours and a title."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH  = 1200
HEIGHT = 520
TITLE  = (255, 0)   # a layer of no kit meaning, for the title only
SPACE  = 10.0       # um between cells


def sheet(sources):
    """One layout with the top cell of every source placed left to right, bottoms aligned."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sheet")
    x = 0.0
    for source in sources:
        part = db.Layout()
        part.read(str(source))
        cell = part.top_cell()
        if cell is None:
            sys.exit(f"plot_layout.py: {source} has no single top cell")
        copy = layout.create_cell(cell.name)
        copy.copy_tree(cell)
        box = copy.dbbox()
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + SPACE
    return layout, top


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot_layout.py PICTURE.png LAYOUT.gds [LAYOUT.gds ...]")
    target, sources = Path(sys.argv[1]), [Path(name) for name in sys.argv[2:]]
    for source in sources:
        if not source.is_file():
            sys.exit(f"plot_layout.py: no layout at {source}")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"plot_layout.py: no layer properties at {LAYER_PROPERTIES}")

    view = lay.LayoutView()
    if len(sources) == 1:
        index = view.load_layout(str(sources[0]), True)
        layout = view.cellview(index).layout()
        top = layout.top_cell()
        if top is None:
            sys.exit(f"plot_layout.py: {sources[0]} has no single top cell")
        name = f"{sources[0].name} ({top.name})"
    else:
        layout, top = sheet(sources)
        index = view.show_layout(layout, True)
        view.active_cellview().cell = top
        name = ", ".join(source.stem for source in sources)

    # title drawn as polygons above the cell, so it scales with the picture
    outline = top.dbbox()
    height = outline.height() * 0.06
    generator = db.TextGenerator.default_generator()
    title = generator.text(name, layout.dbu, height / generator.dheight())
    title.move(db.DVector(outline.left, outline.top + height).to_itype(layout.dbu))
    layer = layout.layer(*TITLE)
    top.shapes(layer).insert(title)

    view.load_layer_props(str(LAYER_PROPERTIES))
    properties = lay.LayerPropertiesNode()
    properties.source = f"{TITLE[0]}/{TITLE[1]}@1"
    properties.fill_color = 0x000000
    properties.frame_color = 0x000000
    properties.dither_pattern = 0
    view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), WIDTH, HEIGHT)
    print(f"plot_layout.py: {target} from {', '.join(str(source) for source in sources)}")


if __name__ == "__main__":
    main()
