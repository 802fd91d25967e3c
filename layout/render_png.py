# Generates doc/richold_core.png from build/gds/richold_core.gds; run as klayout -zz -r layout/render_png.py
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

view = pya.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "gds", "richold_core.gds"), 0)
view.load_layer_props(os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(ROOT, "doc", "richold_core.png"), 1200, 780)
