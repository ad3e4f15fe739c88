"""Plot of the routed control logic"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/flow/results/ihp-sg13g2/pll_ctrl/base/6_final.gds"
PNG = ROOT / "doc/flow_layout.png"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SIZE = 640


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    if not gds.is_file():
        sys.exit(f"missing {gds}; run make flow first")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"missing {LAYER_PROPERTIES}")
    print(f"reading {gds}", flush=True)

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Show only the layers that carry shapes
    layout = view.cellview(0).layout()
    used = {(info.layer, info.datatype) for info in (layout.get_info(i) for i in layout.layer_indexes())}
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in used
    view.zoom_fit()

    # Write the picture
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), SIZE, SIZE)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
