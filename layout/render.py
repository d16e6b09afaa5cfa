# Layout picture
#
# Run as: klayout -zz -r layout/render.py (NAIR_GDS and NAIR_PNG override the paths)

import os

import pya

GDS = os.environ.get("NAIR_GDS", "build/gds/nair_core.gds")
PNG = os.environ.get("NAIR_PNG", "doc/layout.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(GDS, True)
if os.path.exists(LYP):
    view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Write a small picture
os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
view.save_image(PNG, int(os.environ.get("NAIR_PNG_SIZE", "900")), int(os.environ.get("NAIR_PNG_SIZE", "900")))
print(f"wrote {PNG} from {GDS}")
