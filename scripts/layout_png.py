import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = int(globals().get("width", 1200))

view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()

# Height follows the cell's aspect ratio, within a small file
box = view.active_cellview().cell.dbbox()
height = max(200, min(1200, int(WIDTH * box.height() / box.width())))
view.set_config("background-color", "#ffffff")
view.save_image(png, WIDTH, height)
