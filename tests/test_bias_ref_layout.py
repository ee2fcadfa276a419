import contextlib
import dataclasses
import io
import os
import sys
import tempfile
import unittest
from unittest import mock

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import bias_ref  # noqa: E402
import primitives  # noqa: E402
sys.path.insert(0, os.path.dirname(__file__))
from drawn_cell import DrawnCell  # noqa: E402


def quiet(*args):
    pass


PLAN = bias_ref.RefPlan()
CELL = {}


def setUpModule():
    CELL["drawn"] = DrawnCell(lambda folder: bias_ref.build(folder, report=quiet), "bias_ref")
    layout = db.Layout()
    layout.dbu = 0.001
    CELL["facts"] = bias_ref.draw_bias_ref(layout, PLAN)[1]


def tearDownModule():
    CELL["drawn"].close()


def region(name):
    return CELL["drawn"].region(name)


def probe(x, y, half=1):
    return db.Region(db.Box(x - half, y - half, x + half, y + half))


def channels(box=None):
    gates = region("poly") & region("diff")
    return [polygon.bbox() for polygon in (gates & db.Region(box) if box else gates).each()]


def worst(offsets):
    """The group whose centroid lies farthest from the centre, with that distance."""
    name = max(offsets, key=lambda group: abs(offsets[group]))
    return name, abs(offsets[name])


def offsets(places):
    """Each group's centroid less the centroid of all places, along one axis, from [(position, group)]."""
    centre = sum(position for position, _ in places) / len(places)
    groups = {group for _, group in places}
    return {group: sum(position for position, which in places if which == group)
            / sum(1 for _, which in places if which == group) - centre for group in groups}


class Placement(unittest.TestCase):
    def test_mirror_order_symmetric(self):
        order = bias_ref.mirror_order()
        self.assertEqual(len(order), 9)
        self.assertEqual(order[4], "copy_unit")
        self.assertEqual(order, order[::-1])
        for group, count in bias_ref.MIRROR_GROUPS.items():
            self.assertEqual(order.count(group), count)

    def test_array_counts(self):
        roles = bias_ref.array_roles(PLAN)
        for group, count in bias_ref.ARRAY_GROUPS.items():
            self.assertEqual(sum(1 for role in roles.values() if role == group), count)

    def test_odd_singles_beside_the_centre(self):
        roles = bias_ref.array_roles(PLAN)
        middle = PLAN.array_columns // 2
        self.assertEqual({roles[(1, middle - 1)], roles[(1, middle)]}, {"driver_bias", "driver_bias_low"})

    def test_odd_groups_share_the_centre(self):
        roles = bias_ref.centroid_places([(0, 0), (1, 0), (2, 0)], {"a": 1, "b": 1, "c": 1})
        self.assertEqual(roles[(1, 0)], "a")
        self.assertEqual({roles[(0, 0)], roles[(2, 0)]}, {"b", "c"})

    def test_places_without_symmetry_refused(self):
        with self.assertRaises(primitives.LayoutError):
            bias_ref.centroid_places([(0, 0), (1, 0), (3, 0)], {"a": 3})
        with self.assertRaises(primitives.LayoutError):
            bias_ref.centroid_places([(0, 0), (1, 0)], {"a": 3})

    def test_worst_picks_the_larger_in_either_order(self):
        for pair in ({"a": 0.1, "b": -0.4}, {"b": -0.4, "a": 0.1}, {"a": 0.4, "b": -0.1}, {"b": -0.1, "a": 0.4}):
            with self.subTest(pair=pair):
                name, distance = worst(pair)
                self.assertEqual(distance, 0.4)
                self.assertEqual(name, "b" if pair["b"] == -0.4 else "a")


class DrawnMirror(unittest.TestCase):
    """Groups of the 4/8 row read back from where each drain and gate meets its track."""

    @classmethod
    def setUpClass(cls):
        mirror = CELL["facts"]["mirror"]
        by_y = {y: net for net, y in mirror["tracks"].items()}
        via1 = region("via1")
        cls.units = []
        for box in channels():
            if box.width() != PLAN.mirror_l or box.height() != PLAN.mirror_w:
                continue
            drain_x = box.right + primitives.SD_MIN // 2
            centre = (box.left + box.right) // 2
            drain = [net for y, net in by_y.items() if not (via1 & probe(drain_x, y)).is_empty()]
            gate = [net for y, net in by_y.items() if not (via1 & probe(centre, y)).is_empty()]
            cls.units.append((centre, drain, gate))
        cls.units.sort()

    def group(self, drain):
        return {"iref": "master", "vbp": "copy_unit", "ref_on": "copy_ref", "ref_lp": "copy_ref"}[drain[0]]

    def test_dummies_at_both_ends(self):
        self.assertEqual(len(self.units), 11)
        self.assertEqual([drain for _, drain, _ in self.units].count([]), 2)
        self.assertEqual(self.units[0][1], [])
        self.assertEqual(self.units[-1][1], [])

    def test_gates_on_their_lines(self):
        for centre, drain, gate in self.units[1:-1]:
            with self.subTest(x=centre):
                self.assertEqual(gate, ["iref"])

    def test_common_centroid(self):
        places = [(centre, self.group(drain)) for centre, drain, _ in self.units[1:-1]]
        counts = {group: sum(1 for _, which in places if which == group) for group in bias_ref.MIRROR_GROUPS}
        self.assertEqual(counts, bias_ref.MIRROR_GROUPS)
        self.assertEqual(worst(offsets(places))[1], 0)

    def test_reference_cells_apart(self):
        drains = [drain[0] for _, drain, _ in self.units if drain and drain[0].startswith("ref_")]
        self.assertEqual(sorted(drains), ["ref_lp", "ref_on"])


class DrawnArray(unittest.TestCase):
    """Groups of the pfet units read back from the drain track each unit's via sits on."""

    @classmethod
    def setUpClass(cls):
        array = CELL["facts"]["array"]
        via1 = region("via1")
        nwell = region("nwell")
        cls.units = []
        for box in channels():
            if box.width() != PLAN.unit_l or box.height() != PLAN.unit_w:
                continue
            if (nwell & probe(box.center().x, box.center().y)).is_empty():
                continue
            drain_x = box.right + primitives.SD_MIN // 2
            nets = [net for net, slot in bias_ref.ARRAY_SLOTS.items()
                    if not (via1 & probe(drain_x, box.bottom + slot)).is_empty()]
            cls.units.append((box.center().x, box.center().y, nets))
        cls.rows, cls.columns = len(array["ys"]), len(array["xs"])
        group = {drain: name for name, drain in bias_ref.ARRAY_DRAINS.items()}
        cls.places = [(x, y, group[nets[0]]) for x, y, nets in cls.units if nets]

    def test_dummy_ring_complete(self):
        self.assertEqual(len(self.units), self.rows * self.columns)
        dummies = [(x, y) for x, y, nets in self.units if not nets]
        self.assertEqual(len(dummies), 2 * (self.rows + self.columns) - 4)
        xs = sorted({x for x, _, _ in self.units})
        ys = sorted({y for _, y, _ in self.units})
        for x, y in dummies:
            self.assertTrue(x in (xs[0], xs[-1]) or y in (ys[0], ys[-1]))

    def test_one_drain_each(self):
        self.assertTrue(all(len(nets) <= 1 for _, _, nets in self.units))

    def test_counts(self):
        for group, count in bias_ref.ARRAY_GROUPS.items():
            self.assertEqual(sum(1 for _, _, which in self.places if which == group), count)

    def test_common_centroid(self):
        across = offsets([(x, group) for x, _, group in self.places])
        up = offsets([(y, group) for _, y, group in self.places])
        self.assertEqual(worst(up)[1], 0)
        for group in ("diode", "diode_low"):
            self.assertEqual(across[group], 0)
        # the two odd groups' singles stand either side of the centre, half a column away
        for group in ("driver_bias", "driver_bias_low"):
            bound = PLAN.unit_pitch / 2 / bias_ref.ARRAY_GROUPS[group]
            with self.subTest(group=group):
                self.assertAlmostEqual(abs(across[group]), bound, delta=1)


class DrawnDevices(unittest.TestCase):
    def poly_contacts(self):
        return (region("licon") & region("poly")) - region("diff")

    def test_every_gate_contacted_at_both_ends(self):
        contacts = self.poly_contacts()
        gates = channels()
        self.assertGreater(len(gates), 90)
        for box in gates:
            above = contacts & db.Region(db.Box(box.left, box.top, box.right, box.top + 700))
            below = contacts & db.Region(db.Box(box.left, box.bottom - 700, box.right, box.bottom))
            with self.subTest(gate=str(box)):
                self.assertEqual((above.is_empty(), below.is_empty()), (False, False))

    def test_every_well_in_an_n_tap_ring(self):
        taps = region("tap") & region("nsdm")
        wells = list(region("nwell").each())
        self.assertEqual(len(wells), 4)
        for well in wells:
            inside = db.Region()
            for ring in (taps & db.Region(well)).merged().each():
                for hole in range(ring.holes()):
                    inside.insert(db.Polygon(list(ring.each_point_hole(hole))))
            pfets = region("diff") & region("psdm") & db.Region(well)
            with self.subTest(well=str(well.bbox())):
                self.assertFalse(pfets.is_empty())
                self.assertTrue((pfets - inside).is_empty())

    def test_thick_devices_inside_hvi(self):
        hvi = region("hvi")
        inside = [box for box in channels() if not (region("hvi") & db.Region(box)).is_empty()]
        fingers = sum(len(device[2]) for device in bias_ref.THICK_N + bias_ref.THICK_VPA + bias_ref.THICK_VDD)
        self.assertEqual(len(inside), fingers)
        for box in inside:
            self.assertTrue((db.Region(box) - hvi).is_empty())

    def test_mims(self):
        plates = sorted((polygon.bbox() for polygon in region("capm").each()), key=lambda box: box.width())
        self.assertEqual([(box.width(), box.height()) for box in plates],
                         [(PLAN.small_mim, PLAN.small_mim), (PLAN.large_mim, PLAN.large_mim)])


class Labels(unittest.TestCase):
    def names(self):
        drawn = CELL["drawn"]
        found = {}
        for name, number in primitives.TEXT.items():
            for shape in drawn.top.shapes(drawn.layout.layer(*number)).each():
                if shape.is_text():
                    found[shape.text.string] = (name, shape.text.x, shape.text.y)
        return found

    def test_ports_and_probes_labelled(self):
        self.assertEqual(set(self.names()), set(bias_ref.PORTS + bias_ref.PROBES))

    def test_labels_on_their_metal(self):
        for net, (layer, x, y) in self.names().items():
            with self.subTest(net=net):
                self.assertFalse((region(layer) & probe(x, y)).is_empty())


class Supplies(unittest.TestCase):
    """Every tap reaches its supply's label through metal and vias alone, since Magic joins all substrate taps."""

    @classmethod
    def setUpClass(cls):
        drawn = CELL["drawn"]
        layout, top = drawn.layout, drawn.top
        cls.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        names = ["tap", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]
        layers = {name: cls.l2n.make_layer(layout.layer(*primitives.LAYERS[name]), name) for name in names}
        # a via3 on a capm reaches the mim's top plate, not the met3 under it
        capm = cls.l2n.make_layer(layout.layer(*primitives.LAYERS["capm"]), "capm")
        layers["via3"] = layers["via3"] - capm
        cls.l2n.register(layers["via3"], "via3_off_capm")
        for lower, upper in zip(names, names[1:]):
            cls.l2n.connect(layers[lower])
            cls.l2n.connect(layers[lower], layers[upper])
        cls.l2n.connect(layers["met4"])
        for name in ("met1", "met2", "met3"):
            text = cls.l2n.make_text_layer(layout.layer(*primitives.TEXT[name]), f"{name}_text")
            cls.l2n.connect(layers[name], text)
        cls.l2n.extract_netlist()
        cls.layers = layers

    def net_of(self, box):
        # a corner of the strip or ring, since a ring's centre is its hole
        net = self.l2n.probe_net(self.layers["tap"], db.DPoint((box.left + 10) / 1000, (box.bottom + 10) / 1000))
        return net.name if net else None

    def test_substrate_taps_on_vss(self):
        taps = (region("tap") & region("psdm")).merged()
        self.assertEqual(taps.count(), 3)
        for polygon in taps.each():
            with self.subTest(tap=str(polygon.bbox())):
                self.assertEqual(self.net_of(polygon.bbox()), "vss")

    def test_well_taps_on_their_supply(self):
        names = []
        for polygon in (region("tap") & region("nsdm")).merged().each():
            names.append(self.net_of(polygon.bbox()))
        self.assertEqual(sorted(names), ["vdd", "vdd", "vdd", "vpa"])


class BadInput(unittest.TestCase):
    def refuse(self, **changes):
        plan = dataclasses.replace(PLAN, **changes)
        with tempfile.TemporaryDirectory() as folder:
            open(os.path.join(folder, "bias_ref.gds"), "w").close()
            with self.assertRaises(primitives.LayoutError) as caught:
                bias_ref.build(folder, plan=plan, report=quiet)
            self.assertFalse([name for name in os.listdir(folder) if name.endswith(".gds")])
        return str(caught.exception)

    def test_size_off_grid(self):
        self.assertIn("grid", self.refuse(unit_w=5002))

    def test_units_do_not_fill_the_array(self):
        self.assertIn("do not fill", self.refuse(array_columns=15))

    def test_gap_too_small(self):
        self.assertIn("tap rung", self.refuse(unit_gap=1500))

    def test_mirror_pitch_too_small(self):
        self.assertIn("between units", self.refuse(mirror_pitch=8800))

    def test_resistor_too_short(self):
        self.assertIn("under", self.refuse(gate_feed_l=500))

    def test_mim_too_small_for_the_devices(self):
        self.assertIn("reach past", self.refuse(large_mim=80000))

    def test_command_exits_without_gds(self):
        bad = dataclasses.replace(PLAN, array_columns=17)
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.object(bias_ref, "RefPlan", lambda: bad), contextlib.redirect_stdout(io.StringIO()):
                with self.assertRaises(SystemExit) as caught:
                    primitives.cell_main(["bias_ref.py", folder], "bias_ref", bias_ref.build)
            self.assertIn("do not fill", str(caught.exception.code))
            self.assertFalse(os.listdir(folder))


if __name__ == "__main__":
    unittest.main()
