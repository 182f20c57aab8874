"""Layout of the thyristor comparator, netlist/comparator.sp, drawn with gdstk."""

import sys

from draw import (GATE, IMPLANT, LI, LVT_MARGIN, LVTN, MET1, MET3, NSDM, NWELL, PITCH, PSDM, TAP_WIDTH, Device, begin,
                  column, implant, label, pairs, rect, strap, tap_strip, track, trunk, via, via2, write)

begin("comparator")

# FLOORPLAN
# Bands from the top: vdd rail, upper channel, clock and tail pfets, pfet pair, middle channel,
# nfet pair, clock and tail nfets, lower channel, vss rail. The thyristors, resets, output latch
# and output inverters sit beside the pairs, pfets over the middle channel and nfets under it,
# so that their nets stay in that channel. Vertical x lines on the left, mirrored on the right.
TAP_X = 5.04  # pair tap columns
TAIL_X = 5.85  # tailp and tailn trunks
INPUT_X = 6.35  # inn trunk left, inp trunk right
O1_X, O2_X = 6.85, 7.35
SIDE_X = 7.7  # side devices from here outwards
OUTER_TAP = SIDE_X + 10.1
HALF = OUTER_TAP + 0.75
# clock trunks wide apart, where nothing else is on metal3, and clear of the clkb loop
CLK_X, CLKB_X, CLKI_X = -1.85, 0.0, 1.85

VDD_Y = 0.0
T_CLKB, T_CLK = -0.8, -0.8 - PITCH
B_TOP = T_CLK - 0.5 - GATE  # top of the clock and tail pfets
B_W = 2.0
K_CB, K_CLKI, K_TAILP, K_O1P, K_O1N = (B_TOP - B_W - 0.5 - PITCH * k for k in range(5))
P_W, P_L = 2.5, 0.15
R1_TOP = K_O1N - 0.55
R1_BOT = R1_TOP - P_W
# Each row's gate stubs reach their own two tracks, so no stubs of the two rows meet. inn takes
# the track next to row 1 and inp the one next to row 2, so that both lie as near the drains;
# with inn on both outer tracks it held 0.24 fF more of o1 than inp did.
G_INN, G_INP, G_INN2, G_INP2 = (R1_BOT - GATE - 0.5 - PITCH * k for k in range(4))
R2_TOP = G_INP2 - 0.5 - GATE
R2_BOT = R2_TOP - P_W
# middle channel: pair drains and tails, then the lanes that cross the axis
L_O1P, L_O1N, L_TAILP = (R2_BOT - 0.55 - PITCH * k for k in range(3))
# Each side's own latch net takes the upper latch lane and the other side's the lower one, so
# ap and an swap lanes at the axis and see both clock lanes alike; with ap on one lane across
# the whole cell the clock coupling gave over 10 mV of offset.
X_CLKI = L_TAILP - PITCH
X_OWN = X_CLKI - 3 * PITCH
X_SWAP_AN, X_SWAP_AP = X_OWN - PITCH, X_OWN - 2 * PITCH
X_OTHER = X_OWN - 3 * PITCH
X_CLKB = X_OTHER - 3 * PITCH
L_TAILN, L_O2P, L_O2N = (X_CLKB - PITCH * k for k in range(1, 4))
N_W, N_L = 1.5, 0.5
R3_TOP = L_O2N - 0.55
R3_BOT = R3_TOP - N_W
# inp next to row 3, inn next to row 4, as in the pfet pair
H_INP, H_INN, H_INP2, H_INN2 = (R3_BOT - GATE - 0.5 - PITCH * k for k in range(4))
R4_TOP = H_INN2 - 0.5 - GATE
R4_BOT = R4_TOP - N_W
M_O2P, M_O2N, M_TAILN, M_CLKI, M_CB = (R4_BOT - 0.55 - PITCH * k for k in range(5))
H_W = 1.0
H_TOP = M_CB - 0.5
H_BOT = H_TOP - H_W
C_CLK, C_CLKB, C_CLKI = (H_BOT - GATE - 0.45 - PITCH * k for k in range(3))
VSS_Y = C_CLKI - (VDD_Y - T_CLK)  # as far from the last track as vdd is
# both swap tracks over the well, so that ap and an see the same well under their swaps
NWELL_BOTTOM = X_OTHER + PITCH / 2

# RAILS
rect(NWELL, -HALF, NWELL_BOTTOM, HALF, VDD_Y + 0.6)
tap_strip(-OUTER_TAP - TAP_WIDTH, OUTER_TAP + TAP_WIDTH, VDD_Y - 0.205, VDD_Y + 0.205, NSDM)
tap_strip(-OUTER_TAP - TAP_WIDTH, OUTER_TAP + TAP_WIDTH, VSS_Y - 0.205, VSS_Y + 0.205, PSDM)

# CLOCK AND TAIL PFETS
# xmtp (4 fingers a side), xmc4 (2 a side) and xmc2 (1 a side) share vdd strips.
strips = ["vdd", "tp", "vdd", "tp", "vdd", "ci", "vdd", "cb"]
strips = strips + strips[-2::-1]
row_b = Device(-3.16, B_TOP - B_W, B_W, 0.15, strips, ["clkb"] * 6 + ["clk"] * 2 + ["clkb"] * 6, pairs(7, 1))
implant(PSDM, [row_b])
for j, net in enumerate(strips):
    x = row_b.xs[j]
    if net == "vdd":
        strap(x, row_b.top - 0.2, VDD_Y)
    else:
        level = {"tp": K_TAILP, "ci": K_CLKI, "cb": K_CB}[net]
        strap(x, level, row_b.bottom + 0.2)
        via(x, level)
        pad_x, pad_y = row_b.pads[j]
        level = T_CLK if net == "cb" else T_CLKB
        strap(pad_x, pad_y, level)
        via(pad_x, level)
track(T_CLKB, row_b.xs[1], row_b.xs[13])
track(T_CLK, CLK_X, 0)
track(K_CLKI, row_b.xs[5], CLKI_X)
via2(CLK_X, T_CLK)
via2(CLKB_X, T_CLKB)
via2(CLKB_X, K_CB)
via2(CLKI_X, K_CLKI)

# CLOCK AND TAIL NFETS
# xmtn (4 fingers a side), xmc3 (2 a side) and xmc1 (1 a side) share vss strips.
strips = ["vss", "tn", "vss", "tn", "vss", "ci", "vss", "cb"]
strips = strips + strips[-2::-1]
gates = ["clki"] * 4 + ["clkb"] * 2 + ["clk"] * 2 + ["clkb"] * 2 + ["clki"] * 4
row_h = Device(-3.16, H_BOT, H_W, 0.15, strips, gates, pairs(7, -1))
implant(NSDM, [row_h])
for j, net in enumerate(strips):
    x = row_h.xs[j]
    if net == "vss":
        strap(x, VSS_Y, row_h.bottom + 0.2)
    else:
        level = {"tn": M_TAILN, "ci": M_CLKI, "cb": M_CB}[net]
        strap(x, row_h.top - 0.2, level)
        via(x, level)
        pad_x, pad_y = row_h.pads[j]
        level = {"cb": C_CLK, "ci": C_CLKB, "tn": C_CLKI}[net]
        strap(pad_x, level, pad_y)
        via(pad_x, level)
track(C_CLK, CLK_X, 0)
track(C_CLKB, row_h.xs[5], row_h.xs[9])
track(C_CLKI, row_h.xs[1], row_h.xs[13])
track(M_CLKI, row_h.xs[5], CLKI_X)
via2(CLK_X, C_CLK)
via2(CLKI_X, C_CLKI)
via2(CLKB_X, M_CB)
via2(CLKI_X, M_CLKI)

# CLOCK TRUNKS
# All three run on the axis over the pairs, on metal3 where nothing else is; clkb and clki
# drop to the middle channel for the resets.
trunk(CLK_X, T_CLK, C_CLK)
trunk(CLKI_X, K_CLKI, C_CLKI)
# clkb parts around the latch crossing, so that each of ap and an passes under one side of the
# loop on each lane; drawn straight, the trunk lay over the crossing and held 0.04 fF more of an.
LOOP_X = 1.15
LOOP_TOP, LOOP_BOTTOM = X_OWN + 1.5 * PITCH, X_OTHER - 1.5 * PITCH
trunk(CLKB_X, T_CLKB, LOOP_TOP)
trunk(CLKB_X, LOOP_BOTTOM, C_CLKB)
for x in (-LOOP_X, LOOP_X):
    trunk(x, LOOP_TOP, LOOP_BOTTOM)
for y in (LOOP_TOP, LOOP_BOTTOM):
    rect(MET3, -LOOP_X, y - 0.17, LOOP_X, y + 0.17)
via2(CLKB_X, C_CLKB)
via2(CLKI_X, X_CLKI)
via2(CLKB_X, X_CLKB)


def pair_row(x, y, width, length, strips, gates, side, tracks, gate_tracks):
    """One row of an input pair; straps go away from the gate side, gate stubs towards it."""
    row = Device(x, y, width, length, strips, gates, pairs(len(gates) // 2, side), end=-side)
    for j, net in enumerate(strips):
        strip_x = row.xs[j]
        level = tracks[net]
        if side > 0:
            strap(strip_x, level, row.bottom + 0.2)
        else:
            strap(strip_x, row.top - 0.2, level)
        via(strip_x, level)
        if j in row.pads:
            pad_x, pad_y = row.pads[j]
            level = gate_tracks[gates[j]]
            strap(pad_x, pad_y, level)
            via(pad_x, level)
    return row


def dummy(inner, y, width, length, side, tap_x):
    """One off finger at a row end, its strips and gate tied to the tap column."""
    direction = -1 if inner < 0 else 1
    device = Device(inner, y, width, length, ["rail", "rail"], ["rail"], [(1, (0,), side)], direction, metal=False)
    pad_x, pad_y = device.pads[1]
    edge = device.top - 0.3 if side > 0 else device.bottom + 0.3
    rect(LI, pad_x - 0.085, min(pad_y, edge), pad_x + 0.085, max(pad_y, edge))
    middle = y + width / 2
    rect(MET1, device.xs[0], middle - 0.13, tap_x, middle + 0.13)
    return device


def column_tap(x, y0, y1, layer, rail_y):
    """A vertical tap from y0 to y1 at x (inner edge), its metal1 run to the rail."""
    x0, x1 = sorted((x, x + (TAP_WIDTH if x > 0 else -TAP_WIDTH)))
    tap_strip(x0, x1, y0, y1, layer)
    strap((x0 + x1) / 2, min(y0, rail_y), max(y1, rail_y))
    rect(layer, x0 - IMPLANT, min(y0, rail_y), x1 + IMPLANT, max(y1, rail_y))


def pair_taps(y0, y1, layer, rail_y):
    for direction in (-1, 1):
        column_tap(direction * TAP_X, y0, y1, layer, rail_y)


# PFET INPUT PAIR
# xmp1 (A, o1p, gate inn) and xmp2 (B, o1n, gate inp): 16 fingers of 2.5 um each, eight a row,
# ABBA in the top row over BAAB in the bottom row, each letter four fingers.
a_then_b = ["t", "A", "t", "A", "t", "B", "t", "B", "t", "B", "t", "B", "t", "A", "t", "A", "t"]
b_then_a = ["t" if net == "t" else {"A": "B", "B": "A"}[net] for net in a_then_b]
pin = {"A": "inn", "B": "inp"}
gates_ab = [pin[a_then_b[2 * (k // 2) + 1]] for k in range(16)]
gates_ba = [pin[b_then_a[2 * (k // 2) + 1]] for k in range(16)]
row_1 = pair_row(-3.59, R1_BOT, P_W, P_L, a_then_b, gates_ab, -1, {"t": K_TAILP, "A": K_O1P, "B": K_O1N},
                 {"inn": G_INN, "inp": G_INP})
row_2 = pair_row(-3.59, R2_BOT, P_W, P_L, b_then_a, gates_ba, 1, {"t": L_TAILP, "A": L_O1P, "B": L_O1N},
                 {"inn": G_INN2, "inp": G_INP2})
pfet_dummies = []
for row, side in ((row_1, -1), (row_2, 1)):
    for direction in (-1, 1):
        pfet_dummies.append(dummy(direction * 3.89, row.bottom, P_W, P_L, side, direction * (TAP_X + TAP_WIDTH / 2)))
implant(PSDM, [row_1, row_2] + pfet_dummies)
pair_taps(R2_BOT - 0.3, VDD_Y - 0.505, NSDM, VDD_Y)

# tails, inputs and drains
track(K_TAILP, -TAIL_X, TAIL_X)
track(L_TAILP, -TAIL_X, TAIL_X)
track(K_O1P, -O1_X, row_1.xs[15])
track(L_O1P, -O1_X, row_2.xs[11])
track(K_O1N, row_1.xs[5], O1_X)
track(L_O1N, row_2.xs[1], O1_X)
# The short drain tracks go on to the row ends, so that each clock trunk crosses o1p and o1n alike.
track(L_O1P, row_2.xs[11], row_2.xs[15])
track(K_O1N, row_1.xs[1], row_1.xs[5])
for level in (G_INN, G_INN2):
    track(level, -INPUT_X, row_1.xs[15])
    via(-INPUT_X, level)
for level in (G_INP, G_INP2):
    track(level, row_1.xs[1], INPUT_X)
    via(INPUT_X, level)
for direction in (-1, 1):
    strap(direction * TAIL_X, L_TAILP, K_TAILP)
    via(direction * TAIL_X, K_TAILP)
    via(direction * TAIL_X, L_TAILP)
    for level in (K_O1P, L_O1P) if direction < 0 else (K_O1N, L_O1N):
        via(direction * O1_X, level)

# NFET INPUT PAIR
# xmn1 (A, o2p, gate inp) and xmn2 (B, o2n, gate inn): 8 fingers of 1.5 um each, four a row,
# ABBA over BAAB, each letter two fingers.
a_then_b = ["t", "A", "t", "B", "t", "B", "t", "A", "t"]
b_then_a = ["t" if net == "t" else {"A": "B", "B": "A"}[net] for net in a_then_b]
pin = {"A": "inp", "B": "inn"}
gates_ab = [pin[a_then_b[2 * (k // 2) + 1]] for k in range(8)]
gates_ba = [pin[b_then_a[2 * (k // 2) + 1]] for k in range(8)]
row_3 = pair_row(-3.27, R3_BOT, N_W, N_L, a_then_b, gates_ab, -1, {"t": L_TAILN, "A": L_O2P, "B": L_O2N},
                 {"inp": H_INP, "inn": H_INN})
row_4 = pair_row(-3.27, R4_BOT, N_W, N_L, b_then_a, gates_ba, 1, {"t": M_TAILN, "A": M_O2P, "B": M_O2N},
                 {"inp": H_INP2, "inn": H_INN2})
nfet_dummies = []
for row, side in ((row_3, -1), (row_4, 1)):
    for direction in (-1, 1):
        nfet_dummies.append(dummy(direction * 3.57, row.bottom, N_W, N_L, side, direction * (TAP_X + TAP_WIDTH / 2)))
implant(NSDM, [row_3, row_4] + nfet_dummies)
implant(LVTN, [row_3, row_4] + nfet_dummies, LVT_MARGIN)
pair_taps(VSS_Y + 0.505, R3_TOP + 0.3, PSDM, VSS_Y)

# tails, inputs and drains
track(L_TAILN, -TAIL_X, TAIL_X)
track(M_TAILN, -TAIL_X, TAIL_X)
track(L_O2P, -O2_X, row_3.xs[7])
track(M_O2P, -O2_X, row_4.xs[5])
track(L_O2N, row_3.xs[3], O2_X)
track(M_O2N, row_4.xs[1], O2_X)
# short drain tracks on to the row ends, as in the pfet pair
track(M_O2P, row_4.xs[5], row_4.xs[7])
track(L_O2N, row_3.xs[1], row_3.xs[3])
for level in (H_INP, H_INP2):
    track(level, row_3.xs[1], INPUT_X)
    via(INPUT_X, level)
for level in (H_INN, H_INN2):
    track(level, -INPUT_X, row_3.xs[7])
    via(-INPUT_X, level)
for direction in (-1, 1):
    strap(direction * TAIL_X, M_TAILN, L_TAILN)
    via(direction * TAIL_X, L_TAILN)
    via(direction * TAIL_X, M_TAILN)
    for level in (L_O2P, M_O2P) if direction < 0 else (L_O2N, M_O2N):
        via(direction * O2_X, level)
# Input lines alike on both sides: the whole span and a landing on every gate track. The two
# inputs end on different tracks, and the pair lines beside them must see the same metal.
INPUT_LEVELS = (G_INN, G_INP, G_INN2, G_INP2, H_INP, H_INN, H_INP2, H_INN2)
for direction in (-1, 1):
    strap(direction * INPUT_X, min(INPUT_LEVELS), max(INPUT_LEVELS))
    for level in INPUT_LEVELS:
        via(direction * INPUT_X, level)


# SIDES
# Per side, from the pairs outwards: pfets output inverter, latch island (xml3 at its ends, xml1
# inside), thyristor, reset; nfets latch resets, latch nfet, output inverter, thyristor, reset.
# Gate pads face the channel and supply strips face away, so every terminal reaches its lane with
# one strap. The places are chosen so that no pfet strap meets an nfet strap of another net.
LANES = {"o1": L_O1P, "y": L_O1N, "s": L_TAILP, "o2": L_O2N, "clki": X_CLKI, "clkb": X_CLKB}
P_BAR = R2_BOT + 2.0 + 0.45  # vdd bar over the side pfets
N_BAR = R3_TOP - 1.0 - 0.45  # vss bar under the side nfets


def side(direction, port):
    def at(distance):
        return direction * (SIDE_X + distance)

    lanes = dict(LANES, a=X_OWN, other=X_OTHER)

    # PFETS
    base = R2_BOT
    xmo2 = Device(at(0.2), base, 1, 0.15, ["vdd", "s", "vdd"], ["a"] * 2, [(0, (0, 1), -1)], direction)
    latch = Device(at(2.26), base, 2, 0.35, ["a", "y", "vdd", "y", "a"], ["other", "o2", "o2", "other"],
                   [(0, (0,), -1, -0.43), (2, (1, 2), -1), (4, (3,), -1, 0.43)], direction)
    xmt2 = Device(at(6.18), base, 1.5, 0.35, ["vdd", "o1", "vdd"], ["o2"] * 2, [(0, (0, 1), -1)], direction)
    xmr3 = Device(at(8.5), base, 1, 0.15, ["vdd", "o2", "vdd"], ["clki"] * 2, [(2, (0, 1), -1)], direction)
    implant(PSDM, [xmo2, latch, xmt2, xmr3])
    implant(LVTN, [latch, xmt2], LVT_MARGIN)
    column_tap(direction * OUTER_TAP, base, VDD_Y - 0.505, NSDM, VDD_Y)

    # NFETS
    top = R3_TOP
    resets = Device(at(0.3), top - 0.42, 0.42, 0.15, ["a", "vss", "y"], ["clkb"] * 2, [(1, (0, 1), 1)], direction)
    xml5 = Device(at(2.01), top - 1, 1, 0.15, ["vss", "a", "vss"], ["other"] * 2, [(2, (0, 1), 1)], direction)
    xmo1 = Device(at(3.72), top - 0.5, 0.5, 0.15, ["vss", "s", "vss"], ["a"] * 2, [(2, (0, 1), 1)], direction)
    xmt1 = Device(at(5.43), top - 1, 1, 0.5, ["vss", "o2", "vss"], ["o1"] * 2, [(2, (0, 1), 1)], direction)
    xmr1 = Device(at(7.94), top - 0.5, 0.5, 0.15, ["vss", "o1", "vss"], ["clkb"] * 2, [(0, (0, 1), 1)], direction)
    implant(NSDM, [resets, xml5, xmo1, xmt1, xmr1])
    implant(LVTN, [xml5], LVT_MARGIN)
    implant(LVTN, [xmt1], LVT_MARGIN)
    column_tap(direction * OUTER_TAP, VSS_Y + 0.505, top, PSDM, VSS_Y)

    # supplies
    for device, strips in ((xmo2, (0, 2)), (latch, (2,)), (xmt2, (0, 2)), (xmr3, (0, 2))):
        for j in strips:
            strap(device.xs[j], device.top - 0.2, P_BAR + 0.15)
    rect(MET1, xmo2.xs[0], P_BAR - 0.15, direction * (OUTER_TAP + 0.2), P_BAR + 0.15)
    for device, strips in ((resets, (1,)), (xml5, (0, 2)), (xmo1, (0, 2)), (xmt1, (0, 2)), (xmr1, (0, 2))):
        for j in strips:
            strap(device.xs[j], N_BAR - 0.15, device.bottom + 0.2)
    rect(MET1, resets.xs[1], N_BAR - 0.15, direction * (OUTER_TAP + 0.2), N_BAR + 0.15)

    # terminals: pfet ones down to their lanes, nfet ones up
    def strip(device, j):
        return device.xs[j], "strip"

    def pad(device, j):
        return device.pads[j][0], "pad"

    ups = {
        "s": [strip(xmo2, 1)], "a": [pad(xmo2, 0), strip(latch, 0), strip(latch, 4)],
        "other": [pad(latch, 0), pad(latch, 4)], "y": [strip(latch, 1), strip(latch, 3)],
        "o2": [pad(latch, 2), pad(xmt2, 0), strip(xmr3, 1)], "o1": [strip(xmt2, 1)], "clki": [pad(xmr3, 2)],
    }
    downs = {
        "a": [strip(resets, 0), strip(xml5, 1), pad(xmo1, 2)], "y": [strip(resets, 2)],
        "clkb": [pad(resets, 1), pad(xmr1, 0)], "other": [pad(xml5, 2)], "s": [strip(xmo1, 1)],
        "o2": [strip(xmt1, 1)], "o1": [pad(xmt1, 2), strip(xmr1, 1)],
    }
    ends = {}
    for terminals, start, pad_y in ((ups, base + 0.2, base - GATE), (downs, top - 0.2, top + GATE)):
        for net, points in terminals.items():
            for x, kind in points:
                strap(x, start if kind == "strip" else pad_y, lanes[net])
                via(x, lanes[net])
                ends.setdefault(net, []).append(abs(x))

    # own lanes, from the pair lines or the first terminal outwards
    for net in ("s", "y"):
        track(lanes[net], direction * min(ends[net]), direction * max(ends[net]))
    # Pair lines: o1 from the upper to the middle channel, o2 from the middle to the lower one.
    # Both sides span all four tracks and land on each, though each side uses two: o2p's line
    # ended a track nearer the latch lanes than o2n's and gave ap 0.03 fF more of o2p than an of o2n.
    for line_x, levels in ((O1_X, (K_O1P, K_O1N, L_O1P, L_O1N)), (O2_X, (L_O2P, L_O2N, M_O2P, M_O2N))):
        strap(direction * line_x, min(levels), max(levels))
        for level in levels:
            via(direction * line_x, level)
    track(L_O1P, direction * O1_X, direction * max(ends["o1"]))
    track(L_O2N, direction * O2_X, direction * max(ends["o2"]))
    via(direction * O1_X, L_O1P)
    via(direction * O2_X, L_O2N)

    # s_n or r_n at the inverter drain
    label(port, MET1, xmo2.xs[1], (base + L_TAILP) / 2)
    return {net: max(ends[net]) for net in ("a", "other", "clki", "clkb")}


left = side(-1, "s_n")
right = side(1, "r_n")
# LATCH CROSSING
# Each net steps once over a swap track of its own, an on the upper and ap on the lower, and the
# two halves are images of each other with the twins exchanged. ap's first step crosses an's swap
# track. The steps are nearer the axis on the upper lane than on the lower one; the other way
# round, the upper swap track lay open to clki over a wider gap and an held 0.024 fF more of it.
# With ap on the upper swap track instead, the nominal offset was 0.5 mV lower at tt.
NEAR, FAR = 0.25, 0.7
track(X_OWN, -left["a"], -NEAR)
strap(-NEAR, X_SWAP_AP, X_OWN)
track(X_SWAP_AP, -NEAR, FAR)
strap(FAR, X_OTHER, X_SWAP_AP)
track(X_OTHER, FAR, right["other"])
track(X_OWN, NEAR, right["a"])
strap(NEAR, X_SWAP_AN, X_OWN)
track(X_SWAP_AN, NEAR, -FAR)
strap(-FAR, X_OTHER, X_SWAP_AN)
track(X_OTHER, -FAR, -left["other"])
for direction, swap in ((-1, X_SWAP_AP), (1, X_SWAP_AN)):
    for x, y in ((NEAR, X_OWN), (NEAR, swap), (-FAR, swap), (-FAR, X_OTHER)):
        via(direction * x, y)
track(X_CLKI, -left["clki"], right["clki"])
track(X_CLKB, -left["clkb"], right["clkb"])

# LABELS
for text, layer, x, y in (
    ("vdd", MET1, 0, VDD_Y),
    ("vss", MET1, 0, VSS_Y),
    ("inn", MET1, -INPUT_X, (G_INN + H_INN) / 2),
    ("inp", MET1, INPUT_X, (G_INP + H_INP) / 2),
    ("clk", MET3, CLK_X, (T_CLK + C_CLK) / 2),
):
    label(text, layer, x, y)

write(sys.argv[1])
