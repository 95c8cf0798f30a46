import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (ACTIV, CONT, GATPOLY, METAL, NWELL, PSD, TOPMETAL1, TOPVIA1,  # noqa: E402
                     Drawing)

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/delay_cell.gds"

SEGMENT = {"w": "0.5u", "l": "30u", "b": "0"}   # one straight segment, as in the schematic
SEGMENT_PITCH = 1.4    # keeps the segments' SalBlock 0.5 um apart (Sal.b)
LADDERS = [("short", 9), ("long", 8)]
RAMP = {"w": "4.3u", "l": "4.3u"}
DEVICE_PITCH = 2.2
LANE_PITCH = 0.55
LANE_BASE = 1.5
STRAP = 1.64           # TM1.a

drawing = Drawing("delay_cell")
box, label, via, stack = drawing.box, drawing.label, drawing.via, drawing.stack
wire_v, wire_h = drawing.wire_v, drawing.wire_h
pcell, place, shapes_of = drawing.pcell, drawing.place, drawing.shapes_of

# points on each net: metal2 stubs come up from the device row, metal4 stubs down from the
# ladder and the ramp capacitors, and each net's lane joins them on metal3
below = {}
above = {}
stubs = {2: [], 4: []}


def grid(value):
    return round(value, 2)


def attach(net, x, y, level):
    x, y = grid(x), grid(y)
    for other_x, other_y in stubs[level]:
        assert abs(other_x - x) > 0.499, f"metal{level} stubs of {net} too close at x={x}"
    stubs[level].append((x, y))
    (below if level == 2 else above).setdefault(net, []).append((x, y))


# devices
def mos(kind, width, length, x, top):
    """One finger with its top edge at top and the gate contacted above it; returns the via
    points of the gate and of the left and right diffusions."""
    cell = pcell(kind, w=f"{width:g}u", l=f"{length:g}u", ng="1")
    active = shapes_of(cell, ACTIV)
    metal1 = sorted(shapes_of(cell, METAL[1]), key=lambda b: b.left)
    poly = shapes_of(cell, GATPOLY)[0]
    low = min(b.bottom for b in active + metal1)
    high = max(b.top for b in active + metal1)
    offset_y = top - high
    place(cell, x, offset_y)
    low += offset_y
    high += offset_y
    finger_left, finger_right = x + poly.left, x + poly.right
    bar = (high + 0.25, high + 0.55)
    box(GATPOLY, finger_left, high - 0.01, finger_right, bar[1])
    box(GATPOLY, x - 0.50, bar[0], finger_right, bar[1])
    gate_x, gate_y = x - 0.35, (bar[0] + bar[1]) / 2
    box(CONT, gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    box(METAL[1], gate_x - 0.16, bar[0] - 0.02, gate_x + 0.16, bar[1] + 0.02)
    via(1, gate_x, gate_y)
    middle = grid((low + high) / 2)
    columns = []
    for strip in (metal1[0], metal1[-1]):
        column_x = grid(x + (strip.left + strip.right) / 2)
        via(1, column_x, middle)
        box(METAL[1], column_x - 0.145, middle - 0.17, column_x + 0.145, middle + 0.17)
        columns.append((column_x, middle))
    return {"gate": (gate_x, gate_y), "left": columns[0], "right": columns[1], "bottom": low}


def tap(x, y, well):
    box(ACTIV, x, y, x + 0.5, y + 0.5)
    box(CONT, x + 0.17, y + 0.17, x + 0.33, y + 0.33)
    box(METAL[1], x + 0.07, y + 0.07, x + 0.43, y + 0.43)
    if not well:
        box(PSD, x - 0.1, y - 0.1, x + 0.6, y + 0.6)
    via(1, x + 0.25, y + 0.25)
    return x + 0.25, y + 0.25


# kind, width, length, gate, left, right: short half first, the long half alike
PMOS = [("Mfeed", 1.0, 0.13, "start", "vdd", "feed"), ("Mdetp", 0.3, 0.5, "ramp", "vdd", "sense")]
NMOS = [("Mclear", 0.5, 0.13, "start", "vss", "feed"), ("Mreset", 2.0, 0.13, "start", "vss", "ramp"),
        ("Mdetn", 0.15, 0.5, "ramp", "vss", "sense")]
START = {"short": "in", "long": "timing_short"}


def half_net(net, half):
    if net == "start":
        return START[half]
    if net in ("vdd", "vss"):
        return net
    return f"{net}_{half}"


def draw_devices():
    x = 0.0
    point = tap(x, -0.5, True)
    attach("vdd", *point, 2)
    x += 1.5
    bottoms = []
    for half in ("short", "long"):
        for _, width, length, gate, left, right in PMOS:
            device = mos("pmos", width, length, x, 0.0)
            attach(half_net(gate, half), *device["gate"], 2)
            attach(half_net(left, half), *device["left"], 2)
            attach(half_net(right, half), *device["right"], 2)
            bottoms.append(device["bottom"])
            x += DEVICE_PITCH
    box(NWELL, -0.4, min(bottoms) - 0.5, x - DEVICE_PITCH + 1.6, 0.9)

    x += 1.5
    point = tap(x, -0.5, False)
    attach("vss", *point, 2)
    x += 1.5
    for half in ("short", "long"):
        for _, width, length, gate, left, right in NMOS:
            device = mos("nmos", width, length, x, 0.0)
            attach(half_net(gate, half), *device["gate"], 2)
            attach(half_net(left, half), *device["left"], 2)
            attach(half_net(right, half), *device["right"], 2)
            x += DEVICE_PITCH
    return x


# standard cells: instance, kit cell and the net on each pin
CELLS = [
    ("xfast", "or2_1", {"A": "in", "B": "timed", "X": "out"}),
    ("xselect", "a21o_1", {"A1": "long", "A2": "timing_long", "B1": "timing_short", "X": "timed"}),
    ("xsharp_short", "inv_1", {"A": "sense_short", "Y": "done_short"}),
    ("xtiming_short", "inv_1", {"A": "done_short", "Y": "timing_short"}),
    ("xsharp_long", "inv_1", {"A": "sense_long", "Y": "done_long"}),
    ("xtiming_long", "inv_1", {"A": "done_long", "Y": "timing_long"}),
]
# or2 A lies under its B, so its stub steps left, clear of the cell's other pins
JOGS = {("xfast", "A"): -0.6}
CELLS_Y = -3.5


def draw_cells(x):
    start = x
    for instance, name, nets in CELLS:
        cell = drawing.stdcell(name)
        place(cell, x, CELLS_Y)
        pins = drawing.stdcell_pins(name)
        for pin, net in nets.items():
            shape = pins[pin][0]
            pin_x, pin_y = grid(x + shape.center().x), grid(CELLS_Y + shape.center().y)
            if shape.height() > 0.6:
                # tall output pins take their via near the top, clear of the inputs
                pin_y = grid(CELLS_Y + shape.top - 0.25)
            via(1, pin_x, pin_y, lower=False)
            step = JOGS.get((instance, pin), 0.0)
            if step:
                wire_h(2, pin_y, pin_x, pin_x + step)
                pin_x += step
            attach(net, pin_x, pin_y, 2)
        x += cell.dbbox().right - 0.24

    # rails, extended left to their stubs
    rail_left = start - 1.3
    box(METAL[1], rail_left, CELLS_Y - 0.22, x, CELLS_Y + 0.22)
    box(METAL[1], rail_left, CELLS_Y + 3.56, x, CELLS_Y + 4.0)
    via(1, rail_left + 0.25, CELLS_Y + 3.78)
    attach("vdd", rail_left + 0.25, CELLS_Y + 3.78, 2)
    via(1, rail_left + 0.8, CELLS_Y)
    attach("vss", rail_left + 0.8, CELLS_Y, 2)
    return x


# ladders: equal segments side by side in one orientation, a dummy at each end of the row
def draw_ladders(base_y):
    segment = pcell("rppd", **SEGMENT)
    pads = shapes_of(segment, METAL[1])
    low_pad = min(pads, key=lambda b: b.bottom)
    high_pad = max(pads, key=lambda b: b.bottom)
    order = [("dummy", 0)]
    for half, count in LADDERS:
        order += [(half, index) for index in range(count)]
    order.append(("dummy", 1))

    def pad_box(column, pad):
        x = column * SEGMENT_PITCH
        return x + pad.left, base_y + pad.bottom, x + pad.right, base_y + pad.top

    def pad_centre(column, pad):
        x0, y0, x1, y1 = pad_box(column, pad)
        return grid((x0 + x1) / 2), grid((y0 + y1) / 2)

    def drop(net, column, pad=low_pad):
        x, y = pad_centre(column, pad)
        stack(x, y, 1, 4)
        attach(net, x, y, 4)

    for column, (half, index) in enumerate(order):
        place(segment, column * SEGMENT_PITCH, base_y)
        if half == "dummy":
            # both ends to ground, so the dummy is a shorted device
            top_x, top_y = pad_centre(column, high_pad)
            bottom_x, bottom_y = pad_centre(column, low_pad)
            via(1, top_x, top_y, lower=False)
            wire_v(2, top_x, top_y, bottom_y)
            drop("vss", column)
            continue
        count = dict(LADDERS)[half]
        # series joints alternate top and bottom; an odd ladder ends at the top, and its metal4
        # stub passes over the last segment
        if index + 1 < count:
            pad = high_pad if index % 2 == 0 else low_pad
            x0, y0, _, y1 = pad_box(column, pad)
            _, _, x1, _ = pad_box(column + 1, pad)
            box(METAL[1], x0, y0, x1, y1)
        if index == 0:
            drop(f"feed_{half}", column)
        if index == count - 1:
            drop(f"ramp_{half}", column, high_pad if count % 2 else low_pad)
    return len(order) * SEGMENT_PITCH


# ramp capacitors, drawn alike
def draw_ramps(x, y):
    cell = pcell("cmim", **RAMP)
    for half in ("short", "long"):
        place(cell, x, y)
        # top plate out on a TopMetal1 tab, down to a Metal5 island clear of the bottom plate
        drop_x, drop_y = grid(x + 2.15), grid(y - 1.6)
        box(TOPMETAL1, drop_x - STRAP / 2, drop_y - 0.82, drop_x + STRAP / 2, y + 0.6)
        box(TOPVIA1, drop_x - 0.21, drop_y - 0.21, drop_x + 0.21, drop_y + 0.21)
        box(METAL[5], drop_x - 0.52, drop_y - 0.52, drop_x + 0.52, drop_y + 0.52)
        via(4, drop_x, drop_y, 0.5)
        attach(f"ramp_{half}", drop_x, drop_y, 4)
        # bottom plate to ground from a Metal5 tab at its left
        tab_x, tab_y = grid(x - 1.1), grid(y + 2.15)
        box(METAL[5], x - 1.5, tab_y - 0.5, x - 0.5, tab_y + 0.5)
        via(4, tab_x, tab_y, 0.5)
        attach("vss", tab_x, tab_y, 4)
        x += 7.0
    return x


def draw_lanes():
    nets = sorted(set(below) | set(above))
    # the supplies take the outer lanes
    nets.remove("vdd")
    nets.remove("vss")
    nets = ["vss"] + nets + ["vdd"]
    for number, net in enumerate(nets):
        lane_y = LANE_BASE + number * LANE_PITCH
        xs = []
        for x, y in below.get(net, []):
            wire_v(2, x, y, lane_y)
            via(2, x, lane_y)
            xs.append(x)
        for x, y in above.get(net, []):
            wire_v(4, x, y, lane_y)
            via(3, x, lane_y)
            xs.append(x)
        wire_h(3, lane_y, min(xs), max(max(xs), min(xs) + 0.3))
        if net in ("in", "long", "out", "vdd", "vss"):
            label(3, min(xs), lane_y, net)
    return LANE_BASE + len(nets) * LANE_PITCH


devices_end = draw_devices()
draw_cells(devices_end + 1.5)
lanes_top = LANE_BASE + 17 * LANE_PITCH
ladder_y = lanes_top + 2.0
ladder_end = draw_ladders(ladder_y)
draw_ramps(ladder_end + 3.5, ladder_y + 2.0)
assert draw_lanes() <= lanes_top + 0.01, "more lanes than room for them"

drawing.write(OUTPUT)
print(f"wrote {OUTPUT}: {drawing.top.dbbox().width():.1f} x {drawing.top.dbbox().height():.1f} um")
