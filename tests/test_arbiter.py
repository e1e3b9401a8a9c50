import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import arbiter  # noqa: E402
from benchlib import measure  # noqa: E402

VDD = 1.8


def square(edges, stop, step=1e-12, width=4e-9, rise=100e-12, vdd=VDD):
    """Square wave with linear edges, rising through vdd/2 at each of edges."""
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for edge in edges:
        v = np.maximum(v, vdd * np.clip((t - edge) / rise + 0.5, 0, 1)
                       * np.clip((edge + width - t) / rise + 0.5, 0, 1))
    return t, v


def late_wave(edges, decisions, capture=1.5e-9, stop=None, step=10e-12, vdd=VDD):
    """late taking each decision capture after its reference edge and holding it."""
    stop = stop or edges[-1] + arbiter.PERIOD
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for edge, decision in zip(edges, decisions):
        v[t >= edge + capture] = vdd if decision else 0.0
    return t, v


class Threshold:
    """Stands in for the transient runs: decides late above a threshold, and measures each
    skew off its target by a latency error."""

    def __init__(self, threshold, miss=0.0):
        self.threshold = threshold
        self.miss = miss
        self.runs = []

    def __call__(self, targets):
        skews = np.asarray(targets, float) + self.miss
        self.runs.append(skews)
        return skews, skews > self.threshold


class ClockSource(unittest.TestCase):
    def edges(self, text, edge):
        values = [float(word) for word in text.split()]
        times, levels = np.array(values[0::2]), np.array(values[1::2])
        t = np.linspace(0, times[-1], 800001)
        return measure.crossings(t, np.interp(t, times, levels), VDD / 2, edge)

    def test_cycle_edges_move(self):
        skews = [0.0, 7e-12, -3e-12]
        falls = self.edges(arbiter.clock_source(skews, VDD), "fall")
        index = np.arange(1 - arbiter.CLOCK_LEAD, 8 * len(skews) - arbiter.CLOCK_LEAD + 1)
        cycle = np.clip((index + arbiter.CLOCK_LEAD) // 8, 0, len(skews) - 1)
        expected = arbiter.FIRST + index * arbiter.CLOCK_PERIOD + np.array(skews)[cycle]
        self.assertEqual(falls.size, expected.size)
        self.assertTrue(np.allclose(falls, expected, atol=0.01e-12))
        launching = falls[np.isin(index, 8 * np.arange(len(skews)))]
        self.assertTrue(np.allclose(launching - arbiter.FIRST - 8e-9 * np.arange(3), skews, atol=0.01e-12))

    def test_count_leads_each_launch(self):
        skews = [-12e-12, 30e-12]
        text = arbiter.count_source(skews, VDD)
        rises = self.edges(text, "rise")
        launches = arbiter.FIRST + arbiter.PERIOD * np.arange(2) + np.array(skews)
        self.assertTrue(np.allclose(launches - rises, arbiter.CLOCK_PERIOD / 2, atol=0.01e-12))
        self.assertTrue(np.allclose(self.edges(text, "fall") - rises, arbiter.PERIOD / 2, atol=0.01e-12))

    def test_overlapping_edges_fail(self):
        with self.assertRaises(measure.MeasureError):
            arbiter.clock_source([0.0, -0.45e-9], VDD)


class RiseTimes(unittest.TestCase):
    def test_known_rises(self):
        edges = np.array([5e-9, 13e-9])
        t, slow = square(edges, 20e-9, step=0.1e-12, rise=200e-12)
        _, fast = square(edges, 20e-9, step=0.1e-12, rise=50e-12)
        self.assertTrue(np.allclose(arbiter.rise_times(t, slow, edges, VDD), 80e-12, atol=0.05e-12))
        self.assertTrue(np.allclose(arbiter.rise_times(t, fast, edges, VDD), 20e-12, atol=0.05e-12))

    def test_missing_edge_fails(self):
        edges = np.array([5e-9, 13e-9])
        t, v = square(edges[:1], 20e-9)
        with self.assertRaises(measure.MeasureError):
            arbiter.rise_times(t, v, edges, VDD)


class PinSkews(unittest.TestCase):
    def run_pair(self, late):
        edges = 5e-9 + np.arange(4) * arbiter.PERIOD
        t, ref = square(edges, 40e-9)
        _, div = square(edges + late, 40e-9, rise=200e-12)
        return arbiter.pin_skews(t, ref, div, VDD / 2, 3e-9)

    def test_div_late(self):
        edges, skews = self.run_pair(3.7e-12)
        self.assertEqual(edges.size, 4)
        self.assertTrue(np.allclose(skews, 3.7e-12, atol=0.01e-12))

    def test_div_early(self):
        _, skews = self.run_pair(-21e-12)
        self.assertTrue(np.allclose(skews, -21e-12, atol=0.01e-12))

    def test_missing_div_edge_fails(self):
        edges = 5e-9 + np.arange(4) * arbiter.PERIOD
        t, ref = square(edges, 40e-9)
        _, div = square(np.delete(edges, 2), 40e-9)
        with self.assertRaises(measure.MeasureError):
            arbiter.pin_skews(t, ref, div, VDD / 2, 3e-9)

    def test_garbled_fails(self):
        edges = 5e-9 + np.arange(4) * arbiter.PERIOD
        t, ref = square(edges, 40e-9)
        div = ref.copy()
        div[500] = np.nan
        with self.assertRaises(measure.MeasureError):
            arbiter.pin_skews(t, ref, div, VDD / 2, 3e-9)
        with self.assertRaises(measure.MeasureError):
            arbiter.pin_skews(t, ref, ref[:-1], VDD / 2, 3e-9)


class ReadDecisions(unittest.TestCase):
    edges = 5e-9 + np.arange(4) * arbiter.PERIOD

    def test_known_decisions(self):
        decisions = [True, False, False, True]
        t, late = late_wave(self.edges, decisions)
        self.assertEqual(list(arbiter.read_decisions(t, late, self.edges, VDD)), decisions)
        inverted = [not decision for decision in decisions]
        t, late = late_wave(self.edges, inverted)
        self.assertEqual(list(arbiter.read_decisions(t, late, self.edges, VDD)), inverted)

    def test_mid_level_fails(self):
        t, late = late_wave(self.edges, [True, False, True, True])
        late[(t > self.edges[1] + 3e-9) & (t < self.edges[1] + 4e-9)] = 0.5 * VDD
        with self.assertRaises(measure.MeasureError):
            arbiter.read_decisions(t, late, self.edges, VDD)

    def test_late_capture_fails(self):
        t, late = late_wave(self.edges, [True, False, True, False], capture=5e-9)
        with self.assertRaises(measure.MeasureError):
            arbiter.read_decisions(t, late, self.edges, VDD)

    def test_unrecorded_or_garbled_fails(self):
        t, late = late_wave(self.edges, [True] * 4, stop=self.edges[-1] + 5e-9)
        with self.assertRaises(measure.MeasureError):
            arbiter.read_decisions(t, late, self.edges, VDD)
        t, late = late_wave(self.edges, [True] * 4)
        late[10] = np.nan
        with self.assertRaises(measure.MeasureError):
            arbiter.read_decisions(t, late, self.edges, VDD)
        with self.assertRaises(measure.MeasureError):
            arbiter.read_decisions(t, late[:-1], self.edges, VDD)


class Boundary(unittest.TestCase):
    def test_straddling_pair_in_both_orders(self):
        skews = np.array([-20e-12, -5e-12, -2e-12, 2e-12, 5e-12, 20e-12])
        decisions = skews > -3e-12
        self.assertEqual(arbiter.boundary(skews, decisions), (-5e-12, -2e-12))
        self.assertEqual(arbiter.boundary(skews[::-1], decisions[::-1]), (-5e-12, -2e-12))
        order = [3, 0, 5, 1, 4, 2]
        self.assertEqual(arbiter.boundary(skews[order], decisions[order]), (-5e-12, -2e-12))

    def test_not_monotonic_fails(self):
        with self.assertRaises(measure.MeasureError):
            arbiter.boundary([-5e-12, -2e-12, 2e-12, 5e-12], [False, True, False, True])

    def test_small_overlap_comes_reversed(self):
        skews = [-1.0e-12, -0.8e-12, -0.6e-12, -0.4e-12]
        decisions = [False, True, False, True]
        self.assertEqual(arbiter.boundary(skews, decisions, overlap=0.3e-12), (-0.6e-12, -0.8e-12))
        with self.assertRaises(measure.MeasureError):
            arbiter.boundary(skews, decisions, overlap=0.1e-12)

    def test_one_sided_or_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            arbiter.boundary([-5e-12, 5e-12], [True, True])
        with self.assertRaises(measure.MeasureError):
            arbiter.boundary([-5e-12, 5e-12], [False, False])
        with self.assertRaises(measure.MeasureError):
            arbiter.boundary([-5e-12, 5e-12], [False])
        with self.assertRaises(measure.MeasureError):
            arbiter.boundary([-5e-12, np.nan], [False, True])


class Missed(unittest.TestCase):
    def test_tolerance_grows_with_target(self):
        targets = np.array([-200e-12, -2e-12, 2e-12, 200e-12])
        measured = targets + np.array([9e-12, 0.8e-12, -1.2e-12, -11e-12])
        self.assertEqual(list(arbiter.missed(measured, targets)), [False, False, True, True])

    def test_unequal_fails(self):
        with self.assertRaises(measure.MeasureError):
            arbiter.missed([1e-12], [1e-12, 2e-12])


class Refine(unittest.TestCase):
    def test_finds_threshold(self):
        for threshold in (-3.37e-12, 1.21e-12):
            run = Threshold(threshold)
            offset, width, skews, decisions = arbiter.refine(run, -5e-12, 2e-12)
            self.assertLessEqual(width, arbiter.RESOLUTION)
            self.assertAlmostEqual(offset, threshold, delta=arbiter.RESOLUTION / 2)
            self.assertLessEqual(len(run.runs), arbiter.ROUNDS)
            self.assertEqual(list(decisions), list(skews > threshold))

    def test_latency_error_still_converges(self):
        run = Threshold(-8.3e-12, miss=0.4e-12)
        offset, width, _, _ = arbiter.refine(run, -20e-12, -5e-12)
        self.assertLessEqual(width, arbiter.RESOLUTION)
        self.assertAlmostEqual(offset, -8.3e-12, delta=arbiter.RESOLUTION / 2)

    def test_extra_targets_run_first(self):
        run = Threshold(0.7e-12)
        _, _, skews, decisions = arbiter.refine(run, -5e-12, 5e-12, extra=[-2e-12, 2e-12])
        self.assertEqual(list(skews[:2]), [-2e-12, 2e-12])
        self.assertEqual(list(decisions[:2]), [False, True])
        self.assertEqual(len(run.runs[0]), 2 + arbiter.POINTS)

    def test_wandering_threshold_ends_in_its_band(self):
        calls = []

        def wandering(targets):
            calls.append(targets)
            threshold = 0.4e-12 + 0.1e-12 * (-1) ** len(calls)
            skews = np.asarray(targets, float)
            return skews, skews > threshold

        offset, width, _, _ = arbiter.refine(wandering, -5e-12, 5e-12)
        self.assertAlmostEqual(offset, 0.4e-12, delta=0.2e-12)
        self.assertLessEqual(width, arbiter.OVERLAP)
        self.assertLess(len(calls), arbiter.ROUNDS)

    def test_rounds_limit_by_count(self):
        run = Threshold(60e-12)
        offset, width, _, _ = arbiter.refine(run, 20e-12, 200e-12, rounds=2)
        self.assertEqual(len(run.runs), 2)
        self.assertGreater(width, arbiter.RESOLUTION)
        self.assertLessEqual(abs(offset - 60e-12), width / 2)

    def test_inconsistent_run_fails(self):
        def alternating(targets):
            return np.asarray(targets), np.arange(len(targets)) % 2 == 0

        with self.assertRaises(measure.MeasureError):
            arbiter.refine(alternating, 0.0, 5e-12, points=4)
        with self.assertRaises(measure.MeasureError):
            arbiter.refine(lambda targets: (np.asarray(targets)[:1], np.ones(1, bool)), 0.0, 5e-12)
        with self.assertRaises(measure.MeasureError):
            arbiter.refine(Threshold(0.0), 5e-12, -5e-12)


class FakeRunner:
    """Stands in for Runner in search: its first run misses every target by a latency
    error, as a poor guess would, and later runs miss by little."""

    def __init__(self, threshold, first_miss, later_miss=0.2e-12):
        self.threshold = threshold
        self.misses = [first_miss]
        self.later_miss = later_miss
        self.runs = []

    def __call__(self, targets, whole=False):
        miss = self.misses.pop(0) if self.misses else self.later_miss
        skews = np.asarray(targets, float) + miss
        self.runs.append((skews, whole))
        return skews, skews > self.threshold


class Search(unittest.TestCase):
    def searched(self, threshold, first_miss):
        fake = FakeRunner(threshold, first_miss)
        original = arbiter.Runner
        arbiter.Runner = lambda *args: fake
        try:
            return arbiter.search(None), fake
        finally:
            arbiter.Runner = original

    def test_missed_checks_run_again(self):
        (offset, width, skews, decisions, _), fake = self.searched(-0.73e-12, 3e-12)
        self.assertAlmostEqual(offset, -0.73e-12, delta=arbiter.RESOLUTION)
        checks = np.array(arbiter.CHECK_SKEWS)
        expected = checks + np.where(np.abs(checks) > 100e-12, 3e-12, 0.2e-12)
        self.assertTrue(np.allclose(skews, expected, rtol=0, atol=1e-16))
        self.assertEqual(list(decisions), [skew > -0.73e-12 for skew in skews])
        self.assertTrue(fake.runs[0][1])

    def test_one_sided_first_run_repeats(self):
        (offset, _, skews, _, _), fake = self.searched(1.1e-12, -400e-12)
        self.assertAlmostEqual(offset, 1.1e-12, delta=arbiter.RESOLUTION)
        self.assertTrue(fake.runs[1][1])
        self.assertEqual(arbiter.wrong_decisions(skews, skews > 1.1e-12), 0)


class NominalOffset(unittest.TestCase):
    def nominal(self, threshold):
        fake = FakeRunner(threshold, 0.0)
        original = arbiter.Runner
        arbiter.Runner = lambda *args: fake
        try:
            return arbiter.nominal_offset(None), fake
        finally:
            arbiter.Runner = original

    def test_inside_the_expected_bracket(self):
        for threshold in (-1.9e-12, 0.37e-12):
            offset, fake = self.nominal(threshold)
            self.assertAlmostEqual(offset, threshold, delta=arbiter.RESOLUTION)
            self.assertTrue(np.allclose(fake.runs[0][0], arbiter.EXPECTED, rtol=0, atol=1e-16))
            self.assertNotIn(len(arbiter.COARSE_SKEWS), [skews.size for skews, _ in fake.runs])

    def test_outside_goes_back_to_the_coarse_skews(self):
        for threshold in (-11.3e-12, 2.9e-12):
            offset, fake = self.nominal(threshold)
            self.assertAlmostEqual(offset, threshold, delta=arbiter.RESOLUTION)
            coarse = [index for index, (skews, _) in enumerate(fake.runs)
                      if skews.size == len(arbiter.COARSE_SKEWS)
                      and np.allclose(skews, np.array(arbiter.COARSE_SKEWS) + 0.2e-12, rtol=0, atol=1e-16)]
            self.assertEqual(len(coarse), 1)


class WrongDecisions(unittest.TestCase):
    def test_counts_each_sign(self):
        skews = np.array(arbiter.CHECK_SKEWS)
        self.assertEqual(arbiter.wrong_decisions(skews, skews > 0), 0)
        self.assertEqual(arbiter.wrong_decisions(skews, skews > -3e-12), 1)
        self.assertEqual(arbiter.wrong_decisions(skews, skews > 10e-12), 2)
        self.assertEqual(arbiter.wrong_decisions(skews, skews < 0), len(skews))

    def test_zero_or_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            arbiter.wrong_decisions([0.0, 2e-12], [False, True])
        with self.assertRaises(measure.MeasureError):
            arbiter.wrong_decisions([2e-12], [True, False])


class InputCharge(unittest.TestCase):
    def test_known_charge(self):
        t = np.arange(0, 20e-9, 1e-12)
        edges = np.array([5e-9, 13e-9])
        current = np.zeros_like(t)
        for edge, height in zip(edges, (45e-6, 90e-6)):
            current[(t >= edge) & (t < edge + 200e-12)] = height
        charges = arbiter.input_charge(t, current, edges)
        self.assertTrue(np.allclose(charges, [9e-15, 18e-15], rtol=0.01))

    def test_sparse_fails(self):
        with self.assertRaises(measure.MeasureError):
            arbiter.input_charge(np.array([0.0, 10e-9]), np.zeros(2), np.array([5e-9]))


if __name__ == "__main__":
    unittest.main()
