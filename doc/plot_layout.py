#!/usr/bin/env python3
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
LAYERS = pathlib.Path("/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    gds = ROOT / "build" / "layout" / "croleap_core.gds"
    if not gds.is_file():
        raise SystemExit(f"{gds} is missing; run make layout")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    if LAYERS.is_file():
        view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    target = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc" / "layout.png"
    view.save_image(str(target), 900, 630)


if __name__ == "__main__":
    main()
