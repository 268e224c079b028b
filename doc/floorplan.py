# ----------------------------------------------------------------------------
# floorplan.py  PNG of a block's floorplan from its GDS
# ----------------------------------------------------------------------------
# Run as: .venv/bin/python doc/floorplan.py build/block/ota_fc.gds doc/ota_fc_floorplan.png
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour and whether it is hatched
LAYERS = [
    (31, 0, 0xc8c850, True),     # NWell
    (1, 0, 0x2e9e3e, False),     # Activ
    (5, 0, 0xd03030, False),     # GatPoly
    (8, 0, 0x3050d0, True),      # Metal1
    (10, 0, 0xc040c0, True),     # Metal2
    (30, 0, 0x30b0b0, False),    # Metal3
    (50, 0, 0xe0a020, False),    # Metal4
    (30, 25, 0xffffff, False),   # Metal3 labels
]


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: floorplan.py GDS PNG")
    gds, png = (Path(argument) for argument in arguments)
    if not gds.is_file():
        sys.exit(f"floorplan.py: {gds} not found")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, hatched in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 5 if hatched else 0
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    partial = png.with_name(png.name + ".partial")
    view.save_image(str(partial), 1600, 900)
    partial.replace(png)


if __name__ == "__main__":
    main(sys.argv[1:])
