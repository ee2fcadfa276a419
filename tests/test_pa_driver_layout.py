import dataclasses
import os
import sys
import tempfile
import unittest

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
sys.path.insert(0, os.path.dirname(__file__))
import pa_driver  # noqa: E402
from drawn_cell import DrawnCell  # noqa: E402
import primitives  # noqa: E402


def quiet(*args):
    pass


CELL = {}


def setUpModule():
    CELL["drawn"] = DrawnCell(lambda folder: pa_driver.build(folder, report=quiet), "pa_driver")


def tearDownModule():
    CELL["drawn"].close()


def region(name):
    return CELL["drawn"].region(name)


class DrawnRow(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.plan = pa_driver.DriverPlan()
        diffusions = sorted((polygon.bbox() for polygon in region("diff").each()), key=lambda box: box.width())
        cls.row = diffusions[-1]
        gates = (region("poly") & db.Region(cls.row)).merged()
        cls.gates = sorted(polygon.bbox().left for polygon in gates.each())
        cls.roles, cls.nets = pa_driver.row_plan(cls.plan)

    def test_driver_and_diode_in_one_diffusion(self):
        self.assertEqual(len(self.gates), len(self.roles))
        self.assertEqual(self.roles.count("driver"), 160)
        self.assertEqual(self.roles.count("diode") + self.roles.count("diode_end"), 10)

    def test_dummies_at_both_ends_and_between(self):
        self.assertEqual(self.roles[0], "dummy")
        self.assertEqual(self.roles[-1], "diode_end")
        gap = self.roles.index("gap")
        self.assertEqual(self.roles[gap - 1], "driver")
        self.assertEqual(self.roles[gap + 1], "diode")

    def test_uniform_finger_pitch(self):
        pitches = {right - left for left, right in zip(self.gates, self.gates[1:])}
        self.assertEqual(pitches, {self.plan.length + self.plan.sd})

    def test_copy_strips(self):
        self.assertEqual(self.nets.count("d"), 80)
        self.assertEqual(self.nets.count("diode_source"), 5)
        self.assertEqual(self.nets[0], "vss")
        self.assertEqual(self.nets[self.roles.index("gap")], "vss")
        self.assertEqual(self.nets[-1], "ibd")

    def test_rs_mark_on_met4(self):
        marks = [polygon.bbox() for polygon in region("met4res").each()]
        self.assertEqual([(box.width(), box.height()) for box in marks], [(29000, 1000)])
        self.assertTrue((region("met4") & region("met4res")).area() == marks[0].area())

    def test_mim_strips_cover_little(self):
        capm = region("capm")
        self.assertEqual(len(list(capm.each())), 4)
        for polygon in capm.each():
            covered = (region("met4") & db.Region(polygon)).area()
            self.assertLess(covered / polygon.area(), 0.1)

    def test_gate_resistance_file(self):
        with open(os.path.join(CELL["drawn"].folder, "pa_driver_gate_resistance.txt")) as file:
            values = dict(line.split(" = ") for line in file.read().splitlines())
        self.assertAlmostEqual(float(values["xdrv"]), 0.2511, places=3)
        self.assertAlmostEqual(float(values["xdiode"]), 4.463, places=2)
        self.assertAlmostEqual(float(values["xtriode"]), 20.08, places=1)


class Refused(unittest.TestCase):
    def refused(self, **change):
        plan = dataclasses.replace(pa_driver.DriverPlan(), **change)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(primitives.LayoutError):
                pa_driver.build(folder, plan, report=quiet)
            self.assertFalse(os.path.exists(os.path.join(folder, "pa_driver.gds")))

    def test_odd_driver_fingers(self):
        self.refused(fingers=159)

    def test_even_diode_fingers(self):
        self.refused(diode_fingers=8)

    def test_short_gate(self):
        self.refused(length=100)

    def test_rb_body_under_minimum(self):
        self.refused(rb_l=400)

    def test_off_grid(self):
        self.refused(rs_l=29002)

    def test_no_strip(self):
        self.refused(strips=0)

    def test_stale_gds_removed(self):
        with tempfile.TemporaryDirectory() as folder:
            pa_driver.build(folder, report=quiet)
            with self.assertRaises(primitives.LayoutError):
                pa_driver.build(folder, dataclasses.replace(pa_driver.DriverPlan(), fingers=3), report=quiet)
            self.assertFalse(os.path.exists(os.path.join(folder, "pa_driver.gds")))


if __name__ == "__main__":
    unittest.main()
