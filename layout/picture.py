import os

import pya

source = os.environ.get("CORE_GDS", "build/core.gds")
target = os.environ.get("CORE_PNG", "doc/core.png")
size = [int(value) for value in os.environ.get("CORE_PNG_SIZE", "600 320").split()]
window = os.environ.get("CORE_PNG_BOX", "")

view = pya.LayoutView()
view.load_layout(source)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
if window:
    view.zoom_box(pya.DBox(*[float(value) for value in window.split()]))
else:
    view.zoom_fit()
view.save_image(target, *size)
