import importlib.util
import itertools
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Note: vvpa: dc value used for op instead of transient time=0 value.
6 : condition met: stop  when time = 1.12e-06
code = 23
gain_db = 20.4043
iq                  =  1.603753e-02 from=  8.678500e-06 to=  9.381040e-06
K_MIN = 7.89575
"""

GAIN = {"name": "gain", "figure": "ac.gain_db", "min": 14, "unit": "dB"}
DELTA = {"name": "delta", "figure": "ac.delta_max", "min": 0, "max": 1}
STRESS = {"name": "stress", "figure": "power.thin_vgd_max_v", "min": 0, "max": 1.98, "unit": "V"}
EXTREMES = ["ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def run(log, status=0, stdout="ac x: code=23, gain_db=20.404"):
    return {"bench": "ac", "corner": "x", "status": status, "stdout": stdout, "log": log}


class Parsing(unittest.TestCase):
    def test_known_log(self):
        figures = crossings.parse_figures(LOG)
        self.assertEqual(figures, {"code": ["23"], "gain_db": ["20.4043"], "iq": ["1.603753e-02"], "k_min": ["7.89575"]})

    def test_repeated_name_keeps_every_value(self):
        self.assertEqual(crossings.parse_figures("a = 1\na = 2\n"), {"a": ["1", "2"]})

    def test_numbers(self):
        self.assertEqual(crossings.as_number("-1.5e-3"), -1.5e-3)
        for text in ("nan", "", "1.2.3", "failed", "inf"):
            self.assertIsNone(crossings.as_number(text), text)

    def test_summary_of_figures(self):
        self.assertEqual(crossings.summary_fault("ac x: code=23, gain_db=20.404\n", "ac", "x"), "")
        self.assertEqual(crossings.summary_fault("ac x: a=1, b=2 and 3 more\n", "ac", "x"), "")

    def test_summary_of_a_fault(self):
        said = "ac x: ngspice: Error: no such vector v(a); see run.log\n"
        self.assertTrue(crossings.summary_fault(said, "ac", "x").startswith("ngspice"))
        self.assertTrue(crossings.summary_fault("", "ac", "x"))


class Judging(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(crossings.judge("ac", {"gain_db": ["14.5"]}, [GAIN], EXTREMES), ([], []))
        failures, misses = crossings.judge("ac", {"gain_db": ["13.2"]}, [GAIN], EXTREMES)
        self.assertEqual(failures, [])
        self.assertEqual(misses, ["gain_db = 13.2 dB, at least 14 (row gain)"])

    def test_worst_of_a_minimum(self):
        for values in ([14.5, 13.2], [13.2, 14.5]):
            self.assertEqual(crossings.worst(GAIN, values), 13.2)

    def test_worst_of_a_maximum(self):
        for values in ([1.5, 2.1], [2.1, 1.5]):
            self.assertEqual(crossings.worst(STRESS, values), 2.1)

    def test_worst_of_two_sides(self):
        for values in itertools.permutations([0.5, 0.95, 0.02]):
            self.assertEqual(crossings.worst(DELTA, list(values)), 0.02)
        for values in ([-0.1, 1.05], [1.05, -0.1]):
            self.assertEqual(crossings.worst(DELTA, values), -0.1)

    def test_every_printed_value_is_judged(self):
        for printed in (["1.5", "2.1"], ["2.1", "1.5"]):
            failures, misses = crossings.judge("power", {"thin_vgd_max_v": printed}, [STRESS], EXTREMES)
            self.assertEqual(misses, ["thin_vgd_max_v = 2.1 V, at least 0 and at most 1.98 (row stress)"])

    def test_missing_figure_fails(self):
        failures, misses = crossings.judge("ac", {"code": ["23"]}, [GAIN], EXTREMES)
        self.assertEqual(failures, ["gain_db missing (row gain)"])

    def test_garbled_figure_fails(self):
        for text in ("nan", "", "20.4.3"):
            failures, misses = crossings.judge("ac", {"gain_db": [text]}, [GAIN], EXTREMES)
            self.assertEqual(len(failures), 1, text)
            self.assertEqual(misses, [])

    def test_figure_without_row_is_recorded(self):
        self.assertEqual(crossings.judge("ac", {"code": ["23"], "gain_db": ["20"]}, [GAIN], EXTREMES), ([], []))

    def test_rows_that_bind(self):
        self.assertTrue(crossings.applies(GAIN, "ac", EXTREMES))
        self.assertFalse(crossings.applies(GAIN, "power", EXTREMES))
        self.assertFalse(crossings.applies(GAIN | {"corners": ["tt"]}, "ac", EXTREMES))
        self.assertTrue(crossings.applies(GAIN | {"corners": ["tt", "ss_cold"]}, "ac", EXTREMES))
        self.assertFalse(crossings.applies(GAIN | {"stretch": True}, "ac", EXTREMES))


class Verdict(unittest.TestCase):
    def test_met(self):
        result, findings, figures = crossings.verdict(run("gain_db = 20.4\n"), [GAIN], EXTREMES)
        self.assertEqual((result, findings), ("met", []))

    def test_missed(self):
        result, findings, figures = crossings.verdict(run("gain_db = 12\n", status=1), [GAIN], EXTREMES)
        self.assertEqual(result, "missed")

    def test_garbled_line_fails(self):
        result, findings, figures = crossings.verdict(run("gain_db = 20.4.3\n"), [GAIN], EXTREMES)
        self.assertEqual(result, "failed")

    def test_no_log_fails(self):
        self.assertEqual(crossings.verdict(run(""), [GAIN], EXTREMES)[0], "failed")

    def test_fault_of_signoff_fails(self):
        said = "ac x: ngspice: Error: timestep too small; see run.log"
        self.assertEqual(crossings.verdict(run("gain_db = 20.4\n", status=1, stdout=said), [GAIN], EXTREMES)[0], "failed")

    def test_exit_without_a_miss_fails(self):
        self.assertEqual(crossings.verdict(run("gain_db = 20.4\n", status=1), [GAIN], EXTREMES)[0], "failed")


class Configuration(unittest.TestCase):
    def test_rows_come_from_the_locked_limits(self):
        gain = [row for row in crossings.load_rows() if row["name"] == "gain"]
        self.assertEqual(gain[0]["min"], 14)

    def test_crossings_complete_the_extremes(self):
        extremes = crossings.load_extremes()
        self.assertEqual(sorted(extremes), ["ff_cold", "ff_hot", "ss_cold", "ss_hot"])
        locked = crossings.read_toml(ROOT / crossings.ROW_FILES[0])["corner"]

        def key(corner):
            return corner["process"], corner["temp"], corner["vdd"], corner["params"]["vpa"], corner["res"], corner["cap"]

        found = [key(corner) for corner in crossings.load_crossings()]
        self.assertEqual(len(found), 28)
        self.assertEqual(len(set(found)), 28)
        combined = set(found) | {key(corner) for corner in locked if corner["name"] in extremes}
        wanted = {(process, temp, vdd, vpa, passives, passives) for process in ("ss", "ff") for temp in (-40, 105)
                  for vdd in (1.62, 1.98) for vpa in (3.0, 3.6) for passives in ("low", "high")}
        self.assertEqual(combined, wanted)


if __name__ == "__main__":
    unittest.main()
