"""Layout of the shunt-feedback TIA, netlist/tia.sp, drawn with gdstk."""

import sys

from draw import (CAPM, HEAD, IMPLANT, LI, LICON, LVT_MARGIN, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY,
                  POLY_RES, PSDM, RPM, VIA3, Device, begin, label, rect, square, strap, tap_strip, track, via, via2,
                  write)

RF_LENGTH = 26  # res_high_po body between the heads, um, as xrf's l
RF_WIDTH = 1.41

begin("tia")

# FLOORPLAN
# Rf runs up the left side, out head at the bottom and in head at the top, with the MIM beside the in
# head. The inverter and footer sit bottom right: vss rail, the two nfets side by side, the channel with
# out and gate, the pfet, vdd rail. out climbs to the MIM's top plate on metal4, away from the resistor,
# and in comes down on metal3 to a port beside gate, so that the level above joins them in a short step.
RF_X = 0.0
RF_Y = -0.13  # bottom of the out head
LINE_X = 1.8  # out from the Rf head to the channel and on to the MIM
IN_X, IN_Y = 2.6, 8.2  # in from the MIM's bottom plate down to its port beside gate
VSS_Y = 0.0
FOOT_Y = 0.85
N_BOTTOM = 1.5
P_BOTTOM = 8.4
OUT_Y = 7.3
P_X = 3.2
CENTRE = P_X + 2.04  # the pfet's middle drain strip, over the nfet's drain
CAP_X = 4.0
CAP_HALF = 1.0


# FEEDBACK RESISTOR
# The kit's res_high_po as its Magic generator draws it: 0.19 x 2.0 licon slots in each head, which
# reach the body's edge; Magic extracts l as the body plus 0.16, that is the drawn poly_rs length.
def resistor(x, y, length, width):
    top = y + 2 * HEAD + length
    half = width / 2
    rect(POLY, x - half, y, x + half, top)
    rect(POLY_RES, x - half, y + HEAD, x + half, y + HEAD + length)
    rect(RPM, x - half - 0.2, y - 0.2, x + half + 0.2, top + 0.2)
    rect(PSDM, x - half - 0.11, y - 0.11, x + half + 0.11, top + 0.11)
    rect(NPC, x - half - 0.095, y - 0.095, x + half + 0.095, top + 0.095)
    heads = []
    for start, sign in ((y, 1), (top, -1)):
        inner = start + sign * HEAD
        for slot in (-1, 1):
            rect(LICON, x + slot * 0.26, start + sign * 0.08, x + slot * 0.45, inner)
        rect(LI, x - half, start, x + half, inner + sign * 0.08)
        for row in range(6):
            for column in (-0.54, -0.18, 0.18, 0.54):
                square(MCON, x + column, start + sign * (0.18 + 0.36 * row), 0.085)
        rect(MET1, x - 0.655, start + sign * 0.03, x + 0.655, inner + sign * 0.055)
        heads.append(start + sign * HEAD / 2)
    return heads


out_head, in_head = resistor(RF_X, RF_Y, RF_LENGTH, RF_WIDTH)
CAP_Y = in_head - 0.4  # MIM centre, beside the in head


def via3(x, y):
    square(VIA3, x, y, 0.1)
    square(MET3, x, y, 0.19)
    square(MET4, x, y, 0.17)


# INVERTER NFET AND FOOTER
# xn's drain strip sits under the pfet's middle drain strip, so one strap joins them across the channel.
# Its gate pads are shifted out to the pfet's pad columns, clear of that strap.
xn = Device(CENTRE - 0.58, N_BOTTOM, 4.5, 0.15, None, ["gate"] * 2, [(0, (0, 1), 1, -0.2), (2, (0, 1), 1, 0.2)])
xfoot = Device(xn.outer + 1.0, N_BOTTOM, 5.0, 0.15, None, ["en"] * 8, [(j, tuple(range(8)), 1) for j in (1, 3, 5, 7)])
rect(NSDM, xn.inner - IMPLANT, N_BOTTOM - IMPLANT, xfoot.outer + IMPLANT, xfoot.top + IMPLANT)
rect(LVTN, xn.inner - LVT_MARGIN, xn.bottom - LVT_MARGIN, xn.outer + LVT_MARGIN, xn.top + LVT_MARGIN)

# foot: sources of xn and drains of xfoot on one metal2 track under the nfets
for x in (xn.xs[0], xn.xs[2]) + tuple(xfoot.xs[1::2]):
    strap(x, FOOT_Y, N_BOTTOM + 1.0)
    via(x, FOOT_Y)
track(FOOT_Y, xn.xs[0], xfoot.xs[7])
for x in xfoot.xs[0::2]:
    strap(x, VSS_Y, N_BOTTOM + 1.0)
en_y = xfoot.pads[1][1]
rect(MET1, xfoot.xs[1] - 0.13, en_y - 0.145, xfoot.xs[7] + 0.13, en_y + 0.145)

# INVERTER PFET
xp = Device(P_X, P_BOTTOM, 4.0, 0.35, None, ["gate"] * 6, [(j, tuple(range(6)), -1) for j in (2, 4)])
rect(PSDM, xp.inner - IMPLANT, xp.bottom - IMPLANT, xp.outer + IMPLANT, xp.top + IMPLANT)
rect(LVTN, xp.inner - LVT_MARGIN, xp.bottom - LVT_MARGIN, xp.outer + LVT_MARGIN, xp.top + LVT_MARGIN)
VDD_Y = xp.top + 0.5 + 0.205
for x in xp.xs[0::2]:
    strap(x, xp.top - 1.0, VDD_Y)

# gate: the pfet's and the nfet's pads joined straight across the channel
for j in (2, 4):
    pad_x, pad_y = xp.pads[j]
    strap(pad_x, xn.pads[0 if j == 2 else 2][1], pad_y)

# out: three pfet drains and the nfet drain on one metal2 track
for x in (xp.xs[1], xp.xs[5]):
    strap(x, OUT_Y, P_BOTTOM + 1.0)
strap(CENTRE, xn.top - 1.0, P_BOTTOM + 1.0)
for x in xp.xs[1::2]:
    via(x, OUT_Y)
track(OUT_Y, LINE_X, xp.xs[5])

# RAILS
tap_strip(xp.inner, xp.outer, VDD_Y - 0.205, VDD_Y + 0.205, NSDM)
rect(NWELL, xp.inner - 0.18, P_BOTTOM - 0.18, xp.outer + 0.18, VDD_Y + 0.205 + 0.18)
tap_strip(xn.inner, xfoot.outer, VSS_Y - 0.205, VSS_Y + 0.205, PSDM)

# OUT TO RF AND CF
via(RF_X, out_head)
track(out_head, RF_X, LINE_X)
rect(MET2, LINE_X - 0.15, out_head, LINE_X + 0.15, OUT_Y)
via2(LINE_X, OUT_Y)
rect(MET3, LINE_X - 0.17, OUT_Y, LINE_X + 0.17, OUT_Y + 0.45)
via3(LINE_X, OUT_Y + 0.45)
rect(MET4, LINE_X - 0.2, OUT_Y + 0.45, LINE_X + 0.2, CAP_Y + 0.2)
rect(MET4, LINE_X - 0.2, CAP_Y - 0.2, CAP_X, CAP_Y + 0.2)

# MIM
# Top plate (capm, through via3 to metal4) on out, bottom plate (metal3) on in, reached from the in head.
rect(CAPM, CAP_X - CAP_HALF, CAP_Y - CAP_HALF, CAP_X + CAP_HALF, CAP_Y + CAP_HALF)
for dx in (-0.5, 0, 0.5):
    for dy in (-0.5, 0, 0.5):
        square(VIA3, CAP_X + dx, CAP_Y + dy, 0.1)
square(MET4, CAP_X, CAP_Y, 0.7)
via(RF_X, in_head - 0.4)
via2(RF_X, in_head + 0.4)
rect(MET2, RF_X - 0.16, in_head - 0.4, RF_X + 0.16, in_head + 0.4)
rect(MET3, RF_X - 0.25, CAP_Y - CAP_HALF - 0.2, CAP_X + CAP_HALF + 0.2, CAP_Y + CAP_HALF + 0.2)

# IN TO ITS PORT
rect(MET3, IN_X - 0.15, IN_Y + 0.4, IN_X + 0.15, CAP_Y)
via2(IN_X, IN_Y + 0.4)
via(IN_X, IN_Y)
rect(MET2, IN_X - 0.16, IN_Y, IN_X + 0.16, IN_Y + 0.4)

# LABELS
for text, x, y in (
    ("in", IN_X, IN_Y),
    ("gate", xp.pads[2][0], (OUT_Y + P_BOTTOM - 0.4) / 2),
    ("out", CENTRE, (xn.top + OUT_Y) / 2),
    ("en", xfoot.xs[4], en_y),
    ("vdd", CENTRE, VDD_Y),
    ("vss", CENTRE, VSS_Y),
):
    label(text, MET1, x, y)

write(sys.argv[1])
