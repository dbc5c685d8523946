"""Layers, straps, via stacks and kit cells shared by the layout scripts."""

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PCELLS = os.path.join(KIT, "libs.tech", "klayout", "python")
sys.path += [PCELLS, os.path.join(PCELLS, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

LAYERS = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67, "TM1": 126,
          "V1": 19, "V2": 29, "V3": 49, "V4": 66, "TV1": 125}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUTS = {"M1": ("V1", 0.19, 0.29), "M2": ("V2", 0.19, 0.29), "M3": ("V3", 0.19, 0.29),
        "M4": ("V4", 0.19, 0.29), "M5": ("TV1", 0.42, 0.42)}
FIXED_CELLS = os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    """One top cell drawn in um, with the kit's cells and PCells below it."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def kit_cell(self, name):
        """A copy of one of the kit's fixed cells, such as the npn13G2 unit."""
        kit = db.Layout()
        kit.read(FIXED_CELLS)
        cell = self.layout.create_cell(name)
        cell.copy_tree(kit.cell(name))
        return cell

    def rect(self, layer, x1, y1, x2, y2, datatype=0):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(LAYERS[layer], datatype)).insert(box)

    def pin(self, net, layer, x1, y1, x2, y2):
        self.rect(layer, x1, y1, x2, y2)
        self.rect(layer, x1, y1, x2, y2, 2)
        where = db.DTrans(db.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
        self.top.shapes(self.layout.layer(LAYERS[layer], 25)).insert(db.DText(net, where))

    def label(self, net, layer, x, y):
        """Name an inner net where it lies on metal, as the schematic names it."""
        where = db.DTrans(db.DVector(snap(x), snap(y)))
        self.top.shapes(self.layout.layer(LAYERS[layer], 25)).insert(db.DText(net, where))

    def cuts(self, metal, x1, y1, x2, y2):
        """Fill a box with cuts from metal to the metal above."""
        layer, size, space = CUTS[metal]
        places = []
        for low, high in ((x1, x2), (y1, y2)):
            count = max(1, int((high - low - size) / (size + space) + 1e-6) + 1)
            start = (low + high) / 2 - (count - 1) * (size + space) / 2
            places.append([start + k * (size + space) for k in range(count)])
        for x in places[0]:
            for y in places[1]:
                self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x1, y1, x2, y2, low, high):
        """Pads on every metal from low to high over one box, with cuts between."""
        first, last = METALS.index(low), METALS.index(high)
        for metal in METALS[first:min(last + 1, 5)]:
            self.rect(metal, x1, y1, x2, y2)
        for metal in METALS[first:last]:
            inset = 0.16 if metal == "M5" else 0.06
            self.cuts(metal, x1 + inset, y1 + inset, x2 - inset, y2 - inset)
        if high == "TM1":
            self.rect("TM1", x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)

    def bar_via(self, x, y, toward, end, layer="M3", width=0.8):
        """Two Via1 cuts on a 0.24 um bar or head at (x, y), a Metal2 stub toward
        +1 (up) or -1 (down) as far as end, and a stack there up to layer."""
        for dx in (-0.24, 0.24):
            self.rect("V1", x + dx - 0.095, y - 0.095, x + dx + 0.095, y + 0.095)
        self.rect("M2", x - width / 2, y - toward * 0.1, x + width / 2, end + toward * 0.4)
        if layer != "M2":
            self.stack(x - width / 2, end - 0.4, x + width / 2, end + 0.4, "M2", layer)

    def column_via(self, x, y, layer):
        """A stack from a 0.26 um wide vertical resistor head at (x, y) to layer."""
        self.rect("V1", x - 0.095, y - 0.335, x + 0.095, y - 0.145)
        self.rect("V1", x - 0.095, y + 0.145, x + 0.095, y + 0.335)
        self.stack(x - 0.3, y - 0.4, x + 0.3, y + 0.4, "M2", layer)

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = db.DTrans(rotation, False, db.DVector(snap(x), snap(y)))
        if mirror:
            trans = db.DTrans(db.DTrans.M90) * trans
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def pcell(self, name, **values):
        """One of the kit's SG13_dev PCells. Numbers are sizes in um, and strings
        (a finger count, say) go to the PCell as they are."""
        values = {key: value if isinstance(value, str) else f"{value:g}u" for key, value in values.items()}
        return self.layout.create_cell(name, "SG13_dev", values)

    def write(self, default):
        """Write the GDS named on the command line, or the default path."""
        path = sys.argv[1] if len(sys.argv) > 1 else default
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
