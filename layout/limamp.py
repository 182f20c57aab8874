"""Layout of the limiting post-amplifier, netlist/limamp.sp, drawn with gdstk."""

import sys

import gdstk

import draw
from draw import (CAPM, END, HEAD, INNER, LI, LICON, LVT_MARGIN, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL,
                  PITCH, POLY, POLY_RES, PSDM, RPM, TAP_WIDTH, VIA3, Device, begin, column, implant, label, rect, square,
                  strap, tap_strip, track, trunk, via, via2, write)

# RULES
RES_PITCH = 0.85  # 0.35 um segments 0.5 apart, over poly.9's 0.48
STRIP_REACH = 0.55  # first track from a strip end of the diffusion
PAD_REACH = 0.9  # first track from a gate pad side of the diffusion
GAP = 1.0  # between parts of a band
TAP_GAP = 0.6  # between a part and its tap column
COLUMN = 0.7  # metal3 trunk pitch


# PARTS
class Mos:
    """Fingers on one diffusion; strips carry their nets to one side, gate pads to the other."""

    def __init__(self, kind, width, length, strips, gates, lvt=False):
        assert len(strips) == len(gates) + 1
        self.kind, self.width, self.length, self.strips, self.gates, self.lvt = kind, width, length, strips, gates, lvt
        self.span = 2 * END + len(gates) * length + (len(gates) - 1) * INNER
        self.height = width

    def contacts(self, side):
        """One pad over each pair of fingers that share a drain; a lone finger's pad over its outer strip."""
        pads, k = [], 0
        while k < len(self.gates):
            if k + 1 < len(self.gates) and self.gates[k] == self.gates[k + 1]:
                pads.append((k + 1, (k, k + 1), side))
                k += 2
            else:
                assert k in (0, len(self.gates) - 1), "a lone finger only at an end"
                pads.append((k if k == 0 and len(self.gates) > 1 else k + 1, (k,), side))
                k += 1
        return pads

    def draw(self, x, y, side):
        device = Device(x, y, self.width, self.length, self.strips, self.gates, self.contacts(-side), end=side)
        self.device = device
        implant(PSDM if self.kind == "p" else NSDM, [device])
        if self.lvt:
            implant(LVTN, [device], LVT_MARGIN)
        licons = column(y + 0.06, y + self.width - 0.06, 0.17, 0.34)
        mcons = column(licons[0] - 0.175, licons[-1] + 0.175, 0.17, 0.36)
        edge = mcons[-1] if side > 0 else mcons[0]
        landings = [(net, strip_x, side, edge) for net, strip_x in zip(self.strips, device.xs)]
        for strip, joined, _ in self.contacts(-side):
            pad_x, pad_y = device.pads[strip]
            landings.append((self.gates[joined[0]], pad_x, -side, pad_y))
        return landings


class Pair(Mos):
    """A row of an input pair with a dummy finger and a tap column at each end, tied to the rail."""

    def __init__(self, kind, width, length, strips, gates, rail):
        super().__init__(kind, width, length, strips, gates, lvt=True)
        self.rail = rail
        self.row = self.span
        self.dummy = 2 * END + length
        self.span = self.row + 2 * (0.3 + self.dummy + 0.45 + TAP_WIDTH)

    def draw(self, x, y, side):
        inner = x + 0.45 + TAP_WIDTH + self.dummy + 0.3
        landings = Mos.draw(self, inner, y, side)
        devices = []
        for direction, start, tap_x in ((-1, inner - 0.3, x), (1, inner + self.row + 0.3, x + self.span - TAP_WIDTH)):
            dummy = Device(start, y, self.width, self.length, ["rail"] * 2, ["rail"], [(1, (0,), -side)],
                           direction, metal=False)
            pad_x, pad_y = dummy.pads[1]
            edge = dummy.top - 0.3 if side < 0 else dummy.bottom + 0.3
            rect(LI, pad_x - 0.085, min(pad_y, edge), pad_x + 0.085, max(pad_y, edge))
            middle = y + self.width / 2
            rect(MET1, dummy.xs[0], middle - 0.13, tap_x + TAP_WIDTH / 2, middle + 0.13)
            tap_strip(tap_x, tap_x + TAP_WIDTH, y, y + self.width, NSDM if self.kind == "p" else PSDM)
            landings.append((self.rail, tap_x + TAP_WIDTH / 2, side, y + self.width - 0.2 if side > 0 else y + 0.2))
            devices.append(dummy)
        implant(PSDM if self.kind == "p" else NSDM, devices + [self.device])
        implant(LVTN, devices + [self.device], LVT_MARGIN)
        return landings


class Tap:
    """A tap column of a band, landing on its rail."""

    def __init__(self, kind, height, rail):
        self.kind, self.height, self.rail = kind, height, rail
        self.span = TAP_WIDTH

    def draw(self, x, y, side):
        tap_strip(x, x + TAP_WIDTH, y, y + self.height, NSDM if self.kind == "p" else PSDM)
        return [(self.rail, x + TAP_WIDTH / 2, side, y + self.height - 0.2 if side > 0 else y + 0.2)]


class Bank:
    """Chains of straight high-sheet poly segments side by side, joined head to head in li1."""

    def __init__(self, width, chains, pitch=RES_PITCH):
        # each chain: (segment length, count, {node: net}); node 0 is the first segment's bottom
        self.kind, self.width, self.chains, self.pitch = "r", width, chains, pitch
        self.span = (sum(count for _, count, _ in chains) - 1) * pitch + width
        self.height = max(length for length, _, _ in chains) + 2 * HEAD

    def head(self, x, end, direction, metal):
        """Head from the body's end outwards (direction +1 up, -1 down); returns the metal's centre."""
        half = self.width / 2
        outer = end + direction * HEAD
        slots = [0.0] if self.width < 1 else [-0.355, 0.355]
        for shift in slots:
            rect(LICON, x + shift - 0.095, end, x + shift + 0.095, end + direction * 2.0)
        rect(LI, x - half, end - direction * 0.08, x + half, outer)
        if not metal:
            return None
        columns = [0.0] if self.width < 1 else [-0.54, -0.18, 0.18, 0.54]
        rows = [end + direction * (0.095 + 0.36 * k) for k in range(6)]
        for row in rows:
            for shift in columns:
                square(MCON, x + shift, row, 0.085)
        metal_half = 0.13 if self.width < 1 else 0.655
        rect(MET1, x - metal_half, end - direction * 0.055, x + metal_half, outer - direction * 0.03)
        return end + direction * 1.0

    def draw(self, x, y, side):
        landings, segment = [], 0
        half = self.width / 2
        for length, count, nets in self.chains:
            bottom = y if side < 0 else y + self.height - (length + 2 * HEAD)
            low, high = bottom + HEAD, bottom + HEAD + length
            xs = [x + half + (segment + k) * self.pitch for k in range(count)]
            segment += count
            for k, centre in enumerate(xs):
                rect(POLY, centre - half, low - HEAD, centre + half, high + HEAD)
                rect(POLY_RES, centre - half, low, centre + half, high)
            for node in range(count + 1):
                # node k joins segment k-1 and segment k; even nodes at the bottom
                top = node % 2 == 1
                end, direction = (high, 1) if top else (low, -1)
                owners = [k for k in (node - 1, node) if 0 <= k < count]
                net = nets.get(node)
                for k in owners:
                    centre = self.head(xs[k], end, direction, net is not None and k == owners[0])
                    if centre is not None:
                        landings.append((net, xs[k], direction, centre))
                if len(owners) == 2:
                    rect(LI, xs[owners[0]] - half, end + direction * 0.3, xs[owners[1]] + half,
                         end + direction * 1.9)
        left, right = x, x + self.span
        for layer, margin in ((RPM, 0.2), (PSDM, 0.11), (NPC, 0.095)):
            rect(layer, left - margin, y - margin, right + margin, y + self.height + margin)
        return landings


def chain(segment, count, nets):
    """A resistor of count equal segments, as the netlist repeats them."""
    assert segment <= SEGMENT
    return (segment, count, {0: nets[0], count: nets[1]})


# BANDS
class Band:
    def __init__(self, name, kind, side, parts, orders=None):
        # side: where the strips go, +1 up; orders: per side, nets from the band outwards
        self.name, self.kind, self.side, self.parts = name, kind, side, parts
        self.height = max(part.height for _, part in parts)
        self.orders = orders or {}
        self.landings = []

    def reach(self, side):
        return STRIP_REACH if side == self.side else PAD_REACH

    def nets(self, side):
        """Nets that land on this side, in track order."""
        order = list(self.orders.get(side, []))
        for net, _, landing_side, _ in self.landings:
            if landing_side == side and net not in order:
                order.append(net)
        return order


def row_of(parts, start, direction=-1):
    """Parts laid one after another from start, to the left or to the right, GAP apart."""
    placed, x = [], start
    for part in parts:
        gap = TAP_GAP if isinstance(part, Tap) or (placed and isinstance(placed[-1][1], Tap)) else GAP
        if placed:
            x += direction * gap
        placed.append((x if direction > 0 else x - part.span, part))
        x += direction * part.span
    return placed


def centred(part):
    return (-part.span / 2, part)


def mirrored(left, right, inner):
    """Two parts about the axis, inner from it, with a tap column outside each."""
    return [(-inner - left.span, left), (inner, right)]


begin("limamp")
N, P = "n", "p"

# CORE
# The nfet tail row: xtc's twelve fingers six a side of xtn's four, all on tailn's track. No island is
# 5.7 um wide, the kit's longest run of source or drain without a contact (licon.12).
xtc_half = Mos(N, 15, 0.5, ["vss", "tailn"] * 3 + ["vss"], ["ncm"] * 6)
xtn = Mos(N, 15, 0.5, ["vss", "tailn"] * 2 + ["vss"], ["ndiode"] * 4)
ISLAND_GAP = 0.7
tail_span = 2 * xtc_half.span + xtn.span + 2 * ISLAND_GAP
tail_row = [(-tail_span / 2, xtc_half), (-xtn.span / 2, xtn), (tail_span / 2 - xtc_half.span, xtc_half)]

# Input pairs, two rows each: ABBA over BAAB, A the half on inp and outn. Each row is the other turned
# half a turn with A and B exchanged, so both halves meet the same strips, tracks and trunks.
N_ROW = ["A", "t", "B", "t", "A"]
P_ROW = ["t", "A", "t", "A", "t", "B", "t", "B", "t", "B", "t", "B", "t", "A", "t", "A", "t"]


def pair_row(kind, width, length, letters, flip, tail, rail):
    swap = {"A": "B", "B": "A", "t": "t"}
    if flip:
        letters = [swap[letter] for letter in letters]
    drains = {"A": "outn", "B": "outp", "t": tail}
    inputs = {"A": "inp", "B": "inn"}
    # each finger takes the gate of the drain beside it
    gates = [inputs[letters[k] if letters[k] != "t" else letters[k + 1]] for k in range(len(letters) - 1)]
    return Pair(kind, width, length, [drains[letter] for letter in letters], gates, rail)


n_lower = pair_row(N, 8, 0.5, N_ROW, True, "tailn", "vss")
n_upper = pair_row(N, 8, 0.5, N_ROW, False, "tailn", "vss")
p_lower = pair_row(P, 3.25, 0.35, P_ROW, True, "tailp", "vdd")
p_upper = pair_row(P, 3.25, 0.35, P_ROW, False, "tailp", "vdd")
# orders from each row outwards; each is the other's image with A and B exchanged
UPPER_ORDER = {1: ["tail", "outn", "outp", "rail"], -1: ["inp", "inn"]}
LOWER_ORDER = {-1: ["tail", "outp", "outn", "rail"], 1: ["inn", "inp"]}


def order(template, tail, rail):
    return {side: [{"tail": tail, "rail": rail}.get(net, net) for net in nets] for side, nets in template.items()}


# keepers, xkp2 and xkn2 on outn at the left, xkp1 and xkn1 on outp at the right
xkn2 = Mos(N, 4.5, 0.5, ["tailn", "outn"] * 2 + ["tailn"], ["vkn"] * 4, lvt=True)
xkn1 = Mos(N, 4.5, 0.5, ["tailn", "outp"] * 2 + ["tailn"], ["vkn"] * 4, lvt=True)
xkp2 = Mos(P, 5, 0.35, ["tailp", "outn"] * 4 + ["tailp"], ["vkp"] * 8, lvt=True)
xkp1 = Mos(P, 5, 0.35, ["tailp", "outp"] * 4 + ["tailp"], ["vkp"] * 8, lvt=True)
xtp_left = Mos(P, 22, 0.5, ["vdd", "tailp"] * 3, ["pdiode"] * 5)
xtp_right = Mos(P, 22, 0.5, ["tailp", "vdd"] * 3, ["pdiode"] * 5)
xtp = [(-ISLAND_GAP / 2 - xtp_left.span, xtp_left), (ISLAND_GAP / 2, xtp_right)]
xtp_half = ISLAND_GAP / 2 + xtp_left.span

# loads, xrn on outn at the left and xrp on outp at the right, centre taps at the top
xrn = Bank(1.41, [(5.4, 1, {0: "outn", 1: "cm"})])
xrp = Bank(1.41, [(5.4, 1, {0: "outp", 1: "cm"})])

# SIDE DEVICES
SEGMENT = 17.8  # longest segment that the xtp band holds
bank = Bank(0.35, [
    chain(17.015, 16, ("vrtop", "vref")),  # xrref1_1 to xrref1_16
    chain(15.18, 6, ("vref", "knd")),  # xrref2_1 to xrref2_6
    chain(16.76, 4, ("kpd", "vkp")),  # xrkp_1 to xrkp_4
    chain(11.76, 2, ("vkn", "knd")),  # xrkn_1 to xrkn_2
])
xncm = Mos(N, 4, 0.5, ["vss", "ncm"] * 2 + ["vss"], ["ncm"] * 4)
xtea = Mos(N, 4, 0.5, ["vss", "tailea"] * 2 + ["vss"], ["ndiode"] * 4)
xnddn = Mos(N, 0.42, 0.15, ["vss", "ndiode"], ["pd"])
xncmdn = Mos(N, 0.42, 0.15, ["vss", "ncm"], ["pd"])
xkndiode = Mos(N, 4, 0.5, ["vss", "knd"], ["knd"], lvt=True)
xfeed = Mos(N, 1.4, 4, ["feedsrc", "pdiode"] * 2 + ["feedsrc"], ["nbias"] * 4)
xfeedfoot = Mos(N, 4, 0.15, ["vss", "feedsrc", "vss"], ["en"] * 2)
xndiode = Mos(N, 4, 0.5, ["vss", "ndiode"], ["ndiode"])
xkpsink = Mos(N, 2, 0.5, ["vss", "vkp"], ["ndiode"])
xeas = Mos(N, 8, 0.5, ["tailea", "pm"] * 2 + ["tailea"], ["sense"] * 4, lvt=True)
xear = Mos(N, 8, 0.5, ["tailea", "vdd"] * 2 + ["tailea"], ["vref"] * 4, lvt=True)
xpdiode = Mos(P, 4, 0.5, ["vdd", "pdiode"], ["pdiode"])
xpcopy = Mos(P, 4, 0.5, ["vdd", "ndiode"], ["pdiode"])
xknsource = Mos(P, 2, 0.5, ["vdd", "vkn"], ["pdiode"])
xpm = Mos(P, 4, 0.5, ["vdd", "pm", "vdd"], ["pm"] * 2)
xpmc = Mos(P, 4, 0.5, ["vdd", "ncm", "vdd"], ["pm"] * 2)
xrefhead = Mos(P, 4, 0.15, ["vdd", "vrtop", "vdd"], ["pd"] * 2)
xpdup = Mos(P, 0.42, 0.15, ["vdd", "pdiode"], ["en"])
xkpdiode = Mos(P, 4, 0.35, ["vdd", "kpd"], ["kpd"], lvt=True)

# FLOORPLAN
# Core rows about x = 0, the symmetric trunks beside them, side devices to the left of LEFT, the MIM and
# the MOS capacitor to the right of RIGHT.
OUT_X, TAIL_X, INPUT_X = 8.3, 10.0, 10.7  # symmetric trunks; the outputs nearest the core and 1.7 um clear
LEFT = -11.7
RIGHT = 12.1


def core_taps(kind, part, inner, rail):
    tap = Tap(kind, part.height, rail)
    return [(-inner - TAP_GAP - TAP_WIDTH, tap), (inner + TAP_GAP, tap)]


def with_taps(kind, parts, rail):
    """Side parts from LEFT leftwards, a tap column at each end."""
    height = max(part.height for part in parts)
    tap = Tap(kind, height, rail)
    return row_of([tap] + parts + [tap], LEFT)


KEEP = 1.0  # keepers from the axis
LOAD_X = 1.2  # loads from the axis
bands = [
    Band("tails", N, 1, tail_row + core_taps(N, xtn, tail_span / 2, "vss")
         + with_taps(N, [xkndiode, xncmdn, xnddn, xncm, xtea], "vss")),
    Band("nlower", N, -1, [centred(n_lower)] + with_taps(N, [xeas, xear], "vss"),
         order(LOWER_ORDER, "tailn", "vss")),
    Band("nupper", N, 1, [centred(n_upper)], order(UPPER_ORDER, "tailn", "vss")),
    Band("nkeepers", N, 1, mirrored(xkn2, xkn1, KEEP) + core_taps(N, xkn1, KEEP + xkn1.span, "vss")
         + with_taps(N, [xkpsink, xndiode, xfeedfoot, xfeed], "vss")),
    Band("loads", "r", -1, [(-LOAD_X - 1.41, xrn), (LOAD_X, xrp)]),
    Band("pkeepers", P, 1, mirrored(xkp2, xkp1, KEEP) + core_taps(P, xkp1, KEEP + xkp1.span, "vdd")
         + with_taps(P, [xkpdiode, xpdup, xrefhead, xpmc, xpm, xknsource, xpcopy, xpdiode], "vdd")),
    Band("plower", P, -1, [centred(p_lower)], order(LOWER_ORDER, "tailp", "vdd")),
    Band("pupper", P, 1, [centred(p_upper)], order(UPPER_ORDER, "tailp", "vdd")),
    Band("ptail", P, -1, xtp + core_taps(P, xtp_left, xtp_half, "vdd")
         + [(LEFT - 1.0 - bank.span, bank)]),
]

# STACK
# Each band's strips or pads reach tracks of their own, so two bands never share a track height. The parts
# are drawn once aside to learn which nets land on each side.
WELL_ROOM = 2.5  # more room where the well changes, for the nwell edge


def lay(band, y):
    landings = []
    for x, part in band.parts:
        base = y + band.height - part.height if band.side > 0 else y
        landings += part.draw(x, base, band.side)
    return landings


top_cell = draw.cell
for band in bands:
    draw.cell = gdstk.Cell("aside")
    band.landings = lay(band, 0.0)
draw.cell = top_cell

y = 0.0
for index, band in enumerate(bands):
    if index:
        below = bands[index - 1]
        used_below = below.reach(1) + (len(below.nets(1)) - 1) * PITCH if below.nets(1) else 0.0
        used_above = band.reach(-1) + (len(band.nets(-1)) - 1) * PITCH if band.nets(-1) else 0.0
        room = used_below + used_above + PITCH
        if (below.kind == P) != (band.kind == P):
            room += WELL_ROOM
        y = below.y + below.height + room
    band.y = y

# TRACKS
tracks = {}  # (band index, side, net) -> [y, x0, x1]
for index, band in enumerate(bands):
    band.landings = lay(band, band.y)
    for side in (1, -1):
        edge = band.y + band.height if side > 0 else band.y
        for k, net in enumerate(band.nets(side)):
            tracks[(index, side, net)] = [edge + side * (band.reach(side) + k * PITCH), None, None]
    for net, x, side, start in band.landings:
        level = tracks[(index, side, net)]
        strap(x, min(start, level[0]), max(start, level[0]))
        via(x, level[0])
        level[1] = x if level[1] is None else min(level[1], x)
        level[2] = x if level[2] is None else max(level[2], x)

# RIGHT BLOCK
# The MOS capacitor xccmos sits beside the MIM, not under it: the kit's front-end deck flags any poly,
# diffusion, li1 or metal1 edge under a MIM (capm.10). Its six fingers are islands of their own (licon.12).
CM_X = RIGHT - 0.7  # cm trunk, 1.34 or more from the MIM
PLATE = 0.3  # metal3 round each MIM unit
WIDE = 3.2  # vss bar and top-plate tie, over 3 um so that the kit's wide-metal spacing sees one shape
UNIT, UNIT_GAP = 22.35, 1.2
cap_bottom = bands[0].y
finger = Mos(N, 40, 4, ["vss"] * 2, ["cm"], lvt=True)
tap = Tap(N, 40, "vss")
cap_parts = row_of([tap] + [finger] * 3 + [tap] + [finger] * 3 + [tap], RIGHT + 1.0, 1)
cap_landings = []
for x, part in cap_parts:
    cap_landings += part.draw(x, cap_bottom, -1)
cap_right = cap_parts[-1][0] + TAP_WIDTH / 2
cap_vss = cap_bottom - STRIP_REACH
cap_cm = cap_bottom + 40 + PAD_REACH
for net, x, side, start in cap_landings:
    level = cap_vss if net == "vss" else cap_cm
    strap(x, min(start, level), max(start, level))
    via(x, level)
track(cap_vss, RIGHT + 0.3, cap_right)
track(cap_cm, CM_X, cap_right)
via2(RIGHT + 0.3, cap_vss)
via2(CM_X, cap_cm)

# MIM units, top plates on metal4 joined over the gaps, bottom plate one metal3 sheet on vss
mim_x, mim_y = RIGHT + WIDE + PLATE, cap_cm + 2.0
units = [(mim_x + i * (UNIT + UNIT_GAP), mim_y + j * (UNIT + UNIT_GAP)) for j in range(2) for i in range(2)]
extent = 2 * UNIT + UNIT_GAP
rect(MET3, mim_x - PLATE, mim_y - PLATE, mim_x + extent + PLATE, mim_y + extent + PLATE)
rect(MET3, RIGHT, cap_vss - 0.17, RIGHT + WIDE, mim_y + extent + PLATE)
for x0, y0 in units:
    rect(CAPM, x0, y0, x0 + UNIT, y0 + UNIT)
    rect(MET4, x0 + 0.2, y0 + 0.2, x0 + UNIT - 0.2, y0 + UNIT - 0.2)
    for i in range(21):
        for j in range(21):
            square(VIA3, x0 + 1.175 + i, y0 + 1.175 + j, 0.1)
rect(MET4, mim_x + 0.2, mim_y + UNIT - 1.5, mim_x + extent - 0.2, mim_y + UNIT + UNIT_GAP + 1.5)
rect(MET4, mim_x + UNIT - 1.5, mim_y + 0.2, mim_x + UNIT + UNIT_GAP + 1.5, mim_y + extent - 0.2)
# top plate to the cm trunk over the vss bar
tie_y = mim_y + UNIT / 2
rect(MET4, CM_X - 0.2, tie_y - WIDE / 2, mim_x + 1.0, tie_y + WIDE / 2)
rect(MET3, CM_X - 0.2, tie_y - 0.2, CM_X + 0.2, tie_y + 0.2)
square(VIA3, CM_X, tie_y, 0.1)

# TRUNKS
# Tail, output and input trunks stand beside the core in mirrored places; the other nets get a free
# column left of the core, nearest their tracks. Every track of a net reaches every trunk of it.
TRUNKS = {"tailn": [-TAIL_X, TAIL_X], "tailp": [-TAIL_X, TAIL_X], "outn": [-OUT_X], "outp": [OUT_X],
          "inn": [-INPUT_X], "inp": [INPUT_X], "cm": [CM_X], "vss": [RIGHT + 0.3]}
EXTRA = {"cm": [cap_cm, tie_y], "vss": [cap_vss]}  # heights that a trunk must also reach
REACH = {"vss": [(0, 1, RIGHT + 0.3)], "cm": [(4, 1, CM_X)]}  # tracks taken on to the right block
for net, places in REACH.items():
    for index, side, x in places:
        level = tracks[(index, side, net)]
        level[1], level[2] = min(level[1], x), max(level[2], x)

by_net = {}
for (index, side, net), level in tracks.items():
    by_net.setdefault(net, []).append(level)
columns = []  # (x, y0, y1, net)


def free(x, y0, y1, net):
    return all(abs(x - cx) >= COLUMN - 1e-6 or y1 < cy0 - 0.6 or y0 > cy1 + 0.6 or cnet == net
               for cx, cy0, cy1, cnet in columns)


POOL = [LEFT + 0.2 - COLUMN * k for k in range(80)]
for net in sorted(by_net, key=lambda name: (name not in TRUNKS, name)):
    levels = by_net[net]
    if net not in TRUNKS and len(levels) < 2:
        continue
    ys = [level[0] for level in levels] + EXTRA.get(net, [])
    xs = TRUNKS.get(net)
    if xs is None:
        middle = sum((level[1] + level[2]) / 2 for level in levels) / len(levels)
        xs = [min((x for x in POOL if free(x, min(ys), max(ys), net)), key=lambda x: abs(x - middle))]
    reached = {x: list(EXTRA.get(net, [])) for x in xs}
    for level in levels:
        for x in xs:
            level[1], level[2] = min(level[1], x), max(level[2], x)
            via2(x, level[0])
            reached[x].append(level[0])
    for x, heights in reached.items():
        assert heights, f"{net} trunk at {x} reaches no track"
        assert free(x, min(heights), max(heights), net), f"{net} trunk at {x} meets another"
        columns.append((x, min(heights), max(heights), net))
        trunk(x, min(heights), max(heights))

for level in tracks.values():
    track(level[0], level[1], level[2])

# WELLS
core_p = [(x, part, band) for band in bands if band.kind == P for x, part in band.parts if x > LEFT]
side_p = [(x, part, band) for band in bands if band.kind == P for x, part in band.parts if x <= LEFT]
p_bands = [band for band in bands if band.kind == P]
reach = max(max(abs(x), abs(x + part.span)) for x, part, _ in core_p) + 0.6
rect(NWELL, -reach, p_bands[0].y - 1.0, reach, p_bands[-1].y + p_bands[-1].height + 1.0)
for band in p_bands:
    parts = [(x, part) for x, part, owner in side_p if owner is band and not isinstance(part, Bank)]
    if parts:
        rect(NWELL, min(x for x, _ in parts) - 0.6, band.y - 1.0, -reach + 0.1, band.y + band.height + 1.0)

# LABELS
PORTS = ["inp", "inn", "outp", "outn", "cm", "sense", "nbias", "en", "pd", "vdd", "vss"]
for net in PORTS:
    owned = [column for column in columns if column[3] == net]
    if owned:
        x, y0, y1, _ = max(owned, key=lambda column: column[2] - column[1])
        label(net, MET3, x, (y0 + y1) / 2)
    else:
        level = by_net[net][0]
        label(net, MET2, (level[1] + level[2]) / 2, level[0])

write(sys.argv[1])
