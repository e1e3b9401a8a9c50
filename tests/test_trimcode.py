import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

from benchlib import measure, trimcode  # noqa: E402


class Bits(unittest.TestCase):
    def test_sign_and_magnitude(self):
        self.assertEqual(trimcode.bits(5), (1, [1, 0, 1, 0, 0, 0]))
        self.assertEqual(trimcode.bits(-5), (0, [1, 0, 1, 0, 0, 0]))
        self.assertEqual(trimcode.bits(-63), (0, [1] * 6))
        self.assertEqual(trimcode.bits(32), (1, [0, 0, 0, 0, 0, 1]))
        self.assertEqual(trimcode.bits(0), (0, [0] * 6))

    def test_out_of_range_or_garbled_fails(self):
        for code in (64, -64, 1.0, "3", None, True):
            with self.assertRaises(measure.MeasureError):
                trimcode.bits(code)


class Instance(unittest.TestCase):
    def test_pins_follow_the_code(self):
        text = trimcode.instance("pumped", "tref_pump", -6)
        self.assertTrue(text.startswith("xtrim tref_pump trim_sign trim_m0 trim_m1 trim_m2 trim_m3 "
                                        "trim_m4 trim_m5 0 pumped vdd 0 trim"))
        self.assertIn(" pump_hold vctrl ", trimcode.instance("vctrl", "gp", 1, hold="pump_hold"))
        self.assertIn("vtrim_sign trim_sign_src 0 0", text)
        self.assertIn("vtrim_m0 trim_m0_src 0 0", text)
        self.assertIn("vtrim_m1 trim_m1_src 0 {vdd}", text)
        self.assertIn("vtrim_m2 trim_m2_src 0 {vdd}", text)
        self.assertIn("vtrim_m3 trim_m3_src 0 0", text)
        self.assertIn("rtrim_m5 trim_m5_src trim_m5 1000", text)


if __name__ == "__main__":
    unittest.main()
