import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

LOG = """case registers
case registers: pass at 5.9 us
case cold start at 4.0 GHz
FAIL cold start at 4.0 GHz at 11600.0 ns: band 8, expected 7
case cold start at 4.0 GHz: FAIL at 11.6 us
case recal
case recal: pass at 20.1 us
failures = 3
no_band_case = 1
"""


class ParseLogic(unittest.TestCase):
    def test_known_log(self):
        self.assertEqual(logic.parse_logic(LOG), {"failures": 3, "no_band_case": 1})

    def test_failed_cases_listed(self):
        self.assertEqual(logic.failed_cases(LOG), ["cold start at 4.0 GHz"])

    def test_figures_in_either_order_fail(self):
        swapped = LOG.replace("failures = 3\nno_band_case = 1", "no_band_case = 1\nfailures = 3")
        with self.assertRaises(logic.LogicError):
            logic.parse_logic(swapped)

    def test_missing_no_band_line_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_logic(LOG.replace("no_band_case = 1\n", ""))

    def test_missing_failures_line_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_logic(LOG.replace("failures = 3\n", ""))

    def test_figures_must_be_last(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_logic(LOG + "case disable and enable\n")

    def test_garbled_value_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_logic(LOG.replace("failures = 3", "failures = 3x"))

    def test_no_band_out_of_range_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_logic(LOG.replace("no_band_case = 1", "no_band_case = 2"))

    def test_watchdog_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_logic("watchdog: simulated time limit of 600 us reached in case recal\n" + LOG)

    def test_empty_log_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_logic("")


class CaseCounts(unittest.TestCase):
    def test_known_log(self):
        self.assertEqual(logic.case_counts(LOG), (2, 3))

    def test_case_without_verdict_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.case_counts(LOG + "case trim kept through park\n")
        with self.assertRaises(logic.LogicError):
            logic.case_counts(LOG.replace("case recal: pass at 20.1 us\n", ""))

    def test_empty_log_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.case_counts("failures = 0\n")


class ParseReset(unittest.TestCase):
    def test_known_count(self):
        self.assertEqual(logic.parse_reset("reset_unknown_outputs = 2\n"), 2)
        self.assertEqual(logic.parse_reset("reset_unknown_outputs = 0\n"), 0)

    def test_missing_line_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_reset("VCD info: dumpfile opened\n")

    def test_garbled_count_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_reset("reset_unknown_outputs = x\n")

    def test_other_figure_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_reset("failures = 0\n")


if __name__ == "__main__":
    unittest.main()
