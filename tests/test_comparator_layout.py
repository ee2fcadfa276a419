import dataclasses
import os
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import comparator  # noqa: E402
import primitives  # noqa: E402

PLAN = comparator.ComparatorPlan()
FRAME = comparator.core_frame(PLAN)


def drawn(plan=PLAN):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = comparator.draw_comparator(layout, plan, report=lambda line: None)
    return layout, cell


class PairOrder(unittest.TestCase):
    def test_abba_then_its_mirror(self):
        self.assertEqual(comparator.pair_order(PLAN), "ABBABAAB")

    def test_longer_pair(self):
        order = comparator.pair_order(dataclasses.replace(PLAN, pair_fingers=16))
        self.assertEqual(order, "ABBAABBABAABBAAB")

    def test_common_centroid(self):
        for fingers in (8, 16, 24):
            order = comparator.pair_order(dataclasses.replace(PLAN, pair_fingers=fingers))
            centre = (len(order) - 1) / 2
            for side in "AB":
                places = [index for index, unit in enumerate(order) if unit == side]
                with self.subTest(fingers=fingers, side=side):
                    self.assertEqual(len(places), fingers // 2)
                    self.assertAlmostEqual(sum(places) / len(places), centre)

    def test_mirror_exchanges_sides(self):
        order = comparator.pair_order(PLAN)
        swapped = "".join({"A": "B", "B": "A"}[unit] for unit in reversed(order))
        self.assertEqual(order, swapped)


class DrawnCell(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.layout, cls.cell = drawn()

    def region(self, layer, box=None):
        index = self.layout.layer(*primitives.LAYERS[layer])
        region = db.Region(self.cell.begin_shapes_rec(index)).merged()
        return region & db.Region(box) if box else region

    def pair_box(self):
        strips, _ = comparator.pair_geometry(PLAN)
        half = -strips[0] + primitives.SD_MIN // 2
        return db.Box(-half, 0, half, PLAN.pair_w)

    def test_one_diffusion_for_the_pair(self):
        self.assertEqual(self.region("diff", self.pair_box()).count(), 1)

    def test_gate_order_read_back(self):
        # each unit's gate pad drops onto one of the two gate tracks; they exchange sides at the axis
        strips, _ = comparator.pair_geometry(PLAN)
        drains = strips[2:-2:2]
        vias = self.region("via1")
        order = ""
        for x in drains:
            high = vias.interacting(db.Region(db.Box(x - 10, FRAME.y_gate_high - 10, x + 10, FRAME.y_gate_high + 10)))
            low = vias.interacting(db.Region(db.Box(x - 10, FRAME.y_gate_low - 10, x + 10, FRAME.y_gate_low + 10)))
            self.assertEqual(high.count() + low.count(), 1, f"unit at {x} nm")
            on_high = high.count() == 1
            order += "A" if on_high == (x < 0) else "B"
        self.assertEqual(order, comparator.pair_order(PLAN))
        for side in "AB":
            xs = [x for x, unit in zip(drains, order) if unit == side]
            self.assertEqual(sum(xs), 0)

    def test_dummies_at_both_ends(self):
        poly = self.region("poly", self.pair_box())
        fingers = sorted(polygon.bbox().left for polygon in poly.each())
        self.assertEqual(len(fingers), 2 * PLAN.pair_fingers + 2)
        self.assertEqual(fingers[0] + fingers[-1] + PLAN.pair_l, 0)

    def poly_contacts(self):
        return (self.region("licon") & self.region("poly")) - self.region("diff")

    def contacted_ends(self, x0, y0, x1, y1, reach=700):
        contacts = self.poly_contacts()
        above = contacts & db.Region(db.Box(x0, y1, x1, y1 + reach))
        below = contacts & db.Region(db.Box(x0, y0 - reach, x1, y0))
        return not above.is_empty(), not below.is_empty()

    def test_input_gates_contacted_at_both_ends(self):
        _, gates = comparator.pair_geometry(PLAN)
        for x in gates:
            with self.subTest(finger=x):
                self.assertEqual(self.contacted_ends(x, 0, x + PLAN.pair_l, PLAN.pair_w), (True, True))

    def test_every_gate_contacted_at_both_ends(self):
        channels = self.region("poly") & self.region("diff")
        self.assertGreater(channels.count(), 2 * PLAN.pair_fingers)
        for channel in channels.each():
            box = channel.bbox()
            with self.subTest(gate=str(box)):
                self.assertEqual(self.contacted_ends(box.left, box.bottom, box.right, box.top), (True, True))

    def test_every_well_in_an_n_tap_ring(self):
        taps = self.region("tap") & self.region("nsdm")
        for well in self.region("nwell").each():
            inside = db.Region()
            for ring in (taps & db.Region(well)).merged().each():
                for hole in range(ring.holes()):
                    inside.insert(db.Polygon(list(ring.each_point_hole(hole))))
            pfets = self.region("diff") & self.region("psdm") & db.Region(well)
            with self.subTest(well=str(well.bbox())):
                self.assertFalse(pfets.is_empty())
                self.assertTrue((pfets - inside).is_empty())

    def test_core_halves_mirror_images(self):
        # everything of the core up to its pfet row's well taps but the three track exchanges on the axis,
        # which cannot be mirrored
        x0, y0, _ = FRAME.ring
        core = db.Region(db.Box(x0, y0, -x0, FRAME.p_ring[2]))
        for y_low, y_high, half in zip((FRAME.y_gate_low, FRAME.drain_low, FRAME.latch_low),
                                       (FRAME.y_gate_high, FRAME.drain_high, FRAME.latch_high), FRAME.twists):
            core -= db.Region(db.Box(-half - 400, y_low - 400, half + 400, y_high + 400))
        mirror = db.Trans(db.Trans.M90, 0, 0)
        for layer in primitives.LAYERS:
            with self.subTest(layer=layer):
                shapes = self.region(layer) & core
                self.assertTrue((shapes ^ shapes.transformed(mirror)).is_empty())

    def test_frame_follows_finger_width(self):
        wide = comparator.core_frame(dataclasses.replace(PLAN, pair_w=PLAN.pair_w + 2000))
        self.assertEqual(wide.drain_low - FRAME.drain_low, 2000)
        self.assertEqual(wide.ring[2] - FRAME.ring[2], 2000)
        self.assertEqual(wide.y_gate_high, FRAME.y_gate_high)

    def test_thick_devices_inside_hvi(self):
        hvi = self.region("hvi")
        core_diff = self.region("diff", db.Box(FRAME.ring[0], FRAME.ring[1], -FRAME.ring[0], FRAME.ring[2]))
        self.assertTrue((core_diff - hvi).is_empty())

    def test_ports_labelled(self):
        names = set()
        for layer in primitives.TEXT.values():
            index = self.layout.layer(*layer)
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    names.add(shape.text.string)
        self.assertEqual(names, {"clk", "inp", "inn", "out", "valid", "vdd", "vpa", "vss"})


class RefusedPlans(unittest.TestCase):
    def refused(self, **change):
        plan = dataclasses.replace(PLAN, **change)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(primitives.LayoutError):
                comparator.build(folder, plan, report=lambda line: None)
            self.assertFalse(os.path.exists(os.path.join(folder, "comparator.gds")))

    def test_odd_pair_fingers(self):
        self.refused(pair_fingers=7)

    def test_pair_fingers_that_cannot_mirror(self):
        self.refused(pair_fingers=12)

    def test_gate_length_under_minimum(self):
        self.refused(pair_l=400)

    def test_thin_gate_length_under_minimum(self):
        self.refused(thin_l=100)

    def test_size_off_grid(self):
        self.refused(pair_w=8002)

    def test_divider_narrower_than_the_kit(self):
        self.refused(divider_w=300)

    def test_old_gds_removed(self):
        plan = dataclasses.replace(PLAN, pair_fingers=7)
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "comparator.gds")
            Path(target).write_text("stale")
            with self.assertRaises(primitives.LayoutError):
                comparator.build(folder, plan, report=lambda line: None)
            self.assertFalse(os.path.exists(target))


if __name__ == "__main__":
    unittest.main()
