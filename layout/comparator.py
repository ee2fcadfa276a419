import dataclasses
import sys

import klayout.db as db

from primitives import (
    FINGER_W_MIN, HEAD_GAP, HEAD_LICON, HRPOLY_HEAD, HRPOLY_L_MIN, HVNTM, IMPLANT, NWELL_ENCLOSE, RING,
    SD_MIN, THICK_L_MIN, THIN_L_MIN, Drawing, LayoutError, cuts, finger_gate_ohms, gate_bar, gate_fingers, gate_head,
    hrpoly_marks, mim, npc_strip, on_grid, sd_contact, tap_ring, tap_strip, via, via_stack, cell_main, write_cell,
)

TRACK = 400           # met2 track width, as tall as the via pads on it
PITCH = 700           # between tracks
STUB = 260            # met1 stub over a source or drain strip
WIDE_SD = 400         # source and drain strips of the 0.5 um devices, so a gate pad fits between their stubs
NWELL_TAP = 330       # nwell past an n tap or a thick p diffusion
HV_NWELL_SPACE = 2000
HRPOLY_NARROW_SLOT = 190
DIVIDER_UNITS = 10    # one unit over nine makes the 0.9 divider


@dataclasses.dataclass
class ComparatorPlan:
    pair_fingers: int = 8          # each side of the input pair, in units of two fingers sharing a drain
    pair_w: int = 10000
    pair_l: int = 2000
    tail_w: int = 1000             # each of the two tail fingers
    tail_l: int = 4000
    latch_n_w: int = 6000
    latch_p_w: int = 4000
    latch_l: int = 2000
    short_l: int = 500
    reset_w: int = 2000
    out_n_w: int = 1000
    out_p_w: int = 2000
    switch_w: int = 1000
    thin_l: int = 150
    hold_cap: int = 22000
    swing_cap: int = 7000
    divider_w: int = 350
    divider_l: int = 10500


def check_plan(plan):
    for field in dataclasses.fields(plan):
        if field.name != "pair_fingers":
            on_grid(getattr(plan, field.name), field.name)
    if plan.pair_fingers < 8 or plan.pair_fingers % 8:
        raise LayoutError(f"{plan.pair_fingers} input fingers a side cannot form ABBA units of two fingers mirrored "
                          "about the axis; use a multiple of 8")
    for name in ("pair_l", "tail_l", "latch_l", "short_l"):
        if getattr(plan, name) < THICK_L_MIN:
            raise LayoutError(f"{name} of {getattr(plan, name)} nm is under the thick-oxide minimum of {THICK_L_MIN} nm")
    if plan.thin_l < THIN_L_MIN:
        raise LayoutError(f"thin gate length {plan.thin_l} nm is under {THIN_L_MIN} nm")
    for name in ("pair_w", "tail_w", "latch_n_w", "latch_p_w", "reset_w", "out_n_w", "out_p_w", "switch_w"):
        if getattr(plan, name) < FINGER_W_MIN:
            raise LayoutError(f"{name} of {getattr(plan, name)} nm is under {FINGER_W_MIN} nm")
    if plan.divider_w < 350:
        raise LayoutError(f"divider width {plan.divider_w} nm is under the kit's 350 nm for res_high_po")
    if plan.divider_l < HRPOLY_L_MIN:
        raise LayoutError(f"divider unit length {plan.divider_l} nm is under {HRPOLY_L_MIN} nm")
    if min(plan.hold_cap, plan.swing_cap) < 2000:
        raise LayoutError("a mim side is under 2 um")


def pair_order(plan):
    """Unit order of the input pair, left to right: ABBA repeated on the left, its mirror image BAAB on the right.

    A is the inp side. Each half is common-centroid on its own, and the right half is the left one mirrored with
    the two sides exchanged, so dp and dn, gp and gn have mirror-image wiring.
    """
    blocks = plan.pair_fingers // 8
    left = "ABBA" * blocks
    right = "".join({"A": "B", "B": "A"}[unit] for unit in reversed(left))
    return left + right


# devices

def gate_pad(drawing, x, y):
    cuts(drawing, "mcon", x - 85, y - 85, x + 85, y + 85)
    drawing.box("met1", x - 145, y - 145, x + 145, y + 145)


def island(drawing, kind, x0, y0, w, l, nets, gates, head, widths=None):
    """One diffusion of len(gates) fingers whose strips carry nets; head is "top" or "bottom", the side of the pads.

    Draws diffusion, implant, poly, gate heads at both ends with a met1 pad on the head side, and a met1 column
    over every strip.
    Returns the strips as (net, x) and the gate pads as (net, x, y).
    """
    if len(nets) != len(gates) + 1:
        raise LayoutError(f"{len(gates)} gates need {len(gates) + 1} strips, not {len(nets)}")
    widths = widths or [WIDE_SD if l <= 500 else SD_MIN] * len(nets)
    for value in [w, l] + list(widths):
        on_grid(value, "device size")
    y1 = y0 + w
    x = x0
    strips, pads = [], []
    for index, net in enumerate(nets):
        strips.append((net, x + widths[index] // 2))
        x += widths[index]
        if index < len(gates):
            centre = x + l // 2
            gate_head(drawing, x, x + l, y1, +1)
            gate_head(drawing, x, x + l, y0, -1)
            drawing.box("poly", x, y0 - HEAD_LICON, x + l, y1 + HEAD_LICON)
            pad_y = y1 + HEAD_GAP + 165 if head == "top" else y0 - HEAD_GAP - 165
            gate_pad(drawing, centre, pad_y)
            pads.append((gates[index], centre, pad_y))
            x += l
    drawing.box("diff", x0, y0, x, y1)
    drawing.box("psdm" if kind == "p" else "nsdm", x0 - IMPLANT, y0 - IMPLANT, x + IMPLANT, y1 + IMPLANT)
    for net, centre in strips:
        sd_contact(drawing, centre, y0, y1)
        drawing.box("met1", centre - STUB // 2, y0, centre + STUB // 2, y1)
    return {"strips": strips, "pads": pads, "box": (x0, y0, x, y1)}


def stub(drawing, x, y0, y1, width=STUB):
    drawing.box("met1", x - width // 2, min(y0, y1), x + width // 2, max(y0, y1))


def drop(drawing, x, y):
    """A met1 stub onto the met2 track at y."""
    via(drawing, x, y, "met1", "met2")


def track(drawing, y, x0, x1, layer="met2"):
    drawing.box(layer, min(x0, x1) - 160, y - TRACK // 2, max(x0, x1) + 160, y + TRACK // 2)


def via_through(drawing, x, y, bottom, top):
    """One via of each kind from bottom up to top, with a met3 pad large enough to stand alone."""
    via(drawing, x, y, bottom, top)
    drawing.box("met3", x - 250, y - 250, x + 250, y + 250)


def column(drawing, x, y0, y1):
    """Contacts and met1 over one source or drain strip."""
    sd_contact(drawing, x, y0, y1)
    stub(drawing, x, y0, y1)


def to_track(drawing, x, y_from, y_track):
    stub(drawing, x, y_from, y_track)
    drop(drawing, x, y_track)


def twist(drawing, y_low, y_high, half):
    """Two tracks exchange places at the axis: the net on y_high at the left leaves on y_low at the right
    through met3, the net on y_low at the left leaves on y_high at the right through met1."""
    via(drawing, -half, y_high, "met2", "met3")
    drawing.box("met3", -half - 195, y_low - 195, -half + 195, y_high + 195)
    drawing.box("met3", -half - 195, y_low - 195, half + 195, y_low + 195)
    via(drawing, half, y_low, "met2", "met3")
    drop(drawing, -half, y_low)
    drawing.box("met1", -half - 130, y_low - 130, -half + 130, y_high + 130)
    drawing.box("met1", -half - 130, y_high - 130, half + 130, y_high + 130)
    drop(drawing, half, y_high)


# analog core, drawn as its left half, mirrored about x = 0, plus what sits on the axis

@dataclasses.dataclass
class CoreFrame:
    y_tail: int = -1300
    y_gate_high: int = -2100     # gp on the left, gn on the right
    y_gate_low: int = -2800
    y_clock_low: int = -3500
    tail_top: int = -4500
    rung: tuple = (-6600, -6260)
    cap_top: int = -7000
    drain_low: int = 9300         # dp on the left, dn on the right
    drain_high: int = 10000
    rung_high: tuple = (8900, 9240)
    n_top: int = 17300
    latch_low: int = 18600        # xp on the left, xn on the right
    latch_high: int = 19300
    y_out: int = 20000            # ip on the left, in on the right
    y_clock: int = 20700
    p_bottom: int = 22000
    p_ring: tuple = (-8270, 20980, 27070)
    ring: tuple = (-27000, -30600, 29700)
    twists: tuple = (700, 350, 400)
    switch_x: int = -24500
    hold_x: int = -22000
    tail_link_x: int = -21000
    vpa_x: int = -26000
    out_x: int = -6400


def core_frame(plan):
    """The frame drawn for 8 um input fingers, with everything above the input row moved up by the extra width."""
    f = CoreFrame()
    dy = plan.pair_w - 8000
    up = lambda values: tuple(value + dy for value in values)
    return dataclasses.replace(
        f, drain_low=f.drain_low + dy, drain_high=f.drain_high + dy, rung_high=up(f.rung_high),
        n_top=f.n_top + dy, latch_low=f.latch_low + dy, latch_high=f.latch_high + dy, y_out=f.y_out + dy,
        y_clock=f.y_clock + dy, p_bottom=f.p_bottom + dy, p_ring=(f.p_ring[0],) + up(f.p_ring[1:]),
        ring=f.ring[:2] + up(f.ring[2:]))


def pair_geometry(plan):
    """Strip centres and gate left edges of the input row, centred on the axis."""
    step = SD_MIN + plan.pair_l
    fingers = 2 * len(pair_order(plan)) + 2
    x_left = -(fingers * plan.pair_l + (fingers + 1) * SD_MIN) // 2
    on_grid(x_left, "input row edge")
    strips = [x_left + SD_MIN // 2 + index * step for index in range(fingers + 1)]
    gates = [x_left + SD_MIN + index * step for index in range(fingers)]
    return strips, gates


def draw_core_half(drawing, plan, f):
    """Left half of the analog core, carrying the inp side's nets; all at x <= 0 but implant overlaps."""
    order = pair_order(plan)
    half_units = len(order) // 2
    l, w = plan.pair_l, plan.pair_w
    strip_x, gate_x = pair_geometry(plan)
    x_left = strip_x[0] - SD_MIN // 2
    ring_x0, ring_y0, ring_y1 = f.ring
    drains = [strip_x[2 + 2 * unit] for unit in range(half_units)]
    left_a = [x for x, unit in zip(drains, order) if unit == "A"]
    left_b = [x for x, unit in zip(drains, order) if unit == "B"]
    twist_gate, twist_drain, twist_latch = f.twists

    # input pair, a dummy finger at its end
    drawing.box("diff", x_left, 0, 0, w)
    drawing.box("nsdm", x_left - IMPLANT, -IMPLANT, 0, w + IMPLANT)
    drawing.box("hvntm", x_left - HVNTM, -HVNTM, 0, w + HVNTM)
    gate_fingers(drawing, gate_x[:2 * half_units + 1], l, 0, w)
    npc_strip(drawing, gate_x[0] - 100, 0, 0, -1)
    npc_strip(drawing, gate_x[0] - 100, 0, w, +1)
    for x in strip_x[:2 * half_units + 1]:
        column(drawing, x, 0, w)
    gate_bar(drawing, gate_x[0], gate_x[0] + l, 0, -1)
    gate_bar(drawing, gate_x[0], gate_x[0] + l, w, +1)
    # the dummy's gate joins its source and drain on tail, so it is a shorted device
    dummy = gate_x[0] + l // 2
    gate_pad(drawing, dummy, -365)
    to_track(drawing, dummy, -365, f.y_tail)
    for unit, drain in enumerate(drains):
        first = gate_x[1 + 2 * unit]
        gate_bar(drawing, first, first + SD_MIN + 2 * l, 0, -1)
        gate_bar(drawing, first, first + SD_MIN + 2 * l, w, +1)
        gate_pad(drawing, drain, -365)
        a_side = order[unit] == "A"
        to_track(drawing, drain, -365, f.y_gate_high if a_side else f.y_gate_low)
        to_track(drawing, drain, w, f.drain_low if a_side else f.drain_high)
    for index in [0] + [1 + 2 * unit for unit in range(half_units)]:
        to_track(drawing, strip_x[index], 0, f.y_tail)
    track(drawing, f.y_tail, strip_x[0], 0)

    # tail finger under the pair, its drain in line with the source strip next to the centre
    tail_x = strip_x[2 * half_units - 1]
    tail = island(drawing, "n", tail_x - SD_MIN // 2 - plan.tail_l - SD_MIN, f.tail_top - plan.tail_w, plan.tail_w,
                  plan.tail_l, ["vss", "tail"], ["clk_hv"], "top", widths=[SD_MIN, SD_MIN])
    tx0, ty0, tx1, ty1 = tail["box"]
    drawing.box("hvntm", tx0 - HVNTM, ty0 - HVNTM, tx1 + HVNTM, ty1 + HVNTM)
    stub(drawing, tail_x, ty1, f.y_tail)
    _, gx, gy = tail["pads"][0]
    to_track(drawing, gx, gy, f.y_clock_low)
    stub(drawing, tail["strips"][0][1], ty0, f.rung[1] - 100)
    track(drawing, f.y_clock_low, f.tail_link_x, 0)
    via(drawing, f.tail_link_x, f.y_clock_low, "met2", "met3")
    drawing.box("met3", f.tail_link_x - 195, f.y_clock_low, f.tail_link_x + 195, f.y_clock)
    via(drawing, f.tail_link_x, f.y_clock, "met2", "met3")

    # vss rung under the tail, which also takes the hold capacitor's bottom plate
    tap_strip(drawing, "p", ring_x0 + RING, f.rung[0], 0, f.rung[1],
              contacts=[(ring_x0 + RING + 120, f.rung[0] + 60, -120, f.rung[1] - 60)])
    side = plan.hold_cap
    cap_x0 = f.hold_x - 1000
    mim(drawing, cap_x0, f.cap_top - side, side, side, margin=1000)
    drawing.box("met3", cap_x0 - 1000, f.cap_top + 1000, 0, f.rung[1])
    via_stack(drawing, cap_x0 - 1000, f.rung[0] - 300, cap_x0 + 3000, f.rung[1] + 300, "met1", "met3")

    # sampling switch on the inp side, in a well of its own
    switch = island(drawing, "p", f.switch_x, -2600, plan.switch_w, plan.short_l, ["inp", "gp"], ["swg"], "top")
    sx0, sy0, sx1, sy1 = switch["box"]
    well_ring = (sx0 - 740, sy0 - 1100, sx1 + 740, sy1 + 1100)
    tap_ring(drawing, *well_ring, metal_sides="l", kind="n")
    drawing.box("nwell", well_ring[0] - NWELL_TAP, well_ring[1] - NWELL_TAP, well_ring[2] + NWELL_TAP,
                well_ring[3] + NWELL_TAP)
    (_, inp_x), (_, gp_x) = switch["strips"]
    drop(drawing, gp_x, f.y_gate_high)
    track(drawing, f.y_gate_high, gp_x, -twist_gate)
    track(drawing, f.y_gate_low, min(left_b), -twist_gate)
    drop(drawing, inp_x, f.y_gate_high)
    track(drawing, f.y_gate_high, ring_x0 - 1500, inp_x)
    _, swg_x, swg_y = switch["pads"][0]
    via(drawing, swg_x, swg_y, "met1", "met3")
    drawing.box("met3", swg_x - 195, swg_y, swg_x + 195, ring_y1 + 800)

    # hold capacitor's top plate up to gp
    via(drawing, f.hold_x, f.y_gate_high, "met2", "met3")
    via(drawing, f.hold_x, f.y_gate_high, "met3", "met4")
    drawing.box("met3", f.hold_x - 300, f.y_gate_high - 300, f.hold_x + 300, f.y_gate_high + 300)
    drawing.box("met4", f.hold_x - 500, f.cap_top - 200, f.hold_x + 500, f.y_gate_high + 195)

    # vpa down the side to the switch well
    ring_mid = (well_ring[1] + well_ring[3]) // 2
    stub(drawing, f.vpa_x, ring_mid - 170, f.p_ring[2])
    drawing.box("met1", f.vpa_x - 130, ring_mid - 170, well_ring[0] + RING, ring_mid + 170)

    # drain tracks, and a vss rung between the pair and the nfet row that keeps it within latch-up reach
    track(drawing, f.drain_low, min(left_a), -twist_drain)
    track(drawing, f.drain_high, min(left_b), -twist_drain)
    rung_low, rung_high = f.rung_high
    tap_strip(drawing, "p", ring_x0 + RING, rung_low, 0, rung_high, metal=False,
              contacts=[(ring_x0 + RING + 120, rung_low + 60, -120, rung_high - 60)])

    # nfet row: latch device under its pfet, output inverter device outside it
    latch_x0 = -(1000 + plan.latch_l + SD_MIN)
    latch_n = island(drawing, "n", latch_x0, f.n_top - plan.latch_n_w, plan.latch_n_w, plan.latch_l,
                     ["xp", "dp"], ["xn"], "top", widths=[SD_MIN, SD_MIN])
    reset_x0 = latch_x0 - 400 - 3 * WIDE_SD - 2 * plan.short_l
    out_x0 = reset_x0 - 400 - 2 * WIDE_SD - plan.short_l
    out_n = island(drawing, "n", out_x0, f.n_top - plan.out_n_w, plan.out_n_w, plan.short_l, ["vss", "ip"], ["xp"],
                   "top")
    drawing.box("hvntm", out_x0 - HVNTM, f.n_top - plan.latch_n_w - HVNTM, 0, f.n_top + HVNTM)
    (_, xp_x), (_, dp_x) = latch_n["strips"]
    _, xn_x, pad_y = latch_n["pads"][0]
    to_track(drawing, xp_x, f.n_top, f.latch_low)
    to_track(drawing, xn_x, pad_y, f.latch_high)
    to_track(drawing, dp_x, f.n_top - plan.latch_n_w, f.drain_low)
    (_, vss_x), (_, ip_x) = out_n["strips"]
    _, out_gate_x, pad_y = out_n["pads"][0]
    to_track(drawing, ip_x, f.n_top, f.y_out)
    to_track(drawing, out_gate_x, pad_y, f.latch_low)
    rung_y = sum(f.rung_high) // 2
    stub(drawing, vss_x, f.n_top - plan.out_n_w, rung_y - 145)
    gate_pad(drawing, vss_x, rung_y)

    # pfet row: half of the latch pair's island, the reset island, the output inverter device
    p0 = f.p_bottom
    p_top = p0 + plan.latch_p_w
    drawing.box("diff", latch_x0, p0, 0, p_top)
    drawing.box("psdm", latch_x0 - IMPLANT, p0 - IMPLANT, 0, p_top + IMPLANT)
    gate0 = latch_x0 + SD_MIN
    gate_head(drawing, gate0, gate0 + plan.latch_l, p0, -1)
    gate_head(drawing, gate0, gate0 + plan.latch_l, p_top, +1)
    drawing.box("poly", gate0, p0 - HEAD_LICON, gate0 + plan.latch_l, p_top + HEAD_LICON)
    gate_pad(drawing, xn_x, p0 - HEAD_GAP - 165)
    column(drawing, xp_x, p0, p_top)
    to_track(drawing, xp_x, p0, f.latch_low)
    to_track(drawing, xn_x, p0 - HEAD_GAP - 165, f.latch_high)
    reset = island(drawing, "p", reset_x0, p0, plan.reset_w, plan.short_l, ["dp", "vpa", "xp"], ["clk_hv", "clk_hv"],
                   "bottom")
    (_, reset_dp), (_, reset_vpa), (_, reset_xp) = reset["strips"]
    to_track(drawing, reset_dp, p0, f.drain_low)
    to_track(drawing, reset_xp, p0, f.latch_low)
    for _, x, y in reset["pads"]:
        to_track(drawing, x, y, f.y_clock)
    out_p = island(drawing, "p", out_x0, p0, plan.out_p_w, plan.short_l, ["vpa", "ip"], ["xp"], "bottom")
    (_, out_vpa), _ = out_p["strips"]
    to_track(drawing, ip_x, p0, f.y_out)
    to_track(drawing, out_gate_x, p0 - HEAD_GAP - 165, f.latch_low)
    ring_x, ring_bottom, ring_top = f.p_ring
    for x, y in ((reset_vpa, p0 + plan.reset_w), (out_vpa, p0 + plan.out_p_w)):
        stub(drawing, x, y, ring_top - RING // 2)
    drawing.box("psdm", out_x0 - IMPLANT, p0 - IMPLANT, 0, p_top + IMPLANT)

    # well of the pfet row, its tap ring carrying vpa along the top
    tap_strip(drawing, "n", ring_x, ring_bottom, ring_x + RING, ring_top)
    tap_strip(drawing, "n", ring_x, ring_bottom, 0, ring_bottom + RING, metal=False,
              contacts=[(ring_x + RING + 120, ring_bottom + 85, -120, ring_bottom + RING - 85)])
    tap_strip(drawing, "n", ring_x, ring_top - RING, 0, ring_top,
              contacts=[(ring_x + RING + 120, ring_top - RING + 85, -120, ring_top - 85)])
    drawing.box("nwell", ring_x - NWELL_TAP, ring_bottom - NWELL_TAP, 0, ring_top + NWELL_TAP)
    drawing.box("met1", f.vpa_x - 130, ring_top - RING, ring_x, ring_top)

    # latch, output and clock tracks
    track(drawing, f.latch_low, out_gate_x, -twist_latch)
    track(drawing, f.latch_high, xn_x, -twist_latch)
    track(drawing, f.y_out, f.out_x, ip_x)
    via(drawing, f.out_x, f.y_out, "met2", "met3")
    drawing.box("met3", f.out_x - 195, f.y_out, f.out_x + 195, ring_y1 + 800)
    track(drawing, f.y_clock, f.tail_link_x, 0)
    return {"swg_x": swg_x}


def draw_core_axis(drawing, plan, f):
    """What sits on the axis: the centre strips' contacts, the clock entry and the three track exchanges."""
    w = plan.pair_w
    column(drawing, 0, 0, w)
    to_track(drawing, 0, 0, f.y_tail)
    p0 = f.p_bottom
    column(drawing, 0, p0, p0 + plan.latch_p_w)
    stub(drawing, 0, p0 + plan.latch_p_w, f.p_ring[2] - RING // 2)
    via(drawing, 0, f.y_clock, "met2", "met3")
    drawing.box("met3", -195, f.y_clock, 195, f.ring[2] + 800)
    twist_gate, twist_drain, twist_latch = f.twists
    twist(drawing, f.y_gate_low, f.y_gate_high, twist_gate)
    twist(drawing, f.drain_low, f.drain_high, twist_drain)
    twist(drawing, f.latch_low, f.latch_high, twist_latch)


def draw_core(layout, top, plan, frame):
    half = layout.create_cell("comparator_core_half")
    result = draw_core_half(Drawing(layout, half), plan, frame)
    top.insert(db.CellInstArray(half.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.M90, 0, 0)))
    drawing = Drawing(layout, top)
    draw_core_axis(drawing, plan, frame)
    x0, y0, y1 = frame.ring
    tap_ring(drawing, x0, y0, -x0, y1, metal_sides="lrb")
    return result


# logic on vpa: nfets above their channel, pfets below theirs, the two rails between them

# islands left to right: strip nets, gate nets, finger width, gate length
LOGIC_N = [
    (["lsb", "vss", "lsq"], ["clk_lv", "clkb_lv"], 6000, 500),
    (["clkb_hv", "vss", "clk_hv"], ["lsq", "clkb_hv"], 2000, 500),
    (["clk_hv", "vss"], ["clkb_hv"], 2000, 500),
    (["vss", "swg"], ["clkb_hv"], 420, 8000),
    (["vss", "vok"], ["clkb_hv"], 1000, 500),
    (["vss", "q", "vss", "qb", "vss", "any_b", "vss"], ["in", "qb", "ip", "q", "ip", "in"], 1000, 500),
    (["any", "vss", "flag"], ["any_b", "flag_b"], 1000, 500),
    (["both_b", "bom", "vss"], ["ip", "in"], 2000, 500),
    (["flag_b", "fm1", "fm2", "vss"], ["any", "both_b", "vok"], 3000, 500),
    (["outb", "vss", "validb"], ["q", "flag"], 1000, 500),
]
LOGIC_P = [
    (["lsb", "vpa", "lsq"], ["lsq", "lsb"], 1000, 500),
    (["clkb_hv", "vpa", "clk_hv", "vpa"], ["lsq", "clkb_hv", "clkb_hv"], 4000, 500),
    (["vpa", "swg"], ["clkb_hv"], 2000, 500),
    (["vpa", "okm", "vok", "okm", "vpa"], ["clkb_hv", "gok", "gok", "clkb_hv"], 5000, 500),
    (["q", "sq1", "vpa", "sq2", "qb"], ["qb", "in", "ip", "q"], 2000, 500),
    (["any_b", "anym", "vpa", "any"], ["in", "ip", "any_b"], 2000, 500),
    (["both_b", "vpa", "both_b"], ["ip", "in"], 1000, 500),
    (["flag_b", "vpa", "flag_b", "vpa"], ["any", "both_b", "vok"], 1000, 500),
    (["vpa", "flag"], ["flag_b"], 2000, 500),
]
# thick pfets on vdd, in a well of their own beside the others
LOGIC_VDD = (["outb", "vdd", "validb"], ["q", "flag"], 2000, 500)

# tracks, nearest the row first
CHANNEL_N = ["clkb_hv", "lsq", "lsb", "clk_lv", "clkb_lv", "clk_hv", "swg", "vok", "q", "qb", "ip", "in", "any_b",
             "any", "both_b", "flag_b", "flag", "outb", "validb"]
CHANNEL_P = ["clkb_hv", "lsq", "lsb", "okm", "gok", "clk_hv", "swg", "vok", "q", "qb", "ip", "in", "any_b", "any",
             "both_b", "flag_b", "flag", "outb", "validb"]


@dataclasses.dataclass
class LogicFrame:
    x0: int = -25000              # first island
    island_gap: int = 600
    spine_x0: int = 8800          # met3 links between the two channels, one a net
    spine_pitch: int = 800
    links: tuple = (("clk_lv", "n", -12300), ("clkb_lv", "n", -1300), ("outb", "p", -13700), ("validb", "p", -13000))
    swing_cap_place: tuple = (-25500, 1500)        # left edge, and height above the vss rail


def row_islands(drawing, spec, x0, y_edge, kind, head, gap):
    """Islands in a row, aligned at y_edge on their head side; returns the islands and the next free x."""
    islands = []
    x = x0
    for nets, gates, w, l in spec:
        y0 = y_edge if head == "bottom" else y_edge - w
        device = island(drawing, kind, x, y0, w, l, nets, gates, head)
        islands.append(device)
        x = device["box"][2] + gap
    return islands, x


def track_heights(names, y_first, step):
    return {name: y_first + step * index for index, name in enumerate(names)}


def draw_logic(drawing, plan, frame, core_frame, core):
    f = frame
    y_base = core_frame.ring[2]
    n_tracks = track_heights(CHANNEL_N, y_base + 900 + (len(CHANNEL_N) - 1) * PITCH, -PITCH)
    n_edge = max(n_tracks.values()) + 900
    n_top = n_edge + max(w for _, _, w, _ in LOGIC_N)
    vss_rail = (n_top + 900, n_top + 900 + RING)
    well_bottom = vss_rail[1] + 500
    vpa_rail = (well_bottom + NWELL_TAP, well_bottom + NWELL_TAP + RING)
    p_edge = vpa_rail[1] + 900 + max(w for _, _, w, _ in LOGIC_P + [LOGIC_VDD])
    ring_top = p_edge + 800
    well_top = ring_top + RING + NWELL_TAP
    p_tracks = track_heights(CHANNEL_P, well_top + 900, PITCH)
    top = max(p_tracks.values()) + 900

    n_row, n_end = row_islands(drawing, LOGIC_N, f.x0, n_edge, "n", "bottom", f.island_gap)
    p_row, p_end = row_islands(drawing, LOGIC_P, f.x0, p_edge, "p", "top", f.island_gap)
    vdd_x0 = p_end + HV_NWELL_SPACE + 2 * NWELL_TAP + 2 * RING + 2 * 300
    vdd_row, vdd_end = row_islands(drawing, [LOGIC_VDD], vdd_x0, p_edge, "p", "top", f.island_gap)
    n_x1 = n_row[-1]["box"][2]
    drawing.box("hvntm", f.x0 - HVNTM, n_edge - HVNTM, n_x1 + HVNTM, n_top + HVNTM)
    drawing.box("nsdm", f.x0 - IMPLANT, n_edge - IMPLANT, n_x1 + IMPLANT, n_top + IMPLANT)

    # terminals to their channels, power to the rails
    # the nfets' rail lies above them and their channel below, the pfets' the other way round
    reach = {}
    rows = (("n", n_row, ("vss",), vss_rail[1], n_tracks, 3, 1),
            ("p", p_row + vdd_row, ("vpa", "vdd"), vpa_rail[0], p_tracks, 1, 3))
    for side, devices, power, rail, tracks, rail_edge, track_edge in rows:
        for device in devices:
            for net, x in device["strips"]:
                if net in power:
                    stub(drawing, x, device["box"][rail_edge], rail)
                elif net in tracks:
                    to_track(drawing, x, device["box"][track_edge], tracks[net])
                    reach.setdefault((side, net), []).append(x)
            for net, x, y in device["pads"]:
                to_track(drawing, x, y, tracks[net])
                reach.setdefault((side, net), []).append(x)

    # rails and wells
    ring_x0, _, _ = core_frame.ring
    ring_x1 = -ring_x0
    tap_strip(drawing, "p", ring_x0 + RING, vss_rail[0], ring_x1 - RING, vss_rail[1])
    p_x0, p_x1 = f.x0 - 300 - RING, p_end - f.island_gap + 300 + RING
    tap_ring(drawing, p_x0, vpa_rail[0], p_x1, ring_top + RING, metal_sides="lrb", kind="n")
    drawing.box("nwell", p_x0 - NWELL_TAP, well_bottom, p_x1 + NWELL_TAP, well_top)
    v_x0, v_x1 = vdd_x0 - 300 - RING, vdd_end - f.island_gap + 300 + RING
    tap_ring(drawing, v_x0, vpa_rail[0], v_x1, ring_top + RING, metal_sides="lrb", kind="n")
    drawing.box("nwell", v_x0 - NWELL_TAP, well_bottom, v_x1 + NWELL_TAP, well_top)
    drawing.box("psdm", f.x0 - IMPLANT, p_edge - max(w for _, _, w, _ in LOGIC_P) - IMPLANT, p_end - f.island_gap + IMPLANT,
                p_edge + IMPLANT)

    # links between the channels
    shared = [net for net in CHANNEL_N if net in p_tracks and ("n", net) in reach and ("p", net) in reach]
    spines = {}
    spine_end = f.spine_x0
    for net in shared:
        if net in ("ip", "in"):
            continue
        spines[net] = spine_end
        spine_end += f.spine_pitch
    out_x = core_frame.out_x
    spines["ip"], spines["in"] = out_x, -out_x
    for net, x in spines.items():
        via(drawing, x, n_tracks[net], "met2", "met3")
        via(drawing, x, p_tracks[net], "met2", "met3")
        drawing.box("met3", x - 195, n_tracks[net], x + 195, p_tracks[net])
        reach[("n", net)].append(x)
        reach[("p", net)].append(x)

    # from the core: clock and sampling gate on the n side, ip and in run on as spines
    reach[("n", "clk_hv")].append(0)
    via(drawing, 0, n_tracks["clk_hv"], "met2", "met3")
    drawing.box("met3", -195, y_base, 195, n_tracks["clk_hv"])
    for x in (core["swg_x"], -core["swg_x"]):
        reach[("n", "swg")].append(x)
        via(drawing, x, n_tracks["swg"], "met2", "met3")
        drawing.box("met3", x - 195, y_base, x + 195, n_tracks["swg"])
    for x in (out_x, -out_x):
        drawing.box("met3", x - 195, y_base, x + 195, n_tracks["ip"])

    # from the thin block above, and gok straight down from the divider
    links = list(f.links) + [("gok", "p", divider_x(plan, core_frame.ring[0]) + plan.divider_w // 2)]
    for net, side, x in links:
        tracks = n_tracks if side == "n" else p_tracks
        reach.setdefault((side, net), []).append(x)
        via(drawing, x, tracks[net], "met2", "met3")
        drawing.box("met3", x - 195, tracks[net], x + 195, top + 1000)

    # the 100 fF on swg over the pfet row, its bottom plate on the ring's left side
    side = plan.swing_cap
    cap_x0, lift = f.swing_cap_place
    cap_y0 = vss_rail[1] + lift
    mim(drawing, cap_x0, cap_y0, side, side, margin=1000)
    ring_x = core_frame.ring[0]
    drawing.box("met3", ring_x, cap_y0 - 1000, cap_x0, cap_y0 + 1000)
    via_stack(drawing, ring_x, cap_y0 - 1000, ring_x + 440, cap_y0 + 1000, "met1", "met3")
    plate_x = cap_x0 + side + 2600
    drawing.box("met4", cap_x0 + side - 1000, cap_y0 + side // 2 - 500, plate_x + 195, cap_y0 + side // 2 + 500)
    via(drawing, plate_x, cap_y0 + side // 2, "met3", "met4")
    drawing.box("met3", plate_x - 195, p_tracks["swg"], plate_x + 195, cap_y0 + side // 2)
    via(drawing, plate_x, p_tracks["swg"], "met2", "met3")
    reach[("p", "swg")].append(plate_x)
    for (side, net), xs in reach.items():
        tracks = n_tracks if side == "n" else p_tracks
        track(drawing, tracks[net], min(xs), max(xs))
    # vpa from the core's side strap, over the vss rail on met2, onto the well's ring
    vpa_x = core_frame.vpa_x
    rail_y = sum(vpa_rail) // 2
    stub(drawing, vpa_x, core_frame.p_ring[2] - RING, vss_rail[0] - 400)
    via(drawing, vpa_x, vss_rail[0] - 400, "met1", "met2")
    drawing.box("met2", vpa_x - 160, vss_rail[0] - 400, vpa_x + 160, rail_y)
    via(drawing, vpa_x, rail_y, "met1", "met2")
    drawing.box("met1", vpa_x - 160, vpa_rail[0], p_x0 + RING, vpa_rail[1])

    # vdd well along its rail to past the last spine, then up on met4
    vdd_link = spine_end + 200
    drawing.box("met1", v_x1 - RING, vpa_rail[0], vdd_link + 250, vpa_rail[1])
    via_through(drawing, vdd_link, rail_y, "met1", "met4")
    drawing.box("met4", vdd_link - 300, rail_y, vdd_link + 300, top + 1000)
    return {"top": top, "n_tracks": n_tracks, "p_tracks": p_tracks, "reach": reach, "vss_rail": vss_rail,
            "vpa_rail": vpa_rail, "vdd_link": vdd_link, "p_ring": (p_x0, p_x1)}


# thin devices on vdd and the rail check divider, outside the thick-oxide area

THIN_GAP = 1600       # between an inverter's nfet and pfet, for the gate heads and the well's tap ring
CHANNEL_THIN = ["clkb_lv", "clk_lv", "outb", "validb", "okd"]
THIN_X0 = 1800        # first inverter's gate past the ring
THIN_PITCH = 2600
THIN_DEVICES = [("clkb_lv", "clk", 1000, 2000), ("clk_lv", "clkb_lv", 2000, 4000), ("okd", "clk_lv", 1000, 0),
                ("out", "outb", 1000, 2000), ("valid", "validb", 1000, 2000)]
DIVIDER_GAP = 3000
DIVIDER_PITCH = 1000


def divider_x(plan, x_left):
    """Left edge of the divider array, right of the thin devices."""
    last_gate = x_left + RING + THIN_X0 + (len(THIN_DEVICES) - 1) * THIN_PITCH
    return last_gate + plan.thin_l + SD_MIN + DIVIDER_GAP


def narrow_hrpoly(drawing, x0, y0, length, width):
    """One res_high_po too narrow for hrpoly_unit's slot rows: one slot and one mcon column centred in each head."""
    x1 = x0 + width
    centre = x0 + width // 2
    body0, body1 = y0 + HRPOLY_HEAD, y0 + HRPOLY_HEAD + length
    top = body1 + HRPOLY_HEAD
    drawing.box("poly", x0, y0, x1, top)
    drawing.box("polyres", x0, body0, x1, body1)
    slot = HRPOLY_NARROW_SLOT // 2
    heads = []
    for low, high, near, outward in ((y0, body0, body0, -1), (body1, top, body1, +1)):
        far = near - 2000 if outward < 0 else near + 2000
        drawing.box("licon", centre - slot, min(near, far), centre + slot, max(near, far))
        li = (low, near + 80) if outward < 0 else (near - 80, high)
        drawing.box("li", x0, li[0], x1, li[1])
        inner = (low + 100, near - 100) if outward < 0 else (near + 100, high - 100)
        cuts(drawing, "mcon", centre - 85, inner[0], centre + 85, inner[1])
        drawing.box("met1", x0, low + 60, x1, high - 60)
        heads.append((centre, (low + high) // 2))
    return heads


def thin_inverter(drawing, x_gate, y_n, wn, y_p, wp, l, y_link, pfet=True):
    """Thin nfet (and pfet above it) with separate gates contacted at both ends, source strips left, output right.

    The heads facing each other reach left past the source strips to one met1 link across the well's tap ring,
    at y_link, so the output column can pass.
    """
    sd = SD_MIN
    xs, xo = x_gate - sd // 2, x_gate + l + sd // 2
    xc = x_gate - sd - 75 - 165
    rows = [("n", y_n, wn, +1)] + ([("p", y_p, wp, -1)] if pfet else [])
    pads = []
    for kind, y0, w, inward in rows:
        y1 = y0 + w
        drawing.box("diff", x_gate - sd, y0, x_gate + l + sd, y1)
        drawing.box("nsdm" if kind == "n" else "psdm", x_gate - sd - IMPLANT, y0 - IMPLANT, x_gate + l + sd + IMPLANT,
                    y1 + IMPLANT)
        column(drawing, xs, y0, y1)
        column(drawing, xo, y0, y1)
        gate_head(drawing, x_gate, x_gate + l, y0, -1)
        gate_head(drawing, x_gate, x_gate + l, y1, +1)
        drawing.box("poly", x_gate, y0 - HEAD_LICON, x_gate + l, y1 + HEAD_LICON)
        edge = y1 if inward > 0 else y0
        drawing.box("li", xc - 165, edge + inward * (HEAD_GAP + 50), x_gate + l // 2, edge + inward * (HEAD_GAP + 280))
        pads.append(edge + inward * (HEAD_GAP + 165))
        gate_pad(drawing, xc, pads[-1])
    if pfet:
        stub(drawing, xc, pads[0], pads[1], width=290)
        stub(drawing, xo, y_n + wn, y_p)
    return {"gate": (xc, y_link if pfet else pads[0]), "out": xo, "source": xs}


def draw_thin(drawing, plan, y_base, x_left, x_right, links):
    """Clock buffer, divider switch, output drivers and the divider, in their own ring; returns pins and extent."""
    tracks = track_heights(CHANNEL_THIN, y_base + 900, PITCH)
    ring_y0 = max(tracks.values()) + 700
    # heads at the outer ends keep 200 nm of li to the rings above and below
    y_n = ring_y0 + RING + 650
    wn_max, wp_max = 2000, 4000
    n_top = y_n + wn_max
    y_p = n_top + THIN_GAP
    vdd_rail = (y_p + wp_max + 650, y_p + wp_max + 650 + RING)
    well_ring_y0 = n_top + 630
    link_y = well_ring_y0 + RING // 2
    l = plan.thin_l
    x = x_left + RING + THIN_X0
    pins = {}
    for out, gate, wn, wp in THIN_DEVICES:
        device = thin_inverter(drawing, x, y_n, wn, y_p, wp, l, link_y, pfet=bool(wp))
        stub(drawing, device["source"], y_n, ring_y0 + RING // 2)
        if wp:
            stub(drawing, device["source"], y_p + wp, vdd_rail[0] + RING // 2)
        pins.setdefault(gate, []).append(device["gate"])
        pins.setdefault(out, []).append((device["out"], y_n + wn // 2))
        x += THIN_PITCH
    x_devices = x - THIN_PITCH + l + SD_MIN

    # n taps on vdd round the well, met1 only along the rail so that the gate links and outputs cross the rest
    well_ring = (x_left + RING + 480, well_ring_y0, x_devices + 640, vdd_rail[1])
    tap_ring(drawing, *well_ring, metal_sides="t", kind="n")
    drawing.box("nwell", well_ring[0] - NWELL_ENCLOSE, well_ring[1] - NWELL_ENCLOSE, well_ring[2] + NWELL_ENCLOSE,
                vdd_rail[1] + NWELL_TAP)

    # the divider: one unit from vdd to gok, nine in series from gok to okd, in one marked array
    w_res, l_res = plan.divider_w, plan.divider_l
    pitch = DIVIDER_PITCH
    rx0 = divider_x(plan, x_left)
    ry0 = y_n + 1000
    heads = [narrow_hrpoly(drawing, rx0 + index * pitch, ry0, l_res, w_res) for index in range(DIVIDER_UNITS)]
    res_top = ry0 + l_res + 2 * HRPOLY_HEAD
    hrpoly_marks(drawing, rx0, ry0, rx0 + (DIVIDER_UNITS - 1) * pitch + w_res, res_top)
    for index in range(1, DIVIDER_UNITS - 1):
        end = 0 if index % 2 else 1
        (xa, ya), (xb, _) = heads[index][1 - end], heads[index + 1][1 - end]
        drawing.box("met1", xa - w_res // 2, ya - 300, xb + w_res // 2, ya + 300)
    (x_gok, y_gok), (x_vdd, y_vdd) = heads[0]
    drawing.box("met1", x_gok - w_res // 2, y_gok - 300, heads[1][0][0] + w_res // 2, y_gok + 300)
    stub(drawing, x_vdd, y_vdd, vdd_rail[0] + RING // 2)
    drawing.box("met1", x_devices + 400, vdd_rail[0], x_vdd + 130, vdd_rail[1])
    pins["okd"].append(heads[-1][1])
    via(drawing, x_gok, y_gok, "met1", "met3")
    drawing.box("met3", x_gok - 195, y_base, x_gok + 195, y_gok)

    # every pin of the channel's nets drops to its track by met3 from a via stack
    reach = {}
    for net in CHANNEL_THIN:
        for px, py in pins[net]:
            via(drawing, px, py, "met1", "met3")
            drawing.box("met3", px - 195, tracks[net], px + 195, py)
            via(drawing, px, tracks[net], "met2", "met3")
            reach.setdefault(net, []).append(px)
    for net, _, x in links:
        via(drawing, x, tracks[net], "met2", "met3")
        drawing.box("met3", x - 195, y_base, x + 195, tracks[net])
        reach[net].append(x)
    for net, xs in reach.items():
        track(drawing, tracks[net], min(xs), max(xs))

    # p taps on vss round it all, n taps on vdd along the well
    top = max(vdd_rail[1] + NWELL_TAP, res_top) + 1200
    tap_ring(drawing, x_left, ring_y0, x_right, top, metal_sides="lrb")
    return {"pins": pins, "top": top, "vdd_rail": vdd_rail, "vdd_end": x_devices + 570,
            "ring": (x_left, ring_y0, x_right, top)}


def draw_comparator(layout, plan, report=print):
    check_plan(plan)
    top = layout.create_cell("comparator")
    frame = core_frame(plan)
    core = draw_core(layout, top, plan, frame)
    drawing = Drawing(layout, top)
    logic = draw_logic(drawing, plan, LogicFrame(), frame, core)
    x0, y0, y1 = frame.ring
    # the logic's guard ring stands on the core's
    top_y = logic["top"]
    for x in (x0, -x0 - RING):
        tap_strip(drawing, "p", x, y1, x + RING, top_y, contacts=[(x + 85, y1 + 120, x + RING - 85, top_y - 120)])
    tap_strip(drawing, "p", x0, top_y - RING, -x0, top_y, metal=False,
              contacts=[(x0 + RING + 120, top_y - RING + 85, -x0 - RING - 120, top_y - 85)])
    drawing.box("hvi", x0 - 400, y0 - 400, -x0 + 400, top_y + 400)
    thin = draw_thin(drawing, plan, top_y + 1000, x0, -x0, LogicFrame().links)
    # the thick area's ring and the thin block's each close on their own: one tap cannot cross the hvi edge
    # between them (0.27 um from thin to thick diffusion), so only met1 joins them
    drawing.box("met1", x0, top_y - RING, x0 + RING, thin["ring"][1] + RING)
    vdd_link = logic["vdd_link"]
    vdd_y = sum(thin["vdd_rail"]) // 2
    drawing.box("met4", vdd_link - 300, top_y, vdd_link + 300, vdd_y + 300)
    rail_end = thin["vdd_end"] - 400
    drawing.box("met4", rail_end - 300, vdd_y - 300, vdd_link + 300, vdd_y + 300)
    via_through(drawing, rail_end, vdd_y, "met1", "met4")

    # ports
    pins = thin["pins"]
    drawing.label("met1", "clk", *pins["clk"][0])
    drawing.label("met1", "out", *pins["out"][0])
    drawing.label("met1", "valid", *pins["valid"][0])
    drawing.label("met1", "vdd", thin["ring"][0] + RING + 1500, vdd_y)
    drawing.label("met1", "vss", x0 + RING // 2, (y0 + y1) // 2)
    drawing.label("met1", "vpa", frame.vpa_x, (frame.p_ring[1] + frame.p_ring[2]) // 2)
    drawing.label("met2", "inp", x0 - 1300, frame.y_gate_high)
    drawing.label("met2", "inn", -x0 + 1300, frame.y_gate_high)
    top.flatten(-1, True)

    # every gate is contacted at both ends, which leaves a twelfth of the finger's poly strip
    report(f"input pair units, left to right: {pair_order(plan)}")
    report("gate resistance, both ends contacted (ohm per finger)")
    widest_thin = max(max(wn, wp) for _, _, wn, wp in THIN_DEVICES)
    fingers = (("input pair", plan.pair_w, plan.pair_l), ("tail", plan.tail_w, plan.tail_l),
               ("latch nfet", plan.latch_n_w, plan.latch_l), ("latch pfet", plan.latch_p_w, plan.latch_l),
               ("widest logic nfet", max(w for _, _, w, _ in LOGIC_N), plan.short_l),
               ("widest logic pfet", max(w for _, _, w, _ in LOGIC_P), plan.short_l),
               ("widest thin device", widest_thin, plan.thin_l))
    for name, width, length in fingers:
        report(f"  {name:18s} {finger_gate_ohms(width / 1000, length / 1000, ends=2):7.1f}")
    return top


def build(folder, plan=None, report=print):
    return write_cell(folder, "comparator", lambda layout: draw_comparator(layout, plan or ComparatorPlan(), report))[0]


if __name__ == "__main__":
    cell_main(sys.argv, "comparator", build)
