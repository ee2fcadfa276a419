import dataclasses
import sys

from primitives import (
    HEAD_GAP, HEAD_LICON, HRPOLY_L_MIN, IMPLANT, NWELL_ENCLOSE, NWELL_SPACE, RING, SD_MIN, THICK_L_MIN,
    THIN_L_MIN, Drawing, LayoutError, cuts, gate_head, hrpoly_marks, hrpoly_unit, mim_strips, on_grid, sd_column,
    sd_contact, tap_ring, tap_strip, via, cell_main, write_cell,
)

TRACK = 400           # met2 track, as tall as the via pads on it
PITCH = 700           # between tracks
STUB = 260            # met1 over a source or drain strip
THIN_SD = 720         # strips of the 0.15 um switches, so a via pad on one stub keeps clear of the next
THICK_SD = 400        # strips of the 0.5 um devices, for the same reason
ISLAND_GAP = 1000
HEAD_CLEAR = 650      # from a diffusion edge past its gate head to a tap strip, as licon.9 asks of p taps
NWELL_TAP = 330       # nwell past an n tap or a thick p diffusion
HV_NWELL_SPACE = 2000
TAP_W = 290
SPINE = 400
POWER_SPINE = 800
PLATE_MARGIN = 500    # met3 of a mim past its capm
PLATE_CLEAR = 1500    # other met3 from a capm, over the 1.2 um that capm.2b asks of capm grown by 0.14

# the schematic's matched groups and their counts
MIRROR_GROUPS = {"master": 2, "copy_ref": 2, "copy_unit": 5}
ARRAY_GROUPS = {"diode": 12, "diode_low": 18, "driver_bias": 7, "driver_bias_low": 17}
ARRAY_DRAINS = {"diode": "vbp", "diode_low": "diode_low", "driver_bias": "ibd", "driver_bias_low": "driver_low"}

# drain tracks over each pfet unit row, from the row's lower diffusion edge
ARRAY_SLOTS = {"vbp": 800, "diode_low": 1900, "ibd": 3000, "driver_low": 4100}

# islands: name, strip nets, gate nets, finger width, and for thick devices the gate length
THIN_N = [
    ("pd_inv_n", ["pd_b", "vss"], ["pd"], 1000),
    ("lp_inv_n", ["lp_b", "vss"], ["lp"], 1000),
    ("gate_off", ["iref", "vss"], ["pd"], 1000),
    ("feed_switch_low", ["feed_low", "ibd"], ["pd_b"], 2000),
    ("clamp_ibd", ["ibd", "vss"], ["pd"], 2000),
    ("clamp_vbias", ["vbias", "vss"], ["pd"], 4000),
]
THIN_P = [
    ("pd_inv_p", ["pd_b", "vdd"], ["pd"], 2000),
    ("lp_inv_p", ["lp_b", "vdd"], ["lp"], 2000),
    ("clamp_vbp", ["vbp", "vdd"], ["pd_b"], 2000),
    ("diode_switch", ["diode_low", "vbp"], ["lp_b"], 4000),
    ("driver_switch", ["driver_low", "ibd"], ["lp_b"], 2000),
]
# the two 40 um divider diodes as four 10 um fingers each
THICK_N = [
    ("shift_n1", ["shift_a", "vss"], ["pd"], 6000, 500),
    ("shift_n2", ["pd_hv", "vss"], ["pd_b"], 6000, 500),
    ("cascode_ref", ["ref", "ref_low"], ["divider"], 4000, 500),
    ("ref_switch_0", ["ref_on", "ref_low"], ["shift_a"], 4000, 500),
    ("ref_switch_1", ["ref_lp", "ref_low"], ["ref_enable"], 4000, 500),
    ("shift_lp_n1", ["lp_shift", "vss"], ["lp_b"], 6000, 500),
    ("shift_lp_n2", ["ref_enable", "vss"], ["lp"], 6000, 500),
    ("feed_switch_high", ["feed_high", "ibd"], ["pd_b"], 4000, 500),
    ("clamp_vcas", ["vcas", "vss"], ["pd"], 10000, 500),
    ("divider_upper", ["stack_mid", "divider", "stack_mid", "divider", "stack_mid"], ["divider"] * 4, 10000, 500),
    ("divider_lower", ["vss", "stack_mid", "vss", "stack_mid", "vss"], ["stack_mid"] * 4, 10000, 500),
]
THICK_VPA = [
    ("shift_p1", ["shift_a", "vpa"], ["pd_hv"], 1000, 500),
    ("shift_p2", ["pd_hv", "vpa"], ["shift_a"], 1000, 500),
    ("shift_lp_p1", ["lp_shift", "vpa"], ["ref_enable"], 1000, 500),
    ("shift_lp_p2", ["ref_enable", "vpa"], ["lp_shift"], 1000, 500),
    ("divider_switch", ["vpa", "divider_top", "vpa"], ["pd_hv", "pd_hv"], 10000, 500),
    ("driver_feed", ["feed_high", "vpa"], ["iref"], 1000, 4000),
]
THICK_VDD = [("driver_warm", ["feed_low", "vdd"], ["iref"], 6500, 1000)]

# track order in every channel, nearest the lower row first
NET_ORDER = ["vdd", "pd", "pd_b", "lp", "lp_b", "iref", "ref_on", "ref_lp", "ref_low", "vbp", "diode_low",
             "driver_low", "ibd", "feed_low", "vbias", "shift_a", "pd_hv", "lp_shift", "ref_enable", "ref", "stack_mid",
             "feed_high", "divider", "vcas", "divider_top"]
# met3 spines right of the large mim, left to right; divider is the mim's own bottom plate
SPINES = ["iref", "ref_on", "ref_lp", "vbp", "diode_low", "driver_low", "ibd", "pd", "pd_b", "lp", "lp_b",
          "feed_low", "vpa", "vdd", "vss"]
POWER = ("vpa", "vdd", "vss")
PORTS = ["iref", "ref", "vbp", "ibd", "vcas", "vbias", "vdd", "vpa", "vss", "pd", "lp"]
PROBES = ["ref_low", "divider", "pd_b", "pd_hv", "lp_b"]


@dataclasses.dataclass
class RefPlan:
    mirror_w: int = 4000
    mirror_l: int = 8000
    mirror_pitch: int = 9000
    unit_w: int = 5000
    unit_l: int = 2000
    unit_pitch: int = 3000
    unit_gap: int = 1700             # between pfet unit rows, holding an n-tap rung and both rows' gate heads
    array_rows: int = 3              # active units, without the dummy ring
    array_columns: int = 18
    thin_l: int = 150
    resistor_w: int = 1000
    divider_top_l: int = 25000
    gate_feed_l: int = 1910
    resistor_gap: int = 600
    large_mim: int = 140000          # vpa to divider
    small_mim: int = 50000           # divider to vss


def check_plan(plan):
    for field in dataclasses.fields(plan):
        if field.name not in ("array_rows", "array_columns"):
            on_grid(getattr(plan, field.name), field.name)
    if plan.thin_l < THIN_L_MIN:
        raise LayoutError(f"thin gate length {plan.thin_l} nm is under {THIN_L_MIN} nm")
    if plan.array_rows * plan.array_columns != sum(ARRAY_GROUPS.values()):
        raise LayoutError(f"{sum(ARRAY_GROUPS.values())} pfet units do not fill a {plan.array_rows} x "
                          f"{plan.array_columns} array")
    if plan.unit_gap < 2 * HEAD_CLEAR + TAP_W:
        raise LayoutError(f"a {plan.unit_gap} nm gap between unit rows cannot hold the tap rung and both gate heads")
    if plan.mirror_pitch < plan.mirror_l + 2 * SD_MIN + 420:
        raise LayoutError(f"mirror pitch {plan.mirror_pitch} nm leaves less than 420 nm between units")
    if plan.unit_pitch < plan.unit_l + 2 * SD_MIN + 420:
        raise LayoutError(f"unit pitch {plan.unit_pitch} nm leaves less than 420 nm between units")
    slots = sorted(ARRAY_SLOTS.values())
    if slots[0] < 400 or slots[-1] > plan.unit_w - 400:
        raise LayoutError(f"drain tracks do not fit over {plan.unit_w} nm units")
    for name in ("divider_top_l", "gate_feed_l"):
        if getattr(plan, name) < HRPOLY_L_MIN:
            raise LayoutError(f"{name} of {getattr(plan, name)} nm is under {HRPOLY_L_MIN} nm")
    if min(plan.large_mim, plan.small_mim) < 5000:
        raise LayoutError("a mim side is under 5 um")


# common centroid

def centroid_places(places, counts):
    """Group of each place, every group point-symmetric about the places' centre as far as odd counts allow.

    An odd group takes the centre place where there is one; the singles of the other odd groups share the pairs
    nearest the centre. The remaining pairs go round the groups in proportion, in the order of places.
    """
    if len(places) != sum(counts.values()):
        raise LayoutError(f"{sum(counts.values())} units do not fill {len(places)} places")
    total_x, total_y = sum(x for x, _ in places), sum(y for _, y in places)
    if 2 * total_x % len(places) or 2 * total_y % len(places):
        raise LayoutError("the places have no point of symmetry")
    # twice the centre, to stay on integers
    twice = (2 * total_x // len(places), 2 * total_y // len(places))
    image = {(x, y): (twice[0] - x, twice[1] - y) for x, y in places}
    if set(image.values()) != set(image):
        raise LayoutError("the places are not point-symmetric")
    centre = [place for place in places if image[place] == place]
    pairs = [(place, image[place]) for place in places if place < image[place]]
    near = sorted(pairs, key=lambda pair: ((2 * pair[0][0] - twice[0]) ** 2 + (2 * pair[0][1] - twice[1]) ** 2, pair))
    odd = sorted((name for name, count in counts.items() if count % 2), key=lambda name: (counts[name], name))
    roles = {}
    if centre:
        roles[centre.pop()] = odd.pop(0)
    taken = []
    for first, second in zip(odd[::2], odd[1::2]):
        pair = near.pop(0)
        roles[pair[0]], roles[pair[1]] = first, second
        taken.append(pair)
    left = [pair for pair in pairs if pair not in taken]
    wanted = {name: counts[name] // 2 for name in counts}
    given = {name: 0 for name in counts}
    names = list(counts)
    for index, pair in enumerate(left):
        # the group furthest behind its share so far, the first listed on a tie
        name = max(names, key=lambda name: (wanted[name] * (index + 1) / len(left) - given[name], -names.index(name)))
        given[name] += 1
        roles[pair[0]] = roles[pair[1]] = name
    return roles


def mirror_order():
    """Groups of the mirror row left to right, without the dummies."""
    places = [(index, 0) for index in range(sum(MIRROR_GROUPS.values()))]
    roles = centroid_places(places, MIRROR_GROUPS)
    return [roles[place] for place in places]


def array_roles(plan):
    """Group of each active pfet unit, keyed by (row, column)."""
    places = [(column, row) for row in range(plan.array_rows) for column in range(plan.array_columns)]
    roles = centroid_places(places, ARRAY_GROUPS)
    return {(row, column): role for (column, row), role in roles.items()}


# devices and their wiring

def gate_pad(drawing, x, y):
    cuts(drawing, "mcon", x - 85, y - 85, x + 85, y + 85)
    drawing.box("met1", x - 145, y - 145, x + 145, y + 145)


def stub(drawing, x, y0, y1, width=STUB):
    drawing.box("met1", x - width // 2, min(y0, y1), x + width // 2, max(y0, y1))


def to_track(drawing, x, y_from, y_track):
    stub(drawing, x, y_from, y_track)
    via(drawing, x, y_track, "met1", "met2")


def strip_width(length):
    if length < THICK_L_MIN:
        return THIN_SD
    return THICK_SD if length == THICK_L_MIN else SD_MIN


def island(drawing, kind, x0, y0, w, l, nets, gates, pad_side):
    """One diffusion of len(gates) fingers whose strips carry nets, every gate contacted at both ends.

    Each gate gets a met1 pad on its head on pad_side ("top" or "bottom") and each strip a met1 column.
    Returns the strips as (net, x), the pads as (net, x, y) and the diffusion's box.
    """
    if len(nets) != len(gates) + 1:
        raise LayoutError(f"{len(gates)} gates need {len(gates) + 1} strips, not {len(nets)}")
    sd = strip_width(l)
    for value in (w, l):
        on_grid(value, "device size")
    y1 = y0 + w
    x = x0
    strips, pads = [], []
    for index, net in enumerate(nets):
        strips.append((net, x + sd // 2))
        x += sd
        if index < len(gates):
            gate_head(drawing, x, x + l, y1, +1)
            gate_head(drawing, x, x + l, y0, -1)
            drawing.box("poly", x, y0 - HEAD_LICON, x + l, y1 + HEAD_LICON)
            pad_y = y1 + HEAD_GAP + 165 if pad_side == "top" else y0 - HEAD_GAP - 165
            gate_pad(drawing, x + l // 2, pad_y)
            pads.append((gates[index], x + l // 2, pad_y))
            x += l
    drawing.box("diff", x0, y0, x, y1)
    drawing.box("psdm" if kind == "p" else "nsdm", x0 - IMPLANT, y0 - IMPLANT, x + IMPLANT, y1 + IMPLANT)
    for _, centre in strips:
        sd_contact(drawing, centre, y0, y1)
        stub(drawing, centre, y0, y1)
    return {"strips": strips, "pads": pads, "box": (x0, y0, x, y1)}


def device_row(drawing, devices, x0, edge, kind, rail_net, rail_y, tracks, pins, thin_l=None):
    """Islands left to right from x0; an n row stands on edge with its channel above and its rail below, a p row
    hangs from edge with its channel below and its rail above. Rail strips go to rail_y, the rest drop to tracks.

    Returns the x past the last island.
    """
    up = kind == "n"
    x = x0
    for device in devices:
        _, nets, gates, w = device[:4]
        l = device[4] if len(device) > 4 else thin_l
        y0 = edge if up else edge - w
        drawn = island(drawing, kind, x, y0, w, l, nets, gates, "top" if up else "bottom")
        bx0, by0, bx1, by1 = drawn["box"]
        near, far = (by1, by0) if up else (by0, by1)
        for net, sx in drawn["strips"]:
            if net == rail_net:
                stub(drawing, sx, far, rail_y)
            else:
                to_track(drawing, sx, near, tracks[net])
                pins.setdefault(net, []).append(sx)
        for net, gx, gy in drawn["pads"]:
            to_track(drawing, gx, gy, tracks[net])
            pins.setdefault(net, []).append(gx)
        # a strip and the gate beside it on one track would leave their via pads too close: join them
        drops = sorted((tracks[net], place) for net, place in drawn["strips"] + [pad[:2] for pad in drawn["pads"]]
                       if net != rail_net)
        for (y, first), (y_next, second) in zip(drops, drops[1:]):
            if y == y_next and second - first < 2 * 160 + 300:
                drawing.box("met1", first - 160, y - 160, second + 160, y + 160)
        x = bx1 + ISLAND_GAP
    return x - ISLAND_GAP


def ring_side_fits(y0, y1):
    """Whether tap_ring's side contacts, centred in their strips, keep 120 nm of tap at both ends."""
    return (y1 - y0) % (2 * 170) >= 80


def ring_bottom(y0, y1):
    while not ring_side_fits(y0, y1):
        y0 -= 5
    return y0


def channel_tracks(nets, y_first):
    used = [net for net in NET_ORDER if net in nets]
    unknown = set(nets) - set(used)
    if unknown:
        raise LayoutError(f"no track order for {sorted(unknown)}")
    return {net: y_first + index * PITCH for index, net in enumerate(used)}


def row_nets(devices, rail_net):
    nets = set()
    for device in devices:
        nets.update(net for net in device[1] + device[2] if net != rail_net)
    return nets


def track(drawing, y, x0, x1):
    drawing.box("met2", min(x0, x1) - 160, y - TRACK // 2, max(x0, x1) + 160, y + TRACK // 2)


class Spines:
    """The met3 spines right of the large mim, and every connection made to them."""

    def __init__(self, drawing, x_capm):
        self.drawing = drawing
        # divider runs down the large mim's own bottom plate; the others keep clear of it
        self.x = {"divider": x_capm + PLATE_MARGIN}
        x = x_capm + PLATE_CLEAR
        for net in SPINES:
            half = (POWER_SPINE if net in POWER else SPINE) // 2
            x += half
            self.x[net] = x
            x += half + 400
        self.right = x - 400
        self.reach = {net: [] for net in self.x}

    def track(self, net, y):
        via(self.drawing, self.x[net], y, "met2", "met3")
        self.reach[net].append(y)

    def rail(self, net, y):
        via(self.drawing, self.x[net], y, "met1", "met3")
        self.reach[net].append(y)

    def draw(self):
        for net, ys in self.reach.items():
            if not ys:
                raise LayoutError(f"spine {net} joins nothing")
            half = (POWER_SPINE if net in POWER else SPINE) // 2
            self.drawing.box("met3", self.x[net] - half, min(ys) - 250, self.x[net] + half, max(ys) + 250)


def draw_channel(drawing, tracks, pins, spines, ends=None):
    """Each net's track from its first pin to its spine or its far end, with the via onto the spine."""
    for net, xs in pins.items():
        reach = list(xs)
        if net in spines.x:
            spines.track(net, tracks[net])
            reach.append(spines.x[net])
        if ends and net in ends:
            reach.append(ends[net])
        track(drawing, tracks[net], min(reach), max(reach))


# mirror row

def draw_mirror(drawing, plan, order, y0, spines):
    """The nfet 4/8 row with a dummy at each end, on a vss rail below and under its channel."""
    half = plan.mirror_l // 2
    offset = half + SD_MIN // 2
    places = ["dummy"] + order + ["dummy"]
    x_first = half + SD_MIN + 500 + TAP_W
    xs = [x_first + index * plan.mirror_pitch for index in range(len(places))]
    y1 = y0 + plan.mirror_w
    rail = (y0 - HEAD_CLEAR - RING, y0 - HEAD_CLEAR)
    drains = {"master": "iref", "copy_unit": "vbp"}
    refs = iter(["ref_on", "ref_lp"])
    nets = {}
    for place, role in enumerate(places):
        if role == "copy_ref":
            nets[place] = next(refs)
        elif role != "dummy":
            nets[place] = drains[role]
    tracks = channel_tracks(set(nets.values()) | {"iref"}, y1 + 1300)
    gate_y = y1 + HEAD_GAP + 165
    drawing.box("nsdm", xs[0] - half - SD_MIN - IMPLANT, y0 - IMPLANT, xs[-1] + half + SD_MIN + IMPLANT, y1 + IMPLANT)
    pins = {}
    for place, (role, xc) in enumerate(zip(places, xs)):
        drawing.box("diff", xc - half - SD_MIN, y0, xc + half + SD_MIN, y1)
        drawing.box("poly", xc - half, y0 - HEAD_LICON, xc + half, y1 + HEAD_LICON)
        gate_head(drawing, xc - half, xc + half, y1, +1)
        gate_head(drawing, xc - half, xc + half, y0, -1)
        sd_column(drawing, xc - offset, y0, y1, met1_low=rail[0] + 50)
        if role == "dummy":
            sd_column(drawing, xc + offset, y0, y1, met1_low=rail[0] + 50)
            drawing.box("li", xc - 200, rail[1] - 50, xc + 200, y0 - HEAD_GAP - 50)
            continue
        net = nets[place]
        sd_column(drawing, xc + offset, y0, y1, met1_high=tracks[net])
        via(drawing, xc + offset, tracks[net], "met1", "met2")
        gate = "iref"
        via(drawing, xc, gate_y, "li", "met1")
        to_track(drawing, xc, gate_y, tracks[gate])
        pins.setdefault(net, []).append(xc + offset)
        pins.setdefault(gate, []).append(xc)
    draw_channel(drawing, tracks, pins, spines)
    tap_strip(drawing, "p", 0, rail[0], xs[-1] + half + SD_MIN + 500, rail[1])
    drawing.box("met1", 0, rail[0], spines.x["vss"], rail[1])
    spines.rail("vss", (rail[0] + rail[1]) // 2)
    return {"tracks": tracks, "top": max(tracks.values()) + TRACK // 2, "x1": xs[-1] + half + SD_MIN + 500}


# thin switches, inverters and clamps

def draw_thin(drawing, plan, y_base, spines, labels):
    """The nfet row on a vss rail, one channel, and the pfet row in a well of its own, right of the nfets."""
    rail = (y_base, y_base + RING)
    n_edge = rail[1] + HEAD_CLEAR
    n_top = n_edge + max(device[3] for device in THIN_N)
    nets = row_nets(THIN_N, "vss") | row_nets(THIN_P, "vdd")
    tracks = channel_tracks(nets, n_top + 1300)
    pins = {}
    n_end = device_row(drawing, THIN_N, 1500, n_edge, "n", "vss", sum(rail) // 2, tracks, pins, plan.thin_l)
    tap_strip(drawing, "p", 0, rail[0], n_end + 1000, rail[1])

    # the pfets' well, its ring on vdd with met1 off the side that the stubs cross
    ring_x0 = n_end + 2500
    ring_y0 = max(tracks.values()) + PITCH
    p_edge = ring_y0 + RING + HEAD_CLEAR + max(device[3] for device in THIN_P)
    rail_y = p_edge + HEAD_CLEAR + RING // 2
    p_end = device_row(drawing, THIN_P, ring_x0 + RING + 1000, p_edge, "p", "vdd", rail_y, tracks, pins, plan.thin_l)
    ring_top = p_edge + HEAD_CLEAR + RING
    ring = (ring_x0, ring_bottom(ring_y0, ring_top), p_end + 1000 + RING, ring_top)
    tap_ring(drawing, *ring, metal_sides="lrt", kind="n")
    drawing.box("nwell", ring[0] - NWELL_ENCLOSE, ring[1] - NWELL_ENCLOSE, ring[2] + NWELL_ENCLOSE,
                ring[3] + NWELL_ENCLOSE)
    draw_channel(drawing, tracks, pins, spines)

    # rails to the spines
    drawing.box("met1", n_end, rail[0], spines.x["vss"], rail[1])
    spines.rail("vss", sum(rail) // 2)
    drawing.box("met1", ring[2] - RING, ring[3] - RING, spines.x["vdd"], ring[3])
    spines.rail("vdd", ring[3] - RING // 2)
    for net in ("lp", "lp_b", "vbias"):
        labels[net] = ("met2", min(pins[net]), tracks[net])
    return {"top": ring[3] + NWELL_ENCLOSE, "ring": ring}


# pfet unit array

def draw_array(drawing, plan, roles, y_base, spines):
    """The 5/2 units with a ring of dummies in one n-well, rungs of n taps between the rows.

    Each row carries its drain tracks across the units and its gate line above them, out to the spines.
    """
    half = plan.unit_l // 2
    diff_half = half + SD_MIN
    offset = half + SD_MIN // 2
    pitch_y = plan.unit_w + plan.unit_gap
    rows, columns = plan.array_rows + 2, plan.array_columns + 2
    left = NWELL_ENCLOSE
    x_first = left + TAP_W + 500 + diff_half
    xs = [x_first + column * plan.unit_pitch for column in range(columns)]
    y_first = y_base + NWELL_ENCLOSE + TAP_W + HEAD_CLEAR
    ys = [y_first + row * pitch_y for row in range(rows)]
    right = xs[-1] + diff_half + 500 + TAP_W
    rungs = [(y - HEAD_CLEAR - TAP_W, y - HEAD_CLEAR) for y in ys]
    rungs.append((ys[-1] + plan.unit_w + HEAD_CLEAR, ys[-1] + plan.unit_w + HEAD_CLEAR + TAP_W))
    bottom, top = rungs[0][0], rungs[-1][1]

    # well and its ladder of taps
    drawing.box("nwell", left - NWELL_ENCLOSE, bottom - NWELL_ENCLOSE, right + NWELL_ENCLOSE, top + NWELL_ENCLOSE)
    tap_strip(drawing, "n", left, bottom, left + TAP_W, top)
    tap_strip(drawing, "n", right - TAP_W, bottom, right, top)
    for low, high in rungs:
        tap_strip(drawing, "n", left, low, right, high, contacts=[(left + 500, low + 60, right - 500, high - 60)])

    # units
    gate_y = plan.unit_w + HEAD_GAP + 165
    reach = {}
    for row, y0 in enumerate(ys):
        y1 = y0 + plan.unit_w
        rung = rungs[row + 1]
        drawing.box("psdm", xs[0] - diff_half - IMPLANT, y0 - IMPLANT, xs[-1] + diff_half + IMPLANT, y1 + IMPLANT)
        for column, xc in enumerate(xs):
            role = roles.get((row - 1, column - 1), "dummy")
            drawing.box("diff", xc - diff_half, y0, xc + diff_half, y1)
            drawing.box("poly", xc - half, y0 - HEAD_LICON, xc + half, y1 + HEAD_LICON)
            gate_head(drawing, xc - half, xc + half, y1, +1, span=1200)
            gate_head(drawing, xc - half, xc + half, y0, -1, span=1200)
            sd_column(drawing, xc - offset, y0, y1, met1_high=rung[1])
            if role == "dummy":
                sd_column(drawing, xc + offset, y0, y1, li_high=rung[0] + 50)
                drawing.box("li", xc - 200, y1 + HEAD_GAP + 50, xc + 200, rung[0] + 50)
                continue
            sd_column(drawing, xc + offset, y0, y1)
            net = ARRAY_DRAINS[role]
            via(drawing, xc, y0 + gate_y, "li", "met2")
            via(drawing, xc + offset, y0 + ARRAY_SLOTS[net], "met1", "met2")
            reach.setdefault((row, net), []).append(xc + offset)
            reach.setdefault((row, "gate"), []).append(xc)

    # drain tracks and gate lines to the spines
    for (row, net), places in reach.items():
        spine = "vbp" if net == "gate" else net
        y = ys[row] + (gate_y if net == "gate" else ARRAY_SLOTS[net])
        drawing.box("met2", min(places) - 130, y - 130, spines.x[spine] + 200, y + 130)
        spines.track(spine, y)

    # vdd from the bottom rung
    drawing.box("met1", right - TAP_W, bottom, spines.x["vdd"], bottom + TAP_W)
    spines.rail("vdd", bottom + TAP_W // 2)
    return {"xs": xs, "ys": ys, "right": right, "top": top + NWELL_ENCLOSE}


# thick-oxide area

def draw_thick(drawing, y_base, spines, labels, leads):
    """Thick nfets on the ring's bottom side, one channel, the vpa pfets and the vdd pfet in wells of their own.

    The divider, vcas and divider_top tracks run on past the spines to the resistor leads.
    """
    ring_y0 = y_base
    n_edge = ring_y0 + RING + HEAD_CLEAR
    n_top = n_edge + max(device[3] for device in THICK_N)
    nets = row_nets(THICK_N, "vss") | row_nets(THICK_VPA, "vpa") | row_nets(THICK_VDD, "vdd")
    tracks = channel_tracks(nets | {"divider", "vcas", "divider_top"}, n_top + 1300)
    pins = {}
    x0 = RING + 1000
    n_end = device_row(drawing, THICK_N, x0, n_edge, "n", "vss", ring_y0 + RING // 2, tracks, pins)
    drawing.box("hvntm", x0 - 185, n_edge - 185, n_end + 185, n_top + 185)

    # wells above the channel, right of the nfets
    well_y0 = max(tracks.values()) + PITCH
    p_edge = well_y0 + RING + HEAD_CLEAR + max(device[3] for device in THICK_VPA + THICK_VDD)
    rail_y = p_edge + HEAD_CLEAR + RING // 2
    wells = {}
    x = n_end + 2000 + NWELL_TAP
    for net, devices in (("vpa", THICK_VPA), ("vdd", THICK_VDD)):
        end = device_row(drawing, devices, x + RING + 1000, p_edge, "p", net, rail_y, tracks, pins)
        ring_top = p_edge + HEAD_CLEAR + RING
        ring = (x, ring_bottom(well_y0, ring_top), end + 1000 + RING, ring_top)
        tap_ring(drawing, *ring, metal_sides="lrt", kind="n")
        drawing.box("nwell", ring[0] - NWELL_TAP, ring[1] - NWELL_TAP, ring[2] + NWELL_TAP, ring[3] + NWELL_TAP)
        wells[net] = ring
        x = ring[2] + NWELL_TAP + HV_NWELL_SPACE + NWELL_TAP

    # well supplies out on met2 above the wells
    strap_vpa = wells["vpa"][3] - RING // 2
    strap_vdd = strap_vpa + PITCH + 300
    via(drawing, wells["vpa"][2] - RING // 2, strap_vpa, "met1", "met2")
    drawing.box("met2", wells["vpa"][2] - RING, strap_vpa - 200, spines.x["vpa"] + 200, strap_vpa + 200)
    spines.track("vpa", strap_vpa)
    vdd_x = wells["vdd"][2] - RING // 2
    stub(drawing, vdd_x, wells["vdd"][3] - RING, strap_vdd)
    via(drawing, vdd_x, strap_vdd, "met1", "met2")
    drawing.box("met2", vdd_x - 160, strap_vdd - 200, spines.x["vdd"] + 200, strap_vdd + 200)
    spines.track("vdd", strap_vdd)

    # vss ring round it all, inside hvi
    ring_top = strap_vdd + 1000 + RING
    while not ring_side_fits(ring_y0, ring_top):
        ring_top += 5
    ring = (0, ring_y0, x - HV_NWELL_SPACE - NWELL_TAP + 1500, ring_top)
    tap_ring(drawing, *ring)
    drawing.box("hvi", ring[0] - 400, ring[1] - 400, ring[2] + 400, ring[3] + 400)
    drawing.box("met1", ring[2] - RING, ring[1], spines.x["vss"], ring[1] + RING)
    spines.rail("vss", ring[1] + RING // 2)
    draw_channel(drawing, tracks, pins, spines, ends=leads)
    for net in ("ref", "pd_hv", "vcas", "ref_low"):
        labels[net] = ("met2", min(pins[net]), tracks[net])
    return {"tracks": tracks, "ring": ring, "top": ring[3] + 400}


# divider resistors and the mims

def resistor_leads(plan, x0):
    """Where each resistor lead meets its track: under the first two units and right of the short one."""
    pitch = plan.resistor_w + plan.resistor_gap
    half = plan.resistor_w // 2
    return {"divider_top": x0 + half, "divider": x0 + pitch + half, "vcas": x0 + 2 * pitch + plan.resistor_w + 500}


def draw_resistors(drawing, plan, x0, y0, tracks):
    """divider_top1 and divider_top2 in series from divider_top to divider, then gate_feed from divider to vcas."""
    w = plan.resistor_w
    pitch = w + plan.resistor_gap
    xs = [x0, x0 + pitch, x0 + 2 * pitch]
    units = [hrpoly_unit(drawing, x, y0, length, width=w)
             for x, length in zip(xs, (plan.divider_top_l, plan.divider_top_l, plan.gate_feed_l))]
    top = units[0][1][3]
    hrpoly_marks(drawing, xs[0], y0, xs[2] + w, top)
    for heads in units:
        for hx0, low, hx1, high in heads:
            drawing.box("met1", hx0, low + 60, hx1, high - 60)
    (first_low, first_high), (second_low, _), (third_low, third_high) = units

    # top_mid across the long units' upper heads, divider across the lower heads of the second and the short one
    drawing.box("met1", xs[0], first_high[1] + 60, xs[1] + w, first_high[3] - 60)
    drawing.box("met1", xs[1], second_low[1] + 60, xs[2] + w, second_low[3] - 60)

    leads = resistor_leads(plan, x0)
    to_track(drawing, leads["divider_top"], first_low[1] + 60, tracks["divider_top"])
    to_track(drawing, leads["divider"], second_low[1] + 60, tracks["divider"])
    drawing.box("met1", xs[2], third_high[1] + 60, leads["vcas"] + 130, third_high[3] - 60)
    to_track(drawing, leads["vcas"], third_high[3] - 60, tracks["vcas"])


def draw_mims(drawing, plan, spines, x_small):
    """The large mim over the devices, vpa on its met4 strips; the small one right of the spines, on vss."""
    side = plan.large_mim
    reach = 2000
    centres = mim_strips(drawing, 0, 0, side, side, side // 10000, margin=PLATE_MARGIN, reach=reach)
    bar = side + PLATE_MARGIN + reach
    drawing.box("met4", centres[0] - 200, bar - 1000, spines.x["vpa"] + 250, bar)
    via(drawing, spines.x["vpa"], bar - 500, "met3", "met4")
    spines.reach["vpa"].append(bar - 500)

    small = plan.small_mim
    centres = mim_strips(drawing, x_small, 0, small, small, small // 10000, margin=PLATE_MARGIN, reach=1000)
    bar = small + PLATE_MARGIN + 1000
    drawing.box("met4", spines.x["divider"] - 250, bar - 1000, centres[-1] + 200, bar)
    via(drawing, spines.x["divider"], bar - 500, "met3", "met4")
    spines.reach["divider"].append(bar - 500)
    middle = small // 2
    drawing.box("met3", spines.x["vss"], middle - 2000, x_small - PLATE_MARGIN, middle + 2000)
    spines.reach["vss"].append(middle)


def draw_bias_ref(layout, plan):
    check_plan(plan)
    cell = layout.create_cell("bias_ref")
    drawing = Drawing(layout, cell)
    spines = Spines(drawing, plan.large_mim)
    labels = {}
    order = mirror_order()
    roles = array_roles(plan)

    # rows from the bottom: mirror, switches, pfet units, thick-oxide area
    mirror = draw_mirror(drawing, plan, order, HEAD_CLEAR + RING + 200, spines)
    thin = draw_thin(drawing, plan, mirror["top"] + 500, spines, labels)
    array = draw_array(drawing, plan, roles, thin["top"] + NWELL_SPACE, spines)
    x_right = spines.right + PLATE_CLEAR + PLATE_MARGIN
    thick = draw_thick(drawing, array["top"] + 2500, spines, labels, resistor_leads(plan, x_right))
    draw_resistors(drawing, plan, x_right, max(thick["tracks"].values()) + 1000, thick["tracks"])
    left_x1 = max(mirror["x1"], thick["ring"][2], array["right"], thin["ring"][2])
    if left_x1 > plan.large_mim or thick["top"] > plan.large_mim:
        raise LayoutError(f"the devices reach past the {plan.large_mim} nm mim over them")
    draw_mims(drawing, plan, spines, x_right)
    spines.draw()

    # ports and probed nets
    for net in SPINES + ["divider"]:
        if net in PORTS + PROBES:
            ys = spines.reach[net]
            labels[net] = ("met3", spines.x[net], (min(ys) + max(ys)) // 2)
    missing = set(PORTS + PROBES) - set(labels)
    if missing:
        raise LayoutError(f"no label place for {sorted(missing)}")
    for net, (layer, x, y) in labels.items():
        drawing.label(layer, net, x, y)
    return cell, {"order": order, "roles": roles, "mirror": mirror, "array": array}


def centroid_offsets(places):
    """Each group's centroid less the centroid of all places, from {(x, y): group}."""
    def mean(values):
        return sum(values) / len(values)

    centre = (mean([x for x, _ in places]), mean([y for _, y in places]))
    groups = sorted(set(places.values()))
    return {group: tuple(mean([place[axis] for place, which in places.items() if which == group]) - centre[axis]
                         for axis in (0, 1)) for group in groups}


def build(folder, plan=None, report=print):
    plan = plan or RefPlan()
    target, (_, facts) = write_cell(folder, "bias_ref", lambda layout: draw_bias_ref(layout, plan))
    report("mirror row: " + " ".join(facts["order"]))
    xs, ys = facts["array"]["xs"], facts["array"]["ys"]
    places = {(xs[column + 1], ys[row + 1]): role for (row, column), role in facts["roles"].items()}
    for group, (dx, dy) in centroid_offsets(places).items():
        report(f"pfet {group}: centroid off the array's centre by {dx:+.0f}, {dy:+.0f} nm")
    return target


if __name__ == "__main__":
    cell_main(sys.argv, "bias_ref", build)
