# ==============================================================================
# picture.py : PNG views of the drawn cells
# ==============================================================================

import os

import pya

folder = globals().get("gds", "build/gds")
target = globals().get("doc", "doc")
cells  = globals().get("cells", "bitcell_tile sense_slice").split()
side   = 900

for name in cells:
    view = pya.LayoutView()
    view.load_layout(os.path.join(folder, f"{name}.gds"), True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).cell.dbbox()
    scale = side / max(box.width(), box.height())
    view.save_image(os.path.join(target, f"{name}.png"), int(scale * box.width()), int(scale * box.height()))
