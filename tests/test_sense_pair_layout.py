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
import primitives  # noqa: E402
sys.path.insert(0, os.path.dirname(__file__))
import sense_pair  # noqa: E402
from drawn_cell import DrawnCell  # noqa: E402


def quiet(*args):
    pass


PLAN = sense_pair.SensePlan()
CELL = {}


def setUpModule():
    CELL["drawn"] = DrawnCell(lambda folder: sense_pair.build(folder, report=quiet), "sense_pair")


def tearDownModule():
    CELL["drawn"].close()


def region(name):
    return CELL["drawn"].region(name)


def probe(x, y):
    return db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))


class Order(unittest.TestCase):
    def test_abba(self):
        self.assertEqual(sense_pair.unit_order(2), ["sense", "ref", "ref", "sense"])
        self.assertEqual(sense_pair.unit_order(4), ["sense", "ref", "ref", "sense"] * 2)

    def test_odd_count_refused(self):
        for units in (0, 1, 9):
            with self.subTest(units=units), self.assertRaises(primitives.LayoutError):
                sense_pair.unit_order(units)

    def test_ref_chain(self):
        chain = sense_pair.ref_chain(sense_pair.unit_order(4))
        self.assertEqual(chain, {"entry": 1, "bridges": [(1, 2), (5, 6)], "jumps": [(2, 5)], "exit": 6})


class DrawnArray(unittest.TestCase):
    """Roles read back from the drawn wiring, left to right."""

    @classmethod
    def setUpClass(cls):
        cls.bodies = sorted((polygon.bbox() for polygon in region("polyres").each()), key=lambda box: box.left)
        cls.height = cls.bodies[0].top + primitives.HRPOLY_HEAD
        metal1 = region("met1")
        ring = region("tap")
        above = region("via2") & db.Region(db.Box(-10 ** 6, cls.height, 10 ** 6, 10 ** 6))
        cls.roles = []
        for body in cls.bodies:
            centre = (body.left + body.right) // 2
            top_head = metal1.interacting(probe(centre, body.top + primitives.HRPOLY_HEAD // 2))
            bottom_head = metal1.interacting(probe(centre, body.bottom - primitives.HRPOLY_HEAD // 2))
            column = db.Region(db.Box(body.left, cls.height, body.right, 10 ** 6))
            if not top_head.interacting(ring).is_empty() and not bottom_head.interacting(ring).is_empty():
                cls.roles.append("dummy")
            elif not (above & column).is_empty():
                cls.roles.append("sense")
            elif top_head.bbox().width() > 2 * body.width():
                cls.roles.append("ref")
            else:
                cls.roles.append("unknown")

    def test_units_alike(self):
        self.assertEqual(len(self.bodies), 2 * PLAN.units + 2)
        self.assertEqual({(box.width(), box.height()) for box in self.bodies}, {(PLAN.unit_w, PLAN.unit_l)})
        pitches = {second.left - first.left for first, second in zip(self.bodies, self.bodies[1:])}
        self.assertEqual(pitches, {PLAN.unit_w + PLAN.unit_gap})

    def test_dummies_at_both_ends(self):
        self.assertEqual(self.roles[0], "dummy")
        self.assertEqual(self.roles[-1], "dummy")
        self.assertNotIn("dummy", self.roles[1:-1])

    def test_roles_counted(self):
        self.assertEqual(self.roles.count("sense"), PLAN.units)
        self.assertEqual(self.roles.count("ref"), PLAN.units)

    def test_common_centroid(self):
        def centroid(role):
            places = [box.left + box.right for box, which in zip(self.bodies, self.roles) if which == role]
            return sum(places) / (2 * len(places))

        array_centre = (self.bodies[0].left + self.bodies[-1].right) / 2
        self.assertEqual(centroid("sense"), centroid("ref"))
        self.assertEqual(centroid("sense"), array_centre)

    def test_order_as_planned(self):
        self.assertEqual(self.roles, ["dummy"] + sense_pair.unit_order(PLAN.units) + ["dummy"])


class DrawnStraps(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.plates = sorted((polygon.bbox() for polygon in region("capm").each()), key=lambda box: box.left)
        bodies = region("polyres").bbox()
        cls.centre2 = bodies.left + bodies.right

    def test_two_equal_mims(self):
        self.assertEqual(len(self.plates), 2)
        self.assertEqual({(box.width(), box.height()) for box in self.plates}, {(PLAN.mim_side, PLAN.mim_side)})

    def test_vpa_straps_mirror(self):
        bottom = region("met3").interacting(region("capm"))
        self.assertEqual(bottom.count(), 1, "one met3 shape joins both bottom plates")
        mirrored = bottom.transformed(db.Trans(db.Trans.M90, self.centre2, 0))
        self.assertTrue((bottom ^ mirrored).is_empty())

    def test_top_plate_straps_equal(self):
        pieces = []
        for plate in self.plates:
            top = region("met4").interacting(db.Region(plate))
            strap = top - db.Region(plate)
            self.assertEqual(strap.count(), 1)
            box = strap.bbox()
            pieces.append((box.width(), box.height(), strap.area()))
        self.assertEqual(pieces[0], pieces[1])

    def test_ports_labelled(self):
        names = set()
        for layer in primitives.TEXT.values():
            for shape in CELL["drawn"].top.shapes(CELL["drawn"].layout.layer(*layer)).each():
                if shape.is_text():
                    names.add(shape.text.string)
        self.assertEqual(names, {"vpa", "sense", "ref", "vss"})


class BadInput(unittest.TestCase):
    def refuse(self, **changes):
        plan = dataclasses.replace(PLAN, **changes)
        with tempfile.TemporaryDirectory() as folder:
            open(os.path.join(folder, "sense_pair.gds"), "w").close()
            with self.assertRaises(primitives.LayoutError) as caught:
                sense_pair.build(folder, plan=plan, report=quiet)
            self.assertFalse([name for name in os.listdir(folder) if name.endswith(".gds")])
        return str(caught.exception)

    def test_length_off_grid(self):
        self.assertIn("grid", self.refuse(unit_l=11102))

    def test_odd_unit_count(self):
        self.assertIn("cannot interleave", self.refuse(units=9))

    def test_body_too_short(self):
        self.assertIn("under", self.refuse(unit_l=500))

    def test_unit_too_narrow(self):
        self.assertIn("no head contact", self.refuse(unit_w=800))

    def test_mims_too_close(self):
        self.assertIn("lead stacks", self.refuse(mim_gap=3000))

    def test_command_exits_without_gds(self):
        bad = dataclasses.replace(PLAN, units=7)
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.object(sense_pair, "SensePlan", lambda: bad), contextlib.redirect_stdout(io.StringIO()):
                with self.assertRaises(SystemExit) as caught:
                    primitives.cell_main(["sense_pair.py", folder], "sense_pair", sense_pair.build)
            self.assertIn("cannot interleave", str(caught.exception.code))
            self.assertFalse(os.listdir(folder))


if __name__ == "__main__":
    unittest.main()
