# ==============================================================================
# picture.py : PNG views of the drawn cells
# ==============================================================================

import os

import pya

folder = globals().get("gds", "build/gds")
target = globals().get("doc", "doc")
cells  = globals().get("cells", "bitcell_tile sense_slice").split()
width  = 800

for name in cells:
    view = pya.LayoutView()
    view.load_layout(os.path.join(folder, f"{name}.gds"), True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).cell.dbbox()
    view.save_image(os.path.join(target, f"{name}.png"), width, int(width * box.height() / box.width()))
