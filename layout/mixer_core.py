# Mixer core layout

import os
import re
import sys

KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path.insert(0, KIT_PYTHON)
sys.path.insert(0, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build/gds/mixer_core.gds")
BLOCKS = ["gm_stage", "cg_buffer", "quad", "if_load"]

# Placement, bottom row first. Entries: NAME (whole device), ("pair", A, B) interdigitated
# single fingers between dummies, ("centroid", A, B) as A B B A halves.
ROWS = [
    ["xgm.xccp", "xgm.xcdp", "xgm.xcvcas", "xgm.xcvg", "xgm.xcdn", "xgm.xccn"],
    ["xgm.xrfp", "xgm.xbyp", "xgm.xinvn", "xgm.xcasn", "xgm.xdiode", "xgm.xvgoff", "xgm.xbyn", "xgm.xrfn"],
    [("pair", "xgm.xm1", "xgm.xm2")],
    [("pair", "xgm.xm3", "xgm.xm4")],
    ["xcg.xinvn", "xcg.xgoff", "xcg.xgref", "xcg.xrx", ("centroid", "xcg.xm1", "xcg.xm2"), "xcg.xsref", "xcg.xsoff", "xcg.xsink"],
    [("quad", "xquad.xm1", "xquad.xm2", "xquad.xm3", "xquad.xm4")],
    ["xgm.xinvp", "xgm.xcasp", "xcg.xinvp", ("pair", "xload.xmp", "xload.xmn")],
    ["xcg.xcsink", "xcg.xcgate", "xload.xcfp", "xload.xcfn"],
]

# Nets whose tracks are drawn to the same length
PAIRS = [("rfp", "rfn"), ("dp", "dn"), ("sp", "sn"), ("ifp", "ifn"), ("lop", "lon"),
         ("xgm_gp", "xgm_gn"), ("xgm_xp", "xgm_xn"), ("qp", "qn")]

# Spine order, so each LO column lies between both IF columns
SPINE_FIRST = ["ifp", "lon", "ifn", "lop"]
SUPPLIES = ["VDD", "VSS"]

DEVICE_GAP = 0.8
TRACK_PITCH = 0.8
SUPPLY_WIDTH = 1.0
SIGNAL_WIDTH = 0.3
CHANNEL_MARGIN = 0.6
ROW_MARGIN = 1.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0),
}


def fail(message):
    print(f"mixer_core layout: {message}", file=sys.stderr)
    sys.exit(1)


def value_um(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", text)
    if not match:
        fail(f"cannot read the size {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_subckt(path):
    ports, devices, instances = None, {}, []
    with open(path) as source:
        for line in source:
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                ports = words[2:]
            elif words[0].lower().startswith("x"):
                params = {k: v for k, v in (w.split("=") for w in words if "=" in w)}
                plain = [w for w in words[1:] if "=" not in w]
                devices[words[0]] = {"nets": plain[:-1], "model": plain[-1], "params": params}
                instances.append(words[0])
    return ports, devices


# Read the core and its four blocks
core_ports, core_instances = read_subckt(os.path.join(ROOT, "cells/mixer_core.spice"))
devices = {}
for instance, entry in core_instances.items():
    block = entry["model"]
    if block not in BLOCKS:
        fail(f"cells/mixer_core.spice instantiates {block}, which this script does not draw")
    ports, block_devices = read_subckt(os.path.join(ROOT, f"cells/{block}.spice"))
    mapping = dict(zip(ports, entry["nets"]))
    for name, device in block_devices.items():
        nets = [mapping.get(net, f"{instance}_{net}") for net in device["nets"]]
        devices[f"{instance}.{name}"] = dict(device, nets=nets)


def placed_names(entry):
    return [entry] if isinstance(entry, str) else list(entry[1:])


# Check the device lists against the placement
placed = [name for row in ROWS for entry in row for name in placed_names(entry)]
missing = sorted(set(devices) - set(placed))
extra = sorted(set(placed) - set(devices))
if missing:
    fail("the cell files hold devices that no row places: " + ", ".join(missing))
if extra:
    fail("the rows place devices that the cell files lack: " + ", ".join(extra))

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("mixer_core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def um(value):
    return int(round(value * 1000))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


pcell_cache = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcell_cache:
        pcell_cache[key] = layout.create_cell(name, "SG13_dev", params)
    return pcell_cache[key]


def place(cell, child, x, y):
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(um(x), um(y))))
    return child.bbox()


def via(cell, bottom, top_layer, x, y, columns=1, rows=1):
    stack = pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows)
    place(cell, stack, x, y)


def shapes_of(child, name):
    found = []
    iterator = child.begin_shapes_rec(layer[name])
    while not iterator.at_end():
        bbox = iterator.shape().bbox().transformed(iterator.trans())
        found.append((bbox.left / 1000, bbox.bottom / 1000, bbox.right / 1000, bbox.top / 1000))
        iterator.next()
    return sorted(set(found))


def fmt(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


class Row:
    def __init__(self):
        self.cell = layout.create_cell(f"row{len(rows)}")
        self.x = 0.0
        self.pins = {"top": [], "bottom": []}
        self.nmos = self.pmos = False
        self.bottom = 0.0
        self.top = 0.0

    def pin(self, side, net, x, y):
        self.pins[side].append((net, x, y))

    def extent(self, bbox):
        self.bottom = min(self.bottom, bbox.bottom / 1000)
        self.top = max(self.top, bbox.top / 1000)


# MOS part with gate strap, source bar and drain bar
def draw_mos(row, model, width, length, fingers, drain, gate, source):
    kind = "pmos" if model.endswith("pmos") else "nmos"
    device = pcell(kind, w=fmt(width), l=fmt(length), ng=fingers)
    x0 = row.x - device.bbox().left / 1000
    row.extent(place(row.cell, device, x0, 0).moved(um(x0), 0))
    strips = sorted({(s[0], s[2]) for s in shapes_of(device, "Metal1") if s[1] <= 0.001 and s[3] > 0})
    gates = shapes_of(device, "GatPoly")
    finger_width = width / fingers
    sources, drains = strips[0::2], strips[1::2]

    # gate strap and contact above the fingers
    strap_bottom = finger_width + 0.18
    gate_x = x0 + (gates[0][0] + gates[-1][2]) / 2
    left = min(x0 + gates[0][0], gate_x - 0.15)
    right = max(x0 + gates[-1][2], gate_x + 0.15)
    box(row.cell, "GatPoly", left, strap_bottom, right, strap_bottom + 0.3)
    via(row.cell, "GatPoly", "Metal2", gate_x, strap_bottom + 0.15)
    box(row.cell, "Metal1", gate_x - 0.23, strap_bottom + 0.045, gate_x + 0.23, strap_bottom + 0.255)
    row.pin("top", gate, gate_x, strap_bottom + 0.15)
    row.extent(db.Box(0, 0, 0, um(strap_bottom + 0.45)))

    # source bar below the active
    for left_edge, right_edge in sources:
        box(row.cell, "Metal1", x0 + left_edge, -0.5, x0 + right_edge, 0.0)
    box(row.cell, "Metal1", x0 + sources[0][0], -0.5, x0 + sources[-1][1], -0.3)
    source_x = x0 + (sources[0][0] + sources[0][1]) / 2
    via(row.cell, "Metal1", "Metal2", source_x, -0.4)
    row.pin("bottom", source, source_x, -0.4)

    # drain bar across the active
    drain_y = min(0.25, finger_width / 2)
    for left_edge, right_edge in drains:
        via(row.cell, "Metal1", "Metal2", x0 + (left_edge + right_edge) / 2, drain_y)
    centres = [x0 + (d[0] + d[1]) / 2 for d in drains]
    box(row.cell, "Metal2", centres[0] - 0.145, drain_y - 0.1, centres[-1] + 0.145, drain_y + 0.1)
    row.pin("bottom", drain, centres[0], drain_y)

    row.x = x0 + device.bbox().right / 1000 + DEVICE_GAP
    if kind == "pmos":
        row.pmos = True
    else:
        row.nmos = True


def draw_device(row, name, fingers=None, nets=None):
    device = devices[name]
    params = device["params"]
    model = device["model"]
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        drain, gate, source, _ = nets or device["nets"]
        total = int(params.get("ng", "1"))
        count = fingers or total
        width = value_um(params["w"]) * count / total
        draw_mos(row, model, width, value_um(params["l"]), count, drain, gate, source)
    elif model == "cap_cmim":
        draw_mim(row, value_um(params["w"]), value_um(params["l"]), *device["nets"])
    elif model == "rppd":
        if int(params.get("b", "0")) != 0:
            fail(f"{name} is a bent rppd, which this script does not draw")
        draw_rppd(row, value_um(params["w"]), value_um(params["l"]), *device["nets"][:2])
    else:
        fail(f"{name} is a {model}, which this script does not draw")


# Pads of a via stack to the plates, grown to the minimum metal area
def landing(cell, x, y):
    for name in ("Metal3", "Metal4"):
        box(cell, name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# MIM with the top plate taken up and out, the bottom plate down
def draw_mim(row, width, length, top_net, bottom_net):
    capacitor = pcell("cmim", w=fmt(width), l=fmt(length))
    x0 = row.x + 0.6
    place(row.cell, capacitor, x0, 0)
    centre = x0 + width / 2
    top_y = length + 2.0
    box(row.cell, "TopMetal1", centre - 0.82, length - 1.0, centre + 0.82, top_y + 0.82)
    via(row.cell, "Metal2", "TopMetal1", centre, top_y)
    landing(row.cell, centre, top_y)
    row.pin("top", top_net, centre, top_y)
    bottom_y = -1.6
    box(row.cell, "Metal5", centre - 0.31, bottom_y - 0.31, centre + 0.31, -0.6)
    via(row.cell, "Metal2", "Metal5", centre, bottom_y)
    landing(row.cell, centre, bottom_y)
    row.pin("bottom", bottom_net, centre, bottom_y)
    row.extent(db.Box(0, um(bottom_y - 0.5), 0, um(top_y + 0.82)))
    row.x = x0 + width + 0.6 + 2.0


def draw_rppd(row, width, length, first, second):
    resistor = pcell("rppd", w=fmt(width), l=fmt(length), b=0)
    x0 = row.x + 0.3
    row.extent(place(row.cell, resistor, x0, 0).moved(um(x0), 0))
    centre = x0 + width / 2
    via(row.cell, "Metal1", "Metal2", centre, -0.28)
    via(row.cell, "Metal1", "Metal2", centre, length + 0.28)
    row.pin("bottom", first, centre, -0.28)
    row.pin("top", second, centre, length + 0.28)
    row.x = x0 + width + 0.3 + DEVICE_GAP


def supply_of(name):
    return "VDD" if devices[name]["model"].endswith("pmos") else "VSS"


def draw_dummy(row, like):
    params = devices[like]["params"]
    rail = supply_of(like)
    finger = value_um(params["w"]) / int(params.get("ng", "1"))
    draw_mos(row, devices[like]["model"], finger, value_um(params["l"]), 1, rail, rail, rail)


def draw_entry(row, entry):
    if isinstance(entry, str):
        draw_device(row, entry)
        return
    kind, *names = entry
    fingers = {name: int(devices[name]["params"].get("ng", "1")) for name in names}
    if kind == "pair":
        first, second = names
        if fingers[first] != fingers[second]:
            fail(f"{first} and {second} must have equal finger counts to interleave")
        draw_dummy(row, first)
        for _ in range(fingers[first]):
            draw_device(row, first, 1)
            draw_device(row, second, 1)
        draw_dummy(row, first)
    elif kind == "centroid":
        first, second = names
        if fingers[first] % 2 or fingers[first] != fingers[second]:
            fail(f"{first} and {second} need equal, even finger counts for A B B A")
        half = fingers[first] // 2
        for name in (first, second, second, first):
            draw_device(row, name, half)
    elif kind == "quad":
        # outer switches take ifp, inner ones ifn, in halves mirrored about the centre
        for name in names:
            if fingers[name] % 2:
                fail(f"{name} needs an even finger count to be split about the quad centre")
        order = [names[0], names[1], names[2], names[3], names[3], names[2], names[1], names[0]]
        draw_dummy(row, names[0])
        for name in order:
            draw_device(row, name, fingers[name] // 2)
        draw_dummy(row, names[0])


# Substrate or well tap along the bottom of a row
def draw_tap(row, left, right):
    if row.nmos:
        tap = pcell("ptap1", w=fmt(right - left), l="0.78u")
        y0 = -2.2
    else:
        tap = pcell("ntap1", w=fmt(right - left), l="1u")
        y0 = -2.3
    place(row.cell, tap, left, y0)
    centre = y0 + (0.39 if row.nmos else 0.5)
    if row.nmos and row.pmos:
        fail("a row must hold NMOS or PMOS devices, not both")
    via(row.cell, "Metal1", "Metal2", left + 0.5, centre)
    row.pin("bottom", "VSS" if row.nmos else "VDD", left + 0.5, centre)
    row.extent(tap.bbox().moved(um(left), um(y0)))
    if row.pmos:
        box(row.cell, "NWell", left - 0.4, y0 - 0.4, right + 0.4, row.top + 0.2)


# Draw each row
rows = []
for recipe in ROWS:
    row = Row()
    row.x = 1.5
    rows.append(row)
    for entry in recipe:
        draw_entry(row, entry)
    if row.nmos or row.pmos:
        draw_tap(row, 0.0, row.x)

# Check pin spacing on each side
for index, row in enumerate(rows):
    for side, pins in row.pins.items():
        ordered = sorted(pins, key=lambda pin: pin[1])
        for first, second in zip(ordered, ordered[1:]):
            if second[1] - first[1] < 0.5 and first[0] != second[0]:
                fail(f"row {index}: pins of {first[0]} and {second[0]} are {second[1] - first[1]:.2f} um apart")


def track_width(net):
    return SUPPLY_WIDTH if net in SUPPLIES else SIGNAL_WIDTH


# Stack channels and rows
channels = []
y = 0.0
for row in rows:
    for side in ("bottom", "top"):
        nets = []
        for net, _, _ in sorted(row.pins[side], key=lambda pin: pin[1]):
            if net not in nets:
                nets.append(net)
        channel = {"row": row, "side": side, "tracks": {}}
        cursor = y + CHANNEL_MARGIN
        for net in nets:
            cursor += track_width(net) / 2
            channel["tracks"][net] = cursor
            cursor += track_width(net) / 2 + TRACK_PITCH - SIGNAL_WIDTH
        y = cursor + CHANNEL_MARGIN
        channels.append(channel)
        if side == "bottom":
            row.origin = y + ROW_MARGIN - row.bottom
            y = row.origin + row.top + ROW_MARGIN

width = max(row.x for row in rows) + 1.0
for index, row in enumerate(rows):
    place(top, row.cell, 0, row.origin)
    print(f"row {index}: {len(row.pins['top']) + len(row.pins['bottom'])} pins, base at y = {row.origin:.2f} um")

# Spine columns right of the rows
nets_seen = {}
for channel in channels:
    for net in channel["tracks"]:
        nets_seen.setdefault(net, []).append(channel)
ports = [net for net in core_ports]
for port in ports:
    if port not in nets_seen:
        fail(f"the port {port} reaches no device")
spine_nets = [net for net in SPINE_FIRST if net in nets_seen]
spine_nets += [net for net in nets_seen if net not in spine_nets and (len(nets_seen[net]) > 1 or net in ports)]
spine_x = {}
cursor = width + 1.0
for net in spine_nets:
    cursor += track_width(net) / 2
    spine_x[net] = cursor
    cursor += track_width(net) / 2 + TRACK_PITCH - SIGNAL_WIDTH

# Pair spans, so both nets of a pair have equal track lengths
span_left = {}
for channel in channels:
    row, side = channel["row"], channel["side"]
    for net, x, _ in row.pins[side]:
        span_left[(id(channel), net)] = min(span_left.get((id(channel), net), x), x)
for channel in channels:
    for first, second in PAIRS:
        key_a, key_b = (id(channel), first), (id(channel), second)
        if key_a in span_left and key_b in span_left:
            span_left[key_a] = span_left[key_b] = min(span_left[key_a], span_left[key_b])

# Stubs, tracks and spine
for channel in channels:
    row, side = channel["row"], channel["side"]
    for net, x, pin_y in row.pins[side]:
        track_y = channel["tracks"][net]
        box(top, "Metal2", x - 0.1, row.origin + pin_y, x + 0.1, track_y)
        via(top, "Metal2", "Metal3", x, track_y)
    for net, track_y in channel["tracks"].items():
        half = track_width(net) / 2
        left = span_left[(id(channel), net)] - 0.3
        right = spine_x.get(net, max(x for n, x, _ in row.pins[side] if n == net)) + 0.3
        box(top, "Metal3", left, track_y - half, right, track_y + half)
        if net in spine_x:
            via(top, "Metal3", "Metal4", spine_x[net], track_y)

for net, x in spine_x.items():
    ys = [channel["tracks"][net] for channel in nets_seen[net]]
    half = track_width(net) / 2
    box(top, "Metal4", x - half, min(ys) - 0.3, x + half, max(ys) + 0.3)
    if net in ports:
        box(top, "Metal4.pin", x - half, min(ys) - 0.3, x + half, min(ys) + 0.3)
        top.shapes(layer["Metal4.text"]).insert(db.Text(net, db.Trans(um(x), um(min(ys)))))
        top.shapes(layer["Metal4.pin"]).insert(db.Text(net, db.Trans(um(x), um(min(ys)))))

# Write the cell
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bbox = top.bbox()
print(f"mixer_core layout: {len(devices)} devices, {bbox.width() / 1000:.1f} um by {bbox.height() / 1000:.1f} um, {OUTPUT}")
