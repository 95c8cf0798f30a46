import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (ACTIV, CONT, GATPOLY, METAL, NWELL, TOPMETAL1, TOPVIA1,  # noqa: E402
                     Drawing, snap)

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bootstrap_switch.gds"

DEVICE_PITCH = 1.7
LANE_PITCH = 0.5
CELL_HEIGHT = 3.78
BOOST_SIDE = 42.0

drawing = Drawing("bootstrap_switch")
box, label, via, stack = drawing.box, drawing.label, drawing.via, drawing.stack
wire_v, wire_h = drawing.wire_v, drawing.wire_h
pcell, place, shapes_of, stdcell = drawing.pcell, drawing.place, drawing.shapes_of, drawing.stdcell

# lanes on metal3 above the device row, the top plate lowest and the clocked nets highest,
# so that out runs beside no clocked lane; ctop has a free lane either side for its drop's pads
LANES = ["out", "cross", "in", "vss", "boot", "cbot", None, "ctop", None, "pgate", "off1", "off2", "vdd",
         "sample_b", "sample_early", "sample_late", "sample"]
LANE_BASE = 1.5
lane_y = {net: LANE_BASE + index * LANE_PITCH for index, net in enumerate(LANES) if net}
points = {net: [] for net in LANES if net}

# devices left to right as fingers: kind, finger width, length, fingers, drain, gate, source
# msw and mcross sit at the far left, away from the clocked cells
NMOS = [
    ("Mcross", 1.5, 0.13, 3, "cross", "vss", "out"),
    ("Msw", 1.5, 0.13, 3, "in", "boot", "out"),
    ("Min", 1.0, 0.13, 1, "in", "boot", "cbot"),
    ("Mpgdn2", 0.15, 1.0, 1, "pgate", "boot", "cbot"),
    ("Mpgdn1", 1.0, 0.13, 1, "pgate", "sample", "cbot"),
    ("Mchgn", 2.0, 0.13, 4, "cbot", "sample_late", "vss"),
    ("Moff3", 2.0, 0.13, 4, "vss", "sample_b", "off2"),
    ("Moff2", 2.0, 0.13, 4, "off2", "vdd", "off1"),
    ("Moff1", 2.0, 0.13, 4, "off1", "ctop", "boot"),
]
PMOS_VDD = [("Mpgup", 0.15, 0.13, 1, "vdd", "sample", "pgate")]
PMOS_CTOP = [
    ("Mpgoff", 1.0, 0.13, 1, "pgate", "boot", "ctop"),
    ("Mgate", 2.0, 0.13, 1, "boot", "pgate", "ctop"),
    ("Mchgp", 2.0, 0.13, 1, "vdd", "boot", "ctop"),
]
CELLS = [("inv_2", {"A": "sample", "Y": "sample_b"}),
         ("dlygate4sd1_1", {"A": "sample_b", "X": "sample_early"}),
         ("dlygate4sd3_1", {"A": "sample_early", "X": "sample_late"})]


def attach(net, x, y):
    wire_v(2, x, y, lane_y[net])
    via(2, x, lane_y[net])
    points[net].append(x)


def finger(kind, width, length, x):
    """One finger with its top at y = 0 and its gate contact above, left of the finger."""
    cell = pcell(kind, w=f"{width:g}u", l=f"{length:g}u", ng="1")
    active = shapes_of(cell, ACTIV)
    metal1 = sorted(shapes_of(cell, METAL[1]), key=lambda b: b.left)
    poly = shapes_of(cell, GATPOLY)[0]
    low = min(b.bottom for b in active + metal1)
    high = max(b.top for b in active + metal1)
    place(cell, x, -high)
    low, high = low - high, 0.0
    bar = (high + 0.25, high + 0.55)
    box(GATPOLY, x + poly.left, high - 0.01, x + poly.right, bar[1])
    box(GATPOLY, x - 0.50, bar[0], x + poly.right, bar[1])
    gate_x, gate_y = x - 0.35, (bar[0] + bar[1]) / 2
    box(CONT, gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    box(METAL[1], gate_x - 0.16, bar[0] - 0.02, gate_x + 0.16, bar[1] + 0.02)
    via(1, gate_x, gate_y)
    middle = (low + high) / 2
    columns = []
    for column in (metal1[0], metal1[-1]):
        column_x = x + (column.left + column.right) / 2
        via(1, column_x, middle)
        box(METAL[1], column_x - 0.145, middle - 0.17, column_x + 0.145, middle + 0.17)
        columns.append(column_x)
    span = max(b.right for b in active) - min(b.left for b in active)
    return (gate_x, gate_y), (columns[0], middle), (columns[1], middle), span, low


def devices(kind, rows, x):
    """Draws the fingers of rows from x; alternate fingers swap drain and source, so that
    neighbours could share a column if ever abutted. Returns the next x and the lowest edge."""
    lowest = 0.0
    for _, width, length, count, drain, gate, source in rows:
        for number in range(count):
            gate_point, left, right, span, low = finger(kind, width, length, x)
            first, second = (drain, source) if number % 2 == 0 else (source, drain)
            attach(gate, *gate_point)
            attach(first, *left)
            attach(second, *right)
            lowest = min(lowest, low)
            x += max(DEVICE_PITCH, span + 0.9)
    return x, lowest


def tap(x, y, well, net):
    attach(net, *drawing.tap(x, y, well))


def build():
    # nmos row, with substrate taps at both ends
    x = 0.0
    tap(x, -1.0, False, "vss")
    x += 1.4
    last_tap, low = 0.0, 0.0
    for row in NMOS:
        # latch-up: no n+ active more than 20 um from a substrate tie (LU.b)
        if x - last_tap > 12.0:
            last_tap = x - 0.6
            tap(last_tap, -1.0, False, "vss")
            x += 0.8
        x, row_low = devices("nmos", [row], x)
        low = min(low, row_low)
    tap(x - 0.6, -1.0, False, "vss")
    x += 1.6

    # standard cells, abutted, with their rails tied at the left
    rail_left = x
    x += 1.5
    cells_y = -CELL_HEIGHT - 0.6
    cells_start = x
    for name, nets in CELLS:
        cell = stdcell(name)
        place(cell, x, cells_y)
        for pin, boxes in drawing.stdcell_pins(name).items():
            if pin not in nets:
                continue
            pin_box = max(boxes, key=lambda b: min(b.width(), b.height()))
            pin_x, pin_y = x + pin_box.center().x, cells_y + pin_box.center().y
            via(1, pin_x, pin_y, 0.29, lower=False)
            attach(nets[pin], pin_x, pin_y)
        x += cell.dbbox().width() - 0.48
    cells_end = x
    box(METAL[1], rail_left, cells_y - 0.22, cells_end, cells_y + 0.22)
    box(METAL[1], rail_left, cells_y + CELL_HEIGHT - 0.22, cells_end, cells_y + CELL_HEIGHT + 0.22)
    via(1, rail_left + 0.3, cells_y)
    attach("vss", rail_left + 0.3, cells_y)
    via(1, rail_left + 0.9, cells_y + CELL_HEIGHT)
    attach("vdd", rail_left + 0.9, cells_y + CELL_HEIGHT)
    x += 3.0

    # pull-up of pgate in a well of its own on vdd
    well_start = x - 1.0
    tap(x - 0.4, -1.0, True, "vdd")
    x += 1.4
    x, _ = devices("pmos", PMOS_VDD, x)
    box(NWELL, well_start, -2.8, x - 0.6, 0.5)
    x += 2.5

    # the pmos on the boosted node share a well tied to ctop
    well_start = x - 1.0
    tap(x - 0.4, -1.5, True, "ctop")
    x += 1.4
    x, _ = devices("pmos", PMOS_CTOP, x)
    box(NWELL, well_start, -2.8, x - 0.6, 0.5)
    x += 4.0

    # boost capacitor beside the ctop devices: its bottom plate (metal5) over the lanes' ends,
    # its top plate strapped left on topmetal1 to a drop onto the ctop lane
    plate_x, plate_y = x + 0.6, low - 0.6
    place(pcell("cmim", w=f"{BOOST_SIDE:g}u", l=f"{BOOST_SIDE:g}u"), plate_x, plate_y)
    bottom_x = plate_x - 0.3
    via(3, bottom_x, lane_y["cbot"], 0.5)
    via(4, bottom_x, lane_y["cbot"], 0.5, lower=False)
    points["cbot"].append(bottom_x)
    drop_x, drop_y = plate_x - 3.0, lane_y["ctop"]
    box(TOPMETAL1, drop_x - 1.0, drop_y - 1.0, plate_x + 1.0, drop_y + 1.0)
    box(TOPVIA1, drop_x - 0.21, drop_y - 0.21, drop_x + 0.21, drop_y + 0.21)
    box(METAL[5], drop_x - 0.52, drop_y - 0.52, drop_x + 0.52, drop_y + 0.52)
    via(4, drop_x, drop_y, 0.5)
    via(3, drop_x, drop_y, 0.5)
    points["ctop"].append(drop_x)

    # lanes, each only as long as its own connections
    for net, xs in points.items():
        wire_h(3, lane_y[net], min(xs), max(max(xs), min(xs) + 0.3))
    for net in ("in", "cross", "out", "sample", "boot", "vdd", "vss"):
        label(3, min(points[net]), lane_y[net], net)


build()
drawing.write(OUTPUT)
print(f"wrote {OUTPUT}: {drawing.top.dbbox().width():.1f} x {drawing.top.dbbox().height():.1f} um")
