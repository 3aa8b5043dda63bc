# Run by KLayout in batch mode from the project root: klayout -zz -r layout/picture.py
import glob
import os

import pya

properties = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

for gds in sorted(glob.glob("build/layout/*.gds")):
    name = os.path.splitext(os.path.basename(gds))[0]
    view = pya.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(f"doc/layout_{name}.png", 900, 900)
    print(f"wrote doc/layout_{name}.png")
