# ==============================================================================
# picture.py : PNG view of the routed sequencer
# ==============================================================================

import os

import pya

gds    = globals().get("gds", "build/flow/results/ihp-sg13g2/trim_ctrl/base/6_final.gds")
target = globals().get("out", "doc/controller_layout.png")
side   = 600

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.cellview(0).cell.dbbox()
scale = side / max(box.width(), box.height())
view.save_image(target, int(scale * box.width()), int(scale * box.height()))
