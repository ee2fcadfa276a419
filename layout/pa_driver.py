import dataclasses
import sys

from primitives import (
    END_CAP, FINGER_W_MIN, HRPOLY_HEAD, HRPOLY_L_MIN, HRPOLY_W, POLY_END, RING, SD_MIN, THIN_L_MIN, LayoutError,
    Drawing, cuts, finger_gate_ohms, gate_bar, gate_fingers, hrpoly_marks, hrpoly_ohms, hrpoly_unit, mim_strips,
    mos_row, npc_strip, on_grid, sd_contact, tap_ring, via_stack, cell_main, write_cell, write_gate_resistance,
)

MET4_SHEET = 0.047    # ohm per square, the kit's typical rm4


@dataclasses.dataclass
class DriverPlan:
    finger_w: int = 3000
    length: int = 300
    sd: int = 290
    fingers: int = 160
    diode_fingers: int = 9
    triode_w: int = 5000
    triode_l: int = 1000
    input_cap: int = 70000
    bias_cap: int = 100000
    bypass_cap: int = 58000
    series_cap: int = 22200
    rb_units: int = 3
    rb_l: int = 1940
    rs_w: int = 1000
    rs_l: int = 29000
    strips: int = 3                  # met4 strips onto each mim's top plate


def check_plan(plan):
    for field in dataclasses.fields(plan):
        if field.name not in ("fingers", "diode_fingers", "rb_units", "strips"):
            on_grid(getattr(plan, field.name), field.name)
    if min(plan.length, plan.triode_l) < THIN_L_MIN:
        raise LayoutError(f"gate length under {THIN_L_MIN} nm")
    if min(plan.finger_w, plan.triode_w) < FINGER_W_MIN:
        raise LayoutError(f"finger width under {FINGER_W_MIN} nm")
    if plan.sd < SD_MIN:
        raise LayoutError(f"source or drain width {plan.sd} nm cannot hold a contact")
    if plan.fingers < 2 or plan.fingers % 2:
        raise LayoutError(f"{plan.fingers} driver fingers: an even count puts a vss source at both ends")
    if plan.diode_fingers < 1 or plan.diode_fingers % 2 == 0:
        raise LayoutError(f"{plan.diode_fingers} diode fingers: an odd count ends the diode on ibd, "
                          "where the end dummy is shorted")
    if plan.rb_units < 1:
        raise LayoutError("Rb needs at least one unit")
    if plan.rb_l < HRPOLY_L_MIN:
        raise LayoutError(f"Rb body length {plan.rb_l} nm is under {HRPOLY_L_MIN} nm")
    if plan.rs_w < 400 or plan.rs_l < 2 * plan.rs_w:
        raise LayoutError(f"Rs of {plan.rs_w} by {plan.rs_l} nm is under the met4 width or two squares")
    for name in ("input_cap", "bias_cap", "bypass_cap", "series_cap"):
        if getattr(plan, name) < 6000:
            raise LayoutError(f"{name} side {getattr(plan, name)} nm is too small for its strips")
    if plan.strips < 1:
        raise LayoutError("each mim needs at least one top plate strip")


def row_plan(plan):
    """Finger roles and strip nets of the one diffusion, left to right."""
    roles = ["dummy"] + ["driver"] * plan.fingers + ["gap"] + ["diode"] * plan.diode_fingers + ["diode_end"]
    nets = ["vss"]
    nets += ["vss" if index % 2 else "d" for index in range(1, plan.fingers + 2)]
    nets += ["diode_source" if index % 2 == 0 else "ibd" for index in range(plan.diode_fingers + 1)]
    nets += ["ibd"]
    return roles, nets


def draw_pa_driver(layout, plan, report=print):
    check_plan(plan)
    roles, nets = row_plan(plan)
    cell = layout.create_cell("pa_driver")
    drawing = Drawing(layout, cell)
    fw, length = plan.finger_w, plan.length

    # one diffusion: dummy, driver, dummy, diode, dummy
    row = mos_row(drawing, "n", 0, 0, fw, length, plan.sd, [None] * len(roles))
    columns, gates = row["columns"], row["gates"]
    driver = [index for index, role in enumerate(roles) if role == "driver"]
    diode = [index for index, role in enumerate(roles) if role in ("diode", "diode_end")]
    barred = driver + diode
    gate_fingers(drawing, [gates[index][0] for index in barred], length, 0, fw)
    for index, role in enumerate(roles):
        if role in ("dummy", "gap"):
            drawing.box("poly", gates[index][0], -END_CAP, gates[index][1], fw + POLY_END)
    for index in range(len(columns)):
        sd_contact(drawing, columns[index], 0, fw)

    # gate bars at both ends
    drv_x0, drv_x1 = gates[driver[0]][0], gates[driver[-1]][1]
    dio_x0, dio_x1 = gates[diode[0]][0], gates[diode[-1]][1]
    for edge, side in ((0, -1), (fw, +1)):
        gate_bar(drawing, drv_x0, drv_x1, edge, side)
        gate_bar(drawing, dio_x0, dio_x1, edge, side, li_span=(dio_x0, columns[-1] + 85))
    npc_strip(drawing, gates[0][0] - 100, gates[-1][1] + 100, 0, -1)
    npc_strip(drawing, drv_x0 - 100, gates[-1][1] + 100, fw, +1)

    # ring
    triode_x0 = row["x1"] + 2000
    triode_x1 = triode_x0 + plan.triode_l + 2 * plan.sd
    joiner = (triode_x1 + 300, triode_x1 + 640)
    top = max(fw, plan.triode_w)
    ring = (-3000, -2140, joiner[1] + 1700 + RING, top + 2000 + RING)
    tap_ring(drawing, *ring)
    ring_inner_bottom = ring[1] + RING

    # dummies: gates to the ring in li, single licon on their bars
    for index, role in enumerate(roles):
        if role in ("dummy", "gap"):
            x0, x1 = gates[index]
            gate_bar(drawing, x0, x1, 0, -1, li_span=(x0 - 20, x1 + 20), contacts=(x0 + 65, x1 - 65))
            drawing.box("li", x0 - 20, ring[1] + 100, x1 + 20, -END_CAP - 50)

    # diode drains join both gate bars in li
    for index, net in enumerate(nets):
        if net == "ibd" and index > diode[0]:
            x = columns[index]
            drawing.box("li", x - 85, -END_CAP - 280, x + 85, fw + END_CAP + 280)

    # sources straight down to the ring, drains up to the drain bus, diode drains down to the ibd bus
    # the drain bus keeps about 1 um from the top gate bus, whose side coupling adds to the driver's Cgd
    d_bus = (fw + 1500, fw + 2500)
    ibd_bus = (ring_inner_bottom + 300, ring_inner_bottom + 800)
    for index, net in enumerate(nets):
        x = columns[index]
        if net == "vss":
            drawing.box("met1", x - 130, ring[1] + 100, x + 130, fw - 40)
        elif net in ("d", "diode_source"):
            drawing.box("met1", x - 130, 40, x + 130, d_bus[1])
        else:
            drawing.box("met1", x - 130, ibd_bus[0], x + 130, fw - 40)

    # driver gate pads between the columns, onto met2 gate buses along both bars
    bottom_bus = (-560, -170)
    top_bus = (fw + 170, fw + 560)
    gate_link = (-1600, -1000)
    for bus, pad_net, edge, side in ((bottom_bus, "d", 0, -1), (top_bus, "vss", fw, +1)):
        places = [columns[index] for index, net in enumerate(nets)
                  if net == pad_net and drv_x0 < columns[index] < drv_x1]
        low, high = sorted((edge + side * (END_CAP + 20), edge + side * (END_CAP + 310)))
        for x in places:
            cuts(drawing, "mcon", x - 85, low + 30, x + 85, high - 30)
            drawing.box("met1", x - 200, low, x + 200, high)
            cuts(drawing, "via1", x - 100, low + 30, x + 100, high - 30)
        drawing.box("met2", gate_link[0], bus[0], places[-1] + 300, bus[1])
    drawing.box("met2", gate_link[0], bottom_bus[0], gate_link[1], top_bus[1])

    # drain bus on met1 and met2, and the diode source bus on met1 out to the triode
    d_columns = [columns[index] for index, net in enumerate(nets) if net == "d"]
    via_stack(drawing, d_columns[0] - 130, d_bus[0], d_columns[-1] + 130, d_bus[1], "met1", "met2")
    source_columns = [columns[index] for index, net in enumerate(nets) if net == "diode_source"]
    drawing.box("met1", source_columns[0] - 130, d_bus[0], triode_x0 + plan.sd // 2 + 130, d_bus[1])
    ibd_columns = [columns[index] for index, net in enumerate(nets) if net == "ibd"]
    drawing.box("met1", ibd_columns[0] - 130, ibd_bus[0], ibd_columns[-1] + 130, ibd_bus[1])

    # triode beside the diode, gate on vdd contacted at both ends and joined in li on its right
    triode = mos_row(drawing, "n", triode_x0, 0, plan.triode_w, plan.triode_l, plan.sd, [None])
    (tg0, tg1), = triode["gates"]
    t_source, t_drain = triode["columns"][1], triode["columns"][0]
    gate_fingers(drawing, [tg0], plan.triode_l, 0, plan.triode_w)
    for edge, side in ((0, -1), (plan.triode_w, +1)):
        gate_bar(drawing, tg0, tg1, edge, side, li_span=(tg0, joiner[1]))
        npc_strip(drawing, tg0 - 100, tg1 + 100, edge, side)
    drawing.box("li", joiner[0], -END_CAP - 280, joiner[1], plan.triode_w + END_CAP + 280)
    for x in triode["columns"]:
        sd_contact(drawing, x, 0, plan.triode_w)
    drawing.box("met1", t_drain - 130, 40, t_drain + 130, max(plan.triode_w - 40, d_bus[1]))
    drawing.box("met1", t_source - 130, ring[1] + 100, t_source + 130, plan.triode_w - 40)
    vdd_y = plan.triode_w + END_CAP + 165
    vdd_x = (joiner[0] + joiner[1]) // 2
    cuts(drawing, "mcon", vdd_x - 85, vdd_y - 85, vdd_x + 85, vdd_y + 85)
    drawing.box("met1", vdd_x - 200, vdd_y - 145, vdd_x + 200, vdd_y + 145)
    cuts(drawing, "via1", vdd_x - 100, vdd_y - 115, vdd_x + 100, vdd_y + 115)
    drawing.box("met2", vdd_x - 200, vdd_y - 145, vdd_x + 200, ring[3] + 1500)

    # gate side below the ring: Rb units, top heads on the gate line and bottom heads on the ibd bar
    strips, unit_h = plan.strips, 2 * HRPOLY_HEAD + plan.rb_l
    rb_y1 = ring[1] - 1400
    rb_y0 = rb_y1 - unit_h
    ibd_x = (ibd_columns[0] + ibd_columns[-1]) // 2
    rb_x1 = ibd_x - 3000
    rb_x0 = rb_x1 - plan.rb_units * HRPOLY_W - (plan.rb_units - 1) * 600
    heads = []
    for unit in range(plan.rb_units):
        heads.append(hrpoly_unit(drawing, rb_x0 + unit * (HRPOLY_W + 600), rb_y0, plan.rb_l))
    hrpoly_marks(drawing, rb_x0, rb_y0, rb_x1, rb_y1)
    gate_line = (rb_y1 - HRPOLY_HEAD + 60, rb_y1 - 60)
    ibd_line = (rb_y0 + 60, rb_y0 + HRPOLY_HEAD - 60)
    for unit_heads in heads:
        (bx0, _, bx1, _), _ = unit_heads
        drawing.box("met1", bx0, gate_line[0], bx1, gate_line[1])
        cuts(drawing, "via1", bx0 + 200, gate_line[0] + 100, bx1 - 200, gate_line[1] - 100)
        via_stack(drawing, bx0, ibd_line[0], bx1, ibd_line[1], "met1", "met4")

    # input mim on the left, top plate strips up to the gate line
    cin = plan.input_cap
    cin_x1 = -3000
    cin_x0 = cin_x1 - cin
    cap_y1 = rb_y0 - 3000
    cin_strips = mim_strips(drawing, cin_x0, cap_y1 - cin, cin, cin, strips, margin=500,
                            reach=gate_line[1] - cap_y1 - 500)
    drawing.box("met4", cin_strips[0] - 200, gate_line[0], cin_x1, gate_line[1])
    via_stack(drawing, cin_x1 - 2000, gate_line[0], cin_x1, gate_line[1], "met2", "met4")
    drawing.box("met2", cin_x1 - 2000, gate_line[0], rb_x1, gate_line[1])

    # gate drop from the bottom bus at the middle of the row
    middle = d_columns[len(d_columns) // 2]
    drawing.box("met2", middle - 500, gate_line[0], middle + 500, bottom_bus[1])

    # bias mim below, top plate strips up to the ibd bar over Rb's bottom heads
    cb = plan.bias_cap
    cb_strips = mim_strips(drawing, 0, cap_y1 - cb, cb, cb, strips, margin=500, reach=ibd_line[1] - cap_y1 - 500)
    drawing.box("met4", cb_strips[0] - 200, ibd_line[0], ibd_x + 500, ibd_line[1])
    drawing.box("met2", ibd_x - 500, ibd_line[0], ibd_x + 500, ibd_bus[1])
    cuts(drawing, "via1", ibd_x - 400, ibd_bus[0] + 60, ibd_x + 400, ibd_bus[1] - 60)
    via_stack(drawing, ibd_x - 500, ibd_line[0], ibd_x + 500, ibd_line[1], "met2", "met4")
    # bottom plate to vss on the ring's bottom side, clear of the gate line
    drawing.box("met3", 500, cap_y1 + 500, 3500, ring[1] + RING)
    via_stack(drawing, 500, ring[1], 3500, ring[1] + RING + 600, "met1", "met3")

    # drain side above the ring: bypass mim on the left, series mim over the middle, Rs and out on the right
    cx, cs = plan.bypass_cap, plan.series_cap
    cx_x0, cx_y0 = 1000, ring[3] + 3000
    d_bar = (ring[3] + 700, ring[3] + 1500)
    cx_strips = mim_strips(drawing, cx_x0, cx_y0, cx, cx, strips, margin=500, reach=cx_y0 - 500 - d_bar[0],
                           side=-1)
    cs_x0 = cx_x0 + cx + 4000
    cs_y0 = cx_y0 + 1000
    cs_strips = mim_strips(drawing, cs_x0, cs_y0, cs, cs, strips, margin=500, reach=2000)
    strap = (cs_x0 + 1000, cs_x0 + cs - 1000)
    drawing.box("met3", strap[0], d_bus[0], strap[1], cs_y0)
    via_stack(drawing, strap[0], d_bus[0], strap[1], d_bus[1], "met2", "met3")
    drawing.box("met4", cx_strips[0] - 200, d_bar[0], strap[1], d_bar[1])
    cuts(drawing, "via3", strap[0] + 100, d_bar[0] + 100, strap[1] - 100, d_bar[1] - 100)
    drawing.box("met3", cx_x0 - 500, ring[3] - RING, cx_x0 + 3000, cx_y0)
    via_stack(drawing, cx_x0 - 500, ring[3] - RING, cx_x0 + 3000, ring[3] + 600, "met1", "met3")

    # Rs: fourth metal from the link bar over the series mim, body under the resistor mark
    link_top = cs_y0 + cs + 500 + 2000
    link = (link_top - plan.rs_w, link_top)
    rs_x0 = cs_x0 + cs + 2000
    rs_x1 = rs_x0 + plan.rs_l
    drawing.box("met4", cs_strips[0] - 200, link[0], rs_x0, link[1])
    drawing.box("met4", rs_x0, link[0], rs_x1, link[1])
    drawing.box("met4res", rs_x0, link[0], rs_x1, link[1])
    drawing.box("met4", rs_x1, link[0] - 1000, rs_x1 + 3000, link[1] + 1000)

    # ports
    drawing.label("met4", "out", rs_x1 + 1500, (link[0] + link[1]) // 2)
    drawing.label("met3", "d", (strap[0] + strap[1]) // 2, ring[3] + 1000)
    drawing.label("met3", "in", cin_x0, cap_y1 - cin // 2)
    drawing.label("met4", "ibd", ibd_x, (ibd_line[0] + ibd_line[1]) // 2)
    drawing.label("met2", "vdd", vdd_x, ring[3] + 1200)
    drawing.label("met1", "vss", ring[0] + RING // 2, (ring[1] + ring[3]) // 2)

    # gate resistance, absent from a capacitance-only extraction
    one = finger_gate_ohms(fw / 1000, length / 1000)
    resistances = {
        "xdrv": (one, plan.fingers),
        "xdiode": (one, plan.diode_fingers),
        "xtriode": (finger_gate_ohms(plan.triode_w / 1000, plan.triode_l / 1000), 1),
    }
    report("gate resistance, poly contacted at both ends (ohm per finger, fingers, ohm in parallel)")
    for name, (ohms, count) in resistances.items():
        report(f"  {name:9s} {ohms:8.2f} {count:4d} {ohms / count:8.3f}")
    report(f"Rb: {plan.rb_units} units of 5.73 x {plan.rb_l / 1000:g} um, {hrpoly_ohms(plan.rb_l / 1000, plan.rb_units):.2f} ohm")
    report(f"Rs: met4 {plan.rs_w / 1000:g} x {plan.rs_l / 1000:g} um, {MET4_SHEET * plan.rs_l / plan.rs_w:.3f} ohm")
    return cell, {name: ohms / count for name, (ohms, count) in resistances.items()}


def build(folder, plan=None, report=print):
    """pa_driver.gds and its gate resistances beside it."""
    target, (_, gate_ohms) = write_cell(folder, "pa_driver",
                                        lambda layout: draw_pa_driver(layout, plan or DriverPlan(), report))
    write_gate_resistance(folder, "pa_driver", gate_ohms)
    return target


if __name__ == "__main__":
    cell_main(sys.argv, "pa_driver", build)
