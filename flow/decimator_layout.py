# =============================================================================
# decimator_layout.py : picture of the routed decimator
# =============================================================================
# Run with the kit's Python, which has the klayout module, after the flow:
#   $PYTHON_EXE flow/decimator_layout.py
# It made doc/decimator_layout.png from the flow's final GDS.

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from picture import save  # noqa: E402

RESULTS = os.path.join(ROOT, "build", os.environ.get("DECIMATOR_WORK", "decimator_flow"), "results", "ihp-sg13g2", "decimator", "base")
GDS = os.path.join(RESULTS, "6_final.gds")
PNG = os.path.join(ROOT, "doc", "decimator_layout.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

if not os.path.isfile(GDS):
    sys.exit(f"decimator_layout.py: {GDS} is missing, run the flow first")

# size
layout = db.Layout()
layout.read(GDS)
top = layout.top_cell()
box = top.dbbox()
print(f"die        {box.width():8.2f} x {box.height():8.2f} um")

# picture
view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
save(view, PNG, 700, 700,
     f"decimator, {box.width():.2f} x {box.height():.2f} um, routed by the stock flow; "
     "made by flow/decimator_layout.py")
print(f"picture    {PNG}, {os.path.getsize(PNG) / 1024:.0f} kB")
