#!/usr/bin/env python3
"""Draws build/gds/ilfd.gds as doc/ilfd_layout.png with the kit's KLayout layer colours.

Run with $PYTHON_EXE, which has the klayout module: $PYTHON_EXE doc/layout_plot.py
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "ilfd.gds"
PNG = ROOT / "doc" / "ilfd_layout.png"
# drawing layers only: wells, diffusion, poly, li and metals with their cuts, capm
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)}


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make gds first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        layout = view.cellview(0).layout()
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = info is not None and (info.layer, info.datatype) in SHOWN
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(PNG), 560, 1130)  # about the core's 127 by 258 um
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
