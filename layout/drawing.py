import os
import sys

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
sys.path[:0] = [f"{kit}/libs.tech/klayout/python",
                f"{kit}/libs.tech/klayout/python/pycell4klayout-api/source/python"]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

STDCELLS = f"{kit}/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}
PIN = {1: (8, 2)}


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    """One top cell on a 5 nm grid, with the kit's PCells and standard cells placed in it."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {}
        self.pcells = {}
        self.stdcells = {}
        self.stdcell_layout = None

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.top.shapes(self.layer(spec)).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def label(self, level, x, y, text):
        self.top.shapes(self.layer(LABEL[level])).insert(pya.DText(text, snap(x), snap(y)))

    def via(self, level, x, y, pad=0.29, lower=True):
        """Via between metal level and level + 1, with pads on both."""
        half = 0.095
        self.box(VIA[level], x - half, y - half, x + half, y + half)
        for metal in (level, level + 1):
            if metal > level or lower:
                self.box(METAL[metal], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def stack(self, x, y, low, high, pad=0.4):
        """Via stack onto a standard-cell pin, whose own Metal1 encloses the via."""
        for level in range(low, high):
            self.via(level, x, y, pad, lower=level > low)

    def wire_v(self, level, x, y0, y1, width=0.29):
        self.box(METAL[level], x - width / 2, min(y0, y1) - 0.145, x + width / 2, max(y0, y1) + 0.145)

    def wire_h(self, level, y, x0, x1, width=0.29):
        self.box(METAL[level], min(x0, x1) - 0.145, y - width / 2, max(x0, x1) + 0.145, y + width / 2)

    def tap(self, x, y, well):
        """A substrate (or, in a well, well) tie of 0.5 um at x, y; returns its via point."""
        self.box(ACTIV, x, y, x + 0.5, y + 0.5)
        self.box(CONT, x + 0.17, y + 0.17, x + 0.33, y + 0.33)
        self.box(METAL[1], x + 0.07, y + 0.07, x + 0.43, y + 0.43)
        if not well:
            self.box(PSD, x - 0.1, y - 0.1, x + 0.6, y + 0.6)
        self.via(1, x + 0.25, y + 0.25)
        return x + 0.25, y + 0.25

    # kit cells
    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y, mirror_x=False, mirror_y=False):
        """Places cell with its origin at x, y; mirror_x flips left for right, mirror_y up for down."""
        if mirror_x and mirror_y:
            rotation = pya.DTrans.R180
        elif mirror_x:
            rotation = pya.DTrans.M90
        elif mirror_y:
            rotation = pya.DTrans.M0
        else:
            rotation = pya.DTrans.R0
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, snap(x), snap(y))))

    def shapes_of(self, cell, spec):
        boxes = []
        iterator = cell.begin_shapes_rec(self.layer(spec))
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                boxes.append(shape.dbox.transformed(iterator.dtrans()))
            iterator.next()
        return boxes

    def stdcell(self, name):
        if name not in self.stdcells:
            if self.stdcell_layout is None:
                self.stdcell_layout = pya.Layout()
                self.stdcell_layout.read(STDCELLS)
            source = self.stdcell_layout.cell(f"sg13g2_{name}")
            target = self.layout.create_cell(source.name)
            target.copy_tree(source)
            self.stdcells[name] = target
        return self.stdcells[name]

    def stdcell_pins(self, name):
        """Metal1 pin boxes of a standard cell, by pin name, from the kit's own pin labels."""
        cell = self.stdcell(name)
        boxes = self.shapes_of(cell, PIN[1])
        pins = {}
        for shape in cell.shapes(self.layer(LABEL[1])).each():
            if shape.is_text():
                point = shape.text_dpos
                pins[shape.text_string] = [b for b in boxes if b.contains(point)]
        return pins

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
