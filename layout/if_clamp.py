"""Layout of the IF clamp, written to the GDS file named on the command line."""

from draw import Channel, Drawing, Mos, riser, row, snap

# Edge of every signal pin. avdd runs along the top and gnd along the bottom.
EDGES = {"if_p": "top", "if_n": "top", "on": "bottom", "on_b": "bottom"}

drawing = Drawing("if_clamp")
rect = drawing.rect


def alternate(first, second, fingers):
    return [first if k % 2 == 0 else second for k in range(fingers + 1)]


# ---------------------------------------------------------------- pass devices
# Each pass device is two arrays of 10 um fingers, A above its gate strip and
# B below it. B is A turned upside down with if_p and if_n exchanged, and so
# are the if_p and if_n tracks above and below, which gives both nets the
# same junctions, overlaps and wiring.
FINGER = 10.0
HALF = 0.6
N_FINGERS, P_FINGERS = 12, 28
X_N = 0.0
pass_n = [Mos(drawing, "nmosHV", X_N, HALF, N_FINGERS * FINGER, 0.45, alternate("if_p", "if_n", N_FINGERS), "gate_n", 1),
          Mos(drawing, "nmosHV", X_N, -HALF - FINGER, N_FINGERS * FINGER, 0.45, alternate("if_n", "if_p", N_FINGERS),
              "gate_n", -1)]
X_IF_P = snap(pass_n[0].right + 0.8)
X_IF_N = snap(X_IF_P + 0.8)

# ---------------------------------------------------------------- gate drivers
# Two inverters a gate on avdd, between the pass devices so that both gate
# straps stay short
X_DRIVERS = snap(X_IF_N + 1.2)

# The drivers are centred between the arrays' tops and bottoms, so that
# their avdd and gnd tracks lie as far from if_p above as from if_n below.
driver_top = Channel(drawing, ["gate_p", "on_b_mid", "gate_n", "on_mid", "avdd"], top=pass_n[0].top - 0.12)
drivers_p = row(drawing, [(3.0, 0.4, ["avdd", "on_mid"], "on"),
                          (12.0, 0.4, ["avdd", "gate_n", "avdd"], "on_mid"),
                          (3.0, 0.4, ["avdd", "on_b_mid"], "on_b"),
                          (12.0, 0.4, ["avdd", "gate_p", "avdd"], "on_b_mid")],
                X_DRIVERS, driver_top.bottom - 0.3 - 6.0, "pmosHV", 1)
driver_top.columns(*drivers_p)
DP_BOTTOM = drivers_p[0].bottom
driver_gates = Channel(drawing, ["on", "on_mid", "on_b", "on_b_mid"], top=DP_BOTTOM - 0.65)
drivers_n = row(drawing, [(1.5, 0.45, ["gnd", "on_mid"], "on"),
                          (6.0, 0.45, ["gnd", "gate_n"], "on_mid"),
                          (1.5, 0.45, ["gnd", "on_b_mid"], "on_b"),
                          (12.0, 0.45, ["gnd", "gate_p", "gnd"], "on_b_mid")],
                X_DRIVERS, driver_gates.bottom - 0.65, "nmosHV", -1)
for device in drivers_p + drivers_n:
    driver_gates.gate(device)
DN_BOTTOM = min(device.bottom for device in drivers_n)
driver_bottom = Channel(drawing, ["gnd", "gate_p", "on_b_mid", "gate_n", "on_mid"], top=DN_BOTTOM - 0.3)
driver_bottom.columns(*drivers_n)

# well ties at the drivers' ends
DRIVERS_RIGHT = max(device.right for device in drivers_p + drivers_n)
TIE_X = snap(DRIVERS_RIGHT + 0.7)
DP_TOP = max(device.top for device in drivers_p)
drawing.tie("ntap1", TIE_X, DP_BOTTOM, TIE_X + 1.0, DP_TOP, rail=False)
driver_top.stub(TIE_X + 0.5, DP_BOTTOM + 1.0, "avdd")
drawing.tie("ptap1", TIE_X, DN_BOTTOM, TIE_X + 1.0, drivers_n[0].top, rail=False)
driver_bottom.stub(TIE_X + 0.5, DN_BOTTOM + 1.0, "gnd")

X_P = snap(TIE_X + 2.9)
pass_p = [Mos(drawing, "pmosHV", X_P, HALF, P_FINGERS * FINGER, 0.4, alternate("if_p", "if_n", P_FINGERS), "gate_p", 1),
          Mos(drawing, "pmosHV", X_P, -HALF - FINGER, P_FINGERS * FINGER, 0.4, alternate("if_n", "if_p", P_FINGERS),
              "gate_p", -1)]

# Gate strips between the arrays, each reached from its driver's riser on
# Metal4, which crosses the if_p and if_n risers alike
X_GATE_N, X_GATE_P = snap(X_DRIVERS + 4.6), snap(X_DRIVERS + 5.4)
for net, pair, x, x_riser in (("gate_n", pass_n, pass_n[0].gates[-1], X_GATE_N),
                              ("gate_p", pass_p, pass_p[0].gates[0], X_GATE_P)):
    rect("M1", pair[0].gates[0] - 0.13, -0.38, pair[0].gates[-1] + 0.13, 0.38)
    drawing.stack(x - 0.2, -0.2, x + 0.2, 0.2, "M1", "M4")
    drawing.stack(x_riser - 0.2, -0.2, x_riser + 0.2, 0.2, "M3", "M4")
    rect("M4", x, -0.15, x_riser, 0.15)

# ---------------------------------------------------------------- if_p and if_n
above = Channel(drawing, ["if_p", "if_n"], bottom=pass_n[0].top + 0.3)
below = Channel(drawing, ["if_p", "if_n"], top=pass_n[1].bottom - 0.3)
above.columns(pass_n[0], pass_p[0])
below.columns(pass_n[1], pass_p[1])

# Both risers span the same height: if_n's runs on past its lower track to
# the level of if_p's.
riser(drawing, X_IF_P, "if_p", above, below)
riser(drawing, X_IF_N, "if_n", above, below)
rect("M3", X_IF_N - 0.15, below.y["if_p"] - 0.15, X_IF_N + 0.15, below.y["if_n"])

# ---------------------------------------------------------------- supplies and ties
top_rail = Channel(drawing, ["avdd"], bottom=above.top + 0.3, widths={"avdd": 1.0})
bottom_rail = Channel(drawing, ["gnd"], top=below.bottom - 0.3, widths={"gnd": 1.0})
riser(drawing, snap(X_DRIVERS + 0.6), "avdd", driver_top, top_rail)
riser(drawing, snap(X_DRIVERS + 0.6), "gnd", driver_bottom, bottom_rail)
riser(drawing, X_GATE_N, "gate_n", driver_top, driver_bottom)
riser(drawing, X_GATE_P, "gate_p", driver_top, driver_bottom)
riser(drawing, snap(X_DRIVERS + 2.2), "on_mid", driver_top, driver_gates, driver_bottom)
riser(drawing, snap(X_DRIVERS + 3.8), "on_b_mid", driver_top, driver_gates, driver_bottom)

# the arrays' ties, at the outer ends and joined to the rails on Metal1
LOW, HIGH = pass_n[1].bottom, pass_n[0].top
X_PTAP = snap(X_N - 0.6 - 1.0)
X_NTAP = snap(pass_p[0].right + 0.6)
for kind, x, y_rail in (("ptap1", X_PTAP, bottom_rail.y["gnd"]), ("ntap1", X_NTAP, top_rail.y["avdd"])):
    drawing.tie(kind, x, LOW, x + 1.0, HIGH, rail=False)
    rect("M1", x + 0.2, min(y_rail - 0.5, LOW + 1.0), x + 0.8, max(y_rail + 0.5, HIGH - 1.0))
    drawing.cuts("M1", x + 0.2, y_rail - 0.35, x + 0.8, y_rail + 0.35)

# ---------------------------------------------------------------- wells, implants and thick oxide
# The drivers' tie keeps 1.5 um from the buried layer that the arrays' well
# generates 1 um inside its edge (NBL.b).
rect("NWell", X_P - 1.0, LOW - 0.62, X_NTAP + 1.0 + 0.62, HIGH + 0.62)
rect("NWell", X_DRIVERS - 0.62, DP_BOTTOM - 0.62, X_P - 1.0, DP_TOP + 0.62)
rect("TGO", X_PTAP - 0.62, LOW - 0.62, X_NTAP + 1.0 + 0.62, HIGH + 0.62)
for devices in (drivers_p, pass_p):
    rect("pSD", devices[0].left - 0.18, min(device.bottom for device in devices) - 0.4,
         devices[-1].right + 0.18, max(device.top for device in devices) + 0.4)

# ---------------------------------------------------------------- rails, tracks and pins
rect("M2", X_PTAP, top_rail.y["avdd"] - 0.5, X_NTAP, top_rail.y["avdd"] + 0.5)
rect("M2", X_PTAP, bottom_rail.y["gnd"] - 0.5, X_NTAP, bottom_rail.y["gnd"] + 0.5)
outline = drawing.outline()
left, bottom, right, top = outline
drawing.edge_pin("if_p", EDGES["if_p"], X_IF_P, above.y["if_p"], outline)
drawing.edge_pin("if_n", EDGES["if_n"], X_IF_N, above.y["if_n"], outline)
ACCESS = {"on": snap(X_DRIVERS + 1.4), "on_b": snap(X_DRIVERS + 3.0)}
for net, x in ACCESS.items():
    driver_gates.reach(net, x)
    drawing.edge_pin(net, EDGES[net], x, driver_gates.y[net], outline)
for channel in (above, below, driver_top, driver_gates, driver_bottom):
    channel.draw()
for net, channel in (("avdd", top_rail), ("gnd", bottom_rail)):
    y = channel.y[net]
    rect("M2", left, y - 0.5, right, y + 0.5)
    drawing.pin(net, "M2", left, y - 0.5, right, y + 0.5)

if __name__ == "__main__":
    drawing.write("build/gds/if_clamp.gds")
