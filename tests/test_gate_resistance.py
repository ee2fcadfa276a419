import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import gate_resistance  # noqa: E402

RESISTANCES = "xin_out = 2.0\nxin_rep = 16.0\nxcas_out = 2.4\nxcas_rep = 19.3\n"
NETLIST = """.subckt pa_output g_out g_rep vcas d_out d_rep vss
X0 mid_out vcas d_out vss sky130_fd_pr__nfet_g5v0d10v5 w=960 l=0.5 nf=40 m=2
X1 mid_out gate_out vss vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=80
X5 vss g_rep mid_rep vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10
X16 d_rep vcas mid_rep vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=10
C0 d_out mid_out 1e-14
.ends
"""
OUTPUT = gate_resistance.CELLS["pa_output"]
DRIVER_NETLIST = """.subckt pa_driver in d out ibd vdd vss
X3 d gate vss vss sky130_fd_pr__nfet_01v8 w=480 l=0.3 nf=160
X4 ibd ibd diode_source vss sky130_fd_pr__nfet_01v8 w=27 l=0.3 nf=9
.ends
"""


class GateResistanceTest(unittest.TestCase):
    def test_each_gate_gets_its_own_resistor(self):
        text = gate_resistance.add_gate_resistors(NETLIST, gate_resistance.read_resistances(RESISTANCES, OUTPUT), OUTPUT)
        lines = text.splitlines()
        self.assertIn("rgate_xin_out gate_out gate_out_xin_out 2", lines)
        self.assertIn("rgate_xcas_rep vcas vcas_xcas_rep 19.3", lines)
        self.assertIn("rgate_xcas_out vcas vcas_xcas_out 2.4", lines)
        self.assertTrue(any(line.startswith("X1 mid_out gate_out_xin_out vss") for line in lines))
        self.assertTrue(any(line.startswith("X16 d_rep vcas_xcas_rep mid_rep") for line in lines))
        self.assertIn("C0 d_out mid_out 1e-14", lines)

    def test_cascodes_are_told_apart_by_drain_in_either_order(self):
        swapped = NETLIST.replace("X16 d_rep vcas mid_rep", "X16 mid_rep vcas d_rep")
        text = gate_resistance.add_gate_resistors(swapped, gate_resistance.read_resistances(RESISTANCES, OUTPUT), OUTPUT)
        self.assertIn("X16 mid_rep vcas_xcas_rep d_rep", text)
        self.assertIn("X0 mid_out vcas_xcas_out d_out", text)

    def test_unmerged_fingers_fail(self):
        doubled = NETLIST.replace(".ends", "X2 mid_out gate_out vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15\n.ends")
        with self.assertRaises(gate_resistance.GateError):
            gate_resistance.add_gate_resistors(doubled, gate_resistance.read_resistances(RESISTANCES, OUTPUT), OUTPUT)

    def test_missing_device_fails(self):
        with self.assertRaises(gate_resistance.GateError):
            gate_resistance.add_gate_resistors(NETLIST.replace("X5 vss g_rep", "X5 vss g_other"),
                                               gate_resistance.read_resistances(RESISTANCES, OUTPUT), OUTPUT)

    def test_bad_resistance_files_fail(self):
        for text in ("xin_out = 2.0\n", RESISTANCES + "xin_out two ohms\n", RESISTANCES.replace("2.4", "-2.4")):
            with self.subTest(text=text):
                with self.assertRaises(gate_resistance.GateError):
                    gate_resistance.read_resistances(text, OUTPUT)

    def test_driver_gate_only(self):
        devices = gate_resistance.CELLS["pa_driver"]
        text = gate_resistance.add_gate_resistors(
            DRIVER_NETLIST, gate_resistance.read_resistances("xdrv = 0.251\nxdiode = 4.46\n", devices), devices)
        self.assertIn("rgate_xdrv gate gate_xdrv 0.251", text)
        self.assertIn("X3 d gate_xdrv vss vss", text)
        self.assertIn("X4 ibd ibd diode_source vss", text)

    def test_unknown_cell_fails(self):
        with self.assertRaises(SystemExit):
            gate_resistance.main(["nocell", "a.txt", "n.spice", "out.spice"])

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit):
                gate_resistance.main(["pa_output", str(Path(folder) / "absent.txt"), str(Path(folder) / "n.spice"),
                                      str(Path(folder) / "out.spice")])
            self.assertFalse((Path(folder) / "out.spice").exists())


if __name__ == "__main__":
    unittest.main()
