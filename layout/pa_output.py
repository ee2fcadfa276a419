import dataclasses
import math
import sys

from primitives import (
    CUT, END_CAP, FINGER_W_MIN, GRID, HRPOLY_HEAD, HRPOLY_L_MIN, HRPOLY_W, HVNTM, IMPLANT, ISLAND_GAP, LayoutError,
    RING, SD_MIN, THICK_L_MIN, THIN_L_MIN, Drawing, cuts, finger_gate_ohms, gate_bar, gate_fingers, hrpoly_marks,
    hrpoly_ohms, hrpoly_unit, mim, npc_strip, on_grid, sd_contact, tap_ring, via_stack, cell_main, write_cell,
    write_gate_resistance,
)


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
    vcas_cap: tuple = (70700, 70700)         # 10 pF, a partial bypass of the cascode gate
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


def build(folder, plan=None, report=print):
    """pa_output.gds and the gate resistances beside it."""
    target, (_, gate_ohms) = write_cell(folder, "pa_output", lambda layout: draw_pa_output(layout, plan or Plan(), report))
    write_gate_resistance(folder, "pa_output", gate_ohms)
    return target


if __name__ == "__main__":
    cell_main(sys.argv, "pa_output", build)
