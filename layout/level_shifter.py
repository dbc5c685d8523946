"""Layout of one level shifter channel, written to the GDS file named on the command line."""

from draw import Channel, Drawing, Mos, join_bars, mos_width, riser, snap

# Edge of every signal pin. avdd runs along the top, gnd and dvdd along
# the bottom, which faces the sequencer.
EDGES = {"in": "bottom", "out": "top", "out_b": "top"}

GAP = 0.4
drawing = Drawing("level_shifter")
rect = drawing.rect


def mirrored(kind, specs, y, side):
    """The right half from the centre line outwards, each (w, l, nets, gate,
    abutted), and its mirror image with every _b name exchanged. An abutted
    device shares its first column with the last one of the device before."""
    swap = {}
    for net in ("latch", "out", "out_mid", "in"):
        swap[net], swap[net + "_b"] = net + "_b", net
    devices, x = [], GAP / 2
    for w, l, nets, gate, abutted in specs:
        if abutted:
            x = devices[-1][0].columns[-1] - 0.15
        finger = w / (len(nets) - 1)
        bottom = y if side > 0 else snap(y - finger)
        right = Mos(drawing, kind, x, bottom, w, l, nets, gate, side)
        left = Mos(drawing, kind, -x - mos_width(l, len(nets) - 1), bottom, w, l,
                   [swap.get(net, net) for net in reversed(nets)], swap.get(gate, gate), side)
        devices.append((right, left))
        x = right.right + GAP
    return [device for pair in devices for device in pair]


# ---------------------------------------------------------------- NMOS row
# reset, then the out_b pull-downs sharing their drain, and the mirror image
# with set and the out pull-downs. Sources and drains go down, gates up.
nmos = mirrored("nmosHV", [(10.0, 0.45, ["gnd", "latch"], "in_b", False),
                           (2.0, 0.45, ["gnd", "out_b"], "latch", False),
                           (2.0, 0.45, ["out_b", "gnd"], "out", True)], 0.0, -1)
HV_LEFT = min(device.left for device in nmos)

# input inverter on dvdd, left of the latch and out of the thick oxide
in_n = Mos(drawing, "nmos", snap(HV_LEFT - 0.27 - 0.4 - 0.81), -1.0, 1.0, 0.13, ["in_b", "gnd"], "in", -1)
in_p = Mos(drawing, "pmos", snap(in_n.left - 0.62 - 0.81), -2.0, 2.0, 0.13, ["in_b", "dvdd"], "in", -1)
join_bars(drawing, in_p, in_n)
TIE_X = snap(in_p.left - 0.6 - 1.0)
drawing.tie("ntap1", TIE_X, -2.0, TIE_X + 1.0, 0.0, rail=False)
rect("NWell", TIE_X - 0.31, -2.31, in_p.right + 0.31, 0.31)

N_BOTTOM = min(device.bottom for device in nmos)
below = Channel(drawing, ["gnd", "out_b", "out", "latch", "latch_b", "in_b", "dvdd"], widths={"gnd": 1.0},
                top=N_BOTTOM - 0.3, tied={"gnd"})
below.columns(*nmos, in_n, in_p)
below.stub(TIE_X + 0.5, -1.0, "dvdd")
rails = Channel(drawing, ["dvdd"], top=below.bottom - 0.3, widths={"dvdd": 1.0})

# ---------------------------------------------------------------- gate channel
gates = Channel(drawing, ["in", "in_b", "latch_b", "latch", "out_b", "out"], bottom=0.7)
for device in nmos:
    gates.gate(device)
gates.gate(in_n, in_n.gates[0])

# ---------------------------------------------------------------- PMOS row
# latch loads at the centre, then the output stacks with their middle
# node shared. Sources and drains go up, gates down.
P_BOTTOM = gates.top + 0.8
pmos = mirrored("pmosHV", [(1.5, 0.6, ["latch", "avdd"], "latch_b", False),
                           (8.0, 0.4, ["avdd", "out_b_mid"], "latch", False),
                           (8.0, 0.4, ["out_b_mid", "out_b"], "out", True)], P_BOTTOM, 1)
for device in pmos:
    gates.gate(device)
P_TOP = max(device.top for device in pmos)
above = Channel(drawing, ["out_b", "out", "latch", "latch_b", "avdd"], bottom=P_TOP + 0.3, widths={"avdd": 1.0},
                tied={"avdd"})
above.columns(*pmos)

# ---------------------------------------------------------------- risers
for x, net in ((0.6, "latch"), (-0.6, "latch_b"), (1.4, "out_b"), (-1.4, "out")):
    riser(drawing, x, net, below, gates, above)
riser(drawing, snap(HV_LEFT - 0.2), "in_b", below, gates)
riser(drawing, snap(TIE_X + 0.5), "dvdd", rails, below)

# ---------------------------------------------------------------- wells, implants and thick oxide
HV_RIGHT = max(device.right for device in nmos + pmos)
P_LEFT = min(device.left for device in pmos)
P_RIGHT = max(device.right for device in pmos)
N_RAIL, P_RAIL, D_RAIL = below.y["gnd"], above.y["avdd"], rails.y["dvdd"]
drawing.tie("ptap1", TIE_X - 0.31, N_RAIL - 0.5, HV_RIGHT + 0.3, N_RAIL + 0.5)
drawing.tie("ntap1", P_LEFT, P_RAIL - 0.5, P_RIGHT, P_RAIL + 0.5)
rect("NWell", P_LEFT - 0.62, P_BOTTOM - 0.62, P_RIGHT + 0.62, P_RAIL + 0.5 + 0.62)
rect("TGO", P_LEFT - 0.62, P_BOTTOM - 0.62, P_RIGHT + 0.62, P_RAIL + 0.5 + 0.62)
rect("TGO", HV_LEFT - 0.3, N_RAIL - 0.8, HV_RIGHT + 0.62, P_BOTTOM - 0.62)
rect("TGO", TIE_X - 0.62, N_RAIL - 0.8, HV_LEFT - 0.3, N_RAIL + 0.8)
rect("pSD", P_LEFT - 0.18, P_BOTTOM - 0.4, P_RIGHT + 0.18, P_TOP + 0.4)

# ---------------------------------------------------------------- rails, tracks and pins
# The dvdd rail lies below everything else, so it is drawn once before the
# outline is taken.
rect("M2", TIE_X, D_RAIL - 0.5, HV_RIGHT, D_RAIL + 0.5)
outline = drawing.outline()
left, bottom, right, top = outline
ACCESS = {"in": (snap(HV_LEFT - 1.0), gates), "out": (-2.2, above), "out_b": (2.2, above)}
for net, (x, channel) in ACCESS.items():
    channel.reach(net, x)
    drawing.edge_pin(net, EDGES[net], x, channel.y[net], outline)
for channel in (rails, below, gates, above):
    channel.draw()
for net, y in (("avdd", P_RAIL), ("gnd", N_RAIL), ("dvdd", D_RAIL)):
    rect("M2", left, y - 0.5, right, y + 0.5)
    drawing.pin(net, "M2", left, y - 0.5, right, y + 0.5)

if __name__ == "__main__":
    drawing.write("build/gds/level_shifter.gds")
