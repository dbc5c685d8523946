"""Layout of strathmix_analog, the drawn hard block, written to the GDS file named on the command line."""

import os

import klayout.db as db

from draw import LAYERS, Drawing, snap

BUILT = os.path.join("build", "gds")

drawing = Drawing("strathmix_analog")
top, layout = drawing.top, drawing.layout
rect, pin, stack, place, pcell = drawing.rect, drawing.pin, drawing.stack, drawing.place, drawing.pcell


def layer_name(number):
    return next(key for key, value in LAYERS.items() if value == number)


class Placed:
    """A built block turned by rotation quarter turns, with the lower left
    corner of its outline at (left, bottom), or its origin at (x, y). It
    keeps its outline and the pins of its top cell in this block's frame."""

    def __init__(self, name, left=None, bottom=None, rotation=0, origin=None, instance=None):
        source = db.Layout()
        source.read(os.path.join(BUILT, f"{name}.gds"))
        cell = source.cell(name)
        if origin is None:
            turned = cell.dbbox().transformed(db.DTrans(rotation, False, 0, 0))
            origin = (left - turned.left, bottom - turned.bottom)
        trans = db.DTrans(rotation, False, db.DVector(snap(origin[0]), snap(origin[1])))
        self.box = cell.dbbox().transformed(trans)
        self.pins = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            if info.datatype != 2:
                continue
            layer = layer_name(info.layer)
            for shape in cell.shapes(index).each():
                labels = [text.text_string for text in cell.shapes(source.layer(info.layer, 25)).each_touching(shape.dbbox())
                          if text.is_text()]
                if labels:
                    self.pins.setdefault(labels[0], (layer, shape.dbbox().transformed(trans)))
        copy = layout.create_cell(name)
        copy.copy_tree(cell)
        top.insert(db.DCellInstArray(copy.cell_index(), trans))

        # Inner nets keep their names only where the top cell labels them,
        # and the units of a pair lie on nets that only a name tells apart.
        if instance:
            for index in source.layer_indexes():
                info = source.get_info(index)
                for text in cell.shapes(index).each() if info.datatype == 25 else ():
                    if text.is_text() and text.text_string not in self.pins:
                        where = trans * text.dtext.trans.disp
                        drawing.label(f"{instance}_{text.text_string}", layer_name(info.layer), where.x, where.y)

    def pin(self, net):
        return self.pins[net][1]


# ---------------------------------------------------------------- core
# The core keeps its own frame: its centre line is x = 0, the push-push pair
# near y = -3.5 and the RF pair near y = 30. Its pins, as drawn in core.py:
CORE_WEST, CORE_EAST, CORE_SOUTH, CORE_NORTH = -48.81, 48.81, -54.81, 142.07
RF_PIN = (20.1, 37.88)       # Metal3, end of the RF pair's base track, either side
LO_PIN = (32.9, -2.45)       # Metal4, end of the push-push pair's base track, either side
IF_PIN = {"if_p": (-31.0, 59.06), "if_n": (31.0, 61.86)}    # Metal3
C_LO = (-1.0, 16.78, 1.0, 17.78)     # Metal3
E_RF = (-0.5, 19.75, 0.5, 20.75)     # Metal2
VB_LO_PLATE = (-8.82, 8.82, -54.03)  # its MIM's top plate, Metal TM1: x span, lower edge
I_LO_BAR = (-6.0, -1.45, -24.88)     # Metal1 bar, 0.24 um tall
I_EF_BAR = (3.35, 75.39)             # Metal1, the upper tail row's base strap
COL_BUS = {"col_p": 32.38, "col_n": 29.28}  # Metal3 across the centre line
AVDD_RAIL = (44.5, 46.0, 27.68, 118.48)   # Metal5, one each side
GND_RING = (48.0, 48.78, -33.61, 15.96)   # Metal1, the push-push ring's sides
TOP_RING = (-37.58, 37.58, 141.26, 142.04)  # Metal1, the top of the upper ring

core = Placed("core", origin=(0, 0), instance="xcore")


def sides(draw, x1, y1, x2, y2, *more):
    """Draw a west-side box and its mirror image about the centre line."""
    draw(min(x1, x2), y1, max(x1, x2), y2, *more)
    draw(min(-x1, -x2), y1, max(-x1, -x2), y2, *more)


def side_rect(layer, x1, y1, x2, y2):
    sides(lambda *box: rect(layer, *box), x1, y1, x2, y2)


def side_stack(x1, y1, x2, y2, low, high):
    sides(stack, x1, y1, x2, y2, low, high)


# ---------------------------------------------------------------- vb_rf decoupling
# Two mirror-image halves of the 1.5 pF MIM in a strip beside each side of
# the core, at the RF pair's height, so that the 2LO in the base current
# returns through the shunt inductor's centre tap to a MIM a few micrometres
# from the pins. The bottom plates go to the push-push ring, the gnd that the
# pair's emitters return to.
MIM_W, MIM_L = 8.0, 64.0
WEST = snap(CORE_WEST - MIM_W - 2 * 0.6 - 0.8)
Y_MIM = 8.0
cmim = pcell("cmim", w=MIM_W, l=MIM_L)
place(cmim, WEST + 0.6, Y_MIM)
place(cmim, -WEST - 0.6 - MIM_W, Y_MIM)
side_rect("M5", WEST + MIM_W, Y_MIM - 0.6, -GND_RING[0], Y_MIM + 6.0)
side_stack(-GND_RING[1] + 0.1, Y_MIM - 0.5, -GND_RING[0] - 0.1, Y_MIM + 5.9, "M1", "M5")

# ---------------------------------------------------------------- pins at the edges
# The RF and LO pairs' halves lie either side of the centre line, so no one
# edge is near both halves of a pair. Each pin goes straight out to the
# nearer of the west and east edges, the p strap and the n strap mirror
# images on the core's own track metal: rf_p and rf_n on Metal3 at the RF
# pair's height, lo_p and lo_n on Metal4 between the push-push rows.
STRAPS = {}
side_rect("M3", -RF_PIN[0] + 0.4, RF_PIN[1] - 0.5, WEST, RF_PIN[1] + 0.5)
side_rect("M4", -LO_PIN[0] + 0.4, LO_PIN[1] - 0.5, WEST, LO_PIN[1] + 0.5)
STRAPS["rf"] = -RF_PIN[0] - WEST
STRAPS["lo"] = -LO_PIN[0] - WEST
for net, sign in (("rf_p", -1), ("rf_n", 1)):
    x = sign * -WEST
    pin(net, "M3", x - 0.5 * (1 + sign), RF_PIN[1] - 0.5, x + 0.5 * (1 - sign), RF_PIN[1] + 0.5)
for net, sign in (("lo_p", -1), ("lo_n", 1)):
    x = sign * -WEST
    pin(net, "M4", x - 0.5 * (1 + sign), LO_PIN[1] - 0.5, x + 0.5 * (1 - sign), LO_PIN[1] + 0.5)

# LO damping: one rsil upright in each strip under its LO strap. The upper
# heads are the damper's centre, joined on TopMetal1 across the core, and
# each lower head rises on Metal3 beside the body to its LO strap. The bar is
# about 110 um long, some 65 pH or 12 ohm at 29.5 GHz against the damper's
# 139 ohm, so the decks leave its inductance out. Its potential is the LO's
# common mode, so it couples little LO swing into the core below.
DAMP_W, DAMP_L = 2.0, 18.7
X_DAMP = WEST + 4.0                 # the body's west side
# The upper head sits 7.5 um under the strap, so that the foot's Metal2 bar
# lies below i_lo's Metal2 track to the reference unit.
Y_DAMP_TOP = LO_PIN[1] - 7.5        # centre of the upper head
Y_DAMP = snap(Y_DAMP_TOP - DAMP_L - 0.2)    # the body's south end
Y_DAMP_FOOT = Y_DAMP - 0.2          # centre of the lower head
X_DAMP_RISER = X_DAMP - 0.6
damper = pcell("rsil", w=DAMP_W, l=DAMP_L)
place(damper, X_DAMP, Y_DAMP)
place(damper, X_DAMP, Y_DAMP, mirror=True)
for y in (Y_DAMP_TOP, Y_DAMP_FOOT):
    side_rect("M2", X_DAMP + 0.05, y - 0.15, X_DAMP + DAMP_W - 0.05, y + 0.15)
    sides(lambda *box: drawing.cuts("M1", *box), X_DAMP + 0.1, y - 0.13, X_DAMP + DAMP_W - 0.1, y + 0.13)
side_stack(X_DAMP + 0.4, Y_DAMP_TOP - 0.6, X_DAMP + DAMP_W - 0.4, Y_DAMP_TOP + 0.6, "M2", "TM1")
rect("TM1", X_DAMP + 0.5, Y_DAMP_TOP - 1.1, -X_DAMP - 0.5, Y_DAMP_TOP + 1.1)
side_rect("M2", X_DAMP_RISER - 0.3, Y_DAMP_FOOT - 0.15, X_DAMP + 0.1, Y_DAMP_FOOT + 0.15)
side_stack(X_DAMP_RISER - 0.3, Y_DAMP_FOOT - 0.3, X_DAMP_RISER + 0.3, Y_DAMP_FOOT + 0.3, "M2", "M3")
side_rect("M3", X_DAMP_RISER - 0.3, Y_DAMP_FOOT - 0.3, X_DAMP_RISER + 0.3, LO_PIN[1])
side_stack(X_DAMP_RISER - 0.4, LO_PIN[1] - 0.4, X_DAMP_RISER + 0.4, LO_PIN[1] + 0.4, "M3", "M4")

# vb_rf on each MIM's top plate at the edge, beside the RF strap
for sign in (-1, 1):
    x = sign * -WEST
    pin("vb_rf", "TM1", x - (1 + sign), RF_PIN[1] - 3.0, x + (1 - sign), RF_PIN[1] + 3.0)

# vb_lo on its MIM's top plate at the south edge, where that MIM lies
pin("vb_lo", "TM1", -2.0, CORE_SOUTH, 2.0, VB_LO_PLATE[2] + 1.0)

# e_rf and c_lo stay the core's own pins on the centre line, for the lumped
# tuning line outside the block. A drawn strap between them would be one net
# to extraction and LVS, and would short the line in every deck.
pin("c_lo", "M3", *C_LO)
pin("e_rf", "M2", *E_RF)

# IF outputs, straight out at their buses' heights
for net, sign in (("if_p", -1), ("if_n", 1)):
    x, y = IF_PIN[net]
    x_edge = sign * -WEST
    rect("M3", x - sign * 0.3, y - 0.3, x_edge, y + 0.3)
    pin(net, "M3", x_edge - 0.5 * (1 + sign), y - 0.3, x_edge + 0.5 * (1 - sign), y + 0.3)
STRAPS["if"] = -IF_PIN["if_n"][0] - WEST

# ---------------------------------------------------------------- bias lines into the core
# i_lo: from the reference unit's collector bar west, across the ring, to a
# riser at the west edge
X_I_LO = WEST + 1.5
drawing.bar_via(-5.0, I_LO_BAR[2], 1, I_LO_BAR[2], "M2")
rect("M2", -5.0, I_LO_BAR[2] - 0.25, X_I_LO - 0.25, I_LO_BAR[2] + 0.25)

# i_ef: from the upper tail row's base strap between the reference and the
# next unit, up beside the centre line over the tail resistors
X_I_EF = 1.0
drawing.bar_via(I_EF_BAR[0], I_EF_BAR[1], 1, I_EF_BAR[1] + 1.8, "M2")
rect("M2", X_I_EF - 0.4, I_EF_BAR[1] + 1.5, I_EF_BAR[0] + 0.4, I_EF_BAR[1] + 2.1)
stack(X_I_EF - 0.4, I_EF_BAR[1] + 1.4, X_I_EF + 0.4, I_EF_BAR[1] + 2.2, "M2", "M3")


def centre(box):
    return snap((box.left + box.right) / 2), snap((box.bottom + box.top) / 2)


# ---------------------------------------------------------------- north rows
# Above the core, a channel for the lines that go down to the core and the
# strips, then the IF clamp at the east end of the lower row, and the bias
# bank and both level shifters in the upper row. Every block is turned half
# round, so that iref and the shifters' inputs face the north edge, which
# faces wake_seq, and each row has its avdd rails along its bottom and its
# gnd rails along its top. The lower row's west part stays free for the
# bias bank's lines down to the channel.
GAP = 4.0
Y_CHANNEL = CORE_NORTH + 1.0
Y_VB_RF = Y_CHANNEL + 1.0             # TopMetal1, 2 um
Y_I_EF = Y_VB_RF + 3.2                # Metal2
Y_I_LO = Y_I_EF + 1.0                 # Metal2
Y_IF = {"if_p": Y_I_LO + 1.0, "if_n": Y_I_LO + 2.0}    # Metal4
Y_LOWER = snap(Y_IF["if_n"] + 1.5)

clamp = Placed("if_clamp", -WEST - 0.5 - 50.32, Y_LOWER, 2)

# between the rows: the shifters' outputs, Metal4
Y_SHIFT = {"out_b": clamp.box.top + 1.0, "out": clamp.box.top + 2.0}
Y_ON = {"on_b": clamp.box.top + 3.0, "on": clamp.box.top + 4.0}
Y_UPPER = snap(clamp.box.top + 5.5)

bias = Placed("bias", WEST + 3.5, Y_UPPER, 2)
shift_bias = Placed("level_shifter", bias.box.right + GAP, Y_UPPER, 2)
# the clamp's shifter over the clamp's inputs, its out_b above on_b
shift_clamp = Placed("level_shifter", centre(clamp.pin("on_b"))[0] + 2.2 - 5.14, Y_UPPER, 2)
assert shift_clamp.box.left > shift_bias.box.right + 2.0, "the shifters overlap"
NORTH = bias.box.top


def down(box, level, metal="M3"):
    """From a pin stub's lower end down to a channel level, with Via2 or
    Via3 to the track there."""
    x = centre(box)[0]
    rect("M3", x - 0.15, level - 0.15, x + 0.15, box.bottom + 0.3)
    if metal == "M2":
        drawing.via2(x, level)
    else:
        stack(x - 0.2, level - 0.2, x + 0.2, level + 0.2, "M3", "M4")
    return x


def up(box, level):
    """From a pin stub's upper end up to a level, with Via3 to the track there."""
    x = centre(box)[0]
    rect("M3", x - 0.15, box.top - 0.3, x + 0.15, level + 0.15)
    stack(x - 0.2, level - 0.2, x + 0.2, level + 0.2, "M3", "M4")
    return x


def up_to_edge(box, net, metal="M3"):
    """From a pin stub's upper end up to the north edge, labelled there."""
    x = centre(box)[0]
    rect(metal, x - 0.15, box.top - 0.3, x + 0.15, NORTH)
    pin(net, metal, x - 0.15, NORTH - 1.0, x + 0.15, NORTH)


# vb_rf: TopMetal1 from the west MIM up the strip to the bias bank, across
# the channel and down the east strip to the other MIM
X_VB_RF = WEST + 0.5
vb_rf_pin = bias.pin("vb_rf")
y_pin = centre(vb_rf_pin)[1]
stack(X_VB_RF, y_pin - 1.0, X_VB_RF + 2.0, y_pin + 1.0, "M4", "TM1")
rect("M4", X_VB_RF + 1.0, vb_rf_pin.bottom, vb_rf_pin.right, vb_rf_pin.top)
side_rect("TM1", X_VB_RF, Y_MIM + MIM_L - 2.0, X_VB_RF + 2.0, Y_VB_RF + 1.0)
rect("TM1", X_VB_RF, Y_VB_RF - 1.0, -X_VB_RF, Y_VB_RF + 1.0)
rect("TM1", X_VB_RF, Y_VB_RF, X_VB_RF + 2.0, y_pin)

# i_lo: down the west strip to the core's reference unit
x = down(bias.pin("i_lo"), Y_I_LO, "M2")
rect("M2", X_I_LO - 0.25, Y_I_LO - 0.15, x, Y_I_LO + 0.15)
rect("M2", X_I_LO - 0.25, I_LO_BAR[2] - 0.25, X_I_LO + 0.25, Y_I_LO + 0.15)

# i_ef: over to the riser beside the core's centre line
x = down(bias.pin("i_ef"), Y_I_EF, "M2")
rect("M2", x, Y_I_EF - 0.15, X_I_EF, Y_I_EF + 0.15)
drawing.via2(X_I_EF, Y_I_EF)
rect("M3", X_I_EF - 0.3, I_EF_BAR[1] + 1.5, X_I_EF + 0.3, Y_I_EF + 0.15)

# if_p and if_n: up their strips and along the channel to the clamp
X_IF_RISER = WEST + 4.0
for net, sign in (("if_p", -1), ("if_n", 1)):
    riser_x = sign * -X_IF_RISER
    level = Y_IF[net]
    rect("M3", riser_x - 0.3, IF_PIN[net][1], riser_x + 0.3, level + 0.2)
    stack(riser_x - 0.3, level - 0.3, riser_x + 0.3, level + 0.3, "M3", "M4")
    x = down(clamp.pin(net), level)
    rect("M4", min(riser_x, x), level - 0.2, max(riser_x, x), level + 0.2)

# bias_on and bias_off: the shifter's outputs under the row and up the gap
# to the bias bank's switch inputs, the upper input on the outer track
X_ON = {"out_b": bias.box.right + 1.0, "out": bias.box.right + 2.0}
for output, target in (("out_b", "en_b"), ("out", "en")):
    x = down(shift_bias.pin(output), Y_SHIFT[output])
    goal = bias.pin(target)
    level = centre(goal)[1]
    rect("M4", X_ON[output] - 0.15, Y_SHIFT[output] - 0.15, x, Y_SHIFT[output] + 0.15)
    rect("M4", X_ON[output] - 0.15, Y_SHIFT[output] - 0.15, X_ON[output] + 0.15, level + 0.15)
    rect("M4", goal.left, goal.bottom, X_ON[output] + 0.15, goal.top)

# clamp_on and clamp_off: straight down from the other shifter to the clamp
for output, target in (("out_b", "on_b"), ("out", "on")):
    x = down(shift_clamp.pin(output), Y_ON[target])
    goal = up(clamp.pin(target), Y_ON[target])
    rect("M4", min(x, goal) - 0.2, Y_ON[target] - 0.15, max(x, goal) + 0.2, Y_ON[target] + 0.15)

# shifter inputs and iref at the north edge
up_to_edge(shift_bias.pin("in"), "bias_en")
up_to_edge(shift_clamp.pin("in"), "clamp")
iref = bias.pin("iref")
pin("iref", "M3", iref.left, NORTH - 1.0, iref.right, NORTH)

# ---------------------------------------------------------------- inner nets
# A layout fault renames every net that the top cell does not label, so the
# inner nets that the benches probe are labelled here: the core's collector
# buses, and the lines between the blocks on the straps above.
label = drawing.label
label("xcore_col_p", "M3", 0.0, COL_BUS["col_p"])
label("xcore_col_n", "M3", 0.0, COL_BUS["col_n"])
label("i_lo", "M2", X_I_LO, 0.0)
label("i_ef", "M3", X_I_EF, CORE_NORTH)
label("bias_on", "M4", X_ON["out"], Y_SHIFT["out"])
label("bias_off", "M4", X_ON["out_b"], Y_SHIFT["out_b"])
label("clamp_on", "M4", centre(clamp.pin("on"))[0], Y_ON["on"])
label("clamp_off", "M4", centre(clamp.pin("on_b"))[0], Y_ON["on_b"])

# ---------------------------------------------------------------- supplies
# avdd: the upper row's Metal2 rails joined across the gaps, and Metal5
# from the core's avdd rails up both sides to a bus under each row, down to
# the rails between the shifters and at the clamp's east end
avdd = bias.pin("avdd")
shift_avdd = shift_bias.pin("avdd")
rect("M2", avdd.right - 0.5, shift_avdd.bottom, shift_clamp.box.left + 0.5, shift_avdd.top)
Y_AVDD_BUS = centre(shift_avdd)[1]
side_rect("M5", -AVDD_RAIL[1], AVDD_RAIL[3] - 1.0, -AVDD_RAIL[0], Y_AVDD_BUS + 0.75)
rect("M5", -AVDD_RAIL[1], Y_AVDD_BUS - 0.75, AVDD_RAIL[1], Y_AVDD_BUS + 0.75)
X_AVDD_PIN = shift_bias.box.right + 1.5
stack(X_AVDD_PIN - 0.4, shift_avdd.bottom, X_AVDD_PIN + 0.4, shift_avdd.top, "M2", "M5")
rect("M3", X_AVDD_PIN - 0.3, shift_avdd.bottom, X_AVDD_PIN + 0.3, NORTH)
pin("avdd", "M3", X_AVDD_PIN - 0.3, NORTH - 1.0, X_AVDD_PIN + 0.3, NORTH)
clamp_avdd = clamp.pin("avdd")
rect("M5", clamp_avdd.left + 1.0, clamp_avdd.bottom, clamp_avdd.right - 0.4, clamp_avdd.top)
stack(clamp_avdd.right - 1.2, clamp_avdd.bottom, clamp_avdd.right - 0.4, clamp_avdd.top, "M2", "M5")

# dvdd and gnd: the shifters' rails joined, the bias bank's gnd rail stepped
# down to theirs in the gap, and the clamp's gnd rail taken west to the
# riser from the core's upper ring
for net in ("dvdd", "gnd"):
    rail = shift_bias.pin(net)
    rect("M2", rail.right - 0.5, rail.bottom, shift_clamp.box.left + 0.5, rail.top)
dvdd = shift_clamp.pin("dvdd")
rect("M2", dvdd.right - 2.0, dvdd.top - 0.3, dvdd.right - 1.0, NORTH)
pin("dvdd", "M2", dvdd.right - 2.0, NORTH - 1.0, dvdd.right - 1.0, NORTH)
gnd, shift_gnd = bias.pin("gnd"), shift_bias.pin("gnd")
X_GND = bias.box.right + 3.0
rect("M2", gnd.right - 0.5, gnd.bottom, X_GND + 0.5, gnd.top)
rect("M2", X_GND - 0.5, shift_gnd.bottom, X_GND + 0.5, gnd.top)
rect("M2", X_GND - 0.5, shift_gnd.bottom, shift_gnd.left + 0.5, shift_gnd.top)
rect("M2", gnd.left + 2.0, gnd.bottom, gnd.left + 3.0, NORTH)
pin("gnd", "M2", gnd.left + 2.0, NORTH - 1.0, gnd.left + 3.0, NORTH)
clamp_gnd = clamp.pin("gnd")
rect("M2", X_GND - 0.5, clamp_gnd.bottom, clamp_gnd.left + 0.5, clamp_gnd.top)

# the rows' gnd down to the top of the core's upper ring, on Metal3 west of
# the clamp
stack(X_GND - 0.5, TOP_RING[2] + 0.1, X_GND + 0.5, TOP_RING[3] - 0.1, "M1", "M3")
rect("M3", X_GND - 0.3, TOP_RING[2] + 0.1, X_GND + 0.3, centre(shift_gnd)[1] + 0.3)
drawing.via2(X_GND, centre(shift_gnd)[1])
drawing.via2(X_GND, centre(clamp_gnd)[1])

# The block's lower left corner becomes its origin for the hand-over.
box = top.dbbox()
top.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))

if __name__ == "__main__":
    drawing.write(os.path.join(BUILT, "strathmix_analog.gds"))
    # The strap inductances in cells/strathmix.sp follow these lengths.
    print("pin straps: " + ", ".join(f"{net} {length:.1f} um" for net, length in STRAPS.items()))
