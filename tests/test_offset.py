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
                         ["0p40", "0p70", "1p00", "1p30"])
        self.assertEqual([offset.control_label(v) for v in (0.55, 0.85, 1.15)], ["0p55", "0p85", "1p15"])



class ChainOffsets(unittest.TestCase):
    """The chain's first point places the first code; later points start from the one before."""

    def test_neighbour_starts_the_next_search(self):
        untrimmed_calls = []
        trimmed_calls = []
        knowns = []

        def fake(point, slope, directory, guess=0.0, latency=offset.LATENCY_GUESS, code=0):
            untrimmed_calls.append((point, guess, latency, code))
            return 5.4e-12, 0.0, 201e-12, 1, 0.0

        found = {0.85: 5.4e-12, 0.7: 7.2e-12, 0.55: -3.5e-12}

        def trimmed(point, slope, directory, code, guess, latency, arbiter_offset, known=None):
            knowns.append(known)
            trimmed_calls.append((point, code, round(guess * 1e12, 6), latency))
            untrimmed = found[point]
            codes = offset.settled_codes(untrimmed, arbiter_offset, 1.1e-12)
            return codes, (0.3e-12, -0.8e-12), untrimmed, 1.1e-12, latency + 1e-12, True

        slopes = {0.85: 3e-4, 0.7: 2e-4, 0.55: 1e-4}
        originals = offset.point_offset, offset.trimmed_offset
        offset.point_offset, offset.trimmed_offset = fake, trimmed
        try:
            results = offset.chain_trimmed((0.85, 0.7, 0.55), slopes, None, 0.0)
        finally:
            offset.point_offset, offset.trimmed_offset = originals
        # one untrimmed search, at the first point only
        self.assertEqual(untrimmed_calls, [(0.85, 0.0, offset.LATENCY_GUESS, 0)])
        self.assertEqual(trimmed_calls[0], (0.85, 5, round(5.4 - 5 * 1.0, 6), 201e-12))
        # the next point starts from the first's untrimmed offset, step and latency
        self.assertEqual(trimmed_calls[1][:3], (0.7, 4, round(5.4 - 4 * 1.1, 6)))
        self.assertAlmostEqual(trimmed_calls[1][3], 202e-12, delta=1e-18)
        self.assertEqual(trimmed_calls[2][:2], (0.55, 6))
        self.assertEqual(results[0.55][1], (-4, -3))
        self.assertEqual(results[0.7][0], 7.2e-12)
        # the first point's untrimmed search is handed on as code 0's offset
        self.assertEqual(knowns, [{0: 5.4e-12}, None, None])

    def test_chains_cover_every_point_once(self):
        points = [point for chain in offset.CHAINS for point in chain]
        self.assertEqual(sorted(points), sorted(offset.CONTROL_POINTS))


if __name__ == "__main__":
    unittest.main()


class SettledCodes(unittest.TestCase):
    def test_codes_either_side_of_the_arbiter(self):
        self.assertEqual(offset.settled_codes(10.4e-12, 0.3e-12, 1e-12), (10, 11))
        self.assertEqual(offset.settled_codes(-15.2e-12, 0.0, 1e-12), (-16, -15))
        # a step twice as large halves the codes
        self.assertEqual(offset.settled_codes(10.4e-12, 0.3e-12, 2e-12), (5, 6))
        # the arbiter's own offset moves the settled point, not the sign
        self.assertEqual(offset.settled_codes(0.5e-12, 0.8e-12, 1e-12), (-1, 0))

    def test_range_ends(self):
        self.assertEqual(offset.settled_codes(100e-12, 0.0, 1e-12), (62, 63))
        self.assertEqual(offset.settled_codes(-100e-12, 0.0, 1e-12), (-63, -62))

    def test_bad_step_fails(self):
        for step in (0.0, -1e-12, np.nan):
            with self.assertRaises(measure.MeasureError):
                offset.settled_codes(1e-12, 0.0, step)


class Decision(unittest.TestCase):
    def test_levels(self):
        t = np.array([0.0, 1e-9, 2e-9, 3e-9])
        late = np.array([0.0, 1.8, 1.8, 0.0])
        self.assertEqual(offset.decision(t, late, 0.9, 1.5e-9), 1)
        self.assertEqual(offset.decision(t, late, 0.9, 3e-9), 0)

    def test_unsettled_or_missing_fails(self):
        t = np.array([0.0, 1e-9, 2e-9])
        late = np.array([0.0, 1.8, 1.8])
        with self.assertRaises(measure.MeasureError):
            offset.decision(t, late, 0.9, 0.5e-9)
        with self.assertRaises(measure.MeasureError):
            offset.decision(t, late, 0.9, 5e-9)
        with self.assertRaises(measure.MeasureError):
            offset.decision(t, late[:-1], 0.9, 1e-9)


class TrimmedOffset(unittest.TestCase):
    """The settled codes from a trim with a fake search at the pump's slope."""

    SLOPE = 3e-4

    def run_with(self, untrimmed, step, arbiter_offset, code, late=None, known=None, current_step=None):
        """current_step: the step that the trim's current gives against SLOPE, when it is
        not the step that the searches see."""
        searched = []

        def fake(vctrl, slope, directory, guess, latency, code):
            searched.append(code)
            error = untrimmed - code * step
            current = code * (current_step or step) * self.SLOPE / offset.PERIOD
            decision = int(error > arbiter_offset) if late is None else late
            return error, 0.0, latency, decision, current

        original = offset.point_offset
        offset.point_offset = fake
        try:
            return offset.trimmed_offset(0.7, self.SLOPE, None, code, 0.0, 1e-10, arbiter_offset,
                                         known), searched
        finally:
            offset.point_offset = original

    def test_first_code_right(self):
        (codes, offsets, untrimmed, step, _, agrees), searched = self.run_with(
            10.4e-12, 1e-12, 0.0, 10, known={0: 10.4e-12})
        self.assertEqual(codes, (10, 11))
        self.assertEqual(searched, [10])
        self.assertAlmostEqual(untrimmed, 10.4e-12, delta=1e-18)
        self.assertAlmostEqual(offsets[0], 0.4e-12, delta=1e-18)
        self.assertAlmostEqual(offsets[1], -0.6e-12, delta=1e-18)
        self.assertAlmostEqual(step, 1e-12, delta=1e-18)
        self.assertTrue(agrees)

    def test_searched_step_moves_the_codes(self):
        # a step of 1.3 ps against the first guess of 1 ps: the second search lands
        (codes, offsets, untrimmed, step, _, _), searched = self.run_with(
            -15.2e-12, 1.3e-12, 0.0, -16, known={0: -15.2e-12})
        self.assertEqual(searched, [-16, -12])
        self.assertEqual(codes, (-12, -11))
        self.assertAlmostEqual(offsets[0], 0.4e-12, delta=1e-18)
        self.assertAlmostEqual(offsets[1], -0.9e-12, delta=1e-18)
        self.assertAlmostEqual(step, 1.3e-12, delta=1e-18)

    def test_current_overstating_the_step(self):
        # the searches see 1.2 ps a code while the current says 1.0: the second search's
        # step comes from the two searched codes, and the pair is found
        (codes, offsets, untrimmed, step, _, _), searched = self.run_with(
            -3.1e-12, 1.2e-12, -0.6e-12, 2, current_step=1.0e-12)
        self.assertEqual(codes, (-3, -2))
        self.assertAlmostEqual(offsets[0], 0.5e-12, delta=1e-18)
        self.assertAlmostEqual(offsets[1], -0.7e-12, delta=1e-18)
        self.assertAlmostEqual(step, 1.2e-12, delta=1e-18)
        self.assertLessEqual(len(searched), 3)

    def test_pair_below_the_searched_code(self):
        # the searched code reads early, so the pair is the code below and it
        (codes, offsets, _, _, _, _), searched = self.run_with(0.6e-12, 1e-12, 0.0, 1, known={0: 0.6e-12})
        self.assertEqual(codes, (0, 1))
        self.assertEqual(searched, [1])
        self.assertAlmostEqual(offsets[0], 0.6e-12, delta=1e-18)
        self.assertAlmostEqual(offsets[1], -0.4e-12, delta=1e-18)

    def test_arbiter_disagreement_is_reported(self):
        (_, _, _, _, _, agrees), _ = self.run_with(10.4e-12, 1e-12, 0.0, 10, late=0, known={0: 10.4e-12})
        self.assertFalse(agrees)

    def test_step_out_of_reach_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.run_with(20e-12, 5e-12, 0.0, 4)
        with self.assertRaises(measure.MeasureError):
            self.run_with(20e-12, -1e-12, 0.0, 20)


class Altered(unittest.TestCase):
    VALUES = dict(ref_delay=0.95e-9, edge=100e-12, ref_width=3.9e-9, period=8e-9, ohms=50,
                  clk_delay=8.16398e-10, clk_width=1.9e-9, clk_period=4e-9, count_rise=2.8164e-09,
                  count_width=3.9e-9, clr_fall=0.95e-9, clr_low=1.05e-9, vctrl=0.7, step=5e-12,
                  stop=2.5005e-08, name="v0p70_1")

    def deck_line(self, source, code=0):
        deck = offset.DECK.format(preamble="", trim=offset.trimcode.instance(
            "trimmed", "tref_pump", code, hold="pump_hold"), **self.VALUES)
        return next(line for line in deck.splitlines() if line.startswith(source + " "))

    def test_sources_as_the_deck_writes_them(self):
        commands = offset.altered(self.VALUES, 0, "1.8")
        clock = self.deck_line("vclk").split("pulse(")[1].rstrip(")").replace("{vdd}", "1.8").split()
        count = self.deck_line("vcount").split("pulse(")[1].rstrip(")").replace("{vdd}", "1.8").split()
        self.assertEqual(commands[0], f"alter @vclk[pulse] = [ {' '.join(clock)} ]")
        self.assertEqual(commands[1], f"alter @vcount[pulse] = [ {' '.join(count)} ]")
        self.assertEqual(commands[2], f"alter vforce dc = {self.deck_line('vforce').split()[-1]}")

    def test_trim_code(self):
        commands = offset.altered(self.VALUES, 6, "1.71")
        self.assertIn("alter vtrim_sign dc = 1.71", commands)
        self.assertEqual([command.split()[-1] for command in commands[3:]], ["1.71", "0", "1.71", "1.71", "0", "0", "0"])
        negative = offset.altered(self.VALUES, -1, "1.71")
        self.assertEqual([command.split()[-1] for command in negative[3:]], ["0", "1.71", "0", "0", "0", "0", "0"])
        for pin in ["sign"] + [f"m{bit}" for bit in range(6)]:
            self.assertTrue(self.deck_line(f"vtrim_{pin}", 6))

    def test_bad_code_fails(self):
        with self.assertRaises(measure.MeasureError):
            offset.altered(self.VALUES, 64, "1.8")
