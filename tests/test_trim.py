import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import trim  # noqa: E402
from benchlib import measure  # noqa: E402

CODES = list(range(-63, 64))
PS = 1e-12


def shifts(steps_ps):
    """A table [point, code] of offset shifts, code x step at each point."""
    return np.array([[code * step * PS for code in CODES] for step in steps_ps])


class Figures(unittest.TestCase):
    def test_known_steps(self):
        result = trim.figures(CODES, shifts([1.0, 1.1, 0.9]))
        self.assertAlmostEqual(result["step"] / PS, 1.0, places=9)
        self.assertAlmostEqual(result["step_min"] / PS, 0.9, places=9)
        self.assertAlmostEqual(result["step_max"] / PS, 1.1, places=9)
        self.assertEqual(result["nonmonotonic"], 0)
        self.assertAlmostEqual(result["reach_up"] / PS, 63 * 0.9, places=9)
        self.assertAlmostEqual(result["reach_down"] / PS, 63 * 0.9, places=9)

    def test_each_way_apart(self):
        # the code's upper half steps by 1.2 ps and the lower by 0.8 ps
        table = np.array([[code * (1.2 if code > 0 else 0.8) * PS for code in CODES]])
        result = trim.figures(CODES, table)
        self.assertAlmostEqual(result["reach_up"] / PS, 75.6, places=9)
        self.assertAlmostEqual(result["reach_down"] / PS, 50.4, places=9)
        self.assertAlmostEqual(result["step"] / PS, 1.0, places=9)

    def test_worst_point_in_either_order(self):
        for order in ([0.9, 1.2], [1.2, 0.9]):
            result = trim.figures(CODES, shifts(order))
            self.assertAlmostEqual(result["reach_up"] / PS, 63 * 0.9, places=9)
            self.assertAlmostEqual(result["step_min"] / PS, 0.9, places=9)
            self.assertAlmostEqual(result["step_max"] / PS, 1.2, places=9)

    def test_falling_table_is_all_nonmonotonic(self):
        result = trim.figures(CODES, -shifts([1.0]))
        self.assertEqual(result["nonmonotonic"], 126)
        self.assertLess(result["reach_up"], 0)

    def test_nonmonotonic_codes(self):
        table = shifts([1.0, 1.0])
        # at the carry to 32 the first point falls back by half a step, and at code -5
        # the second point stands still
        table[0, CODES.index(32):] -= 1.5 * PS
        table[1, CODES.index(-5)] = table[1, CODES.index(-6)]
        result = trim.figures(CODES, table)
        self.assertEqual(result["nonmonotonic"], 2)
        self.assertAlmostEqual(result["step_min"] / PS, -0.5, places=9)

    def test_one_code_failing_at_two_points_counts_once(self):
        table = shifts([1.0, 1.0])
        table[:, CODES.index(10)] -= 2 * PS
        self.assertEqual(trim.figures(CODES, table)["nonmonotonic"], 1)

    def test_garbled_tables_fail(self):
        table = shifts([1.0])
        for codes, values in ((CODES[:-1], table[:, :-1][:, 1:]), (CODES, table[:, :-1]),
                              (list(range(-63, 64, 2)), table[:, ::2]), (CODES, table[0])):
            with self.assertRaises(measure.MeasureError):
                trim.figures(codes, values)
        table[0, 5] = np.nan
        with self.assertRaises(measure.MeasureError):
            trim.figures(CODES, table)


class Offsets(unittest.TestCase):
    def test_icp_over_8000_is_one_ps(self):
        shift = trim.offsets([[324e-6 / 8000]], np.array([[324e-6]]))
        self.assertAlmostEqual(shift[0, 0] / PS, 1.0, places=9)
        self.assertAlmostEqual(trim.offsets([-81e-9], [324e-6])[0] / PS, -2.0, places=9)

    def test_each_point_by_its_own_icp(self):
        shift = trim.offsets(np.array([[40e-9], [40e-9]]), np.array([[400e-6], [200e-6]]))
        np.testing.assert_allclose(shift[:, 0] / PS, [0.8, 1.6])

    def test_bad_currents_fail(self):
        for current, icp in (([40e-9], [0.0]), ([40e-9], [-3e-4]), ([np.nan], [3e-4]), ([], []),
                             (np.ones((3, 4)), np.ones((2, 1)))):
            with self.assertRaises(measure.MeasureError):
                trim.offsets(current, icp)


class MeanStep(unittest.TestCase):
    def test_span_over_steps(self):
        table = np.array([[-63.0, 0.0, 63.0], [-50.4, 0.0, 75.6]]) * PS
        self.assertAlmostEqual(trim.mean_step(table, 126) / PS, 1.0, places=9)
        self.assertAlmostEqual(trim.mean_step(table[::-1], 126) / PS, 1.0, places=9)

    def test_bad_table_fails(self):
        for table, steps in ((np.array([1.0, 2.0]), 1), (np.array([[np.nan, 1.0]]), 1), (np.ones((2, 2)), 0)):
            with self.assertRaises(measure.MeasureError):
                trim.mean_step(table, steps)


class PumpCurrent(unittest.TestCase):
    def test_up_current_at_each_point(self):
        vectors = {"v-sweep": np.array([0.4, 0.85, 1.3]), "i(vpump)": np.array([-326e-6, -324e-6, -319e-6])}
        np.testing.assert_allclose(trim.pump_current(vectors), [326e-6, 324e-6, 319e-6])

    def test_wrong_points_or_sign_fail(self):
        for vectors in ({"v-sweep": np.array([0.4, 0.85]), "i(vpump)": np.array([-1e-4, -1e-4])},
                        {"v-sweep": np.array([0.4, 0.9, 1.3]), "i(vpump)": -np.ones(3) * 1e-4},
                        {"v-sweep": np.array([0.4, 0.85, 1.3]), "i(vpump)": np.ones(3) * 1e-4},
                        {"v-sweep": np.array([0.4, 0.85, 1.3])}):
            with self.assertRaises(measure.MeasureError):
                trim.pump_current(vectors)


def dc_vectors(codes, vdd, unit=40e-9, signs=None):
    """Vectors of a dc sweep over codes: pins at the code's bits, trim current code x unit."""
    vectors = {"v-sweep": np.array(codes, float), "v(code)": np.array(codes, float)}
    levels = np.array([trim.expected_levels(code, None if signs is None else signs[row])
                       for row, code in enumerate(codes)], float)
    for column, pin in enumerate(trim.PINS):
        vectors[f"v({pin})"] = vdd * levels[:, column]
    for k in range(len(trim.POINTS)):
        # the ammeter's branch current is minus the current into vctrl
        vectors[f"i(vtrim{k})"] = -np.array(codes, float) * unit * (1 + 0.1 * k)
        vectors[f"i(vdd_trim{k})"] = -np.full(len(codes), 10e-6)
    return vectors


class Table(unittest.TestCase):
    def test_currents_by_point_and_code(self):
        codes = [-2, -1, 0, 1, 2]
        current, supply = trim.table(dc_vectors(codes, 1.8), codes, 1.8)
        self.assertEqual(current.shape, (3, 5))
        np.testing.assert_allclose(current[0], np.array(codes) * 40e-9)
        np.testing.assert_allclose(current[2], np.array(codes) * 48e-9)
        np.testing.assert_allclose(supply, 10e-6)

    def test_forced_sign_at_code_0(self):
        vectors = dc_vectors([0, 0], 1.8, signs=[0, 1])
        trim.table(vectors, [0, 0], 1.8, signs=[0, 1])
        with self.assertRaises(measure.MeasureError):
            trim.table(vectors, [0, 0], 1.8)

    def test_wrong_pins_codes_or_vectors_fail(self):
        codes = [31, 32]
        vectors = dc_vectors(codes, 1.8)
        vectors["v(trim_m5)"] = vectors["v(trim_m5)"][::-1].copy()
        with self.assertRaises(measure.MeasureError):
            trim.table(vectors, codes, 1.8)
        for broken in ({key: value for key, value in dc_vectors(codes, 1.8).items() if key != "i(vtrim1)"},
                       {key: value[:1] for key, value in dc_vectors(codes, 1.8).items()}):
            with self.assertRaises(measure.MeasureError):
                trim.table(broken, codes, 1.8)
        with self.assertRaises(measure.MeasureError):
            trim.table(dc_vectors(codes, 1.8), [30, 31], 1.8)
        vectors = dc_vectors(codes, 1.8)
        vectors["i(vtrim0)"][1] = np.nan
        with self.assertRaises(measure.MeasureError):
            trim.table(vectors, codes, 1.8)


class Windows(unittest.TestCase):
    def test_settled_means_and_charge(self):
        window = 1e-6
        t = np.linspace(0, 3 * window, 30001)
        levels = np.array([10e-9, 50e-9, 90e-9])
        current = levels[np.clip(((t - trim.EDGE_DELAY) // window).astype(int), 0, 2)]
        # 4 fC in a 20 ns pulse just after the second change, none after the first
        pulse = (t > 2 * window + 10e-9) & (t < 2 * window + 30e-9)
        current = current + np.where(pulse, 4e-15 / 20e-9, 0.0)
        means, charges = trim.windows(t, current, 3, window)
        np.testing.assert_allclose(means, levels, rtol=1e-9)
        self.assertAlmostEqual(charges[2] / 1e-15, 4.0, delta=0.01)
        self.assertAlmostEqual(charges[1] / 1e-15, 0.0, delta=0.01)

    def test_slow_settling_counts_as_charge(self):
        window = 1e-6
        t = np.linspace(0, 2 * window, 40001)
        tau = 20e-9
        after = np.clip(t - window - trim.EDGE_DELAY, 0, None)
        current = np.where(t < window + trim.EDGE_DELAY, 0.0, 40e-9 * (1 - np.exp(-after / tau)))
        means, charges = trim.windows(t, current, 2, window)
        self.assertAlmostEqual(means[1] / 40e-9, 1.0, places=6)
        # a first-order rise lags by step x tau
        self.assertAlmostEqual(charges[1] / (-40e-9 * tau), 1.0, places=2)

    def test_short_or_garbled_waveform_fails(self):
        t = np.linspace(0, 2e-6, 101)
        for args in ((t, np.zeros(101), 3), (t, np.zeros(100), 2), (t, np.full(101, np.nan), 2),
                     (t[::-1], np.zeros(101), 2)):
            with self.assertRaises(measure.MeasureError):
                trim.windows(*args)


class Settling(unittest.TestCase):
    def test_largest_difference_in_steps(self):
        transient = {-63: [-2.52e-6, -2.5e-6], 0: [0.0, 1e-9], 63: [2.5e-6, 2.52e-6]}
        checks = {-63: [-2.52e-6, -2.502e-6], 0: [0.0, 0.0], 63: [2.5e-6, 2.52e-6]}
        self.assertAlmostEqual(trim.settling_error(transient, checks, 40e-9), 0.05)
        checks[0] = [2e-9, 0.0]
        self.assertAlmostEqual(trim.settling_error(transient, checks, 40e-9), 0.05)
        checks[0] = [-4e-9, 0.0]
        self.assertAlmostEqual(trim.settling_error(transient, checks, 40e-9), 0.1)

    def test_missing_code_or_step_fails(self):
        with self.assertRaises(measure.MeasureError):
            trim.settling_error({0: [0.0]}, {5: [0.0]}, 40e-9)
        with self.assertRaises(measure.MeasureError):
            trim.settling_error({0: [0.0]}, {}, 40e-9)
        with self.assertRaises(measure.MeasureError):
            trim.settling_error({0: [0.0]}, {0: [0.0]}, -40e-9)


class Staircase(unittest.TestCase):
    def sequence_vectors(self, sequence, vdd=1.8, unit=40e-9):
        window = trim.WINDOW
        t = np.linspace(0, len(sequence) * window, len(sequence) * 200 + 1)
        index = np.minimum(((t - trim.EDGE_DELAY) // window).astype(int), len(sequence) - 1).clip(0)
        vectors = {"time": t}
        levels = np.array([trim.expected_levels(code, sign) for code, sign in sequence], float)
        for column, pin in enumerate(trim.PINS):
            vectors[f"v({pin})"] = vdd * levels[index, column]
        codes = np.array([code for code, _ in sequence], float)
        for k in range(len(trim.POINTS)):
            vectors[f"i(vtrim{k})"] = -codes[index] * unit
            vectors[f"i(vdd_trim{k})"] = -np.full(t.size, 10e-6)
        return vectors

    def test_codes_in_turn(self):
        sequence = [(0, 1), (-1, None), (0, None), (1, None), (2, None)]
        current, charge, supply = trim.staircase(self.sequence_vectors(sequence), 1.8, sequence)
        np.testing.assert_allclose(current[1], np.array([0, -1, 0, 1, 2]) * 40e-9, atol=1e-15)
        # the samples 5 ns apart draw each change as a ramp over one interval
        np.testing.assert_allclose(charge, 0.0, atol=0.2e-15)
        np.testing.assert_allclose(supply, 10e-6)

    def test_pins_off_their_code_fail(self):
        sequence = [(0, 1), (31, None), (32, None)]
        vectors = self.sequence_vectors(sequence)
        vectors["v(trim_m4)"] = 1.8 - vectors["v(trim_m4)"]
        with self.assertRaises(measure.MeasureError):
            trim.staircase(vectors, 1.8, sequence)
        vectors = self.sequence_vectors(sequence)
        del vectors["i(vdd_trim2)"]
        with self.assertRaises(measure.MeasureError):
            trim.staircase(vectors, 1.8, sequence)


class Sources(unittest.TestCase):
    def test_code_changes_at_each_window(self):
        points = [float(value) for value in trim.pwl([(0, 1), (-63, None), (-62, None)], 1e-6, 5e-9, 1e-10).split()]
        self.assertEqual(points, [0, 0, 1.005e-6, 0, 1.0051e-6, -63, 2.005e-6, -63, 2.0051e-6, -62])

    def test_zero_source_sets_the_sign_only_where_asked(self):
        points = [float(value) for value in trim.zero_source([(0, 1), (-63, None), (-62, None)], 1e-6, 5e-9, 1e-10).split()]
        self.assertEqual(points, [0, 1, 1.005e-6, 1, 1.0051e-6, 0])

    def test_levels_follow_the_code(self):
        self.assertEqual(trim.expected_levels(-5), [0, 1, 0, 1, 0, 0, 0])
        self.assertEqual(trim.expected_levels(32), [1, 0, 0, 0, 0, 0, 1])
        self.assertEqual(trim.expected_levels(0, 1), [1, 0, 0, 0, 0, 0, 0])


if __name__ == "__main__":
    unittest.main()
