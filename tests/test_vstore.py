import pathlib
import sys
import unittest
from unittest import mock

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import vstore  # noqa: E402
from benchlib import measure  # noqa: E402

VDD = 1.8
NS = 1e-9
FC = 1e-15


def ideal_levels():
    return 0.35 + np.arange(64) / 63


def square(t, rises, width):
    """A 0 to VDD clock with 10 ps edges rising at each of rises."""
    v = np.zeros_like(t)
    for rise in rises:
        v = np.maximum(v, VDD * np.clip((t - rise) / 10e-12, 0, 1) * np.clip((rise + width - t) / 10e-12, 0, 1))
    return v


class DacLevels(unittest.TestCase):
    def test_ideal(self):
        low, high, step = vstore.dac_levels(ideal_levels())
        self.assertAlmostEqual(low, 0.35)
        self.assertAlmostEqual(high, 1.35)
        self.assertAlmostEqual(step, 1.0)

    def test_double_step(self):
        levels = ideal_levels()
        levels[11:] += vstore.LSB
        self.assertAlmostEqual(vstore.dac_levels(levels)[2], 2.0)

    def test_reversed_step_keeps_its_sign(self):
        levels = ideal_levels()
        levels[20:] -= 2 * vstore.LSB
        self.assertAlmostEqual(vstore.dac_levels(levels)[2], -1.0)

    def test_worst_in_both_orders(self):
        for first, second in ((0.5, 1.6), (1.6, 0.5)):
            steps = np.ones(63)
            steps[5], steps[40] = first, second
            levels = 0.35 + np.concatenate(([0], np.cumsum(steps))) * vstore.LSB
            self.assertAlmostEqual(vstore.dac_levels(levels)[2], 1.6)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            vstore.dac_levels(ideal_levels()[:63])
        levels = ideal_levels()
        levels[7] = np.nan
        with self.assertRaises(measure.MeasureError):
            vstore.dac_levels(levels)


class Resistance(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(vstore.source_resistance(0.84, 0.86, 1e-6), 10e3)

    def test_swapped_fails(self):
        with self.assertRaises(measure.MeasureError):
            vstore.source_resistance(0.86, 0.84, 1e-6)

    def test_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            vstore.source_resistance(np.nan, 0.84, 1e-6)
        with self.assertRaises(measure.MeasureError):
            vstore.source_resistance(0.84, 0.86, 0)


class Decisions(unittest.TestCase):
    def setUp(self):
        self.t = np.linspace(0, 40 * NS, 40001)
        self.rises = np.array([2, 10, 18, 26]) * NS
        self.clk = square(self.t, self.rises, 4 * NS)

    def test_levels(self):
        # cmp high after the second and third edges only
        cmp = square(self.t, [10.5 * NS], 16 * NS)
        edges, bits = vstore.decisions(self.t, self.clk, cmp, VDD, 2 * NS)
        self.assertEqual(edges.size, 4)
        self.assertEqual(list(bits), [False, True, True, False])

    def test_undecided_fails(self):
        cmp = np.full_like(self.t, VDD / 2)
        with self.assertRaises(measure.MeasureError):
            vstore.decisions(self.t, self.clk, cmp, VDD, 2 * NS)


class SwitchingPoint(unittest.TestCase):
    def test_known(self):
        differences = np.array([-1.0, -0.5, 0.0, 0.5, 1.0]) * 1e-3
        bits = differences > 0.25e-3
        self.assertAlmostEqual(vstore.switching_point(differences, bits), 0.25e-3)

    def test_order_does_not_matter(self):
        differences = np.array([1.0, -0.5, 0.5, -1.0, 0.0]) * 1e-3
        bits = differences > -0.75e-3
        self.assertAlmostEqual(vstore.switching_point(differences, bits), -0.75e-3)

    def test_inverted_fails(self):
        differences = np.array([-1.0, 0.0, 1.0]) * 1e-3
        with self.assertRaises(measure.MeasureError):
            vstore.switching_point(differences, differences < 0)

    def test_two_changes_fail(self):
        differences = np.array([-1.0, -0.5, 0.0, 0.5, 1.0]) * 1e-3
        with self.assertRaises(measure.MeasureError):
            vstore.switching_point(differences, [False, True, False, True, True])

    def test_no_change_fails(self):
        with self.assertRaises(measure.MeasureError):
            vstore.switching_point([-1e-3, 1e-3], [True, True])
        with self.assertRaises(measure.MeasureError):
            vstore.switching_point([-1e-3], [False])


class DecisionDelays(unittest.TestCase):
    def setUp(self):
        self.t = np.linspace(0, 32 * NS, 64001)
        self.clk = square(self.t, np.array([2, 10, 18, 26]) * NS, 4 * NS)

    def test_worst_of_rise_and_fall(self):
        for rise_delay, fall_delay, worst in ((0.4, 0.5, 0.5), (0.5, 0.4, 0.5)):
            cmp = square(self.t, [(2 + rise_delay) * NS], (8 + fall_delay - rise_delay) * NS)
            delay = vstore.decision_delays(self.t, self.clk, cmp, VDD, 8 * NS)
            self.assertAlmostEqual(delay / NS, worst, delta=0.02)

    def test_no_fall_fails(self):
        cmp = square(self.t, [2.4 * NS], 40 * NS)
        with self.assertRaises(measure.MeasureError):
            vstore.decision_delays(self.t, self.clk, cmp, VDD, 8 * NS)


class Charges(unittest.TestCase):
    def setUp(self):
        self.t = np.linspace(0, 24 * NS, 24001)
        self.rises = np.array([2, 10, 18]) * NS
        self.falls = self.rises + 4 * NS

    def pulses(self, times, charges, width=0.2 * NS):
        current = np.zeros_like(self.t)
        for time, charge in zip(times, charges):
            current[(self.t >= time) & (self.t < time + width)] += charge / width
        return current

    def test_integral_known(self):
        current = np.full_like(self.t, 1e-6)
        self.assertAlmostEqual(vstore.integral(self.t, current, 1 * NS, 3 * NS) / FC, 2.0, places=6)

    def test_integral_outside_fails(self):
        with self.assertRaises(measure.MeasureError):
            vstore.integral(self.t, np.zeros_like(self.t), 20 * NS, 30 * NS)

    def test_events(self):
        current = self.pulses([2.1 * NS, 6.1 * NS, 10.1 * NS, 14.1 * NS], [1 * FC, -0.25 * FC, 1 * FC, -0.25 * FC])
        charges = vstore.event_charges(self.t, current, self.rises, self.falls, 0.05 * NS)
        np.testing.assert_allclose(charges / FC, [1, -0.25, 1, -0.25], atol=0.01)

    def test_missing_fall_fails(self):
        current = np.zeros_like(self.t)
        with self.assertRaises(measure.MeasureError):
            vstore.event_charges(self.t, current, self.rises, self.falls[1:], 0.05 * NS)

    def test_peak_of_returned_charge(self):
        current = self.pulses([3 * NS, 5 * NS], [0.5 * FC, -0.5 * FC])
        self.assertAlmostEqual(vstore.integral(self.t, current, 2 * NS, 10 * NS) / FC, 0, places=6)
        self.assertAlmostEqual(vstore.peak_charge(self.t, current, 2 * NS, 10 * NS) / FC, 0.5, places=3)

    def test_power(self):
        current = np.full_like(self.t, -1e-3)
        self.assertAlmostEqual(vstore.mean_power(self.t, current, VDD, 2 * NS, 18 * NS), 1.8e-3)


class Settle(unittest.TestCase):
    def test_exponential(self):
        t = np.linspace(0, 5e-6, 50001)
        tau = 400e-9
        v = 1.35 - np.where(t > 1e-7, np.exp(-(t - 1e-7) / tau), 1.0)
        found = vstore.settle_time(t, v, 1.35, 0.01, 1e-7)
        self.assertAlmostEqual(found / (tau * np.log(100)), 1, places=3)

    def test_falling(self):
        t = np.linspace(0, 5e-6, 50001)
        v = 0.35 + np.exp(-t / 200e-9)
        found = vstore.settle_time(t, v, 0.35, 0.01, 0)
        self.assertAlmostEqual(found / (200e-9 * np.log(100)), 1, places=3)

    def test_not_settled_fails(self):
        t = np.linspace(0, 1e-6, 1001)
        with self.assertRaises(measure.MeasureError):
            vstore.settle_time(t, np.zeros_like(t), 1.0, 0.01, 0)


class Deck(unittest.TestCase):
    def test_code_bits(self):
        text = vstore.code_sources(5)
        self.assertIn("vcode0 scode0 0 {vdd}", text)
        self.assertIn("vcode1 scode1 0 0", text)
        self.assertIn("vcode2 scode2 0 {vdd}", text)
        self.assertIn("vcode5 scode5 0 0", text)
        self.assertIn(f"rcode3 scode3 code3 {vstore.SOURCE_OHMS}", text)


class MidpointReference(unittest.TestCase):
    def test_known(self):
        levels = ideal_levels()
        self.assertAlmostEqual(vstore.midpoint_reference(levels, 32), levels[32] - 0.5 / 63)
        self.assertAlmostEqual(vstore.midpoint_reference(levels, 0), 0.35 - 0.5 / 63)

    def test_uneven_steps(self):
        levels = ideal_levels()
        levels[10:] += 0.01
        self.assertAlmostEqual(vstore.midpoint_reference(levels, 10), (levels[9] + levels[10]) / 2)

    def test_falling_or_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            vstore.midpoint_reference(ideal_levels()[::-1], 5)
        with self.assertRaises(measure.MeasureError):
            vstore.midpoint_reference(ideal_levels()[:40], 5)
        with self.assertRaises(measure.MeasureError):
            vstore.midpoint_reference(ideal_levels(), 64)


class SweepPoints(unittest.TestCase):
    def test_known(self):
        points = vstore.sweep_points(ideal_levels(), first=30, steps=2, fractions=(0.0, 0.5))
        np.testing.assert_allclose(points, 0.35 + np.array([30, 30.5, 31, 31.5]) / 63)

    def test_past_the_end_fails(self):
        with self.assertRaises(measure.MeasureError):
            vstore.sweep_points(ideal_levels(), first=60, steps=4)


def comparator(vctrl, levels, offset=0.0):
    """An exact comparator against the midpoint below each trial code, as the store's."""
    def decide(codes):
        references = np.array([vstore.midpoint_reference(levels, code) for code in codes])
        return vctrl + offset > references
    return decide


class SuccessiveApproximation(unittest.TestCase):
    def test_nearest_code(self):
        levels = ideal_levels()
        steps = np.array([0.0, 0.3, 0.49, 0.51, 0.9, 1.2, 31.6, 62.4, 62.6, 63.0, -0.4, -2.0])
        held = vstore.successive_approximation(comparator(0.35 + steps / 63, levels), steps.size)
        self.assertEqual(list(held), [0, 0, 0, 1, 1, 1, 32, 62, 63, 63, 0, 0])

    def test_floor_comparator_holds_the_code_below(self):
        levels = ideal_levels()
        vctrl = levels[20] + 0.9 / 63

        def floor(codes):
            return vctrl > levels[codes]

        self.assertEqual(list(vstore.successive_approximation(floor, 1)), [20])

    def test_trial_order(self):
        trials = []

        def always(codes):
            trials.append(int(codes[0]))
            return np.ones(1, bool)

        self.assertEqual(list(vstore.successive_approximation(always, 1)), [63])
        self.assertEqual(trials, [32, 48, 56, 60, 62, 63])

    def test_short_or_garbled_answers_fail(self):
        with self.assertRaises(measure.MeasureError):
            vstore.successive_approximation(lambda codes: np.ones(codes.size - 1, bool), 4)
        with self.assertRaises(measure.MeasureError):
            vstore.successive_approximation(lambda codes: np.ones(codes.size), 4)


class HeldError(unittest.TestCase):
    def test_nearest_is_within_half_a_step(self):
        levels = ideal_levels()
        vctrl = vstore.sweep_points(levels, 30, 4, (0.05, 0.3, 0.48, 0.52, 0.7, 0.95))
        held = vstore.successive_approximation(comparator(vctrl, levels), vctrl.size)
        error, step = vstore.held_error(vctrl, held, levels)
        self.assertAlmostEqual(step, 1 / 63)
        self.assertAlmostEqual(abs(error), 0.48)

    def test_floor_code_is_a_step_off(self):
        levels = ideal_levels()
        vctrl = levels[30] + np.array([0.2, 0.95]) / 63
        error, _ = vstore.held_error(vctrl, np.array([30, 30]), levels)
        self.assertAlmostEqual(error, 0.95)

    def test_offset_moves_the_boundary(self):
        levels = ideal_levels()
        vctrl = vstore.sweep_points(levels, 30, 4, (0.05, 0.3, 0.48, 0.52, 0.7, 0.95))
        held = vstore.successive_approximation(comparator(vctrl, levels, offset=0.05 / 63), vctrl.size)
        error, _ = vstore.held_error(vctrl, held, levels)
        self.assertAlmostEqual(error, -0.52)
        held = vstore.successive_approximation(comparator(vctrl, levels, offset=-0.05 / 63), vctrl.size)
        error, _ = vstore.held_error(vctrl, held, levels)
        self.assertAlmostEqual(error, 0.52)

    def test_worst_in_both_orders(self):
        levels = ideal_levels()
        for first, second in ((0.3, -0.45), (-0.45, 0.3)):
            vctrl = levels[[31, 33]] + np.array([first, second]) / 63
            error, _ = vstore.held_error(vctrl, np.array([31, 33]), levels)
            self.assertAlmostEqual(error, -0.45)

    def test_missing_or_garbled_fails(self):
        levels = ideal_levels()
        with self.assertRaises(measure.MeasureError):
            vstore.held_error(levels[:3], np.array([0, 1]), levels)
        with self.assertRaises(measure.MeasureError):
            vstore.held_error(levels[:2], np.array([0, 64]), levels)
        with self.assertRaises(measure.MeasureError):
            vstore.held_error(np.array([np.nan, 0.4]), np.array([0, 1]), levels)
        with self.assertRaises(measure.MeasureError):
            vstore.held_error(levels[:2], np.array([0.0, 1.0]), levels)


class HeldRuns(unittest.TestCase):
    def test_step_source(self):
        text = vstore.step_source([6e-9, 14e-9], ["0", "{vdd}", "0"])
        self.assertEqual(text, "pwl(0 0 6e-09 0 6.1e-09 {vdd} 1.4e-08 {vdd} 1.41e-08 0)")

    def test_step_source_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            vstore.step_source([6e-9], ["0", "1", "0"])
        with self.assertRaises(measure.MeasureError):
            vstore.step_source([14e-9, 6e-9], ["0", "1", "0"])

    def test_schedule(self):
        edges, code_times, code_values, vctrl_times = vstore.held_schedule([20, 32], [32, 16])
        np.testing.assert_allclose(edges / NS, [88, 176])
        self.assertEqual(code_values, [20, 32, 32, 16])
        # each trial code 28 ns before its edge, after its previous code for 48 ns
        np.testing.assert_allclose(np.array(code_times) / NS, [60, 100, 148])
        np.testing.assert_allclose(np.array(vctrl_times) / NS, [100])

    def test_schedule_unequal_fails(self):
        with self.assertRaises(measure.MeasureError):
            vstore.held_schedule([20], [32, 16])

    def test_open_decisions(self):
        step = 1 / 63
        vctrl = np.array([0.5, 0.5, 0.5, 0.5])
        references = vctrl + np.array([-1.2, -0.9, 0.4, 0.6]) * step
        self.assertEqual(list(vstore.open_decisions(vctrl, references, step, 1.0)), [False, True, True, True])
        self.assertEqual(list(vstore.open_decisions(vctrl, references, step, 0.5)), [False, False, True, False])

    def test_conversion_simulates_only_open_decisions(self):
        levels = ideal_levels()
        references = np.array([vstore.midpoint_reference(levels, code) for code in range(64)])
        calls = []

        def fake_round(previous, codes, vctrl, name, directory, vdd):
            calls.append((list(previous), list(codes)))
            np.testing.assert_array_less(np.abs(vctrl - references[codes]), vstore.HELD_MARGIN / 63)
            return vctrl > references[codes]

        with mock.patch.object(vstore, "run_round", side_effect=fake_round):
            vctrl, held, simulated = vstore.run_held(levels, None, VDD)
        error, _ = vstore.held_error(vctrl, held, levels)
        self.assertAlmostEqual(abs(error), 0.47)
        self.assertEqual(simulated, sum(len(codes) for _, codes in calls))
        self.assertLess(simulated, 6 * vctrl.size)
        # the first trial follows the search code, and later ones their own previous trial
        self.assertEqual(set(calls[0][0]), {vstore.HELD_START})
        self.assertEqual(set(calls[0][1]), {32})
        for previous, codes in calls[1:]:
            for before, code in zip(previous, codes):
                self.assertIn(before ^ code, (1, 2, 4, 8, 16, 3, 6, 12, 24, 48))

    def test_open_decisions_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            vstore.open_decisions([0.5, np.nan], [0.5, 0.5], 1 / 63)
        with self.assertRaises(measure.MeasureError):
            vstore.open_decisions([0.5], [0.5, 0.5], 1 / 63)
        with self.assertRaises(measure.MeasureError):
            vstore.open_decisions([0.5], [0.5], -1 / 63)


if __name__ == "__main__":
    unittest.main()
