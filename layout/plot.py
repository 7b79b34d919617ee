#---------------------------------------------------------------------
# plot.py    picture of the drawn core, from its GDS
#---------------------------------------------------------------------
"""Run in KLayout, from the project's root:

    klayout -zz -rd gds=build/layout/jonvel_core.gds -rd png=doc/layout_core.png -r layout/plot.py
"""

import os
from pathlib import Path

import klayout.lay as lay

LYP = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {1, 5, 8, 10, 30, 50, 67, 36, 126, 134}   # Activ, poly, metals, MIM

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(str(LYP))
view.max_hier()

# metals and devices, and the port labels on TopMetal2
for node in view.each_layer():
    node.visible = (node.source_layer in SHOWN and node.source_datatype == 0
                    or (node.source_layer, node.source_datatype) == (134, 25))
    node.dither_pattern = 5 if node.source_layer in (126, 134) else node.dither_pattern

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.zoom_fit()
view.save_image(png, 1200, 920)
