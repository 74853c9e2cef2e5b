import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "cenra_ota.gds"
PICTURE = ROOT / "doc" / "layout.png"
COLOURS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# layers worth seeing at this scale
SHOWN = {(64, 20), (64, 18), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(size=900):
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    box = view.cellview(0).layout().top_cell().dbbox()
    scale = size / max(box.width(), box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)
    if COLOURS.exists():
        view.load_layer_props(str(COLOURS))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(layers, node)
        layers.next()
    view.zoom_fit()
    PICTURE.parent.mkdir(exist_ok=True)
    view.save_image(str(PICTURE), width, height)
    print(f"wrote {PICTURE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
