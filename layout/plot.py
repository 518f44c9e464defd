#!/usr/bin/env python3
"""Draw a GDS to a PNG with the kit's layer colours: plot.py IN.gds OUT.png [x0 y0 x1 y1]."""
import os
import pathlib
import sys

import klayout.lay as lay

LYP = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main():
    if len(sys.argv) not in (3, 7):
        raise SystemExit("usage: plot.py IN.gds OUT.png [x0 y0 x1 y1]")
    view = lay.LayoutView()
    view.load_layout(sys.argv[1], True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    if len(sys.argv) == 7:
        import klayout.db as db
        view.zoom_box(db.DBox(*map(float, sys.argv[3:7])))
    else:
        view.zoom_fit()
    view.save_image(sys.argv[2], 800, 800)


if __name__ == "__main__":
    main()
