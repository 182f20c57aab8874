"""Drawing primitives on the SKY130 layers, shared by the cell scripts, and the GDS and LEF writer."""

import pathlib

import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
MET4 = (71, 20)
VIA3 = (70, 44)
POLY_RES = (66, 13)  # high-sheet poly resistor body
RPM = (86, 20)
CAPM = (89, 44)
TEXT = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# RULES
END = 0.29  # diffusion past the outer gate
INNER = 0.28  # diffusion between two gates
GATE = 0.40  # gate contact centre from the diffusion edge
PITCH = 0.5  # metal2 track pitch
IMPLANT = 0.125
LVT_MARGIN = 0.18
TAP_WIDTH = 0.41
HEAD = 2.08  # high-sheet poly past a resistor body: a 2.0 um licon slot and 0.08 um of poly

cell = None


def begin(name):
    """Start a new cell; every primitive below draws into it."""
    global cell
    cell = gdstk.Cell(name)
    vias.clear()
    return cell


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, half):
    x, y = snap(x), snap(y)
    rect(layer, x - half, y - half, x + half, y + half)


def column(start, stop, size, pitch):
    """Centres of as many cuts of size as fit between start and stop at pitch, centred."""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    middle = snap((start + stop) / 2)
    return [snap(middle + (k - (count - 1) / 2) * pitch) for k in range(count)]


# CONTACTS
vias = []


def via(x, y):
    """Via1 with its metal1 and metal2; one already within reach on the same track serves."""
    if any(abs(y - vy) < 0.01 and abs(x - vx) < 0.32 for vx, vy in vias):
        return
    vias.append((x, y))
    square(VIA, x, y, 0.075)
    rect(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(MET2, x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via2(x, y):
    square(VIA2, x, y, 0.1)
    rect(MET2, x - 0.185, y - 0.15, x + 0.185, y + 0.15)
    square(MET3, x, y, 0.17)


def strap(x, y0, y1):
    rect(MET1, x - 0.13, y0, x + 0.13, y1)


def track(y, x0, x1):
    rect(MET2, min(x0, x1) - 0.16, y - 0.15, max(x0, x1) + 0.16, y + 0.15)


def trunk(x, y0, y1):
    rect(MET3, x - 0.17, min(y0, y1) - 0.17, x + 0.17, max(y0, y1) + 0.17)


def diffusion_contacts(x, y0, y1, end=0):
    """Licon column, li1, mcon column and metal1 over one diffusion strip; at one end only if end is set."""
    licons = column(y0 + 0.06, y1 - 0.06, 0.17, 0.34)
    for y in licons:
        square(LICON, x, y, 0.085)
    bottom, top = licons[0] - 0.085 - 0.09, licons[-1] + 0.085 + 0.09
    rect(LI, x - 0.085, bottom, x + 0.085, top)
    mcons = column(bottom, top, 0.17, 0.36)
    if end:
        # li1 alone along the strip keeps metal1 of the neighbouring strips apart
        mcons = [mcons[-1] if end > 0 else mcons[0]]
    for y in mcons:
        square(MCON, x, y, 0.085)
    rect(MET1, x - 0.13, mcons[0] - 0.145, x + 0.13, mcons[-1] + 0.145)


def gate_contact(x, y, metal=True):
    square(LICON, x, y, 0.085)
    square(NPC, x, y, 0.185)
    rect(LI, x - 0.085, y - 0.175, x + 0.085, y + 0.175)
    if metal:
        square(MCON, x, y, 0.085)
        rect(MET1, x - 0.13, y - 0.145, x + 0.13, y + 0.145)


# DEVICE
class Device:
    """A diffusion island of fingers: strip centres in xs, gate contact centres in pads."""

    def __init__(self, x, y, width, length, strips, gates, contacts, direction=1, metal=True, end=0):
        self.bottom, self.top = y, y + width
        span = 2 * END + len(gates) * length + (len(gates) - 1) * INNER
        rect(DIFF, x, y, x + direction * span, y + width)
        self.inner, self.outer = x, x + direction * span
        starts = [x + direction * (END + k * (length + INNER)) for k in range(len(gates))]
        fingers = [sorted((start, start + direction * length)) for start in starts]
        self.xs = [x + direction * 0.15] + [edge[1] + 0.14 if direction > 0 else edge[0] - 0.14 for edge in fingers]
        for strip in self.xs:
            diffusion_contacts(strip, y, y + width, end)

        # GATES
        reach = [[y - 0.13, y + width + 0.13] for _ in fingers]
        self.pads = {}
        for strip, joined, side, *shift in contacts:
            # a pad may sit off its strip, beside the island
            centre_x = self.xs[strip] + direction * sum(shift)
            centre_y = y + width + GATE if side > 0 else y - GATE
            left = min([centre_x - 0.165] + [fingers[k][0] for k in joined])
            right = max([centre_x + 0.165] + [fingers[k][1] for k in joined])
            rect(POLY, left, centre_y - 0.135, right, centre_y + 0.135)
            for k in joined:
                reach[k][side > 0] = centre_y
            gate_contact(centre_x, centre_y, metal)
            self.pads[strip] = (centre_x, centre_y)
        for (left, right), (low, high) in zip(fingers, reach):
            rect(POLY, left, low, right, high)


def pairs(count, side):
    """Gate contacts on every odd strip, each joining the two fingers beside it."""
    return [(j, (j - 1, j), side) for j in range(1, 2 * count, 2)]


def implant(layer, devices, margin=IMPLANT):
    xs = [x for device in devices for x in (device.inner, device.outer)]
    ys = [y for device in devices for y in (device.bottom, device.top)]
    rect(layer, min(xs) - margin, min(ys) - margin, max(xs) + margin, max(ys) + margin)


def tap_strip(x0, x1, y0, y1, layer):
    """Tap with licons, li1, mcons and metal1 along its long side, in its implant."""
    rect(TAP, x0, y0, x1, y1)
    rect(layer, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    centre_x, centre_y = (x0 + x1) / 2, (y0 + y1) / 2
    if y1 - y0 > x1 - x0:
        licons = column(y0 + 0.12, y1 - 0.12, 0.17, 0.34)
        for y in licons:
            square(LICON, centre_x, y, 0.085)
        rect(LI, centre_x - 0.085, y0, centre_x + 0.085, y1)
        for y in column(y0 + 0.06, y1 - 0.06, 0.17, 0.36):
            square(MCON, centre_x, y, 0.085)
        rect(MET1, centre_x - 0.13, y0, centre_x + 0.13, y1)
    else:
        licons = column(x0 + 0.12, x1 - 0.12, 0.17, 0.34)
        for x in licons:
            square(LICON, x, centre_y, 0.085)
        rect(LI, licons[0] - 0.175, centre_y - 0.125, licons[-1] + 0.175, centre_y + 0.125)
        for x in column(licons[0] - 0.175, licons[-1] + 0.175, 0.17, 0.36):
            square(MCON, x, centre_y, 0.085)
        rect(MET1, x0, centre_y - 0.3, x1, centre_y + 0.3)


# VIEWS
LEF_LAYERS = {LI: "li1", MET1: "met1", MET2: "met2", MET3: "met3", MET4: "met4"}
POWER = {"vdd": "POWER", "vss": "GROUND"}


def label(text, layer, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def merged(layer):
    shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    return gdstk.boolean(shapes, [], "or", layer=layer[0], datatype=layer[1]) if shapes else []


def geometry(polygon, indent):
    points = [(round(x, 3), round(y, 3)) for x, y in polygon.points]
    xs, ys = sorted({x for x, _ in points}), sorted({y for _, y in points})
    if len(points) == 4 and len(xs) == 2 and len(ys) == 2:
        return f"{indent}RECT {xs[0]:.3f} {ys[0]:.3f} {xs[1]:.3f} {ys[1]:.3f} ;"
    return f"{indent}POLYGON " + " ".join(f"{x:.3f} {y:.3f}" for x, y in points) + " ;"


def lef_text():
    """LEF of the cell: CLASS BLOCK, each labelled pin on the metal under its label, OBS over all other metal."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    pins = {}
    taken = {layer: [] for layer in LEF_LAYERS}
    shapes = {layer: merged(layer) for layer in LEF_LAYERS}
    for text in cell.labels:
        layer = next((metal for metal, mark in TEXT.items() if mark == (text.layer, text.texttype)), None)
        if layer is None:
            raise ValueError(f"label {text.text} is on no metal's text layer")
        under = [shape for shape in shapes[layer] if shape.contain(text.origin)]
        if not under:
            raise ValueError(f"label {text.text} lies on no {LEF_LAYERS[layer]} shape")
        pins.setdefault(text.text, []).extend((layer, shape) for shape in under)
        taken[layer].extend(under)

    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {-x0:.3f} {-y0:.3f} ;",
        f"  FOREIGN {cell.name} ;",
        f"  SIZE {x1 - x0:.3f} BY {y1 - y0:.3f} ;",
    ]
    for name, parts in pins.items():
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {POWER.get(name, 'SIGNAL')} ;", "    PORT"]
        for layer, shape in parts:
            lines += [f"      LAYER {LEF_LAYERS[layer]} ;", geometry(shape, "        ")]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for layer, name in LEF_LAYERS.items():
        rest = gdstk.boolean(shapes[layer], taken[layer], "not") if taken[layer] else shapes[layer]
        if rest:
            lines.append(f"    LAYER {name} ;")
            lines += [geometry(shape, "      ") for shape in rest]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(gds):
    """The cell's GDS at gds and its LEF beside it."""
    gds = pathlib.Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(gds)
    gds.with_suffix(".lef").write_text(lef_text())
