# Layout pictures: by default doc/gilbert_core_layout.png from build/gds/gilbert_core.gds

import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/gilbert_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/gilbert_core_layout.png"
SCALE = float(sys.argv[3]) if len(sys.argv) > 3 else 12.0
COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

if not os.path.exists(GDS):
    sys.exit("layout_png: %s is missing, build the layout first" % GDS)

# open the layout with the kit's colours
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(COLOURS)
view.max_hier()

# hide the PCells' annotation text
for layer in view.each_layer():
    if layer.source_layer == 63:
        layer.visible = False

# write the picture, 12 pixels a micrometre unless given
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
view.save_image(PNG, int(box.width() * SCALE), int(box.height() * SCALE))
print("layout_png: wrote %s" % PNG)
