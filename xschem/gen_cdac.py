#!/usr/bin/env python3
"""Writes xschem/cdac.sch, the capacitor array with its drivers, sub-DACs and tie switches.

The array has over a thousand unit capacitors, each an instance of its own, so the
schematic is generated. Edit this script, not cdac.sch, and run `make xschem/cdac.sch`.
"""

import sys

CU_SIDE = "1.62e-6"          # 4.2 fF unit

# bank index, units, name; index is the controller's dac bit
BANKS = [
    (9, 256, "c256"), (8, 128, "c128"), (7, 64, "c64"), (6, 32, "c32"),
    (5, 16, "c16"), (4, 16, "c16r"), (3, 8, "c8"), (2, 4, "c4"),
    (1, 2, "c2"), (0, 1, "c1"),
]

# zero-charge banks: c16r always, plus the binary banks that make up cp - 1 units; the drawn
# array's top-plate parasitic is about 65 cu, so c32 and c16 hold no charge either
ZERO_BANKS = {6, 5, 4, 3, 2, 1, 0}

# tie switch width in um: its bottom-to-top coupling adds to its own bank, so it is as narrow as
# the bank's settling after each conversion allows at ss, -40 c
TIE_WIDTHS = {6: 0.5, 5: 0.3, 4: 0.3}

# pull-down and pull-up widths in um, reason
DRIVERS = {
    9: (2.0, 8.0, 2, 4, "msb: 8 lsb settling at ss; pull-up 4x for 0.9 V drive"),
    8: (1.0, 4.0, 1, 2, "half of c256"),
    7: (0.5, 2.0, 1, 1, "half of c128"),
    6: (0.3, 1.0, 1, 1, "scaled with the bank"),
    5: (0.15, 0.5, 1, 1, "minimum pull-down"),
    4: (0.15, 0.5, 1, 1, "minimum pull-down"),
    3: (0.15, 0.3, 1, 1, "minimum devices"),
    2: (0.15, 0.3, 1, 1, "minimum devices"),
    1: (0.15, 0.3, 1, 1, "minimum devices"),
    0: (0.15, 0.3, 1, 1, "minimum devices"),
}

# sub-dac bridge: bits of 1, 2, 4 and 8 units on a middle node, coupled to the top plate by series
# units, so every code step is the same fraction of a unit. 5 series units give a quarter unit on
# their own; two more make up for the middle node's wiring to ground (about 7 Cu) in the drawn array.
BRIDGE_UNITS = 7
SUB_UNITS = [1, 2, 4, 8]

# equalizing switch: width of each of its two series nmos
EQUALIZE = 2.0

lines = []


def text(x, y, string, size=0.3):
    lines.append(f"T {{{string}}} {x} {y} 0 0 {size} {size} {{}}")


def label(x, y, net, flip=False):
    lines.append(f"C {{lab_pin.sym}} {x} {y} {2 if flip else 0} 0 {{name=l{len(lines)} lab={net}}}")


def pin(kind, x, y, net):
    lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{len(lines)} lab={net}}}")


def cap(x, y, name, plus, minus, side, count=1):
    inst = f"{name}[{count - 1}:0]" if count > 1 else name
    lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={inst} model=cap_cmim "
                 f"w={side} l={side} m=1 spiceprefix=X}}")
    label(x, y - 30, plus)
    label(x, y + 30, minus)


def mos(kind, x, y, name, drain, gate, source, bulk, width, fingers=1):
    lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l=0.13u "
                 f"w={width}u ng={fingers} m=1 model=sg13_lv_{kind} spiceprefix=X}}")
    top, bottom = (drain, source) if kind == "nmos" else (source, drain)
    label(x + 20, y - 30, top)
    label(x - 20, y, gate)
    label(x + 20, y + 30, bottom)
    label(x + 20, y, bulk, flip=True)


def cell(kind, x, y, name, output, *inputs):
    lines.append(f"C {{sg13g2_stdcells/sg13g2_{kind}.sym}} {x} {y} 0 0 {{name={name} "
                 f"VDD=vdd VSS=vss prefix=sg13g2_}}")
    if kind.startswith(("or2", "nor2", "nand2", "and2")):
        label(x + 60, y, output, flip=True)
        label(x - 60, y - 20, inputs[0])
        label(x - 60, y + 20, inputs[1])
    else:
        label(x + 40, y, output, flip=True)
        label(x - 40, y, inputs[0])


def driver(x, y, tag, bottom, control, zero_charge, side, widths, tie=None, tie_width=0.15):
    """Bottom-plate driver: vref pull-up, ground pull-down, tri-stated while tracking if zero-charge."""
    wn, wp, ngn, ngp, reason = widths
    gate = control
    if wn >= 0.5:
        gate = f"g_{tag}"
        cell("buf_2" if wn >= 1.0 else "buf_1", x, y, f"xb{tag}", gate, control)
        text(x - 40, y + 30, "buffer: large driver gate", 0.2)
    if zero_charge:
        mos("pmos", x + 140, y - 100, f"Me{tag}", f"pu_{tag}", "track_hold", "vref", "vref", wp)
        text(x + 180, y - 120, "series pull-up off while tracking", 0.2)
        pull_up_source = f"pu_{tag}"
    else:
        pull_up_source = "vref"
    mos("pmos", x + 140, y, f"Mu{tag}", bottom, gate, pull_up_source, "vref", wp, ngp)
    mos("nmos", x + 140, y + 100, f"Md{tag}", bottom, gate, "vss", "vss", wn, ngn)
    text(x + 180, y - 20, reason, 0.2)
    if zero_charge:
        if tie:
            mos("nmos", x + 260, y + 100, f"Mt{tag}", bottom, f"boot_{side}", tie, "vss", 0.15)
            text(x + 300, y + 80, "tie to the middle node: minimum, its coupling adds to this bit alone", 0.2)
        else:
            mos("nmos", x + 260, y + 100, f"Mt{tag}", bottom, f"boot_{side}", f"top_{side}", "vss",
                tie_width)
            text(x + 300, y + 80, "tie switch: narrow, its coupling adds to the bank alone; wider on "
                 "c32, c16 and c16r, which must settle after each conversion at ss, -40 c", 0.2)


def main(path):
    lines.append("v {xschem version=3.4.7 file_version=1.2}")
    lines.append("G {}")
    lines.append("K {}")
    lines.append("V {}")
    lines.append("S {}")
    lines.append("E {}")
    text(0, -400, "generated by xschem/gen_cdac.py: edit the script, not this file", 0.4)
    text(0, -360, "mos junction areas: the kit model computes as, ad, ps, pd from w, l, ng", 0.3)

    # ports, in subcircuit order
    y = -300
    for net in ["top_p", "top_n", "boot_p", "boot_n"]:
        pin("iopin", -400, y, net)
        y += 20
    for net in ["sample", "equalize"]:
        pin("ipin", -400, y, net)
        y += 20
    for net in ["dac_p[9:0]", "dac_n[9:0]", "sub_p[11:0]", "sub_n[11:0]"]:
        pin("ipin", -400, y, net)
        y += 20
    for net in ["vref", "vdd", "vss"]:
        pin("iopin", -400, y, net)
        y += 20

    # drive enable: pull-ups of the zero-charge banks stay off until the tie switches have opened
    cell("dlygate4sd3_1", -200, 100, "xdly", "sample_late", "sample")
    cell("or2_1", -60, 100, "xtrack", "track_raw", "sample", "sample_late")
    cell("buf_4", 80, 100, "xtrackbuf", "track_hold", "track_raw")
    text(-200, 40, "hold pull-ups off from sample rise until one gate delay after its fall", 0.2)

    for side_index, side in enumerate(["p", "n"]):
        x0 = side_index * 3000
        top = f"top_{side}"
        text(x0, 300, f"{side} side", 0.5)
        text(x0 - 160, 600, "no wire loads: simulated from the extracted layout (layout/cdac.py)", 0.2)

        # main banks
        y = 700
        for index, units, name in BANKS:
            bottom = f"b{name}_{side}"
            tag = f"{name}_{side}"
            cap(x0, y, f"C{tag}", top, bottom, CU_SIDE, units)
            driver(x0 + 300, y, tag, bottom, f"dac_{side}[{index}]", index in ZERO_BANKS,
                   side, DRIVERS[index], tie_width=TIE_WIDTHS.get(index, 0.15))
            y += 300

        # calibration sub-dacs: a bridge for each of c64, c128, c256
        for weight in range(3):
            middle = f"mid{weight}_{side}"
            cap(x0, y, f"Cbridge{weight}_{side}", top, middle, CU_SIDE, BRIDGE_UNITS)
            text(x0 - 200, y, "series units of the bridge: 7, against 15 and the middle node's wiring", 0.2)
            mos("nmos", x0 + 100, y + 50, f"Mr{weight}_{side}", middle, f"boot_{side}", top, "vss", 0.3)
            text(x0 + 140, y + 70, "middle node to the top plate while tracking: zero charge", 0.2)
            y += 300
            for bit, units in enumerate(SUB_UNITS):
                index = 4 * weight + bit
                tag = f"s{index}_{side}"
                bottom = f"bs{index}_{side}"
                cap(x0, y, f"C{tag}", middle, bottom, CU_SIDE, units)
                driver(x0 + 300, y, tag, bottom, f"sub_{side}[{index}]", True, side,
                       (0.15, 0.3, 1, 1, f"sub-dac {units} bridge units: minimum devices"), middle)
                y += 300

    # equalizing switch between the top plates
    cell("buf_1", 6000, 100, "xequalize", "equalize_gate", "equalize")
    mos("nmos", 6200, 0, "Mq0", "top_p", "equalize_gate", "equalize_mid", "vss", EQUALIZE)
    mos("nmos", 6200, 200, "Mq1", "equalize_mid", "equalize_gate", "top_n", "vss", EQUALIZE)
    text(6240, -20, "2 um: 0.9 V falls to 20 uV in 90 ns at ss, -40 C (0.2 mV allowed)", 0.2)
    text(6240, 180, "minimum length: longer devices leak more here; off leakage scales with width", 0.2)

    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "xschem/cdac.sch")
