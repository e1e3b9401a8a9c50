import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
from benchlib import measure, top  # noqa: E402

VDD = 1.8
FIRST = 11e-9


def waves(errors, vctrl_step=0.0, vco_hz=4.0e9, stop=None):
    """Reference edges every 8 ns from FIRST; divider edges later by errors[k]."""
    stop = stop or FIRST + len(errors) * 8e-9
    t = np.arange(0.0, stop, 1e-12)
    ref_edges = FIRST + 8e-9 * np.arange(len(errors))
    div_edges = ref_edges + np.asarray(errors)

    def square(edges):
        v = np.zeros_like(t)
        for edge in edges:
            v[(t >= edge) & (t < edge + 4e-9)] = VDD
        return v

    phase = 2 * np.pi * vco_hz * t
    vctrl = 0.8 + vctrl_step * np.clip((t - FIRST) / (stop - FIRST), 0, 1)
    return {"time": t, "v(ref_clk)": square(ref_edges), "v(div_clk)": square(div_edges),
            "v(vctrl)": vctrl, "v(xpll.ip)": 0.9 + 0.5 * np.sin(phase), "v(xpll.in)": 0.9 - 0.5 * np.sin(phase)}


class PhaseErrors(unittest.TestCase):
    def test_known_offsets_and_sign(self):
        errors = [8e-12, -5e-12, 3e-12, 0.0]
        _, found = top.phase_errors(waves(errors), VDD, FIRST)
        self.assertTrue(np.allclose(found, errors, atol=1.5e-12))

    def test_settled_error_takes_the_largest_of_the_last_cycles(self):
        errors = [50e-12, 30e-12, 10e-12, 6e-12, -9e-12, 2e-12, 1e-12]
        error, _ = loop.settled_error(waves(errors), VDD, FIRST, cycles=4)
        self.assertAlmostEqual(error, 9.0, delta=1.5)
        error, _ = loop.settled_error(waves(errors[:4] + [2e-12, -9e-12, 1e-12]), VDD, FIRST, cycles=4)
        self.assertAlmostEqual(error, 9.0, delta=1.5)

    def test_settled_error_takes_eight_cycles_by_default(self):
        errors = [50e-12, 20e-12, -12e-12] + [2e-12] * 7 + [1e-12]
        error, _ = loop.settled_error(waves(errors), VDD, FIRST)
        self.assertAlmostEqual(error, 2.0, delta=1.0)
        errors = [50e-12, 20e-12, -12e-12] + [2e-12] * 6 + [1e-12]
        error, _ = loop.settled_error(waves(errors), VDD, FIRST)
        self.assertAlmostEqual(error, 12.0, delta=1.5)

    def test_too_few_edges_fail(self):
        with self.assertRaises(measure.MeasureError):
            loop.settled_error(waves([5e-12, 5e-12]), VDD, FIRST)


class SettledCycle(unittest.TestCase):
    def test_last_excursion_counts(self):
        errors = [50e-12, 12e-12, 4e-12, -11e-12, 3e-12, 1e-12]
        self.assertEqual(loop.settled_cycle(errors), 4)
        self.assertEqual(loop.settled_cycle([-e for e in errors]), 4)
        self.assertEqual(loop.settled_cycle([4e-12, 2e-12]), 0)

    def test_never_settled_gives_the_run_length(self):
        self.assertEqual(loop.settled_cycle([50e-12, 30e-12, 20e-12]), 3)

    def test_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            loop.settled_cycle([])
        with self.assertRaises(measure.MeasureError):
            loop.settled_cycle([1e-12, float("nan")])


class LockPoint(unittest.TestCase):
    def curve(self, volts, f0=4.0e9, v0=0.9, k1=1.3e8, k2=-4e7):
        return [(v, f0 + k1 * (v - v0) + k2 * (v - v0) ** 2) for v in volts]

    def test_known_parabola(self):
        fit = loop.lock_point(self.curve((0.55, 0.75, 0.95, 1.15)))
        self.assertAlmostEqual(fit["vlock"], 0.9, places=6)
        self.assertAlmostEqual(fit["kvco"] / 1.3e8, 1.0, places=6)
        fit = loop.lock_point(self.curve((1.15, 0.55, 0.95, 0.75)))
        self.assertAlmostEqual(fit["vlock"], 0.9, places=6)

    def test_falling_curve(self):
        fit = loop.lock_point(self.curve((0.55, 0.75, 0.95, 1.15), k1=-1.3e8, k2=0.0))
        self.assertAlmostEqual(fit["vlock"], 0.9, places=6)
        self.assertAlmostEqual(fit["kvco"] / -1.3e8, 1.0, places=6)

    def test_out_of_reach_or_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            loop.lock_point(self.curve((0.55, 0.75, 0.95, 1.15), f0=4.5e9))
        with self.assertRaises(measure.MeasureError):
            loop.lock_point(self.curve((0.55, 0.75)))
        with self.assertRaises(measure.MeasureError):
            loop.lock_point([(0.55, 4e9), (0.75, float("nan")), (0.95, 4.1e9)])

    def test_through_a_checked_point(self):
        fit = loop.lock_point(self.curve((0.55, 0.75, 0.95, 1.15)))
        # 1.3 MHz above the curve at 0.9 V moves the lock point 10 mV down
        moved = loop.through(fit, 0.9, 4.0013e9)
        self.assertAlmostEqual(moved["vlock"], 0.89, delta=2e-4)
        moved = loop.through(fit, 0.9, 3.9987e9)
        self.assertAlmostEqual(moved["vlock"], 0.91, delta=2e-4)
        self.assertAlmostEqual(fit["vlock"], 0.9, places=6)

    def test_shifted_curve_meets_target_at_the_new_point(self):
        fit = loop.lock_point(self.curve((0.55, 0.75, 0.95, 1.15)))
        moved = loop.shifted(fit, 0.88)
        f = moved["f0"] + moved["k1"] * (0.88 - moved["v0"]) + moved["k2"] * (0.88 - moved["v0"]) ** 2
        self.assertAlmostEqual(f / 4.0e9, 1.0, places=9)
        self.assertAlmostEqual(moved["v0"], fit["v0"] - 0.02, places=9)


class CpuTime(unittest.TestCase):
    def test_last_report_read(self):
        log = "No. of Data Rows : 10\nTotal analysis time (seconds) = 12.5\n\nTotal analysis time (seconds) = 1834.25\n"
        self.assertAlmostEqual(top.analysis_seconds(log), 1834.25)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            top.analysis_seconds("No. of Data Rows : 10\n")
        with self.assertRaises(measure.MeasureError):
            top.analysis_seconds("Total analysis time (seconds) = abc\n")
        with self.assertRaises(measure.MeasureError):
            top.analysis_seconds("Total analysis time (seconds) = 0\n")


class Drift(unittest.TestCase):
    def chirp(self, early_hz, late_hz, vctrl_late=0.9):
        t = np.arange(0.0, 40e-9, 1e-12)
        frequency = np.where(t < 20e-9, early_hz, late_hz)
        phase = 2 * np.pi * np.cumsum(frequency) * 1e-12
        vctrl = np.where(t < 20e-9, 0.9, vctrl_late)
        return {"time": t, "v(xpll.ip)": 0.9 + 0.5 * np.sin(phase), "v(xpll.in)": 0.9 - 0.5 * np.sin(phase),
                "v(vctrl)": vctrl}

    def test_known_drift_and_sign(self):
        rising = top.settling_drift(self.chirp(3.9995e9, 4.0e9), 1.3e8, (7.5e-9, 12.5e-9), (30e-9, 40e-9))
        self.assertAlmostEqual(rising / 0.5e6, 1.0, delta=0.05)
        falling = top.settling_drift(self.chirp(4.0e9, 3.9995e9), 1.3e8, (7.5e-9, 12.5e-9), (30e-9, 40e-9))
        self.assertAlmostEqual(falling / -0.5e6, 1.0, delta=0.05)

    def test_vctrl_movement_taken_out(self):
        # 1.3 MHz of the rise comes from 10 mV more vctrl
        drift = top.settling_drift(self.chirp(3.9995e9, 4.0013e9, 0.91), 1.3e8, (7.5e-9, 12.5e-9), (30e-9, 40e-9))
        self.assertAlmostEqual(drift / 0.5e6, 1.0, delta=0.05)

    def test_short_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            top.settling_drift(self.chirp(4e9, 4e9), 1.3e8, (7.5e-9, 12.5e-9), (40e-9, 50e-9))


class Hold(unittest.TestCase):
    def test_count_error_and_sign(self):
        errors = [8e-12] + [4e-12] * 10
        figures = loop.hold_figures(waves(errors, vctrl_step=0.01), VDD, FIRST, 1.3e8)
        self.assertEqual(figures["hold_vco_cycles"], 320)
        self.assertAlmostEqual(figures["hold_error_ps"], 8.0, delta=1.5)
        self.assertEqual(figures["correction_sign"], 1)

    def test_wrong_sign(self):
        errors = [8e-12] + [4e-12] * 10
        figures = loop.hold_figures(waves(errors, vctrl_step=-0.01), VDD, FIRST, 1.3e8)
        self.assertEqual(figures["correction_sign"], -1)
        errors = [-8e-12] + [-4e-12] * 10
        figures = loop.hold_figures(waves(errors, vctrl_step=-0.01), VDD, FIRST, 1.3e8)
        self.assertEqual(figures["correction_sign"], 1)

    def test_off_frequency_count(self):
        errors = [0.0] * 11
        figures = loop.hold_figures(waves(errors, vco_hz=4.02e9), VDD, FIRST, 1.3e8)
        self.assertEqual(figures["hold_vco_cycles"], 322)

    def test_short_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            loop.hold_figures(waves([0.0] * 5), VDD, FIRST, 1.3e8)


class Divider(unittest.TestCase):
    def test_first_edge_after_release(self):
        w = waves([0.0] * 3)
        self.assertAlmostEqual(top.first_divided_edge(w, VDD), FIRST, delta=2e-12)

    def test_no_edge_fails(self):
        w = waves([0.0] * 3)
        w["v(div_clk)"] = np.zeros_like(w["time"])
        with self.assertRaises(measure.MeasureError):
            top.first_divided_edge(w, VDD)



class PumpNodes(unittest.TestCase):
    LOG = """Circuit: caiq pump operating point
xpump.dummy = 8.976714e-01
xpump.holdb = 1.800000e+00
xpump.nd = 6.729915e-01
xpump.out = 8.988000e-01
xpump.rm = 8.961017e-01
xpump.xhb.a_27_47# = 1.2e+00
vctrl = 8.988000e-01
"""

    def test_known_nodes_in_the_top(self):
        nodes = top.pump_nodes(self.LOG)
        self.assertAlmostEqual(nodes["xpll.xpump.rm"], 0.8961017)
        self.assertAlmostEqual(nodes["xpll.xpump.nd"], 0.6729915)
        self.assertEqual(set(nodes), {"xpll.xpump.dummy", "xpll.xpump.nd", "xpll.xpump.out", "xpll.xpump.rm"})

    def test_control_nets_left_free(self):
        self.assertNotIn("xpll.xpump.holdb", top.pump_nodes(self.LOG))

    def test_missing_node_fails(self):
        with self.assertRaises(measure.MeasureError):
            top.pump_nodes(self.LOG.replace("xpump.nd = 6.729915e-01\n", ""))

    def test_garbled_value_fails(self):
        with self.assertRaises(measure.MeasureError):
            top.pump_nodes(self.LOG.replace("6.729915e-01", "6.72x9e-01"))

    def test_empty_log_fails(self):
        with self.assertRaises(measure.MeasureError):
            top.pump_nodes("")


class FirstDivided(unittest.TestCase):
    def waves(self, edges):
        t = np.linspace(0, 10e-9, 10001)
        v = np.zeros_like(t)
        for rise in edges:
            v = np.where((t >= rise) & (t < rise + 2e-9), 1.8, v)
        return {"time": t, "v(div_clk)": v}

    def test_known_edge_after_the_reset(self):
        edge = loop.first_divided(self.waves([2.0e-9, 5.2e-9]), 1.8, 4e-9)
        self.assertAlmostEqual(edge, 5.2e-9, delta=2e-12)

    def test_earlier_edge_is_not_taken(self):
        edge = loop.first_divided(self.waves([5.2e-9, 7.5e-9]), 1.8, 6e-9)
        self.assertAlmostEqual(edge, 7.5e-9, delta=2e-12)

    def test_no_edge_fails(self):
        with self.assertRaises(measure.MeasureError):
            loop.first_divided(self.waves([2.0e-9]), 1.8, 4e-9)


if __name__ == "__main__":
    unittest.main()
