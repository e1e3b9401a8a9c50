import pathlib
import sys
import unittest
from unittest import mock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import vco as bench  # noqa: E402
from benchlib import measure, vco  # noqa: E402


def line(slope, lock):
    """A tuning curve through 4 GHz at vctrl lock with slope in Hz/V."""
    return lambda vctrl: vco.TARGET_HZ + slope * (vctrl - lock)


def curved(vctrl):
    """Steep at the low end and flat at the top, through 4 GHz at 0.78 V."""
    return vco.TARGET_HZ + 2e8 * (vctrl - 0.78) - 1.5e8 * (vctrl - 0.78) ** 2


class LockCurve(unittest.TestCase):
    def walk(self, curve):
        asked = []

        def survey(points, workdir, start):
            asked.extend(vctrl for _, vctrl in points)
            return [{"f_hz": curve(vctrl)} for _, vctrl in points]

        with mock.patch.object(bench, "survey", survey):
            known = bench.lock_curve(8, curve(vco.CONTROL_LOW), curve(vco.CONTROL_HIGH), None, None)
        return known, asked

    def full_fit(self, curve):
        grid = (vco.CONTROL_LOW,) + bench.LOCK_STEPS + (vco.CONTROL_HIGH,)
        return vco.fit([(vctrl, curve(vctrl)) for vctrl in grid])

    def test_straight_line_needs_one_pair(self):
        known, asked = self.walk(line(1.3e8, 0.93))
        self.assertEqual(asked, [0.85, 1.0])
        lock, slope = vco.fit(list(known.items()))
        self.assertAlmostEqual(lock, 0.93, places=6)
        self.assertAlmostEqual(slope / 1.3e8, 1.0, places=6)

    def test_walks_down_to_the_segment_of_the_full_grid(self):
        known, asked = self.walk(curved)
        self.assertEqual(asked[:2], [0.85, 1.0])
        self.assertIn(0.7, asked)
        lock, slope = vco.fit(list(known.items()))
        full_lock, full_slope = self.full_fit(curved)
        self.assertAlmostEqual(lock, full_lock, places=9)
        self.assertAlmostEqual(slope / full_slope, 1.0, places=9)

    def test_walks_up_to_the_segment_of_the_full_grid(self):
        def bent(vctrl):
            return vco.TARGET_HZ - 2e8 * (1.08 - vctrl) + 1.5e8 * (1.08 - vctrl) ** 2
        known, asked = self.walk(bent)
        self.assertNotIn(1.15, asked[:2])
        self.assertIn(1.15, asked)
        lock, slope = vco.fit(list(known.items()))
        full_lock, full_slope = self.full_fit(bent)
        self.assertAlmostEqual(lock, full_lock, places=9)
        self.assertAlmostEqual(slope / full_slope, 1.0, places=9)

    def test_falling_curve(self):
        known, _ = self.walk(line(-1.2e8, 0.62))
        lock, slope = vco.fit(list(known.items()))
        self.assertAlmostEqual(lock, 0.62, places=6)
        self.assertAlmostEqual(slope / -1.2e8, 1.0, places=6)

    def test_target_outside_the_band_fails(self):
        with self.assertRaises(measure.MeasureError):
            known, _ = self.walk(line(1.3e8, 1.6))
            vco.fit(list(known.items()))


if __name__ == "__main__":
    unittest.main()
