import math
import sys

from kit import LAYERS, Sheet, pya

# GRID (um)
PITCH = 19.0            # unit pitch along a row
UNITS = 24              # units a side
CB_DEVICES = 3
CB_PITCH = 21.0
Y_CB = 11.5             # CB emitters
Y_CE = 23.5             # CE emitters
Y_CAP = 37.5            # lower plate edge of the input capacitors
X_EDGE = -101.0
X_RIGHT = UNITS * PITCH + 6.0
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


# UNIT
# Side p is drawn with y growing away from the centre line; its devices are
# mirrored so that collectors face the centre and bases face the capacitors.
unit = layout.create_cell("aux_unit")
device(unit, "npn13G2", 0, Y_CE, mirror=True, Nx=1)

# collector down to the mid bar
rect(unit, "Metal1", -0.925, 16.3, 0.925, Y_CE - 1.01)
stack(unit, "Metal1", "Metal3", -0.925, 16.3, 0.925, 18.7)

# emitter up to the ve strip
stack(unit, "Metal2", "Metal3", -0.925, Y_CE - 0.77, 0.925, Y_CE + 0.785)
stack(unit, "Metal3", "TopMetal2", -2.2, Y_CE - 2.0, 2.2, Y_CE + 2.0)

# base, feed and capacitor
rect(unit, "Metal1", -0.3, Y_CE + 1.02, 0.3, Y_CE + 4.0)
stack(unit, "Metal1", "TopMetal1", -1.0, Y_CE + 4.0, 1.0, Y_CE + 6.0)
device(unit, "rppd", 1.4, Y_CE + 5.25, rotation=270, w="0.5u", l="5u", b=0)
rect(unit, "Metal1", 6.45, Y_CE + 4.77, 6.9, Y_CE + 7.5)
stack(unit, "Metal1", "Metal2", 6.45, Y_CE + 6.5, 6.9, Y_CE + 7.5)
rect(unit, "TopMetal1", -1.0, Y_CE + 5.0, 1.0, Y_CAP - 5.0)
device(unit, "rfcmim", 3.5, Y_CAP, rotation=90, w="7u", l="7u", wfeed="2u")
rect(unit, "Metal5", -1.0, Y_CAP + 12.0, 1.0, Y_CAP + 13.5)

# guard ring bridge to the next unit
rect(unit, "Metal1", 9.0, Y_CAP - 5.6, PITCH - 9.0, Y_CAP - 3.6)

# DUMMY
# An npn13G2 with all terminals on gnd, dropped by LVS, keeps the row ends alike.
dummy = layout.create_cell("aux_dummy")
device(dummy, "npn13G2", 0, Y_CE, mirror=True, Nx=1)
rect(dummy, "Metal1", -0.975, Y_CE - 1.25, 0.975, Y_CE + 1.26)
rect(dummy, "Metal1", -0.3, Y_CE + 1.0, 0.3, Y_CAP - 4.0)

# SIDE
side = layout.create_cell("aux_side")
for i in range(UNITS):
    side.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(i * PITCH, 0)))
for x in (-PITCH, UNITS * PITCH):
    side.insert(pya.DCellInstArray(dummy.cell_index(), pya.DTrans(x, 0)))

# gnd strip through the guard rings to both dummies and the follower block
rect(side, "Metal1", -28.5, Y_CAP - 5.6, -9.0, Y_CAP - 3.6)
rect(side, "Metal1", (UNITS - 1) * PITCH + 9.0, Y_CAP - 5.6, UNITS * PITCH + 0.3, Y_CAP - 3.6)

# mid bar, vbias rail and input bus
rect(side, "Metal3", -1.0, 16.0, (UNITS - 1) * PITCH + 1.0, 19.0)
rect(side, "Metal2", -24.0, Y_CE + 6.5, (UNITS - 1) * PITCH + 7.0, Y_CE + 7.5)
rect(side, "Metal5", -1.0, Y_CAP + 13.0, X_RIGHT, Y_CAP + 16.0)

# CB group
# The three devices sit together under the first units, next to the stopper
# and the output port: the output bar is the most sensitive wire of the core,
# while the mid bar is a low-impedance node and may run the length of the row.
for k in range(CB_DEVICES):
    x = k * CB_PITCH - 6.475
    device(side, "npn13G2", x, Y_CB, mirror=True, Nx=8)
    rect(side, "Metal1", x - 0.925, Y_CB - 3.8, x + 13.875, Y_CB - 1.02)
    stack(side, "Metal1", "Metal3", x - 0.925, Y_CB - 3.8, x + 13.875, Y_CB - 1.8)
    stack(side, "Metal3", "TopMetal2", x + 2.475 - 2.5, Y_CB - 3.8, x + 2.475 + 2.5, Y_CB - 1.8)
    stack(side, "Metal3", "TopMetal2", x + 10.475 - 2.5, Y_CB - 3.8, x + 10.475 + 2.5, Y_CB - 1.8)
    stack(side, "Metal2", "Metal3", x - 0.925, Y_CB - 0.77, x + 13.875, Y_CB + 0.785)
    rect(side, "Metal3", x - 0.925, Y_CB - 0.77, x + 13.875, 16.0)
last = x + 13.925

# cbb rail along the CB bases to the stopper
rect(side, "Metal1", -25.87, Y_CB + 1.02, last, Y_CB + 2.6)

# output bar
rect(side, "TopMetal2", X_EDGE + 3.0, Y_CB - 3.8, x + 12.975, Y_CB - 1.8)

# TOP: SIDE P AND ITS MIRROR
top = sheet.top
top.insert(pya.DCellInstArray(side.cell_index(), pya.DTrans(0, 0)))
top.insert(pya.DCellInstArray(side.cell_index(), pya.DTrans(pya.DTrans.M0, 0, 0)))

# vbias rails join left of the rows
rect(top, "Metal2", -24.0, -Y_CE - 7.5, -23.0, Y_CE + 7.5)

# cascode base stopper between both cbb rails and cb
device(top, "rppd", -26.0, -10.0, rotation=90, w="20u", l="0.5u", b=0)
rect(top, "Metal1", -25.87, -Y_CB - 2.6, -25.4, Y_CB + 2.6)
rect(top, "Metal1", -30.5, -1.0, -26.63, 1.0)
rect(top, "Metal1", -26.93, -9.98, -26.63, 9.98)

# FOLLOWER
device(top, "npn13G2", -45.0, 6.0, Nx=6)

# vcasc to the pull-down and both capacitors
# The vcasc and cb ports sit 13 um apart, where the level above joins them.
stack(top, "Metal2", "Metal3", -45.925, 5.215, -34.825, 6.77)
stack(top, "Metal3", "TopMetal1", -45.925, 5.0, -34.825, 7.0)
rect(top, "Metal3", -45.925, 1.5, -43.9, 7.0)
device(top, "rppd", -36.0, 10.6, rotation=90, w="1u", l="7.5u", b=0)
rect(top, "Metal2", -36.3, 6.77, -35.5, 11.58)
stack(top, "Metal1", "Metal2", -35.87, 10.62, -35.57, 11.58)
rect(top, "Metal1", -43.93, 10.62, -43.63, 12.9)
device(top, "rfcmim", -33.5, 18.0, rotation=90, w="12u", l="12u", wfeed="5u")
rect(top, "TopMetal1", -42.0, 5.0, -37.0, 12.9)
device(top, "cmim", -88.0, 10.0, w="30u", l="30u")
rect(top, "TopMetal1", -62.0, 10.0, -37.0, 12.0)

# direct capacitor's lower plate to its guard ring
rect(top, "Metal5", -42.0, 35.0, -37.0, 38.0)
stack(top, "Metal1", "Metal5", -42.0, 36.0, -37.0, 38.0)
rect(top, "Metal1", -44.0, 35.0, -42.5, 38.0)
rect(top, "Metal1", -44.0, 35.8, -37.0, 38.0)

# damping resistor under the bypass capacitor's lower plate
device(top, "rppd", -88.0, 44.5, w="40u", l="0.5u", b=0)
rect(top, "Metal5", -80.0, 40.0, -66.0, 44.37)
stack(top, "Metal1", "Metal5", -80.0, 41.6, -66.0, 44.37)

# vcc and casc_ref
device(top, "rppd", -53.0, 5.0, w="2u", l="1u", b=0)
rect(top, "Metal1", -52.98, 6.13, -51.02, 7.46)
rect(top, "Metal1", -53.0, 7.02, -45.5, 7.46)
rect(top, "Metal1", -92.0, 6.5, -51.02, 8.0)
rect(top, "Metal1", -52.98, 4.57, -45.5, 4.98)
rect(top, "Metal1", -36.0, 3.0, -35.2, 4.98)
stack(top, "Metal1", "Metal2", -36.0, 3.0, -35.2, 4.0)
rect(top, "Metal2", -36.0, -12.0, -35.2, 4.0)
device(top, "rppd", -36.0, -5.0, rotation=90, w="0.5u", l="60u", b=0)
stack(top, "Metal1", "Metal2", -35.87, -4.98, -35.57, -4.52)
device(top, "cmim", -60.0, -20.0, w="10u", l="10u")
rect(top, "TopMetal1", -53.0, -12.0, -35.0, -10.0)
stack(top, "Metal2", "TopMetal1", -37.5, -12.0, -35.0, -10.0)

# VBIAS BYPASS
device(top, "cmim", -90.0, -45.0, w="20u", l="20u")
rect(top, "Metal2", -68.5, -Y_CE - 7.5, -23.0, -Y_CE - 6.5)
rect(top, "TopMetal1", -74.0, -31.0, -66.0, -29.0)
stack(top, "Metal2", "TopMetal1", -68.5, -31.0, -66.0, -29.0)

# GND
rect(top, "Metal1", -100.0, -49.0, -98.0, 47.0)
rect(top, "Metal1", -100.0, 46.0, -29.0, 47.0)
rect(top, "Metal1", -88.0, 45.13, -48.0, 47.0)
rect(top, "Metal1", -31.0, 34.0, -29.0, 47.0)
rect(top, "Metal1", -100.0, -49.0, -62.0, -47.0)
rect(top, "Metal1", -64.0, -Y_CAP + 3.6, -62.0, -47.0)
rect(top, "Metal1", -64.0, -Y_CAP + 3.6, -28.5, -Y_CAP + 5.6)
rect(top, "Metal1", -98.0, -4.98, -96.13, -4.52)
rect(top, "Metal5", -65.0, -16.0, -60.0, -14.0)
stack(top, "Metal1", "Metal5", -67.0, -16.0, -63.0, -14.0)
rect(top, "Metal1", -98.0, -16.0, -63.0, -14.0)
rect(top, "Metal5", -88.0, -48.5, -84.0, -45.0)
stack(top, "Metal1", "Metal5", -88.0, -49.0, -84.0, -47.0)
for y in (-40.0, -20.0, 0.0, 20.0, 40.0):
    device(top, "ptap1", -99.5, y - 0.5, w="1u", l="1u")

# EMITTER PLATES
# Right of the CB group each ve strip widens to 1 um from the centre line, so
# that the level above joins ve_p and ve_n across a 2 um gap.
rect(top, "TopMetal2", 56.0, 1.0, (UNITS - 1) * PITCH + 3.0, Y_CE + 3.0)
rect(top, "TopMetal2", 56.0, -Y_CE - 3.0, (UNITS - 1) * PITCH + 3.0, -1.0)

# PORTS
sheet.port("Metal5", "inp", X_RIGHT - 3.0, Y_CAP + 13.0, X_RIGHT, Y_CAP + 16.0)
sheet.port("Metal5", "inn", X_RIGHT - 3.0, -Y_CAP - 16.0, X_RIGHT, -Y_CAP - 13.0)
sheet.port("TopMetal2", "outp", X_EDGE, Y_CB - 3.8, X_EDGE + 3.0, Y_CB - 1.8)
sheet.port("TopMetal2", "outn", X_EDGE, -Y_CB + 1.8, X_EDGE + 3.0, -Y_CB + 3.8)
sheet.port("TopMetal2", "ve_p", -3.0, Y_CE - 3.0, (UNITS - 1) * PITCH + 3.0, Y_CE + 3.0)
sheet.port("TopMetal2", "ve_n", -3.0, -Y_CE - 3.0, (UNITS - 1) * PITCH + 3.0, -Y_CE + 3.0)
rect(top, "TopMetal1", -92.0, -36.0, -86.0, -34.0)
sheet.port("TopMetal1", "vbias", X_EDGE, -36.0, -92.0, -34.0)
sheet.port("Metal1", "vcc", -96.0, 6.5, -92.0, 8.0)
sheet.port("Metal3", "vcasc", -45.925, 1.5, -43.9, 3.5)
sheet.port("Metal1", "cb", -30.5, -1.0, -26.63, 1.0)
sheet.port("Metal1", "gnd", -100.0, -2.0, -98.0, 2.0)

sheet.write(sys.argv[1])
