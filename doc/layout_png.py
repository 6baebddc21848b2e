"""Render build/gds/hodmix_core.gds to doc/hodmix_core.png with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/hodmix_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/hodmix_core.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 700)
