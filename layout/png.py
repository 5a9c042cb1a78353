# Renlo layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Render the drawn core's GDS with the kit's layer colours into a small PNG
gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 560)
print(f"layout: wrote {png}")
