# Pictures of the drawn blocks for the documents, from build/layout/*.gds.
# Run as: klayout -zz -r doc/layouts.py (make layout-plots)
import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

pictures = {
    "kaidet_reference": "layout_reference.png",
    "kaidet_preamp": "layout_preamp.png",
    "kaidet_divider": "layout_divider.png",
    "kaidet": "layout_macro.png",
    "kaidet_divider_io": "layout_divider_io.png",
    "kaidet_dual": "layout_dual.png",
}

for block, name in pictures.items():
    gds = os.path.join(root, "build", "layout", block + ".gds")
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    image = os.path.join(root, "doc", name)
    width, height = {"kaidet": (960, 640), "kaidet_dual": (800, 840)}.get(block, (640, 720))
    view.save_image(image, width, height)
    print(f"wrote {image}")
