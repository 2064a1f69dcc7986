# ----------------------------------------------------------------------------
# sc_core_layout.py    sampling core layout plot, KLayout batch
# ----------------------------------------------------------------------------

import os
import pya

kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
width = int(globals().get("width", "1400"))
height = int(globals().get("height", "1000"))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(kit)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# the view's own box when one is given (x1,y1,x2,y2 in um), otherwise the cell
if "window" in globals():
    x1, y1, x2, y2 = (float(v) for v in window.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
view.save_image(png, width, height)
