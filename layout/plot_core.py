"""Generates doc/stack_core.png from build/gds/stack_core.gds with KLayout's own view (make layout-png)."""

import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/stack_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/stack_core.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
# drawn layers worth seeing at this scale, from the substrate up; the rest stay hidden
SHOWN = {(1, 0), (14, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (33, 0),
         (8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.6")
view.set_config("text-color", "#000000")
view.set_config("apply-text-trans", "false")
view.set_config("grid-visible", "false")
view.zoom_fit()
os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
view.save_image(PNG, 1000, 620)
print(f"wrote {PNG}: {os.path.getsize(PNG) // 1024} kB")
