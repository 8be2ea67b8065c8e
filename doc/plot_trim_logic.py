#!/usr/bin/env python3
import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "flow" / "results" / "sky130hd" / "croleap_trim" / "base" / "6_final.gds"
SIZE_PX = 480
SHOWN = {"prBoundary", "nwell", "diff", "poly", "li1", "met1", "met2", "met3", "met4", "met5", "via", "via2", "via3", "via4"}


def main():
    gds = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    target = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "trim_logic_layout.png"
    if not gds.is_file():
        raise SystemExit(f"{gds} is missing; run make flow")
    layers = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not layers.is_file():
        raise SystemExit(f"{layers} is missing")

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(layers))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = node.name.split(".")[0] in SHOWN and ".pin" not in node.name and ".label" not in node.name
        layer.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(target), SIZE_PX, SIZE_PX)


if __name__ == "__main__":
    main()
