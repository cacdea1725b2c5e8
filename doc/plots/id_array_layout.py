# ID array layout picture
# Makes doc/id_array_layout.png from build/gds/id_array.gds (run make gds first).
import os
import sys

import klayout.lay as lay

GDS = "build/gds/id_array.gds"
PNG = "doc/id_array_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH, HEIGHT = 1400, 300
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (50, 0), (67, 0), (36, 0), (126, 0), (125, 0)}

if not os.path.isfile(GDS):
    sys.exit(f"{GDS} is missing: run make gds first")
if not os.path.isfile(LAYER_PROPERTIES):
    sys.exit(f"layer properties not found: {LAYER_PROPERTIES}")

# Load the layout with the kit colours
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# Hide the implant, marker and pin layers
for layer in view.each_layer():
    info = (layer.source_layer, layer.source_datatype)
    layer.visible = info in SHOWN

view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"wrote {PNG}: {os.path.getsize(PNG) / 1000:.0f} kB")
