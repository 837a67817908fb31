# Pictures of the drawn blocks for the documents, from build/layout/*.gds.
# Run as: klayout -zz -r doc/layouts.py (make layout-plots)
import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

for block in ("kaidet_reference", "kaidet_preamp"):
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
    image = os.path.join(root, "doc", f"layout_{block.split('_', 1)[1]}.png")
    view.save_image(image, 640, 720)
    print(f"wrote {image}")
