import sys

from kit import Sheet, pya

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

NX = 8
FINGER = 1.85                  # emitter pitch of npn13G2
STRAP = 1.0                    # mid-node strap a finger
PITCH = 20.3                   # between the two devices of a group
FIRST = 7.35                   # origin of the inner device of a group
ROW_CB = 7.6                   # CB row above the CE row
TOP = 12.0
BOTTOM = -28.2
BUS = (BOTTOM, -26.6)          # ground bus along the bottom edge
LAST = FIRST + PITCH + 13.875  # outer end of the emitter bars

# Lines on Metal4 over the emitter straps, which are RF ground
LINE_VCC = (-2.9, -2.1)
LINE_REF = (-1.5, -0.7)
LINE_BIAS = (-0.1, 0.7)


def snap(value):
    return round(value / 0.005) * 0.005


class Core(Sheet):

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


class Half:
    """One side of the RF path, in u (outward from the centre line) and y.

    Side n is drawn at x = u and side p as its mirror image at x = -u.
    """

    def __init__(self, core, sign):
        self.core, self.sign = core, sign

    def x(self, u):
        return self.sign * u

    def rect(self, layer, u1, y1, u2, y2):
        self.core.rect(layer, self.x(u1), y1, self.x(u2), y2)

    def stack(self, lower, upper, u1, y1, u2, y2):
        self.core.stack(lower, upper, self.x(u1), y1, self.x(u2), y2)

    def cuts(self, cut, u1, y1, u2, y2):
        self.core.cuts(cut, self.x(u1), y1, self.x(u2), y2)

    def port(self, layer, name, u1, y1, u2, y2):
        self.core.port(layer, name, self.x(u1), y1, self.x(u2), y2)

    def place(self, device, u, y, **params):
        trans = pya.DCplxTrans(1, 0, False, u, y)
        if self.sign < 0:
            trans = pya.DCplxTrans(1, 180, True, 0, 0) * trans
        self.core.place(device, trans.disp.x, trans.disp.y,
                        rotation=trans.angle, mirror=trans.is_mirror(), **params)


def rf_side(core, sign, name):
    half = Half(core, sign)
    inner, outer = FIRST, FIRST + PITCH

    # CE AND CB GROUPS
    for origin in (inner, outer):
        half.place("npn13G2", origin, 0, Nx=NX)
        half.place("npn13G2", origin, ROW_CB, Nx=NX)

    # EMITTER STRAP TO THE CENTRE
    half.rect("Metal2", 1.7, -0.785, LAST, 0.77)
    half.rect("Metal2", 1.7, -3.0, 6.1, 0.77)
    half.rect("Metal3", 1.7, -3.0, LAST, 0.4)
    half.cuts("Via2", 1.7, -0.785, LAST, 0.4)
    half.cuts("Via2", 1.7, -3.0, 6.1, -0.785)
    half.port("Metal3", "ve_" + name, 1.7, -3.0, 4.0, 0.4)

    # MID NODE AND OUTPUT
    # Each collector bar is tapped by one via a finger and the mid node runs as
    # one strap a finger, so little metal faces the emitter bars, the CB bases
    # and the output. Full sheets here cost the carrier 3 dB of Psat at slow_hot.
    for origin in (inner, outer):
        for finger in range(NX):
            x = origin + FINGER * finger
            half.rect("Metal2", x - 0.2, 1.045, x + 0.2, 1.435)
            half.cuts("Via1", x - 0.2, 1.045, x + 0.2, 1.435)
            half.rect("Metal2", x - STRAP / 2, 1.045, x + STRAP / 2, ROW_CB - 0.385)
            half.rect("Metal2", x - 0.2, ROW_CB + 1.045, x + 0.2, ROW_CB + 1.435)
            half.cuts("Via1", x - 0.2, ROW_CB + 1.045, x + 0.2, ROW_CB + 1.435)
            half.cuts("Via2", x - 0.2, ROW_CB + 1.045, x + 0.2, ROW_CB + 1.435)
    half.rect("Metal2", inner + FINGER * (NX - 1), 2.5, outer, 3.5)
    half.rect("Metal3", inner - 0.925, ROW_CB + 1.045, LAST, TOP)
    half.port("Metal3", "out" + name, inner - 0.925, TOP - 1.0, LAST, TOP)

    # CB BASES, JOINED ACROSS THE CENTRE
    half.rect("Metal1", 0, ROW_CB - 2.5, LAST + 0.05, ROW_CB - 1.02)

    # CE BASES
    half.rect("Metal1", 5.0, -2.5, LAST + 0.05, -1.02)

    # BASE FEED AND SENSE
    half.place("rppd", 5.0, -15.5, w="0.5u", l="10u", b=0)         # Rsense
    half.rect("Metal1", 5.0, -5.37, 5.5, -1.02)
    half.rect("Metal1", 0.9, -16.26, 5.5, -16.02)
    half.rect("Metal1", 5.0, -16.26, 5.5, -15.63)
    half.place("rppd", 6.4, -5.0, w="1u", l="0.5u", b=0)           # Rfeed
    half.rect("Metal1", 6.4, -4.37, 7.4, -1.02)
    half.cuts("Via1", 6.42, -5.43, 7.38, -5.13)
    half.rect("Metal2", 0, -5.6, 7.4, -5.0)

    # INPUT NETWORK
    stab, stab_y = 14.0, -21.6
    half.place("rfcmim", stab, stab_y, w="9.5u", l="9.5u", wfeed="5u")      # Cstab
    half.rect("TopMetal1", stab - 5.6, -19.35, stab - 3.6, -4.3)
    half.stack("Metal1", "TopMetal1", stab - 5.6, -6.1, stab - 3.6, -4.3)
    half.rect("Metal1", stab - 5.6, -6.1, stab - 3.6, -1.02)

    half.place("rppd", 29.8, -14.03, w="4u", l="9u", b=0)          # Rstab
    half.rect("Metal1", 30.0, -4.9, 33.6, -1.02)
    half.rect("Metal1", 30.3, -15.2, 33.3, -14.16)
    half.stack("Metal1", "Metal5", 30.3, -15.2, 33.3, -14.3)

    cin = 40.1
    half.place("rfcmim", cin, stab_y, w="10.5u", l="10.5u", wfeed="5u")     # Cin
    half.rect("Metal5", stab + 13.1, -19.35, cin - 3.6, -13.85)
    half.cuts("TopVia1", cin - 5.6, -18.85, cin - 3.6, -13.85)
    half.rect("Metal5", cin + 14.1, BOTTOM, cin + 16.1, -13.85)
    half.port("Metal5", "in" + name, cin + 14.1, BOTTOM, cin + 16.1, BOTTOM + 1.5)


def centre(core):
    # BIAS DROPS THROUGH THE GAP BETWEEN THE EMITTER STRAPS
    core.stack("Metal1", "Metal4", -0.3, LINE_VCC[0], 0.3, LINE_VCC[1])
    core.rect("Metal1", -0.3, -6.2, 0.3, LINE_VCC[1])
    core.stack("Metal3", "Metal4", -1.2, LINE_REF[0], -0.6, LINE_REF[1])
    core.rect("Metal3", -1.2, -11.2, -0.6, LINE_REF[1])
    core.stack("Metal1", "Metal3", -1.2, -11.2, -0.6, -10.6)
    core.stack("Metal2", "Metal4", 0.6, LINE_BIAS[0], 1.2, LINE_BIAS[1])
    core.rect("Metal2", 0.6, -5.6, 1.2, LINE_BIAS[1])

    # QBUFFER OVER QREF
    core.place("npn13G2", 0, -7.4, Nx=1)                           # Qbuffer
    core.rect("Metal2", -0.5, -6.63, 0.5, -5.0)
    core.place("npn13G2", 0, -15.0, Nx=1)                          # Qref
    core.rect("Metal1", -0.9, -13.75, 0.9, -8.66)
    core.rect("Metal2", -0.9, BUS[0] + 0.2, -0.1, -14.23)
    core.cuts("Via1", -0.9, BUS[0] + 0.2, -0.1, BUS[1] - 0.2)

    # CSENSE
    core.place("cmim", -2.5, -25.5, w="5u", l="5u")
    core.rect("TopMetal1", 0.6, -21.0, 2.48, -17.5)
    core.rect("Metal5", 0.6, -19.6, 2.48, -17.6)
    core.cuts("TopVia1", 0.6, -19.6, 2.48, -17.5)
    core.stack("Metal1", "Metal5", 1.0, -19.3, 2.1, -17.9)
    core.rect("Metal1", 1.0, -19.3, 2.1, -16.02)
    core.stack("Metal2", "Metal5", -0.9, -24.0, -0.1, -22.0)

    core.ptap(2.5, BUS[0] + 0.2)
    core.port("Metal1", "gnd", -3.0, BUS[0], -1.5, BUS[1])


def mirror_bias(core):
    # CREF OVER THE BLOCK
    # Its bottom plate is gnd, so it shields the bias parts drawn under it.
    right = -58.6
    core.place("cmim", right - 88.5, -26.6, w="88.5u", l="38u")     # Cref
    core.stack("Metal1", "Metal5", right - 88.0, -27.1, right - 1.0, -26.7)
    core.rect("TopMetal1", right - 1.0, -2.0, -55.0, 0.0)
    core.rect("Metal5", -57.7, -2.0, -55.0, 0.0)
    core.cuts("TopVia1", -57.7, -2.0, -55.0, 0.0)
    core.stack("Metal4", "Metal5", -57.5, LINE_REF[0], -55.2, LINE_REF[1])

    # QSHUNT AND THE REFERENCE RESISTOR
    core.place("npn13G2", -64.0, -12.5, Nx=1)                      # Qshunt
    core.stack("Metal1", "Metal4", -64.5, LINE_REF[0], -63.5, LINE_REF[1])
    core.rect("Metal1", -64.3, -11.25, -63.7, LINE_REF[0])
    core.rect("Metal2", -64.6, -27.1, -63.4, -11.73)
    core.place("rhigh", -72.0, -11.0, w="3u", l="1.1u", b=0)       # Rref_high
    core.rect("Metal1", -70.0, -11.49, -64.9, -11.15)
    core.rect("Metal1", -71.5, -9.75, -70.5, -7.63)
    core.place("rppd", -72.0, -7.5, w="2u", l="3.5u", b=0)         # Rref_ppd
    core.rect("Metal1", -71.5, -3.87, -70.5, LINE_VCC[1])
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
    # RSTOP AT THE END OF THE CB BASE LINE
    core.place("rppd", 45.0, 9.0, w="20u", l="0.5u", b=0)          # Rstop
    core.rect("Metal1", LAST, ROW_CB - 2.5, 46.0, ROW_CB - 1.02)
    core.rect("Metal1", 45.0, ROW_CB - 2.5, 46.0, 8.87)
    core.rect("Metal1", 63.0, 9.63, 64.98, TOP - 0.2)
    core.port("Metal1", "cb", 63.0, TOP - 1.2, 64.98, TOP - 0.2)

    # FOLLOWER
    core.place("npn13G2", 71.0, 8.0, Nx=6)                         # Qcasc
    core.rect("Metal2", 59.0, 7.215, 70.1, 8.77)
    core.rect("Metal2", 65.5, 7.215, 67.5, TOP - 0.2)
    core.port("Metal2", "vcasc", 65.5, TOP - 1.2, 67.5, TOP - 0.2)

    # VCC LINE UP TO THE FOLLOWER
    core.rect("Metal4", 84.0, LINE_VCC[0], 85.0, 11.6)
    core.stack("Metal1", "Metal4", 84.0, 9.0, 85.0, 11.6)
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
    core.place("rppd", 59.0, -20.0, w="1u", l="7.5u", b=0)         # Rcasc_pull
    core.rect("Metal1", 59.0, BUS[1] - 0.1, 60.0, -20.13)
    core.rect("Metal1", 59.0, -12.37, 60.0, -11.6)
    core.cuts("Via1", 59.0, -12.37, 60.0, -11.6)
    core.rect("Metal2", 59.0, -12.37, 60.0, 8.77)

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
    for sign, name in ((-1, "p"), (1, "n")):
        rf_side(core, sign, name)
    centre(core)
    mirror_bias(core)
    cascode_bias(core)

    # SUPPLY AND BIAS LINES
    core.rect("Metal4", -147.7, LINE_VCC[0], 85.0, LINE_VCC[1])
    core.rect("Metal4", -64.5, LINE_REF[0], -0.6, LINE_REF[1])
    core.rect("Metal4", -110.6, LINE_BIAS[0], 1.2, LINE_BIAS[1])
    core.rect("Metal1", -147.7, BUS[0], 139.0, BUS[1])

    core.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
