# Offset core picture

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

print(f"plot: drawing {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(kit, "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 1200)
print(f"plot: wrote {png}")
