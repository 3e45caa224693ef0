# Generated picture: doc/layout.png is written from build/layout/core.gds by make picture.
import os
import pya

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
if os.path.exists(kit):
    view.load_layer_props(kit)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 560, 600)
