#!/usr/bin/env python3
# Core layout plot
# Generates doc/core_layout.png from build/gds/rutsine_core.gds.

import os
import sys

import klayout.lay as lay

GDS = "build/gds/rutsine_core.gds"
PNG = "doc/core_layout.png"
LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 1000


def main():
    if not os.path.isfile(GDS):
        print(f"plot: no {GDS}, run make gds first", file=sys.stderr)
        return 1

    # Load the layout with the kit's colours and show every level
    print(f"plot: reading {GDS}")
    view = lay.LayoutView()
    view.load_layout(GDS, 0)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYERS))
    view.max_hier()
    view.zoom_fit()

    # Keep the aspect of the cell in the picture
    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(PNG, WIDTH, height)
    print(f"plot: wrote {PNG}, {WIDTH} x {height} pixels, {os.path.getsize(PNG) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
