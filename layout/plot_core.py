import os
import sys
from pathlib import Path

try:
    import klayout.lay as lay
except ImportError:
    import pya as lay

LAYOUT = Path("build/gds/iq_core.gds")
PICTURE = Path("doc/iq_core_layout.png")
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (50, 0), (128, 0)}
WIDTH = 1600

if not LAYOUT.is_file():
    sys.exit(f"{LAYOUT}: missing, run make layout first")

view = lay.LayoutView()
view.load_layout(str(LAYOUT))
view.load_layer_props(str(PROPERTIES))
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
PICTURE.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PICTURE), WIDTH, round(WIDTH * box.height() / box.width()) + 40)
print(f"wrote {PICTURE}")
