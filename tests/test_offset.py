import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import offset  # noqa: E402
from benchlib import measure  # noqa: E402

GAIN = 0.33e-15 / 1e-12


def square(edges, stop, step=1e-12, width=4e-9, rise=100e-12, vdd=1.8):
    """Square wave with linear edges, rising through vdd/2 at each of edges."""
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for edge in edges:
        v = np.maximum(v, vdd * np.clip((t - edge) / rise + 0.5, 0, 1)
                       * np.clip((edge + width - t) / rise + 0.5, 0, 1))
    return t, v


class PhaseErrors(unittest.TestCase):
    def run_pair(self, late):
        edges = 5e-9 + np.arange(6) * offset.PERIOD
        t, ref = square(edges, 50e-9)
        _, div = square(edges + late, 50e-9)
        return offset.phase_errors(t, ref, div, 0.9, 10e-9, 45e-9)

    def test_div_late(self):
        errors = self.run_pair(37e-12)
        self.assertEqual(errors.size, 4)
        self.assertTrue(np.allclose(errors, 37e-12, atol=0.05e-12))

    def test_div_early(self):
        errors = self.run_pair(-222e-12)
        self.assertEqual(errors.size, 4)
        self.assertTrue(np.allclose(errors, -222e-12, atol=0.05e-12))

    def test_missing_div_edge_fails(self):
        edges = 5e-9 + np.arange(6) * offset.PERIOD
        t, ref = square(edges, 50e-9)
        _, div = square(np.delete(edges, 3), 50e-9)
        with self.assertRaises(measure.MeasureError):
            offset.phase_errors(t, ref, div, 0.9, 10e-9, 45e-9)

    def test_no_reference_edge_fails(self):
        t, ref = square([5e-9], 50e-9)
        with self.assertRaises(measure.MeasureError):
            offset.phase_errors(t, ref, ref, 0.9, 10e-9, 45e-9)

    def test_garbled_fails(self):
        edges = 5e-9 + np.arange(6) * offset.PERIOD
        t, ref = square(edges, 50e-9)
        div = ref.copy()
        div[100] = np.nan
        with self.assertRaises(measure.MeasureError):
            offset.phase_errors(t, ref, div, 0.9, 10e-9, 45e-9)
        with self.assertRaises(measure.MeasureError):
            offset.phase_errors(t, ref, div[:-1], 0.9, 10e-9, 45e-9)


def linear(root, gain=GAIN):
    return lambda error: gain * (error - root)


def two_slopes(root, up=GAIN, dn=0.5 * GAIN):
    """Charge rising with the up current where div is late of the root, with dn where it is early."""
    return lambda error: (up if error > root else dn) * (error - root)


class Runner:
    """Stands in for the transistor run, whose measured error misses the target by a latency error."""

    def __init__(self, curve, miss=(40e-12, 0.3e-12, -0.1e-12, 0.05e-12)):
        self.curve = curve
        self.miss = list(miss)
        self.targets = []

    def __call__(self, target):
        self.targets.append(target)
        error = target + self.miss[min(len(self.targets), len(self.miss)) - 1]
        return error, self.curve(error)


class Secant(unittest.TestCase):
    def test_known_root_either_order(self):
        curve = linear(-25e-12)
        points = [(10e-12, curve(10e-12)), (-40e-12, curve(-40e-12))]
        for ordered in (points, points[::-1]):
            root, slope = offset.secant_root(ordered)
            self.assertAlmostEqual(root / -25e-12, 1.0, places=9)
            self.assertAlmostEqual(slope / GAIN, 1.0, places=9)

    def test_falling_charge_fails(self):
        curve = linear(-25e-12, -GAIN)
        with self.assertRaises(measure.MeasureError):
            offset.secant_root([(10e-12, curve(10e-12)), (-40e-12, curve(-40e-12))])

    def test_bad_points_fail(self):
        with self.assertRaises(measure.MeasureError):
            offset.secant_root([(10e-12, 1e-15)])
        with self.assertRaises(measure.MeasureError):
            offset.secant_root([(10e-12, 1e-15), (10e-12, 2e-15)])
        with self.assertRaises(measure.MeasureError):
            offset.secant_root([(10e-12, np.nan), (20e-12, 2e-15)])


class FindOffset(unittest.TestCase):
    def test_linear_root(self):
        for root in (-25e-12, 2.5e-12, 60e-12):
            run = Runner(linear(root))
            error, charge = offset.find_offset(run, GAIN)
            self.assertLess(abs(error - root), 0.1e-12)
            self.assertLess(abs(charge), 0.02e-15)
            self.assertEqual(len(run.targets), offset.ITERATIONS + 1)

    def test_wrong_expected_gain(self):
        # the first step is off by the gain, the secant recovers
        for gain in (0.5 * GAIN, 2 * GAIN):
            error, _ = offset.find_offset(Runner(linear(-25e-12)), gain)
            self.assertLess(abs(error + 25e-12), 0.1e-12)

    def test_weak_dn_far_root(self):
        error, charge = offset.find_offset(Runner(two_slopes(-222e-12)), GAIN)
        self.assertLess(abs(error + 222e-12), 0.3e-12)
        self.assertLess(abs(charge), offset.TOLERANCE)

    def test_swapped_sign_fails(self):
        with self.assertRaises(measure.MeasureError):
            offset.find_offset(Runner(linear(-25e-12, -GAIN)), GAIN)

    def test_no_convergence_fails(self):
        noisy = iter([0.0, 1e-15, -1e-15, 1e-15, -1e-15])
        curve = linear(-25e-12)
        with self.assertRaises(measure.MeasureError):
            offset.find_offset(Runner(lambda error: curve(error) + next(noisy)), GAIN)

    def test_bad_gain_fails(self):
        for gain in (0.0, -GAIN, np.nan):
            with self.assertRaises(measure.MeasureError):
                offset.find_offset(Runner(linear(0.0)), gain)

    def test_settled_run_ends_the_search(self):
        run = Runner(linear(-25e-12), miss=(40e-12, 0.02e-12))
        error, charge = offset.find_offset(run, GAIN)
        self.assertEqual(len(run.targets), 2)
        self.assertAlmostEqual(error / -24.98e-12, 1.0, places=6)
        self.assertAlmostEqual(charge / (GAIN * 0.02e-12), 1.0, places=6)

    def test_charge_above_settled_goes_on(self):
        run = Runner(linear(-25e-12), miss=(40e-12, 0.1e-12, 0.01e-12))
        error, _ = offset.find_offset(run, GAIN)
        self.assertEqual(len(run.targets), 3)
        self.assertAlmostEqual(error / -24.99e-12, 1.0, places=6)

    def test_swapped_sign_with_small_misses_fails(self):
        with self.assertRaises(measure.MeasureError):
            offset.find_offset(Runner(linear(-25e-12, -GAIN), miss=(40e-12, 0.01e-12)), GAIN)


class Figures(unittest.TestCase):
    def test_worst_keeps_sign_either_order(self):
        values = [1.2e-12, -2.6e-12, 2.5e-12, 0.3e-12]
        self.assertAlmostEqual(measure.worst(values), -2.6e-12)
        self.assertAlmostEqual(measure.worst(values[::-1]), -2.6e-12)
        self.assertAlmostEqual(measure.worst([2.6e-12, -2.5e-12]), 2.6e-12)
        self.assertAlmostEqual(measure.worst([-2.5e-12, 2.6e-12]), 2.6e-12)

    def test_worst_of_nothing_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.worst([])
        with self.assertRaises(measure.MeasureError):
            measure.worst([1e-12, np.nan])

    def test_labels(self):
        self.assertEqual([offset.control_label(v) for v in offset.CONTROL_POINTS],
                         ["0p40", "0p55", "0p70", "0p85", "1p00", "1p15", "1p30"])



class ChainOffsets(unittest.TestCase):
    """Each point's search starts from the offset and latency its neighbour found."""

    def test_neighbour_starts_the_next_search(self):
        calls = []
        found = {0.85: (-15e-12, 0.01e-15, 201e-12), 0.7: (-12e-12, -0.01e-15, 205e-12), 0.55: (-9e-12, 0.0, 199e-12)}

        def fake(point, slope, directory, guess, latency):
            calls.append((point, slope, guess, latency))
            return found[point]

        slopes = {0.85: 3e-4, 0.7: 2e-4, 0.55: 1e-4}
        original = offset.point_offset
        offset.point_offset = fake
        try:
            results = offset.chain_offsets((0.85, 0.7, 0.55), slopes, None)
        finally:
            offset.point_offset = original
        self.assertEqual(calls[0], (0.85, 3e-4, 0.0, offset.LATENCY_GUESS))
        self.assertEqual(calls[1], (0.7, 2e-4, -15e-12, 201e-12))
        self.assertEqual(calls[2], (0.55, 1e-4, -12e-12, 205e-12))
        self.assertEqual(results, {0.85: (-15e-12, 0.01e-15), 0.7: (-12e-12, -0.01e-15), 0.55: (-9e-12, 0.0)})

    def test_chains_cover_every_point_once(self):
        points = [point for chain in offset.CHAINS for point in chain]
        self.assertEqual(sorted(points), sorted(offset.CONTROL_POINTS))


if __name__ == "__main__":
    unittest.main()
