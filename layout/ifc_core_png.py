# Generates doc/ifc_core_layout.png, the picture of the drawn core, from build/gds/ifc_core.gds.
import os

import pya

GDS = globals().get("gds", "build/gds/ifc_core.gds")
PNG = globals().get("png", "doc/ifc_core_layout.png")
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HIDDEN = ("TEXT", "HeatTrans", "HeatRes", "Substrate", "EXTBlock")   # markers that only clutter
WIDTH = 1200

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
for layer in view.each_layer():
    if layer.source_name in HIDDEN or layer.name.split(".")[0] in HIDDEN:
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.box()
view.save_image(PNG, WIDTH, int(WIDTH * box.height() / box.width()))
print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")
