#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# picture.py  PNG of the drawn blocks for the documents
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
GAP = 10.0


def side_by_side(sources):
    """One layout holding the top cell of each GDS, left to right, bottoms aligned."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lyntap_blocks")
    x = 0.0
    for source in sources:
        block = db.Layout()
        block.read(source)
        cell = layout.create_cell(block.top_cell().name)
        cell.copy_tree(block.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP
    return layout


def main(target, *sources, width=1400, height=420):
    if not sources:
        raise SystemExit("usage: picture.py TARGET.png BLOCK.gds [BLOCK.gds ...]")
    view = lay.LayoutView()
    view.show_layout(side_by_side(sources), False)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, width, height)
    print(f"{target}: {width} x {height} from {' '.join(sources)}")


if __name__ == "__main__":
    main(*sys.argv[1:])
