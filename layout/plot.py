# Layout picture

import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
source = os.path.join(ROOT, sys.argv[1] if len(sys.argv) > 1 else "build/gds/mixer_core.gds")
target = os.path.join(ROOT, sys.argv[2] if len(sys.argv) > 2 else "doc/mixer_core_layout.png")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Picture width and the axes' sizes, in pixels
WIDTH = 800
LABEL = 16
TICK = 8
GAP = 6
LINE = 2
LEFT_MARGIN = 4 * LABEL + TICK + 3 * GAP
RIGHT_MARGIN = 2 * LABEL
BOTTOM_MARGIN = 2 * LABEL + TICK + 4 * GAP
TOP_MARGIN = 2 * LABEL
AXES = db.LayerInfo(1000, 0)

# Load the cell with the kit's colours
view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(properties)
view.set_config("grid-visible", "false")
view.set_config("grid-show-ruler", "false")
view.max_hier()

# Hide the marker layers that only cover the picture
hidden = {"TEXT", "HeatTrans", "HeatRes", "EXTBlock", "Substrate", "nBuLay", "PolyRes"}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if node.name.split(".")[0] in hidden or node.source_layer in (63, 51, 52, 111, 40, 32, 128):
        node.visible = False
    iterator.next()

# Scale of the picture from the cell's width and the margins
layout = view.active_cellview().layout()
cell = view.active_cellview().cell
bbox = cell.dbbox()
um_per_pixel = bbox.width() / (WIDTH - LEFT_MARGIN - RIGHT_MARGIN)
height = int(math.ceil(bbox.height() / um_per_pixel)) + TOP_MARGIN + BOTTOM_MARGIN
left = bbox.left - LEFT_MARGIN * um_per_pixel
bottom = bbox.bottom - BOTTOM_MARGIN * um_per_pixel
frame = db.DBox(left, bottom, left + WIDTH * um_per_pixel, bottom + height * um_per_pixel)

# Tick spacing of 1, 2 or 5 times a power of ten, at most 12 ticks on the longer side
extent = max(bbox.width(), bbox.height())
step = min(factor * 10 ** power for power in range(-2, 5) for factor in (1, 2, 5)
           if extent / (factor * 10 ** power) <= 12)

# Draw the axes on a layer of their own in the loaded copy, as shapes that scale with the cell
axes = cell.shapes(layout.layer(AXES))
node = lay.LayerPropertiesNode()
node.source = f"{AXES.layer}/{AXES.datatype}@1"
node.name = "axes"
node.fill_color = node.frame_color = 0xffffff
node.dither_pattern = 0
view.insert_layer(view.end_layers(), node)
generator = db.TextGenerator.default_generator()
capital = generator.text("0", layout.dbu).bbox().height() * layout.dbu


def pixels(count):
    return count * um_per_pixel


# Place text with capitals of LABEL pixels, its anchor at the point
def text(string, x, y, horizontal, vertical):
    glyphs = generator.text(string, layout.dbu, pixels(LABEL) / capital)
    size = glyphs.bbox()
    dx = {"left": 0, "centre": -size.width() // 2, "right": -size.width()}[horizontal]
    dy = {"bottom": 0, "top": -size.height()}[vertical]
    axes.insert(glyphs.moved(int(round(x / layout.dbu)) + dx, int(round(y / layout.dbu)) + dy))


def line(x1, y1, x2, y2):
    half = pixels(LINE) / 2
    axes.insert(db.DBox(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))


# Horizontal axis under the cell
axis_y = bbox.bottom - pixels(GAP)
line(bbox.left, axis_y, bbox.right, axis_y)
for index in range(math.ceil(bbox.left / step), math.floor(bbox.right / step) + 1):
    x = index * step
    line(x, axis_y, x, axis_y - pixels(TICK))
    text(f"{x:g}", x, axis_y - pixels(TICK + GAP), "centre", "top")
text("x (um)", (bbox.left + bbox.right) / 2, axis_y - pixels(TICK + 3 * GAP + LABEL), "centre", "top")

# Vertical axis left of the cell
axis_x = bbox.left - pixels(GAP)
line(axis_x, bbox.bottom, axis_x, bbox.top)
for index in range(math.ceil(bbox.bottom / step), math.floor(bbox.top / step) + 1):
    y = index * step
    line(axis_x, y, axis_x - pixels(TICK), y)
    text(f"{y:g}", axis_x - pixels(TICK + GAP), y - pixels(LABEL) / 2, "right", "bottom")
text("y (um)", axis_x, bbox.top + pixels(GAP), "left", "bottom")

# Write the picture without oversampling
# Oversampling smoothed the labels but blended the dither patterns into many
# colours, which took the PNG over 250 kB.
view.save_image_with_options(target, WIDTH, height, 0, 1, 0, frame, False)
size = os.path.getsize(target) // 1024
print(f"layout picture: {target}, {WIDTH} by {height} pixels, ticks every {step:g} um, {size} kB")
