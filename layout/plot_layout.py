# Generates doc/core_layout.png from build/layout/vga_core.gds
import os

import pya

tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech")

view = pya.LayoutView()
view.load_layout("build/layout/vga_core.gds", "sg13g2")
view.load_layer_props(os.path.join(tech, "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Vias and the MIM's own cuts hide the wiring at this scale.
hidden = {(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (129, 0), (6, 0)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False

view.zoom_fit()
view.save_image("doc/core_layout.png", 900, 900)
