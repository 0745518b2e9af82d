#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# picture.py  PNG of a layout for the documents
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(source, target, width=1100, height=360):
    view = lay.LayoutView()
    view.load_layout(source)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, width, height)
    print(f"{target}: {width} x {height} from {source}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
