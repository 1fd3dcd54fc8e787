"""Picture of a drawn layout, for the documentation (run under the Python that has KLayout)."""

import argparse
import os
import pathlib

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Show the layers that tell the array's story: devices, the bottom-plate
# channels (met2), plates (met3, capm), the channel sheets and buses (met4)
# and the top-plate strips (met5)
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20), (72, 20)}


def draw(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), str(LAYER_PROPERTIES), True)
    view.max_hier()
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.zoom_fit()
    view.save_image(str(png), width, height)
    box = view.cellview(0).cell.dbbox()
    print(f"layout picture: {png}, {box.width():.1f} x {box.height():.1f} um")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=1000)
    args = parser.parse_args()
    if not args.gds.is_file():
        parser.error(f"{args.gds} does not exist; run make layout")
    draw(args.gds, args.png, args.width, args.height)


if __name__ == "__main__":
    main()
