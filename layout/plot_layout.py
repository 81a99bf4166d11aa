#!/usr/bin/env python3
"""Plot of a drawn or routed layout"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")
WIDTH = 900


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PLOT.png")
    layout, image = sys.argv[1:]
    if not os.path.isfile(layout):
        sys.exit(f"plot_layout: no layout {layout}")

    # size the image to the top cell
    print(f"plotting {layout}")
    box = db.Layout()
    box.read(layout)
    die = box.top_cell().dbbox()
    if die.empty() or die.width() <= 0:
        sys.exit(f"plot_layout: {layout} has an empty top cell")
    height = max(1, round(WIDTH * die.height() / die.width()))
    print(f"top cell {die.width():.1f} um by {die.height():.1f} um")

    # load the layout with the kit's colours, every level of the hierarchy shown
    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # write a small image
    view.save_image(image, WIDTH, height)
    print(f"wrote {image} ({os.path.getsize(image) // 1024} kB)")


if __name__ == "__main__":
    main()
