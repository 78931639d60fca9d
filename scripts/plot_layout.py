#!/usr/bin/env python3
# ======================================================================
# plot_layout.py  PNG of a drawn cell with the kit's layer colours
# ======================================================================
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main() -> int:
    if len(sys.argv) != 3:
        print("usage: plot_layout.py LAYOUT.gds IMAGE.png", file=sys.stderr)
        return 2
    gds, image = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        print(f"plot_layout: no layout at {gds}", file=sys.stderr)
        return 1
    colours = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not colours.is_file():
        print(f"plot_layout: no layer properties at {colours}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(image), 900, 720)
    return 0


if __name__ == "__main__":
    sys.exit(main())
