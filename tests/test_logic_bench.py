import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "scripts" / "logic_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def case(name):
    return (CASES / name).read_text()


class Cases(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(bench.parse_cases(case("cases_pass.log")), (3, 0, []))

    def test_failed_case_stays_listed(self):
        cases, failures, misses = bench.parse_cases(case("cases_miss.log"))
        self.assertEqual((cases, failures), (3, 3))
        self.assertEqual(misses, ["case 2 target 63: code 0 at cycle 3, not the reset code",
                                  "case 3 en 10 cycles after pd fell: comparator strobed within 5 us of pd falling or "
                                  "lp changing",
                                  "target code 5 has no case"])

    def test_count_that_differs_fails(self):
        with self.assertRaises(bench.BenchFailure):
            bench.parse_cases(case("cases_count_differs.log"))

    def test_unfinished_run_fails(self):
        with self.assertRaises(bench.BenchFailure):
            bench.parse_cases(case("cases_watchdog.log"))
        with self.assertRaises(bench.BenchFailure):
            bench.parse_cases("")


class Reset(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(bench.parse_reset(case("reset_clean.log")), 0)
        self.assertEqual(bench.parse_reset(case("reset_unknowns.log")), 2)

    def test_garbled_or_missing_summary_fails(self):
        with self.assertRaises(bench.BenchFailure):
            bench.parse_reset(case("reset_garbled.log"))
        with self.assertRaises(bench.BenchFailure):
            bench.parse_reset(case("reset_unknowns.log").replace("summary", "sum"))


if __name__ == "__main__":
    unittest.main()
