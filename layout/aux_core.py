import math
import sys

from kit import LAYERS, Sheet, pya

# GRID (um)
PITCH = 28.5            # column pitch
ROWS = 4
COLUMNS = 6
ROW_PITCH = 19.0
BUS_GAP = 2.5           # extra space for the input bus between rows 1 and 2
Y0 = 28.0               # first row of CE emitters
Y_CB = 10.5             # CB emitters
X_CB = 64.0             # first CB device
CB_DEVICES = 3
CB_PITCH = 21.0
CAP_X, CAP_Y = 10.93, -0.9      # input capacitor origin in the unit
INPUT_X = CAP_X + 9.0           # input line over the capacitor's guard ring
X_LEFT = -16.0
X_DUMMY = COLUMNS * PITCH + 1.0
X_GND = X_DUMMY + 4.5
X_FOLLOWER = 158.0
GRID = 0.005

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {                # cut, size, space, lower and upper enclosure
    "Metal1": ("Via1", 0.19, 0.29, 0.06, 0.06),
    "Metal2": ("Via2", 0.19, 0.29, 0.06, 0.06),
    "Metal3": ("Via3", 0.19, 0.29, 0.06, 0.06),
    "Metal4": ("Via4", 0.19, 0.29, 0.06, 0.06),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.1, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5, 0.5),
}

sheet = Sheet("aux_core")
layout = sheet.layout


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def device(cell, name, x, y, rotation=0, mirror=False, **params):
    pcell = layout.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DCplxTrans(1, rotation, mirror, x, y)))


def cuts(cell, cut, size, space, x1, y1, x2, y2):
    """An array of cuts centred in a box."""
    nx = max(1, math.floor((x2 - x1 + space) / (size + space)))
    ny = max(1, math.floor((y2 - y1 + space) / (size + space)))
    x0 = round((x1 + x2 - nx * size - (nx - 1) * space) / 2 / GRID) * GRID
    y0 = round((y1 + y2 - ny * size - (ny - 1) * space) / 2 / GRID) * GRID
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            rect(cell, cut, x, y, x + size, y + size)


def stack(cell, bottom, top, x1, y1, x2, y2):
    """Metal on every level from bottom to top over one box, joined by cut arrays."""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        rect(cell, metal, x1, y1, x2, y2)
    for metal in levels[:-1]:
        cut, size, space, lower, upper = CUTS[metal]
        margin = max(lower, upper)
        cuts(cell, cut, size, space, x1 + margin, y1 + margin, x2 - margin, y2 - margin)


def row_y(row):
    return Y0 + row * ROW_PITCH + (BUS_GAP if row >= ROWS // 2 else 0.0)


Y_TOP = row_y(ROWS - 1)
Y_BUS = row_y(ROWS // 2 - 1) + CAP_Y + 12.63 + 0.3
X_SPINE = (ROWS // 2 + 1) * PITCH + 6.5
CAP_RIGHT = CAP_X + 12.63


# UNIT
# Origin at the emitter. The transistor is mirrored so that its collector
# faces down to the mid line; the input capacitor sits to its right with its
# top plate (the base) feed facing the transistor.
unit = layout.create_cell("aux_unit")
device(unit, "npn13G2", 0, 0, mirror=True, Nx=1)

# collector to the mid line
rect(unit, "Metal1", -2.9, -1.6, 0.925, -1.01)
stack(unit, "Metal1", "Metal4", -2.9, -1.6, -1.9, -0.6)

# emitter up to the ve strip
stack(unit, "Metal2", "Metal3", -0.925, -0.77, 0.925, 0.785)
stack(unit, "Metal3", "TopMetal2", -1.0, -1.2, 1.0, 1.2)

# base, feed and capacitor
rect(unit, "Metal1", -0.975, 1.02, 4.7, 1.6)
stack(unit, "Metal1", "TopMetal1", 2.7, 1.6, 4.7, 3.6)
rect(unit, "TopMetal1", 2.7, 1.6, CAP_X - 5.5, 3.6)
rect(unit, "Metal1", -0.23, 1.02, 0.23, 4.97)
device(unit, "rppd", -0.25, 5.1, w="0.5u", l="5u", b=0)
rect(unit, "Metal1", -4.6, 10.23, 0.23, 10.53)
stack(unit, "Metal1", "Metal2", -4.6, 10.0, -3.8, 10.8)
device(unit, "rfcmim", CAP_X, CAP_Y, w="7u", l="7u", wfeed="2u")

# DUMMY
# An npn13G2 with all terminals on gnd, dropped by LVS, keeps the row ends alike.
dummy = layout.create_cell("aux_dummy")
device(dummy, "npn13G2", 0, 0, mirror=True, Nx=1)
rect(dummy, "Metal1", -0.975, -1.25, 0.975, 1.26)
rect(dummy, "Metal1", -0.3, -5.5, 0.3, -1.25)

# SIDE
side = layout.create_cell("aux_side")
for row in range(ROWS):
    y = row_y(row)
    for column in range(COLUMNS):
        side.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(column * PITCH, y)))
    for x in (-10.0, X_DUMMY):
        side.insert(pya.DCellInstArray(dummy.cell_index(), pya.DTrans(x, y)))
    rect(side, "Metal1", -10.3, y - 5.5, 5.6, y - 4.7)
    rect(side, "Metal1", (COLUMNS - 1) * PITCH + CAP_RIGHT - 0.3, y - 5.5, X_GND + 1.5, y - 4.7)

# column lines: mid, vbias, input, guard ring bridge and ve strip
for column in range(COLUMNS):
    x = column * PITCH
    rect(side, "Metal4", x - 2.9, Y_CB + 4.5, x - 1.9, Y_TOP - 0.6)
    stack(side, "Metal3", "Metal4", x - 2.9, Y_CB + 4.5, x - 1.9, Y_CB + 7.5)
    rect(side, "Metal2", x - 4.6, Y0 + 10.0, x - 3.8, Y_TOP + 14.0)
    rect(side, "Metal5", x + INPUT_X, Y0 + CAP_Y + 2.5, x + INPUT_X + 1.0, Y_TOP + CAP_Y + 4.5)
    rect(side, "Metal1", x + CAP_X + 1.0, Y0 + CAP_Y - 5.0, x + CAP_X + 6.0, Y_TOP + CAP_Y + 12.0)
    rect(side, "TopMetal2", x - 1.5, Y0 - 9.5, x + 3.5, Y_TOP + 2.0)

# gnd and vbias along the top, gnd down the right end to the follower block
rect(side, "Metal1", -14.0, Y_TOP + 11.2, X_GND + 1.5, Y_TOP + 12.7)
rect(side, "Metal1", X_GND, Y0 - 5.5, X_GND + 1.5, Y_TOP + 12.7)
rect(side, "Metal1", X_GND, 31.9, X_FOLLOWER + 31.0, 34.5)
rect(side, "Metal2", -4.6, Y_TOP + 13.0, X_FOLLOWER + 24.0, Y_TOP + 14.0)
rect(side, "Metal2", X_FOLLOWER + 23.0, 30.0, X_FOLLOWER + 24.0, Y_TOP + 14.0)

# input bus and spine
# The spine comes down on TopMetal2 from the port to the middle of the bus,
# so that every column line is fed from the centre of the array.
rect(side, "Metal5", INPUT_X, Y_BUS, (COLUMNS - 1) * PITCH + INPUT_X + 1.0, Y_BUS + 2.7)
stack(side, "Metal5", "TopMetal2", X_SPINE, Y_BUS, X_SPINE + 2.0, Y_BUS + 2.7)
rect(side, "TopMetal2", X_SPINE, Y_BUS, X_SPINE + 2.0, Y_TOP + 16.0)

# mid bar and ve bar
# The ve bar is widened down to 6 um above the output bar to shorten the
# emitter return of the far columns.
rect(side, "Metal3", -2.9, Y_CB + 4.5, (COLUMNS - 1) * PITCH - 1.9, Y_CB + 7.5)
rect(side, "TopMetal2", -1.5, Y_CB + 3.5, (COLUMNS - 1) * PITCH + 3.5, Y0 - 6.5)

# CB group
# The three devices sit under the middle of the array, collectors towards the
# centre line, and the output bar runs from them to the left edge. The
# collector strap runs the full device length with three taps to keep the
# current density down, but is kept low because it sets most of the output
# capacitance.
for k in range(CB_DEVICES):
    x = X_CB + k * CB_PITCH
    device(side, "npn13G2", x, Y_CB, mirror=True, Nx=8)
    rect(side, "Metal1", x - 0.925, Y_CB - 2.8, x + 13.875, Y_CB - 1.02)
    for tap in (0.5, 6.475, 12.45):
        stack(side, "Metal1", "TopMetal2", x + tap - 1.0, Y_CB - 4.8, x + tap + 1.0, Y_CB - 2.8)
    stack(side, "Metal2", "Metal3", x - 0.925, Y_CB - 0.77, x + 13.875, Y_CB + 0.785)
    rect(side, "Metal3", x - 0.925, Y_CB - 0.77, x + 13.875, Y_CB + 4.5)
rect(side, "TopMetal2", X_LEFT + 3.0, Y_CB - 4.8, x + 12.975, Y_CB - 2.8)

# cbb rail along the CB bases to the stopper
rect(side, "Metal1", X_CB - 0.975, Y_CB + 1.02, X_FOLLOWER + 25.87, Y_CB + 2.6)

# ve tongue towards the centre line
X_TONGUE = X_CB + 2 * CB_PITCH + 21.0
rect(side, "TopMetal2", X_TONGUE, 1.0, X_TONGUE + 39.0, Y0 - 6.5)

# TOP: SIDE P AND ITS MIRROR
top = sheet.top
top.insert(pya.DCellInstArray(side.cell_index(), pya.DTrans(0, 0)))
top.insert(pya.DCellInstArray(side.cell_index(), pya.DTrans(pya.DTrans.M0, 0, 0)))

# FOLLOWER BLOCK
# Drawn facing left in its own frame and mirrored to the right end of the
# rows, so that the stopper faces the CB groups.
follower = layout.create_cell("aux_follower")

# vbias rails join
rect(follower, "Metal2", -24.0, -31.0, -23.0, 31.0)

# cascode base stopper between both cbb rails and cb
device(follower, "rppd", -26.0, -10.0, rotation=90, w="20u", l="0.5u", b=0)
rect(follower, "Metal1", -25.87, -Y_CB - 2.6, -25.4, Y_CB + 2.6)
rect(follower, "Metal1", -30.5, -1.0, -26.63, 1.0)
rect(follower, "Metal1", -26.93, -9.98, -26.63, 9.98)

# follower
device(follower, "npn13G2", -45.0, 6.0, Nx=6)

# vcasc to the pull-down and both capacitors
# The vcasc and cb ports sit 13 um apart, where the level above joins them.
stack(follower, "Metal2", "Metal3", -45.925, 5.215, -34.825, 6.77)
stack(follower, "Metal3", "TopMetal1", -45.925, 5.0, -34.825, 7.0)
rect(follower, "Metal3", -45.925, 1.5, -43.9, 7.0)
device(follower, "rppd", -36.0, 10.6, rotation=90, w="1u", l="7.5u", b=0)
rect(follower, "Metal2", -36.3, 6.77, -35.5, 11.58)
stack(follower, "Metal1", "Metal2", -35.87, 10.62, -35.57, 11.58)
rect(follower, "Metal1", -43.93, 10.62, -43.63, 12.9)
device(follower, "rfcmim", -33.5, 18.0, rotation=90, w="12u", l="12u", wfeed="5u")
rect(follower, "TopMetal1", -42.0, 5.0, -37.0, 12.9)
device(follower, "cmim", -88.0, 10.0, w="30u", l="30u")
rect(follower, "TopMetal1", -62.0, 10.0, -37.0, 12.0)

# direct capacitor's lower plate to its guard ring
rect(follower, "Metal5", -42.0, 35.0, -37.0, 38.0)
stack(follower, "Metal1", "Metal5", -42.0, 36.0, -37.0, 38.0)
rect(follower, "Metal1", -44.0, 35.0, -42.5, 38.0)
rect(follower, "Metal1", -44.0, 35.8, -37.0, 38.0)

# damping resistor under the bypass capacitor's lower plate
device(follower, "rppd", -88.0, 44.5, w="40u", l="0.5u", b=0)
rect(follower, "Metal5", -80.0, 40.0, -66.0, 44.37)
stack(follower, "Metal1", "Metal5", -80.0, 41.6, -66.0, 44.37)

# vcc and casc_ref
device(follower, "rppd", -53.0, 5.0, w="2u", l="1u", b=0)
rect(follower, "Metal1", -52.98, 6.13, -51.02, 7.46)
rect(follower, "Metal1", -53.0, 7.02, -45.5, 7.46)
rect(follower, "Metal1", -92.0, 6.5, -51.02, 8.0)
rect(follower, "Metal1", -52.98, 4.57, -45.5, 4.98)
rect(follower, "Metal1", -36.0, 3.0, -35.2, 4.98)
stack(follower, "Metal1", "Metal2", -36.0, 3.0, -35.2, 4.0)
rect(follower, "Metal2", -36.0, -12.0, -35.2, 4.0)
device(follower, "rppd", -36.0, -5.0, rotation=90, w="0.5u", l="60u", b=0)
stack(follower, "Metal1", "Metal2", -35.87, -4.98, -35.57, -4.52)
device(follower, "cmim", -60.0, -20.0, w="10u", l="10u")
rect(follower, "TopMetal1", -53.0, -12.0, -35.0, -10.0)
stack(follower, "Metal2", "TopMetal1", -37.5, -12.0, -35.0, -10.0)

# vbias bypass
device(follower, "cmim", -90.0, -45.0, w="20u", l="20u")
rect(follower, "Metal2", -68.5, -31.0, -23.0, -30.0)
rect(follower, "TopMetal1", -74.0, -31.0, -66.0, -29.0)
stack(follower, "Metal2", "TopMetal1", -68.5, -31.0, -66.0, -29.0)
rect(follower, "TopMetal1", -92.0, -36.0, -86.0, -34.0)

# gnd
rect(follower, "Metal1", -100.0, -49.0, -98.0, 47.0)
rect(follower, "Metal1", -100.0, 46.0, -29.0, 47.0)
rect(follower, "Metal1", -88.0, 45.13, -48.0, 47.0)
rect(follower, "Metal1", -31.0, 34.0, -29.0, 47.0)
rect(follower, "Metal1", -100.0, -49.0, -62.0, -47.0)
rect(follower, "Metal1", -64.0, -33.9, -62.0, -47.0)
rect(follower, "Metal1", -64.0, -33.9, -28.5, -31.9)
rect(follower, "Metal1", -98.0, -4.98, -96.13, -4.52)
rect(follower, "Metal5", -65.0, -16.0, -60.0, -14.0)
stack(follower, "Metal1", "Metal5", -67.0, -16.0, -63.0, -14.0)
rect(follower, "Metal1", -98.0, -16.0, -63.0, -14.0)
rect(follower, "Metal5", -88.0, -48.5, -84.0, -45.0)
stack(follower, "Metal1", "Metal5", -88.0, -49.0, -84.0, -47.0)
for y in (-40.0, -20.0, 0.0, 20.0, 40.0):
    device(follower, "ptap1", -99.5, y - 0.5, w="1u", l="1u")

top.insert(pya.DCellInstArray(follower.cell_index(), pya.DTrans(pya.DTrans.M90, X_FOLLOWER, 0)))


def mirrored(name, layer, x1, y1, x2, y2):
    """A port of the follower block, given in the block's own frame."""
    sheet.port(layer, name, X_FOLLOWER - x2, y1, X_FOLLOWER - x1, y2)


# PORTS
Y_IN = Y_TOP + 16.0
sheet.port("TopMetal2", "inp", X_SPINE, Y_IN - 2.0, X_SPINE + 2.0, Y_IN)
sheet.port("TopMetal2", "inn", X_SPINE, -Y_IN, X_SPINE + 2.0, -Y_IN + 2.0)
sheet.port("TopMetal2", "outp", X_LEFT, Y_CB - 4.8, X_LEFT + 3.0, Y_CB - 2.8)
sheet.port("TopMetal2", "outn", X_LEFT, -Y_CB + 2.8, X_LEFT + 3.0, -Y_CB + 4.8)
sheet.port("TopMetal2", "ve_p", X_TONGUE, 1.0, X_TONGUE + 39.0, 4.0)
sheet.port("TopMetal2", "ve_n", X_TONGUE, -4.0, X_TONGUE + 39.0, -1.0)
mirrored("vbias", "TopMetal1", -101.0, -36.0, -92.0, -34.0)
mirrored("vcc", "Metal1", -96.0, 6.5, -92.0, 8.0)
mirrored("vcasc", "Metal3", -45.925, 1.5, -43.9, 3.5)
mirrored("cb", "Metal1", -30.5, -1.0, -26.63, 1.0)
mirrored("gnd", "Metal1", -100.0, -2.0, -98.0, 2.0)

sheet.write(sys.argv[1])
