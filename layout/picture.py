import os

import pya

source = os.environ.get("CORE_GDS", "build/core.gds")
target = os.environ.get("CORE_PNG", "doc/core.png")
width = int(os.environ.get("CORE_PNG_WIDTH", "420"))
window = os.environ.get("CORE_PNG_BOX", "")

view = pya.LayoutView()
view.load_layout(source)
box = pya.DBox(*[float(value) for value in window.split()]) if window else view.active_cellview().cell.dbbox()
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_box(box)
view.save_image(target, width, int(width * box.height() / box.width()))
