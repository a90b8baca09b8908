# Picture of a drawn block for the README and the datasheet, made by `make layout_picture`
# Run as klayout -zz -rd cell=NAME -rd width=PIXELS -rd height=PIXELS -r doc/layout_picture.py
import os

import pya

view = pya.LayoutView()
view.load_layout(f"build/gds/{cell}.gds", "sg13g2")  # noqa: F821 (set by -rd)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# The PCells annotate every device in text, which is unreadable at this scale.
view.set_config("text-visible", "false")

view.zoom_fit()
view.save_image(f"doc/{cell}_layout.png", int(width), int(height))  # noqa: F821
