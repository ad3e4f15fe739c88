"""Plot of the drawn ring"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/ring.gds"
PNG = ROOT / "doc/ring_layout.png"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Leave out the marker layers that the PCells carry, which hide the devices
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (128, 0), (111, 0), (32, 0)}


def main():
    if not GDS.is_file():
        sys.exit(f"missing {GDS}; run make layout first")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"missing {LAYER_PROPERTIES}")
    print(f"reading {GDS}", flush=True)

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Hide markers and layers with no shapes
    layout = view.cellview(0).layout()
    used = {(info.layer, info.datatype) for info in (layout.get_info(i) for i in layout.layer_indexes())}
    for node in view.each_layer():
        key = (node.source_layer, node.source_datatype)
        node.visible = key in used and key not in HIDDEN
    view.zoom_fit()

    # Write the picture
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), 640, 1000)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
