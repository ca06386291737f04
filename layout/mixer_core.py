# Mixer core layout

import os
import re

import draw
from draw import box, db, fail, pcell, pcell_size, place, snap, via, wire

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build/gds/mixer_core.gds")
BLOCKS = ["gm_stage", "cg_buffer", "quad", "if_load"]

# Placement, bottom row first. A row that starts with "mirror" is drawn upside down, with its
# gates below. Entries: NAME (whole device), ("pair", A, B) finger units interleaved between
# dummies, ("centroid", A, B) halves as A B B A, ("quad", M1, M2, M3, M4) halves mirrored about
# the centre, ("flip", NAME) a MIM with its top plate taken down or an rppd turned over.
ROWS = [
    ["mirror", "xgm.xcvcas", "xgm.xinvn", "xgm.xcasn", "xgm.xdiode", "xgm.xvgoff", "xgm.xcvg"],
    ["mirror", ("flip", "xgm.xrfp"), "xgm.xbyp", "xgm.xccp", "xgm.xccn", "xgm.xbyn", ("flip", "xgm.xrfn")],
    ["mirror", ("pair", "xgm.xm1", "xgm.xm2")],
    [("flip", "xgm.xcdp"), ("pair", "xgm.xm3", "xgm.xm4"), ("flip", "xgm.xcdn")],
    ["xcg.xcsink", "xcg.xinvn", "xcg.xgoff", "xcg.xgref", "xcg.xrx", "xcg.xsref", "xcg.xsoff", "xcg.xsink", "xcg.xcgate"],
    [("centroid", "xcg.xm1", "xcg.xm2"), ("quad", "xquad.xm1", "xquad.xm2", "xquad.xm3", "xquad.xm4")],
    ["xgm.xinvp", "xgm.xcasp", "xcg.xinvp", ("pair", "xload.xmp", "xload.xmn")],
    [("flip", "xload.xcfp"), ("flip", "xload.xcfn")],
]

# Nets whose tracks are drawn to the same length, the shorter one grown outwards
PAIRS = [("rfp", "rfn"), ("dp", "dn"), ("sp", "sn"), ("ifp", "ifn"), ("lop", "lon"),
         ("xgm_gp", "xgm_gn"), ("xgm_xp", "xgm_xn"), ("qp", "qn")]

# RF nets, given wider spacing to their neighbours
RF_NETS = {"xgm_gp", "xgm_gn", "xgm_xp", "xgm_xn", "dp", "dn", "sp", "sn", "qp", "qn"}
SUPPLIES = ["VDD", "VSS"]

DEVICE_GAP = 0.8
SUPPLY_WIDTH = 1.0
SIGNAL_WIDTH = 0.3
STUB_WIDTH = 0.2
TRACK_SPACE = 0.3
RF_SPACE = 0.9
CHANNEL_MARGIN = 0.4
ROW_MARGIN = 0.6
STUB_CLEARANCE = 0.55


def value_um(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", text)
    if not match:
        fail(f"cannot read the size {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_subckt(path):
    ports, devices = None, {}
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
    return ports, devices


# Devices of the core's four blocks, named INSTANCE.DEVICE, on the core's nets
def read_core():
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
    return core_ports, devices


def placed_names(entry):
    if entry == "mirror":
        return []
    return [entry] if isinstance(entry, str) else list(entry[1:])


def check_placement(devices):
    placed = [name for row in ROWS for entry in row for name in placed_names(entry)]
    missing = sorted(set(devices) - set(placed))
    extra = sorted(set(placed) - set(devices))
    if missing:
        fail("the cell files hold devices that no row places: " + ", ".join(missing))
    if extra:
        fail("the rows place devices that the cell files lack: " + ", ".join(extra))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if twice:
        fail("the rows place these devices twice: " + ", ".join(twice))


class Row:
    def __init__(self, layout, index, mirrored):
        self.cell = layout.create_cell(f"row{index}")
        self.mirrored = mirrored
        self.x = 1.5
        self.pins = {"top": [], "bottom": []}
        self.obstacles = []
        self.nmos = self.pmos = False
        self.bottom = 0.0
        self.top = 0.0

    def pin(self, side, net, x, y):
        self.pins[side].append((net, x, y))

    def extent(self, bottom, top):
        self.bottom = min(self.bottom, bottom)
        self.top = max(self.top, top)


# MOS part with gate strap, source bar and drain bar
def draw_mos(row, model, width, length, fingers, drain, gate, source):
    kind = "pmos" if model.endswith("pmos") else "nmos"
    device = pcell(row.cell.layout(), kind, w=pcell_size(width), l=pcell_size(length), ng=fingers)
    left, _, right, _ = draw.bounds(device.bbox())
    x0 = row.x - left
    _, bottom, _, top = place(row.cell, device, x0, 0)
    row.extent(bottom, top)
    strips = sorted({(s[0], s[2]) for s in draw.shapes(device, "Metal1") if s[1] <= 0.001 and s[3] > 0})
    gates = draw.shapes(device, "GatPoly")
    finger_width = width / fingers
    sources, drains = strips[0::2], strips[1::2]

    # Gate strap and contact above the fingers
    strap_bottom = finger_width + 0.18
    gate_x = snap(x0 + (gates[0][0] + gates[-1][2]) / 2)
    strap_left = min(x0 + gates[0][0], gate_x - 0.15)
    strap_right = max(x0 + gates[-1][2], gate_x + 0.15)
    box(row.cell, "GatPoly", strap_left, strap_bottom, strap_right, strap_bottom + 0.3)
    via(row.cell, "GatPoly", "Metal2", gate_x, strap_bottom + 0.15)
    box(row.cell, "Metal1", gate_x - 0.23, strap_bottom + 0.045, gate_x + 0.23, strap_bottom + 0.255)
    row.pin("top", gate, gate_x, strap_bottom + 0.15)
    row.extent(0.0, strap_bottom + 0.45)

    # Source bar below the active
    for left_edge, right_edge in sources:
        box(row.cell, "Metal1", x0 + left_edge, -0.5, x0 + right_edge, 0.0)
    box(row.cell, "Metal1", x0 + sources[0][0], -0.5, x0 + sources[-1][1], -0.3)
    source_x = x0 + (sources[0][0] + sources[0][1]) / 2
    via(row.cell, "Metal1", "Metal2", source_x, -0.4)
    row.pin("bottom", source, source_x, -0.4)

    # Drain bar across the active
    drain_y = min(0.25, snap(finger_width / 2))
    for left_edge, right_edge in drains:
        via(row.cell, "Metal1", "Metal2", x0 + (left_edge + right_edge) / 2, drain_y)
    centres = [x0 + (d[0] + d[1]) / 2 for d in drains]
    box(row.cell, "Metal2", centres[0] - 0.145, drain_y - 0.1, centres[-1] + 0.145, drain_y + 0.1)
    row.pin("bottom", drain, centres[0], drain_y)

    row.x = x0 + right + DEVICE_GAP
    if kind == "pmos":
        row.pmos = True
    else:
        row.nmos = True


# Pads of a via stack to the plates, grown to the minimum metal area
def landing(cell, x, y):
    for name in ("Metal3", "Metal4"):
        box(cell, name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# MIM with one plate taken up and the other down
def draw_mim(row, width, length, top_net, bottom_net, top_up=True):
    capacitor = pcell(row.cell.layout(), "cmim", w=pcell_size(width), l=pcell_size(length))
    x0 = row.x + 0.6
    place(row.cell, capacitor, x0, 0)
    centre = snap(x0 + width / 2)
    top_y, bottom_y = (length + 2.0, -1.6) if top_up else (-2.0, length + 1.6)
    outward = 1 if top_up else -1
    box(row.cell, "TopMetal1", centre - 0.82, top_y + 0.82 * outward, centre + 0.82, length - 1.0 if top_up else 1.0)
    via(row.cell, "Metal2", "TopMetal1", centre, top_y)
    box(row.cell, "Metal5", centre - 0.31, bottom_y - 0.31 * outward, centre + 0.31, -0.6 if top_up else length + 0.6)
    via(row.cell, "Metal2", "Metal5", centre, bottom_y)
    for y in (top_y, bottom_y):
        landing(row.cell, centre, y)
        row.obstacles.append((centre, y))
    row.pin("top" if top_up else "bottom", top_net, centre, top_y)
    row.pin("bottom" if top_up else "top", bottom_net, centre, bottom_y)
    row.extent(min(top_y, bottom_y) - 0.82, max(top_y, bottom_y) + 0.82)
    row.x = x0 + width + 0.6 + 2.0


def draw_rppd(row, width, length, bottom_net, top_net):
    resistor = pcell(row.cell.layout(), "rppd", w=pcell_size(width), l=pcell_size(length), b=0)
    x0 = row.x + 0.3
    _, bottom, _, top = place(row.cell, resistor, x0, 0)
    row.extent(bottom, top)
    centre = snap(x0 + width / 2)
    via(row.cell, "Metal1", "Metal2", centre, -0.28)
    via(row.cell, "Metal1", "Metal2", centre, length + 0.28)
    row.pin("bottom", bottom_net, centre, -0.28)
    row.pin("top", top_net, centre, length + 0.28)
    row.x = x0 + width + 0.3 + DEVICE_GAP


def draw_device(row, devices, name, fingers=None, flipped=False):
    device = devices[name]
    params = device["params"]
    model = device["model"]
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        drain, gate, source, _ = device["nets"]
        total = int(params.get("ng", "1"))
        count = fingers or total
        width = snap(value_um(params["w"]) / total) * count
        draw_mos(row, model, width, value_um(params["l"]), count, drain, gate, source)
    elif model == "cap_cmim":
        draw_mim(row, value_um(params["w"]), value_um(params["l"]), *device["nets"], not flipped)
    elif model == "rppd":
        if int(params.get("b", "0")) != 0:
            fail(f"{name} is a bent rppd, which this script does not draw")
        ends = device["nets"][:2]
        draw_rppd(row, value_um(params["w"]), value_um(params["l"]), *(ends[::-1] if flipped else ends))
    else:
        fail(f"{name} is a {model}, which this script does not draw")


def draw_dummy(row, devices, like):
    params = devices[like]["params"]
    rail = "VDD" if devices[like]["model"].endswith("pmos") else "VSS"
    finger = snap(value_um(params["w"]) / int(params.get("ng", "1")))
    draw_mos(row, devices[like]["model"], finger, value_um(params["l"]), 1, rail, rail, rail)


def halves(count):
    return [part for part in (count // 2, count - count // 2) if part]


def draw_entry(row, devices, entry):
    if isinstance(entry, str):
        draw_device(row, devices, entry)
        return
    kind, *names = entry
    if kind == "flip":
        draw_device(row, devices, names[0], flipped=True)
        return
    fingers = {name: int(devices[name]["params"].get("ng", "1")) for name in names}
    if kind == "pair":
        # Units of two fingers share their drain, single fingers where a count is odd
        first, second = names
        unit = 2 if all(count % 2 == 0 for count in fingers.values()) else 1
        draw_dummy(row, devices, first)
        for index in range(0, max(fingers.values()), unit):
            for name in (first, second):
                if index < fingers[name]:
                    draw_device(row, devices, name, unit)
        draw_dummy(row, devices, first)
    elif kind == "centroid":
        first, second = names
        for name, part in ((first, 0), (second, 0), (second, 1), (first, 1)):
            if part < len(halves(fingers[name])):
                draw_device(row, devices, name, halves(fingers[name])[part])
    elif kind == "quad":
        # Halves in the order M1 M2 M3 M4 M4 M3 M2 M1
        draw_dummy(row, devices, names[0])
        first_gate = len(row.pins["top"])
        for name in names:
            draw_device(row, devices, name, halves(fingers[name])[0])
        for name in reversed(names):
            if len(halves(fingers[name])) > 1:
                draw_device(row, devices, name, halves(fingers[name])[1])
        lo_gates = row.pins["top"][first_gate:]
        del row.pins["top"][first_gate:]
        draw_dummy(row, devices, names[0])
        draw_lo_rails(row, lo_gates)


# LO rails across the quad, so each LO net reaches both IF sides
def draw_lo_rails(row, lo_gates):
    lo_nets = sorted({net for net, _, _ in lo_gates})
    if len(lo_nets) != 2:
        fail("the quad gates must take exactly two LO nets")
    base = max(y for _, _, y in lo_gates) + 0.8
    rails = {net: base + 0.8 * index for index, net in enumerate(lo_nets)}
    left = min(x for _, x, _ in lo_gates) - 0.3
    right = row.x + 0.6 * len(lo_nets)
    for net, x, y in lo_gates:
        rail = rails[net]
        wire(row.cell, "Metal2", (x, y), (x, rail), STUB_WIDTH)
        via(row.cell, "Metal2", "Metal3", x, rail)
    for index, net in enumerate(lo_nets):
        end = row.x + 0.6 * index
        box(row.cell, "Metal3", left, rails[net] - 0.15, end + 0.15, rails[net] + 0.15)
        via(row.cell, "Metal2", "Metal3", end, rails[net])
        row.pin("top", net, end, rails[net])
    row.x = right + DEVICE_GAP
    row.extent(0.0, max(rails.values()) + 0.3)


# Substrate or well tap along the bottom of a row
def draw_tap(row, left, right):
    if row.nmos and row.pmos:
        fail("a row must hold NMOS or PMOS devices, not both")
    layout = row.cell.layout()
    if row.nmos:
        tap = pcell(layout, "ptap1", w=pcell_size(right - left), l="0.78u")
        y0 = -2.2
    else:
        tap = pcell(layout, "ntap1", w=pcell_size(right - left), l="1u")
        y0 = -2.3
    _, bottom, _, top = place(row.cell, tap, left, y0)
    centre = y0 + (0.39 if row.nmos else 0.5)
    via(row.cell, "Metal1", "Metal2", left + 0.5, centre)
    row.pin("bottom", "VSS" if row.nmos else "VDD", left + 0.5, centre)
    row.extent(bottom, top)
    if row.pmos:
        box(row.cell, "NWell", left - 0.4, y0 - 0.4, right + 0.4, row.top + 0.2)


def draw_rows(layout, devices):
    rows = []
    for index, recipe in enumerate(ROWS):
        row = Row(layout, index, recipe[0] == "mirror")
        for entry in recipe[1:] if row.mirrored else recipe:
            draw_entry(row, devices, entry)
        if row.nmos or row.pmos:
            draw_tap(row, 0.0, row.x)
        for side, pins in row.pins.items():
            ordered = sorted(pins, key=lambda pin: pin[1])
            for first, second in zip(ordered, ordered[1:]):
                if second[1] - first[1] < 0.5 and first[0] != second[0]:
                    fail(f"row {index}: pins of {first[0]} and {second[0]} are {second[1] - first[1]:.2f} um apart")
        rows.append(row)
    return rows


# Centre the rows and turn the mirrored ones over
def centre_rows(rows):
    width = max(row.x for row in rows)
    for row in rows:
        row.shift = round((width - row.x) / 2, 2)
        sign = -1 if row.mirrored else 1
        row.pins = {side: [(net, x + row.shift, sign * y) for net, x, y in row.pins[side]] for side in row.pins}
        row.obstacles = [(x + row.shift, sign * y) for x, y in row.obstacles]
        if row.mirrored:
            row.pins = {"top": row.pins["bottom"], "bottom": row.pins["top"]}
            row.bottom, row.top = -row.top, -row.bottom
    return width


def track_order(up, down):
    """Track order, lowest first, so that no stub from below crosses one from above."""
    nets = []
    for net, _ in sorted(up + down, key=lambda pin: pin[1]):
        if net not in nets:
            nets.append(net)
    below = {net: set() for net in nets}
    for net_up, x_up in up:
        for net_down, x_down in down:
            if net_up != net_down and abs(x_up - x_down) < STUB_CLEARANCE:
                below[net_down].add(net_up)
    up_nets, down_nets = {net for net, _ in up}, {net for net, _ in down}
    rank = {net: (0 if net not in down_nets else 2 if net not in up_nets else 1, nets.index(net)) for net in nets}
    order = []
    while len(order) < len(nets):
        ready = [net for net in nets if net not in order and below[net] <= set(order)]
        if not ready:
            return None
        order.append(min(ready, key=rank.get))
    return order


def space(first, second):
    return RF_SPACE if first in RF_NETS or second in RF_NETS else TRACK_SPACE


def track_width(net):
    return SUPPLY_WIDTH if net in SUPPLIES else SIGNAL_WIDTH


# Channels between rows, shared by the row below and the row above where their stubs allow
def plan_channels(rows):
    channels = []
    for slot in range(len(rows) + 1):
        up = [(net, x) for net, x, _ in rows[slot - 1].pins["top"]] if slot > 0 else []
        down = [(net, x) for net, x, _ in rows[slot].pins["bottom"]] if slot < len(rows) else []
        below = slot - 1 if slot > 0 else None
        above = slot if slot < len(rows) else None
        order = track_order(up, down)
        if order is not None:
            groups = [(below, above, order)]
        else:
            groups = [(below, None, track_order(up, [])), (None, above, track_order([], down))]
        channels.append([{"below": below, "above": above, "order": nets} for below, above, nets in groups])
    return channels


# Stack channels and rows from the bottom, then place the rows
def stack(top, rows, channels):
    y = 0.0
    for slot, group in enumerate(channels):
        for channel in group:
            y += CHANNEL_MARGIN
            channel["tracks"] = {}
            previous = None
            for net in channel["order"]:
                y += (space(previous, net) if previous else 0) + track_width(net) / 2
                channel["tracks"][net] = y
                y += track_width(net) / 2
                previous = net
            y += CHANNEL_MARGIN
        if slot < len(rows):
            rows[slot].origin = y + ROW_MARGIN - rows[slot].bottom
            y = rows[slot].origin + rows[slot].top + ROW_MARGIN

    for index, row in enumerate(rows):
        place(top, row.cell, row.shift, row.origin, db.Trans.M0 if row.mirrored else db.Trans.R0)
        print(f"row {index}: {len(row.pins['top']) + len(row.pins['bottom'])} pins, base at y = {row.origin:.2f} um")
    return [channel for group in channels for channel in group]


def channel_pins(rows, channel):
    pins = []
    if channel["below"] is not None:
        row = rows[channel["below"]]
        pins += [(net, x, row.origin + y) for net, x, y in row.pins["top"]]
    if channel["above"] is not None:
        row = rows[channel["above"]]
        pins += [(net, x, row.origin + y) for net, x, y in row.pins["bottom"]]
    return pins


# Metal4 jumpers between channels: supplies outside, other nets along the edges, RF nets near their pins
def place_jumpers(rows, uses, width):
    obstacles = [(x, row.origin + y) for row in rows for x, y in row.obstacles]
    jumpers = {"VSS": -1.0, "VDD": width + 0.8}
    placed = []

    def free(net, x, half, low, high):
        for other, other_x, other_half, other_low, other_high in placed:
            clearance = RF_SPACE + 0.6 if net in RF_NETS or other in RF_NETS else TRACK_SPACE
            if abs(x - other_x) < half + other_half + clearance and low < other_high + 0.5 and other_low < high + 0.5:
                return False
        return all(abs(x - pad_x) > half + 0.5 or not low - 0.5 < pad_y < high + 0.5 for pad_x, pad_y in obstacles)

    for net in SUPPLIES:
        placed.append((net, jumpers[net], SUPPLY_WIDTH / 2, *span(uses, net)))

    # Take the pairs first, the second net of a pair mirrored about the centre
    partner = {second: first for first, second in PAIRS}
    for net in [net for pair in PAIRS for net in pair] + sorted(uses):
        if net in jumpers or net not in uses or len(uses[net]) < 2:
            continue
        half = track_width(net) / 2
        low, high = span(uses, net)
        xs = sorted(x for channel in uses[net] for pin, x, _ in channel_pins(rows, channel) if pin == net)
        start = xs[len(xs) // 2]
        if net not in RF_NETS:
            start = 0.5 if start < width / 2 else width - 0.5
        if partner.get(net) in jumpers:
            start = width - jumpers[partner[net]]
        for step in range(4000):
            x = round(start + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1), 2)
            if free(net, x, half, low, high):
                break
        else:
            fail(f"no free column for the jumper of {net}")
        jumpers[net] = x
        placed.append((net, x, half, low, high))
    return {net: x for net, x in jumpers.items() if net in uses and (len(uses[net]) > 1 or net in SUPPLIES)}


def span(uses, net):
    ys = [channel["tracks"][net] for channel in uses[net]]
    return min(ys) - 0.3, max(ys) + 0.3


# Stubs, tracks and jumpers
def draw_tracks(top, rows, channels, uses, jumpers, width):
    extent = {}
    for channel in channels:
        key = id(channel)
        landed = {}
        for net, x, pin_y in sorted(channel_pins(rows, channel), key=lambda pin: pin[1]):
            track_y = channel["tracks"][net]
            wire(top, "Metal2", (x, pin_y), (x, track_y), STUB_WIDTH)
            left, right = extent.get((key, net), (x, x))
            extent[(key, net)] = (min(left, x), max(right, x))

            # Join a stub that lands next to another one of its net, to avoid a Metal2 notch
            previous, landed[net] = landed.get(net), x
            if previous is not None and x - previous < 0.5:
                box(top, "Metal2", previous - 0.1, track_y - 0.1, x + 0.1, track_y + 0.1)
                continue
            via(top, "Metal2", "Metal3", x, track_y)
        for net in channel["tracks"]:
            if net in jumpers:
                left, right = extent[(key, net)]
                extent[(key, net)] = (min(left, jumpers[net]), max(right, jumpers[net]))
        for pair in PAIRS:
            if all((key, net) in extent for net in pair):
                lengths = {net: extent[(key, net)][1] - extent[(key, net)][0] for net in pair}
                short = min(pair, key=lengths.get)
                left, right = extent[(key, short)]
                grow = max(lengths.values()) - lengths[short]
                if (left + right) / 2 < width / 2:
                    extent[(key, short)] = (left - grow, right)
                else:
                    extent[(key, short)] = (left, right + grow)
        for net, track_y in channel["tracks"].items():
            left, right = extent[(key, net)]
            wire(top, "Metal3", (left, track_y), (right, track_y), track_width(net), extension=0.3)
            if net in jumpers:
                via(top, "Metal3", "Metal4", jumpers[net], track_y)

    for net, x in jumpers.items():
        low, high = span(uses, net)
        wire(top, "Metal4", (x, low), (x, high), track_width(net))
    return extent


def main():
    ports, devices = read_core()
    check_placement(devices)
    layout, top = draw.new_layout("mixer_core")

    # Rows and the channels between them
    rows = draw_rows(layout, devices)
    width = centre_rows(rows)
    channels = stack(top, rows, plan_channels(rows))

    # Channels of each net
    uses = {}
    for channel in channels:
        for net in channel["tracks"]:
            uses.setdefault(net, []).append(channel)
    for port in ports:
        if port not in uses:
            fail(f"the port {port} reaches no device")

    # Wiring
    jumpers = place_jumpers(rows, uses, width)
    extent = draw_tracks(top, rows, channels, uses, jumpers, width)

    # Label each port on its first track
    for port in ports:
        channel = uses[port][0]
        left, _ = extent[(id(channel), port)]
        draw.label(top, "Metal3", port, left, channel["tracks"][port], 0.6, 0.3)

    draw.write(layout, OUTPUT)
    bbox = top.bbox()
    print(f"mixer_core layout: {len(devices)} devices, {bbox.width() / 1000:.1f} um by {bbox.height() / 1000:.1f} um, {OUTPUT}")


main()
