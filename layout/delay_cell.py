import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (ACTIV, CONT, GATPOLY, METAL, NWELL, TOPMETAL1, TOPVIA1,  # noqa: E402
                     Drawing)

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/delay_cell.gds"

SEGMENT = {"w": "0.5u", "l": "30u", "b": "0"}   # one straight segment, as in the schematic
SEGMENT_PITCH = 1.4    # keeps the segments' SalBlock 0.5 um apart (Sal.b)
LADDERS = [("short", 9), ("long", 8)]
RAMP_SIDE = 3.1        # as in the schematic
DEVICE_PITCH = 2.2
LANE_PITCH = 0.9      # wide, to keep the ramp and sense lanes' side coupling low
LANE_BASE = 1.5
STRAP = 1.64           # TM1.a

drawing = Drawing("delay_cell")
box, label, via, stack = drawing.box, drawing.label, drawing.via, drawing.stack
wire_v, wire_h = drawing.wire_v, drawing.wire_h
pcell, place, shapes_of, tap = drawing.pcell, drawing.place, drawing.shapes_of, drawing.tap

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


# one half of the device row, outer end first: the ramp's devices lie next to the middle of the
# row under the ladders' ramp ends, and the detector's inverter sits beside it, because every
# femtofarad on ramp or sense adds to the delay. The long half is its mirror image.
HALF_ROW = [
    ("ptap",),
    ("nmos", "Mclear", 0.5, 0.13, "start", "vss", "feed"),
    ("gap",),
    ("ntap",),
    ("pmos", "Mfeed", 1.0, 0.13, "start", "feed", "vdd"),
    ("pmos", "Mdetp", 0.3, 0.5, "ramp", "vdd", "sense"),
    ("gap",),
    ("nmos", "Mdetn", 0.15, 0.5, "ramp", "sense", "vss"),
    ("cells", ["xsharp", "xtiming"]),
    ("nmos", "Mreset", 2.0, 0.13, "start", "vss", "ramp"),
]
START = {"short": "in", "long": "timing_short"}

# standard cells: kit cell and the net on each pin
CELLS = {
    "xsharp": ("inv_1", {"A": "sense", "Y": "done"}),
    "xtiming": ("inv_1", {"A": "done", "Y": "timing"}),
    "xselect": ("a21o_1", {"A1": "long", "A2": "timing_long", "B1": "timing_short", "X": "timed"}),
    "xfast": ("or2_1", {"A": "in", "B": "timed", "X": "out"}),
}
# or2 A lies under its B, so its stub steps left, clear of the cell's other pins
JOGS = {("xfast", "A"): -0.6}
CELLS_Y = -3.5


def half_net(net, half):
    if net == "start":
        return START[half]
    if net in ("vdd", "vss", "long", "in", "out", "timed", "timing_long", "timing_short"):
        return net
    return f"{net}_{half}"


def draw_cells(x, names, half):
    """Abutted cells from x, with their rails' stubs on the side that half names."""
    if half == "long":
        x += 1.6
    start = x
    for instance in names:
        name, nets = CELLS[instance]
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
            attach(half_net(net, half), pin_x, pin_y, 2)
        x += cell.dbbox().right - 0.24
    end = x

    # rails, extended to their stubs on the outer side
    if half == "long":
        rail_left, rail_right, stub_x = start - 1.3, x, start - 1.05
        step = 0.55
    else:
        rail_left, rail_right, stub_x = start, x + 1.3, x + 1.05
        step = -0.55
    box(METAL[1], rail_left, CELLS_Y - 0.22, rail_right, CELLS_Y + 0.22)
    box(METAL[1], rail_left, CELLS_Y + 3.56, rail_right, CELLS_Y + 4.0)
    via(1, stub_x, CELLS_Y + 3.78)
    attach("vdd", stub_x, CELLS_Y + 3.78, 2)
    via(1, stub_x + step, CELLS_Y)
    attach("vss", stub_x + step, CELLS_Y, 2)
    return end + (1.6 if half != "long" else 0.5)


def draw_half(x, half):
    """Draws one half from x rightwards; returns the right end and the lowest device edge."""
    items = HALF_ROW if half == "short" else list(reversed(HALF_ROW))
    well = []
    bottoms = []
    for item in items:
        kind = item[0]
        if kind == "cells":
            names = list(item[1]) if half == "short" else list(reversed(item[1]))
            # clear of the n+ active beside the cells' own well (NW.d)
            x = draw_cells(x + (0.5 if half == "short" else 0.0), names, half)
        elif kind == "gap":
            x += 1.0
        elif kind == "ntap":
            well.append(x - 0.4)
            attach("vdd", *tap(x, -0.5, True), 2)
            well.append(x + 0.9)
            x += 1.5
        elif kind == "ptap":
            attach("vss", *tap(x, -0.5, False), 2)
            x += 1.5
        else:
            _, _, width, length, gate, left, right = item
            if half == "long":
                left, right = right, left
            device = mos(kind, width, length, x + 0.5, 0.0)
            attach(half_net(gate, half), *device["gate"], 2)
            attach(half_net(left, half), *device["left"], 2)
            attach(half_net(right, half), *device["right"], 2)
            bottoms.append(device["bottom"])
            if kind == "pmos":
                well.append(x - 0.2)
                well.append(x + 0.5 + 1.6)
            x += DEVICE_PITCH
    box(NWELL, min(well), min(bottoms) - 0.5, max(well), 0.9)
    return x, min(bottoms)


# ladders: equal segments side by side in one orientation, a dummy at each end of the row. The
# ramp ends meet in the middle of the row, so the short ladder runs leftwards from there.
def draw_ladders(origin_x, base_y):
    segment = pcell("rppd", **SEGMENT)
    pads = shapes_of(segment, METAL[1])
    low_pad = min(pads, key=lambda b: b.bottom)
    high_pad = max(pads, key=lambda b: b.bottom)
    short, long = dict(LADDERS)["short"], dict(LADDERS)["long"]
    order = [("dummy", 0)]
    order += [("short", short - 1 - index) for index in range(short)]
    order += [("long", index) for index in range(long)]
    order.append(("dummy", 1))

    def pad_box(column, pad):
        x = origin_x + column * SEGMENT_PITCH
        return x + pad.left, base_y + pad.bottom, x + pad.right, base_y + pad.top

    def pad_centre(column, pad):
        x0, y0, x1, y1 = pad_box(column, pad)
        return grid((x0 + x1) / 2), grid((y0 + y1) / 2)

    def drop(net, column, pad=low_pad):
        x, y = pad_centre(column, pad)
        stack(x, y, 1, 4)
        attach(net, x, y, 4)

    for column, (half, index) in enumerate(order):
        place(segment, origin_x + column * SEGMENT_PITCH, base_y)
        if half == "dummy":
            # both ends to ground, so the dummy is a shorted device
            top_x, top_y = pad_centre(column, high_pad)
            bottom_x, bottom_y = pad_centre(column, low_pad)
            via(1, top_x, top_y, lower=False)
            wire_v(2, top_x, top_y, bottom_y)
            drop("vss", column)
            continue
        count = dict(LADDERS)[half]
        # index 0 is the ramp end, at the bottom; joints alternate from the top, so an odd
        # ladder's feed end lies at the top and its metal4 stub passes over its own segment
        if index + 1 < count:
            pad = high_pad if index % 2 == 0 else low_pad
            neighbour = column - 1 if half == "short" else column + 1
            x0, y0, x1, y1 = pad_box(min(column, neighbour), pad)
            _, _, x1, _ = pad_box(max(column, neighbour), pad)
            box(METAL[1], x0, y0, x1, y1)
        if index == 0:
            drop(f"ramp_{half}", column)
        if index == count - 1:
            drop(f"feed_{half}", column, high_pad if count % 2 else low_pad)


# ramp capacitors, drawn alike and placed mirrored about the middle under their devices
def draw_ramps(middle, top):
    cell = pcell("cmim", w=f"{RAMP_SIDE:g}u", l=f"{RAMP_SIDE:g}u")
    height = RAMP_SIDE + 2.32
    y = top - height
    for half, centre in (("short", middle - 4.0), ("long", middle + 4.0)):
        x = centre - RAMP_SIDE / 2
        place(cell, x, y)
        # top plate out on a TopMetal1 tab, down to a Metal5 island clear of the bottom plate
        drop_x, drop_y = grid(centre), grid(y + RAMP_SIDE + 1.5)
        box(TOPMETAL1, drop_x - STRAP / 2, y + RAMP_SIDE - 0.6, drop_x + STRAP / 2, drop_y + 0.82)
        box(TOPVIA1, drop_x - 0.21, drop_y - 0.21, drop_x + 0.21, drop_y + 0.21)
        box(METAL[5], drop_x - 0.52, drop_y - 0.52, drop_x + 0.52, drop_y + 0.52)
        via(4, drop_x, drop_y, 0.5)
        attach(f"ramp_{half}", drop_x, drop_y, 4)
        # bottom plate to ground from a Metal5 tab on its outer side
        side = -1 if half == "short" else 1
        edge = RAMP_SIDE / 2 + 0.6
        tab_x, tab_y = grid(centre + side * (edge + 1.1)), grid(y + RAMP_SIDE / 2)
        box(METAL[5], tab_x - 0.5, tab_y - 0.5, tab_x + 0.5, tab_y + 0.5)
        box(METAL[5], min(tab_x, centre + side * edge), tab_y - 0.5, max(tab_x, centre + side * edge),
            tab_y + 0.5)
        via(4, tab_x, tab_y, 0.5)
        attach("vss", tab_x, tab_y, 4)


def draw_lanes():
    """Packs the nets' lanes, supplies outermost; returns the top of the channel."""
    points = {net: below.get(net, []) + above.get(net, []) for net in set(below) | set(above)}
    spans = {net: (min(x for x, _ in spots), max(x for x, _ in spots)) for net, spots in points.items()}
    tracks = [["vss"]]
    critical = [f"{net}_{half}" for net in ("ramp", "sense") for half in ("short", "long")]
    others = sorted((net for net in spans if net not in critical + ["vdd", "vss"]),
                    key=lambda net: spans[net])
    for net in critical + others:
        for track in tracks[1:]:
            if spans[track[-1]][1] + 1.0 < spans[net][0]:
                track.append(net)
                break
        else:
            tracks.append([net])
    tracks.append(["vdd"])
    for number, track in enumerate(tracks):
        lane_y = LANE_BASE + number * LANE_PITCH
        for net in track:
            for x, y in below.get(net, []):
                wire_v(2, x, y, lane_y)
                via(2, x, lane_y)
            for x, y in above.get(net, []):
                wire_v(4, x, y, lane_y)
                via(3, x, lane_y)
            low, high = spans[net]
            wire_h(3, lane_y, low, max(high, low + 0.3))
            if net in ("in", "long", "out", "vdd", "vss"):
                label(3, low, lane_y, net)
    return LANE_BASE + len(tracks) * LANE_PITCH


end, bottom_short = draw_half(0.0, "short")
middle = end + 0.2
end, bottom_long = draw_half(middle + 0.2, "long")
draw_cells(end, ["xselect", "xfast"], "long")
draw_ramps(middle, min(bottom_short, bottom_long) - 0.8)
LANES = 9
ladder_y = LANE_BASE + LANES * LANE_PITCH + 2.0
short_count = dict(LADDERS)["short"]
draw_ladders(middle - (short_count + 0.5) * SEGMENT_PITCH - 0.25, ladder_y)
assert draw_lanes() <= ladder_y - 1.9, "more lanes than room for them"

drawing.write(OUTPUT)
print(f"wrote {OUTPUT}: {drawing.top.dbbox().width():.1f} x {drawing.top.dbbox().height():.1f} um")
