# PNG of the drawn core for the docs, from the GDS that make layout writes
import os

import pya

gds = os.environ.get("GDS", "build/gds/touwave_core.gds")
png = os.environ.get("PNG", "doc/touwave_core_layout.png")
technology = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(technology)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 600, 600)
print(f"wrote {png}")
