import math
import pathlib
import sys
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import loop_design  # noqa: E402
from budget import loop  # noqa: E402

VALUES = (138e6, 330e-6, 12.7e3, 19.5e-12, 1.5e-12)


def first_order(white, corner):
    return lambda f: white / (1 + (np.asarray(f, float) / corner) ** 2)


class Integration(unittest.TestCase):
    def test_white_through_a_pole(self):
        white, corner, low, high = 2e-13, 3e6, 1e4, 62.5e6
        expected = white * corner * (math.atan(high / corner) - math.atan(low / corner))
        found, points = loop.converged(first_order(white, corner), low, high)
        self.assertAlmostEqual(found / expected, 1.0, delta=0.01)
        self.assertGreaterEqual(points, 2 * loop.GRID_POINTS)

    def test_refined_grid_moves_under_a_percent(self):
        function = first_order(1e-12, 4e6)
        found, points = loop.converged(function)
        finer = loop.integrate(function, *loop.BAND, 2 * points)
        self.assertLess(abs(finer / found - 1), loop.REFINEMENT)

    def test_limits_by_a_factor_of_two(self):
        # a 1/f^2 part that the lower limit sets and a flat part that the upper one sets
        function = lambda f: 1e-3 / np.asarray(f, float) ** 2 + 1e-15  # noqa: E731
        nominal, _ = loop.converged(function, 1e4, 62.5e6)
        for low, high in ((2e4, 62.5e6), (5e3, 62.5e6), (1e4, 31.25e6), (1e4, 125e6)):
            moved, _ = loop.converged(function, low, high)
            with self.assertRaises(AssertionError):
                self.assertAlmostEqual(moved / nominal, 1.0, delta=0.01)

    def test_jitter_of_a_known_variance(self):
        # 1e-6 rad^2 at 4 GHz: 1e-3 / (2 pi 4e9) = 39.79 fs
        self.assertAlmostEqual(loop.jitter(1e-6) * 1e15, 39.789, places=2)
        self.assertAlmostEqual(loop.jitter(1e-6, 2e9) * 1e15, 79.577, places=2)

    def test_flicker_corner(self):
        white, flicker = 30.0, 30.0 * 2e5
        noise = loop.power_law(white, flicker)
        corner = flicker / white
        self.assertAlmostEqual(noise(corner) / (2 * white / corner ** 2), 1.0, places=12)
        self.assertAlmostEqual(float(noise(10 * corner)) / (white / (10 * corner) ** 2), 1.1, places=12)
        # 1/f^3 integrated: flicker / 2 (1/a^2 - 1/b^2)
        found, _ = loop.converged(loop.power_law(0.0, flicker), 1e5, 1e6)
        self.assertAlmostEqual(found / (flicker / 2 * (1e-10 - 1e-12)), 1.0, delta=0.01)

    def test_spectrum_interpolates_in_log_log(self):
        frequency = np.array([1e3, 1e4, 1e5])
        values = np.array([1e-10, 1e-12, 1e-12])
        curve = loop.spectrum(frequency, values)
        self.assertAlmostEqual(float(curve(math.sqrt(1e7))) / 1e-11, 1.0, places=9)
        with self.assertRaises(loop.LoopError):
            curve(2e5)


class Transfer(unittest.TestCase):
    def test_bandwidth_matches_the_design_formula(self):
        fitted = loop.Loop(*VALUES)
        self.assertAlmostEqual(fitted.bandwidth() / loop_design.bandwidth(*VALUES), 1.0, places=4)
        self.assertAlmostEqual(fitted.phase_margin(), loop_design.phase_margin(*VALUES), places=2)
        other = loop.Loop(VALUES[0] / 2, *VALUES[1:])
        self.assertLess(other.bandwidth(), 0.75 * fitted.bandwidth())

    def test_open_loop_matches_the_design_formula(self):
        f = np.logspace(4, 8, 9)
        fitted = loop.Loop(*VALUES)
        self.assertTrue(np.allclose(fitted.open_loop(f), loop_design.open_loop(f, *VALUES), rtol=1e-12))

    def test_transfers_at_the_ends(self):
        fitted = loop.Loop(*VALUES)
        low, high = 1e3, 1e9
        self.assertAlmostEqual(float(fitted.transfer("input", low)) / loop.N ** 2, 1.0, places=3)
        self.assertLess(float(fitted.transfer("input", high)), 1e-3)
        self.assertLess(float(fitted.transfer("oscillator", low)), 1e-6)
        self.assertAlmostEqual(float(fitted.transfer("oscillator", high)), 1.0, places=3)
        self.assertEqual(float(fitted.transfer("output", 1e6)), 1.0)

    def test_control_transfer_of_the_resistor(self):
        # the resistor's voltage reaches the output phase as 2 pi Kvco / s over (1 + G); far
        # above the loop, with the pump's current on the filter gone, that is Kvco^2 / f^2
        fitted = loop.Loop(*VALUES)
        f = 3e8
        self.assertAlmostEqual(float(fitted.transfer("control", f)) / (VALUES[0] / f) ** 2, 1.0, delta=2e-3)
        # and the Norton current i = e / (R + 1 / s C1) times Z is the resistor's voltage on C2's divider
        s = 2j * math.pi * 2e6
        _, _, r, c1, c2 = VALUES
        divider = (1 / (s * c2)) / (r + 1 / (s * c1) + 1 / (s * c2))
        self.assertAlmostEqual(abs(fitted.impedance(2e6) / (r + 1 / (s * c1))) / abs(divider), 1.0, places=12)

    def test_pump_white_noise_in_band(self):
        # in band the pump's current reaches the output as N^2 (2 pi / Icp)^2 S_i
        fitted = loop.Loop(*VALUES)
        current = 1e-22
        at_reference = current * (2 * math.pi / VALUES[1]) ** 2
        shaped = loop.shaped(fitted, "input", lambda f: np.full_like(np.asarray(f, float), at_reference))
        self.assertAlmostEqual(float(shaped(1e3)) / (loop.N ** 2 * at_reference), 1.0, places=3)

    def test_budget_shares(self):
        fitted = loop.Loop(*VALUES)
        flat = lambda level: (lambda f: np.full_like(np.asarray(f, float), level))  # noqa: E731
        results, total = loop.budget(fitted, {"a": ("output", flat(1e-15)), "b": ("output", flat(3e-15))})
        self.assertAlmostEqual(results["a"]["share"], 0.25, places=9)
        self.assertAlmostEqual(results["b"]["share"], 0.75, places=9)
        self.assertAlmostEqual(total["variance"], 4e-15 * (62.5e6 - 1e4), delta=4e-15 * 62.5e6 * 1e-3)


class BadInput(unittest.TestCase):
    def test_missing_or_non_finite_loop_value(self):
        for bad in (float("nan"), float("inf"), 0.0, -1.0, None):
            with self.assertRaises(loop.LoopError):
                loop.Loop(bad, *VALUES[1:])
            with self.assertRaises(loop.LoopError):
                loop.Loop(*VALUES[:4], bad)

    def test_non_finite_spectrum(self):
        with self.assertRaises(loop.LoopError):
            loop.spectrum([1e3, 1e4], [1e-12, float("nan")])
        with self.assertRaises(loop.LoopError):
            loop.spectrum([1e4, 1e3], [1e-12, 1e-12])
        with self.assertRaises(loop.LoopError):
            loop.spectrum([1e3], [1e-12])
        with self.assertRaises(loop.LoopError):
            loop.integrate(lambda f: np.full_like(f, float("nan")), 1e4, 1e6, 10)

    def test_bad_oscillator_coefficients(self):
        for white, flicker in ((float("nan"), 1.0), (1.0, -1.0), (0.0, 0.0)):
            with self.assertRaises(loop.LoopError):
                loop.power_law(white, flicker)

    def test_unknown_kind_and_empty_budget(self):
        fitted = loop.Loop(*VALUES)
        with self.assertRaises(loop.LoopError):
            fitted.transfer("reference", 1e6)
        with self.assertRaises(loop.LoopError):
            loop.budget(fitted, {})


if __name__ == "__main__":
    unittest.main()
