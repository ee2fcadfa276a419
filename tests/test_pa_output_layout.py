import dataclasses
import os
import sys
import tempfile
import unittest

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
sys.path.insert(0, os.path.dirname(__file__))
import pa_output  # noqa: E402
from drawn_cell import DrawnCell  # noqa: E402
import primitives  # noqa: E402


def quiet(*args):
    pass


CELL = {}


def setUpModule():
    CELL["drawn"] = DrawnCell(lambda folder: pa_output.build(folder, report=quiet), "pa_output")


def tearDownModule():
    CELL["drawn"].close()


def region(name):
    return CELL["drawn"].region(name)


class DrawnStress(unittest.TestCase):
    """SA and SB read back from the drawn thin row."""

    @classmethod
    def setUpClass(cls):
        thin = region("diff") - region("hvi")
        cls.diffusions = list(thin.merged().each())
        gates = (region("poly") & thin).merged()
        cls.gates = sorted((box.left, box.right) for box in (polygon.bbox() for polygon in gates.each()))
        plan = pa_output.Plan()
        cls.plan = plan
        cls.elements, cls.fingers, cls.strips, cls.total = pa_output.thin_row(plan)

    def test_one_thin_diffusion(self):
        self.assertEqual(len(self.diffusions), 1)

    def test_gates_where_planned(self):
        left = self.diffusions[0].bbox().left
        planned = [(left + finger.x, left + finger.x + self.plan.thin_l) for finger in self.fingers]
        self.assertEqual(self.gates, planned)

    def test_finger_counts(self):
        roles = [finger.role for finger in self.fingers]
        self.assertEqual(roles.count("out"), 80)
        self.assertEqual(roles.count("rep"), 10)
        self.assertEqual(roles[:self.plan.dummies], ["dummy"] * self.plan.dummies)
        self.assertEqual(roles[-self.plan.dummies:], ["dummy"] * self.plan.dummies)
        self.assertNotIn("dummy", roles[self.plan.dummies:-self.plan.dummies])

    def test_replica_symmetric(self):
        box = self.diffusions[0].bbox()
        centre = box.left + box.right
        replica = [box.left + finger.x for finger, (left, right) in zip(self.fingers, self.gates) if finger.role == "rep"]
        mirrored = sorted(centre - x - self.plan.thin_l for x in replica)
        self.assertEqual(sorted(replica), mirrored)

    def test_stress_means_within_five_percent(self):
        box = self.diffusions[0].bbox()
        half = self.plan.thin_l / 2000
        terms = {"out": [], "rep": []}
        for finger, (left, right) in zip(self.fingers, self.gates):
            if finger.role == "dummy":
                continue
            sa = (left - box.left) / 1000
            sb = (box.right - right) / 1000
            terms[finger.role].append(1 / (sa + half) + 1 / (sb + half))
        output = sum(terms["out"]) / len(terms["out"])
        replica = sum(terms["rep"]) / len(terms["rep"])
        self.assertLess(abs(replica / output - 1), 0.05)

    def test_cascode_sources_over_thin_drains(self):
        islands = pa_output.cascode_islands(self.plan, self.elements, self.strips)
        drains = [strip.centre for strip in self.strips if strip.kind == "drain"]
        self.assertEqual([x for island in islands for x in island["sources"]], drains)
        gaps = [right["x0"] - left["x1"] for left, right in zip(islands, islands[1:])]
        self.assertEqual(gaps, [primitives.ISLAND_GAP] * (len(islands) - 1))
        for island, (role, count) in zip(islands, self.elements):
            self.assertEqual(len(island["gates"]), count)
            self.assertEqual(len(island["drains"]), count // 2 + 1)

    def test_gate_resistance_file(self):
        with open(os.path.join(CELL["drawn"].folder, "pa_output_gate_resistance.txt")) as file:
            values = dict(line.split(" = ") for line in file.read().splitlines())
        self.assertAlmostEqual(float(values["xin_out"]), 2.0083, places=3)
        self.assertAlmostEqual(float(values["xcas_rep"]), 19.28, places=2)


class DrawnCascode(unittest.TestCase):
    """Drain and source contacts of the cascode row read back from the drawing."""

    @classmethod
    def setUpClass(cls):
        cls.region = staticmethod(region)
        row = (region("diff") & region("hvi")).bbox()
        cls.bottom, cls.top = row.bottom, row.top
        cls.plan = pa_output.Plan()
        elements, _, strips, _ = pa_output.thin_row(cls.plan)
        cls.islands = pa_output.cascode_islands(cls.plan, elements, strips)
        cls.stacks = [cls.bottom + height for height in pa_output.stack_heights(cls.plan)]

    def column(self, layer, x, half):
        window = db.Region(db.Box(x - half, self.bottom, x + half, self.top))
        return [polygon.bbox() for polygon in (self.region(layer) & window).each()]

    def test_drain_metal1_only_in_pads(self):
        height = dict((layer, h) for layer, _, h in pa_output.STACK_PADS)["met1"]
        for island in self.islands:
            for x in island["drains"]:
                boxes = self.column("met1", x, 160)
                self.assertEqual(sorted(box.center().y for box in boxes), self.stacks)
                self.assertTrue(all(box.height() <= height for box in boxes))

    def test_source_li_clear_of_stacks(self):
        half = pa_output.stack_li_height(self.plan.drain_licons) // 2 + self.plan.source_clearance
        for island in self.islands:
            for x in island["sources"]:
                boxes = self.column("li", x, 85)
                self.assertTrue(boxes)
                for box in boxes:
                    for y in self.stacks:
                        self.assertFalse(box.bottom < y + half and box.top > y - half, (x, y))

    def test_only_stack_pads_over_the_row(self):
        left, right = self.islands[0]["x0"] - 1000, self.islands[-1]["x1"] + 1000
        window = db.Region(db.Box(left, self.bottom, right, self.top))
        for layer, width, height in pa_output.STACK_PADS[1:]:
            shapes = (self.region(layer) & window).each()
            self.assertEqual({(polygon.bbox().width(), polygon.bbox().height()) for polygon in shapes}, {(width, height)})

    def test_drain_licons(self):
        for island in self.islands:
            for x in island["drains"]:
                cuts = self.column("licon", x, 85)
                self.assertEqual(len(cuts), len(self.stacks) * self.plan.drain_licons)


class KnownAnswers(unittest.TestCase):
    def test_finger_gate_ohms(self):
        # 48.2 ohm/sq over 40 squares, a twelfth with both ends contacted, a third with one
        self.assertAlmostEqual(primitives.finger_gate_ohms(6, 0.15), 160.667, places=3)
        self.assertAlmostEqual(primitives.finger_gate_ohms(6, 0.15, ends=1), 642.667, places=3)
        self.assertAlmostEqual(primitives.finger_gate_ohms(24, 0.5), 192.8, places=3)

    def test_hrpoly_ohms(self):
        # head 345.8312 / 5.8848 plus body 317.3885 * 0.932 / 5.729, forty in parallel
        self.assertAlmostEqual(primitives.hrpoly_ohms(0.685, 40), 2.7600, places=3)
        self.assertAlmostEqual(primitives.hrpoly_ohms(0.685, 1), 110.400, places=2)

    def test_stress_terms(self):
        finger = pa_output.Finger("out", 1000, 0)
        ((_, sa, sb, term),) = pa_output.stress_terms([finger], 150, 3150)
        self.assertAlmostEqual(sa, 1.0)
        self.assertAlmostEqual(sb, 2.0)
        self.assertAlmostEqual(term, 1 / 1.075 + 1 / 2.075, places=9)

    def test_mismatch_sign_both_orders(self):
        self.assertAlmostEqual(pa_output.worst_mismatch({"out": 1.0, "rep": 1.1}), 0.1)
        self.assertAlmostEqual(pa_output.worst_mismatch({"out": 1.1, "rep": 1.0}), -1 / 11)

    def test_cut_positions(self):
        self.assertEqual(primitives.cut_positions(0, 1000, 170, 170), [160, 500, 840])
        self.assertEqual(primitives.cut_positions(0, 169, 170, 170), [])

    def test_stack_heights(self):
        heights = pa_output.stack_heights(pa_output.Plan())
        self.assertEqual(len(heights), 14)
        self.assertEqual(heights[0], 950)
        self.assertEqual(heights[0] + heights[-1], pa_output.Plan().thick_w)
        self.assertEqual({b - a for a, b in zip(heights, heights[1:])}, {1700})

    def test_thin_row_pitch(self):
        _, fingers, strips, total = pa_output.thin_row(pa_output.Plan())
        drains = [strip.centre for strip in strips if strip.kind == "drain"]
        steps = {right - left for left, right in zip(drains, drains[1:])}
        self.assertIn(1580, steps)
        self.assertEqual(total, strips[-1].x1)


class BadInput(unittest.TestCase):
    def refuse(self, **changes):
        plan = dataclasses.replace(pa_output.Plan(), **changes)
        with tempfile.TemporaryDirectory() as folder:
            stale = os.path.join(folder, "pa_output.gds")
            open(stale, "w").close()
            with self.assertRaises(primitives.LayoutError) as caught:
                pa_output.build(folder, plan, report=quiet)
            self.assertFalse([name for name in os.listdir(folder) if name.endswith(".gds")])
        return str(caught.exception)

    def test_odd_group(self):
        self.assertIn("even", self.refuse(groups=(5, 24, 11, 11, 24, 5)))

    def test_finger_width_off_grid(self):
        self.assertIn("grid", self.refuse(thin_w=6002))

    def test_thick_width_off_grid(self):
        self.assertIn("grid", self.refuse(thick_w=24001))

    def test_short_thin_gate(self):
        self.assertIn("thin gate length", self.refuse(thin_l=140))

    def test_short_thick_gate(self):
        self.assertIn("thick gate length", self.refuse(thick_l=450))

    def test_narrow_finger(self):
        self.assertIn("under", self.refuse(thin_w=400))

    def test_asymmetric_groups(self):
        self.assertIn("symmetric", self.refuse(groups=(4, 24, 10, 14, 24, 4)))

    def test_group_count(self):
        self.assertIn("output groups", self.refuse(groups=(4, 36, 36, 4)))

    def test_short_stopper(self):
        self.assertIn("stopper body length", self.refuse(stopper_l=400))

    def test_dense_drain_stacks(self):
        self.assertIn("drain stack pitch", self.refuse(drain_pitch=900))

    def test_drain_pitch_off_grid(self):
        self.assertIn("grid", self.refuse(drain_pitch=1702))

    def test_no_dummies(self):
        self.assertIn("dummy", self.refuse(dummies=0))

    def test_replica_stress_low(self):
        plan = dataclasses.replace(pa_output.Plan(), groups=(16, 12, 12, 12, 12, 16), dummies=1)
        _, fingers, _, total = pa_output.thin_row(plan)
        self.assertLess(pa_output.worst_mismatch(pa_output.stress_means(pa_output.stress_terms(fingers, 150, total))), -0.05)
        self.assertIn("over 5%", self.refuse(groups=plan.groups, dummies=1))

    def test_replica_stress_high(self):
        plan = dataclasses.replace(pa_output.Plan(), groups=(2, 4, 34, 34, 4, 2), dummies=1)
        _, fingers, _, total = pa_output.thin_row(plan)
        self.assertGreater(pa_output.worst_mismatch(pa_output.stress_means(pa_output.stress_terms(fingers, 150, total))), 0.05)
        self.assertIn("over 5%", self.refuse(groups=plan.groups, dummies=1))


if __name__ == "__main__":
    unittest.main()
