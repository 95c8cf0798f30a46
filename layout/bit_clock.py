import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import METAL, Drawing  # noqa: E402

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bit_clock.gds"

LANE_PITCH = 0.55
LANE_BASE = 4.9        # first lane, clear of the cells' vdd rail

drawing = Drawing("bit_clock")
box, label, via, wire_v, wire_h = drawing.box, drawing.label, drawing.via, drawing.wire_v, drawing.wire_h

# cell row, abutted: instance, kit cell and the net on each pin
ROW = [
    ("xstart", "nand2b_1", {"A_N": "valid", "B": "busy", "Y": "dly_in"}),
    ("xgate", "nor2_1", {"A": "dly_in", "B": "dly_out", "Y": "clock_next"}),
    ("xdrive", "buf_2", {"A": "clock_next", "X": "clkc"}),
]
# nor2 B lies under its Y, so its stub steps right into the gap before the buffer's pins
JOGS = {("xgate", "B"): 0.6}
LANES = ["valid", "busy", "dly_out", "dly_in", "clock_next", "clkc"]
PORTS = {"valid", "busy", "dly_out", "dly_in", "clkc"}

points = {net: [] for net in LANES}
x = 0.0
for instance, name, nets in ROW:
    cell = drawing.stdcell(name)
    drawing.place(cell, x, 0.0)
    pins = drawing.stdcell_pins(name)
    for pin, net in nets.items():
        shape = pins[pin][0]
        pin_x, pin_y = x + shape.center().x, shape.center().y
        if shape.height() > 0.6:
            # tall output pins take their via near the top, clear of the inputs below
            pin_y = shape.top - 0.25
        # via centres on a 10 nm grid keep the cut exactly 0.19 um
        pin_x, pin_y = round(pin_x, 2), round(pin_y, 2)
        via(1, pin_x, pin_y, lower=False)
        step = JOGS.get((instance, pin), 0.0)
        if step:
            wire_h(2, pin_y, pin_x, pin_x + step)
            pin_x += step
        points[net].append((pin_x, pin_y))
    x += cell.dbbox().right - 0.24

# stubs up on metal2, lanes on metal3
for number, net in enumerate(LANES):
    lane_y = LANE_BASE + number * LANE_PITCH
    xs = []
    for pin_x, pin_y in points[net]:
        wire_v(2, pin_x, pin_y, lane_y)
        via(2, pin_x, lane_y)
        xs.append(pin_x)
    wire_h(3, lane_y, min(xs), max(max(xs), min(xs) + 0.3))
    if net in PORTS:
        label(3, min(xs), lane_y, net)

# rails of the abutted row carry the supplies
label(1, 0.3, 3.78, "vdd")
label(1, 0.3, 0.0, "vss")

drawing.write(OUTPUT)
print(f"wrote {OUTPUT}: {drawing.top.dbbox().width():.2f} x {drawing.top.dbbox().height():.2f} um")
