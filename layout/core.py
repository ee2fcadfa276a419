import dataclasses
import math
import os
import sys

import klayout.db as db

# gds numbers from sky130A_mr.drc and sky130A.tech
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "hvi": (75, 20),
    "hvntm": (125, 20),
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


# cascode drain contact: licons on an li pad, then one cut of each kind up to met4, each metal pad at its minimum
STACK_PADS = (("met1", 320, 260), ("met2", 370, 280), ("met3", 330, 730))
STACK_CUTS = (("mcon", 170), ("via1", 150), ("via2", 200), ("via3", 200))
STACK_MARGIN = 100    # li pad to the diffusion's end
DRAIN_STRIP = 330     # met4 over each cascode drain, via3 plus 65 each side


def stack_li_height(licons):
    return max(340, licons * 2 * CUT["licon"] - 10)


def drain_stack(drawing, x, y, licons):
    half = stack_li_height(licons) // 2
    drawing.box("li", x - 85, y - half, x + 85, y + half)
    for index in range(licons):
        centre = y + (2 * index - licons + 1) * CUT["licon"]
        drawing.box("licon", x - 85, centre - 85, x + 85, centre + 85)
    for layer, width, height in STACK_PADS + tuple((cut, size, size) for cut, size in STACK_CUTS):
        drawing.box(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def source_segments(drawing, x, y0, y1, stacks, licons, clearance):
    """Li and contacts on a source strip, left out beside each drain stack's li pad and the clearance."""
    half = stack_li_height(licons) // 2 + clearance
    bounds = [y0 + 20] + [edge for y in stacks for edge in (y - half, y + half)] + [y1 - 20]
    for low, high in zip(bounds[::2], bounds[1::2]):
        inner = (max(low + 80, y0 + 100), min(high - 80, y1 - 100))
        if inner[1] - inner[0] < CUT["licon"]:
            continue
        drawing.box("li", x - 85, low, x + 85, high)
        cuts(drawing, "licon", x - 85, inner[0], x + 85, inner[1])
        cuts(drawing, "mcon", x - 85, inner[0], x + 85, inner[1])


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


def tap_ring(drawing, x0, y0, x1, y1, metal_sides="lrbt"):
    """P+ tap ring on vss, outer edges x0 y0 x1 y1, licon and li all round, met1 on the named sides."""
    sides = {
        "b": (x0, y0, x1, y0 + RING), "t": (x0, y1 - RING, x1, y1),
        "l": (x0, y0, x0 + RING, y1), "r": (x1 - RING, y0, x1, y1),
    }
    for name, (a, b, c, d) in sides.items():
        # the bottom and top cuts stop short of the side columns so that corners keep their spacing
        inset = RING + 120 if name in "bt" else 0
        tap_strip(drawing, "p", a, b, c, d, metal=name in metal_sides,
                  contacts=[(a + 85 + inset, b + 85, c - 85 - inset, d - 85)])


def mim(drawing, x0, y0, width, length, margin=1000):
    """cap_mim_m3_1 with capm at x0 y0; the met3 bottom plate extends by margin, met4 is the top plate."""
    x1, y1 = x0 + width, y0 + length
    drawing.box("capm", x0, y0, x1, y1)
    drawing.box("met3", x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    drawing.box("met4", x0 + 100, y0 + 100, x1 - 100, y1 - 100)
    cuts(drawing, "via3", x0 + 200, y0 + 200, x1 - 200, y1 - 200, pitch=1000)
    return x1, y1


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


# thin row plan

@dataclasses.dataclass
class Plan:
    thin_w: int = 6000
    thin_l: int = 150
    thick_w: int = 24000
    thick_l: int = 500
    groups: tuple = (4, 24, 12, 12, 24, 4)   # output fingers between the replica pairs
    pairs: int = 5
    dummies: int = 2                         # at each end of the thin row
    stopper_units: int = 40
    stopper_l: int = 685
    vcas_cap: tuple = (100000, 100000)
    grep_cap: tuple = (140000, 140000)
    drain_pitch: int = 1700                  # drain stacks along a cascode finger
    drain_licons: int = 2                    # licons under each drain stack
    source_clearance: int = 0                # source li kept clear of a drain stack's li pad
    drain_band: int = 8000                   # met4 d_out band above the cascode row


def check_plan(plan):
    for name in ("thin_w", "thin_l", "thick_w", "thick_l", "stopper_l"):
        on_grid(getattr(plan, name), name)
    for name in ("vcas_cap", "grep_cap"):
        for value in getattr(plan, name):
            on_grid(value, name)
    if plan.thin_l < THIN_L_MIN:
        raise LayoutError(f"thin gate length {plan.thin_l} nm is under {THIN_L_MIN} nm")
    if plan.thick_l < THICK_L_MIN:
        raise LayoutError(f"thick gate length {plan.thick_l} nm is under {THICK_L_MIN} nm")
    for name in ("thin_w", "thick_w"):
        if getattr(plan, name) < FINGER_W_MIN:
            raise LayoutError(f"{name} of {getattr(plan, name)} nm is under {FINGER_W_MIN} nm")
    if len(plan.groups) != plan.pairs + 1:
        raise LayoutError(f"{plan.pairs} replica pairs need {plan.pairs + 1} output groups, not {len(plan.groups)}")
    for index, count in enumerate(plan.groups):
        if count < 2 or count % 2:
            raise LayoutError(f"output group {index} has {count} fingers; each group needs an even count of 2 or more")
    if tuple(plan.groups) != tuple(reversed(plan.groups)):
        raise LayoutError(f"output groups {plan.groups} are not symmetric about the centre")
    if plan.dummies < 1:
        raise LayoutError("the thin row needs at least one dummy finger at each end")
    if plan.stopper_units < 1:
        raise LayoutError("the gate stopper needs at least one unit")
    if plan.stopper_l < HRPOLY_L_MIN:
        raise LayoutError(f"stopper body length {plan.stopper_l} nm is under {HRPOLY_L_MIN} nm")
    if min(plan.vcas_cap + plan.grep_cap) < 1000:
        raise LayoutError("a mim side is under 1 um")
    pitch = plan.thick_l + SD_MIN
    if 2 * pitch - 2 * plan.thin_l - SD_MIN < SD_MIN:
        raise LayoutError("the thick pitch leaves no room for the thin source strips")
    for name in ("drain_pitch", "source_clearance", "drain_band"):
        on_grid(getattr(plan, name), name)
    if plan.drain_licons < 1:
        raise LayoutError("a drain stack needs at least one licon")
    # met3 pads at their spacing, and one source licon with its li ends between two stacks
    window = stack_li_height(plan.drain_licons) + 2 * plan.source_clearance + CUT["licon"] + 160
    least = max(STACK_PADS[2][2] + 300, window)
    if plan.drain_pitch < least:
        raise LayoutError(f"drain stack pitch {plan.drain_pitch} nm is under {least} nm")
    if plan.drain_band < 300:
        raise LayoutError(f"drain band of {plan.drain_band} nm is under the met4 width")


@dataclasses.dataclass
class Finger:
    role: str       # out, rep or dummy
    x: int          # left edge of the gate
    group: int      # element index, -1 for dummies


@dataclasses.dataclass
class Strip:
    kind: str       # source, drain or end
    x0: int
    x1: int
    role: str       # net role: vss, out, rep
    element: int

    @property
    def centre(self):
        return (self.x0 + self.x1) // 2


def thin_row(plan):
    """Fingers and source or drain strips of the thin row, left to right from x = 0.

    Each thin drain lies under a cascode source, so the source strips take up the rest of the thick pitch.
    """
    pitch = plan.thick_l + SD_MIN
    source = 2 * pitch - 2 * plan.thin_l - SD_MIN
    boundary = source + 2 * SD_MIN + ISLAND_GAP - SD_MIN
    elements = []
    for index, count in enumerate(plan.groups):
        elements.append(("out", count))
        if index < plan.pairs:
            elements.append(("rep", 2))
    fingers, strips = [], []
    x = 0

    def add_strip(kind, width, role, element):
        nonlocal x
        strips.append(Strip(kind, x, x + width, role, element))
        x += width

    def add_finger(role, element):
        nonlocal x
        fingers.append(Finger(role, x, element))
        x += plan.thin_l

    add_strip("end", SD_MIN, "vss", -1)
    for index in range(plan.dummies):
        add_finger("dummy", -1)
        add_strip("source", SD_MIN if index < plan.dummies - 1 else source, "vss", -1)
    for number, (role, count) in enumerate(elements):
        for finger in range(count):
            add_finger(role, number)
            if finger < count - 1:
                add_strip("drain" if finger % 2 == 0 else "source", SD_MIN if finger % 2 == 0 else source,
                          role if finger % 2 == 0 else "vss", number)
        if number < len(elements) - 1:
            add_strip("source", boundary, "vss", number)
    add_strip("source", source, "vss", len(elements) - 1)
    for index in range(plan.dummies):
        add_finger("dummy", -1)
        add_strip("source" if index < plan.dummies - 1 else "end", SD_MIN, "vss", -1)
    return elements, fingers, strips, x


def stress_terms(fingers, length, total):
    """SA, SB and 1/(SA + L/2) + 1/(SB + L/2) of each finger, in um."""
    rows = []
    for finger in fingers:
        sa = finger.x / 1000
        sb = (total - finger.x - length) / 1000
        half = length / 2000
        rows.append((finger, sa, sb, 1 / (sa + half) + 1 / (sb + half)))
    return rows


def stress_means(rows):
    means = {}
    for role in ("out", "rep"):
        values = [term for finger, sa, sb, term in rows if finger.role == role]
        means[role] = sum(values) / len(values)
    return means


def worst_mismatch(means):
    """Relative difference of the replica's mean stress term from the output's."""
    return means["rep"] / means["out"] - 1


def cascode_islands(plan, elements, strips):
    """For each element, its cascode island: source centres (over the thin drains), gate left edges, x0, x1."""
    islands = []
    for number, (role, count) in enumerate(elements):
        centres = [strip.centre for strip in strips if strip.kind == "drain" and strip.element == number]
        gates = []
        for centre in centres:
            gates += [centre - SD_MIN // 2 - plan.thick_l, centre + SD_MIN // 2]
        x0, x1 = gates[0] - SD_MIN, gates[-1] + plan.thick_l + SD_MIN
        drains = [x0 + SD_MIN // 2] + [(gates[i] + plan.thick_l + gates[i + 1]) // 2 for i in range(1, len(gates) - 1, 2)] + [x1 - SD_MIN // 2]
        islands.append({"role": role, "sources": centres, "gates": gates, "drains": drains, "x0": x0, "x1": x1})
        assert len(gates) == count
    return islands


def stack_heights(plan):
    """Centres of the drain stacks along a cascode finger, measured from its lower diffusion edge."""
    span = plan.thick_w - 2 * STACK_MARGIN - stack_li_height(plan.drain_licons)
    count = span // plan.drain_pitch + 1
    first = (plan.thick_w - (count - 1) * plan.drain_pitch) // 2
    first -= first % GRID
    return [first + index * plan.drain_pitch for index in range(count)]


# pa_output

def draw_pa_output(layout, plan, report=print):
    check_plan(plan)
    elements, fingers, strips, total = thin_row(plan)
    rows = stress_terms(fingers, plan.thin_l, total)
    means = stress_means(rows)
    mismatch = worst_mismatch(means)
    report("thin row fingers: role, sa um, sb um, 1/(sa+l/2)+1/(sb+l/2)")
    for finger, sa, sb, term in rows:
        report(f"  {finger.role:5s} {sa:8.3f} {sb:8.3f} {term:.5f}")
    report(f"mean stress term: output {means['out']:.5f}, replica {means['rep']:.5f}, replica off by {100 * mismatch:+.2f}%")
    if abs(mismatch) > 0.05:
        raise LayoutError(f"replica and output stress terms differ by {100 * mismatch:+.2f}%, over 5%")
    islands = cascode_islands(plan, elements, strips)

    cell = layout.create_cell("pa_output")
    drawing = Drawing(layout, cell)
    tw, tl, cw, cl = plan.thin_w, plan.thin_l, plan.thick_w, plan.thick_l

    # thin row
    drawing.box("diff", 0, 0, total, tw)
    drawing.box("nsdm", -IMPLANT, -IMPLANT, total + IMPLANT, tw + IMPLANT)
    gate_fingers(drawing, [finger.x for finger in fingers], tl, 0, tw)
    for strip in strips:
        sd_contact(drawing, strip.centre, 0, tw)
        if strip.kind != "drain":
            drawing.box("met1", strip.centre - 130, 40, strip.centre + 130, tw - 40)
    npc_strip(drawing, fingers[0].x - 100, fingers[-1].x + tl + 100, 0, -1)
    npc_strip(drawing, fingers[0].x - 100, fingers[-1].x + tl + 100, tw, +1)

    # thin gate bars, per element and for the dummies at each end
    spans = {}
    for finger in fingers:
        key = finger.group if finger.role != "dummy" else ("dummy", finger.x < total // 2)
        low, high = spans.get(key, (finger.x, finger.x + tl))
        spans[key] = (min(low, finger.x), max(high, finger.x + tl))
    for key, (x0, x1) in spans.items():
        dummy = isinstance(key, tuple)
        gate_bar(drawing, x0, x1, 0, -1, metal=not dummy)
        if not dummy:
            gate_bar(drawing, x0, x1, tw, +1)

    # thin sources to the vss band
    vss_band = (300, tw - 300)
    for strip in strips:
        if strip.role == "vss":
            cuts(drawing, "via1", strip.centre - 130 + 55, vss_band[0] + 85, strip.centre + 130 - 55, vss_band[1] - 85)

    # cascode row
    # drains rise through sparse stacks to met4 and the source li stops beside each stack, because source and
    # drain metal side by side along the fingers coupled d_out to mid_out by about 200 fF, enough to make the
    # drain conductance negative at high frequency
    yc = tw + 5800
    stacks = [yc + height for height in stack_heights(plan)]
    # the d_out band sits above the cascode ring, which must stay within 15 um of the diffusion (LU.2)
    ring_top = yc + cw + 1300 + RING
    out_band = (ring_top + 600, ring_top + 600 + plan.drain_band)
    rep_band = (tw + 3250, tw + 3750)
    half = DRAIN_STRIP // 2
    for island in islands:
        drawing.box("diff", island["x0"], yc, island["x1"], yc + cw)
        gate_fingers(drawing, island["gates"], cl, yc, yc + cw)
        for x in island["sources"]:
            source_segments(drawing, x, yc, yc + cw, stacks, plan.drain_licons, plan.source_clearance)
        for x in island["drains"]:
            for y in stacks:
                drain_stack(drawing, x, y, plan.drain_licons)
            if island["role"] == "out":
                drawing.box("met4", x - half, stacks[0] - half, x + half, out_band[1])
            else:
                drawing.box("met4", x - half, rep_band[0], x + half, stacks[-1] + half)
        x0, x1 = island["gates"][0], island["gates"][-1] + cl
        # the bottom li strip reaches the end drains, where the stubs down to the vcas bus sit
        gate_bar(drawing, x0, x1, yc, -1, li_span=(island["x0"], island["x1"]))
        gate_bar(drawing, x0, x1, yc + cw, +1, metal=True)
    row_x0 = min(island["x0"] for island in islands)
    row_x1 = max(island["x1"] for island in islands)
    drawing.box("nsdm", row_x0 - IMPLANT, yc - IMPLANT, row_x1 + IMPLANT, yc + cw + IMPLANT)
    drawing.box("hvntm", row_x0 - HVNTM, yc - HVNTM, row_x1 + HVNTM, yc + cw + HVNTM)
    npc_strip(drawing, row_x0, row_x1, yc, -1)
    npc_strip(drawing, row_x0, row_x1, yc + cw, +1)

    # mid nets, each thin drain straight up to the cascode source above it
    for strip in strips:
        if strip.kind == "drain":
            drawing.box("met1", strip.centre - 130, 40, strip.centre + 130, yc + cw - 40)

    # each mid net is one node in the schematic, so its columns are tied across by a met2 strap
    mid_straps = {"out": (tw + 1900, tw + 2300), "rep": (tw + 2700, tw + 3100)}
    for role, (low, high) in mid_straps.items():
        columns = [strip.centre for strip in strips if strip.kind == "drain" and strip.role == role]
        drawing.box("met2", columns[0] - 200, low, columns[-1] + 200, high)
        for x in columns:
            cuts(drawing, "via1", x - 75, low + 85, x + 75, high - 85)

    # rings
    ring_x0, ring_x1 = -3000, total + 3000
    thin_ring = (ring_x0, -2140, ring_x1, tw + 2000 + RING)
    tap_ring(drawing, *thin_ring, metal_sides="lrb")
    thick_ring = (ring_x0, yc - 2000, ring_x1, ring_top)
    tap_ring(drawing, *thick_ring, metal_sides="lrt")
    drawing.box("hvi", ring_x0 - 400, thick_ring[1] - 400, ring_x1 + 400, thick_ring[3] + 400)
    for x in (ring_x0, ring_x1 - RING):
        drawing.box("met1", x, thin_ring[1], x + RING, thick_ring[3])

    # vss band over the thin row, onto the ring sides
    drawing.box("met2", ring_x0, vss_band[0], ring_x1, vss_band[1])
    for x in (ring_x0, ring_x1 - RING):
        cuts(drawing, "via1", x + 95, vss_band[0] + 85, x + RING - 95, vss_band[1] - 85)

    # thin gate buses: gate_out on the bottom met1 strips, g_rep on tabs below
    bottom_out = (-560, -160)
    bottom_rep = (-1400, -1080)
    top_out = (tw + 700, tw + 1020)
    top_rep = (tw + 1300, tw + 1620)
    left_link, right_link = ring_x0 - 5000, ring_x1 + 2000
    drawing.box("met2", ring_x0 - 200, bottom_out[0], right_link + 400, bottom_out[1])
    drawing.box("met2", ring_x0 - 200, top_out[0], right_link + 400, top_out[1])
    drawing.box("met2", left_link - 400, bottom_rep[0], ring_x1 + 200, bottom_rep[1])
    drawing.box("met2", left_link - 400, top_rep[0], ring_x1 + 200, top_rep[1])
    for number, (role, count) in enumerate(elements):
        x0, x1 = spans[number]
        centre = (x0 + x1) // 2
        if role == "out":
            cuts(drawing, "via1", x0 + 85, -435, x1 - 85, -285, pitch=640)
        else:
            drawing.box("met1", centre - 200, bottom_rep[0], centre + 200, -215)
            cuts(drawing, "via1", centre - 75, bottom_rep[0] + 85, centre + 75, bottom_rep[1] - 85)
        # top stubs on the sources that flank and split the element
        for strip in strips:
            if strip.kind != "source" or strip.role != "vss":
                continue
            inside = x0 < strip.centre < x1
            left = strip.x1 == x0
            right = strip.x0 == x1
            if not (inside or left or right):
                continue
            if strip.x1 - strip.x0 > 1200:
                stub = strip.centre + (420 if left else -420)
            else:
                stub = strip.centre
            bus = top_out if role == "out" else top_rep
            # the li strip reaches out over the flanking source to the stub
            drawing.box("li", min(stub - 145, x0), tw + END_CAP + 50, max(stub + 145, x1), tw + END_CAP + 280)
            cuts(drawing, "mcon", stub - 85, tw + END_CAP + 80, stub + 85, tw + END_CAP + 250)
            drawing.box("met1", stub - 145, tw + END_CAP + 20, stub + 145, bus[1] + 30)
            cuts(drawing, "via1", stub - 75, bus[0] + 85, stub + 75, bus[1] - 85)

    # dummy gates to the ring below through li
    for key, (x0, x1) in spans.items():
        if isinstance(key, tuple):
            if key[1]:
                drawing.box("li", ring_x0, -END_CAP - 280, x1, -END_CAP - 50)
            else:
                drawing.box("li", x0, -END_CAP - 280, ring_x1, -END_CAP - 50)

    # cascode gate buses: met2 below, met1 strap above, joined on the left
    vcas_bottom = (yc - 1300, yc - 980)
    vcas_link = ring_x0 - 2500
    drawing.box("met2", vcas_link - 400, vcas_bottom[0], ring_x1 - 600, vcas_bottom[1])
    for island in islands:
        x0, x1 = island["gates"][0], island["gates"][-1] + cl
        for x in island["drains"]:
            drawing.box("met1", x - 145, vcas_bottom[0] - 30, x + 145, yc - END_CAP - 20)
            cuts(drawing, "mcon", x - 85, yc - END_CAP - 250, x + 85, yc - END_CAP - 80)
            cuts(drawing, "via1", x - 75, vcas_bottom[0] + 85, x + 75, vcas_bottom[1] - 85)
    top_strap = (yc + cw + END_CAP + 20, yc + cw + END_CAP + 310)
    drawing.box("met1", row_x0, top_strap[0], row_x1, top_strap[1])
    drawing.box("met1", ring_x0 + RING + 400, top_strap[0], row_x0, top_strap[1])
    drawing.box("met2", vcas_link - 400, top_strap[0] - 30, ring_x0 + RING + 1200, top_strap[1] + 30)
    cuts(drawing, "via1", ring_x0 + RING + 450, top_strap[0] + 55, ring_x0 + RING + 1000, top_strap[1] - 55)

    # drain bands on met4, d_out above the cascode row and d_rep between the rows, out to the right
    edge = ring_x1 + 4000
    drawing.box("met4", row_x0 - 200, out_band[0], edge, out_band[1])
    drawing.box("met4", row_x0 - 200, rep_band[0], edge, rep_band[1])

    # links on met3: g_rep on the left, vcas on the left further in, gate_out on the right
    drawing.box("met3", left_link - 400, bottom_rep[0] - 200, left_link + 400, top_rep[1] + 200)
    for bus in (bottom_rep, top_rep):
        cuts(drawing, "via2", left_link - 300, bus[0] + 60, left_link + 300, bus[1] - 60)
    drawing.box("met3", right_link - 400, bottom_out[0] - 200, right_link + 400, top_out[1] + 200)
    for bus in (bottom_out, top_out):
        cuts(drawing, "via2", right_link - 300, bus[0] + 60, right_link + 300, bus[1] - 60)

    # vcas mim above the d_out band, bottom plate down to the ring's top left corner beside the band, since
    # met3 on vss under the band would load d_out
    vw, vl = plan.vcas_cap
    vx0 = ring_x0 + 1000
    vy0 = out_band[1] + 2500
    tie = row_x0 - 1200
    mim(drawing, vx0, vy0, vw, vl, margin=1000)
    drawing.box("met3", ring_x0, thick_ring[3] - RING, tie, vy0)
    via_stack(drawing, ring_x0, thick_ring[3] - RING, tie, thick_ring[3] + 600, "met1", "met3")
    drawing.box("met3", vcas_link - 400, vcas_bottom[0] - 200, vcas_link + 400, vy0 + 3000)
    cuts(drawing, "via2", vcas_link - 300, vcas_bottom[0] + 60, vcas_link + 300, vcas_bottom[1] - 60)
    cuts(drawing, "via2", vcas_link - 300, top_strap[0] + 30, vcas_link + 300, top_strap[1] - 30)
    drawing.box("met4", vcas_link - 400, vy0 + 1000, vx0 + 1000, vy0 + 3000)
    cuts(drawing, "via3", vcas_link - 300, vy0 + 1100, vcas_link + 300, vy0 + 2900)

    # g_rep mim to the left, bottom plate down to a vss strip joined to the thin ring
    gw, gl = plan.grep_cap
    gx1 = left_link - 3000
    gx0 = gx1 - gw
    gy0 = thin_ring[1] + 3000
    mim(drawing, gx0, gy0, gw, gl, margin=1000)
    drawing.box("met3", gx0 - 1000, thin_ring[1], gx1 + 1000, gy0)
    drawing.box("met1", gx0 - 1000, thin_ring[1], ring_x0 + RING, thin_ring[1] + RING)
    via_stack(drawing, gx0 - 1000, thin_ring[1], gx1 + 1000, thin_ring[1] + RING + 400, "met1", "met3")
    drawing.box("met4", gx1 - 1000, gy0 + 4000, left_link + 400, gy0 + 6000)
    cuts(drawing, "via3", left_link - 300, max(gy0 + 4100, bottom_rep[0] + 100), left_link + 300, gy0 + 5900)

    # gate stopper below the thin ring, parallel units in rows that alternate their ends
    units, length = plan.stopper_units, plan.stopper_l
    columns = math.ceil(math.sqrt(units))
    rows_needed = math.ceil(units / columns)
    unit_h = 2 * HRPOLY_HEAD + length
    row_pitch = unit_h + 600
    col_pitch = HRPOLY_W + 600
    sx0 = right_link - 1000 - columns * col_pitch
    sy1 = thin_ring[1] - 2500
    sy0 = sy1 - rows_needed * row_pitch + 600
    placed = 0
    heads = {}
    for row in range(rows_needed):
        for column in range(columns):
            if placed == units:
                break
            x = sx0 + column * col_pitch
            y = sy0 + row * row_pitch
            low, high = hrpoly_unit(drawing, x, y, length)
            for boundary, box in ((row, low), (row + 1, high)):
                heads.setdefault(boundary, []).append(box)
            placed += 1
    array = (sx0, sy0, sx0 + columns * col_pitch - 600, sy0 + rows_needed * row_pitch - 600)
    hrpoly_marks(drawing, *array)
    gout_spine = sx0 - 2000
    gate_spine = right_link
    for boundary, boxes in heads.items():
        low = min(box[1] for box in boxes)
        high = max(box[3] for box in boxes)
        x0 = min(box[0] for box in boxes)
        x1 = max(box[2] for box in boxes)
        to_gate = boundary % 2 == 1
        spine = gate_spine if to_gate else gout_spine
        drawing.box("met1", min(x0, spine - 400), low + 60, max(x1, spine + 400), high - 60)
        cuts(drawing, "via1", spine - 300, low + 160, spine + 300, high - 160)
    drawing.box("met2", gout_spine - 400, array[1] - 1000, gout_spine + 400, array[3])
    drawing.box("met2", gate_spine - 400, array[1], gate_spine + 400, bottom_out[1])

    # ports
    drawing.label("met2", "g_out", gout_spine, array[1] - 600)
    drawing.label("met2", "g_rep", left_link, (bottom_rep[0] + bottom_rep[1]) // 2)
    drawing.label("met2", "vcas", vcas_link, (vcas_bottom[0] + vcas_bottom[1]) // 2)
    drawing.label("met4", "d_out", edge - 500, (out_band[0] + out_band[1]) // 2)
    drawing.label("met4", "d_rep", edge - 500, (rep_band[0] + rep_band[1]) // 2)
    drawing.label("met1", "vss", ring_x0 + RING // 2, thin_ring[1] + RING // 2)

    # gate resistance, absent from a capacitance-only extraction
    counts = {"out": 0, "rep": 0}
    for finger in fingers:
        if finger.role in counts:
            counts[finger.role] += 1
    thin = finger_gate_ohms(tw / 1000, tl / 1000)
    thick = finger_gate_ohms(cw / 1000, cl / 1000)
    resistances = {
        "xin_out": (thin, counts["out"]),
        "xin_rep": (thin, counts["rep"]),
        "xcas_out": (thick, counts["out"]),
        "xcas_rep": (thick, counts["rep"]),
    }
    report("gate resistance, poly contacted at both ends (ohm per finger, fingers, ohm in parallel)")
    for name, (one, count) in resistances.items():
        report(f"  {name:9s} {one:8.2f} {count:4d} {one / count:8.3f}")
    report(f"gate stopper: {units} units of 5.73 x {length / 1000:g} um, {hrpoly_ohms(length / 1000, units):.3f} ohm")
    return cell, {name: one / count for name, (one, count) in resistances.items()}


# bias_dac

TAP_W = 290

# drain tracks over each unit row, from the row's lower diffusion edge
TRACK_SLOTS = {"unit_drain0": 700, "unit_drain1": 1300, "unit_drain2": 1900, "vbias": 2500,
               "unit_drain3": 3100, "unit_drain4": 3700, "unit_drain5": 4300}
TRACK_W = 260


@dataclasses.dataclass
class DacPlan:
    rows: int = 5                    # active units, without the dummy ring
    columns: int = 23
    pedestal: int = 52
    bits: int = 6
    unit_w: int = 5000
    unit_l: int = 2000
    unit_sd: int = 290
    unit_pitch: int = 3000
    unit_gap: int = 1400             # between unit rows, holding an n-tap rung
    switch_w: int = 500              # for each unit the switch steers
    switch_w_min: int = 420
    switch_finger_max: int = 4000
    short_l: int = 150
    short_sd: int = 360
    inverter_n_w: int = 420
    inverter_p_w: int = 840
    master_w: int = 10000
    master_fingers: int = 2
    mim_side: int = 50000
    feed_w: int = 1000
    feed_l: int = 14200


def check_dac_plan(dac):
    for field in dataclasses.fields(dac):
        if field.name not in ("rows", "columns", "pedestal", "bits", "master_fingers"):
            on_grid(getattr(dac, field.name), field.name)
    if dac.feed_l < HRPOLY_L_MIN:
        raise LayoutError(f"feed body length {dac.feed_l} nm is under {HRPOLY_L_MIN} nm")
    if dac.mim_side < 2000:
        raise LayoutError(f"mim side {dac.mim_side} nm is too small for its vias")


def unit_roles(dac):
    """Bit number or 'pedestal' for each active place, every bit point-symmetric about the centre."""
    rows, columns, bits = dac.rows, dac.columns, dac.bits
    if rows % 2 == 0 or columns % 2 == 0:
        raise LayoutError(f"a {rows} x {columns} array has no centre unit for bit 0")
    total = rows * columns
    needed = dac.pedestal + 2 ** bits - 1
    if needed != total:
        raise LayoutError(f"{needed} units do not fill a {rows} x {columns} array")
    centre = (rows // 2, columns // 2)
    pairs = [divmod(index, columns) for index in range((total - 1) // 2)]
    roles = {centre: 0}
    free = list(range(len(pairs)))
    for bit in range(bits - 1, 0, -1):
        count = 2 ** (bit - 1)
        chosen = [free[int((index + 0.5) * len(free) / count)] for index in range(count)]
        for index in chosen:
            row, column = pairs[index]
            roles[(row, column)] = bit
            roles[(rows - 1 - row, columns - 1 - column)] = bit
            free.remove(index)
    for index in free:
        row, column = pairs[index]
        roles[(row, column)] = "pedestal"
        roles[(rows - 1 - row, columns - 1 - column)] = "pedestal"
    return roles


def drain_net(role):
    return "vbias" if role == "pedestal" else f"unit_drain{role}"


def tap_ladder(drawing, kind, left, right, bottom, top, rungs):
    """Tap sides from bottom to top with a rung across at each (low, high)."""
    tap_strip(drawing, kind, left, bottom, left + TAP_W, top)
    tap_strip(drawing, kind, right - TAP_W, bottom, right, top)
    for low, high in rungs:
        tap_strip(drawing, kind, left, low, right, high, contacts=[tap_cuts(left + 310, low, right - 310, high)])


def draw_array(drawing, dac, roles):
    """Units with a ring of dummies in one n-well; returns where the buses and the vbp comb are."""
    rows, columns = dac.rows, dac.columns
    half = dac.unit_l // 2
    diff_half = half + dac.unit_sd
    column_offset = half + dac.unit_sd // 2
    pitch_y = dac.unit_w + dac.unit_gap
    if dac.unit_pitch < 2 * diff_half + DIFF_SPACE:
        raise LayoutError(f"unit pitch {dac.unit_pitch} nm leaves less than {DIFF_SPACE} nm between units")
    tap_low, tap_high = 650, 940
    if dac.unit_gap - tap_high < DIFF_SPACE + POLY_END:
        raise LayoutError(f"a {dac.unit_gap} nm gap between unit rows cannot hold the tap rung")
    if dac.unit_w // 2 + tap_low > LATCHUP_REACH:
        raise LayoutError(f"{dac.unit_w} nm units reach farther than {LATCHUP_REACH} nm from their taps")
    slots = sorted(TRACK_SLOTS.values())
    pad = via_pad("via1")
    if min(b - a for a, b in zip(slots, slots[1:])) < pad + MET2_SPACE:
        raise LayoutError("drain tracks closer than their via pads allow")
    if slots[0] < pad or slots[-1] > dac.unit_w - pad:
        raise LayoutError(f"drain tracks do not fit over {dac.unit_w} nm units")
    xs = [column * dac.unit_pitch for column in range(columns + 2)]
    ys = [row * pitch_y for row in range(rows + 2)]
    left = xs[0] - diff_half - 500 - TAP_W
    right = xs[-1] + diff_half + 500 + TAP_W
    bottom = -500 - TAP_W
    top = ys[-1] + dac.unit_w + tap_high

    # well and its ladder of taps
    drawing.box("nwell", left - NWELL_ENCLOSE, bottom - NWELL_ENCLOSE, right + NWELL_ENCLOSE, top + NWELL_ENCLOSE)
    rungs = [(bottom, bottom + TAP_W)] + [(y + dac.unit_w + tap_low, y + dac.unit_w + tap_high) for y in ys]
    tap_ladder(drawing, "n", left, right, bottom, top, rungs)

    # units
    gate_y = dac.unit_w + HEAD_LICON + CUT["licon"] // 2
    vias = {}
    for row, y0 in enumerate(ys):
        y1 = y0 + dac.unit_w
        drawing.box("psdm", xs[0] - diff_half - IMPLANT, y0 - IMPLANT, xs[-1] + diff_half + IMPLANT, y1 + IMPLANT)
        for column, xc in enumerate(xs):
            active = 0 < row <= rows and 0 < column <= columns
            role = roles[(row - 1, column - 1)] if active else "dummy"
            drawing.box("diff", xc - diff_half, y0, xc + diff_half, y1)
            drawing.box("poly", xc - half, y0 - POLY_END, xc + half, y1 + HEAD_LICON)
            gate_head(drawing, xc - half, xc + half, y1, +1, span=1200)
            reach = y1 + tap_low + 50
            sd_column(drawing, xc - column_offset, y0, y1, met1_high=y1 + tap_high, li_high=reach)
            sd_column(drawing, xc + column_offset, y0, y1, li_high=reach if role == "dummy" else None)
            if role == "dummy":
                drawing.box("li", xc - 200, y0 + gate_y, xc + 200, reach)
                continue
            via(drawing, xc, y0 + gate_y, "li", "met2")
            net = drain_net(role)
            via(drawing, xc + column_offset, y0 + TRACK_SLOTS[net], "met1", "met2")
            vias.setdefault((row, net), []).append(xc + column_offset)

    # vbp comb on the left
    comb_x = left - 1000
    gate_rows = [ys[row] + gate_y for row in range(1, rows + 1)]
    last_gate = xs[columns]
    for y in gate_rows:
        drawing.box("met2", comb_x - 250, y - 130, last_gate + 165, y + 130)
    drawing.box("met2", comb_x - 250, gate_rows[0] - 130, comb_x + 250, gate_rows[-1] + 130)

    # drain tracks to the buses on the right
    nets = ["vbias"] + [f"unit_drain{bit}" for bit in range(dac.bits)]
    buses = {net: right + 1000 + index * 900 for index, net in enumerate(nets)}
    reach = {}
    for (row, net), places in vias.items():
        y = ys[row] + TRACK_SLOTS[net]
        drawing.box("met2", min(places) - 130, y - TRACK_W // 2, buses[net] + 140, y + TRACK_W // 2)
        via(drawing, buses[net], y, "met2", "met3")
        reach.setdefault(net, []).append(y)
    return {"left": left, "right": right, "bottom": bottom, "top": top, "buses": buses, "bus_reach": reach,
            "comb": (comb_x, gate_rows[0], gate_rows[-1]), "xs": xs, "ys": ys}


def free_place(candidates, taken, clearance):
    """The candidate farthest from every taken place; fails below the clearance."""
    best = max(candidates, key=lambda place: min(abs(place - other) for other in taken))
    if min(abs(best - other) for other in taken) < clearance:
        raise LayoutError(f"no place keeps {clearance} nm from the vias already on the bus")
    return best


# switches, inverters and master

def switch_size(dac, bit):
    width = max(dac.switch_w_min, dac.switch_w * 2 ** bit)
    fingers = -(-width // dac.switch_finger_max)
    finger, rest = divmod(width, fingers)
    if rest or finger % GRID:
        raise LayoutError(f"bit {bit} switch finger of {width / fingers:g} nm is off the {GRID} nm grid")
    return width, fingers, finger


def switch_nets(fingers):
    """Nets of each diffusion, then which gates steer; one finger shares the unit drain in the middle."""
    if fingers == 1:
        return ["vbias", "unit_drain", "vss"], ["steer", "dump"]
    if fingers % 2:
        raise LayoutError(f"{fingers} switch fingers cannot share their unit drains in pairs")
    nets = []
    for drain in ["vbias"] * (fingers // 2) + ["vss"] * (fingers // 2):
        nets += ["unit_drain", drain]
    return nets + ["unit_drain"], ["steer"] * fingers + ["dump"] * fingers


def draw_switch_band(drawing, dac, bit, x_tie, x_island, y_line, x_pad, buses):
    """One bit's steering and dump pfets in their own n-well below the p-tap line at y_line."""
    width, fingers, finger = switch_size(dac, bit)
    nets, roles = switch_nets(fingers)
    top = y_line - 1600
    bottom = top - finger
    heads = ["top" if role == "steer" else "bottom" for role in roles]
    row = mos_row(drawing, "p", x_island, bottom, finger, dac.short_l, dac.short_sd, heads)
    y_drain = top + 750
    y_bias = top + 1250
    y_tap = bottom - 1100
    half = via_pad("via1") // 2
    for x, net in zip(row["columns"], nets):
        if net == "unit_drain":
            sd_column(drawing, x, bottom, top, met1_high=y_drain + half)
            via(drawing, x, y_drain, "met1", "met2")
        elif net == "vbias":
            sd_column(drawing, x, bottom, top, met1_high=y_bias + half)
            via(drawing, x, y_bias, "met1", "met2")
        else:
            sd_column(drawing, x, bottom, top, met1_low=y_tap + 100)

    # body tie to the unit drain
    tie_top = bottom + max(finger, 410)
    tap_strip(drawing, "n", x_tie, bottom, x_tie + 410, tie_top)
    x_tie_centre = x_tie + 205
    drawing.box("met1", x_tie_centre - 130, bottom, x_tie_centre + 130, y_drain + half)
    via(drawing, x_tie_centre, y_drain, "met1", "met2")
    drawing.box("nwell", x_tie - NWELL_ENCLOSE, bottom - 650, row["x1"] + NWELL_ENCLOSE, top + 600)
    well = (bottom - 650, top + 600)

    # gate lines out to the right
    lines = {}
    for role, side, edge in (("steer", +1, top), ("dump", -1, bottom)):
        spans = [span for span, which in zip(row["gates"], roles) if which == role]
        low, high = sorted((edge + side * HEAD_LICON, edge + side * (HEAD_LICON + CUT["licon"])))
        first = (spans[0][0] + spans[0][1]) // 2 - CUT["licon"] // 2
        last = (spans[-1][0] + spans[-1][1]) // 2 + CUT["licon"] // 2
        npc_strip(drawing, first - 100, last + 100, edge, side, gap=HEAD_GAP)
        drawing.box("li", first - 80, low, x_pad + 85, high)
        y = (low + high) // 2
        via(drawing, x_pad, y, "li", "met2")
        lines[role] = y

    # unit drain and vbias lines to the buses
    drain_columns = [x for x, net in zip(row["columns"], nets) if net == "unit_drain"]
    bias_columns = [x for x, net in zip(row["columns"], nets) if net == "vbias"]
    drain_bus = buses[f"unit_drain{bit}"]
    drawing.box("met2", drain_bus - 140, y_drain - 130, max(drain_columns) + 130, y_drain + 130)
    via(drawing, drain_bus, y_drain, "met2", "met3")
    drawing.box("met2", buses["vbias"] - 140, y_bias - 130, max(bias_columns) + 130, y_bias + 130)
    via(drawing, buses["vbias"], y_bias, "met2", "met3")
    return {"select_n": lines["steer"], "select": lines["dump"], "tap_line": y_tap, "drain": y_drain,
            "bias": y_bias, "x1": row["x1"], "well": well}


def draw_inverter_pair(drawing, dac, x_out, rail_top):
    """Buffer and driver inverters of one bit below the vss rail; returns the via stacks to land on."""
    top = rail_top - TAP_W - 350
    n_bottom = top - dac.inverter_n_w
    p_top = n_bottom - 1200
    p_bottom = p_top - dac.inverter_p_w
    x0 = x_out - dac.short_sd // 2
    n_row = mos_row(drawing, "n", x0, n_bottom, dac.inverter_n_w, dac.short_l, dac.short_sd, [None, None])
    mos_row(drawing, "p", x0, p_bottom, dac.inverter_p_w, dac.short_l, dac.short_sd, [None, None])
    out1, middle, out2 = n_row["columns"]
    (g1x0, g1x1), (g2x0, g2x1) = n_row["gates"]
    g1, g2 = (g1x0 + g1x1) // 2, (g2x0 + g2x1) // 2
    drawing.box("poly", g1x0, p_top, g1x1, n_bottom)
    drawing.box("poly", g2x0, p_top, g2x1, n_bottom)

    # gate contacts at two heights in the gap
    licon = CUT["licon"]
    low = p_top + 250
    high = p_top + 790
    for centre, y in ((g1, low), (g2, high)):
        drawing.box("poly", centre - 135, y - 80, centre + 135, y + licon + 80)
        cuts(drawing, "licon", centre - 85, y, centre + 85, y + licon)
    drawing.box("npc", g1 - 185, low - 100, g2 + 185, high + licon + 100)
    drawing.box("li", g1 - 165, low, middle + 85, low + licon)
    drawing.box("li", out1 - 85, high, g2 + 165, high + licon)
    cuts(drawing, "mcon", out1 - 85, high, out1 + 85, high + licon)

    # drains joined through the gap, sources to the rails
    for x in (out1, out2):
        sd_column(drawing, x, n_bottom, top, met1_low=p_bottom)
        sd_column(drawing, x, p_bottom, p_top)
    rail_bottom = p_bottom - 350 - TAP_W
    sd_column(drawing, middle, n_bottom, top, met1_high=rail_top - 100)
    sd_column(drawing, middle, p_bottom, p_top, met1_low=rail_bottom + 100)

    # input up to met3
    y_in = low + licon // 2
    via(drawing, middle, y_in, "li", "met3")

    # landings for the select lines
    y_land = (n_bottom + top) // 2
    for x, offset in ((out1, -250), (out2, +250)):
        via(drawing, x, y_land, "met1", "met2")
        via(drawing, x + offset, y_land, "met2", "met3")
    return {"select_n": out1 - 250, "select": out2 + 250, "d": middle, "y_in": y_in, "y_land": y_land,
            "x0": n_row["x0"], "x1": n_row["x1"], "n_top": top, "p_top": p_top, "p_bottom": p_bottom,
            "rail": (rail_bottom, rail_bottom + TAP_W)}


def draw_master(drawing, dac, x0, y_top):
    """Diode-connected nfet fingers below y_top, gate joined to the drain in li."""
    if dac.master_fingers != 2:
        raise LayoutError("the master is drawn as two fingers around one drain")
    finger = dac.master_w // dac.master_fingers
    bottom = y_top - finger
    row = mos_row(drawing, "n", x0, bottom, finger, dac.short_l, dac.short_sd, ["top", "top"])
    source_a, drain, source_b = row["columns"]
    near = y_top + HEAD_LICON
    spans = row["gates"]
    # the join covers the heads' li in full, so that no notch is left beside the drain column
    drawing.box("li", (spans[0][0] + spans[0][1]) // 2 - 165, y_top + HEAD_GAP + 50,
                (spans[1][0] + spans[1][1]) // 2 + 165, y_top + HEAD_GAP + 280)
    npc_strip(drawing, spans[0][0] - 100, spans[1][1] + 100, y_top, +1, gap=HEAD_GAP)
    y_tap = bottom - 350 - TAP_W
    sd_column(drawing, drain, bottom, y_top, li_high=near + 50)
    sd_column(drawing, source_a, bottom, y_top, met1_low=y_tap + 100)
    sd_column(drawing, source_b, bottom, y_top, met1_low=y_tap + 100)
    y_drain = bottom + finger // 2
    via(drawing, drain, y_drain, "met1", "met2")
    return {"drain": (drain, y_drain), "tap_line": (y_tap, y_tap + TAP_W), "x1": row["x1"]}


def draw_bias_dac(layout, dac):
    check_dac_plan(dac)
    cell = layout.create_cell("bias_dac")
    drawing = Drawing(layout, cell)
    roles = unit_roles(dac)
    array = draw_array(drawing, dac, roles)
    buses = array["buses"]
    reach = {net: list(ys) for net, ys in array["bus_reach"].items()}

    # switch column below and right of the buses
    left = max(buses.values()) + 1500
    x_tie = left + 790
    x_island = left + 1500
    widest = max(switch_size(dac, bit)[1] for bit in range(dac.bits))
    island_width = 2 * widest * dac.short_l + (2 * widest + 1) * dac.short_sd
    x_pad = x_island + island_width + 450
    right = x_pad + 600 + TAP_W
    y_first = -1710
    y_line = y_first
    lines = [(y_line, y_line + TAP_W)]
    bands = []
    for bit in range(dac.bits):
        band = draw_switch_band(drawing, dac, bit, x_tie, x_island, y_line, x_pad, buses)
        if bands and bands[-1]["well"][0] - band["well"][1] < NWELL_SPACE:
            raise LayoutError(f"the wells of bits {bit - 1} and {bit} are closer than {NWELL_SPACE} nm")
        bands.append(band)
        reach[f"unit_drain{bit}"].append(band["drain"])
        reach["vbias"].append(band["bias"])
        y_line = band["tap_line"]
        lines.append((y_line, y_line + TAP_W))
    column_bottom = y_line

    # inverter row on the right, hanging from the last rung
    rail_top = column_bottom + TAP_W
    pairs = []
    x_out = right + 1500
    for bit in range(dac.bits):
        pairs.append(draw_inverter_pair(drawing, dac, x_out, rail_top))
        x_out += 2400
    row_right = pairs[-1]["select"] + 600
    tap_strip(drawing, "p", left, column_bottom, row_right, rail_top,
              contacts=[tap_cuts(left + 310, column_bottom, right - 310, rail_top),
                        tap_cuts(right + 20, column_bottom, row_right, rail_top)])
    vdd_low, vdd_high = pairs[0]["rail"]
    row_left = pairs[0]["select_n"] - 600
    tap_strip(drawing, "n", row_left, vdd_low, row_right, vdd_high)
    drawing.box("nwell", row_left - NWELL_ENCLOSE, vdd_low - NWELL_ENCLOSE, row_right + NWELL_ENCLOSE,
                pairs[0]["n_top"] - dac.inverter_n_w - 600)
    for bit, (band, pair) in enumerate(zip(bands, pairs)):
        for net in ("select_n", "select"):
            y = band[net]
            drawing.box("met2", x_pad, y - 130, pair[net] + 140, y + 130)
            via(drawing, pair[net], y, "met2", "met3")
            drawing.box("met3", pair[net] - 170, pair["y_land"], pair[net] + 170, y)
        bottom = vdd_low - 1000
        drawing.box("met3", pair["d"] - 170, bottom, pair["d"] + 170, pair["y_in"])
        drawing.label("met3", f"d{bit}", pair["d"], bottom + 200)

    # master below the switch column
    master = draw_master(drawing, dac, x_island, column_bottom - 700)
    master_low, master_high = master["tap_line"]
    tap_ladder(drawing, "p", left, right, master_low, y_first + TAP_W, lines[:-1] + [(master_low, master_high)])
    x_drain, y_drain = master["drain"]
    drawing.box("met2", buses["vbias"] - 140, y_drain - 130, x_drain + 130, y_drain + 130)
    via(drawing, buses["vbias"], y_drain, "met2", "met3")
    reach["vbias"].append(y_drain)

    # vdd from the inverter row up to the array's ring
    drawing.box("met1", row_right, vdd_low, row_right + 1500, vdd_high)
    x_vdd = row_right + 1200
    y_vdd = (vdd_low + vdd_high) // 2
    y_ring = array["bottom"] + TAP_W // 2
    via(drawing, x_vdd, y_vdd, "met1", "met3")
    drawing.box("met3", x_vdd - 250, y_vdd, x_vdd + 250, y_ring)
    via(drawing, x_vdd, y_ring, "met2", "met3")
    drawing.box("met2", array["right"] - 300, y_ring - 130, x_vdd + 140, y_ring + 130)
    via(drawing, array["right"] - TAP_W // 2, y_ring, "met1", "met2")

    # feed resistor from vbias to g_out, left of the buses
    x_feed = buses["vbias"] - 5000
    feed_top = array["bottom"] - 5700
    feed_x0 = x_feed - dac.feed_w // 2
    feed_y0 = feed_top - dac.feed_l - HRPOLY_HEAD
    heads = hrpoly_unit(drawing, feed_x0, feed_y0, dac.feed_l, width=dac.feed_w)
    hrpoly_marks(drawing, feed_x0, feed_y0, feed_x0 + dac.feed_w, heads[1][3])
    for x0, low, x1, high in heads:
        drawing.box("met1", x0, low + 60, x1, high - 60)
    (x_low, y_low), (x_high, y_high) = [((x0 + x1) // 2, (low + high) // 2) for x0, low, x1, high in heads]
    y_feed = free_place([y_high - 700 + 50 * step for step in range(29)], reach["vbias"], 600)
    via(drawing, x_high, y_feed, "met1", "met2")
    drawing.box("met2", x_high, y_feed - 130, buses["vbias"], y_feed + 130)
    via(drawing, buses["vbias"], y_feed, "met2", "met3")
    reach["vbias"].append(y_feed)
    drawing.label("met1", "g_out", x_low, y_low)

    # decoupling mim under the array, top plate to vbias on met4, bottom plate to vss on met2
    side = dac.mim_side
    x0, y0 = x_feed - 10000 - side, feed_top - side
    x1, y1 = mim(drawing, x0, y0, side, side, margin=200)
    y_plate = (y0 + y1) // 2
    drawing.box("met4", x1 - 1000, y_plate - 250, buses["vbias"] + 250, y_plate + 250)
    via(drawing, buses["vbias"], y_plate, "met3", "met4")
    reach["vbias"].append(y_plate)
    y_ground = (master_low + master_high) // 2
    if not y0 + 1000 < y_ground < y1 - 1000:
        raise LayoutError("the mim does not reach the master's tap line")
    drawing.box("met3", x1, y_ground - 1000, x1 + 2000, y_ground + 1000)
    via_stack(drawing, x1 + 900, y_ground - 700, x1 + 1500, y_ground + 700, "met2", "met3")
    drawing.box("met2", x1 + 900, y_ground - 130, left + 300, y_ground + 130)
    via(drawing, left + TAP_W // 2, y_ground, "met1", "met2")

    for net, x in buses.items():
        ys = reach[net]
        drawing.box("met3", x - 250, min(ys) - 250, x + 250, max(ys) + 250)

    # ports
    comb_x, comb_low, comb_high = array["comb"]
    drawing.label("met2", "vbp", comb_x, (comb_low + comb_high) // 2)
    drawing.label("met3", "vbias", buses["vbias"], (array["top"] + array["bottom"]) // 2)
    drawing.label("met1", "vdd", array["left"] + TAP_W // 2, (array["top"] + array["bottom"]) // 2)
    drawing.label("met1", "vss", left + TAP_W // 2, (y_first + master_low) // 2)
    return cell


CELLS = ("pa_output", "bias_dac")


def build(folder, plan=None, report=print, dac=None):
    """Draw every cell into folder; nothing is written unless every cell was drawn."""
    targets = {name: os.path.join(folder, f"{name}.gds") for name in CELLS}
    layouts = {name: db.Layout() for name in CELLS}
    for layout in layouts.values():
        layout.dbu = 0.001
    try:
        _, gate_ohms = draw_pa_output(layouts["pa_output"], plan or Plan(), report)
        draw_bias_dac(layouts["bias_dac"], dac or DacPlan())
    except LayoutError:
        # an earlier drawing must not stand in for one that failed
        for target in targets.values():
            if os.path.exists(target):
                os.remove(target)
        raise
    os.makedirs(folder, exist_ok=True)
    for name, layout in layouts.items():
        partial = targets[name] + ".part"
        layout.write(partial, db.SaveLayoutOptions())
        os.replace(partial, targets[name])
    with open(os.path.join(folder, "gate_resistance.txt"), "w") as file:
        for name, ohms in gate_ohms.items():
            file.write(f"{name} = {ohms:.4f}\n")
    return targets


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: core.py OUTPUT_FOLDER")
    try:
        build(argv[1])
    except LayoutError as problem:
        sys.exit(f"core.py: {problem}; no gds written")


if __name__ == "__main__":
    main(sys.argv)
