# ------------------------------------------------------------------------------
# image.py  writes doc/core_layout.png from the drawn core
# ------------------------------------------------------------------------------

import pya

GDS   = "build/layout/core.gds"
IMAGE = "doc/core_layout.png"

view = pya.LayoutView()
view.load_layout(GDS, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(IMAGE, 560, 800)
print("wrote " + IMAGE)
