"""Layout of strathmix_analog, the drawn hard block, written to the GDS file named on the command line."""

import os

import klayout.db as db

from draw import Drawing, snap

BUILT = os.path.join("build", "gds")

drawing = Drawing("strathmix_analog")
top, layout = drawing.top, drawing.layout
rect, pin, stack, place, pcell = drawing.rect, drawing.pin, drawing.stack, drawing.place, drawing.pcell


def block(name):
    """The top cell of a built block's GDS, copied in with its own subcells.
    Each file is read on its own, because the kit's cells and PCell variants
    (rppd, cmim, via stacks) share names between files with other sizes, and
    a plain read of two files into one layout would merge them."""
    source = db.Layout()
    source.read(os.path.join(BUILT, f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def pins_of(name):
    """{net: (layer, box)} of the pins in a built block's top cell."""
    source = db.Layout()
    source.read(os.path.join(BUILT, f"{name}.gds"))
    cell = source.cell(name)
    found = {}
    for index in source.layer_indexes():
        info = source.get_info(index)
        if info.datatype != 25:
            continue
        for text in cell.shapes(index).each():
            if text.is_text():
                found.setdefault(text.text_string, (info.layer, text.dtext.x, text.dtext.y))
    return found


# ---------------------------------------------------------------- core
# The core keeps its own frame: its centre line is x = 0, the push-push pair
# near y = -3.5 and the RF pair near y = 30. Its pins, as drawn in core.py:
CORE_WEST, CORE_EAST, CORE_SOUTH, CORE_NORTH = -48.81, 48.81, -54.81, 142.07
RF_PIN = (20.1, 37.88)       # Metal3, end of the RF pair's base track
LO_PIN = (32.9, -2.45)       # Metal4, end of the push-push pair's base track
IF_PIN = {"if_p": (-31.0, 59.06), "if_n": (31.0, 61.86)}    # Metal3
C_LO = (-1.0, 16.78, 1.0, 17.78)     # Metal3
E_RF = (-0.5, 19.75, 0.5, 20.75)     # Metal2
VB_LO_PLATE = (-8.82, 8.82, -54.03)  # its MIM's top plate, Metal TM1: x span, lower edge
I_LO_BAR = (-6.0, -1.45, -24.88)     # Metal1 bar, 0.24 um tall
I_EF_BAR = (3.35, 75.39)             # Metal1, the upper tail row's base strap
AVDD_RAIL = (44.5, 46.0, 27.68, 118.48)   # Metal5, one each side
GND_RING = (48.0, 48.78, -33.61, 15.96)   # Metal1, the push-push ring's sides
TOP_RING = (-37.58, 37.58, 141.26, 142.04)  # Metal1, the top of the upper ring

core = block("core")
place(core, 0, 0)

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
# i_lo: from the reference unit's collector bar west, under the ring, to a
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

if __name__ == "__main__":
    drawing.write(os.path.join(BUILT, "strathmix_analog.gds"))
