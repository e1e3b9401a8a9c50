import contextlib
import io
import math
import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loop_design  # noqa: E402

KVCO = 125e6


class Analysis(unittest.TestCase):
    def test_crossover_at_the_peak(self):
        # c1/c2 = 13 puts the zero and pole a factor 14 apart: peak margin 60.07 deg at sqrt(wz wp)
        r, c1, c2 = 12.7e3, 19.5e-12, 1.5e-12
        wz = 1 / (r * c1)
        wp = (c1 + c2) / (r * c1 * c2)
        wc = math.sqrt(wz * wp)
        x = math.sqrt(1 + c1 / c2)
        icp = 32 * wc ** 2 * (c1 + c2) / (KVCO * x)
        self.assertAlmostEqual(loop_design.crossover(KVCO, icp, r, c1, c2) / (wc / 2 / math.pi), 1.0, places=4)
        expected = math.degrees(math.atan(x) - math.atan(1 / x))
        self.assertAlmostEqual(loop_design.phase_margin(KVCO, icp, r, c1, c2), expected, places=2)

    def test_bandwidth_above_crossover(self):
        values = (KVCO, 330e-6, 12.7e3, 19.5e-12, 1.5e-12)
        ratio = loop_design.bandwidth(*values) / loop_design.crossover(*values)
        self.assertGreater(ratio, 1.4)
        self.assertLess(ratio, 1.7)

    def test_gain_moves_bandwidth(self):
        low = loop_design.bandwidth(KVCO, 330e-6, 12.7e3, 19.5e-12, 1.5e-12)
        high = loop_design.bandwidth(2 * KVCO, 330e-6, 12.7e3, 19.5e-12, 1.5e-12)
        self.assertGreater(high / low, 1.5)
        self.assertLess(high / low, 2.2)

    def test_bad_inputs_fail(self):
        with self.assertRaises(loop_design.DesignError):
            loop_design.open_loop(1e6, KVCO, 0.0, 12.7e3, 19.5e-12, 1.5e-12)
        with self.assertRaises(loop_design.DesignError):
            loop_design.open_loop(1e6, KVCO, 330e-6, float("nan"), 19.5e-12, 1.5e-12)


class Design(unittest.TestCase):
    def test_plan_values(self):
        values = loop_design.design(KVCO, 0.8e-12, 12.7e3, 3.8e6)
        self.assertAlmostEqual(values["icp"] / 330e-6, 1.0, delta=0.03)
        self.assertAlmostEqual(values["c1"] / values["c2"], 13.0, places=6)
        self.assertAlmostEqual(values["c2_mim"], values["c2"] - 0.8e-12, places=18)
        loop = (KVCO, values["icp"], values["r"], values["c1"], values["c2"])
        self.assertAlmostEqual(loop_design.bandwidth(*loop) / 3.8e6, 1.0, places=3)

    def test_varactor_too_large_fails(self):
        with self.assertRaises(loop_design.DesignError):
            loop_design.design(KVCO, 5e-12, 12.7e3, 3.8e6)

    def test_command_needs_filter_values(self):
        # the parser's usage message is kept out of the test log
        message = io.StringIO()
        with self.assertRaises(SystemExit), contextlib.redirect_stderr(message):
            loop_design.main(["--kvco-mhz", "125", "--cvar-pf", "0.8", "--icp-ua", "330"])
        self.assertIn("--icp-ua needs --c1-pf and --c2-pf", message.getvalue())



class FastModePreset(unittest.TestCase):
    # tt: 133.4 MHz/V, 323.6 uA, 12.7 kohm, 19.48 pF, 0.70 pF MIM with 0.517 pF of
    # varactors and 18 fF of wire
    LOOP = (133.4e6, 323.6e-6, 12.7e3, 19.48e-12, 1.235e-12)

    def response(self, x0, cycles):
        matrix = loop_design.state_matrix(*self.LOOP)
        values, vectors = np.linalg.eig(matrix)
        step = (vectors @ np.diag(np.exp(values * 8e-9)) @ np.linalg.inv(vectors)).real
        errors, x = [], np.array(x0, float)
        for _ in range(cycles + 1):
            errors.append(x[0])
            x = step @ x
        return np.array(errors)

    def test_known_preset(self):
        # a late start wants both filter nodes low, by 9.34 mV for 50 ps here
        delta = loop_design.fast_mode_preset(*self.LOOP, 50e-12)
        self.assertAlmostEqual(delta, -9.34e-3, delta=0.05e-3)

    def test_scales_with_the_start_and_its_sign(self):
        delta = loop_design.fast_mode_preset(*self.LOOP, 50e-12)
        self.assertAlmostEqual(loop_design.fast_mode_preset(*self.LOOP, -25e-12), -delta / 2, places=9)

    def test_preset_removes_the_tail(self):
        delta = loop_design.fast_mode_preset(*self.LOOP, 50e-12)
        rest = self.response([50e-12, 0, 0], 40)
        fast = self.response([50e-12, delta, delta], 40)
        self.assertGreater(np.abs(rest[-8:]).max(), 7e-12)
        self.assertLess(np.abs(fast[-8:]).max(), 2e-12)
        # half the preset leaves about half the tail
        half = self.response([50e-12, delta / 2, delta / 2], 40)
        self.assertGreater(np.abs(half[-8:]).max(), 3e-12)

    def test_bad_values_fail(self):
        with self.assertRaises(loop_design.DesignError):
            loop_design.fast_mode_preset(0.0, 323.6e-6, 12.7e3, 19.48e-12, 1.235e-12, 50e-12)
        with self.assertRaises(loop_design.DesignError):
            loop_design.fast_mode_preset(133.4e6, 323.6e-6, float("nan"), 19.48e-12, 1.235e-12, 50e-12)


if __name__ == "__main__":
    unittest.main()
