#!/usr/bin/env python3
"""Draw build/gds/slice_pair.gds into doc/slice_pair.png, the picture that doc/ keeps."""

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "gds" / "slice_pair.gds"
PICTURE = ROOT / "doc" / "slice_pair.png"
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main():
    if not LAYOUT.is_file():
        sys.exit(f"plot_slice_pair: {LAYOUT} is missing; run 'make layout' first")
    view = lay.LayoutView()
    view.load_layout(str(LAYOUT), True)
    if PROPERTIES.is_file():
        view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PICTURE), 1100, 500)
    print(f"wrote {PICTURE}")


if __name__ == "__main__":
    main()
