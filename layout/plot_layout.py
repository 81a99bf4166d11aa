#!/usr/bin/env python3
"""Plot of a drawn layout"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PLOT.png")
    layout, image = sys.argv[1:]
    if not os.path.isfile(layout):
        sys.exit(f"plot_layout: no layout {layout}")

    # load the layout with the kit's colours, every level of the hierarchy shown
    print(f"plotting {layout}")
    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # write a small image
    view.save_image(image, 900, 880)
    print(f"wrote {image} ({os.path.getsize(image) // 1024} kB)")


if __name__ == "__main__":
    main()
