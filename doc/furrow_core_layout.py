# Picture of the drawn core for the README and the datasheet, made by `make layout_picture`
import os

import pya

view = pya.LayoutView()
view.load_layout("build/gds/furrow_core.gds", "sg13g2")
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# The PCells annotate every device in text, which is unreadable at this scale.
view.set_config("text-visible", "false")

view.zoom_fit()
view.save_image("doc/furrow_core_layout.png", 1200, 580)
