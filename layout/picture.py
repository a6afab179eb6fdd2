"""Picture of the drawn front for the docs, in the kit's layer colours."""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3] if len(sys.argv) > 2 else ("build/gds/front.gds", "doc/front_layout.png")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 740)
