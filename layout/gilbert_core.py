# Gilbert core layout

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/gilbert_core.gds"

# Collector, base and emitter of each quad device, and the row's order
NETS = {
    "q1": ("if_p", "quad_p", "gm_coll_p"),
    "q2": ("if_n", "quad_n", "gm_coll_p"),
    "q3": ("if_p", "quad_n", "gm_coll_n"),
    "q4": ("if_n", "quad_p", "gm_coll_n"),
}
QUAD_ROW = ["q1", "q2", "q3", "q4", "q4", "q3", "q2", "q1"]
QUAD_PITCH = 6.7

# Transconductor halves, p n | n p, packed about the axis
OUTER, INNER = 13.35, 4.475
GM_ROW = [-OUTER, -INNER, INNER, OUTER]

# Tail units, abutted in one row
TAIL_X = [-35.625, -11.875, 11.875, 35.625]
EDGE = 49.3

# Capacitors with the schematic's areas
CRF_W, CRF_L = 18.0, 9.245
CLO_W, CLO_L = 18.0, 11.045

# Resistor lengths, as in the schematic
RLOAD_L = 1.65
RDEG_L = 0.69
RBIAS_L = 7.4

# Heights, bottom to top
GND_TOP = 1.6
RTAIL_Y = 2.3
TAIL_Y = 8.1
GM_Y = 27.0
QUAD_Y = GM_Y + 7.51
LOAD_Y = QUAD_Y + 5.6
RAIL_Y = LOAD_Y + RLOAD_L + 0.73
TOP = RAIL_Y + 2.0
RDEG_Y = GM_Y - 4.27 - RDEG_L

# Routing tracks
QUAD_BIAS_Y = TAIL_Y + 2.3
GM_BIAS_Y = TAIL_Y + 4.5
BASE_STRAP_Y = GM_Y - 2.56
BASE_Y = GM_Y - 1.14
GM_COLL_Y = GM_Y + 2.0
QUAD_N_Y = GM_Y + 3.3
QUAD_P_Y = GM_Y + 5.0
IF_N_Y = QUAD_Y + 2.1
IF_P_Y = QUAD_Y + 4.3
CRF_TOP = BASE_STRAP_Y - 0.65
CLO_TOP = RAIL_Y - 0.3
IF_METAL = "m5"
COLUMN_X = 28.4
BIAS_X = 29.4
ISLAND_X = 29.45
RGM_X = 1.5
RF_ISLAND_X = 2.4

LAYER = {
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUT = 0.19
CUT_PITCH = 0.48

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("gilbert_core")
library = db.Library.library_by_name("SG13_dev")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layout.layer(*LAYER[name])).insert(db.DBox(x1, y1, x2, y2))


def wire(name, x1, y1, x2, y2, width=0.4):
    if x1 == x2:
        rect(name, x1 - width / 2, y1, x2 + width / 2, y2)
    else:
        rect(name, x1, y1 - width / 2, x2, y2 + width / 2)


def cuts(name, x1, y1, x2, y2):
    """Fill a box with cuts, 0.05 inside its edges."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    columns = max(1, int((x2 - x1 - 0.1 - CUT) / CUT_PITCH) + 1)
    rows = max(1, int((y2 - y1 - 0.1 - CUT) / CUT_PITCH) + 1)
    x0 = (x1 + x2) / 2 - ((columns - 1) * CUT_PITCH + CUT) / 2
    y0 = (y1 + y2) / 2 - ((rows - 1) * CUT_PITCH + CUT) / 2
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * CUT_PITCH
            y = y0 + row * CUT_PITCH
            rect(name, x, y, x + CUT, y + CUT)


def stack(x, y, low, high, width=0.4, height=0.4):
    """Vias from metal low up to metal high, with a pad on each metal."""
    x1, y1, x2, y2 = x - width / 2, y - height / 2, x + width / 2, y + height / 2
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last + 1):
        rect(METALS[index], x1, y1, x2, y2)
        if index < last:
            cuts("v%d" % (index + 1), x1, y1, x2, y2)


def island(x, y):
    """Metal 5 island under a top metal 1 via, reached from metal 4."""
    rect("m5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    rect("tv1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    stack(x, y, "m4", "m5")


def label(name, metal, x1, y1, x2, y2):
    layer, _ = LAYER[metal]
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layout.layer(layer, 2)).insert(db.DBox(x1, y1, x2, y2))
    centre = db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))
    for purpose in (2, 25):
        top.shapes(layout.layer(layer, purpose)).insert(db.DText(name, centre))


def name(net, metal, x, y):
    """Name an inner net with a text label, so probes find it in the extracted netlist."""
    top.shapes(layout.layer(LAYER[metal][0], 25)).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))


def place(device, parameters, x, y, mirror=False):
    """Place one PCell with its bounding box centred on x."""
    declaration = library.layout().pcell_declaration(device)
    cell = layout.cell(layout.add_pcell_variant(library, declaration.id(), parameters))
    offset = cell.dbbox().center().x
    if mirror:
        transform = db.DCplxTrans(1, 180, True, x + offset, y)
    else:
        transform = db.DCplxTrans(1, 0, False, x - offset, y)
    top.insert(db.DCellInstArray(cell.cell_index(), transform))
    return cell


def npn(stripes, x, y, mirror=False):
    place("npn13G2", {"Nx": stripes}, x, y, mirror)


def rppd(width, length, x, y):
    """rppd with its body from y to y + length; contacts 0.13 to 0.43 beyond each end."""
    place("rppd", {"w": "%gu" % width, "l": "%gu" % length}, x, y)


def cmim(width, length, left, bottom):
    """cap_cmim with its MIM from (left, bottom); returns the top plate box."""
    cell = place("cmim", {"w": "%gu" % width, "l": "%gu" % length}, left + width / 2, bottom)
    plate = cell.dbbox_per_layer(layout.layer(*LAYER["tm1"]))
    return plate.moved(db.DVector(left, bottom))


def sides():
    """Left side (-1) and its mirror (+1)."""
    return (-1, 1)


# draw the ground rail over its substrate ties
rect("m1", -EDGE, 0, EDGE, GND_TOP)
place("ptap1", {"w": "%gu" % (2 * EDGE - 1.0), "l": "0.78u"}, 0, 0.4)
label("gnd", "m1", -EDGE, 0, -EDGE + 2, GND_TOP)

# place the tail units over their emitter resistors
for index, x in enumerate(TAIL_X):
    npn(10, x, TAIL_Y, mirror=x > 0)
    rppd(10, 1.48, x, RTAIL_Y)
    rect("m1", x - 4.98, GND_TOP, x + 4.98, RTAIL_Y - 0.13)
    rect("m2", x - 4.5, RTAIL_Y + 1.61, x + 4.5, TAIL_Y - 0.7)
    cuts("v1", x - 4.4, RTAIL_Y + 1.61, x + 4.4, RTAIL_Y + 1.91)
    name("tail_emit%d" % (index + 1), "m2", x, RTAIL_Y + 3.0)

# join the tail bases and collectors along the row
rect("m1", -TAIL_X[-1] - 9.3, TAIL_Y - 1.26, TAIL_X[-1] + 9.3, TAIL_Y - 1.02)
rect("m1", -TAIL_X[-1] - 9.25, TAIL_Y + 1.02, TAIL_X[-1] + 9.25, TAIL_Y + 1.46)

# bring the bias pins out on the bottom edge
wire("m1", 0, 2.6, 0, TAIL_Y - 1.02)
stack(0, 2.8, "m1", "m2")
wire("m2", 0, 0, 0, 3.0)
label("tail_bias", "m2", -0.2, 0, 0.2, 0.4)
stack(-0.8, GM_BIAS_Y, "m1", "m3")
wire("m3", -0.8, 0, -0.8, GM_BIAS_Y)
label("gm_bias", "m3", -1.0, 0, -0.6, 0.4)
wire("m4", 0.8, 0, 0.8, QUAD_BIAS_Y)
label("quad_bias", "m4", 0.6, 0, 1.0, 0.4)

# run the quad bias over the tail row and up both sides
wire("m4", -BIAS_X - 0.2, QUAD_BIAS_Y, BIAS_X + 0.2, QUAD_BIAS_Y)
for sign in sides():
    x = sign * BIAS_X
    stack(x, QUAD_BIAS_Y, "m3", "m4")
    wire("m3", x, QUAD_BIAS_Y, x, QUAD_P_Y + 8.16)
    wire("m3", x, QUAD_P_Y + 7.96, sign * (COLUMN_X - 0.2), QUAD_P_Y + 7.96)

# place the degeneration halves under the transconductor, fed from the tail line
for x, emitter in zip(GM_ROW, ["gm_emit_p1", "gm_emit_n1", "gm_emit_n2", "gm_emit_p2"]):
    rppd(5, RDEG_L, x, RDEG_Y)
    name(emitter, "m2", x, GM_Y - 1.6)
    rect("m1", x - 0.5, TAIL_Y + 1.46, x + 0.5, RDEG_Y - 0.13)
    rect("m2", x - 1.75, RDEG_Y + RDEG_L + 0.13, x + 1.75, GM_Y - 0.7)
    cuts("v1", x - 1.7, RDEG_Y + RDEG_L + 0.13, x + 1.7, RDEG_Y + RDEG_L + 0.43)

# place the transconductor halves and raise their collectors clear of the emitters
for x in GM_ROW:
    npn(2, x, GM_Y, mirror=x > 0)
    rect("m1", x - 1.85, GM_Y + 1.02, x + 1.85, GM_COLL_Y + 0.22)

# join the transconductor bases
# gm_base_n joins the inner halves on their base bars; gm_base_p crosses below them on metal 3.
rect("m1", -INNER - 1.95, BASE_Y - 0.12, INNER + 1.95, BASE_Y + 0.12)
for sign in sides():
    riser = sign * (OUTER + 2.3)
    rect("m1", sign * (OUTER - 1.9), BASE_Y - 0.12, riser + sign * 0.2, BASE_Y + 0.12)
    wire("m1", riser, BASE_STRAP_Y - 0.2, riser, BASE_Y + 0.12)
    stack(riser, BASE_STRAP_Y, "m1", "m3")
wire("m3", -OUTER - 2.5, BASE_STRAP_Y, OUTER + 2.5, BASE_STRAP_Y)

# place the base bias resistors between the RF capacitors
for sign in sides():
    rppd(1, RBIAS_L, sign * RGM_X, GM_BIAS_Y + 0.28)
    stack(sign * RGM_X, GM_BIAS_Y + RBIAS_L + 0.56, "m1", "m4")
rect("m1", -RGM_X - 0.48, GM_BIAS_Y - 0.15, RGM_X + 0.48, GM_BIAS_Y + 0.15)
wire("m4", -RGM_X, GM_BIAS_Y + RBIAS_L + 0.56, -RGM_X, BASE_STRAP_Y + 0.2)
wire("m4", -RF_ISLAND_X, BASE_STRAP_Y, -RGM_X, BASE_STRAP_Y)
wire("m4", RGM_X, GM_BIAS_Y + RBIAS_L + 0.56, RGM_X, BASE_Y + 0.2)
wire("m4", RGM_X, BASE_STRAP_Y, RF_ISLAND_X, BASE_STRAP_Y)
stack(RGM_X, BASE_Y, "m1", "m4")

# place the RF capacitors under the transconductor, top plates out at the axis
for sign, net in ((-1, "rf_p"), (1, "rf_n")):
    inner = sign * (RF_ISLAND_X - 1.1)
    plate = cmim(CRF_W, CRF_L, inner if sign > 0 else inner - CRF_W, CRF_TOP - 0.6 - CRF_L)
    x = sign * RF_ISLAND_X
    rect("tm1", x - 0.82, plate.top - 0.5, x + 0.82, BASE_STRAP_Y + 0.63)
    island(x, BASE_STRAP_Y)
    outer = inner + sign * (CRF_W + 0.6)
    rect("m5", outer, 0, outer - sign * 0.6, CRF_TOP - 0.6 - CRF_L)
    label(net, "m5", outer, 0, outer - sign * 0.6, 0.4)
stack(-RF_ISLAND_X, BASE_STRAP_Y, "m3", "m4")

# collect the quad emitters on the transconductor collectors
# Each half collects its own quad pair; the outer pairs are joined across on metal 4.
for sign in sides():
    rect("m2", sign * (OUTER - 1.85), GM_COLL_Y - 0.22, sign * (3.5 * QUAD_PITCH + 0.25), GM_COLL_Y + 0.22)
    cuts("v1", sign * (OUTER - 1.75), GM_COLL_Y - 0.2, sign * (OUTER + 1.75), GM_COLL_Y + 0.2)
    stack(sign * OUTER, GM_COLL_Y, "m2", "m4")
    cuts("v1", sign * (INNER - 1.75), GM_COLL_Y - 0.2, sign * (INNER + 1.75), GM_COLL_Y + 0.2)
rect("m2", -1.5 * QUAD_PITCH - 0.25, GM_COLL_Y - 0.22, 1.5 * QUAD_PITCH + 0.25, GM_COLL_Y + 0.22)
wire("m4", -OUTER - 0.2, GM_COLL_Y, OUTER + 0.2, GM_COLL_Y)

# place the switching quad, halves in mirror order
track = {"quad_p": QUAD_P_Y, "quad_n": QUAD_N_Y, "if_p": IF_P_Y, "if_n": IF_N_Y}
for index, name in enumerate(QUAD_ROW):
    x = (index - 3.5) * QUAD_PITCH
    sign = -1 if x < 0 else 1
    collector, base, emitter = NETS[name]
    npn(1, x, QUAD_Y, mirror=x > 0)

    # drop the emitter to its transconductor collector
    wire("m2", x - sign * 0.5, GM_COLL_Y, x - sign * 0.5, QUAD_Y - 0.7, 0.3)

    # drop the base to its LO track
    riser = x + sign * 0.825
    wire("m1", riser, track[base] - 0.2, riser, QUAD_Y - 1.02, 0.3)
    stack(riser, track[base], "m1", "m3")

    # lift the collector to its IF track
    wire("m1", x, QUAD_Y + 1.01, x, track[collector] + 0.2)
    stack(x, track[collector], "m1", IF_METAL)

# draw the LO tracks
wire("m3", -COLUMN_X - 0.2, QUAD_P_Y, 3.5 * QUAD_PITCH + 1.025, QUAD_P_Y)
wire("m3", -2.5 * QUAD_PITCH - 1.025, QUAD_N_Y, 25.2, QUAD_N_Y)
wire("m3", 25.2, QUAD_N_Y - 0.2, 25.2, QUAD_P_Y + 0.2)
wire("m3", 25.0, QUAD_P_Y, COLUMN_X + 0.2, QUAD_P_Y)

# draw the IF tracks
wire(IF_METAL, -3.5 * QUAD_PITCH - 0.2, IF_P_Y, 3.5 * QUAD_PITCH + 0.2, IF_P_Y)
wire(IF_METAL, -2.5 * QUAD_PITCH - 0.2, IF_N_Y, 2.5 * QUAD_PITCH + 0.2, IF_N_Y)

# place the loads side by side, IF below and vcc above
for sign, net in ((-1, "if_p"), (1, "if_n")):
    x = sign * QUAD_PITCH / 2
    rppd(4, RLOAD_L, x, LOAD_Y)
    stack(x, track[net], "m2", IF_METAL)
    wire("m2", x, track[net], x, LOAD_Y - 0.13, 0.6)
    rect("m2", x - 1.9, LOAD_Y - 0.43, x + 1.9, LOAD_Y - 0.13)
    cuts("v1", x - 1.9, LOAD_Y - 0.43, x + 1.9, LOAD_Y - 0.13)
    rect("m1", x - 1.98, LOAD_Y + RLOAD_L + 0.13, x + 1.98, RAIL_Y)

    # bring the IF pin out beside the load
    pin = sign * 6.2
    stack(pin, track[net], "m4", IF_METAL)
    wire("m4", pin, track[net], pin, TOP)
    label(net, "m4", pin - 0.2, TOP - 0.4, pin + 0.2, TOP)
rect("m1", -EDGE, RAIL_Y, EDGE, TOP)
label("vcc", "m1", -EDGE, RAIL_Y, -EDGE + 2, TOP)

# place the LO capacitors at the sides, bottom plate on the LO pin
for sign, lo, quad in ((-1, "lo_p", "quad_p"), (1, "lo_n", "quad_n")):
    left = -EDGE + 0.6 if sign < 0 else EDGE - 0.6 - CLO_W
    bottom = CLO_TOP - 0.6 - CLO_L
    plate = cmim(CLO_W, CLO_L, left, bottom)
    x = sign * ISLAND_X
    rect("tm1", plate.right if sign < 0 else plate.left, QUAD_P_Y - 0.82, x - sign * 0.63, QUAD_P_Y + 0.82)
    island(x, QUAD_P_Y)
    wire("m4", x, QUAD_P_Y, sign * COLUMN_X, QUAD_P_Y)
    label(lo, "m5", sign * EDGE, bottom + 2, sign * (EDGE - 1), bottom + 3)
    rect("tm1", sign * EDGE, bottom + CLO_L - 2.5, sign * (EDGE - 1.5), bottom + CLO_L - 0.8)
    label(quad, "tm1", sign * EDGE, bottom + CLO_L - 2.5, sign * (EDGE - 0.7), bottom + CLO_L - 0.8)

    # place the quad bias resistor beside the quad row
    rppd(1, RBIAS_L, sign * COLUMN_X, QUAD_P_Y + 0.28)
    stack(sign * COLUMN_X, QUAD_P_Y, "m1", "m4")
    stack(sign * COLUMN_X, QUAD_P_Y + RBIAS_L + 0.56, "m1", "m3")

# write the GDS
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print("wrote %s, %.1f um by %.1f um" % (OUT, top.dbbox().width(), top.dbbox().height()))
