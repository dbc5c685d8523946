"""Layout of the strathmix core, written to the GDS file named on the command line."""

import klayout.db as db

from draw import METALS, Drawing, snap

# npn13G2 unit: pitch when abutted, and its bars about the cell's origin
PITCH = 6.7
COLLECTOR = 1.14
BASE = -1.13
BAR = 0.12
EMITTER = 0.77
RING = 0.78

drawing = Drawing("core")
top = drawing.top
unit = drawing.kit_cell("npn13G2")
rect, pin, label, stack, place, pcell = drawing.rect, drawing.pin, drawing.label, drawing.stack, drawing.place, drawing.pcell
bar_via, column_via = drawing.bar_via, drawing.column_via


def put_unit(x, y, flip=False):
    # units left of the centre line are mirror images of those right of it
    trans = db.DTrans(0, flip, db.DVector(snap(abs(x)), snap(y)))
    if x < 0:
        trans = db.DTrans(db.DTrans.M90) * trans
    top.insert(db.DCellInstArray(unit.cell_index(), trans))


def ring(x, y1, y2, bottom=True):
    """ptap ring on gnd whose inner edge spans -x..x and y1..y2."""
    across = pcell("ptap1", w=snap(2 * x + 2 * RING), l=RING)
    side = pcell("ptap1", w=RING, l=snap(y2 - y1))
    if bottom:
        place(across, -x - RING, y1 - RING)
    place(across, -x - RING, y2)
    place(side, -x - RING, y1)
    place(side, x, y1)
    for sign in (-1, 1):
        for y in ([y1, y2] if bottom else [y2]):
            rect("M1", sign * (x + 0.09), y - 0.69, sign * (x + 0.69), y + 0.69)


def dummy(x, y, flip, ring_x):
    """A row-end unit with all four terminals on gnd, tied to the ring."""
    sign = -1 if flip else 1
    out = 1 if x > 0 else -1
    edge = x + out * 1.45
    rect("M1", x, y + sign * COLLECTOR - BAR, edge, y + sign * COLLECTOR + BAR)
    rect("M1", x, y + sign * BASE - BAR, edge, y + sign * BASE + BAR)
    rect("M1", edge - out * 0.3, y + sign * BASE, edge, y + sign * COLLECTOR)
    rect("M1", x, y - 0.15, out * (ring_x + 0.4), y + 0.15)


def row(xs, y, flip, collectors, bases, emitters, ring_x):
    """Units at xs on the nets given, a dummy at each end. Same-net
    neighbours are joined on their bars, and emitters on Metal2 (None: an
    emitter of its own). Returns each terminal's groups as (net, first x,
    last x)."""
    sign = -1 if flip else 1
    for x in xs:
        put_unit(x, y, flip)
    for x in (xs[0] - PITCH, xs[-1] + PITCH):
        put_unit(x, y, flip)
        dummy(x, y, flip, ring_x)
    groups = {}
    for terminal, nets, centre in (("c", collectors, y + sign * COLLECTOR),
                                   ("b", bases, y + sign * BASE), ("e", emitters, y)):
        found = []
        for x, net in zip(xs, nets):
            if found and net is not None and found[-1][0] == net and abs(found[-1][2] + PITCH - x) < 1e-6:
                found[-1] = (net, found[-1][1], x)
            else:
                found.append((net, x, x))
        for net, first, last in found:
            if last > first:
                if terminal == "e":
                    rect("M2", first, y - EMITTER, last, y + EMITTER)
                else:
                    rect("M1", first, centre - BAR, last, centre + BAR)
        groups[terminal] = found
    return groups


def columns(count):
    return [snap((k - (count - 1) / 2) * PITCH) for k in range(count)]


def order(count, start):
    """A A B B ... beginning with A (start 0) or B (start 1)."""
    return [(start + k // 2) % 2 for k in range(count)]


def middle(first, last):
    return snap((first + last) / 2)


# Bases of the mixing pairs
# Each half of a pair's base tracks is the mirror image of the other half
# with p and n exchanged: p runs on the upper track left of the centre line
# and on the lower one right of it, n the other way round. The two nets
# change tracks in one short twist on the centre line, the only place where
# the halves differ.

def twist(names, upper, lower, track, places, width=0.5):
    """places[net, side] lists the x where that net lands on its track in
    that half. The p net's jumper is on the metal above the tracks, n's on
    the metal below."""
    above, below = METALS[METALS.index(track) + 1], METALS[METALS.index(track) - 1]
    for side in (-1, 1):
        for net in names:
            level = upper if (net == names[0]) == (side < 0) else lower
            outer = max(places[net, side], key=abs)
            rect(track, outer + side * 0.4, level - width / 2, side * 1.2, level + width / 2)
    for net, jumper, start, end in ((names[0], above, upper, lower), (names[1], below, lower, upper)):
        stack(-1.6, start - 0.4, -0.8, start + 0.4, *sorted((track, jumper), key=METALS.index))
        stack(0.8, end - 0.4, 1.6, end + 0.4, *sorted((track, jumper), key=METALS.index))
        rect(jumper, -1.6, start - 0.25, 0.25, start + 0.25)
        rect(jumper, -0.25, min(start, end), 0.25, max(start, end))
        rect(jumper, -0.25, end - 0.25, 1.6, end + 0.25)


def riser(x, y_bar, toward, level, track):
    """From a base bar at (x, y_bar) straight up or down on Metal4 to a track.
    The Metal2 pad grows away from the emitter strap to take the upper vias."""
    for dx in (-0.24, 0.24):
        rect("V1", x + dx - 0.095, y_bar - 0.095, x + dx + 0.095, y_bar + 0.095)
    lower, upper = sorted((y_bar - toward * 0.7, y_bar + toward * 0.1))
    stack(x - 0.4, lower, x + 0.4, upper, "M2", "M4")
    rect("M4", x - 0.3, y_bar, x + 0.3, level)
    stack(x - 0.4, level - 0.4, x + 0.4, level + 0.4, *sorted((track, "M4"), key=METALS.index))


# ---------------------------------------------------------------- push-push pair
# P1 (upper) is upright and P2 (lower) upside down: both rows' bases face
# the lo tracks between them, and each row's emitter resistors stand beyond
# its collector bar, above P1 and below P2.

Y_P1 = 0.0
Y_P2 = Y_P1 - 7.06
PP_RING = 48.0
PP = columns(12)
LO_UPPER, LO_LOWER = Y_P1 - 2.45, Y_P1 - 4.6
Y_RES = {Y_P1: Y_P1 + 12.98, Y_P2: Y_P2 - 4.48}    # resistor origins, turned R270

upper_pp = row(PP, Y_P1, False, ["c_lo"] * 12, order(12, 0), [None] * 12, PP_RING)
lower_pp = row(PP, Y_P2, True, ["c_lo"] * 12, order(12, 1), [None] * 12, PP_RING)

# emitter resistors, turned so that each one's emitter end lies at its
# unit's centre and its gnd end outward
rhigh = pcell("rhigh", w=8.5, l=0.96)
Y_GND = {}
PP_EMITTERS = {}
for y_row, start in ((Y_P1, 0), (Y_P2, 1)):
    for x, net in zip(PP, order(12, start)):
        count = sum(1 for name in PP_EMITTERS.values() if name.startswith(f"e{3 + net}_"))
        PP_EMITTERS[x, y_row] = f"e{3 + net}_{count + 1}"
for y_row, toward in ((Y_P1, 1), (Y_P2, -1)):
    origin = Y_RES[y_row]
    top_end, bottom_end = origin - 0.02, origin - 8.48
    head = bottom_end + 0.45 if toward > 0 else top_end - 0.45
    gnd_end = top_end if toward > 0 else bottom_end
    Y_GND[y_row] = origin + 1.2 if toward > 0 else origin - 9.3
    for x in PP:
        side = 1 if x > 0 else -1
        place(rhigh, abs(x) + 0.28, origin, rotation=3, mirror=x < 0)
        stack(x - 0.4, y_row - 0.5, x + 0.4, y_row + 0.5, "M2", "M4")
        rect("M4", x - 0.3, y_row, x + 0.3, head)
        label(PP_EMITTERS[x, y_row], "M4", x, y_row + toward * 2.0)
        column_via(x, head, "M4")
        rect("M1", x + side * 1.52 - 0.13, gnd_end, x + side * 1.52 + 0.13, Y_GND[y_row])
    rect("M1", -PP_RING - 0.4, Y_GND[y_row] - 0.4, PP_RING + 0.4, Y_GND[y_row] + 0.4)

# lo_p and lo_n: each pair's stub from its base bar to its track, the two
# rows' stubs side by side
LO = ["lo_p", "lo_n"]
LO_PLACES = {}
for groups, y_row, sign, offset in ((upper_pp, Y_P1, 1, -0.6), (lower_pp, Y_P2, -1, 0.6)):
    for net, first, last in groups["b"]:
        x_mid = middle(first, last)
        side = 1 if x_mid > 0 else -1
        name = LO[net]
        level = LO_UPPER if (name == "lo_p") == (side < 0) else LO_LOWER
        x = x_mid + offset * side
        bar_via(x, y_row + sign * BASE, -sign, level, "M4")
        LO_PLACES.setdefault((name, side), []).append(x)
twist(LO, LO_UPPER, LO_LOWER, "M4", LO_PLACES)
X_LO = max(LO_PLACES["lo_p", -1], key=abs)
pin("lo_p", "M4", X_LO - 0.4, LO_UPPER - 0.25, X_LO + 0.4, LO_UPPER + 0.25)
pin("lo_n", "M4", -X_LO - 0.4, LO_UPPER - 0.25, -X_LO + 0.4, LO_UPPER + 0.25)

# c_lo: P1's collector bar, up between the resistors to its pin on the
# centre line, and down to P2's at two pair boundaries placed as mirror
# images
Y_PP_TOP = Y_GND[Y_P1] + 1.0
for dx in (-0.24, 0.24):
    rect("V1", dx - 0.095, Y_P1 + COLLECTOR - 0.095, dx + 0.095, Y_P1 + COLLECTOR + 0.095)
stack(-0.5, Y_P1 + COLLECTOR - 0.1, 0.5, Y_P1 + COLLECTOR + 0.45, "M2", "M3")
rect("M3", -1.0, Y_P1 + COLLECTOR - 0.1, 1.0, Y_PP_TOP + 2.6)
pin("c_lo", "M3", -1.0, Y_PP_TOP + 1.6, 1.0, Y_PP_TOP + 2.6)
for x in (-2 * PITCH, 2 * PITCH):
    for y_bar in (Y_P1 + COLLECTOR, Y_P2 - COLLECTOR):
        for dx in (-0.24, 0.24):
            rect("V1", x + dx - 0.095, y_bar - 0.095, x + dx + 0.095, y_bar + 0.095)
        stack(x - 0.5, y_bar - 0.45, x + 0.5, y_bar + 0.45, "M2", "M3")
    rect("M3", x - 0.5, Y_P2 - COLLECTOR, x + 0.5, Y_P1 + COLLECTOR)

# VBE-mirror reference: a diode-connected unit at i_lo over its own rhigh
Y_REF = Y_GND[Y_P2] - 0.4 - 1.0 - 3.78
put_unit(0.0, Y_REF)
for side in (-1, 1):
    rect("M1", 0, Y_REF + COLLECTOR - BAR, side * 1.45, Y_REF + COLLECTOR + BAR)
    rect("M1", 0, Y_REF + BASE - BAR, side * 1.45, Y_REF + BASE + BAR)
    rect("M1", side * 1.15, Y_REF + BASE, side * 1.45, Y_REF + COLLECTOR)
Y_REF_RES = Y_REF - 5.7
place(rhigh, -4.25, Y_REF_RES)
stack(-0.4, Y_REF - 0.5, 0.4, Y_REF + 0.5, "M2", "M4")
rect("M4", -0.3, Y_REF, 0.3, Y_REF_RES + 1.24)
label("e_ref", "M4", 0.0, Y_REF - 2.0)
bar_via(0.0, Y_REF_RES + 1.24, 1, Y_REF_RES + 1.24, "M4")
PP_BOTTOM = Y_REF_RES - 1.11
rect("M1", -4.0, PP_BOTTOM - 0.4, 4.0, Y_REF_RES - 0.15)

# 600 ohm rppd from i_lo to vb_lo, and the decoupling of vb_lo below the ring
rppd = pcell("rppd", w=1, l=2.2)
X_RPPD, Y_RPPD = -6.5, Y_REF - 1.34
place(rppd, X_RPPD, Y_RPPD)
rect("M1", -1.45, Y_REF + COLLECTOR - BAR, X_RPPD + 0.5, Y_REF + COLLECTOR + BAR)
pin("i_lo", "M1", -1.45, Y_REF + COLLECTOR - BAR, -1.0, Y_REF + COLLECTOR + BAR)
bar_via(X_RPPD + 0.5, Y_RPPD - 0.28, -1, Y_RPPD - 0.6, "M5")
stack(X_RPPD - 0.3, Y_RPPD - 1.4, X_RPPD + 1.3, Y_RPPD - 0.2, "M5", "TM1")
cmim_lo = pcell("cmim", w=18, l=18)
Y_CLO = PP_BOTTOM - RING - 2.0 - 18.6
place(cmim_lo, -9.0, Y_CLO)
rect("TM1", X_RPPD - 0.8, Y_CLO + 17.0, X_RPPD + 1.8, Y_RPPD - 1.4)
pin("vb_lo", "TM1", -4.0, Y_CLO + 8.0, -2.0, Y_CLO + 10.0)
rect("M5", -2.0, Y_CLO + 18.0, 2.0, PP_BOTTOM - 0.09)
stack(-2.0, PP_BOTTOM - 0.69, 2.0, PP_BOTTOM - 0.09, "M1", "M5")

ring(PP_RING, PP_BOTTOM, Y_PP_TOP)
pin("gnd", "M1", PP_RING + 0.09, Y_GND[Y_P1] - 0.4, PP_RING + 0.69, Y_GND[Y_P1] + 0.4)

# ---------------------------------------------------------------- RF pair
# R2 (lower) is upright and R1 (upper) upside down, so that both rows'
# collectors share the channel between them. R1's bases meet their tracks
# above it, and R2's rise to the same tracks on Metal4 beside each pair.

Y_R2 = Y_PP_TOP + 11.5
Y_R1 = Y_R2 + 9.0
RF_RING = 36.8
RF = columns(8)
COL = {"col_n": Y_R2 + 2.6, "col_p": Y_R2 + 5.7}
PAIR = ["col_p", "col_n"]

upper_rf = row(RF, Y_R1, True, [PAIR[n] for n in order(8, 0)], order(8, 0), ["e_rf"] * 8, RF_RING)
lower_rf = row(RF, Y_R2, False, [PAIR[n] for n in order(8, 1)], order(8, 1), ["e_rf"] * 8, RF_RING)

# The two rows' collector stubs sit side by side at each pair.
for groups, y_bar, toward, offset in ((upper_rf, Y_R1 - COLLECTOR, -1, -1.0), (lower_rf, Y_R2 + COLLECTOR, 1, 1.0)):
    for net, first, last in groups["c"]:
        x = middle(first, last)
        bar_via(x + offset * (1 if x > 0 else -1), y_bar, toward, COL[net])

# e_rf: both rows' emitter straps, joined on the centre line and taken down
# to its pin beside c_lo
Y_RF_BOTTOM = Y_R2 - 4.33
rect("M2", -0.5, Y_RF_BOTTOM - 2.6, 0.5, Y_R1)
pin("e_rf", "M2", -0.5, Y_RF_BOTTOM - 2.6, 0.5, Y_RF_BOTTOM - 1.6)

RF_BASES = ["rf_p", "rf_n"]
RF_UPPER, RF_LOWER = Y_R1 + 4.7, Y_R1 + 2.2
RF_PLACES = {}
for net, first, last in upper_rf["b"]:
    x = middle(first, last)
    side = 1 if x > 0 else -1
    name = RF_BASES[net]
    level = RF_LOWER if (name == "rf_p") == (side < 0) else RF_UPPER
    bar_via(x, Y_R1 - BASE, 1, level)
    RF_PLACES.setdefault((name, side), []).append(x)
for net, first, last in lower_rf["b"]:
    x_mid = middle(first, last)
    side = 1 if x_mid > 0 else -1
    name = RF_BASES[net]
    level = RF_LOWER if (name == "rf_p") == (side < 0) else RF_UPPER
    x = x_mid - 2.0 * side
    riser(x, Y_R2 + BASE, 1, level, "M3")
    RF_PLACES.setdefault((name, side), []).append(x)
twist(RF_BASES, RF_LOWER, RF_UPPER, "M3", RF_PLACES)
X_RF = max(RF_PLACES["rf_p", -1], key=abs)
pin("rf_p", "M3", X_RF - 0.4, RF_LOWER - 0.25, X_RF + 0.4, RF_LOWER + 0.25)
pin("rf_n", "M3", -X_RF - 0.4, RF_LOWER - 0.25, -X_RF + 0.4, RF_LOWER + 0.25)
Y_RF_TOP = RF_UPPER + 1.0
ring(RF_RING, Y_RF_BOTTOM, Y_RF_TOP)

# one gnd: the two pairs' rings joined beside the pins
for x in (-20.0, 20.0):
    rect("M1", x - 1.0, Y_PP_TOP + 0.09, x + 1.0, Y_RF_BOTTOM - 0.09)

# ---------------------------------------------------------------- IF loads
# Two 300 ohm halves a side, A B left of the RF pair and B A right of it,
# each from its collector bus up to avdd
X_AVDD = 45.25
Y_AVDD_TOP = COL["col_p"] + 86.1
rload = pcell("rsil", w=2, l=85.5)
for x, net in ((-43.5, "col_p"), (-40.5, "col_n"), (38.5, "col_n"), (41.5, "col_p")):
    y = COL[net] + 0.2
    place(rload, x, y)
    bar_via(x + 1.0, y - 0.2, -1, y - 0.2, "M3", 1.8)
    head = y + 85.7
    bar_via(x + 1.0, head, 1, head, "M5", 1.8)
    rect("M5", x + 1.0, head - 0.4, (1 if x > 0 else -1) * X_AVDD, head + 0.4)

# collector buses, between the outer loads of each net
rect("M3", -43.5, COL["col_p"] - 0.4, 43.5, COL["col_p"] + 0.4)
rect("M3", -40.5, COL["col_n"] - 0.4, 40.5, COL["col_n"] + 0.4)

# avdd rails from beside the RF pair up to the load heads
Y_AVDD_RAIL = Y_R2 + 1.0
for side in (-1, 1):
    rect("M5", side * (X_AVDD - 0.75), Y_AVDD_RAIL, side * (X_AVDD + 0.75), Y_AVDD_TOP)
pin("avdd", "M5", X_AVDD - 0.75, Y_AVDD_RAIL + 8.0, X_AVDD + 0.75, Y_AVDD_RAIL + 9.0)

# ---------------------------------------------------------------- emitter followers
# F2 (lower) B B A A B B A A, F1 (upper) A A B B A A B B, both upright: the
# bases take col_p and col_n from risers at the ring, the emitters go up to
# the IF buses that the tails share.

Y_F2 = Y_RF_TOP + RING + 6.1
Y_F1 = Y_F2 + 8.5
FOLLOW = columns(8)
IF = ["if_p", "if_n"]
X_COL = 37.2
lower_f = row(FOLLOW, Y_F2, False, ["avdd"] * 8, [PAIR[n] for n in order(8, 1)], [IF[n] for n in order(8, 1)], RF_RING)
upper_f = row(FOLLOW, Y_F1, False, ["avdd"] * 8, [PAIR[n] for n in order(8, 0)], [IF[n] for n in order(8, 0)], RF_RING)

# col_p rises at the left, col_n at the right, from the RF pair's buses
F_TRACKS = {Y_F2: {"col_p": Y_F2 - 2.3, "col_n": Y_F2 - 5.1},
            Y_F1: {"col_p": Y_F2 + 2.2, "col_n": Y_F2 + 5.0}}
for y_row, groups in ((Y_F2, lower_f), (Y_F1, upper_f)):
    tracks = F_TRACKS[y_row]
    for net, first, last in groups["b"]:
        bar_via(middle(first, last), y_row + BASE, -1, tracks[net])
    for net, side in (("col_p", -1), ("col_n", 1)):
        places = [middle(first, last) for name, first, last in groups["b"] if name == net]
        inner = max(places) if side < 0 else min(places)
        rect("M3", side * X_COL, tracks[net] - 0.4, inner, tracks[net] + 0.4)
        stack(side * X_COL - 0.5, tracks[net] - 0.4, side * X_COL + 0.5, tracks[net] + 0.4, "M3", "M4")
for net, side in (("col_p", -1), ("col_n", 1)):
    stack(side * X_COL - 0.5, COL[net] - 0.4, side * X_COL + 0.5, COL[net] + 0.4, "M3", "M4")
    rect("M4", side * X_COL - 0.5, COL[net], side * X_COL + 0.5, F_TRACKS[Y_F1][net])

# avdd on every collector bar, between pairs, up to a Metal5 strap
for y_row in (Y_F2, Y_F1):
    y_bar = y_row + COLLECTOR
    for x in (-2 * PITCH, 0.0, 2 * PITCH):
        for dx in (-0.24, 0.24):
            rect("V1", x + dx - 0.095, y_bar - 0.095, x + dx + 0.095, y_bar + 0.095)
        stack(x - 0.5, y_bar - 0.35, x + 0.5, y_bar + 0.45, "M2", "M5")
    rect("M5", -X_AVDD - 0.75, y_bar - 0.35, X_AVDD + 0.75, y_bar + 0.45)

# IF buses above F1
IF_BUS = {"if_p": Y_F1 + 2.3, "if_n": Y_F1 + 5.1}
IF_ENDS = {"if_p": [], "if_n": []}
for y_row, groups, offset in ((Y_F2, lower_f, -1.0), (Y_F1, upper_f, 1.0)):
    for net, first, last in groups["e"]:
        x = middle(first, last) + offset
        stack(x - 0.4, y_row - 0.5, x + 0.4, y_row + 0.5, "M2", "M4")
        rect("M4", x - 0.3, y_row, x + 0.3, IF_BUS[net])
        stack(x - 0.4, IF_BUS[net] - 0.4, x + 0.4, IF_BUS[net] + 0.4, "M3", "M4")
        IF_ENDS[net].append(x)

# ---------------------------------------------------------------- follower tails
# Two upside-down rows of the same order with the tail reference at the
# centre of the upper one; its emitter resistors stand above.
#   TA: A A B R A B B     TB: B B A . B A A

Y_TB = Y_F1 + 9.0
Y_TA = Y_TB + 8.5
TAIL = columns(7)
TA = ["if_p", "if_p", "if_n", "i_ef", "if_p", "if_n", "if_n"]
TB = ["if_n", "if_n", "if_p", None, "if_n", "if_p", "if_p"]
X_IF_RISER = 31.0
TAIL_BUS = {"if_p": Y_TB + 2.2, "if_n": Y_TB + 4.2}
Y_JOG = Y_TB + 5.6

upper_t = row(TAIL, Y_TA, True, TA, ["i_ef"] * 7, [None] * 7, RF_RING)
lower_xs = [x for x, net in zip(TAIL, TB) if net]
lower_t = row(lower_xs, Y_TB, True, [net for net in TB if net], ["i_ef"] * 6, [None] * 6, RF_RING)
rect("M1", -PITCH, Y_TB - BASE - BAR, PITCH, Y_TB - BASE + BAR)

for groups, y_row, buses in ((upper_t, Y_TA, TAIL_BUS), (lower_t, Y_TB, IF_BUS)):
    for net, first, last in groups["c"]:
        if net in IF:
            x = middle(first, last)
            bar_via(x, y_row - COLLECTOR, -1, buses[net])
            if buses is IF_BUS:
                IF_ENDS[net].append(x)

# the tails' IF buses, and risers down to the followers' ones
for net, side in (("if_p", -1), ("if_n", 1)):
    riser = side * X_IF_RISER
    tails = [middle(first, last) for name, first, last in upper_t["c"] if name == net]
    for level, places in ((TAIL_BUS[net], tails), (IF_BUS[net], IF_ENDS[net])):
        inner = max(places) if side < 0 else min(places)
        rect("M3", riser, level - 0.4, inner, level + 0.4)
        stack(riser - 0.3, level - 0.4, riser + 0.3, level + 0.4, "M2", "M3")
    rect("M2", riser - 0.3, IF_BUS[net], riser + 0.3, TAIL_BUS[net])
pin("if_p", "M3", -X_IF_RISER - 0.3, IF_BUS["if_p"] - 0.3, -X_IF_RISER + 0.3, IF_BUS["if_p"] + 0.3)
pin("if_n", "M3", X_IF_RISER - 0.3, IF_BUS["if_n"] - 0.3, X_IF_RISER + 0.3, IF_BUS["if_n"] + 0.3)

# i_ef: TB's base strap, the reference's collector, its base and TA's base
# strap; the reference is a diode
for y_bar in (Y_TB - BASE, Y_TA - COLLECTOR):
    for dx in (-0.24, 0.24):
        rect("V1", dx - 0.095, y_bar - 0.095, dx + 0.095, y_bar + 0.095)
rect("M2", -0.4, Y_TB - BASE - 0.1, 0.4, Y_TA - COLLECTOR + 0.1)
for side in (-1, 1):
    rect("M1", 0, Y_TA - COLLECTOR - BAR, side * 1.45, Y_TA - COLLECTOR + BAR)
    rect("M1", side * 1.15, Y_TA - COLLECTOR, side * 1.45, Y_TA - BASE)
pin("i_ef", "M1", -0.5, Y_TA - BASE - BAR, 0.5, Y_TA - BASE + BAR)

# tail emitters: TA's straight up, TB's over to the boundary beside their
# unit first, so that every one meets its resistor at its own slot
Y_BANK = Y_TA + 6.0
SLOTS = []
TAIL_EMITTERS = {}
for y_row, nets in ((Y_TA, TA), (Y_TB, TB)):
    for x, net in zip(TAIL, nets):
        if net in IF:
            count = sum(1 for name in TAIL_EMITTERS.values() if name.startswith(f"tail_{7 + IF.index(net)}_"))
            TAIL_EMITTERS[x, y_row] = f"tail_{7 + IF.index(net)}_{count + 1}"
for x in TAIL:
    if x != 0:
        SLOTS.append(x)
        label(TAIL_EMITTERS[x, Y_TA], "M4", x, Y_TA + 2.0)
        stack(x - 0.4, Y_TA - 0.5, x + 0.4, Y_TA + 0.5, "M2", "M4")
        rect("M4", x - 0.3, Y_TA, x + 0.3, Y_BANK - 0.2)
for x in lower_xs:
    slot = snap(x + (PITCH / 2 if x > 0 else -PITCH / 2))
    SLOTS.append(slot)
    stack(x - 0.4, Y_TB - 0.5, x + 0.4, Y_TB + 0.5, "M2", "M4")
    rect("M4", x - 0.3, Y_TB, x + 0.3, Y_JOG + 0.3)
    label(TAIL_EMITTERS[x, Y_TB], "M4", x, Y_TB + 2.0)
    rect("M4", x, Y_JOG - 0.3, slot, Y_JOG + 0.3)
    rect("M4", slot - 0.3, Y_JOG - 0.3, slot + 0.3, Y_BANK - 0.2)

rtail = pcell("rsil", w=1, l=57)
for slot in SLOTS:
    place(rtail, slot - 0.5, Y_BANK)
    bar_via(slot, Y_BANK - 0.2, -1, Y_BANK - 0.2, "M4", 0.9)
    rect("M1", slot - 0.48, Y_BANK + 57.1, slot + 0.48, Y_BANK + 61.4)

# tail reference resistors in series, ref_0 to gnd: two at the centre and
# four at each outer end
CHAIN = [-3.35, -25.3, -27.0, -28.7, -30.4, 30.4, 28.7, 27.0, 25.3, 3.35]
for x in CHAIN:
    place(rtail, x - 0.5, Y_BANK)
stack(-0.4, Y_TA - 0.5, 0.4, Y_TA + 0.5, "M2", "M4")
rect("M4", -0.3, Y_TA, 0.3, Y_TA + 3.3)
rect("M4", -3.35, Y_TA + 2.7, 0.3, Y_TA + 3.3)
rect("M4", -3.65, Y_TA + 2.7, -3.05, Y_BANK - 0.2)
bar_via(-3.35, Y_BANK - 0.2, -1, Y_BANK - 0.2, "M4", 0.9)
LINK_LOW, LINK_HIGH = Y_BANK - 1.3, (Y_BANK + 58.6, Y_BANK + 59.8)
for k in range(len(CHAIN) - 1):
    a, b = CHAIN[k], CHAIN[k + 1]
    if k % 2 == 0:
        level = LINK_HIGH[1] if k == 4 else LINK_HIGH[0]
        for x in (a, b):
            bar_via(x, Y_BANK + 57.2, 1, level, "M2")
    else:
        level = LINK_LOW
        for x in (a, b):
            bar_via(x, Y_BANK - 0.2, -1, level, "M2")
    rect("M2", a, level - 0.3, b, level + 0.3)
    label(f"ref_{k + 1}", "M2", (a + b) / 2, level)
Y_FT_TOP = Y_BANK + 61.0
bar_via(3.35, Y_BANK - 0.2, -1, Y_BANK - 0.2, "M3")
rect("M3", 3.05, Y_BANK - 0.2, 3.65, Y_FT_TOP + 0.4)
stack(2.9, Y_FT_TOP + 0.09, 3.8, Y_FT_TOP + 0.69, "M1", "M3")

ring(RF_RING, Y_RF_TOP + RING, Y_FT_TOP, bottom=False)

if __name__ == "__main__":
    drawing.write("build/gds/core.gds")
