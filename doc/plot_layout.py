"""Draws the counter's GDS to doc/etspc_counter_layout.png with the kit's layer colours."""
import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
GDS = "build/layout/etspc_counter.gds"
PNG = "doc/etspc_counter_layout.png"
LAYERS = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Wells, implants and markers are hidden so that devices and wiring show.
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (66, 44), (67, 44), (68, 44), (69, 44), (64, 5), (68, 16), (69, 16), (70, 16)}


def main():
    for path in (GDS, LAYERS):
        if not os.path.isfile(path):
            sys.exit(f"plot_layout: no {path}")
    view = lay.LayoutView()
    view.load_layout(GDS)
    view.load_layer_props(LAYERS)
    view.max_hier()
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(PNG, 900, 800)
    print(f"plot_layout: wrote {PNG}")


if __name__ == "__main__":
    main()
