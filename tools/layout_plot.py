"""Plot of a layout"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Marker layers that the device PCells carry, which hide the devices
MARKERS = {(63, 0), (51, 0), (52, 0), (40, 0), (128, 0), (111, 0), (32, 0)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", nargs=2, type=int, default=(640, 640), metavar=("WIDTH", "HEIGHT"))
    parser.add_argument("--labels", action="store_true", help="show the port labels")
    parser.add_argument("--hide-markers", action="store_true", help="leave out the PCells' marker layers")
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        sys.exit(f"missing {arguments.gds}; build it first")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"missing {LAYER_PROPERTIES}")
    print(f"reading {arguments.gds}", flush=True)

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if arguments.labels else "false")
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Show only the layers that carry shapes
    hidden = MARKERS if arguments.hide_markers else set()
    layout = view.cellview(0).layout()
    used = {(info.layer, info.datatype) for info in (layout.get_info(i) for i in layout.layer_indexes())}
    for node in view.each_layer():
        key = (node.source_layer, node.source_datatype)
        node.visible = key in used and key not in hidden
    view.zoom_fit()

    # Write the picture
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), *arguments.size)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
