import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import merge_fingers  # noqa: E402

FINGERS = """* cell, extracted by Magic
.subckt cell d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=2.97 ps=6.99 w=6 l=0.15
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=2.97 pd=6.99 as=0.87 ps=6.29 w=6 l=0.15
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.15
X3 g s vss sky130_fd_pr__res_high_po_5p73 l=0.685
X4 g s vss sky130_fd_pr__res_high_po_5p73 l=0.685
C0 d s 2.1e-14
C1 g vss 1.5f
.ends
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(fields):
    return {key: float(value) for key, value in (field.split("=") for field in fields if "=" in field)}


class MergeTest(unittest.TestCase):
    def test_two_fingers_become_one_device(self):
        mos = [fields for fields in instances(merge_fingers.merge(FINGERS)) if "nfet" in fields[5]]
        self.assertEqual(len(mos), 1)
        values = parameters(mos[0])
        self.assertAlmostEqual(values["w"], 12.0)
        self.assertEqual(values["nf"], 2)
        self.assertAlmostEqual(values["l"], 0.15)

    def test_swapped_finger_keeps_drain_and_source_junctions(self):
        values = parameters([fields for fields in instances(merge_fingers.merge(FINGERS)) if "nfet" in fields[5]][0])
        self.assertAlmostEqual(values["ad"], 1.74)
        self.assertAlmostEqual(values["as"], 5.94)
        self.assertAlmostEqual(values["pd"], 12.58)
        self.assertAlmostEqual(values["ps"], 13.98)

    def test_finger_order_does_not_matter(self):
        lines = FINGERS.splitlines()
        swapped = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]) + "\n"
        first = [fields for fields in instances(merge_fingers.merge(FINGERS)) if "nfet" in fields[5]][0]
        second = [fields for fields in instances(merge_fingers.merge(swapped)) if "nfet" in fields[5]][0]
        total = lambda fields: (parameters(fields)["ad"] + parameters(fields)["as"], parameters(fields)["w"])
        self.assertEqual(total(first), total(second))

    def test_shorted_dummy_is_dropped(self):
        merged = merge_fingers.merge(FINGERS)
        self.assertFalse(any(fields[1:4] == ["vss", "vss", "vss"] for fields in instances(merged)))

    def test_resistors_and_capacitors_stay(self):
        merged = merge_fingers.merge(FINGERS)
        self.assertEqual(sum("res_high_po" in line for line in merged.splitlines()), 2)
        self.assertIn("C0 d s 2.1e-14", merged)
        self.assertIn("C1 g vss 1.5f", merged)

    def test_metal_resistor_stays(self):
        text = ".subckt cell a b vss\nR0 a b sky130_fd_pr__res_generic_m4 w=1 l=29\n.ends\n"
        self.assertIn("R0 a b sky130_fd_pr__res_generic_m4 w=1 l=29", merge_fingers.merge(text))

    def test_wide_thick_device_is_split_into_equal_copies(self):
        fingers = "\n".join(
            f"X{index} d g s vss sky130_fd_pr__nfet_g5v0d10v5 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=0.5"
            for index in range(80))
        merged = merge_fingers.merge(f".subckt cell d g s vss\n{fingers}\n.ends\n")
        values = parameters(instances(merged)[0])
        self.assertAlmostEqual(values["w"], 960.0)
        self.assertEqual(values["nf"], 40)
        self.assertEqual(values["m"], 2)
        self.assertAlmostEqual(values["ad"], 139.2)

    def test_number_suffixes(self):
        self.assertAlmostEqual(merge_fingers.number("2.5007k"), 2500.7)
        self.assertAlmostEqual(merge_fingers.number("1.5f"), 1.5e-15)
        self.assertAlmostEqual(merge_fingers.number("3meg"), 3e6)
        self.assertAlmostEqual(merge_fingers.number("-4e-3"), -0.004)

    def test_garbled_input_fails(self):
        for text in (
            ".subckt cell d g s vss\nX0 d g s vss sky130_fd_pr__nfet_01v8 w=six l=0.15\n.ends\n",
            ".subckt cell d g s vss\nX0 d g sky130_fd_pr__nfet_01v8 w=6 l=0.15\n.ends\n",
            ".subckt cell d g s vss\nC0 d s\n.ends\n",
            ".subckt cell a b vss\nR0 a b sky130_fd_pr__res_generic_m4 w=1\n.ends\n",
            ".subckt cell a b vss\nR0 a b sky130_fd_pr__res_generic_m4 w=one l=29\n.ends\n",
            ".subckt cell a b vss\nR0 a b sky130_fd_pr__res_generic_m4 w= l=29\n.ends\n",
            ".subckt cell d g s vss\nX0 d g s vss sky130_fd_pr__nfet_01v8 w=6 l=0.15\n",
            "* no cell here\n",
        ):
            with self.subTest(text=text):
                with self.assertRaises(merge_fingers.NetlistError):
                    merge_fingers.merge(text)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit) as raised:
                merge_fingers.main([str(Path(folder) / "absent.spice"), str(Path(folder) / "out.spice")])
            self.assertIn("merge_fingers", str(raised.exception.code))
            self.assertFalse((Path(folder) / "out.spice").exists())


if __name__ == "__main__":
    unittest.main()
