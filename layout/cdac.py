import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (ACTIV, CONT, GATPOLY, METAL, NWELL, TOPMETAL1, TOPVIA1,  # noqa: E402
                     Drawing, snap)

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cdac.gds"

# array grid: 21 x 26 units inside a ring of dummies
COLUMNS = 23
PITCH_X = 5.0          # room for a mid-node island and 1.64 um top-metal spacing
LANE_PITCH = 0.5
DEVICE_PITCH = 1.7
STRAP = 1.64           # TM1.a
EQUALIZE = 2.0         # width of each of the two series switches, as in the schematic
BRIDGE_UNITS = 7       # series units of each sub-dac bridge, as in the schematic

drawing = Drawing("cdac")
ly, top = drawing.layout, drawing.top
layer, box, label, via, stack = drawing.layer, drawing.box, drawing.label, drawing.via, drawing.stack
wire_v, wire_h = drawing.wire_v, drawing.wire_h
pcell, place, shapes_of, stdcell, tap = drawing.pcell, drawing.place, drawing.shapes_of, drawing.stdcell, drawing.tap


# vertical metal4 runs, kept apart by this register
metal4_runs = []


def metal4_free(x, y0, y1):
    low, high = min(y0, y1), max(y0, y1)
    return all(abs(x - other) >= 0.55 or high < other_low - 0.5 or low > other_high + 0.5
               for other, other_low, other_high in metal4_runs)


def metal4_run(x, y0, y1):
    assert metal4_free(x, y0, y1), f"metal4 clash at x={x:.3f}, y {y0:.3f} to {y1:.3f}"
    metal4_runs.append((x, min(y0, y1), max(y0, y1)))
    wire_v(4, x, y0, y1)


def free_x(candidates, y0, y1):
    for x in candidates:
        if metal4_free(x, y0, y1):
            return x
    raise RuntimeError("no free metal4 track")


# pin centres of the standard cells used, from the kit's layout
PINS = {
    "buf_1": {"A": (0.48, 2.095), "X": (1.45, 2.5), "width": 1.92},
    "buf_2": {"A": (1.95, 1.68), "X": (0.95, 1.685), "width": 2.4},
    "buf_4": {"A": (2.925, 1.68), "X": (0.66, 1.68), "width": 3.84},
    "dlygate4sd3_1": {"A": (0.6, 1.745), "X": (3.84, 2.39), "width": 4.32},
    "or2_1": {"A": (0.96, 1.695), "B": (0.96, 2.39), "X": (1.975, 2.9), "width": 2.4},
}


# circuit
BANKS = [(9, 256, "c256"), (8, 128, "c128"), (7, 64, "c64"), (6, 32, "c32"), (5, 16, "c16"),
         (4, 16, "c16r"), (3, 8, "c8"), (2, 4, "c4"), (1, 2, "c2"), (0, 1, "c1")]
ZERO_BANKS = {6, 5, 4, 3, 2, 1, 0}
# tie switch widths as in the schematic
TIE_WIDTHS = {6: 0.5, 5: 0.3, 4: 0.3}
# pull-down and pull-up width, fingers, buffer (as in the schematic)
DRIVERS = {9: (2.0, 8.0, 2, 4, "buf_2"), 8: (1.0, 4.0, 1, 2, "buf_2"), 7: (0.5, 2.0, 1, 1, "buf_1"),
           6: (0.3, 1.0, 1, 1, None), 5: (0.15, 0.5, 1, 1, None), 4: (0.15, 0.5, 1, 1, None),
           3: (0.15, 0.3, 1, 1, None), 2: (0.15, 0.3, 1, 1, None), 1: (0.15, 0.3, 1, 1, None),
           0: (0.15, 0.3, 1, 1, None)}


def slices(side):
    """One driver slice a bottom-plate net, in order across the driver row."""
    # sub-dac slices first, a bridge's four side by side so one middle-node lane joins their
    # tie switches; the first holds the middle node's own switch to the top plate
    result = []
    for index in (3, 0, 1, 2, 7, 4, 5, 6, 11, 8, 9, 10):
        result.append({"net": f"bs{index}", "control": f"sub_{side}[{index}]", "wn": 0.15, "wp": 0.3,
                       "ngn": 1, "ngp": 1, "buffer": None, "zero": True,
                       "middle": f"mid{index // 4}",
                       "reset": f"mid{index // 4}" if index % 4 == 3 else None})
    for index, units, name in BANKS:
        wn, wp, ngn, ngp, buffer = DRIVERS[index]
        result.append({"net": f"b{name}", "control": f"dac_{side}[{index}]", "wn": wn, "wp": wp,
                       "ngn": ngn, "ngp": ngp, "buffer": buffer, "zero": index in ZERO_BANKS,
                       "tie": TIE_WIDTHS.get(index, 0.15),
                       "middle": None, "reset": None})
    return result


# array placement
MAIN_ROWS = 23
SUB_ROWS = 3
ROWS = SUB_ROWS + MAIN_ROWS
ARM_HALF = 1.41        # arms as tall as the plate, so tracks below see no strap edge
ARM_END = PITCH_X / 2 - 0.3
SPINE = (PITCH_X / 2, PITCH_X / 2 + STRAP)   # top-plate spine, inner and outer offset from the edge column
RING_OFFSET = 1.5 * PITCH_X
CHANNEL_GAP = 0.3      # shield to plate
SLICE_OFFSET = 5.0


def assign_units():
    """Unit of every grid position: sub-dac rows at the bottom, main banks in point-symmetric pairs."""
    grid = {}
    # a bridge a row: its series units, the middle node's pad, then 8, 4, 2, 1 units of bits
    for weight in range(SUB_ROWS):
        row = weight
        for column in range(BRIDGE_UNITS):
            grid[(column, row)] = f"k{weight}"
        grid[(BRIDGE_UNITS, row)] = f"pad{weight}"
        # the small bits in the middle, so the strap's ends fall on the 8-unit bit
        for offset, bit in enumerate((3, 3, 3, 3, 2, 2, 1, 0, 1, 2, 2, 3, 3, 3, 3)):
            grid[(BRIDGE_UNITS + 1 + offset, row)] = f"m{4 * weight + bit}"
    centre_x, centre_y = (COLUMNS - 1) / 2, SUB_ROWS + (MAIN_ROWS - 1) / 2
    grid[(round(centre_x), round(centre_y))] = "c1"
    pairs = []
    for column in range(COLUMNS):
        for row in range(SUB_ROWS, ROWS):
            mirror = (COLUMNS - 1 - column, 2 * SUB_ROWS + MAIN_ROWS - 1 - row)
            if (column, row) in grid or (column, row) > mirror:
                continue
            dx, dy = column - centre_x, row - centre_y
            pairs.append((round(math.hypot(dx, dy), 6), math.atan2(dy, dx), (column, row), mirror))
    pairs.sort()
    wanted = {name: units // 2 for index, units, name in BANKS if units > 1}
    total = sum(wanted.values())
    # the one pair left over stays empty, at two corners fed by the spines
    assert total == len(pairs) - 1, (total, len(pairs))
    corner = [pair for pair in pairs if pair[2] == (0, SUB_ROWS)][0]
    pairs.remove(corner)
    given = {name: 0 for name in wanted}
    for number, (_, _, position, mirror) in enumerate(pairs):
        # spread every bank over the whole radius range
        name = max((name for name in wanted if given[name] < wanted[name]),
                   key=lambda name: ((number + 1) * wanted[name] / total - given[name], wanted[name]))
        given[name] += 1
        grid[position] = name
        grid[mirror] = name
    return grid


def plate_net(unit):
    """Net of a unit's Metal5 bottom plate."""
    if unit.startswith("k"):
        return f"mid{unit[1:]}"
    if unit.startswith("m"):
        return f"bs{unit[1:]}"
    return f"b{unit}"


def is_unit(unit):
    return unit is not None and not unit.startswith("pad")


def is_series(unit):
    return unit.startswith("k")


grid = assign_units()
rows_nets = []
for row in range(ROWS):
    rows_nets.append(sorted({plate_net(grid[(column, row)]) for column in range(COLUMNS)
                             if is_unit(grid.get((column, row))) and not is_series(grid[(column, row)])}))
TRACK_PITCH = 0.55
# every track lies under its channel's shield, clear of the slots beside the plates
PITCH_Y = snap(2 * (1.41 + CHANNEL_GAP + 0.145) + (max(len(nets) for nets in rows_nets) - 1) * TRACK_PITCH + 0.01)
unit_cell = pcell("cmim", w="1.62u", l="1.62u")
# no trunk passes under the bridges' series units, whose plates are middle nodes
TRUNK_COLUMNS = list(range(BRIDGE_UNITS + 1, COLUMNS - 1))


def net_order(side):
    names = []
    for entry in slices(side):
        names.append(entry["net"])
        if entry["reset"]:
            names.append(entry["reset"])
    return names


def drop(x, y):
    """TopMetal1 down to a Metal3 pad."""
    box(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(METAL[5], x - 0.52, y - 0.52, x + 0.52, y + 0.52)
    via(4, x, y, 0.5)
    via(3, x, y, 0.5, lower=True)
    metal4_runs.append((x, y - 0.3, y + 0.3))


def draw_array(origin_x, origin_y, side, drop_y):
    """Unit array of one side; returns its trunks, their upper ends, the ring's ground tap, edges
    and the point where the top plate comes down to the driver row."""
    def centre(column, row):
        return origin_x + column * PITCH_X, origin_y + row * PITCH_Y

    def track_y(row, net):
        nets = rows_nets[row]
        return centre(0, row)[1] - PITCH_Y / 2 + (nets.index(net) - (len(nets) - 1) / 2) * TRACK_PITCH

    # trunks run under the plate rims, shielded from the straps by the plates
    places = sorted(centre(column, 0)[0] + offset for column in TRUNK_COLUMNS for offset in (-1.11, 1.11))
    names = net_order(side)
    # a middle node goes straight down from its pad, with no track
    trunks = {f"mid{weight}": centre(BRIDGE_UNITS, 0)[0] - 1.2 - 0.7 * weight for weight in range(SUB_ROWS)}
    for number, name in enumerate(names):
        if name in trunks:
            continue
        target = places[round(number * (len(places) - 1) / (len(names) - 1))]
        for spot in sorted(set(places) - set(trunks.values()), key=lambda spot: abs(spot - target)):
            # a middle node's trunk keeps 3 um from every other trunk
            near = [other for other, taken in trunks.items() if abs(taken - spot) < 3.0]
            if not any(other.startswith("mid") for other in near) and not (name.startswith("mid") and near):
                trunks[name] = spot
                break
    trunk_top = {name: -1e9 for name in trunks}

    for (column, row), unit in grid.items():
        x, y = centre(column, row)
        if unit.startswith("pad"):
            # the middle node's strap comes down onto the arm of the last series unit
            box(METAL[5], x - PITCH_X + ARM_END - 0.1, y - 0.5, x + 0.12, y + 0.5)
            box(TOPVIA1, x - 0.4, y - 0.21, x + 0.02, y + 0.21)
            middle = plate_net(f"k{unit[3:]}")
            via(4, trunks[middle], y)
            trunk_top[middle] = y
            continue
        place(unit_cell, x - 0.81, y - 0.81)
        # plate and arms under the unit's own strap stubs
        box(METAL[5], x - 1.41, y - 1.41, x + 1.41, y + 1.41)
        box(METAL[5], x - ARM_END, y - ARM_HALF, x + ARM_END, y + ARM_HALF)
        if is_series(unit):
            # the series units' plates join on Metal5 up to the middle node's pad
            box(METAL[5], x + ARM_END - 0.1, y - ARM_HALF, x + PITCH_X - ARM_END + 0.1, y + ARM_HALF)
            box(TOPMETAL1, x - PITCH_X / 2, y - STRAP / 2, x + PITCH_X / 2, y + STRAP / 2)
            continue
        # bottom plate down to its track in the channel below the row
        net = plate_net(unit)
        level = track_y(row, net)
        via(4, x, y - 1.11)
        wire_v(4, x, y - 1.11, level)
        via(3, x, level)
        if unit.startswith("m"):
            continue
        # every top-plate unit carries stubs to halfway on both sides
        box(TOPMETAL1, x - PITCH_X / 2, y - STRAP / 2, x + PITCH_X / 2, y + STRAP / 2)

    # middle-node straps over the bit units of each bridge
    for row in range(SUB_ROWS):
        left, y = centre(BRIDGE_UNITS, row)
        right = centre(BRIDGE_UNITS + 15, row)[0]
        box(TOPMETAL1, left - 0.86, y - STRAP / 2, right + STRAP / 2, y + STRAP / 2)

    # row tracks to the trunks
    for row, nets in enumerate(rows_nets):
        for net in filter(None, nets):
            level = track_y(row, net)
            xs = [centre(column, row)[0] for column in range(COLUMNS)
                  if is_unit(grid.get((column, row))) and plate_net(grid[(column, row)]) == net]
            xs.append(trunks[net])
            wire_h(3, level, min(xs), max(xs))
            via(3, trunks[net], level)
            trunk_top[net] = max(trunk_top[net], level)
    label(6, *centre(1, SUB_ROWS + 1), f"top_{side}")

    # ring of dummies 1.5 pitches out from the edge columns, tops shorted to the plates
    left, right = centre(0, 0)[0] - RING_OFFSET, centre(COLUMNS - 1, 0)[0] + RING_OFFSET
    bottom, upper = centre(0, -1)[1], centre(0, ROWS)[1]
    spine_left = centre(0, 0)[0] - SPINE[1], centre(0, 0)[0] - SPINE[0]
    spine_right = centre(COLUMNS - 1, 0)[0] + SPINE[0], centre(COLUMNS - 1, 0)[0] + SPINE[1]
    ring_columns = round((right - left) / PITCH_X)
    # the left spine leaves through the bottom ring, so one ring unit there is left out
    gap = (spine_left[0] - STRAP, spine_left[1] + STRAP)
    for step in range(ring_columns + 1):
        x = left + step * PITCH_X
        for y in (bottom, upper):
            if y == bottom and gap[0] - 0.81 < x < gap[1] + 0.81:
                continue
            place(unit_cell, x - 0.81, y - 0.81)
    for row in range(ROWS):
        for x in (left, right):
            place(unit_cell, x - 0.81, centre(0, row)[1] - 0.81)
    for y in (bottom, upper):
        box(METAL[5], left - 1.41, y - 1.41, right + 1.41, y + 1.41)
        segments = [(left - STRAP / 2, right + STRAP / 2)]
        if y == bottom:
            segments = [(left - STRAP / 2, gap[0]), (gap[1], right + STRAP / 2)]
        for start, end in segments:
            box(TOPMETAL1, start, y - STRAP / 2, end, y + STRAP / 2)
            for step in range(ring_columns):
                x = left + (step + 0.5) * PITCH_X
                if start + 0.63 < x < end - 0.63:
                    box(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    for x in (left, right):
        box(METAL[5], x - 1.41, bottom - 1.41, x + 1.41, upper + 1.41)
        box(TOPMETAL1, x - STRAP / 2, bottom - STRAP / 2, x + STRAP / 2, upper + STRAP / 2)
        for row in range(-1, ROWS):
            y = centre(0, row)[1] + PITCH_Y / 2
            box(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)

    # spines join the rows' strap ends over a ground shield merged with the ring
    top_y = centre(0, ROWS - 1)[1] + STRAP / 2
    # the right spine stops above the sub-dac rows, clear of their bit units
    box(TOPMETAL1, spine_left[0], centre(0, 0)[1] - STRAP / 2, spine_left[1], top_y)
    box(TOPMETAL1, spine_right[0], centre(0, SUB_ROWS)[1] - STRAP / 2, spine_right[1], top_y)
    # ground shields over the channels, so no track or trunk sees a strap
    for row in range(ROWS):
        low = centre(0, row - 1)[1] + 1.41 + CHANNEL_GAP
        high = centre(0, row)[1] - 1.41 - CHANNEL_GAP
        box(METAL[5], left, low if row else bottom, right, high)
    # the left spine comes down to the driver row over its own shield
    drop_x = (spine_left[0] + spine_left[1]) / 2
    box(TOPMETAL1, spine_left[0], drop_y - STRAP / 2, spine_left[1], centre(0, 0)[1])
    box(METAL[5], spine_left[0] - 0.3, drop_y + 1.1, spine_left[1] + 0.3, bottom)
    drop(drop_x, drop_y)

    ring_tap = (right - PITCH_X / 2, bottom - 0.8)
    return trunks, trunk_top, ring_tap, bottom - 1.41, right + 1.41, drop_x


# driver row
def mos(kind, width, x, y, gate_up):
    """One finger at x; returns the via points of its gate and of its left and right diffusions.

    A device of several fingers is drawn as that many single fingers side by side, each with its
    own wiring: LVS merges parallel devices, and every terminal keeps a column of its own.
    """
    cell = pcell(kind, w=f"{width:g}u", l="0.13u", ng="1")
    active = shapes_of(cell, ACTIV)
    metal1 = sorted(shapes_of(cell, METAL[1]), key=lambda b: b.left)
    poly = shapes_of(cell, GATPOLY)[0]
    low = min(b.bottom for b in active + metal1)
    high = max(b.top for b in active + metal1)
    # align the device's gate-side edge with y
    offset_y = y - high if gate_up else y - low
    place(cell, x, offset_y)
    low += offset_y
    high += offset_y
    finger_left, finger_right = x + poly.left, x + poly.right
    if gate_up:
        bar = (high + 0.25, high + 0.55)
        box(GATPOLY, finger_left, high - 0.01, finger_right, bar[1])
    else:
        bar = (low - 0.55, low - 0.25)
        box(GATPOLY, finger_left, bar[0], finger_right, low + 0.01)
    box(GATPOLY, x - 0.50, bar[0], finger_right, bar[1])
    gate_x, gate_y = x - 0.35, (bar[0] + bar[1]) / 2
    box(CONT, gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    box(METAL[1], gate_x - 0.16, bar[0] - 0.02, gate_x + 0.16, bar[1] + 0.02)
    via(1, gate_x, gate_y)
    middle = (low + high) / 2
    left_x = x + (metal1[0].left + metal1[0].right) / 2
    right_x = x + (metal1[-1].left + metal1[-1].right) / 2
    for column_x in (left_x, right_x):
        via(1, column_x, middle)
        box(METAL[1], column_x - 0.145, middle - 0.17, column_x + 0.145, middle + 0.17)
    return {"gate": (gate_x, gate_y), "left": (left_x, middle), "right": (right_x, middle)}


def draw_drivers(origin_x, base_y, side, trunks, trunk_top, ring_tap, jog_top, lanes, drop_x):
    """Driver slices below one side's array; lanes holds the y of every lane."""
    nmos_top = lanes["nmos_top"]
    x = origin_x
    connections = []   # net, lane, metal4 places in the slice, slice
    private = {}       # slice net: [(lane, x)]

    def attach(lane_key, point, owner):
        private.setdefault(owner, []).append((lane_key, point[0]))
        wire_v(2, point[0], point[1], lanes[lane_key])
        via(2, point[0], lanes[lane_key])

    buffers = []
    for entry in slices(side):
        owner = entry["net"]
        start = x
        # pmos side
        point = tap(x + 0.2, base_y, True)
        attach("vref", point, "global")
        x += DEVICE_PITCH
        source_lane = "vref"
        if entry["zero"]:
            device = mos("pmos", entry["wp"], x, base_y, False)
            attach("track_hold", device["gate"], "global")
            attach("vref", device["left"], "global")
            attach("pu", device["right"], owner)
            source_lane = "pu"
            x += DEVICE_PITCH
        for _ in range(entry["ngp"]):
            device = mos("pmos", entry["wp"] / entry["ngp"], x, base_y, False)
            attach("control", device["gate"], owner)
            attach(source_lane, device["left"], "global" if source_lane == "vref" else owner)
            attach("bottom", device["right"], owner)
            x += DEVICE_PITCH
        # nmos side
        point = tap(x + 0.2, nmos_top - 0.5, False)
        attach("vss", point, "global")
        x += DEVICE_PITCH
        if entry["reset"]:
            # the middle node's switch to the top plate comes first, with a ground source beside
            # its top-plate side rather than a sub-dac bit
            device = mos("nmos", 0.3, x, nmos_top, True)
            attach("boot", device["gate"], "side")
            attach("top", device["right"], "side")
            attach("mid", device["left"], entry["middle"])
            x += DEVICE_PITCH
        for _ in range(entry["ngn"]):
            device = mos("nmos", entry["wn"] / entry["ngn"], x, nmos_top, True)
            attach("control", device["gate"], owner)
            attach("bottom", device["right"], owner)
            attach("vss", device["left"], "global")
            x += DEVICE_PITCH
        if entry["zero"]:
            # a sub-dac bit ties to its middle node, so the switch's own coupling stays inside
            # the bridge rather than bypassing it; tie switches are narrow because their
            # coupling adds to their own bank alone
            device = mos("nmos", entry.get("tie", 0.15), x, nmos_top, True)
            attach("boot", device["gate"], "side")
            attach("bottom", device["right"], owner)
            if entry["middle"]:
                attach("mid", device["left"], entry["middle"])
            else:
                attach("top", device["left"], "side")
            x += DEVICE_PITCH
        end = x - 0.6
        candidates = [start + 0.45 + 0.55 * step for step in range(int((end - start) / 0.55))]

        # trunks from the array: bottom plate, and the middle node where there is one
        jogs = [(owner, "bottom")]
        if entry["reset"]:
            jogs.append((entry["reset"], "mid"))
        middle = (start + end) / 2
        for net, lane_key in jogs:
            # a middle node drops in the middle of its slice, away from every bottom-plate drop,
            # because a drop beside it would add to that one bit
            connections.append((net, lane_key,
                                sorted(candidates, key=lambda spot: abs(spot - middle))
                                if lane_key == "mid" else candidates,
                                net if lane_key == "mid" else owner))

        if entry["buffer"]:
            buffers.append((entry, start, candidates))
        else:
            lane = lanes["control"]
            label(3, start + 0.3, lane, entry["control"])
            private[owner].append(("control", start + 0.3))
        x += 0.8

    side_end = x + 3.0

    # bank buffers in the standard-cell row under their slices
    for entry, start, candidates in buffers:
        pins = PINS[entry["buffer"]]
        cell_x = snap(start)
        place(stdcell(entry["buffer"]), cell_x, lanes["cells"])
        input_x, input_y = cell_x + pins["A"][0], lanes["cells"] + pins["A"][1]
        via(1, input_x, input_y, 0.4, lower=False)
        label(2, input_x, input_y, entry["control"])
        output_x, output_y = cell_x + pins["X"][0], lanes["cells"] + pins["X"][1]
        stack(output_x, output_y, 1, 4)
        metal4_run(output_x, output_y, lanes["control"])
        via(3, output_x, lanes["control"])
        private[entry["net"]].append(("control", output_x))
        cell_ends.append(cell_x + pins["width"])
        cell_starts.append(cell_x)

    # the top plate comes down on its spine, clear of every bottom-plate wire
    private["side"].append(("top", drop_x))
    top_lane_ends[side] = max(point for key, point in private["side"] if key == "top")
    label(3, min(point for key, point in private["side"] if key == "boot"), lanes["boot"],
          f"boot_{side}")

    # jog lanes: trunk down, across on metal3, and down again into the slice. The middle nodes
    # take the top lanes, 2 um apart and 2 um above the rest, because a bit's jog running beside
    # its middle node's would add to that bit alone.
    connections.sort(key=lambda connection: not connection[0].startswith("mid"))
    jog_ys, jog_y = [], jog_top
    for net, lane_key, candidates, owner in connections:
        jog_ys.append(jog_y)
        jog_y -= 4 * LANE_PITCH if net.startswith("mid") else LANE_PITCH
    for jog_y, (net, lane_key, candidates, owner) in zip(jog_ys, connections):
        metal4_run(trunks[net], trunk_top[net], jog_y)
    for jog_y, (net, lane_key, candidates, owner) in zip(jog_ys, connections):
        drop_x = free_x(candidates, jog_y, lanes[lane_key])
        metal4_run(drop_x, jog_y, lanes[lane_key])
        via(3, trunks[net], jog_y)
        via(3, drop_x, jog_y)
        wire_h(3, jog_y, trunks[net], drop_x)
        via(3, drop_x, lanes[lane_key])
        if owner:
            private[owner].append((lane_key, drop_x))
        else:
            side_lane_points.setdefault((side, lane_key), []).append(drop_x)

    # private lanes, each within its slice
    for owner, points in private.items():
        by_lane = {}
        for lane_key, point_x in points:
            by_lane.setdefault(lane_key, []).append(point_x)
        for lane_key, xs in by_lane.items():
            if len(xs) > 1:
                wire_h(3, lanes[lane_key], min(xs), max(max(xs), min(xs) + 0.3))

    # ring of dummies to ground, wherever a metal4 track is free
    ring_x = free_x([ring_tap[0] - 0.55 * step for step in range(200)], ring_tap[1], lanes["vss"])
    via(4, ring_x, ring_tap[1])
    metal4_run(ring_x, ring_tap[1], lanes["vss"])
    via(3, ring_x, lanes["vss"])
    return origin_x - 3.0, side_end


side_lane_points = {}
top_lane_ends = {}
cell_ends, cell_starts = [], []


def draw_equalizer(left, right, lanes):
    """Switch pair between the top plates, in the gap between the two driver rows."""
    x = snap(left + 1.0)
    points = []
    for number in range(2):
        device = mos("nmos", EQUALIZE, x, lanes["nmos_top"], True)
        points.append(device)
        x += DEVICE_PITCH
    assert x < right - 1.0, "no room for the equalizing switch"
    first, second = points
    # top_p on the left, the series node between, top_n on the right
    wire_v(2, first["left"][0], first["left"][1], lanes["top"])
    via(2, first["left"][0], lanes["top"])
    wire_h(3, lanes["top"], top_lane_ends["p"], first["left"][0])
    wire_h(2, first["right"][1], first["right"][0], second["left"][0])
    wire_v(2, second["right"][0], second["right"][1], lanes["top"] - 0.5)
    via(2, second["right"][0], lanes["top"] - 0.5)
    wire_h(3, lanes["top"] - 0.5, second["right"][0], right)
    box(METAL[3], right - 0.25, lanes["top"] - 0.645, right + 0.25, lanes["top"])
    # both gates from a buffer in the cell row
    gates = [device["gate"] for device in points]
    for gate_x, gate_y in gates:
        wire_v(2, gate_x, gate_y, lanes["control"])
        via(2, gate_x, lanes["control"])
    cell_x = snap(left + 0.5)
    pins = PINS["buf_1"]
    place(stdcell("buf_1"), cell_x, lanes["cells"])
    input_x, input_y = cell_x + pins["A"][0], lanes["cells"] + pins["A"][1]
    via(1, input_x, input_y, 0.4, lower=False)
    label(2, input_x, input_y, "equalize")
    output_x, output_y = cell_x + pins["X"][0], lanes["cells"] + pins["X"][1]
    stack(output_x, output_y, 1, 4)
    metal4_run(output_x, output_y, lanes["control"])
    via(3, output_x, lanes["control"])
    xs = [gate_x for gate_x, _ in gates] + [output_x]
    wire_h(3, lanes["control"], min(xs), max(xs))
    cell_starts.append(cell_x)
    cell_ends.append(cell_x + pins["width"])


def build():
    jog_count = 3 * 5 + 10 + 12 + 1
    origin_x = 0.0
    array_right = 0.0
    drivers = []
    array_bottom = -PITCH_Y - 1.41
    jog_top = array_bottom - 1.0
    base_y = jog_top - LANE_PITCH * jog_count - 4.0
    nmos_top = base_y - 3.4
    cells_top = nmos_top - 3.7
    lanes = {
        "vref": base_y + 2.8, "pu": base_y + 3.3,
        "track_hold": base_y - 1.2, "control": base_y - 1.7, "bottom": base_y - 2.2,
        "boot": base_y - 2.7,
        "nmos_top": nmos_top,
        "top": nmos_top - 1.6, "vss": nmos_top - 2.6, "mid": nmos_top - 3.1,
        "cells": cells_top - 3.78, "sample": cells_top - 3.78 - 0.8,
    }
    for side in ("p", "n"):
        trunks, trunk_top, ring_tap, bottom, right, drop_x = draw_array(origin_x, 0.0, side,
                                                                        lanes["top"])
        assert abs(bottom - array_bottom) < 1e-6
        # the driver row starts clear of the spine's drop, so no slice sees the top plate
        start, end = draw_drivers(origin_x + SLICE_OFFSET, base_y, side, trunks, trunk_top, ring_tap,
                                  jog_top, lanes, drop_x)
        drivers.append((side, start, end, lanes, drop_x))
        array_right = max(right, end)
        if side == "p":
            equalizer_x = end
        origin_x = array_right + 14.0 + RING_OFFSET

    draw_equalizer(equalizer_x, drivers[1][4], lanes)

    lanes = drivers[0][3]
    left, right = drivers[0][1], drivers[-1][2]

    # pmos wells of both driver rows, tied to vref by the slice taps
    for side, start, end, side_lanes, _ in drivers:
        box(NWELL, start, side_lanes["vref"] - 2.8 - 0.85, end, side_lanes["vref"] - 2.8 + 2.45)

    # shared control cells at the far right of the cell row
    x = snap(right + 1.0)
    cells_y = lanes["cells"]
    place(stdcell("dlygate4sd3_1"), x, cells_y)
    delay = x
    x += PINS["dlygate4sd3_1"]["width"]
    place(stdcell("or2_1"), x, cells_y)
    gate = x
    x += PINS["or2_1"]["width"]
    place(stdcell("buf_4"), x, cells_y)
    driver = x
    cell_starts.append(delay)
    cell_ends.append(x + PINS["buf_4"]["width"])

    def pin(cell_x, name, key):
        return cell_x + PINS[name][key][0], cells_y + PINS[name][key][1]

    sample_points = []
    for cell_x, name in ((delay, "dlygate4sd3_1"), (gate, "or2_1")):
        px, py = pin(cell_x, name, "A")
        via(1, px, py, lower=False)
        wire_v(2, px, py, lanes["sample"])
        via(2, px, lanes["sample"])
        sample_points.append(px)
    wire_h(3, lanes["sample"], *sample_points)
    label(3, sample_points[0], lanes["sample"], "sample")
    # sample_late from the delay gate to the second input
    delayed = pin(delay, "dlygate4sd3_1", "X")
    second = pin(gate, "or2_1", "B")
    stack(*delayed, 1, 3)
    stack(*second, 1, 3)
    wire_h(3, delayed[1], delayed[0], second[0])
    # track_raw into the track-hold buffer
    raw = pin(gate, "or2_1", "X")
    buffer_input = pin(driver, "buf_4", "A")
    stack(*raw, 1, 3)
    stack(*buffer_input, 1, 3)
    wire_h(3, raw[1], raw[0], buffer_input[0])
    wire_v(3, buffer_input[0], raw[1], buffer_input[1])
    output = pin(driver, "buf_4", "X")
    stack(*output, 1, 4)
    metal4_run(output[0], output[1], lanes["track_hold"])
    via(3, output[0], lanes["track_hold"])
    right = max(right, x + PINS["buf_4"]["width"] + 1.0)

    # cell-row rails
    rail_left = min(cell_starts) - 1.5
    rail_right = max(cell_ends)
    box(METAL[1], rail_left, cells_y - 0.22, rail_right, cells_y + 0.22)
    box(METAL[1], rail_left, cells_y + 3.56, rail_right, cells_y + 4.0)
    label(1, rail_left + 0.3, cells_y + 3.78, "vdd")
    via(1, rail_left + 0.5, cells_y)
    wire_v(2, rail_left + 0.5, cells_y, lanes["vss"])
    via(2, rail_left + 0.5, lanes["vss"])

    # global lanes across both sides
    for key, name in (("vref", "vref"), ("track_hold", None), ("vss", "vss")):
        wire_h(3, lanes[key], min(left, rail_left), max(right, rail_right))
        if name:
            label(3, left + 0.2, lanes[key], name)


build()
drawing.write(OUTPUT)
print(f"wrote {OUTPUT}: unit pitch {PITCH_X:g} x {PITCH_Y:g} um, {top.dbbox().width():.1f} x "
      f"{top.dbbox().height():.1f} um")
