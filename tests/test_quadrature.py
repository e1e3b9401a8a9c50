import math
import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from budget import quadrature  # noqa: E402

OMEGA = 2 * math.pi * 4e9
R = 400.0
# Q of 12 as R C omega, and 0.5% of L mismatch, so delta-omega is 0.25% of omega
C = 12 / (R * OMEGA)
DELTA = 0.0025 * OMEGA


class Formula(unittest.TestCase):
    def test_equal_currents(self):
        self.assertAlmostEqual(quadrature.error_deg(1e-3, 1e-3, R, C, DELTA), 1.719, places=3)

    def test_coupling_of_one_point_three(self):
        self.assertAlmostEqual(quadrature.error_deg(1e-3, 1.3e-3, R, C, DELTA), 1.017, places=3)

    def test_sign_follows_delta_omega(self):
        self.assertAlmostEqual(quadrature.error_deg(1e-3, 1e-3, R, C, -DELTA), -1.719, places=3)

    def test_radians(self):
        self.assertAlmostEqual(quadrature.error_rad(2e-3, 1e-3, R, C, DELTA), 4 * 0.03, places=9)

    def test_bad_inputs_fail(self):
        for arguments in ((1e-3, 0.0, R, C, DELTA), (1e-3, 1e-3, -R, C, DELTA), (-1e-3, 1e-3, R, C, DELTA),
                          (1e-3, 1e-3, R, float("nan"), DELTA), (1e-3, 1e-3, R, C, None)):
            with self.assertRaises(ValueError):
                quadrature.error_deg(*arguments)


class SeriesEstimate(unittest.TestCase):
    def test_known_answer(self):
        # 10 x 0.005 x cos(53 deg)^2 / 0.6 rad
        self.assertAlmostEqual(quadrature.series_error_deg(10, 0.005, 53, 0.6), 1.7293, places=3)
        self.assertAlmostEqual(quadrature.series_error_rad(10, 0.005, 53, 0.6), 0.030182, places=5)

    def test_sign_follows_delta_omega_and_s(self):
        self.assertAlmostEqual(quadrature.series_error_deg(10, -0.005, 53, 0.6), -1.7293, places=3)
        self.assertAlmostEqual(quadrature.series_error_deg(10, 0.005, 53, -0.6), -1.7293, places=3)

    def test_psi0_in_degrees(self):
        self.assertAlmostEqual(quadrature.series_error_deg(10, 0.005, 20, 0.6), 4.2161, places=3)
        self.assertAlmostEqual(quadrature.series_error_deg(10, 0.005, 0, 0.6), 4.7746, places=3)

    def test_bad_inputs_fail(self):
        for arguments in ((10, 0.005, 53, 0), (10, 0.005, 53, 0.0), (10, float("nan"), 53, 0.6),
                          (10, 0.005, float("inf"), 0.6), (float("inf"), 0.005, 53, 0.6), (0, 0.005, 53, 0.6),
                          (10, 0.005, 90, 0.6), (10, 0.005, 53, None), ("10", 0.005, 53, 0.6)):
            with self.assertRaises(ValueError):
                quadrature.series_error_deg(*arguments)


if __name__ == "__main__":
    unittest.main()
