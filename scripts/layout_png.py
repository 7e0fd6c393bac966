"""Draws docs/sccore-layout.png, the committed picture of the drawn array,
from the GDS that `make layout` builds (build/layout/sccore.gds).

GENERATED FILE: docs/sccore-layout.png is made by this script; run it again
after a change to layout/sccore.tcl and commit the PNG.

    make layout
    $PYTHON_EXE scripts/layout_png.py [GDS] [PNG]

Uses KLayout's Python module (pya.LayoutView) with the kit's layer colours;
only the metal, capacitor, well and diffusion layers are shown, so that the
two groups, the dummies and the switch row can be told apart at this size.
A missing GDS or an empty picture is an error.
"""
import os
import sys

import klayout.lay as lay
import klayout.db as db

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
GDS = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "sccore.gds")
PNG = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "docs", "sccore-layout.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# (layer, datatype): what is shown. nwell, diff/tap, poly, li, met1..met5, capm.
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (72, 20), (89, 44)}

if not os.path.isfile(GDS):
    sys.exit("layout_png: no GDS at %s (run `make layout`)" % GDS)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
if os.path.isfile(LYP):
    view.load_layer_props(LYP)
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(it, props)
    it.next()
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 1200, 760)
if not os.path.isfile(PNG) or os.path.getsize(PNG) < 2000:
    sys.exit("layout_png: %s was not written or is empty" % PNG)
print("layout_png: wrote %s (%d bytes)" % (PNG, os.path.getsize(PNG)))
