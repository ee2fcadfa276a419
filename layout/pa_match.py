import dataclasses
import sys

from primitives import RING, LayoutError, Drawing, mim_strips, on_grid, tap_ring, cell_main, write_cell


@dataclasses.dataclass
class MatchPlan:
    width: int = 24900         # cap_mim_m3_1 of 24.9 by 24.9 um, 1.25 pF
    length: int = 24900
    margin: int = 500          # bottom plate past the capm edge
    strap_w: int = 10000       # d_out on met4 and rf_out on met3
    strap_l: int = 8000        # from the plate to the pin
    ring_gap: int = 3000       # plate to the vss ring
    strips: int = 3            # met4 strips onto the top plate


def check_plan(plan):
    for field in dataclasses.fields(plan):
        if field.name != "strips":
            on_grid(getattr(plan, field.name), field.name)
    if min(plan.width, plan.length) < 2000:
        raise LayoutError(f"mim of {plan.width} by {plan.length} nm is too small for its vias")
    if plan.margin < 140:
        raise LayoutError(f"bottom plate margin {plan.margin} nm is under the 140 nm enclosure of capm")
    if not 1000 <= plan.strap_w <= plan.width - 200:
        raise LayoutError(f"strap width {plan.strap_w} nm does not fit the {plan.width} nm plate")
    if plan.strips < 1:
        raise LayoutError("the top plate needs at least one strip")
    if plan.ring_gap < plan.margin + 1000:
        raise LayoutError(f"ring gap {plan.ring_gap} nm leaves the bottom plate under 1 um from the ring")


def draw_pa_match(layout, plan):
    check_plan(plan)
    cell = layout.create_cell("pa_match")
    drawing = Drawing(layout, cell)
    width, length, half = plan.width, plan.length, plan.strap_w // 2
    centre = width // 2

    # series cap, top plate d_out, bottom plate rf_out on the 50 ohm side
    ring = (-plan.ring_gap - RING, -plan.ring_gap - RING, width + plan.ring_gap + RING, length + plan.ring_gap + RING)
    top = ring[3] + plan.strap_l
    centres = mim_strips(drawing, 0, 0, width, length, plan.strips, margin=plan.margin,
                         reach=top - length - plan.margin)

    # straps out through the ring, d_out up on met4 across the strips, rf_out down on met3
    bottom = ring[1] - plan.strap_l
    drawing.box("met4", min(centre - half for centre in centres + [centre]), top - plan.strap_w,
                max(centre + half for centre in centres + [centre]), top)
    drawing.box("met3", centre - half, bottom, centre + half, -plan.margin)

    # vss ring
    tap_ring(drawing, *ring)

    # ports
    drawing.label("met4", "d_out", centre, top - plan.strap_w // 2)
    drawing.label("met3", "rf_out", centre, bottom + plan.strap_w // 2)
    drawing.label("met1", "vss", ring[0] + RING // 2, length // 2)
    return cell


def build(folder, plan=None):
    return write_cell(folder, "pa_match", lambda layout: draw_pa_match(layout, plan or MatchPlan()))[0]


if __name__ == "__main__":
    cell_main(sys.argv, "pa_match", build)
