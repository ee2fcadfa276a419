import dataclasses
import sys

from primitives import (
    HRPOLY_HEAD, HRPOLY_L_MIN, HRPOLY_SLOT, RING, LayoutError, Drawing, hrpoly_marks, hrpoly_ohms, hrpoly_unit, mim,
    on_grid, tap_ring, via_stack, cell_main, write_cell,
)

# a head needs one contact slot 315 nm in from each side
UNIT_W_MIN = 2 * 315 + HRPOLY_SLOT[0]


@dataclasses.dataclass
class SensePlan:
    units: int = 10                  # of each resistor, ten in parallel for sense and ten in series for ref
    unit_w: int = 2000
    unit_l: int = 11100
    unit_gap: int = 600
    mim_side: int = 75500
    bus_w: int = 3000                # vpa and sense buses, about 0.3 ohm end to end on met3
    bus_gap: int = 1000              # from the heads to a bus
    exit_w: int = 2000               # sense and ref leads outside the ring
    ring_gap: int = 1500             # from the outer units and the buses to the ring
    mim_gap: int = 6000              # from the ring to a mim's bottom plate


def check_plan(plan):
    for field in dataclasses.fields(plan):
        if field.name != "units":
            on_grid(getattr(plan, field.name), field.name)
    if plan.unit_l < HRPOLY_L_MIN:
        raise LayoutError(f"unit body length {plan.unit_l} nm is under {HRPOLY_L_MIN} nm")
    if plan.unit_w < UNIT_W_MIN:
        raise LayoutError(f"unit width {plan.unit_w} nm holds no head contact")
    if plan.mim_side < 2000:
        raise LayoutError(f"mim side {plan.mim_side} nm is too small for its vias")
    if plan.mim_gap < 4000:
        raise LayoutError(f"a {plan.mim_gap} nm gap to the mims cannot hold the lead stacks")


def unit_order(units):
    """Roles of the active units left to right, sense and ref interleaved as ABBA so both centroids sit mid-array."""
    if units < 2 or units % 2:
        raise LayoutError(f"{units} units of each resistor cannot interleave as sense, ref, ref, sense")
    return ["sense", "ref", "ref", "sense"] * (units // 2)


def ref_chain(order):
    """The series string through the ref units: entry, bridges on the sense side, jumps on the vpa side, exit."""
    places = [index for index, role in enumerate(order) if role == "ref"]
    bridges = [(places[k], places[k + 1]) for k in range(0, len(places), 2)]
    jumps = [(places[k], places[k + 1]) for k in range(1, len(places) - 1, 2)]
    return {"entry": places[0], "bridges": bridges, "jumps": jumps, "exit": places[-1]}


def draw_sense_pair(layout, plan):
    check_plan(plan)
    order = unit_order(plan.units)
    chain = ref_chain(order)
    cell = layout.create_cell("sense_pair")
    drawing = Drawing(layout, cell)

    # array: one dummy at each end, vpa heads below, sense heads above
    roles = ["dummy"] + order + ["dummy"]
    pitch = plan.unit_w + plan.unit_gap
    height = 2 * HRPOLY_HEAD + plan.unit_l
    xs = [index * pitch for index in range(len(roles))]
    heads = [hrpoly_unit(drawing, x, 0, plan.unit_l, width=plan.unit_w) for x in xs]
    array_x1 = xs[-1] + plan.unit_w
    hrpoly_marks(drawing, 0, 0, array_x1, height)
    centre = array_x1 // 2
    for low, high in heads:
        for x0, y0, x1, y1 in (low, high):
            drawing.box("met1", x0, y0 + 60, x1, y1 - 60)

    # buses and ring
    vpa_bus = (-plan.bus_gap - plan.bus_w, -plan.bus_gap)
    sense_bus = (height + plan.bus_gap, height + plan.bus_gap + plan.bus_w)
    ring = (-plan.ring_gap - RING, vpa_bus[0] - plan.ring_gap - RING,
            array_x1 + plan.ring_gap + RING, sense_bus[1] + plan.ring_gap + RING)
    tap_ring(drawing, *ring)

    # mims mirrored about the array's centre line, level with the array
    side = plan.mim_side
    margin = 1000
    mim_y0 = height // 2 - side // 2
    mim_y0 -= mim_y0 % 5
    left_x1 = ring[0] - plan.mim_gap - margin
    right_x0 = 2 * centre - left_x1
    mims = {"sense": (left_x1 - side, mim_y0), "ref": (right_x0, mim_y0)}
    for x0, y0 in mims.values():
        mim(drawing, x0, y0, side, side, margin=margin)

    # vpa: the sense units' lower heads and the string's entry down to one met3 bus, which runs on into both
    # bottom plates the same way
    for index, role in enumerate(order):
        if role == "sense" or index == chain["entry"]:
            x = xs[index + 1]
            drawing.box("met1", x, vpa_bus[0], x + plan.unit_w, 60)
            via_stack(drawing, x, vpa_bus[0], x + plan.unit_w, vpa_bus[1], "met1", "met3")
    drawing.box("met3", left_x1, vpa_bus[0], right_x0, vpa_bus[1])

    # sense: the upper heads up to the sense bus
    sense_x = [xs[index + 1] for index, role in enumerate(order) if role == "sense"]
    for x in sense_x:
        drawing.box("met1", x, height - 60, x + plan.unit_w, sense_bus[1])
        via_stack(drawing, x, sense_bus[0], x + plan.unit_w, sense_bus[1], "met1", "met3")
    drawing.box("met3", sense_x[0], sense_bus[0], sense_x[-1] + plan.unit_w, sense_bus[1])

    # ref string: bridges over the upper heads in met1, jumps over the lower heads in met2
    for first, second in chain["bridges"]:
        if second != first + 1:
            raise LayoutError(f"ref units {first} and {second} are not neighbours")
        drawing.box("met1", xs[first + 1], height - HRPOLY_HEAD + 60, xs[second + 1] + plan.unit_w, height - 60)
    lead_y = HRPOLY_HEAD // 2
    for first, second in chain["jumps"]:
        for index in (first, second):
            x = xs[index + 1]
            via_stack(drawing, x + 200, lead_y - 400, x + plan.unit_w - 200, lead_y + 400, "met1", "met2")
        drawing.box("met2", xs[first + 1] + 200, lead_y - 400, xs[second + 1] + plan.unit_w - 200, lead_y + 400)

    # leads out to the top plates, one the other's image through the array's centre
    half = plan.exit_w // 2
    exit_x = xs[chain["exit"] + 1]
    via_stack(drawing, exit_x + 200, lead_y - 400, exit_x + plan.unit_w - 200, lead_y + 400, "met1", "met3")
    leads = {"sense": ((sense_bus[0] + sense_bus[1]) // 2, -1), "ref": (lead_y, +1)}
    stack = 1200
    for net, (y, direction) in leads.items():
        ring_edge = ring[2] if direction > 0 else ring[0]
        inner = exit_x + 200 if direction > 0 else sense_x[0]
        stack_x = ring_edge + direction * (plan.mim_gap // 2)
        drawing.box("met3", inner, y - half, stack_x + direction * stack // 2, y + half)
        via_stack(drawing, stack_x - stack // 2, y - stack // 2, stack_x + stack // 2, y + stack // 2, "met3", "met4")
        plate_x = mims[net][0] + (side - 1000 if direction < 0 else 1000)
        drawing.box("met4", stack_x - direction * stack // 2, y - half, plate_x, y + half)
        drawing.label("met3", net, (inner + ring_edge) // 2, y)

    # dummies: both heads to the ring, so that they are shorted on vss
    for index in (0, len(roles) - 1):
        x = xs[index]
        drawing.box("met1", x, ring[1] + RING // 2, x + plan.unit_w, 60)
        drawing.box("met1", x, height - 60, x + plan.unit_w, ring[3] - RING // 2)

    # ports
    drawing.label("met3", "vpa", centre, (vpa_bus[0] + vpa_bus[1]) // 2)
    drawing.label("met1", "vss", ring[0] + RING // 2, (ring[1] + ring[3]) // 2)
    unit_ohms = hrpoly_ohms(plan.unit_l / 1000, 1, plan.unit_w / 1000)
    return cell, {"roles": roles, "xs": xs, "height": height, "ring": ring, "centre": centre, "mims": mims,
                  "unit_ohms": unit_ohms}


def build(folder, plan=None, report=print):
    plan = plan or SensePlan()
    target, (_, facts) = write_cell(folder, "sense_pair", lambda layout: draw_sense_pair(layout, plan))
    ohms = facts["unit_ohms"]
    report(f"units: {plan.units} + {plan.units} of {plan.unit_w / 1000:g} x {plan.unit_l / 1000:g} um, "
           f"{ohms:.1f} ohm each; rsense {ohms / plan.units:.2f} ohm, rref {ohms * plan.units:.0f} ohm")
    report("order: " + " ".join({"sense": "s", "ref": "r", "dummy": "d"}[role] for role in facts["roles"]))
    return target


if __name__ == "__main__":
    cell_main(sys.argv, "sense_pair", build)
