"""Layers, straps, via stacks and kit cells shared by the layout scripts."""

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PCELLS = os.path.join(KIT, "libs.tech", "klayout", "python")
sys.path += [PCELLS, os.path.join(PCELLS, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

LAYERS = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67, "TM1": 126,
          "V1": 19, "V2": 29, "V3": 49, "V4": 66, "TV1": 125,
          "Activ": 1, "GatPoly": 5, "Cont": 6, "pSD": 14, "NWell": 31, "TGO": 44}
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

    def via2(self, x, y):
        """One Via2 with its Metal2 and Metal3 pads."""
        self.rect("V2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect("M2", x - 0.25, y - 0.15, x + 0.25, y + 0.15)
        self.rect("M3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def tie(self, kind, x1, y1, x2, y2, rail=True):
        """An ntap1 or ptap1 over the box, its Metal1 joined to a Metal2 rail
        over it unless rail is false."""
        self.place(self.pcell(kind, w=snap(x2 - x1), l=snap(y2 - y1)), x1, y1)
        self.rect("M1", x1 + 0.08, y1 + 0.03, x2 - 0.08, y2 - 0.03)
        if rail:
            self.rect("M2", x1, y1, x2, y2)
            self.cuts("M1", x1 + 0.15, y1 + 0.12, x2 - 0.15, y2 - 0.12)

    def outline(self):
        box = self.top.dbbox()
        return box.left, box.bottom, box.right, box.top

    def edge_pin(self, net, edge, x, y, outline):
        """A pin on the outline's edge, reached from a Metal2 track at (x, y):
        Metal3 straight up or down, or Metal4 straight left or right."""
        left, bottom, right, top = outline
        if edge in ("top", "bottom"):
            self.via2(x, y)
            end = top if edge == "top" else bottom
            self.rect("M3", x - 0.15, y, x + 0.15, end)
            self.pin(net, "M3", x - 0.15, end - 1.0 if edge == "top" else end, x + 0.15, end if edge == "top" else end + 1.0)
        else:
            self.via2(x, y)
            self.stack(x - 0.2, y - 0.2, x + 0.2, y + 0.2, "M3", "M4")
            end = right if edge == "right" else left
            self.rect("M4", x, y - 0.15, end, y + 0.15)
            self.pin(net, "M4", end - 1.0 if edge == "right" else end, y - 0.15, end if edge == "right" else end + 1.0, y + 0.15)

    def write(self, default):
        """Write the GDS named on the command line, or the default path."""
        path = sys.argv[1] if len(sys.argv) > 1 else default
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


# MOS PCells (nmos, pmos, nmosHV, pmosHV): the S/D columns are Metal1 bars
# 0.16 um wide over the whole finger, the first centred 0.15 um right of the
# origin and the others every l + 0.38 um, with each gate 0.19 um past its
# column.
COLUMN = 0.15
COLUMN_GAP = 0.38
TRACK_GAP = 0.26


def mos_width(l, fingers):
    """Width of a MOS PCell's active."""
    return snap(2 * COLUMN + fingers * (l + COLUMN_GAP))


class Mos:
    """A MOS PCell placed with its active's lower left corner at (x, y).

    nets names the net of every S/D column from the left, so the finger
    count is one less. The S/D columns are taken out towards side (+1 up,
    -1 down) and the gates are joined by a poly bar on the other side, whose
    Metal1 lies at bar. A column on the gate's net is joined to the bar, which
    makes a diode or a dummy.
    """

    def __init__(self, drawing, kind, x, y, w, l, nets, gate, side=1):
        fingers = len(nets) - 1
        self.finger = snap(w / fingers)
        if abs(self.finger * fingers - w) > 1e-6 or self.finger < 0.3:
            raise ValueError(f"{kind} w={w} cannot be split into {fingers} fingers")
        self.cell = drawing.pcell(kind, w=w, l=l, ng=str(fingers))
        drawing.place(self.cell, x, y)
        pitch = l + COLUMN_GAP
        self.l, self.nets, self.gate, self.side = l, nets, gate, side
        self.columns = [snap(x + COLUMN + k * pitch) for k in range(fingers + 1)]
        self.gates = [snap(column + COLUMN + 0.04 + l / 2) for column in self.columns[:-1]]
        self.left, self.right = x, snap(x + mos_width(l, fingers))
        self.bottom, self.top = y, snap(y + self.finger)
        self.edge = self.top if side > 0 else self.bottom
        far = self.bottom if side > 0 else self.top
        self.bar = snap(far - side * 0.34)

        # gate bar: poly beyond the fingers' ends, one contact a finger
        half = max(l / 2, 0.15)
        drawing.rect("GatPoly", self.gates[0] - half, far - side * 0.18, self.gates[-1] + half, far - side * 0.5)
        for gate_x in self.gates:
            drawing.rect("Cont", gate_x - 0.08, self.bar - 0.08, gate_x + 0.08, self.bar + 0.08)
        tied = [column for column, net in zip(self.columns, nets) if net == gate]
        ends = [self.gates[0] - 0.13, self.gates[-1] + 0.13] + [column + step for column in tied for step in (-0.08, 0.08)]
        drawing.rect("M1", min(ends), self.bar - 0.12, max(ends), self.bar + 0.12)
        for column in tied:
            drawing.rect("M1", column - 0.08, far, column + 0.08, self.bar)

    def centre(self):
        return snap((self.gates[0] + self.gates[-1]) / 2)


class Channel:
    """Horizontal Metal2 tracks, one a net, stacked upwards from bottom or
    ending at top.

    Columns and gate bars reach their track on a Metal1 stub with a via at
    its end. Tracks run between the outermost points that reach them.
    widths gives a wider track (a rail) its own width, and a stub to a
    tied net ends on the Metal1 of the well tie under its rail."""

    def __init__(self, drawing, nets, bottom=None, top=None, widths=None, tied=()):
        self.drawing, self.tied = drawing, tied
        self.stubs = []
        widths = widths or {}
        self.width = {net: widths.get(net, 0.3) for net in nets}
        self.y, self.xs, self.vias = {}, {net: [] for net in nets}, {net: [] for net in nets}
        if bottom is None:
            bottom = top - sum(self.width.values()) - TRACK_GAP * (len(nets) - 1)
        level = bottom
        for net in nets:
            level += self.width[net] / 2
            self.y[net] = snap(level)
            level += self.width[net] / 2 + TRACK_GAP
        self.bottom = snap(bottom)
        self.top = snap(level - TRACK_GAP)

    def stub(self, x, y_from, net):
        rect, y = self.drawing.rect, self.y[net]
        low, high = min(y_from, y) - 0.15, max(y_from, y) + 0.15
        for other_x, other_low, other_high, other in self.stubs:
            if other != net and abs(other_x - x) < 0.4 and low < other_high + 0.18 and other_low < high + 0.18:
                raise ValueError(f"stubs of {net} and {other} cross near x = {x:.2f}")
        self.stubs.append((x, low, high, net))
        rect("M1", x - 0.08, y_from, x + 0.08, y)
        if net in self.tied:
            return

        # A stub that lands beside another of its net's vias shares that via.
        near = [other for other in self.vias[net] if abs(other - x) < 0.45]
        if near:
            rect("M1", min(x, near[0]) - 0.105, y - 0.145, max(x, near[0]) + 0.105, y + 0.145)
            return
        rect("M1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        rect("V1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.vias[net].append(x)
        self.xs[net].append(x)

    def columns(self, *devices):
        """Every column of these devices whose net has a track here."""
        for device in devices:
            for x, net in zip(device.columns, device.nets):
                if net in self.y:
                    self.stub(x, device.edge, net)

    def gate(self, device, x=None):
        self.stub(device.centre() if x is None else snap(x), device.bar, device.gate)

    def reach(self, net, *xs):
        self.xs[net].extend(xs)

    def draw(self):
        for net, xs in self.xs.items():
            if xs:
                half = self.width[net] / 2
                self.drawing.rect("M2", min(xs) - 0.25, self.y[net] - half, max(xs) + 0.25, self.y[net] + half)


def row(drawing, specs, x, y, kind, side, gap=0.4):
    """Devices (w, l, nets, gate) left to right from x, with their bottom
    edges at y in an upward row and their top edges at y in a downward one."""
    devices = []
    for w, l, nets, gate in specs:
        finger = w / (len(nets) - 1)
        device = Mos(drawing, kind, x, y if side > 0 else snap(y - finger), w, l, nets, gate, side)
        devices.append(device)
        x = device.right + gap
    return devices


def join_bars(drawing, first, last):
    """Metal1 along the gate bars from one device to another."""
    drawing.rect("M1", first.gates[0] - 0.13, first.bar - 0.12, last.gates[-1] + 0.13, last.bar + 0.12)


def riser(drawing, x, net, *channels):
    """Metal3 at x joining the net's tracks in these channels."""
    levels = [channel.y[net] for channel in channels]
    for channel in channels:
        channel.reach(net, x)
        drawing.via2(x, channel.y[net])
    drawing.rect("M3", x - 0.15, min(levels) - 0.15, x + 0.15, max(levels) + 0.15)
