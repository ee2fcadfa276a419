import importlib.util
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


draft = load("bias_dac_draft", "layout/bias_dac_draft.py")
netlist = load("bias_dac_netlist", "scripts/bias_dac_netlist.py")


def drawn():
    layout = draft.db.Layout()
    layout.dbu = 0.001
    cell = draft.draw_bias_dac(layout)
    return layout, cell


class Placement(unittest.TestCase):
    def test_counts(self):
        roles = draft.unit_roles()
        for bit in range(draft.BITS):
            self.assertEqual(sum(1 for role in roles.values() if role == bit), 2 ** bit)
        self.assertEqual(sum(1 for role in roles.values() if role == "pedestal"), 52)
        self.assertEqual(len(roles), 115)

    def test_centroids_at_centre(self):
        roles = draft.unit_roles()
        centre_x = (draft.ACTIVE_COLUMNS - 1) / 2 * draft.UNIT_PITCH_X
        centre_y = (draft.ACTIVE_ROWS - 1) / 2 * draft.UNIT_PITCH_Y
        for role in list(range(draft.BITS)) + ["pedestal"]:
            places = [place for place, which in roles.items() if which == role]
            x = sum(column * draft.UNIT_PITCH_X for _, column in places) / len(places)
            y = sum(row * draft.UNIT_PITCH_Y for row, _ in places) / len(places)
            with self.subTest(role=role):
                self.assertLess(abs(x - centre_x), draft.UNIT_PITCH_X / 2)
                self.assertLess(abs(y - centre_y), draft.UNIT_PITCH_Y / 2)

    def test_bit0_at_centre(self):
        roles = draft.unit_roles()
        self.assertEqual(roles[(2, 11)], 0)

    def test_point_symmetric(self):
        roles = draft.unit_roles()
        for (row, column), role in roles.items():
            self.assertEqual(roles[(draft.ACTIVE_ROWS - 1 - row, draft.ACTIVE_COLUMNS - 1 - column)], role)

    def test_drain_nets(self):
        self.assertEqual(draft.drain_net("pedestal"), "vbias")
        self.assertEqual(draft.drain_net(3), "unit_drain3")


class DrawnArray(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.layout, cls.cell = drawn()

    def region(self, layer):
        index = self.layout.layer(*draft.LAYERS[layer])
        return draft.db.Region(self.cell.begin_shapes_rec(index)).merged()

    def test_dummy_ring_complete(self):
        diff = self.region("diff")
        via1 = self.region("via1")
        half = draft.UNIT_LENGTH / 2 + draft.UNIT_SD
        gate_y = draft.UNIT_WIDTH + draft.POLY_CONTACT_TO_PDIFF + draft.LICON / 2
        rows, columns = draft.ACTIVE_ROWS + 2, draft.ACTIVE_COLUMNS + 2
        dummies = 0
        for row in range(rows):
            for column in range(columns):
                x = column * draft.UNIT_PITCH_X
                y = row * draft.UNIT_PITCH_Y
                unit = draft.db.Region(draft.db.Box(round((x - half) * 1000), round(y * 1000),
                                                    round((x + half) * 1000), round((y + draft.UNIT_WIDTH) * 1000)))
                self.assertTrue((unit - diff).is_empty(), f"no unit at row {row}, column {column}")
                gate = draft.db.Region(draft.db.Box(round(x * 1000) - 10, round((y + gate_y) * 1000) - 10,
                                                    round(x * 1000) + 10, round((y + gate_y) * 1000) + 10))
                ring = row in (0, rows - 1) or column in (0, columns - 1)
                tied = not (gate & via1).is_empty()
                with self.subTest(row=row, column=column):
                    self.assertEqual(tied, not ring)
                dummies += ring
        self.assertEqual(dummies, 2 * (rows + columns) - 4)

    def test_ports_labelled(self):
        names = set()
        for layer in draft.LABELS.values():
            for shape in self.cell.shapes(self.layout.layer(*layer)).each():
                if shape.is_text():
                    names.add(shape.text_string)
        self.assertEqual(names, {"d0", "d1", "d2", "d3", "d4", "d5", "vbp", "vbias", "g_out", "vdd", "vss"})


class Helpers(unittest.TestCase):
    def test_grid(self):
        self.assertEqual(draft.nm(0.005), 5)
        self.assertEqual(draft.nm(-1.29), -1290)
        with self.assertRaises(draft.LayoutError):
            draft.nm(0.0025)
        self.assertAlmostEqual(draft.snap_down(0.0174), 0.015)
        self.assertAlmostEqual(draft.snap_down(0.145), 0.145)

    def test_cut_starts(self):
        starts = draft.cut_starts(0.0, 1.0, 0.17, 0.17, 0.06)
        self.assertEqual([round(x, 3) for x in starts], [0.075, 0.415, 0.755])
        starts = draft.cut_starts(-1.0, 0.0, 0.17, 0.17, 0.06)
        self.assertEqual([round(x, 3) for x in starts], [-0.925, -0.585, -0.245])
        with self.assertRaises(draft.LayoutError):
            draft.cut_starts(0.0, 0.2, 0.17, 0.17, 0.06)

    def test_switch_sizes(self):
        expected = [(0.5, 1, 0.5), (1.0, 1, 1.0), (2.0, 1, 2.0), (4.0, 1, 4.0), (8.0, 2, 4.0), (16.0, 4, 4.0)]
        self.assertEqual([draft.switch_size(bit) for bit in range(6)], expected)

    def test_switch_nets(self):
        self.assertEqual(draft.switch_nets(1), (["vbias", "unit_drain", "vss"], ["steer", "dump"]))
        nets, roles = draft.switch_nets(2)
        self.assertEqual(nets, ["unit_drain", "vbias", "unit_drain", "vss", "unit_drain"])
        self.assertEqual(roles, ["steer", "steer", "dump", "dump"])
        with self.assertRaises(draft.LayoutError):
            draft.switch_nets(3)

    def test_free_place_both_orders(self):
        for taken in ([0.0, 2.0], [2.0, 0.0]):
            for candidates in ([0.5, 1.2, 1.9], [1.9, 1.2, 0.5]):
                with self.subTest(taken=taken, candidates=candidates):
                    self.assertEqual(draft.free_place(candidates, taken, 0.6), 1.2)
        for candidates in ([0.1, 3.5], [3.5, 0.1]):
            self.assertEqual(draft.free_place(candidates, [0.0, 2.0], 0.6), 3.5)
        with self.assertRaises(draft.LayoutError):
            draft.free_place([0.9, 1.1], [0.5, 1.5], 0.6)

    def test_junctions(self):
        self.assertEqual(netlist.junctions(5, 1, 0.29), "ad=1.45 as=1.45 pd=10.58 ps=10.58")
        self.assertEqual(netlist.junctions(10, 2, 0.36), "ad=1.8 as=3.6 pd=10.72 ps=21.44")


class BadInput(unittest.TestCase):
    def build(self, **changes):
        saved = {name: getattr(draft, name) for name in changes}
        for name, value in changes.items():
            setattr(draft, name, value)
        try:
            with tempfile.TemporaryDirectory() as folder:
                argv = sys.argv
                sys.argv = ["bias_dac_draft.py", folder]
                try:
                    with self.assertRaises(SystemExit) as caught:
                        draft.main()
                finally:
                    sys.argv = argv
                self.assertFalse((Path(folder) / "bias_dac.gds").exists())
                return str(caught.exception)
        finally:
            for name, value in saved.items():
                setattr(draft, name, value)

    def test_unit_off_grid(self):
        self.assertIn("grid", self.build(UNIT_WIDTH=5.0025))

    def test_switch_finger_off_grid(self):
        self.assertIn("grid", self.build(SWITCH_WIDTH_PER_UNIT=0.5025))

    def test_units_do_not_fit(self):
        self.assertIn("do not fill", self.build(PEDESTAL_UNITS=50))

    def test_no_centre(self):
        self.assertIn("no centre", self.build(ACTIVE_ROWS=4, ACTIVE_COLUMNS=28, PEDESTAL_UNITS=49))

    def test_gap_too_small(self):
        self.assertIn("tap rung", self.build(UNIT_GAP=1.2))

    def test_pitch_too_small(self):
        self.assertIn("between units", self.build(UNIT_PITCH_X=2.8))

    def test_mos_finger_off_grid(self):
        layout = draft.db.Layout()
        canvas = draft.Canvas(layout, layout.create_cell("probe"))
        with self.assertRaises(draft.LayoutError):
            draft.mos_row(canvas, "n", 0.0, 0.0, 0.4225, 0.15, 0.36, [None])


if __name__ == "__main__":
    unittest.main()
