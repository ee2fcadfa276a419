#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

# gds numbers, from the layer table of sky130A_mr.drc
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "poly_res": (66, 13),
    "capm": (89, 44),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID_NM = 5

# rules the drawing relies on (um), from sky130A_mr.drc and Magic's sky130A.tech
LICON = 0.17
LICON_SPACE = 0.17
LICON_TO_GATE = 0.055
DIFF_ENCLOSE_LICON = 0.06
TAP_ENCLOSE_LICON = 0.12
POLY_ENCLOSE_LICON = 0.05
POLY_ENCLOSE_LICON_END = 0.08
POLY_CONTACT_TO_PDIFF = 0.235
POLY_ENDCAP = 0.13
NPC_ENCLOSE_LICON = 0.1
LI_ENCLOSE_LICON_END = 0.08
MCON = 0.17
MCON_SPACE = 0.19
MET1_ENCLOSE_MCON_END = 0.06
IMPLANT_ENCLOSE = 0.125
NWELL_ENCLOSE = 0.18
NWELL_SPACE = 1.27
DIFF_SPACE = 0.27
MET2_SPACE = 0.14
RPM_ENCLOSE_POLY = 0.2
RESISTOR_HEAD = 2.16
LATCHUP_REACH = 15.0

# current units
UNIT_WIDTH = 5.0
UNIT_LENGTH = 2.0
UNIT_SD = 0.29
UNIT_PITCH_X = 3.0
UNIT_GAP = 1.4
UNIT_PITCH_Y = UNIT_WIDTH + UNIT_GAP
ACTIVE_ROWS = 5
ACTIVE_COLUMNS = 23
PEDESTAL_UNITS = 52
BITS = 6

# switches, inverters and master
SWITCH_WIDTH_PER_UNIT = 0.5
SWITCH_MINIMUM_WIDTH = 0.42
SWITCH_FINGER_MAX = 4.0
SHORT_LENGTH = 0.15
SHORT_SD = 0.36
INVERTER_N_WIDTH = 0.42
INVERTER_P_WIDTH = 0.84
MASTER_WIDTH = 10.0
MASTER_FINGERS = 2

# passives
MIM_SIDE = 50.0
MIM_VIA_PITCH = 2.0
RESISTOR_WIDTH = 1.0
RESISTOR_LENGTH = 14.2

# row of drain tracks over each unit row, offsets from the row's diffusion edge
TRACK_SLOTS = {"unit_drain0": 0.7, "unit_drain1": 1.3, "unit_drain2": 1.9, "vbias": 2.5,
               "unit_drain3": 3.1, "unit_drain4": 3.7, "unit_drain5": 4.3}
TRACK_WIDTH = 0.26
VIA1_PAD = 0.33


class LayoutError(Exception):
    pass


def nm(value):
    scaled = round(value * 1000)
    if abs(value * 1000 - scaled) > 1e-6 or scaled % GRID_NM:
        raise LayoutError(f"{value:.6g} um is off the {GRID_NM} nm grid")
    return scaled


def snap_down(value):
    return (int(round(value * 1000, 6)) // GRID_NM) * GRID_NM / 1000


def on_grid(value):
    try:
        nm(value)
    except LayoutError:
        return False
    return True


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.label_index = {name: layout.layer(*pair) for name, pair in LABELS.items()}

    def box(self, layer, x0, y0, x1, y1):
        left, bottom, right, top = nm(x0), nm(y0), nm(x1), nm(y1)
        if left >= right or bottom >= top:
            raise LayoutError(f"empty {layer} box at ({x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f})")
        self.cell.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.label_index[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


# cut arrays

def cut_starts(start, stop, size, space, margin):
    usable = stop - start - 2 * margin
    if usable < size - 1e-9:
        raise LayoutError(f"no room for a {size} um cut between {start:.3f} and {stop:.3f}")
    count = int((usable - size) / (size + space) + 1e-9) + 1
    span = count * size + (count - 1) * space
    first = start + margin + snap_down((usable - span) / 2)
    return [first + index * (size + space) for index in range(count)]


def cuts(canvas, layer, x0, y0, x1, y1, size, space, margin_x, margin_y):
    for x in cut_starts(x0, x1, size, space, margin_x):
        for y in cut_starts(y0, y1, size, space, margin_y):
            canvas.box(layer, x, y, x + size, y + size)


def licons(canvas, x0, y0, x1, y1, margin_x=0.0, margin_y=0.0):
    cuts(canvas, "licon", x0, y0, x1, y1, LICON, LICON_SPACE, margin_x, margin_y)


def mcons(canvas, x0, y0, x1, y1, margin_x=0.0, margin_y=0.0):
    cuts(canvas, "mcon", x0, y0, x1, y1, MCON, MCON_SPACE, margin_x, margin_y)


# via stacks, each centred on (x, y)

def mcon_pad(canvas, x, y):
    canvas.box("li1", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    canvas.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    canvas.box("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via1(canvas, x, y, vertical=True):
    half_x, half_y = (0.13, 0.165) if vertical else (0.165, 0.13)
    canvas.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    canvas.box("met1", x - half_x, y - half_y, x + half_x, y + half_y)
    canvas.box("met2", x - half_x, y - half_y, x + half_x, y + half_y)


def via2(canvas, x, y, narrow=False):
    canvas.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    if narrow:
        canvas.box("met3", x - 0.17, y - 0.36, x + 0.17, y + 0.36)
    else:
        canvas.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(canvas, x, y):
    canvas.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.box("met3", x - 0.16, y - 0.19, x + 0.16, y + 0.19)
    canvas.box("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# taps

def tap_strip(canvas, kind, x0, y0, x1, y1, contact=None):
    """A strip of tap with its implant, contacts, li1 and met1; contact limits where cuts go."""
    canvas.box("tap", x0, y0, x1, y1)
    implant = "nsdm" if kind == "n" else "psdm"
    canvas.box(implant, x0 - IMPLANT_ENCLOSE, y0 - IMPLANT_ENCLOSE, x1 + IMPLANT_ENCLOSE, y1 + IMPLANT_ENCLOSE)
    canvas.box("li1", x0, y0, x1, y1)
    canvas.box("met1", x0, y0, x1, y1)
    regions = contact if isinstance(contact, list) else [contact or (x0, y0, x1, y1)]
    horizontal = (x1 - x0) >= (y1 - y0)
    for cx0, cy0, cx1, cy1 in regions:
        if horizontal:
            licons(canvas, cx0, cy0, cx1, cy1, TAP_ENCLOSE_LICON, DIFF_ENCLOSE_LICON)
            mcons(canvas, cx0, cy0, cx1, cy1, TAP_ENCLOSE_LICON, MET1_ENCLOSE_MCON_END)
        else:
            licons(canvas, cx0, cy0, cx1, cy1, DIFF_ENCLOSE_LICON, TAP_ENCLOSE_LICON)
            mcons(canvas, cx0, cy0, cx1, cy1, MET1_ENCLOSE_MCON_END, TAP_ENCLOSE_LICON)


# transistors

def sd_column(canvas, x, y0, y1, met1_y0=None, met1_y1=None, li1_y1=None):
    """Contacts, li1 and met1 on one source or drain of a diffusion from y0 to y1, centred on x."""
    licons(canvas, x - LICON / 2, y0, x + LICON / 2, y1, 0.0, LI_ENCLOSE_LICON_END)
    canvas.box("li1", x - LICON / 2, y0, x + LICON / 2, li1_y1 if li1_y1 is not None else y1)
    if y1 - y0 >= MCON + 2 * MET1_ENCLOSE_MCON_END:
        mcons(canvas, x - MCON / 2, y0, x + MCON / 2, y1, 0.0, MET1_ENCLOSE_MCON_END)
    else:
        canvas.box("mcon", x - MCON / 2, (y0 + y1) / 2 - MCON / 2, x + MCON / 2, (y0 + y1) / 2 + MCON / 2)
    bottom = y0 if met1_y0 is None else met1_y0
    top = y1 if met1_y1 is None else met1_y1
    canvas.box("met1", x - 0.13, min(bottom, y0), x + 0.13, max(top, y1))


def gate_contact(canvas, x0, x1, edge, direction, contact_width=None):
    """Poly pad and contacts beyond a diffusion edge, direction +1 above, -1 below; returns the li1 box."""
    centre = (x0 + x1) / 2
    width = max(x1 - x0, LICON + 2 * POLY_ENCLOSE_LICON)
    span = contact_width or width
    near = edge + direction * POLY_CONTACT_TO_PDIFF
    far = near + direction * LICON
    low, high = min(near, far), max(near, far)
    pad_low = low - POLY_ENCLOSE_LICON_END
    pad_high = high + POLY_ENCLOSE_LICON_END
    canvas.box("poly", centre - width / 2, pad_low, centre + width / 2, pad_high)
    starts = cut_starts(centre - span / 2, centre + span / 2, LICON, LICON_SPACE, POLY_ENCLOSE_LICON)
    for x in starts:
        canvas.box("licon", x, low, x + LICON, high)
    li1 = (starts[0] - LI_ENCLOSE_LICON_END, low, starts[-1] + LICON + LI_ENCLOSE_LICON_END, high)
    canvas.box("li1", *li1)
    canvas.box("npc", starts[0] - NPC_ENCLOSE_LICON, low - NPC_ENCLOSE_LICON,
               starts[-1] + LICON + NPC_ENCLOSE_LICON, high + NPC_ENCLOSE_LICON)
    return li1


def mos_row(canvas, kind, x0, y0, finger_width, length, sd, gates):
    """One diffusion with len(gates) fingers; gates holds 'top', 'bottom' or None for each contact.

    Returns the x of every source or drain column and the x span of every gate.
    """
    for value in (finger_width, length, sd):
        if not on_grid(value):
            raise LayoutError(f"{kind} size {value} um is off the {GRID_NM} nm grid")
    if sd < LICON + 2 * LICON_TO_GATE:
        raise LayoutError(f"source/drain width {sd} um cannot hold a contact")
    count = len(gates)
    width = count * length + (count + 1) * sd
    y1 = y0 + finger_width
    canvas.box("diff", x0, y0, x0 + width, y1)
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.box(implant, x0 - IMPLANT_ENCLOSE, y0 - IMPLANT_ENCLOSE, x0 + width + IMPLANT_ENCLOSE,
               y1 + IMPLANT_ENCLOSE)
    columns = [x0 + sd / 2 + index * (sd + length) for index in range(count + 1)]
    spans = []
    for index, contact in enumerate(gates):
        gx0 = x0 + sd + index * (sd + length)
        gx1 = gx0 + length
        spans.append((gx0, gx1))
        low = y0 - POLY_ENDCAP
        high = y1 + POLY_ENDCAP
        if contact == "top":
            gate_contact(canvas, gx0, gx1, y1, +1)
            high = y1 + POLY_CONTACT_TO_PDIFF
        elif contact == "bottom":
            gate_contact(canvas, gx0, gx1, y0, -1)
            low = y0 - POLY_CONTACT_TO_PDIFF
        canvas.box("poly", gx0, low, gx1, high)
    return {"columns": columns, "gates": spans, "x0": x0, "x1": x0 + width, "y0": y0, "y1": y1}


# passives

def mim_cap(canvas, x0, y0, side):
    """capm over a met3 bottom plate, top plate on met4 through a via3 array."""
    if not on_grid(side) or side < 2 * 1.0 + 0.2:
        raise LayoutError(f"mim side {side} um is off the grid or too small for its vias")
    canvas.box("capm", x0, y0, x0 + side, y0 + side)
    canvas.box("met3", x0 - 0.2, y0 - 0.2, x0 + side + 0.2, y0 + side + 0.2)
    canvas.box("met4", x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2)
    count = int((side - 2 * 1.0) / MIM_VIA_PITCH) + 1
    first = x0 + snap_down((side - (count - 1) * MIM_VIA_PITCH) / 2)
    for column in range(count):
        for row in range(count):
            x = first + column * MIM_VIA_PITCH
            y = y0 + (first - x0) + row * MIM_VIA_PITCH
            canvas.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    return (x0, y0, x0 + side, y0 + side)


def poly_resistor(canvas, x_centre, y0, width, length):
    """Vertical res_high_po body from y0, with its contact heads; returns both head centres."""
    for value in (width, length):
        if not on_grid(value):
            raise LayoutError(f"resistor size {value} um is off the grid")
    half = width / 2
    head = RESISTOR_HEAD - POLY_ENCLOSE_LICON_END
    y1 = y0 + length
    canvas.box("poly", x_centre - half, y0 - head, x_centre + half, y1 + head)
    canvas.box("poly_res", x_centre - half, y0, x_centre + half, y1)
    canvas.box("rpm", x_centre - half - 0.29, y0 - head - RPM_ENCLOSE_POLY, x_centre + half + 0.29,
               y1 + head + RPM_ENCLOSE_POLY)
    canvas.box("psdm", x_centre - half - 0.11, y0 - head - 0.11, x_centre + half + 0.11, y1 + head + 0.11)
    canvas.box("npc", x_centre - half - 0.095, y0 - head - 0.095, x_centre + half + 0.095, y1 + head + 0.095)
    heads = []
    for low, high in ((y0 - 2.0, y0), (y1, y1 + 2.0)):
        canvas.box("licon", x_centre - 0.095, low, x_centre + 0.095, high)
        canvas.box("li1", x_centre - half, low - 0.08, x_centre + half, high + 0.08)
        mcons(canvas, x_centre - half, low, x_centre + half, high, 0.08, 0.0)
        canvas.box("met1", x_centre - half, low - 0.03, x_centre + half, high + 0.03)
        heads.append((x_centre, (low + high) / 2))
    return heads


# current-unit array

def unit_roles(rows=ACTIVE_ROWS, columns=ACTIVE_COLUMNS, pedestal=PEDESTAL_UNITS, bits=BITS):
    """Bit number or 'pedestal' for each active position, every bit point-symmetric about the centre."""
    if rows % 2 == 0 or columns % 2 == 0:
        raise LayoutError(f"a {rows} x {columns} array has no centre unit for bit 0")
    total = rows * columns
    needed = pedestal + 2 ** bits - 1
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


def draw_array(canvas, roles, rows=ACTIVE_ROWS, columns=ACTIVE_COLUMNS):
    """Units with a ring of dummies in one n-well; returns where the buses and the vbp comb are."""
    if not on_grid(UNIT_WIDTH) or not on_grid(UNIT_LENGTH):
        raise LayoutError(f"unit {UNIT_WIDTH}/{UNIT_LENGTH} um is off the {GRID_NM} nm grid")
    half = UNIT_LENGTH / 2
    diff_half = half + UNIT_SD
    column_offset = half + UNIT_SD / 2
    if UNIT_PITCH_X < 2 * diff_half + DIFF_SPACE:
        raise LayoutError(f"unit pitch {UNIT_PITCH_X} um leaves less than {DIFF_SPACE} um between units")
    tap_low, tap_high = 0.65, 0.94
    if UNIT_GAP - tap_high < DIFF_SPACE + POLY_ENDCAP:
        raise LayoutError(f"a {UNIT_GAP} um gap between unit rows cannot hold the tap rung")
    if UNIT_WIDTH / 2 + tap_low > LATCHUP_REACH:
        raise LayoutError(f"{UNIT_WIDTH} um units reach farther than {LATCHUP_REACH} um from their taps")
    slots = sorted(TRACK_SLOTS.values())
    if min(b - a for a, b in zip(slots, slots[1:])) < VIA1_PAD + MET2_SPACE:
        raise LayoutError("drain tracks closer than their via pads allow")
    if slots[0] < VIA1_PAD or slots[-1] > UNIT_WIDTH - VIA1_PAD:
        raise LayoutError(f"drain tracks do not fit over {UNIT_WIDTH} um units")
    xs = [column * UNIT_PITCH_X for column in range(columns + 2)]
    ys = [row * UNIT_PITCH_Y for row in range(rows + 2)]
    left = xs[0] - diff_half - 0.5 - 0.29
    right = xs[-1] + diff_half + 0.5 + 0.29
    bottom = -0.79
    top = ys[-1] + UNIT_WIDTH + tap_high

    # well and its ladder of taps
    canvas.box("nwell", left - NWELL_ENCLOSE, bottom - NWELL_ENCLOSE, right + NWELL_ENCLOSE, top + NWELL_ENCLOSE)
    tap_strip(canvas, "n", left, bottom, left + 0.29, top)
    tap_strip(canvas, "n", right - 0.29, bottom, right, top)
    rungs = [(bottom, bottom + 0.29)] + [(y + UNIT_WIDTH + tap_low, y + UNIT_WIDTH + tap_high) for y in ys]
    for low, high in rungs:
        tap_strip(canvas, "n", left, low, right, high, contact=(left + 0.31, low, right - 0.31, high))

    # units
    gate_y = UNIT_WIDTH + POLY_CONTACT_TO_PDIFF + LICON / 2
    vias = {}
    for row, y0 in enumerate(ys):
        y1 = y0 + UNIT_WIDTH
        canvas.box("psdm", xs[0] - diff_half - IMPLANT_ENCLOSE, y0 - IMPLANT_ENCLOSE,
                   xs[-1] + diff_half + IMPLANT_ENCLOSE, y1 + IMPLANT_ENCLOSE)
        for column, xc in enumerate(xs):
            active = 0 < row <= rows and 0 < column <= columns
            role = roles[(row - 1, column - 1)] if active else "dummy"
            canvas.box("diff", xc - diff_half, y0, xc + diff_half, y1)
            canvas.box("poly", xc - half, y0 - POLY_ENDCAP, xc + half, y1 + POLY_CONTACT_TO_PDIFF)
            gate_contact(canvas, xc - half, xc + half, y1, +1, contact_width=1.2)
            reach = y1 + tap_low + 0.05
            sd_column(canvas, xc - column_offset, y0, y1, met1_y1=y1 + tap_high, li1_y1=reach)
            sd_column(canvas, xc + column_offset, y0, y1, li1_y1=reach if role == "dummy" else None)
            if role == "dummy":
                canvas.box("li1", xc - 0.2, y0 + gate_y, xc + 0.2, reach)
                continue
            mcon_pad(canvas, xc, y0 + gate_y)
            via1(canvas, xc, y0 + gate_y, vertical=False)
            net = drain_net(role)
            y = y0 + TRACK_SLOTS[net]
            via1(canvas, xc + column_offset, y)
            vias.setdefault((row, net), []).append(xc + column_offset)

    # vbp comb on the left
    comb_x = left - 1.0
    gate_rows = [ys[row] + gate_y for row in range(1, rows + 1)]
    last_gate = xs[columns]
    for y in gate_rows:
        canvas.box("met2", comb_x - 0.25, y - 0.13, last_gate + 0.165, y + 0.13)
    canvas.box("met2", comb_x - 0.25, gate_rows[0] - 0.13, comb_x + 0.25, gate_rows[-1] + 0.13)

    # drain tracks to the buses on the right
    nets = ["vbias"] + [f"unit_drain{bit}" for bit in range(BITS)]
    buses = {net: right + 1.0 + index * 0.9 for index, net in enumerate(nets)}
    reach = {}
    for (row, net), places in vias.items():
        y = ys[row] + TRACK_SLOTS[net]
        canvas.box("met2", min(places) - 0.13, y - TRACK_WIDTH / 2, buses[net] + 0.14, y + TRACK_WIDTH / 2)
        via2(canvas, buses[net], y)
        reach.setdefault(net, []).append(y)
    return {"left": left, "right": right, "bottom": bottom, "top": top, "buses": buses, "bus_reach": reach,
            "comb": (comb_x, gate_rows[0], gate_rows[-1]), "xs": xs, "ys": ys}


def free_place(candidates, taken, clearance):
    """The candidate farthest from every taken place; fails below the clearance."""
    best = max(candidates, key=lambda place: min(abs(place - other) for other in taken))
    if min(abs(best - other) for other in taken) < clearance:
        raise LayoutError(f"no place keeps {clearance} um from the vias already on the bus")
    return best


# switches, inverters and master

def switch_size(bit):
    width = max(SWITCH_MINIMUM_WIDTH, round(SWITCH_WIDTH_PER_UNIT * 2 ** bit, 2))
    fingers = max(1, -(-int(round(width * 1000)) // int(round(SWITCH_FINGER_MAX * 1000))))
    finger = round(width / fingers, 3)
    if not on_grid(finger):
        raise LayoutError(f"bit {bit} switch finger {finger} um is off the {GRID_NM} nm grid")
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


def ptap_ladder(canvas, left, right, lines, top, bottom):
    """p-tap sides from bottom to top with rungs at each (low, high) of lines."""
    tap_strip(canvas, "p", left, bottom, left + 0.29, top)
    tap_strip(canvas, "p", right - 0.29, bottom, right, top)
    for low, high in lines:
        tap_strip(canvas, "p", left, low, right, high, contact=(left + 0.31, low, right - 0.31, high))


def draw_switch_band(canvas, bit, x_tie, x_island, y_line, x_pad, buses):
    """One bit's steering and dump pfets in their own n-well below the p-tap line at y_line."""
    width, fingers, finger = switch_size(bit)
    nets, roles = switch_nets(fingers)
    top = y_line - 1.6
    bottom = top - finger
    gates = ["top" if role == "steer" else "bottom" for role in roles]
    row = mos_row(canvas, "p", x_island, bottom, finger, SHORT_LENGTH, SHORT_SD, gates)
    y_drain = top + 0.75
    y_bias = top + 1.25
    y_tap = bottom - 1.1
    for x, net in zip(row["columns"], nets):
        if net == "unit_drain":
            sd_column(canvas, x, bottom, top, met1_y1=y_drain + 0.16)
            via1(canvas, x, y_drain)
        elif net == "vbias":
            sd_column(canvas, x, bottom, top, met1_y1=y_bias + 0.16)
            via1(canvas, x, y_bias)
        else:
            sd_column(canvas, x, bottom, top, met1_y0=y_tap + 0.1)

    # body tie to the unit drain
    tie_top = bottom + max(finger, 0.41)
    tap_strip(canvas, "n", x_tie, bottom, x_tie + 0.41, tie_top)
    x_tie_centre = x_tie + 0.205
    canvas.box("met1", x_tie_centre - 0.13, bottom, x_tie_centre + 0.13, y_drain + 0.16)
    via1(canvas, x_tie_centre, y_drain)
    canvas.box("nwell", x_tie - NWELL_ENCLOSE, bottom - 0.65, row["x1"] + NWELL_ENCLOSE, top + 0.6)
    well = (bottom - 0.65, top + 0.6)

    # gate lines out to the right
    lines = {}
    for role, direction, edge in (("steer", +1, top), ("dump", -1, bottom)):
        spans = [span for span, which in zip(row["gates"], roles) if which == role]
        near = edge + direction * POLY_CONTACT_TO_PDIFF
        low, high = sorted((near, near + direction * LICON))
        first = (spans[0][0] + spans[0][1]) / 2 - LICON / 2
        last = (spans[-1][0] + spans[-1][1]) / 2 + LICON / 2
        canvas.box("npc", first - NPC_ENCLOSE_LICON, low - NPC_ENCLOSE_LICON, last + NPC_ENCLOSE_LICON,
                   high + NPC_ENCLOSE_LICON)
        canvas.box("li1", first - LI_ENCLOSE_LICON_END, low, x_pad + 0.085, high)
        y = (low + high) / 2
        mcon_pad(canvas, x_pad, y)
        via1(canvas, x_pad, y, vertical=False)
        lines[role] = y

    # unit drain and vbias lines to the buses
    drain_columns = [x for x, net in zip(row["columns"], nets) if net == "unit_drain"]
    bias_columns = [x for x, net in zip(row["columns"], nets) if net == "vbias"]
    drain_bus = buses[f"unit_drain{bit}"]
    canvas.box("met2", drain_bus - 0.14, y_drain - 0.13, max(drain_columns) + 0.13, y_drain + 0.13)
    via2(canvas, drain_bus, y_drain)
    canvas.box("met2", buses["vbias"] - 0.14, y_bias - 0.13, max(bias_columns) + 0.13, y_bias + 0.13)
    via2(canvas, buses["vbias"], y_bias)
    return {"select_n": lines["steer"], "select": lines["dump"], "tap_line": y_tap, "drain": y_drain,
            "bias": y_bias, "x1": row["x1"], "well": well}


def draw_inverter_pair(canvas, x_out, rail_top):
    """Buffer and driver inverters of one bit below the vss rail; returns the via stacks to land on."""
    top = rail_top - 0.29 - 0.35
    n_bottom = top - INVERTER_N_WIDTH
    p_top = n_bottom - 1.2
    p_bottom = p_top - INVERTER_P_WIDTH
    x0 = x_out - SHORT_SD / 2
    n_row = mos_row(canvas, "n", x0, n_bottom, INVERTER_N_WIDTH, SHORT_LENGTH, SHORT_SD, [None, None])
    p_row = mos_row(canvas, "p", x0, p_bottom, INVERTER_P_WIDTH, SHORT_LENGTH, SHORT_SD, [None, None])
    out1, middle, out2 = n_row["columns"]
    (g1x0, g1x1), (g2x0, g2x1) = n_row["gates"]
    g1, g2 = (g1x0 + g1x1) / 2, (g2x0 + g2x1) / 2
    canvas.box("poly", g1x0, p_top, g1x1, n_bottom)
    canvas.box("poly", g2x0, p_top, g2x1, n_bottom)

    # gate contacts at two heights in the gap
    low = p_top + 0.25
    high = p_top + 0.79
    for centre, y in ((g1, low), (g2, high)):
        canvas.box("poly", centre - 0.135, y - 0.08, centre + 0.135, y + LICON + 0.08)
        canvas.box("licon", centre - 0.085, y, centre + 0.085, y + LICON)
    canvas.box("npc", g1 - 0.185, low - 0.1, g2 + 0.185, high + LICON + 0.1)
    canvas.box("li1", g1 - 0.165, low, middle + 0.085, low + LICON)
    canvas.box("li1", out1 - 0.085, high, g2 + 0.165, high + LICON)
    canvas.box("mcon", out1 - 0.085, high, out1 + 0.085, high + LICON)

    # drains joined through the gap, sources to the rails
    for x in (out1, out2):
        sd_column(canvas, x, n_bottom, top, met1_y0=p_bottom)
        sd_column(canvas, x, p_bottom, p_top)
    rail_bottom = p_bottom - 0.35 - 0.29
    sd_column(canvas, middle, n_bottom, top, met1_y1=rail_top - 0.1)
    sd_column(canvas, middle, p_bottom, p_top, met1_y0=rail_bottom + 0.1)

    # input up to met3
    y_in = low + LICON / 2
    mcon_pad(canvas, middle, y_in)
    via1(canvas, middle, y_in)
    via2(canvas, middle, y_in, narrow=True)

    # landings for the select lines
    y_land = (n_bottom + top) / 2
    for x, offset in ((out1, -0.25), (out2, +0.25)):
        via1(canvas, x, y_land)
        via2(canvas, x + offset, y_land, narrow=True)
        canvas.box("met2", min(x, x + offset) - 0.14, y_land - 0.185, max(x, x + offset) + 0.14, y_land + 0.185)
    return {"select_n": out1 - 0.25, "select": out2 + 0.25, "d": middle, "y_in": y_in, "y_land": y_land,
            "x0": n_row["x0"], "x1": n_row["x1"], "n_top": top, "p_top": p_top, "p_bottom": p_bottom,
            "rail": (rail_bottom, rail_bottom + 0.29)}


def draw_master(canvas, x0, y_top):
    """Diode-connected nfet fingers below y_top, gate joined to the drain in li1."""
    finger = MASTER_WIDTH / MASTER_FINGERS
    if MASTER_FINGERS != 2:
        raise LayoutError("the master is drawn as two fingers around one drain")
    bottom = y_top - finger
    row = mos_row(canvas, "n", x0, bottom, finger, SHORT_LENGTH, SHORT_SD, ["top", "top"])
    source_a, drain, source_b = row["columns"]
    near = y_top + POLY_CONTACT_TO_PDIFF
    spans = row["gates"]
    canvas.box("li1", (spans[0][0] + spans[0][1]) / 2 - 0.165, near, (spans[1][0] + spans[1][1]) / 2 + 0.165,
               near + LICON)
    canvas.box("npc", spans[0][0] - 0.1, near - 0.1, spans[1][1] + 0.1, near + LICON + 0.1)
    y_tap = bottom - 0.35 - 0.29
    sd_column(canvas, drain, bottom, y_top, li1_y1=near + 0.05)
    sd_column(canvas, source_a, bottom, y_top, met1_y0=y_tap + 0.1)
    sd_column(canvas, source_b, bottom, y_top, met1_y0=y_tap + 0.1)
    y_drain = bottom + finger / 2
    via1(canvas, drain, y_drain)
    return {"drain": (drain, y_drain), "tap_line": (y_tap, y_tap + 0.29), "x1": row["x1"]}


def draw_bias_dac(layout):
    cell = layout.create_cell("bias_dac")
    canvas = Canvas(layout, cell)
    roles = unit_roles(ACTIVE_ROWS, ACTIVE_COLUMNS, PEDESTAL_UNITS, BITS)
    array = draw_array(canvas, roles, ACTIVE_ROWS, ACTIVE_COLUMNS)
    buses = array["buses"]
    reach = {net: list(ys) for net, ys in array["bus_reach"].items()}

    # switch column below and right of the buses
    left = max(buses.values()) + 1.5
    x_tie = left + 0.79
    x_island = left + 1.5
    widest = max(switch_size(bit)[1] for bit in range(BITS))
    island_width = (2 * widest) * SHORT_LENGTH + (2 * widest + 1) * SHORT_SD
    x_pad = x_island + island_width + 0.45
    right = x_pad + 0.6 + 0.29
    y_first = -1.71
    y_line = y_first
    lines = [(y_line, y_line + 0.29)]
    bands = []
    for bit in range(BITS):
        band = draw_switch_band(canvas, bit, x_tie, x_island, y_line, x_pad, buses)
        if bands and bands[-1]["well"][0] - band["well"][1] < NWELL_SPACE:
            raise LayoutError(f"the wells of bits {bit - 1} and {bit} are closer than {NWELL_SPACE} um")
        bands.append(band)
        reach[f"unit_drain{bit}"].append(band["drain"])
        reach["vbias"].append(band["bias"])
        y_line = band["tap_line"]
        lines.append((y_line, y_line + 0.29))
    column_bottom = y_line

    # inverter row on the right, hanging from the last rung
    rail_top = column_bottom + 0.29
    pairs = []
    x_out = right + 1.5
    for bit in range(BITS):
        pairs.append(draw_inverter_pair(canvas, x_out, rail_top))
        x_out += 2.4
    row_right = pairs[-1]["select"] + 0.6
    tap_strip(canvas, "p", left, column_bottom, row_right, rail_top,
              contact=[(left + 0.31, column_bottom, right - 0.31, rail_top),
                       (right + 0.02, column_bottom, row_right, rail_top)])
    vdd_low, vdd_high = pairs[0]["rail"]
    row_left = pairs[0]["select_n"] - 0.6
    tap_strip(canvas, "n", row_left, vdd_low, row_right, vdd_high)
    canvas.box("nwell", row_left - NWELL_ENCLOSE, vdd_low - NWELL_ENCLOSE, row_right + NWELL_ENCLOSE,
               pairs[0]["n_top"] - INVERTER_N_WIDTH - 0.6)
    for bit, (band, pair) in enumerate(zip(bands, pairs)):
        for net in ("select_n", "select"):
            y = band[net]
            canvas.box("met2", x_pad, y - 0.13, pair[net] + 0.14, y + 0.13)
            via2(canvas, pair[net], y, narrow=True)
            canvas.box("met3", pair[net] - 0.17, pair["y_land"], pair[net] + 0.17, y)
        bottom = vdd_low - 1.0
        canvas.box("met3", pair["d"] - 0.17, bottom, pair["d"] + 0.17, pair["y_in"])
        canvas.label("met3", f"d{bit}", pair["d"], bottom + 0.2)

    # master below the switch column
    master = draw_master(canvas, x_island, column_bottom - 0.7)
    master_low, master_high = master["tap_line"]
    ptap_ladder(canvas, left, right, lines[:-1] + [(master_low, master_high)], y_first + 0.29, master_low)
    x_drain, y_drain = master["drain"]
    canvas.box("met2", buses["vbias"] - 0.14, y_drain - 0.13, x_drain + 0.13, y_drain + 0.13)
    via2(canvas, buses["vbias"], y_drain)
    reach["vbias"].append(y_drain)

    # vdd from the inverter row up to the array's ring
    canvas.box("met1", row_right, vdd_low, row_right + 1.5, vdd_high)
    x_vdd = row_right + 1.2
    y_ring = array["bottom"] + 0.145
    via1(canvas, x_vdd, (vdd_low + vdd_high) / 2)
    via2(canvas, x_vdd, (vdd_low + vdd_high) / 2)
    canvas.box("met3", x_vdd - 0.25, (vdd_low + vdd_high) / 2, x_vdd + 0.25, y_ring)
    via2(canvas, x_vdd, y_ring)
    canvas.box("met2", array["right"] - 0.3, y_ring - 0.13, x_vdd + 0.14, y_ring + 0.13)
    via1(canvas, array["right"] - 0.145, y_ring, vertical=False)

    # feed resistor from vbias to g_out, left of the buses
    x_feed = buses["vbias"] - 5.0
    feed_top = array["bottom"] - 5.7
    (x_low, y_low), (x_high, y_high) = poly_resistor(canvas, x_feed, feed_top - RESISTOR_LENGTH, RESISTOR_WIDTH,
                                                     RESISTOR_LENGTH)
    y_feed = free_place([y_high - 0.7 + 0.05 * step for step in range(29)], reach["vbias"], 0.6)
    via1(canvas, x_high, y_feed, vertical=False)
    canvas.box("met2", x_high, y_feed - 0.13, buses["vbias"], y_feed + 0.13)
    via2(canvas, buses["vbias"], y_feed)
    reach["vbias"].append(y_feed)
    canvas.label("met1", "g_out", x_low, y_low)

    # decoupling mim under the array, top plate to vbias on met4, bottom plate to vss on met2
    mim_right = x_feed - 10.0
    mim_top = feed_top
    x0, y0, x1, y1 = mim_cap(canvas, mim_right - MIM_SIDE, mim_top - MIM_SIDE, MIM_SIDE)
    y_plate = (y0 + y1) / 2
    canvas.box("met4", x1 - 1.0, y_plate - 0.25, buses["vbias"] + 0.25, y_plate + 0.25)
    via3(canvas, buses["vbias"], y_plate)
    reach["vbias"].append(y_plate)
    y_ground = (master_low + master_high) / 2
    if not y0 + 1.0 < y_ground < y1 - 1.0:
        raise LayoutError("the mim does not reach the master's tap line")
    canvas.box("met3", x1, y_ground - 1.0, x1 + 2.0, y_ground + 1.0)
    for y in (y_ground - 0.5, y_ground, y_ground + 0.5):
        canvas.box("via2", x1 + 1.1, y - 0.1, x1 + 1.3, y + 0.1)
    canvas.box("met2", x1 + 0.9, y_ground - 0.7, x1 + 1.5, y_ground + 0.7)
    canvas.box("met2", x1 + 0.9, y_ground - 0.13, left + 0.3, y_ground + 0.13)
    via1(canvas, left + 0.145, y_ground, vertical=False)

    for net, x in buses.items():
        ys = reach[net]
        canvas.box("met3", x - 0.25, min(ys) - 0.25, x + 0.25, max(ys) + 0.25)

    # port labels
    comb_x, comb_low, comb_high = array["comb"]
    canvas.label("met2", "vbp", comb_x, (comb_low + comb_high) / 2)
    canvas.label("met3", "vbias", buses["vbias"], (array["top"] + array["bottom"]) / 2)
    canvas.label("met1", "vdd", array["left"] + 0.145, (array["top"] + array["bottom"]) / 2)
    canvas.label("met1", "vss", left + 0.145, (y_first + master_low) / 2)
    return cell


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    layout = db.Layout()
    layout.dbu = 0.001
    try:
        draw_bias_dac(layout)
    except LayoutError as error:
        sys.exit(f"bias_dac: {error}")
    out.mkdir(parents=True, exist_ok=True)
    layout.write(str(out / "bias_dac.gds"))


if __name__ == "__main__":
    main()
