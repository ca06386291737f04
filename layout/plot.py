# Layout picture

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
source = os.path.join(ROOT, sys.argv[1] if len(sys.argv) > 1 else "build/gds/mixer_core.gds")
target = os.path.join(ROOT, sys.argv[2] if len(sys.argv) > 2 else "doc/mixer_core_layout.png")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Load the cell with the kit's colours
view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Hide the marker layers that only cover the picture
hidden = {"TEXT", "HeatTrans", "HeatRes", "EXTBlock", "Substrate", "nBuLay", "PolyRes"}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if node.name.split(".")[0] in hidden or node.source_layer in (63, 51, 52, 111, 40, 32, 128):
        node.visible = False
    iterator.next()

# Write a picture of about 1100 pixels on its long side
cell = view.active_cellview().cell
bbox = cell.dbbox()
scale = 1100 / max(bbox.width(), bbox.height())
view.save_image(target, int(bbox.width() * scale) + 20, int(bbox.height() * scale) + 20)
print(f"layout picture: {target}, {os.path.getsize(target) // 1024} kB")
