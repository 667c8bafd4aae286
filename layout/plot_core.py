#!/usr/bin/env python3
# Plot of the drawn core

import os
import sys
from pathlib import Path

import klayout.lay as lay

GDS = Path("build/gds/trimosc_core.gds")
PNG = Path("doc/layout_core.png")
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# check the inputs
for path in (GDS, PROPERTIES):
    if not path.is_file():
        sys.exit(f"plot_core: {path} is missing")

# render with the kit's layer colours, without a display
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(GDS), True)
view.load_layer_props(str(PROPERTIES))
view.max_hier()
view.zoom_fit()

# hide marker layers that only clutter the plot
hidden = {"TEXT", "HeatTrans", "HeatRes", "Substrate", "EXTBlock", "PolyRes"}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if properties.name.split(".")[0] in hidden:
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), 1000, 880)
print(f"wrote {PNG} ({PNG.stat().st_size // 1024} kB)")
