#!/usr/bin/env python3
"""Draw a GDS layout as a small PNG with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(gds, png, width=1000, height=520):
    if not Path(gds).is_file():
        print(f"layout_png: no layout at {gds}; run make layout first", file=sys.stderr)
        return 1
    print(f"layout_png: drawing {gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)

    # Take the kit's layer colours where the kit has them
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if colours.is_file():
        view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    print(f"layout_png: wrote {png}", flush=True)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: layout_png.py LAYOUT.gds OUT.png", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
