"""Writes a PNG of the drawn OTA core."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

HIDDEN = {(93, 44), (94, 20), (95, 20), (125, 44)}   # implants and npc hide the devices


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=1000)
    arguments = parser.parse_args()

    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        raise SystemExit(f"plot: no layer properties at {properties}")
    view = lay.LayoutView()
    view.load_layout(arguments.gds, 0)
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, arguments.pixels, arguments.pixels)


if __name__ == "__main__":
    main()
