import dataclasses
import sys

from primitives import (
    CUT, DIFF_SPACE, GRID, HEAD_GAP, HEAD_LICON, HRPOLY_HEAD, HRPOLY_L_MIN, IMPLANT, LATCHUP_REACH, MET2_SPACE,
    NWELL_ENCLOSE, NWELL_SPACE, POLY_END, LayoutError, Drawing, cuts, gate_head, hrpoly_marks, hrpoly_unit, mim,
    mos_row, npc_strip, on_grid, sd_column, tap_cuts, tap_strip, via, via_pad, via_stack, cell_main, write_cell,
)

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


def build(folder, dac=None):
    return write_cell(folder, "bias_dac", lambda layout: draw_bias_dac(layout, dac or DacPlan()))[0]


if __name__ == "__main__":
    cell_main(sys.argv, "bias_dac", build)
