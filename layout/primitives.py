import os
import sys

import klayout.db as db

# gds numbers from sky130A_mr.drc and sky130A.tech
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "hvi": (75, 20),
    "hvntm": (125, 20), "met4res": (71, 13),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 5  # nm

# rules in nm, the tighter of the klayout deck and magic's full rules
CUT = {"licon": 170, "mcon": 170, "via1": 150, "via2": 200, "via3": 200}
CUT_SPACE = {"licon": 170, "mcon": 190, "via1": 170, "via2": 200, "via3": 200}
THIN_L_MIN = 150
THICK_L_MIN = 500
FINGER_W_MIN = 420
SD_MIN = 290          # licon plus 60 to the gate on each side
END_CAP = 200         # poly past diffusion up to the gate bar
BAR = 330             # gate bar height, licon with 80 on both sides
HEAD_LICON = 235      # licon of a one-gate head to its diffusion, as poly licon to p+ diffusion needs
HEAD_GAP = HEAD_LICON - 80
POLY_END = 130        # poly past diffusion at a gate's bare end
IMPLANT = 125         # nsdm or psdm past diffusion or tap
RING = 340            # tap ring width
ISLAND_GAP = 400      # between thick diffusion islands
HVNTM = 185
NWELL_ENCLOSE = 180
NWELL_SPACE = 1270
DIFF_SPACE = 270
MET2_SPACE = 140
LATCHUP_REACH = 15000
POLY_SHEET = 48.2     # ohm per square, magic's extraction value

HRPOLY_W = 5730
HRPOLY_HEAD = 2080
HRPOLY_SLOT = (190, 2000)
HRPOLY_SLOT_PITCH = 710

# magic takes 80 nm off each end of the body for the heads, and wants 350 nm left
HRPOLY_L_MIN = 510

HEAD_OHM = 345.8312   # res_high_po model, head sheet against w + 0.1558
BODY_OHM = 317.3885   # body sheet against l + 0.247


class LayoutError(ValueError):
    pass


def on_grid(value, what):
    if round(value) != value or int(value) % GRID:
        raise LayoutError(f"{what} of {value} nm is off the {GRID} nm grid")
    return int(value)


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.text = {name: layout.layer(*number) for name, number in TEXT.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for value in (x0, y0, x1, y1):
            if value % GRID:
                raise LayoutError(f"{layer} box edge {value} nm is off the {GRID} nm grid")
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{layer} box ({x0}, {y0}, {x1}, {y1}) is empty")
        self.cell.shapes(self.index[layer]).insert(db.Box(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.text[layer]).insert(db.Text(text, db.Trans(x, y)))


# cut arrays

def cut_positions(start, stop, size, space):
    """Centres of as many cuts as fit between start and stop, centred, on the grid."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) // 2
    first -= first % GRID
    return [first + size // 2 + index * (size + space) for index in range(count)]


def cuts(drawing, layer, x0, y0, x1, y1, pitch=None):
    """Fill the box with square cuts of the layer, at its spacing or at a wider pitch."""
    size = CUT[layer]
    space = CUT_SPACE[layer] if pitch is None else pitch - size
    half = size // 2
    xs = cut_positions(x0, x1, size, space)
    ys = cut_positions(y0, y1, size, space)
    if not xs or not ys:
        raise LayoutError(f"no {layer} fits in ({x0}, {y0}, {x1}, {y1})")
    for x in xs:
        for y in ys:
            drawing.box(layer, x - half, y - half, x + half, y + half)
    return len(xs) * len(ys)


VIA_STEPS = [("li", "mcon", "met1"), ("met1", "via1", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4")]
VIA_ENCLOSURE = {"mcon": (0, 30), "via1": (55, 55), "via2": (40, 65), "via3": (60, 65)}


def via_steps(bottom, top):
    names = [step[0] for step in VIA_STEPS] + ["met4"]
    low, high = names.index(bottom), names.index(top)
    if high <= low:
        raise LayoutError(f"no via from {bottom} to {top}")
    return VIA_STEPS[low:high]


def via_inset(cut):
    return max(VIA_ENCLOSURE[cut]) + 30


def via_stack(drawing, x0, y0, x1, y1, bottom, top):
    """Vias from metal bottom up to metal top inside the box, with each metal drawn over the box."""
    for lower, cut, upper in via_steps(bottom, top):
        inner = via_inset(cut)
        drawing.box(lower, x0, y0, x1, y1)
        drawing.box(upper, x0, y0, x1, y1)
        cuts(drawing, cut, x0 + inner, y0 + inner, x1 - inner, y1 - inner)


def via_pad(cut):
    """Side of the smallest square that via_stack fills with one cut."""
    return CUT[cut] + 2 * via_inset(cut)


def via(drawing, x, y, bottom, top):
    """One cut of each via from bottom up to top, centred on x y, each on its smallest pad."""
    for lower, cut, upper in via_steps(bottom, top):
        half = via_pad(cut) // 2
        via_stack(drawing, x - half, y - half, x + half, y + half, lower, upper)


# device primitives

def sd_contact(drawing, x, y0, y1):
    """Licon column on a source or drain strip centred on x, with li and mcon."""
    drawing.box("li", x - 85, y0 + 20, x + 85, y1 - 20)
    cuts(drawing, "licon", x - 85, y0 + 100, x + 85, y1 - 100)
    cuts(drawing, "mcon", x - 85, y0 + 100, x + 85, y1 - 100)


def gate_bar(drawing, x0, x1, edge, side, metal=False, li_span=None, gap=END_CAP, contacts=None):
    """Poly bar joining gate ends beyond a diffusion edge, contacted to an li strip; side is +1 above, -1 below.

    The bar starts gap beyond the edge, and its licons fill contacts (x0, x1) when given.
    """
    def span(near, far):
        return sorted((edge + side * near, edge + side * far))

    low, high = span(gap, gap + BAR)
    drawing.box("poly", x0, low, x1, high)
    licon_low, licon_high = span(gap + 80, gap + 250)
    licon_x0, licon_x1 = contacts or (x0 + 100, x1 - 100)
    cuts(drawing, "licon", licon_x0, licon_low, licon_x1, licon_high)
    li_low, li_high = span(gap + 50, gap + 280)
    li_x0, li_x1 = li_span or (x0, x1)
    drawing.box("li", li_x0, li_low, li_x1, li_high)
    if metal:
        cuts(drawing, "mcon", x0 + 60, licon_low, x1 - 60, licon_high)
        met_low, met_high = span(gap + 20, gap + 310)
        drawing.box("met1", x0, met_low, x1, met_high)
    return licon_low, licon_high


def gate_fingers(drawing, xs, length, y0, y1):
    """Poly fingers of the given length at left edges xs, over y0..y1 and out to both bars."""
    for x in xs:
        drawing.box("poly", x, y0 - END_CAP, x + length, y1 + END_CAP)


def npc_strip(drawing, x0, x1, edge, side, gap=END_CAP):
    low, high = sorted((edge + side * (gap - 20), edge + side * (gap + BAR + 20)))
    drawing.box("npc", x0, low, x1, high)


def sd_column(drawing, x, y0, y1, met1_low=None, met1_high=None, li_high=None):
    """Contacted source or drain strip under a met1 column; the met1 may run on past y0 or y1, the li up to li_high."""
    sd_contact(drawing, x, y0, y1)
    if li_high is not None:
        drawing.box("li", x - 85, y1 - 20, x + 85, li_high)
    low = y0 if met1_low is None else min(met1_low, y0)
    high = y1 if met1_high is None else max(met1_high, y1)
    drawing.box("met1", x - 130, low, x + 130, high)


def gate_head(drawing, x0, x1, edge, side, span=None):
    """Contact head on one gate beyond a diffusion edge, at least a licon wide, its licons across span."""
    centre = (x0 + x1) // 2
    half = max(x1 - x0, CUT["licon"] + 100) // 2
    reach = (span or 2 * half) // 2 - 50
    places = cut_positions(centre - reach, centre + reach, CUT["licon"], CUT_SPACE["licon"])
    if not places:
        raise LayoutError(f"no licon fits on the gate head at x {centre} nm")
    first, last = places[0] - CUT["licon"] // 2, places[-1] + CUT["licon"] // 2
    gate_bar(drawing, centre - half, centre + half, edge, side, li_span=(first - 80, last + 80), gap=HEAD_GAP,
             contacts=(centre - reach, centre + reach))
    npc_strip(drawing, first - 100, last + 100, edge, side, gap=HEAD_GAP)


def mos_row(drawing, kind, x0, y0, finger_w, length, sd, heads):
    """One diffusion of len(heads) fingers, each gate with its head "top", "bottom" or None.

    Returns the x of every source or drain column and the span of every gate.
    """
    for name, value in (("finger width", finger_w), ("gate length", length), ("source or drain width", sd)):
        on_grid(value, f"{kind}fet {name}")
    if sd < SD_MIN:
        raise LayoutError(f"source or drain width {sd} nm cannot hold a contact")
    count = len(heads)
    width = count * length + (count + 1) * sd
    y1 = y0 + finger_w
    drawing.box("diff", x0, y0, x0 + width, y1)
    implant = "psdm" if kind == "p" else "nsdm"
    drawing.box(implant, x0 - IMPLANT, y0 - IMPLANT, x0 + width + IMPLANT, y1 + IMPLANT)
    columns = [x0 + sd // 2 + index * (sd + length) for index in range(count + 1)]
    spans = []
    for index, head in enumerate(heads):
        gx0 = x0 + sd + index * (sd + length)
        gx1 = gx0 + length
        spans.append((gx0, gx1))
        low, high = y0 - POLY_END, y1 + POLY_END
        if head == "top":
            gate_head(drawing, gx0, gx1, y1, +1)
            high = y1 + HEAD_LICON
        elif head == "bottom":
            gate_head(drawing, gx0, gx1, y0, -1)
            low = y0 - HEAD_LICON
        drawing.box("poly", gx0, low, gx1, high)
    return {"columns": columns, "gates": spans, "x0": x0, "x1": x0 + width, "y0": y0, "y1": y1}


# taps

def tap_cuts(x0, y0, x1, y1):
    """Where a strip's contacts go: 120 in from its ends and 60 in from its sides."""
    if x1 - x0 >= y1 - y0:
        return x0 + 120, y0 + 60, x1 - 120, y1 - 60
    return x0 + 60, y0 + 120, x1 - 60, y1 - 120


def tap_strip(drawing, kind, x0, y0, x1, y1, metal=True, contacts=None):
    """Tap of kind n or p with its implant, li, licons and, with metal, met1 and mcons; contacts are the cut boxes."""
    drawing.box("tap", x0, y0, x1, y1)
    drawing.box("nsdm" if kind == "n" else "psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    drawing.box("li", x0, y0, x1, y1)
    if metal:
        drawing.box("met1", x0, y0, x1, y1)
    for box in contacts or [tap_cuts(x0, y0, x1, y1)]:
        cuts(drawing, "licon", *box)
        if metal:
            cuts(drawing, "mcon", *box)


def tap_ring(drawing, x0, y0, x1, y1, metal_sides="lrbt", kind="p"):
    """Tap ring, p+ on vss unless kind is n, outer edges x0 y0 x1 y1, licon and li all round, met1 on the named sides.

    An n ring needs a well that the caller draws.
    """
    sides = {
        "b": (x0, y0, x1, y0 + RING), "t": (x0, y1 - RING, x1, y1),
        "l": (x0, y0, x0 + RING, y1), "r": (x1 - RING, y0, x1, y1),
    }
    for name, (a, b, c, d) in sides.items():
        # the bottom and top cuts stop short of the side columns so that corners keep their spacing
        inset = RING + 120 if name in "bt" else 0
        tap_strip(drawing, kind, a, b, c, d, metal=name in metal_sides,
                  contacts=[(a + 85 + inset, b + 85, c - 85 - inset, d - 85)])


def mim(drawing, x0, y0, width, length, margin=1000):
    """cap_mim_m3_1 with capm at x0 y0; the met3 bottom plate extends by margin, met4 is the top plate."""
    x1, y1 = x0 + width, y0 + length
    drawing.box("capm", x0, y0, x1, y1)
    drawing.box("met3", x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    drawing.box("met4", x0 + 100, y0 + 100, x1 - 100, y1 - 100)

    # via3 at a 2 um pitch, a quarter of the full array, which leaves the extraction as it was: Magic took
    # 167 s over the 25,000 cuts of pa_output's two plates at 1 um, and 9 s at 2 um
    cuts(drawing, "via3", x0 + 200, y0 + 200, x1 - 200, y1 - 200, pitch=2000)
    return x1, y1


def mim_strips(drawing, x0, y0, width, length, strips, margin=1000, reach=0, side=+1):
    """cap_mim_m3_1 whose top plate is reached by met4 strips, one via3 column each, running up out of the capm.

    Magic counts met4 over met3 inside the capm as coupling between the plates, though the capm between them
    shields it, so a full met4 plate adds about 90 aF per um2 that the kit's model already holds. The strips
    run on by reach past the bottom plate, up with side +1 and down with -1, where the caller joins them.
    Returns the strip centres.
    """
    if strips < 1:
        raise LayoutError("a mim needs at least one top plate strip")
    x1, y1 = x0 + width, y0 + length
    drawing.box("capm", x0, y0, x1, y1)
    drawing.box("met3", x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    half = 200
    span = width - 2 * (140 + 100 + half)
    if span < 0:
        raise LayoutError(f"a mim {width} nm wide holds no top plate strip")
    centres = [x0 + 340 + half + (span * index // max(strips - 1, 1) if strips > 1 else span // 2) for index in range(strips)]
    centres = [centre - centre % GRID for centre in centres]
    if strips > 1 and centres[1] - centres[0] < 2 * half + 300:
        raise LayoutError(f"{strips} top plate strips do not fit a mim {width} nm wide")
    for centre in centres:
        if side > 0:
            drawing.box("met4", centre - half, y0 + 100, centre + half, y1 + margin + reach)
        else:
            drawing.box("met4", centre - half, y0 - margin - reach, centre + half, y1 - 100)
        cuts(drawing, "via3", centre - 100, y0 + 240, centre + 100, y1 - 240, pitch=500)
    return centres


def hrpoly_unit(drawing, x0, y0, length, width=HRPOLY_W):
    """One res_high_po, 5.73 um wide unless told, body from y0 + head to y0 + head + length; returns the head boxes."""
    x1 = x0 + width
    body0, body1 = y0 + HRPOLY_HEAD, y0 + HRPOLY_HEAD + length
    top = body1 + HRPOLY_HEAD
    drawing.box("poly", x0, y0, x1, top)
    drawing.box("polyres", x0, body0, x1, body1)
    heads = [(y0, body0, -1), (body1, top, +1)]
    slot_w, slot_l = HRPOLY_SLOT
    count = (width - 2 * 315 - slot_w) // HRPOLY_SLOT_PITCH + 1
    first = x0 + (width - (count - 1) * HRPOLY_SLOT_PITCH - slot_w) // 2
    boxes = []
    for low, high, outward in heads:
        near = body0 if outward < 0 else body1
        for index in range(count):
            sx = first + index * HRPOLY_SLOT_PITCH
            if outward < 0:
                drawing.box("licon", sx, near - slot_l, sx + slot_w, near)
            else:
                drawing.box("licon", sx, near, sx + slot_w, near + slot_l)
        li = (low, near + 80) if outward < 0 else (near - 80, high)
        drawing.box("li", x0, li[0], x1, li[1])
        inner = (low + 100, near - 100) if outward < 0 else (near + 100, high - 100)
        cuts(drawing, "mcon", x0 + 100, inner[0], x1 - 100, inner[1])
        boxes.append((x0, low, x1, high))
    return boxes


def hrpoly_marks(drawing, x0, y0, x1, y1):
    """rpm, psdm and npc over the resistor poly within x0 y0 x1 y1."""
    drawing.box("rpm", x0 - 200, y0 - 200, x1 + 200, y1 + 200)
    drawing.box("psdm", x0 - 200, y0 - 200, x1 + 200, y1 + 200)
    drawing.box("npc", x0 - 100, y0 - 100, x1 + 100, y1 + 100)


def hrpoly_ohms(length_um, count, width_um=HRPOLY_W / 1000):
    """The kit model's resistance of count parallel units at nominal sheet values."""
    weff = width_um - 0.001
    one = HEAD_OHM / (weff + 0.1558) + BODY_OHM * (length_um + 0.247) / weff
    return one / count


def finger_gate_ohms(width_um, length_um, ends=2, sheet=POLY_SHEET):
    """Distributed gate resistance of one finger: a third of the strip with one end contacted, a twelfth with two."""
    strip = sheet * width_um / length_um
    return strip / (3 if ends == 1 else 12)


# output

def write_cell(folder, name, draw):
    """Draw one cell into folder/name.gds; a failed drawing removes the old file and writes nothing."""
    target = os.path.join(folder, f"{name}.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    try:
        result = draw(layout)
    except LayoutError:
        # an earlier drawing must not stand in for one that failed
        if os.path.exists(target):
            os.remove(target)
        raise
    os.makedirs(folder, exist_ok=True)
    partial = target + ".part"
    layout.write(partial, db.SaveLayoutOptions())
    os.replace(partial, target)
    return target, result


def cell_main(argv, name, build):
    if len(argv) != 2:
        sys.exit(f"usage: {name}.py OUTPUT_FOLDER")
    try:
        build(argv[1])
    except LayoutError as problem:
        sys.exit(f"{name}.py: {problem}; no gds written")


def write_gate_resistance(folder, cell, ohms):
    """One line "device = ohm" for each device, beside the cell's gds."""
    with open(f"{folder}/{cell}_gate_resistance.txt", "w") as file:
        for name, value in ohms.items():
            file.write(f"{name} = {value:.4f}\n")
