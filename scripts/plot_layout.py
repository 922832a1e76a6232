#!/usr/bin/env python3
"""Picture of the drawn macro for the docs: python3 scripts/plot_layout.py GDS PNG."""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py GDS PNG", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.load_layout(argv[1])
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    width = 1000
    height = int(width * box.height() / box.width()) + 40
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(argv[2], width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
