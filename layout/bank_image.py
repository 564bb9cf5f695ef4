# Generates doc/bank_layout.png from build/layout/bank.gds
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[1] if "__file__" in globals() else Path.cwd()
GDS = ROOT / "build" / "layout" / "bank.gds"
PNG = ROOT / "doc" / "bank_layout.png"
LAYER_PROPERTIES = Path(pya.Technology.technology_by_name("sg13g2").base_path()) / "sg13g2.lyp"

# drawn layers only; the kit's text, pin and thermal layers would hide the devices
SHOWN = {(1, 0), (5, 0), (14, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0)}

view = pya.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(LAYER_PROPERTIES))
iterator = view.begin_layers()
while not iterator.at_end():
    layer = iterator.current()
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    iterator.next()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(str(PNG), 900, round(900 * box.height() / box.width()))
print(f"wrote {PNG.relative_to(ROOT)}: {PNG.stat().st_size // 1024} kB")
