import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import divider  # noqa: E402
from benchlib import measure  # noqa: E402

VDD = 1.8


def square(t, frequency, delay, duty=0.5):
    phase = ((t - delay) * frequency) % 1.0
    return np.where((t >= delay) & (phase < duty), VDD, 0.0)


def rst_wave(t, releases, hold):
    level = np.full_like(t, VDD)
    for release in releases:
        level[(t >= release) & (t < release + hold)] = 0.0
    return level


class Landing(unittest.TestCase):
    t = np.arange(0, 40e-9, 1e-12)

    def waves(self, release, first_compared, early=None):
        """Reference pulses from release on; divided rises at early, and from first_compared
        one period apart."""
        ref = np.zeros_like(self.t)
        for edge in release + divider.T_REF * np.arange(3):
            ref[(self.t >= edge) & (self.t < edge + divider.T_REF / 2)] = VDD
        div = np.zeros_like(self.t)
        rises = list(first_compared + divider.T_REF * np.arange(2)) + ([early] if early else [])
        for rise in rises:
            div[(self.t >= rise) & (self.t < rise + 2e-9)] = VDD
        return ref, div

    def test_late_and_early_edges_keep_their_sign(self):
        for landing in (0.12e-9, -0.2e-9):
            ref, div = self.waves(5e-9, 13e-9 + landing)
            error = divider.landing_error(self.t, ref, div, 5e-9, VDD, offset=0.0)
            self.assertAlmostEqual(error * 1e9, landing * 1e9, delta=0.002)

    def test_edge_inside_the_clear_is_not_compared(self):
        # a rise 1 ns after the release comes before the falling reference edge that lifts the clear
        ref, div = self.waves(5e-9, 13.1e-9, early=6e-9)
        self.assertAlmostEqual(divider.landing_error(self.t, ref, div, 5e-9, VDD, offset=0.0) * 1e9, 0.1,
                               delta=0.002)

    def test_offset_is_taken_off(self):
        ref, div = self.waves(5e-9, 13.3e-9)
        error = divider.landing_error(self.t, ref, div, 5e-9, VDD, offset=0.25e-9)
        self.assertAlmostEqual(error * 1e9, 0.05, delta=0.002)

    def test_missing_edges_fail(self):
        ref, div = self.waves(5e-9, 13e-9)
        with self.assertRaises(measure.MeasureError):
            divider.landing_error(self.t, ref, np.zeros_like(self.t), 5e-9, VDD)
        with self.assertRaises(measure.MeasureError):
            divider.landing_error(self.t, np.zeros_like(self.t), div, 5e-9, VDD)
        # no reference edge at the release
        with self.assertRaises(measure.MeasureError):
            divider.landing_error(self.t, ref, div, 9e-9, VDD)

    def test_edge_a_half_period_off_fails(self):
        ref, div = self.waves(5e-9, 17.5e-9)
        with self.assertRaises(measure.MeasureError):
            divider.landing_error(self.t, ref, div, 5e-9, VDD, offset=0.0)

    def test_summary_in_both_orders(self):
        errors = [0.05e-9, -0.21e-9, 0.18e-9]
        for order in (errors, errors[::-1]):
            worst, low, high, spread = divider.landing_summary(order)
            self.assertAlmostEqual(worst * 1e9, 0.21)
            self.assertAlmostEqual(low * 1e9, -0.21)
            self.assertAlmostEqual(high * 1e9, 0.18)
            self.assertAlmostEqual(spread * 1e9, 0.39)

    def test_garbled_errors_fail(self):
        for bad in ([], [0.1e-9], [0.1e-9, np.nan]):
            with self.assertRaises(measure.MeasureError):
                divider.landing_summary(bad)

    def test_releases_cover_the_retime_period(self):
        releases = np.array(divider.landing_releases())
        period = 1 / (divider.NOMINAL_GHZ * 1e9)
        self.assertGreaterEqual(releases.size, 16)
        phases = np.sort(np.mod(releases - releases[0] + 1e-15, period))
        self.assertTrue(np.allclose(np.diff(phases), period / releases.size, atol=1e-15))
        # and every quarter of the 1 GHz stage
        quarters = set(np.floor(np.mod(releases - releases[0] + 1e-15, 4 * period) / period).astype(int))
        self.assertEqual(quarters, {0, 1, 2, 3})
        # each release cleared before the next is armed
        cleared = releases[:-1] + divider.T_REF + divider.LANDING_WINDOW
        self.assertTrue(np.all(cleared < releases[1:] - divider.LANDING_ARM))


class Ratio(unittest.TestCase):
    def test_divide_by_32(self):
        t = np.arange(0, 60e-9, 1e-12)
        cycles = divider.input_cycles_per_period(t, square(t, 125e6, 1e-9), VDD, 4e9, 0)
        self.assertTrue(np.allclose(cycles, 32, atol=0.01))
        self.assertTrue(divider.divides(cycles))

    def test_divide_by_16_fails(self):
        t = np.arange(0, 60e-9, 1e-12)
        cycles = divider.input_cycles_per_period(t, square(t, 250e6, 1e-9), VDD, 4e9, 0)
        self.assertTrue(np.allclose(cycles, 16, atol=0.01))
        self.assertFalse(divider.divides(cycles))

    def test_one_slip_fails(self):
        self.assertFalse(divider.divides([32.0, 33.0, 32.0]))
        self.assertFalse(divider.divides([32.0, 32.0, 31.0]))

    def test_too_few_periods_fail(self):
        self.assertFalse(divider.divides([32.0, 32.0]))
        self.assertFalse(divider.divides([]))


class Limits(unittest.TestCase):
    def test_contiguous_band(self):
        passed = {3.0: False, 3.5: True, 4.0: True, 4.6: True, 5.0: False, 5.5: True}
        self.assertEqual(divider.frequency_limits(passed), (3.5, 4.6))

    def test_nominal_fails(self):
        passed = {3.5: True, 4.0: False, 4.6: True}
        self.assertEqual(divider.frequency_limits(passed), (0.0, 0.0))

    def test_nominal_missing_fails(self):
        with self.assertRaises(measure.MeasureError):
            divider.frequency_limits({3.5: True, 4.6: True})


class Analog(unittest.TestCase):
    def test_rise_time(self):
        t = np.arange(0, 4e-9, 0.5e-12)
        ramp = np.clip((t - 1e-9) / 100e-12, 0, 1) * VDD
        times = divider.rise_times(t, ramp, VDD)
        self.assertAlmostEqual(times[0] * 1e12, 80.0, places=0)

    def test_rise_time_needs_an_edge(self):
        t = np.arange(0, 4e-9, 1e-12)
        with self.assertRaises(measure.MeasureError):
            divider.rise_times(t, np.full_like(t, VDD), VDD)

    def test_mean_current(self):
        t = np.linspace(0, 10e-9, 10001)
        current = np.where(t < 5e-9, 1e-3, 3e-3)
        self.assertAlmostEqual(divider.mean_current(t, current, 0, 10e-9) * 1e3, 2.0, places=2)
        self.assertAlmostEqual(divider.mean_current(t, current, 5e-9, 10e-9) * 1e3, 3.0, places=2)

    def test_mean_current_outside_run_fails(self):
        t = np.linspace(0, 10e-9, 101)
        with self.assertRaises(measure.MeasureError):
            divider.mean_current(t, np.ones_like(t), 5e-9, 20e-9)

    def test_capacitance_sign_and_size(self):
        # 12 fF at 4 GHz: current leads voltage by 90 degrees
        frequency = 4e9
        t = np.arange(0, 12e-9, 2e-12)
        voltage = 0.9 + 0.25 * np.sin(2 * np.pi * frequency * t)
        current = 12e-15 * 0.25 * 2 * np.pi * frequency * np.cos(2 * np.pi * frequency * t)
        value = divider.input_capacitance(t, current, voltage, frequency, 2e-9, 20)
        self.assertAlmostEqual(value * 1e15, 12.0, delta=0.1)
        inductive = divider.input_capacitance(t, -current, voltage, frequency, 2e-9, 20)
        self.assertAlmostEqual(inductive * 1e15, -12.0, delta=0.1)

    def test_phasor_window_outside_run_fails(self):
        t = np.arange(0, 2e-9, 1e-12)
        with self.assertRaises(measure.MeasureError):
            divider.phasor(t, np.sin(2 * np.pi * 4e9 * t), 4e9, 1e-9, 40)


if __name__ == "__main__":
    unittest.main()
