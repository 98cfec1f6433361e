#!/usr/bin/env python3
"""Draws the ring's layout into a small PNG with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
# implant, marker and text layers are left out so the devices and metals stay readable
HIDDEN = {(93, 44), (94, 20), (95, 20), (86, 20), (66, 13), (125, 44), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "layout" / "ring.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "ring_layout.png")
    parser.add_argument("--width", type=int, default=1500)
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.load_layout(str(args.gds))
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = round(args.width * box.height() / box.width())
    view.save_image_with_options(str(args.out), args.width, height, 0, 0, 0, box, False)
    print(f"{args.out}: {args.width} x {height} px, {args.out.stat().st_size / 1024:.0f} kB")


if __name__ == "__main__":
    main()
