"""Layout of the bias bank, written to the GDS file named on the command line."""

from draw import Channel, Drawing, join_bars, riser, row, snap

# Edge of every signal pin. The rails run along the top (avdd) and the
# bottom (gnd).
EDGES = {"i_lo": "top", "i_ef": "top", "vb_rf": "right", "iref": "bottom", "en": "left", "en_b": "left"}

UNIT = 5.0
drawing = Drawing("bias")
rect, place, pcell = drawing.rect, drawing.place, drawing.pcell

# ---------------------------------------------------------------- NMOS row
# Reference pair R M R between dummies, then the switches. Sources and
# drains go down to the channel above the gnd rail, and the gates up.
# Every mirror unit is one finger with its source on the left, so that all
# of them carry their current the same way.

dummy_n = (UNIT, 1.0, ["gnd"] * 2, "gnd")
reference_n = (UNIT, 1.0, ["gnd", "ref_n"], "ref_n")
mirror_n = (UNIT, 1.0, ["gnd", "gate_p"], "ref_n")
nmos = row(drawing, [dummy_n, reference_n, mirror_n, reference_n, dummy_n,
                     (10.0, 0.45, ["ref_n", "iref", "ref_n"], "en"),
                     (1.0, 0.45, ["gnd", "ref_n"], "en_b"),
                     (1.0, 0.45, ["gnd", "i_lo"], "en_b"),
                     (1.0, 0.45, ["gnd", "i_ef"], "en_b"),
                     (4.0, 0.45, ["gnd", "divider_gate"], "en")], 0.0, 0.0, "nmosHV", -1)
join_bars(drawing, nmos[1], nmos[3])
N_BOTTOM = min(device.bottom for device in nmos)
below_n = Channel(drawing, ["gnd", "i_ef", "i_lo", "iref", "divider_gate", "gate_p", "ref_n"], top=N_BOTTOM - 0.3,
                  widths={"gnd": 1.0}, tied={"gnd"})
below_n.columns(*nmos)

# ---------------------------------------------------------------- gate channel
# The PMOS switches' gates come down to it and the NMOS switches' gates up.
gates = Channel(drawing, ["en", "en_b", "divider_gate"], bottom=0.7)
for device in nmos[5:]:
    gates.gate(device)

# ---------------------------------------------------------------- PMOS switches
P2_BOTTOM = gates.top + 0.8
switches_p = row(drawing, [(1.0, 0.4, ["avdd", "gate_p"], "en"),
                           (5.0, 0.4, ["drain_lo", "i_lo"], "en_b"),
                           (10.0, 0.4, ["drain_ef", "i_ef"], "en_b"),
                           (8.0, 0.4, ["avdd", "divider_gate"], "en"),
                           (100.0, 0.4, ["avdd", "divider_top"] * 5 + ["avdd"], "divider_gate")],
                 0.0, P2_BOTTOM, "pmosHV", 1)
for device in switches_p:
    gates.gate(device)
P2_RIGHT = switches_p[-1].right
P2_TOP = max(device.top for device in switches_p)
above_p2 = Channel(drawing, ["i_lo", "i_ef", "divider_top", "divider_gate", "drain_lo", "drain_ef", "avdd", "gate_p"],
                   bottom=P2_TOP + 0.3)
above_p2.columns(*switches_p)

# well ties at both ends of the switches, since the rail's is over 20 um away,
# the right one clear of the NMOS row as well
TIE_X = snap(max(P2_RIGHT, nmos[-1].right) + 0.8)
LEFT_TIE_X = -1.9
for x in (LEFT_TIE_X, TIE_X):
    drawing.tie("ntap1", x, P2_BOTTOM, x + 1.0, P2_TOP, rail=False)
    above_p2.stub(x + 0.5, P2_BOTTOM + 1.0, "avdd")

# ---------------------------------------------------------------- PMOS mirror row
# EF LO EF REF EF3 REF EF LO EF between dummies, every unit one finger with
# its source on the left, as in the NMOS row

P1_BOTTOM = above_p2.top + 0.75
dummy_p = (UNIT, 1.0, ["avdd"] * 2, "avdd")
ef = (UNIT, 1.0, ["avdd", "drain_ef"], "gate_p")
lo = (UNIT, 1.0, ["avdd", "drain_lo"], "gate_p")
reference_p = (UNIT, 1.0, ["avdd", "gate_p"], "gate_p")
ef3 = (3.0, 1.0, ["avdd", "drain_ef"], "gate_p")
units = [dummy_p, ef, lo, ef, reference_p, ef3, reference_p, ef, lo, ef, dummy_p]
mirror = row(drawing, units, 0.0, P1_BOTTOM, "pmosHV", 1)
join_bars(drawing, mirror[1], mirror[-2])
above_p2.gate(mirror[5])
P1_RIGHT = mirror[-1].right
P1_TOP = max(device.top for device in mirror)
above_p1 = Channel(drawing, ["drain_ef", "drain_lo", "avdd"], bottom=P1_TOP + 0.3, widths={"avdd": 1.0}, tied={"avdd"})
above_p1.columns(*mirror)

# ---------------------------------------------------------------- vb_rf divider
# Five rppd legs on their sides, stacked from the bottom as B4 B3 T B1 B2,
# so that the top leg is in the middle. The legs' right ends, where vb_rf
# and the bottom legs' joints lie, are in line.

LEG_PITCH = 4.9
LEGS = [("bottom4", 13.5), ("bottom3", 13.5), ("top", 12.8), ("bottom1", 13.5), ("bottom2", 13.5)]
X_LEGS = snap(TIE_X + 1.0 + 0.62 + 1.5 + 0.43 + 13.5)
Y_LEGS = snap(below_n.y["gnd"] + 0.5 + 1.0)
HEAD = {}
for k, (name, length) in enumerate(LEGS):
    y = snap(Y_LEGS + k * LEG_PITCH)
    place(pcell("rppd", w=4, l=length), X_LEGS, y, rotation=1)
    HEAD[name] = (snap(X_LEGS - length - 0.28), snap(X_LEGS + 0.28), y + 2.0)


def head_via(x, y):
    """Via1 on a leg's Metal1 head, with a Metal2 pad."""
    rect("V1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("M2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def join_heads(x, first, second):
    rect("M1", x - 0.15, HEAD[first][2], x + 0.15, HEAD[second][2])


# d1 and d3 on the left, vb_rf on the right, all between neighbours; d2
# joins B3 to B2 on Metal2 outside the heads
join_heads(HEAD["bottom4"][0], "bottom4", "bottom3")
join_heads(HEAD["bottom1"][0], "bottom1", "bottom2")
join_heads(HEAD["top"][1], "top", "bottom1")
X_D2 = HEAD["bottom3"][1] + 1.0
for name in ("bottom3", "bottom2"):
    head_via(HEAD[name][1], HEAD[name][2])
    rect("M2", HEAD[name][1], HEAD[name][2] - 0.25, X_D2 + 0.25, HEAD[name][2] + 0.25)
rect("M2", X_D2 - 0.25, HEAD["bottom3"][2], X_D2 + 0.25, HEAD["bottom2"][2])

# divider_top: the top leg's left head straight up to its track
x_top, _, y_top = HEAD["top"]
head_via(x_top, y_top)
drawing.via2(x_top, y_top)
above_p2.reach("divider_top", x_top)
drawing.via2(x_top, above_p2.y["divider_top"])
rect("M3", x_top - 0.15, y_top, x_top + 0.15, above_p2.y["divider_top"])

# vb_rf taken out from the joint of T and B1
X_VB_RF, Y_VB_RF = HEAD["top"][1], snap((HEAD["top"][2] + HEAD["bottom1"][2]) / 2)
head_via(X_VB_RF, Y_VB_RF)

# ---------------------------------------------------------------- risers
riser(drawing, 1.0, "avdd", above_p2, above_p1)
riser(drawing, 2.0, "drain_lo", above_p2, above_p1)
riser(drawing, 3.0, "drain_ef", above_p2, above_p1)
riser(drawing, 4.0, "gate_p", above_p2, below_n)
riser(drawing, 5.0, "divider_gate", above_p2, gates, below_n)
riser(drawing, 6.0, "i_lo", above_p2, below_n)
riser(drawing, 7.0, "i_ef", above_p2, below_n)

# ---------------------------------------------------------------- wells, implants and thick oxide
# The mirror row and the switches have wells of their own, so that neither
# reaches over the divider.
N_RAIL = below_n.y["gnd"]
P_RAIL = above_p1.y["avdd"]
TGO_RIGHT = TIE_X + 1.0 + 0.62
drawing.tie("ptap1", LEFT_TIE_X - 0.3, N_RAIL - 0.5, TIE_X + 1.0, N_RAIL + 0.5)
drawing.tie("ntap1", 0.0, P_RAIL - 0.5, P1_RIGHT, P_RAIL + 0.5)
for layer in ("NWell", "TGO"):
    rect(layer, -0.62, P1_BOTTOM - 0.62, P1_RIGHT + 0.62, P_RAIL + 0.5 + 0.62)
rect("NWell", LEFT_TIE_X - 0.62, P2_BOTTOM - 0.62, TGO_RIGHT, P2_TOP + 0.62)
rect("TGO", LEFT_TIE_X - 0.62, N_RAIL - 0.8, TGO_RIGHT, P2_TOP + 0.62)
for devices in (switches_p, mirror):
    rect("pSD", devices[0].left - 0.18, devices[0].bottom - 0.4, devices[-1].right + 0.18,
         max(device.top for device in devices) + 0.4)

# B4's gnd end reaches the rail beyond the tie
x_gnd = HEAD["bottom4"][1]
rect("M1", x_gnd - 0.15, N_RAIL - 0.3, x_gnd + 0.15, HEAD["bottom4"][2])
rect("V1", x_gnd - 0.095, N_RAIL - 0.095, x_gnd + 0.095, N_RAIL + 0.095)

# ---------------------------------------------------------------- rails, tracks and pins
outline = drawing.outline()
left, bottom, right, top = outline
ACCESS = {"en": (8.5, gates), "en_b": (9.5, gates), "i_lo": (10.5, above_p2), "i_ef": (11.5, above_p2),
          "iref": (12.5, below_n)}
for net, (x, channel) in ACCESS.items():
    channel.reach(net, x)
    drawing.edge_pin(net, EDGES[net], x, channel.y[net], outline)
drawing.edge_pin("vb_rf", EDGES["vb_rf"], X_VB_RF, Y_VB_RF, outline)
for channel in (below_n, gates, above_p2, above_p1):
    channel.draw()
for net, y in (("avdd", P_RAIL), ("gnd", N_RAIL)):
    drawing.pin(net, "M2", left, y - 0.5, right, y + 0.5)

if __name__ == "__main__":
    drawing.write("build/gds/bias.gds")
