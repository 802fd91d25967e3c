import os
import sys

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

if len(sys.argv) != 3:
    sys.exit("usage: render_png.py FINAL_GDS PNG")
gds, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"render_png.py: {gds} is missing")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 800)
