import dataclasses
import os
import sys
import tempfile
import unittest

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import pa_match  # noqa: E402
import primitives  # noqa: E402


def drawn(plan):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = pa_match.draw_pa_match(layout, plan)
    return layout, cell


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*primitives.LAYERS[name]))).merged()


def labels(layout, cell, name):
    found = {}
    for shape in cell.shapes(layout.layer(*primitives.TEXT[name])).each():
        found[shape.text.string] = db.Point(shape.text.x, shape.text.y)
    return found


class DrawnMatch(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.plan = pa_match.MatchPlan()
        cls.layout, cls.cell = drawn(cls.plan)

    def test_capm_of_schematic_size(self):
        boxes = [polygon.bbox() for polygon in region(self.layout, self.cell, "capm").each()]
        self.assertEqual([(box.width(), box.height()) for box in boxes], [(24900, 24900)])

    def test_top_plate_strips_cover_little_of_the_capm(self):
        capm = region(self.layout, self.cell, "capm")
        covered = (region(self.layout, self.cell, "met4") & capm).area()
        self.assertLess(covered / capm.area(), 0.1)
        self.assertGreater(covered, 0)

    def test_ports_on_their_plates(self):
        met4 = region(self.layout, self.cell, "met4")
        met3 = region(self.layout, self.cell, "met3")
        d_out = labels(self.layout, self.cell, "met4")["d_out"]
        rf_out = labels(self.layout, self.cell, "met3")["rf_out"]
        self.assertTrue(any(polygon.inside(d_out) for polygon in met4.each()))
        plate = [polygon for polygon in met3.each() if polygon.inside(rf_out)]
        self.assertEqual(len(plate), 1)
        self.assertTrue(plate[0].bbox().contains(region(self.layout, self.cell, "capm").bbox().center()))
        self.assertEqual(len(list(met4.each())), 1)

    def test_vss_ring_round_the_cap(self):
        tap = region(self.layout, self.cell, "tap")
        self.assertEqual(len(list(tap.each())), 1)
        self.assertTrue(tap.bbox().contains(region(self.layout, self.cell, "capm").bbox().p1))


class Refused(unittest.TestCase):
    def refused(self, **change):
        plan = dataclasses.replace(pa_match.MatchPlan(), **change)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(primitives.LayoutError):
                pa_match.build(folder, plan)
            self.assertFalse(os.path.exists(os.path.join(folder, "pa_match.gds")))

    def test_off_grid_side(self):
        self.refused(length=24902)

    def test_mim_too_small(self):
        self.refused(width=1500)

    def test_no_strip(self):
        self.refused(strips=0)

    def test_margin_under_enclosure(self):
        self.refused(margin=100)

    def test_strap_wider_than_plate(self):
        self.refused(strap_w=30000)

    def test_stale_gds_removed(self):
        with tempfile.TemporaryDirectory() as folder:
            pa_match.build(folder)
            with self.assertRaises(primitives.LayoutError):
                pa_match.build(folder, dataclasses.replace(pa_match.MatchPlan(), strips=0))
            self.assertFalse(os.path.exists(os.path.join(folder, "pa_match.gds")))


if __name__ == "__main__":
    unittest.main()
