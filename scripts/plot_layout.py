#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  --  datasheet picture of a GDS layout
# ============================================================================
"""Draws the top cell of a GDS with the kit's layer colours and a title."""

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


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"plot_layout.py: no layout at {source}")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"plot_layout.py: no layer properties at {LAYER_PROPERTIES}")

    view = lay.LayoutView()
    index = view.load_layout(str(source), True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    if top is None:
        sys.exit(f"plot_layout.py: {source} has no single top cell")

    # title drawn as polygons above the cell, so it scales with the picture
    outline = top.dbbox()
    height = outline.height() * 0.06
    generator = db.TextGenerator.default_generator()
    title = generator.text(f"{source.name} ({top.name})", layout.dbu, height / generator.dheight())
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
    print(f"plot_layout.py: {target} from {source}")


if __name__ == "__main__":
    main()
