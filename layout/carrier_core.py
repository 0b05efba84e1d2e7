import sys
from contextlib import contextmanager

from kit import LAYERS, PIN, TEXT, Sheet, pya

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# RF GROUPS, side p above the centre line y = 0
NX = 8
FINGER = 1.85                  # emitter pitch of npn13G2
STRAP = 1.0                    # mid-node strap a finger
PITCH = 20.3                   # between the two devices of a group
SPAN = (-0.925, PITCH + 13.875)  # emitter bars of a group
ROW_CE = 3.6
ROW_CB = 11.2
CB_LINE = 5.3                  # lower edge of the CB base line
TOP = 15.6
GAP = 1.0                      # half the gap between ve_p and ve_n
BASE_END = 34.3

# Bias blocks are drawn in their own coordinates, moved down by DROP
DROP = -8.0
CASCODE_X = -18.0
CENTRE_X = 125.0
MIRROR_X = 301.5
BUS = (-28.2, -26.6)           # ground bus along the bottom edge
LINE_VCC = (-2.9, -2.1)
LINE_REF = (-1.5, -0.7)
LINE_BIAS = (-0.1, 0.7)


def snap(value):
    return round(value / 0.005) * 0.005


class Core(Sheet):

    def __init__(self, name):
        super().__init__(name)
        self.trans = pya.DCplxTrans()

    @contextmanager
    def frame(self, trans):
        saved = self.trans
        self.trans = saved * trans
        yield
        self.trans = saved

    def box(self, x1, y1, x2, y2):
        return self.trans * pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def rect(self, layer, x1, y1, x2, y2):
        box = self.box(x1, y1, x2, y2)
        Sheet.rect(self, layer, box.left, box.bottom, box.right, box.top)

    def port(self, layer, name, x1, y1, x2, y2):
        box = self.box(x1, y1, x2, y2)
        number = LAYERS[layer][0]
        Sheet.rect(self, layer, box.left, box.bottom, box.right, box.top)
        self.top.shapes(self.layout.layer(number, PIN)).insert(box)
        self.top.shapes(self.layout.layer(number, TEXT)).insert(pya.DText(name, box.center().x, box.center().y))

    def place(self, device, x, y, rotation=0, mirror=False, **params):
        trans = self.trans * pya.DCplxTrans(1, rotation, mirror, x, y)
        return Sheet.place(self, device, trans.disp.x, trans.disp.y,
                           rotation=trans.angle, mirror=trans.is_mirror(), **params)

    def cuts(self, cut, x1, y1, x2, y2):
        size, pitch, margin = (0.42, 0.84, 0.42) if cut == "TopVia1" else (0.19, 0.48, 0.1)
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
        left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
        low = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, low + row * pitch
                self.rect(cut, x, y, x + size, y + size)

    def stack(self, lower, upper, x1, y1, x2, y2):
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            self.rect(METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            self.cuts(CUTS[level], x1, y1, x2, y2)

    def ptap(self, x, y):
        self.place("ptap1", x, y, w="1u", l="1u")


def rf_side(core, name):
    # CE AND CB GROUPS
    for origin in (0, PITCH):
        core.place("npn13G2", origin, ROW_CE, Nx=NX)
        core.place("npn13G2", origin, ROW_CB, Nx=NX)

    # EMITTER PLATE
    # The plate stops GAP short of the centre line, where the level above
    # joins ve_p and ve_n across the whole group width.
    core.rect("Metal2", SPAN[0], ROW_CE - 0.785, SPAN[1], ROW_CE + 0.77)
    for origin in (0, PITCH):
        core.cuts("Via2", origin - 0.925, ROW_CE - 0.785, origin + 13.875, ROW_CE + 0.4)
    core.port("Metal3", "ve_" + name, SPAN[0], GAP, SPAN[1], ROW_CE + 0.4)

    # MID NODE AND OUTPUT
    # Each collector bar is tapped by one via a finger and the mid node runs as
    # one strap a finger, so little metal faces the emitters, the CB bases and
    # the output.
    for origin in (0, PITCH):
        for finger in range(NX):
            x = origin + FINGER * finger
            core.rect("Metal2", x - 0.2, ROW_CE + 1.045, x + 0.2, ROW_CE + 1.435)
            core.cuts("Via1", x - 0.2, ROW_CE + 1.045, x + 0.2, ROW_CE + 1.435)
            core.rect("Metal2", x - STRAP / 2, ROW_CE + 1.045, x + STRAP / 2, ROW_CB - 0.385)
            core.rect("Metal2", x - 0.2, ROW_CB + 1.045, x + 0.2, ROW_CB + 1.435)
            core.cuts("Via1", x - 0.2, ROW_CB + 1.045, x + 0.2, ROW_CB + 1.435)
            core.cuts("Via2", x - 0.2, ROW_CB + 1.045, x + 0.2, ROW_CB + 1.435)
    core.rect("Metal2", FINGER * (NX - 1), ROW_CE + 2.5, PITCH, ROW_CE + 3.5)
    core.rect("Metal3", SPAN[0], ROW_CB + 1.045, SPAN[1], TOP)
    core.port("Metal3", "out" + name, SPAN[0], TOP - 1.0, SPAN[1], TOP)

    # BASES
    core.rect("Metal1", -0.975, CB_LINE, BASE_END, ROW_CB - 1.02)
    core.rect("Metal1", -0.975, ROW_CE - 2.2, BASE_END, ROW_CE - 1.02)

    # INPUT NETWORK
    core.place("rfcmim", -10.0, 6.5, rotation=90, w="9.5u", l="9.5u", wfeed="5u")      # Cstab
    core.rect("TopMetal1", -30.1, 0.9, -2.3, 2.9)
    core.stack("Metal1", "TopMetal1", -4.0, 0.9, -2.3, 2.9)
    core.rect("Metal1", -4.0, ROW_CE - 2.2, -0.975, ROW_CE - 1.02)
    core.place("rppd", -30.1, 4.0, w="4u", l="9u", b=0)            # Rstab
    core.stack("Metal1", "TopMetal1", -30.1, 0.9, -28.1, 2.9)
    core.rect("Metal1", -30.1, 0.9, -26.1, 3.87)
    core.rect("Metal1", -30.1, 13.13, -26.1, 14.0)
    core.stack("Metal1", "Metal5", -30.1, 13.13, -26.1, 14.0)
    core.rect("Metal5", -30.1, 13.13, -26.1, 21.6)
    core.rect("Metal5", -30.1, 19.6, -12.25, 21.6)
    core.place("rfcmim", -36.5, 11.0, rotation=180, mirror=True,
               w="10.5u", l="10.5u", wfeed="5u")                   # Cin
    core.rect("TopMetal1", -32.9, 13.75, -26.1, 18.75)
    core.cuts("TopVia1", -30.1, 14.0, -26.1, 18.75)
    core.port("Metal5", "in" + name, -52.6, 13.75, -50.6, 18.75)
    core.rect("Metal1", -45.0, 0.0, -43.0, 5.8)
    core.rect("Metal1", -24.0, 0.0, -22.0, 1.2)

    # BASE FEED AND SENSE
    core.rect("Metal1", BASE_END, ROW_CE - 2.2, 39.1, ROW_CE - 1.53)
    core.rect("Metal1", 37.2, ROW_CE - 2.2, 37.7, 4.78)
    core.place("rppd", 38.1, 2.2, w="1u", l="0.5u", b=0)           # Rfeed
    core.rect("Metal1", 38.1, 2.83, 39.1, 3.5)
    core.stack("Metal1", "Metal3", 38.1, 3.0, 39.1, 3.5)
    core.rect("Metal3", 38.1, 0.0, 39.1, 3.5)
    core.place("rppd", 47.8, 4.3, rotation=90, w="0.5u", l="10u", b=0)     # Rsense
    core.rect("Metal1", 47.93, 0.0, 48.23, 4.78)

    # CB BASE FEED, ONE RSTOP HALF A SIDE
    # The two CB base lines are tied across the centre line, so the halves are
    # in parallel and the differential base current returns between the sides.
    core.rect("Metal1", BASE_END, CB_LINE, 37.47, ROW_CB - 1.02)
    core.rect("Metal1", 34.6, 5.72, 37.47, 15.68)
    core.cuts("Via1", 34.6, ROW_CB - 2.5, 35.4, ROW_CB - 1.02)
    core.rect("Metal2", 34.6, 0.0, 35.4, ROW_CB - 1.02)
    core.place("rppd", 38.1, 5.7, rotation=90, w="10u", l="0.5u", b=0)     # Rstop
    core.rect("Metal1", 38.23, 5.72, 40.2, 15.68)
    core.cuts("Via1", 39.4, 5.72, 40.2, 15.68)
    core.stack("Metal2", "Metal3", 39.4, 5.72, 40.2, 15.68)

    # The stack to the cb plate steps over the place where side n's bias line
    # passes under the Rstop half.
    core.stack("Metal3", "Metal5", 39.4, 5.72, 40.2, 7.0)
    core.stack("Metal3", "Metal5", 39.4, 8.4, 40.2, 15.68)


def reference_device(core):
    # One reference device a side, beside that side's RF groups, so that the
    # pair averages the heat of both sides.
    core.place("npn13G2", 45.15, 8.9, Nx=1)                       # Qref1, Qref2

    # BASE TO THE SENSE RESISTORS
    core.rect("Metal1", 45.6, 0.0, 46.1, 7.88)
    core.rect("Metal1", 45.6, 0.0, 48.23, 0.5)

    # COLLECTOR TO THE REF LINE
    core.rect("Metal1", 41.2, 9.91, 46.075, 10.67)
    core.stack("Metal1", "Metal3", 41.2, 9.91, 42.0, 10.67)
    core.rect("Metal3", 41.2, 0.0, 42.0, 10.67)

    # EMITTER TO THE GROUND STRAP
    core.rect("Metal2", 46.075, 8.115, 48.0, 9.67)
    core.cuts("Via2", 47.2, 8.115, 48.0, 9.67)
    core.rect("Metal3", 47.2, 0.0, 48.0, 9.67)


def reference(core):
    with core.frame(pya.DCplxTrans()):
        reference_device(core)
    with core.frame(pya.DCplxTrans(1, 0, True, 0, 0)):
        reference_device(core)

    core.cuts("Via3", 41.2, DROP + LINE_REF[0], 42.0, DROP + LINE_REF[1])
    core.rect("Metal3", 47.2, DROP + BUS[0], 48.0, 0.0)
    core.stack("Metal1", "Metal3", 47.2, DROP + BUS[0], 48.0, DROP + BUS[1])

    # CSENSE BESIDE THE PAIR
    # The sense node stays beside the pair, so it has no line of its own to
    # load it or to couple it to vcc and casc_damp.
    core.place("cmim", 49.6, 6.6, w="2.6u", l="2.6u")
    core.rect("Metal1", 48.23, 4.32, 51.0, 4.78)
    core.stack("Metal1", "Metal5", 49.9, 4.4, 51.0, 5.6)
    core.rect("Metal5", 49.64, 4.3, 51.45, 5.7)
    core.cuts("TopVia1", 49.64, 4.3, 51.45, 5.8)
    core.rect("TopMetal1", 49.64, 4.2, 51.45, 7.5)
    core.rect("Metal5", 46.9, 8.0, 49.6, 9.5)
    core.stack("Metal3", "Metal5", 47.2, 8.0, 48.0, 9.5)

    # BASE FEEDS TO THE BIAS LINE
    core.rect("Metal3", 38.1, DROP + LINE_BIAS[0], 39.1, 0.0)
    core.cuts("Via3", 38.1, DROP + LINE_BIAS[0], 39.1, DROP + LINE_BIAS[1])

    # CB PLATE
    # One Metal5 plate over the reference pair joins both Rstop halves to cb,
    # to keep the common cascode-base run short and wide. It steps around the
    # ground tie of Csense.
    core.rect("Metal5", 38.3, -15.68, 46.5, 15.68)
    core.rect("Metal5", 46.5, -15.68, 48.0, 7.6)
    core.rect("Metal5", 46.5, 9.9, 48.0, 15.68)
    core.port("Metal5", "cb", 47.0, -0.8, 48.0, 0.8)


def centre(core):
    # BIAS DROPS
    core.stack("Metal1", "Metal4", -0.3, LINE_VCC[0], 0.3, LINE_VCC[1])
    core.rect("Metal1", -0.3, -6.2, 0.3, LINE_VCC[1])
    core.stack("Metal3", "Metal4", -1.2, LINE_REF[0], -0.6, LINE_REF[1])
    core.rect("Metal3", -1.2, -11.2, -0.6, LINE_REF[1])
    core.stack("Metal1", "Metal3", -1.2, -11.2, -0.6, -10.6)
    core.stack("Metal2", "Metal4", 0.6, LINE_BIAS[0], 1.2, LINE_BIAS[1])
    core.rect("Metal2", 0.6, -5.6, 1.2, LINE_BIAS[1])

    # QBUFFER
    core.place("npn13G2", 0, -7.4, Nx=1)                           # Qbuffer
    core.rect("Metal2", -0.5, -6.63, 0.5, -5.0)
    core.rect("Metal2", -0.5, -5.6, 1.2, -5.0)
    core.rect("Metal1", -0.9, -11.2, 0.9, -8.66)

    core.ptap(2.5, BUS[0] + 0.2)
    core.port("Metal1", "gnd", -3.0, BUS[0], -1.5, BUS[1])


def mirror_bias(core):
    # CREF OVER THE BLOCK
    # Its bottom plate is gnd, so it shields the bias parts drawn under it. It
    # is two cmim of 55 x 61 um, because the kit allows at most 5625 um2 of MIM
    # in one device.
    right = -58.6
    for left in (right - 55.0, right - 111.6):
        core.place("cmim", left, -26.6, w="55u", l="61u")           # Cref
    # The two bottom plates are one gnd plate: the shield keeps no slot, and
    # one under 0.6 um beside plates this wide would break M5.f.
    core.rect("Metal5", right - 56.2, -27.2, right - 55.4, 35.0)
    core.rect("TopMetal1", right - 58.5, -2.0, right - 53.5, 0.0)
    core.stack("Metal1", "Metal5", right - 111.1, -27.1, right - 1.0, -26.7)
    core.rect("TopMetal1", right - 1.0, -2.0, -55.0, 0.0)
    core.rect("Metal5", -57.7, -2.0, -55.0, 0.0)
    core.cuts("TopVia1", -57.7, -2.0, -55.0, 0.0)
    core.stack("Metal4", "Metal5", -57.5, LINE_REF[0], -55.2, LINE_REF[1])

    # QSHUNT AND THE REFERENCE RESISTOR
    core.place("npn13G2", -64.0, -12.5, Nx=1)                      # Qshunt
    core.stack("Metal1", "Metal4", -64.5, LINE_REF[0], -63.5, LINE_REF[1])
    core.rect("Metal1", -64.3, -11.25, -63.7, LINE_REF[0])
    core.rect("Metal2", -64.6, -27.1, -63.4, -11.73)
    core.place("rhigh", -72.0, -11.0, w="3.2u", l="1.1u", b=0)     # Rref_high
    core.rect("Metal1", -70.0, -11.49, -64.9, -11.15)
    core.rect("Metal1", -71.5, -9.75, -70.5, -7.63)
    core.place("rppd", -72.0, -7.5, w="4u", l="1u", b=0)           # Rref_ppd
    core.rect("Metal1", -71.5, -6.37, -70.5, LINE_VCC[1])
    core.stack("Metal1", "Metal4", -71.5, LINE_VCC[0], -70.5, LINE_VCC[1])

    # ENABLE SHUNT
    core.place("rhigh", -75.0, -20.0, rotation=90, w="0.5u", l="30u", b=0)   # Rshunt_pull
    core.rect("Metal1", -105.6, -19.98, -105.0, LINE_VCC[1])
    core.stack("Metal1", "Metal4", -105.6, LINE_VCC[0], -105.0, LINE_VCC[1])
    core.rect("Metal1", -74.9, -19.98, -74.5, -16.6)
    core.rect("Metal1", -77.42, -17.0, -66.0, -16.6)
    core.rect("Metal1", -66.4, -17.0, -66.0, -13.52)
    core.rect("Metal1", -66.4, -13.76, -64.9, -13.52)

    # The nmos PCell has no gate contact, so one is drawn above the gate.
    core.place("nmos", -78.0, -17.0, w="1u", l="0.13u", ng=1)      # Men
    core.rect("GatPoly", -77.76, -15.82, -77.43, -15.38)
    core.rect("Cont", -77.675, -15.68, -77.515, -15.52)
    core.rect("Metal1", -77.75, -15.75, -77.44, -15.35)
    core.cuts("Via1", -77.75, -15.75, -77.44, -15.35)
    core.rect("Metal2", -77.8, -15.75, -77.4, -15.1)
    core.rect("Metal2", -147.7, -15.6, -77.4, -15.1)
    core.port("Metal2", "en", -147.7, -15.6, -146.2, -15.1)
    core.ptap(-80.0, -17.0)
    core.rect("Metal1", -79.92, -17.0, -77.77, -16.6)
    core.rect("Metal1", -78.3, BUS[1] - 0.1, -77.77, -16.0)

    # BUFFER PULL-DOWN
    core.place("rppd", -82.0, -23.5, rotation=90, w="1u", l="28u", b=0)      # Rbuffer_pull
    core.rect("Metal1", -82.0, BUS[1] - 0.1, -81.4, -22.52)
    core.rect("Metal1", -110.6, -23.48, -110.0, LINE_BIAS[0])
    core.stack("Metal1", "Metal4", -110.6, LINE_BIAS[0], -110.0, LINE_BIAS[1])

    core.ptap(-120.0, BUS[0] + 0.2)
    core.port("Metal4", "vcc", -147.7, LINE_VCC[0], -146.2, LINE_VCC[1])


def cascode_bias(core):
    # FOLLOWER
    core.place("npn13G2", 71.0, 8.0, Nx=6)                         # Qcasc
    core.rect("Metal2", 66.5, 7.215, 70.1, 8.77)
    core.cuts("Via2", 69.7, 7.215, 81.175, 8.77)
    core.rect("Metal3", 66.5, 5.0, 83.3, 11.0)
    core.port("Metal3", "vcasc", 66.5, 7.215, 67.3, 8.77)

    # VCC UP TO THE FOLLOWER
    # The riser is on Metal3 because it crosses the ref and bias lines.
    core.rect("Metal3", 84.0, LINE_VCC[0], 85.0, 11.6)
    core.cuts("Via3", 84.0, LINE_VCC[0], 85.0, LINE_VCC[1])
    core.stack("Metal1", "Metal3", 84.0, 9.0, 85.0, 11.6)
    core.rect("Metal1", 81.0, 9.02, 84.0, 9.46)
    core.place("rppd", 86.0, 9.6, w="2u", l="1u", b=0)             # Rcasc_top
    core.rect("Metal1", 84.0, 10.73, 87.98, 11.6)
    core.rect("Metal1", 86.5, 5.0, 87.5, 9.47)
    core.rect("Metal1", 81.0, 6.74, 87.5, 6.98)

    # DIRECT RF GROUND, 220 fF
    core.place("rfcmim", 73.0, -13.6, w="12u", l="12u", wfeed="5u")  # Ccasc_direct
    core.rect("TopMetal1", 67.4, -13.24, 69.4, 8.6)
    core.stack("Metal2", "TopMetal1", 67.4, 6.4, 69.4, 8.6)
    core.stack("Metal1", "Metal5", 88.6, -10.1, 90.6, -5.1)
    core.rect("Metal2", 70.0, BUS[0] + 0.2, 72.0, -17.6)
    core.cuts("Via1", 70.0, -19.0, 72.0, -17.6)
    core.cuts("Via1", 70.0, BUS[0] + 0.2, 72.0, BUS[1] - 0.2)
    core.rect("TopMetal1", 67.4, -1.96, 95.0, 1.2)

    # DAMPED BYPASS, 1.4 pF AND 5 OHM
    core.place("cmim", 93.6, -18.6, w="30u", l="30u")              # Ccasc_bypass
    core.place("rppd", 88.0, -24.0, w="40u", l="0.5u", b=0)        # Rcasc_damp
    core.rect("Metal5", 95.0, -23.37, 122.0, -19.2)
    core.rect("Metal1", 95.0, -23.37, 122.0, -22.3)
    core.stack("Metal1", "Metal5", 95.0, -23.3, 122.0, -22.4)
    core.rect("Metal1", 88.5, BUS[1] - 0.1, 127.5, -24.13)

    # FOLLOWER PULL-DOWN
    core.place("rppd", 65.0, -18.0, rotation=90, w="1u", l="7.5u", b=0)    # Rcasc_pull
    core.rect("Metal1", 57.0, BUS[1] - 0.1, 57.6, -17.5)
    core.rect("Metal1", 65.13, -17.98, 67.1, -17.02)
    core.cuts("Via1", 66.5, -17.98, 67.1, -17.02)
    core.rect("Metal2", 66.5, -17.98, 67.1, 7.215)

    # FOLLOWER BASE DIVIDER AND FILTER
    core.place("rppd", 127.0, -21.3, rotation=90, w="0.5u", l="60u", b=0)   # Rcasc_bottom
    core.rect("Metal1", 66.3, BUS[1] - 0.1, 67.1, -20.82)
    core.rect("Metal1", 127.0, -21.28, 127.6, 5.6)
    core.cuts("Via1", 127.0, 5.0, 127.6, 5.6)
    core.rect("Metal2", 86.5, 5.0, 127.6, 5.6)
    core.cuts("Via1", 86.5, 5.0, 87.5, 5.6)
    core.place("cmim", 128.0, -6.0, w="10u", l="10u")              # Ccasc_ref
    core.rect("TopMetal1", 126.5, -9.0, 130.5, -4.0)
    core.rect("Metal5", 126.5, -9.0, 128.5, -6.9)
    core.cuts("TopVia1", 126.5, -9.0, 128.5, -6.9)
    core.stack("Metal1", "Metal5", 127.0, -8.8, 128.0, -7.2)
    core.stack("Metal1", "Metal5", 129.0, -6.5, 131.0, -5.0)
    core.rect("Metal1", 129.0, BUS[1] - 0.1, 131.0, -5.0)

    core.ptap(100.0, BUS[0] + 0.2)


def main(path):
    core = Core("carrier_core")
    with core.frame(pya.DCplxTrans()):
        rf_side(core, "p")
    with core.frame(pya.DCplxTrans(1, 0, True, 0, 0)):
        rf_side(core, "n")
    reference(core)
    with core.frame(pya.DCplxTrans(CENTRE_X, DROP)):
        centre(core)
    with core.frame(pya.DCplxTrans(MIRROR_X, DROP)):
        mirror_bias(core)
    with core.frame(pya.DCplxTrans(CASCODE_X, DROP)):
        cascode_bias(core)

    # SUPPLY, BIAS AND GROUND LINES
    with core.frame(pya.DCplxTrans(0, DROP)):
        core.rect("Metal4", CASCODE_X + 84.0, LINE_VCC[0], MIRROR_X - 70.5, LINE_VCC[1])
        core.rect("Metal4", 41.2, LINE_REF[0], MIRROR_X - 55.2, LINE_REF[1])
        core.rect("Metal4", 38.1, LINE_BIAS[0], 74.0, LINE_BIAS[1])
        core.rect("Metal4", 107.0, LINE_BIAS[0], MIRROR_X - 110.0, LINE_BIAS[1])
        core.rect("Metal1", -52.6, BUS[0], MIRROR_X - 55.0, BUS[1])
        core.rect("Metal1", -45.0, BUS[1], -43.0, -17.5)
        core.rect("Metal1", -24.0, BUS[1], -22.0, 7.0)

    # BIAS UNDER CCASC_BYPASS
    # Under the bypass the bias line drops to Metal2 below a grounded Metal3
    # strip, so that casc_damp on the plate above does not load it.
    with core.frame(pya.DCplxTrans(0, DROP)):
        core.stack("Metal2", "Metal4", 73.0, LINE_BIAS[0], 74.0, LINE_BIAS[1])
        core.rect("Metal2", 73.0, LINE_BIAS[0], 108.0, LINE_BIAS[1])
        core.stack("Metal2", "Metal4", 107.0, LINE_BIAS[0], 108.0, LINE_BIAS[1])
        core.rect("Metal3", 74.6, LINE_BIAS[0] - 0.5, 106.4, LINE_BIAS[1] + 0.5)
        core.rect("Metal3", 105.6, BUS[0], 106.4, LINE_BIAS[0] - 0.5)
        core.stack("Metal1", "Metal3", 105.6, BUS[0], 106.4, BUS[1])

    core.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
