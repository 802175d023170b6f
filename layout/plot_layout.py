# ============================================================================
# plot_layout.py  Picture of a drawn layout for the datasheet
# ============================================================================
import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
GDS = globals().get("gds", os.path.join(ROOT, "build", "gds", "mlsa.gds"))
PNG = globals().get("png", os.path.join(ROOT, "doc", "mlsa_layout.png"))
WIDTH = int(globals().get("width", 320))
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Layers shown, bottom to top
SHOWN = [(31, 0), (14, 0), (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0),
         (49, 0), (50, 0), (66, 0), (67, 0), (36, 0), (125, 0), (126, 0)]

if not os.path.exists(GDS):
    raise SystemExit(f"no layout at {GDS}")

view = lay.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(PROPERTIES)
view.max_hier()

for entry in view.each_layer():
    entry.visible = (entry.source_layer, entry.source_datatype) in SHOWN

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.cellview(0).cell.dbbox()
height = int(WIDTH * box.height() / box.width())
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, WIDTH, height)
print(f"wrote {PNG} ({WIDTH} x {height})")
