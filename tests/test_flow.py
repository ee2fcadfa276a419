import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


class RoutedChecks(unittest.TestCase):
    def test_clean_route(self):
        self.assertEqual(flow.routed_drc(case("drc_clean.rpt"), case("route_clean.log")), 0)
        self.assertEqual(flow.antenna_violations(case("antenna_clean.log"), case("route_clean.log")), 0)

    def test_violations_counted(self):
        self.assertEqual(flow.routed_drc(case("drc_two.rpt"), case("route_two.log")), 2)

    def test_last_antenna_check_counts(self):
        self.assertEqual(flow.antenna_violations(case("antenna_one.log"), case("route_two.log")), 1)

    def test_report_and_log_must_agree(self):
        with self.assertRaises(flow.FlowFailure):
            flow.routed_drc(case("drc_clean.rpt"), case("route_two.log"))
        with self.assertRaises(flow.FlowFailure):
            flow.routed_drc(case("drc_two.rpt"), case("route_clean.log"))
        with self.assertRaises(flow.FlowFailure):
            flow.antenna_violations(case("antenna_clean.log"), case("route_two.log"))

    def test_garbled_report_fails(self):
        with self.assertRaises(flow.FlowFailure):
            flow.routed_drc(case("drc_garbled.rpt"), case("route_clean.log"))

    def test_stopped_route_fails(self):
        with self.assertRaises(flow.FlowFailure):
            flow.routed_drc(case("drc_clean.rpt"), case("route_stopped.log"))
        with self.assertRaises(flow.FlowFailure):
            flow.antenna_violations(case("antenna_clean.log"), case("route_stopped.log"))

    def test_missing_report_fails(self):
        with self.assertRaises(flow.FlowFailure):
            flow.read(CASES / "5_route_drc.rpt")


class Timing(unittest.TestCase):
    def test_known_answer(self):
        figures = flow.corner_figures(case("timing_fast.log"))
        self.assertAlmostEqual(figures["setup_slack"], 61.81919506830037)
        self.assertAlmostEqual(figures["hold_slack"], 0.0479448438965321)
        self.assertEqual(figures["cells"], 130)

    def test_missing_unknown_or_untimed_slack_fails(self):
        for name in ("timing_no_hold.log", "timing_nan.log", "timing_untimed.log"):
            with self.assertRaises(flow.FlowFailure, msg=name):
                flow.corner_figures(case(name))

    def test_worst_corner_in_either_order(self):
        self.assertEqual(flow.worst({"slow": -0.12, "fast": 0.4}), (-0.12, "slow"))
        self.assertEqual(flow.worst({"slow": 0.4, "fast": -0.12}), (-0.12, "fast"))
        self.assertEqual(flow.worst({"slow": 61.0, "fast": 61.8}), (61.0, "slow"))
        self.assertEqual(flow.worst({"slow": 0.66, "fast": 0.05}), (0.05, "fast"))


class Power(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(flow.total_power(case("power.json")), 1.22e-05)

    def test_cut_report_fails(self):
        with self.assertRaises(flow.FlowFailure):
            flow.total_power(case("power_cut.json"))
        with self.assertRaises(flow.FlowFailure):
            flow.total_power('{"Total": {"total": 0.0}}')


class Leakage(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(flow.leakage_current(case("power.json")), 5.22e-10 / 1.8 * 1e6)

    def test_missing_or_unreadable_leakage_fails(self):
        for text in (case("power_cut.json"), '{"Total": {"total": 1.22e-05}}', '{"Total": {"leakage": "n/a"}}',
                     '{"Total": {"leakage": 0.0}}', '{"Total": {"leakage": NaN}}', ""):
            with self.assertRaises(flow.FlowFailure, msg=text[:40]):
                flow.leakage_current(text)


if __name__ == "__main__":
    unittest.main()
