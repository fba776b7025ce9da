# Pribal core layout picture

import os
import pya

gds = "build/layout/pribal_core.gds"

# Take the picture's path and width from -rd, with defaults for make layout-png
png = globals().get("png", "build/doc/pribal_core_layout.png")
width = int(globals().get("width", "2000"))

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# Draw it to scale with a small margin
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
height = int(width * box.height() / box.width())
os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image(png, width, height)
print(f"layout-png: wrote {png}, {width} by {height} pixels")
