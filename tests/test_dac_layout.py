import contextlib
import dataclasses
import importlib.util
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import bias_dac  # noqa: E402
import primitives  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


netlist = load("bias_dac_netlist", "scripts/bias_dac_netlist.py")
PLAN = bias_dac.DacPlan()


def drawn():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = bias_dac.draw_bias_dac(layout, PLAN)
    return layout, cell


class Placement(unittest.TestCase):
    def test_counts(self):
        roles = bias_dac.unit_roles(PLAN)
        for bit in range(PLAN.bits):
            self.assertEqual(sum(1 for role in roles.values() if role == bit), 2 ** bit)
        self.assertEqual(sum(1 for role in roles.values() if role == "pedestal"), 52)
        self.assertEqual(len(roles), 115)

    def test_centroids_at_centre(self):
        roles = bias_dac.unit_roles(PLAN)
        pitch_x, pitch_y = PLAN.unit_pitch, PLAN.unit_w + PLAN.unit_gap
        centre_x = (PLAN.columns - 1) / 2 * pitch_x
        centre_y = (PLAN.rows - 1) / 2 * pitch_y
        for role in list(range(PLAN.bits)) + ["pedestal"]:
            places = [place for place, which in roles.items() if which == role]
            x = sum(column * pitch_x for _, column in places) / len(places)
            y = sum(row * pitch_y for row, _ in places) / len(places)
            with self.subTest(role=role):
                self.assertLess(abs(x - centre_x), pitch_x / 2)
                self.assertLess(abs(y - centre_y), pitch_y / 2)

    def test_bit0_at_centre(self):
        roles = bias_dac.unit_roles(PLAN)
        self.assertEqual(roles[(2, 11)], 0)

    def test_point_symmetric(self):
        roles = bias_dac.unit_roles(PLAN)
        for (row, column), role in roles.items():
            self.assertEqual(roles[(PLAN.rows - 1 - row, PLAN.columns - 1 - column)], role)

    def test_drain_nets(self):
        self.assertEqual(bias_dac.drain_net("pedestal"), "vbias")
        self.assertEqual(bias_dac.drain_net(3), "unit_drain3")


class DrawnArray(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.layout, cls.cell = drawn()

    def region(self, layer):
        index = self.layout.layer(*primitives.LAYERS[layer])
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def test_dummy_ring_complete(self):
        diff = self.region("diff")
        via1 = self.region("via1")
        half = PLAN.unit_l // 2 + PLAN.unit_sd
        gate_y = PLAN.unit_w + primitives.HEAD_LICON + primitives.CUT["licon"] // 2
        rows, columns = PLAN.rows + 2, PLAN.columns + 2
        dummies = 0
        for row in range(rows):
            for column in range(columns):
                x = column * PLAN.unit_pitch
                y = row * (PLAN.unit_w + PLAN.unit_gap)
                unit = db.Region(db.Box(x - half, y, x + half, y + PLAN.unit_w))
                self.assertTrue((unit - diff).is_empty(), f"no unit at row {row}, column {column}")
                gate = db.Region(db.Box(x - 10, y + gate_y - 10, x + 10, y + gate_y + 10))
                ring = row in (0, rows - 1) or column in (0, columns - 1)
                tied = not (gate & via1).is_empty()
                with self.subTest(row=row, column=column):
                    self.assertEqual(tied, not ring)
                dummies += ring
        self.assertEqual(dummies, 2 * (rows + columns) - 4)

    def test_ports_labelled(self):
        names = set()
        for layer in primitives.TEXT.values():
            for shape in self.cell.shapes(self.layout.layer(*layer)).each():
                if shape.is_text():
                    names.add(shape.text_string)
        self.assertEqual(names, {"d0", "d1", "d2", "d3", "d4", "d5", "vbp", "vbias", "g_out", "vdd", "vss"})


class Helpers(unittest.TestCase):
    def test_grid(self):
        self.assertEqual(primitives.on_grid(5, "x"), 5)
        self.assertEqual(primitives.on_grid(-1290, "x"), -1290)
        for value in (2.5, 17):
            with self.assertRaises(primitives.LayoutError):
                primitives.on_grid(value, "x")

    def test_cut_positions_snap_down(self):
        self.assertEqual(primitives.cut_positions(0, 1005, 170, 170), [160, 500, 840])
        self.assertEqual(primitives.cut_positions(-1005, 0, 170, 170), [-845, -505, -165])

    def test_cut_positions(self):
        self.assertEqual(primitives.cut_positions(60, 940, 170, 170), [160, 500, 840])
        self.assertEqual(primitives.cut_positions(-940, -60, 170, 170), [-840, -500, -160])
        self.assertEqual(primitives.cut_positions(60, 140, 170, 170), [])
        layout = db.Layout()
        drawing = primitives.Drawing(layout, layout.create_cell("probe"))
        with self.assertRaises(primitives.LayoutError):
            primitives.cuts(drawing, "licon", 60, 0, 140, 1000)

    def test_switch_sizes(self):
        expected = [(500, 1, 500), (1000, 1, 1000), (2000, 1, 2000), (4000, 1, 4000), (8000, 2, 4000),
                    (16000, 4, 4000)]
        self.assertEqual([bias_dac.switch_size(PLAN, bit) for bit in range(6)], expected)

    def test_switch_nets(self):
        self.assertEqual(bias_dac.switch_nets(1), (["vbias", "unit_drain", "vss"], ["steer", "dump"]))
        nets, roles = bias_dac.switch_nets(2)
        self.assertEqual(nets, ["unit_drain", "vbias", "unit_drain", "vss", "unit_drain"])
        self.assertEqual(roles, ["steer", "steer", "dump", "dump"])
        with self.assertRaises(primitives.LayoutError):
            bias_dac.switch_nets(3)

    def test_free_place_both_orders(self):
        for taken in ([0, 2000], [2000, 0]):
            for candidates in ([500, 1200, 1900], [1900, 1200, 500]):
                with self.subTest(taken=taken, candidates=candidates):
                    self.assertEqual(bias_dac.free_place(candidates, taken, 600), 1200)
        for candidates in ([100, 3500], [3500, 100]):
            self.assertEqual(bias_dac.free_place(candidates, [0, 2000], 600), 3500)
        with self.assertRaises(primitives.LayoutError):
            bias_dac.free_place([900, 1100], [500, 1500], 600)

    def test_via_pads(self):
        # the cut, its larger enclosure and 30 nm more on each side
        self.assertEqual([primitives.via_pad(cut) for cut in ("mcon", "via1", "via2", "via3")], [290, 320, 390, 390])

    def test_junctions(self):
        self.assertEqual(netlist.junctions(5, 1, 0.29), "ad=1.45 as=1.45 pd=10.58 ps=10.58")
        self.assertEqual(netlist.junctions(10, 2, 0.36), "ad=1.8 as=3.6 pd=10.72 ps=21.44")


class BadInput(unittest.TestCase):
    def refuse(self, **changes):
        dac = dataclasses.replace(PLAN, **changes)
        with tempfile.TemporaryDirectory() as folder:
            open(os.path.join(folder, "bias_dac.gds"), "w").close()
            with self.assertRaises(primitives.LayoutError) as caught:
                bias_dac.build(folder, dac=dac)
            self.assertFalse([name for name in os.listdir(folder) if name.endswith(".gds")])
        return str(caught.exception)

    def test_unit_off_grid(self):
        self.assertIn("grid", self.refuse(unit_w=5002))

    def test_switch_finger_off_grid(self):
        self.assertIn("grid", self.refuse(switch_w=502))

    def test_units_do_not_fit(self):
        self.assertIn("do not fill", self.refuse(pedestal=50))

    def test_no_centre(self):
        self.assertIn("no centre", self.refuse(rows=4, columns=28, pedestal=49))

    def test_gap_too_small(self):
        self.assertIn("tap rung", self.refuse(unit_gap=1200))

    def test_pitch_too_small(self):
        self.assertIn("between units", self.refuse(unit_pitch=2800))

    def test_mos_finger_off_grid(self):
        layout = db.Layout()
        drawing = primitives.Drawing(layout, layout.create_cell("probe"))
        with self.assertRaises(primitives.LayoutError):
            primitives.mos_row(drawing, "n", 0, 0, 422, 150, 360, [None])

    def test_command_exits_without_gds(self):
        bad = dataclasses.replace(PLAN, pedestal=50)
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.object(bias_dac, "DacPlan", lambda: bad), contextlib.redirect_stdout(io.StringIO()):
                with self.assertRaises(SystemExit) as caught:
                    primitives.cell_main(["bias_dac.py", folder], "bias_dac", bias_dac.build)
            self.assertIn("do not fill", str(caught.exception.code))
            self.assertFalse(os.listdir(folder))


if __name__ == "__main__":
    unittest.main()
