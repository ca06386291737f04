# Layout drawing helpers

import os
import sys

KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path.insert(0, KIT_PYTHON)
sys.path.insert(0, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402, F401, registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
LAYERS.update({f"{metal}.pin": (LAYERS[metal][0], 2) for metal in METALS})
LAYERS.update({f"{metal}.text": (LAYERS[metal][0], 25) for metal in METALS})


def fail(message):
    script = os.path.splitext(os.path.basename(sys.argv[0]))[0]
    print(f"{script} layout: {message}", file=sys.stderr)
    sys.exit(1)


def um(value):
    return int(round(value * 1000))


def bounds(box):
    return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


# Sizes on a 10 nm grid, because the kit's PCells leave a finger off that grid without contacts
def snap(value, grid=0.01):
    return round(round(value / grid) * grid, 3)


def pcell_size(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def layer(cell, name):
    if name not in LAYERS:
        fail(f"no layer {name} in the layer table")
    return cell.layout().layer(*LAYERS[name])


# Kit PCell, one variant for each set of parameters
def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        fail(f"the kit has no PCell {name}")
    return cell


def place(cell, child, x, y, orientation=db.Trans.R0):
    trans = db.Trans(orientation, um(x), um(y))
    cell.insert(db.CellInstArray(child.cell_index(), trans))
    return bounds(child.bbox().transformed(trans))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell, name)).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def via(cell, bottom, top, x, y, columns=1, rows=1):
    stack = pcell(cell.layout(), "via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
    place(cell, stack, x, y)


# Straight wire, or an L through the corner, with its ends drawn past the points by extension
def wire(cell, name, start, end, width, extension=0.0, vertical_first=False):
    (x1, y1), (x2, y2) = start, end
    if y1 == y2 or x1 == x2:
        legs = [(start, end, extension, extension)]
    else:
        corner = (x1, y2) if vertical_first else (x2, y1)
        legs = [(start, corner, extension, width / 2), (corner, end, 0.0, extension)]
    for (ax, ay), (bx, by), before, after in legs:
        if ay == by:
            sign = 1 if bx >= ax else -1
            box(cell, name, ax - sign * before, ay - width / 2, bx + sign * after, ay + width / 2)
        else:
            sign = 1 if by >= ay else -1
            box(cell, name, ax - width / 2, ay - sign * before, ax + width / 2, by + sign * after)


# Pin shape and text on a metal, centred on the point
def label(cell, metal, text, x, y, width, height):
    box(cell, f"{metal}.pin", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    for name in (f"{metal}.pin", f"{metal}.text"):
        cell.shapes(layer(cell, name)).insert(db.Text(text, db.Trans(um(x), um(y))))


# Bounding boxes of a layer's shapes in a cell and its children
def shapes(cell, name):
    found = []
    iterator = cell.begin_shapes_rec(layer(cell, name))
    while not iterator.at_end():
        found.append(bounds(iterator.shape().bbox().transformed(iterator.trans())))
        iterator.next()
    return sorted(set(found))


def write(layout, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
