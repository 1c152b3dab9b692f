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

# Title line above the cell and a 100 um scale bar below it
box = view.active_cellview().cell.dbbox()
margin = 0.05 * box.height()
title = pya.Annotation()
title.p1 = pya.DPoint(box.left, box.top + margin)
title.p2 = pya.DPoint(box.right, box.top + margin)
title.fmt = f"vga_core as drawn (GDS), {box.width():.0f} x {box.height():.0f} um"
title.style = pya.Annotation.StyleLine
view.insert_annotation(title)
scale = pya.Annotation()
scale.p1 = pya.DPoint(box.left, box.bottom - margin)
scale.p2 = pya.DPoint(box.left + 100, box.bottom - margin)
scale.fmt = "100 um"
scale.style = pya.Annotation.StyleRuler
view.insert_annotation(scale)

view.zoom_box(box.enlarged(0.03 * box.width(), 0.1 * box.height()))
view.save_image("doc/core_layout.png", 640, 640)
