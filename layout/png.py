"""Pictures of the drawn core cells for the documentation, made with KLayout's Python module."""

import argparse
import os
import pathlib

import klayout.lay as lay

# layers shown, so that the pictures stay small and readable
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def picture(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    lyp = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if lyp.exists():
        view.load_layer_props(str(lyp))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    for cell, size in (("ota", (640, 800)), ("cmfb", (560, 640))):
        picture(pathlib.Path(args.gds) / f"{cell}.gds", pathlib.Path(args.out) / f"layout-{cell}.png", *size)


if __name__ == "__main__":
    main()
