# ============================================================================
# vernier_layout.py: left end of the vernier layout, writes vernier_layout.png
# ============================================================================
# Run with the klayout module after `make layout`:
#   $PYTHON_EXE doc/plots/vernier_layout.py [build/layout/vernier.gds] [png]
# The view shows the input buffer, the left dummy, the lead-in cell and the
# first pair, stages 1 and 2 about their shared load block; the other pairs
# repeat it along the row.

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vernier.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/vernier_layout.png"
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# left end, in um
view.zoom_box(db.DBox(-0.5, -0.5, 78.0, 21.4))
view.save_image(png, 1600, 447)
print(f"wrote {png}")
