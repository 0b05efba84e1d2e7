import math
import sys

from kit import LAYERS, Sheet, pya

# GRID (um), side p above the centre line y = 0
PITCH = 9.3             # transistor pitch, two per capacitor column
COLUMNS = 12
Y_ROWS = (4.9, 12.4)    # emitters of the two CE rows, nearest first
GAP = 2.5               # half the gap between ve_p and ve_n; 5 um beside a wide
                        # TopMetal2 plate over a long run (TM2.bR)
BASE_OFFSET = 2.3       # base riser beside its transistor (row 1 right, row 2 left)
Y_RFEED = 17.5
Y_VBIAS = 24.5
CAP_PITCH = 18.6
CAP_COLUMNS = 6
CAP_ROWS = 4
Y_CAP = 31.5            # first capacitor row origin
X_CB = 122.0
Y_CB = (6.0, 13.5, 21.0)
X_FOLLOWER = 122.0
RAIL = 24.0             # cbb join at the stopper spans -RAIL..RAIL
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


def column_x(column):
    return column * PITCH


def cap_y(row):
    return Y_CAP + row * CAP_PITCH


Y_TOP = cap_y(CAP_ROWS - 1) + 12.63
X_RIGHT = column_x(COLUMNS - 1)
X_DUMMIES = (-PITCH, column_x(COLUMNS))
Y_BUS = cap_y(CAP_ROWS // 2) - 6.5
X_SPINE = (CAP_COLUMNS // 2 - 1) * CAP_PITCH + 8.3, (CAP_COLUMNS // 2) * CAP_PITCH - 1.0

side = layout.create_cell("aux_side")

# CE ROWS
# Every transistor is mirrored so that its collector faces the centre line
# and its base faces the capacitors. The emitters go straight up to the ve
# plate over both rows.
for row, y in enumerate(Y_ROWS):
    riser = BASE_OFFSET if row == 0 else -BASE_OFFSET
    for column in range(COLUMNS):
        x = column_x(column)
        device(side, "npn13G2", x, y, mirror=True, Nx=1)
        stack(side, "Metal2", "Metal3", x - 0.925, y - 0.77, x + 0.925, y + 0.785)
        stack(side, "Metal3", "TopMetal2", x - 1.0, y - 1.2, x + 1.0, y + 1.2)

        # collector down to the mid strap
        rect(side, "Metal1", x - 0.3, y - 2.9, x + 0.3, y - 1.01)
        stack(side, "Metal1", "Metal2", x - 0.3, y - 2.9, x + 0.3, y - 2.3)

        # base over to its riser
        rect(side, "Metal1", x - 0.975, y + 1.02, x + riser, y + 1.26)
        stack(side, "Metal1", "Metal3", x + riser - 0.3, y + 0.9, x + riser + 0.3, y + 1.5)

    # mid strap to the CB group
    rect(side, "Metal2", -0.3, y - 2.9, X_CB - 3.0, y - 2.3)
    stack(side, "Metal2", "Metal3", X_CB - 4.0, y - 2.9, X_CB - 3.0, y - 2.3)

    # dummies
    # Each is shorted to its own substrate tap. Like the capacitor guard rings,
    # it reaches gnd through the substrate, which the follower block taps.
    for x in X_DUMMIES:
        device(side, "npn13G2", x, y, mirror=True, Nx=1)
        rect(side, "Metal1", x - 0.975, y - 1.25, x + 0.975, y + 1.26)
        tap = x - 5.0 if x < 0 else x + 4.0
        device(side, "ptap1", tap, y - 0.5, w="1u", l="1u")
        rect(side, "Metal1", min(x, tap + 0.5), y - 0.3, max(x, tap + 0.5), y + 0.3)

# ve plate
rect(side, "TopMetal2", -3.0, GAP, X_RIGHT + 3.0, Y_ROWS[1] + 2.5)

# INPUT CAPACITORS AND FEED RESISTORS
# Four capacitors a column serve the four transistors under it, from the
# bottom: the left transistor of the far row, then of the near row, then the
# right transistor of each. Each base rises on Metal3 and turns on Metal4 to
# the top-plate feed.
for cap_column in range(CAP_COLUMNS):
    xc = cap_column * CAP_PITCH
    risers = [
        (xc - BASE_OFFSET, Y_ROWS[1]),
        (xc + BASE_OFFSET, Y_ROWS[0]),
        (xc + PITCH - BASE_OFFSET, Y_ROWS[1]),
        (xc + PITCH + BASE_OFFSET, Y_ROWS[0]),
    ]
    for cap_row, (xr, y) in enumerate(risers):
        yc = cap_y(cap_row)
        device(side, "rfcmim", xc, yc, w="7u", l="7u", wfeed="2u")
        rect(side, "Metal3", xr - 0.25, y + 0.9, xr + 0.25, yc + 4.0)
        stack(side, "Metal3", "Metal4", xr - 0.25, yc + 3.0, xr + 0.25, yc + 4.0)
        rect(side, "Metal4", xc - 4.1, yc + 3.0, xr + 0.25, yc + 4.0)
        stack(side, "Metal3", "TopMetal1", xc - 4.1, yc + 2.5, xc - 2.8, yc + 4.5)

        # bottom plate to the input finger
        stack(side, "Metal5", "TopMetal2", xc + 8.5, yc + 2.5, xc + 10.5, yc + 4.5)

        # feed resistor from the riser to vbias
        device(side, "rppd", xr + 0.6, Y_RFEED, w="0.5u", l="5u", b=0)
        rect(side, "Metal1", xr - 0.3, Y_RFEED - 0.6, xr + 1.08, Y_RFEED - 0.13)
        stack(side, "Metal1", "Metal3", xr - 0.3, Y_RFEED - 0.6, xr + 0.3, Y_RFEED)
        rect(side, "Metal1", xr + 0.55, Y_RFEED + 5.13, xr + 1.15, Y_VBIAS + 0.8)
        stack(side, "Metal1", "Metal2", xr + 0.55, Y_VBIAS, xr + 1.15, Y_VBIAS + 0.8)

    rect(side, "TopMetal2", xc + 8.3, cap_y(0) + 2.5, xc + 10.7, cap_y(CAP_ROWS - 1) + 4.5)

# vbias line to the follower block
rect(side, "Metal2", -3.0, Y_VBIAS, X_FOLLOWER + 24.0, Y_VBIAS + 0.8)

# input bus and spine
# The spine comes down from the port to the middle of the capacitor block
# and the bus joins the column fingers across the ring band there.
rect(side, "TopMetal2", 8.3, Y_BUS, (CAP_COLUMNS - 1) * CAP_PITCH + 10.7, Y_BUS + 4.0)
rect(side, "TopMetal2", X_SPINE[0], Y_BUS, X_SPINE[1], Y_TOP)

# CB GROUP
# Stacked at the row end nearest the follower. Emitters join the mid riser on
# the left, bases the cbb riser beside it, and the collector straps go up to
# TopMetal2 and join on the right.
for y in Y_CB:
    device(side, "npn13G2", X_CB, y, mirror=True, Nx=8)
    rect(side, "Metal2", X_CB - 4.0, y - 0.785, X_CB - 0.925, y + 0.77)
    stack(side, "Metal2", "Metal3", X_CB - 4.0, y - 0.785, X_CB - 3.0, y + 0.77)
    rect(side, "Metal1", X_CB - 2.2, y + 1.02, X_CB - 0.975, y + 1.26)
    rect(side, "Metal1", X_CB - 0.925, y - 2.4, X_CB + 13.875, y - 1.01)
    for tap in (0.5, 6.475, 12.45):
        stack(side, "Metal1", "TopMetal2", X_CB + tap - 1.0, y - 4.4, X_CB + tap + 1.0, y - 2.4)
    rect(side, "TopMetal2", X_CB - 0.5, y - 4.4, X_CB + 13.875, y - 2.4)
rect(side, "Metal3", X_CB - 4.0, Y_ROWS[0] - 2.9, X_CB - 3.0, Y_CB[-1] + 0.77)
rect(side, "TopMetal2", X_CB + 11.0, Y_CB[0] - 4.4, X_CB + 13.875, Y_CB[-1] - 2.4)

# cbb riser and rail to the stopper
rect(side, "Metal1", X_CB - 2.2, Y_CB[0] + 1.02, X_CB - 1.5, Y_CB[-1] + 2.7)
rect(side, "Metal1", X_CB - 2.2, Y_CB[-1] + 2.0, X_FOLLOWER + 25.87, Y_CB[-1] + 2.7)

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
rect(follower, "Metal1", -25.87, -RAIL, -25.4, RAIL)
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
sheet.port("TopMetal2", "inp", X_SPINE[0], Y_TOP - 2.0, X_SPINE[1], Y_TOP)
sheet.port("TopMetal2", "inn", X_SPINE[0], -Y_TOP, X_SPINE[1], -Y_TOP + 2.0)
Y_OUT = Y_CB[-1] - 4.4, Y_CB[-1] - 2.4
sheet.port("TopMetal2", "outp", X_CB + 13.875, Y_OUT[0], X_CB + 16.875, Y_OUT[1])
sheet.port("TopMetal2", "outn", X_CB + 13.875, -Y_OUT[1], X_CB + 16.875, -Y_OUT[0])
sheet.port("TopMetal2", "ve_p", -3.0, GAP, X_RIGHT + 3.0, GAP + 2.0)
sheet.port("TopMetal2", "ve_n", -3.0, -GAP - 2.0, X_RIGHT + 3.0, -GAP)
mirrored("vbias", "TopMetal1", -101.0, -36.0, -92.0, -34.0)
mirrored("vcc", "Metal1", -96.0, 6.5, -92.0, 8.0)
mirrored("vcasc", "Metal3", -45.925, 1.5, -43.9, 3.5)
mirrored("cb", "Metal1", -30.5, -1.0, -26.63, 1.0)
mirrored("gnd", "Metal1", -100.0, -2.0, -98.0, 2.0)

sheet.write(sys.argv[1])
