"""Layout picture of a cell for its datasheet (KLayout, batch):
  klayout -b -r char/render.py -rd gds=CELL.gds -rd out=CELL.png [-rd lyp=LAYERS.lyp]
The layer colours come from the kit's KLayout layer properties ($PDK_ROOT/sky130A/libs.tech/klayout)."""
import os
import pathlib

import pya

gds = gds  # noqa: F821 (set by -rd)
out = out  # noqa: F821
lyp = globals().get("lyp") or ""
if not lyp:
    root = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout"
    found = sorted(root.rglob("*.lyp"))
    lyp = str(found[0]) if found else ""
view = pya.LayoutView()
view.load_layout(gds, True)
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(out, 640, 480)
