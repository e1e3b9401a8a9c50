import math
import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
from benchlib import measure, sim  # noqa: E402

PF = 1e-12
NS = 1e-9
POINTS = model.CONTROL_POINTS


def filter_admittance(r, c1, c2, frequency):
    s = 2j * math.pi * np.asarray(frequency, float)
    return s * c2 + s * c1 / (1 + s * r * c1)


class FilterValues(unittest.TestCase):
    def test_known_filter(self):
        frequency = [1e3, 1e8]
        r, c1, c2 = model.filter_values(frequency, filter_admittance(12.7e3, 19.5 * PF, 0.7 * PF, frequency))
        self.assertAlmostEqual(r / 12.7e3, 1, places=3)
        self.assertAlmostEqual(c1 / (19.5 * PF), 1, places=3)
        self.assertAlmostEqual(c2 / (0.7 * PF), 1, places=3)

    def test_doubled_resistor_and_order(self):
        frequency = [1e8, 1e3]
        r, c1, c2 = model.filter_values(frequency, filter_admittance(25.4e3, 19.5 * PF, 0.7 * PF, frequency))
        self.assertAlmostEqual(r / 25.4e3, 1, places=3)
        self.assertAlmostEqual(c2 / (0.7 * PF), 1, places=2)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.filter_values([1e3], [1j])
        with self.assertRaises(measure.MeasureError):
            model.filter_values([1e3, 1e8], [np.nan, 1j])
        # a conductance where a capacitor should be
        with self.assertRaises(measure.MeasureError):
            model.filter_values([1e3, 1e8], [1e-3 + 0j, 1e-3 + 0j])


class Tank(unittest.TestCase):
    bank = np.linspace(0.0, 1.2 * PF, 16)
    varactor = np.linspace(0.5 * PF, 0.3 * PF, len(POINTS))

    def runs(self, fixed, scale):
        table = model.tuning_table(self.bank, self.varactor, fixed, scale)
        return [(8, POINTS[1], table[8][1]), (8, POINTS[5], table[8][5])], table

    def test_known_tank(self):
        samples, _ = self.runs(0.9 * PF, 1.3)
        fixed, scale = model.calibrate_tank(self.bank, self.varactor, POINTS, samples)
        self.assertAlmostEqual(fixed / (0.9 * PF), 1, places=6)
        self.assertAlmostEqual(scale, 1.3, places=6)

    def test_double_scale_is_seen(self):
        samples, _ = self.runs(0.9 * PF, 2.6)
        self.assertAlmostEqual(model.calibrate_tank(self.bank, self.varactor, POINTS, samples)[1], 2.6, places=6)

    def test_frequency_rises_with_vctrl_and_falls_with_code(self):
        _, table = self.runs(0.9 * PF, 1.3)
        self.assertTrue(np.all(np.diff(table, axis=1) > 0))
        self.assertTrue(np.all(np.diff(table, axis=0) < 0))

    def test_one_run_or_a_bad_run_fails(self):
        samples, _ = self.runs(0.9 * PF, 1.3)
        with self.assertRaises(measure.MeasureError):
            model.calibrate_tank(self.bank, self.varactor, POINTS, samples[:1])
        with self.assertRaises(measure.MeasureError):
            model.calibrate_tank(self.bank, self.varactor, POINTS, [samples[0], (8, POINTS[5], 0.0)])
        # runs at one vctrl cannot separate the varactor
        with self.assertRaises(measure.MeasureError):
            model.calibrate_tank(self.bank, self.varactor, POINTS, [samples[0], samples[0]])


class LockPoint(unittest.TestCase):
    def test_known_point(self):
        frequencies = 3.9e9 + 125e6 * (np.array(POINTS) - 0.4)
        vlock, gain = model.lock_point(POINTS, frequencies)
        self.assertAlmostEqual(vlock, 0.4 + 0.1e9 / 125e6, places=6)
        self.assertAlmostEqual(gain, 125e6, places=0)

    def test_fall_at_the_top_is_allowed(self):
        frequencies = 3.95e9 + 125e6 * (np.array(POINTS) - 0.4)
        frequencies[-1] = frequencies[-2] - 2e6
        self.assertAlmostEqual(model.lock_point(POINTS, frequencies)[0], 0.4 + 0.05e9 / 125e6, places=6)

    def test_falling_or_short_curve_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.lock_point(POINTS, 4.1e9 - 125e6 * np.array(POINTS))
        with self.assertRaises(measure.MeasureError):
            model.lock_point(POINTS[:1], [4.0e9])
        with self.assertRaises(measure.MeasureError):
            model.lock_point(POINTS, 4.2e9 + 125e6 * np.array(POINTS))

    def test_search_band_counts_whole_edges(self):
        # 0.04% above the target is the target's own count
        table = np.array([[4.0017e9 + 50e6 * (3 - code)] * len(POINTS) for code in range(16)])
        self.assertEqual(model.search_band(table, 0.67), 3)
        table = np.array([[4.02e9 + 50e6 * (3 - code)] * len(POINTS) for code in range(16)])
        self.assertEqual(model.search_band(table, 0.67), 4)

    def test_final_band(self):
        bands = [(1e-6, 7), (2e-6, 3), (3e-6, 5)]
        self.assertEqual(model.final_band(bands, 2.5e-6), 3)
        self.assertEqual(model.final_band(bands, 9e-6), 5)
        with self.assertRaises(measure.MeasureError):
            model.final_band(bands, 0.5e-6)


class Pump(unittest.TestCase):
    def test_signs(self):
        up, dn = model.pump_rows(POINTS, [-330e-6] * 7, [320e-6] * 7)
        self.assertAlmostEqual(up[0], 330e-6)
        self.assertAlmostEqual(dn[0], 320e-6)

    def test_swapped_or_missing_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.pump_rows(POINTS, [330e-6] * 7, [320e-6] * 7)
        with self.assertRaises(measure.MeasureError):
            model.pump_rows(POINTS, [-330e-6] * 6, [320e-6] * 7)

    def test_tie(self):
        points = np.array(POINTS)
        self.assertAlmostEqual(model.tie_resistance(points, (points - 0.906) / 8.5e3), 8.5e3)
        self.assertAlmostEqual(model.tie_resistance(points, (points - 0.906) / 17e3), 17e3)

    def test_tie_the_wrong_way_fails(self):
        points = np.array(POINTS)
        with self.assertRaises(measure.MeasureError):
            model.tie_resistance(points, -(points - 0.906) / 8.5e3)
        with self.assertRaises(measure.MeasureError):
            model.tie_resistance(points, np.full(7, np.nan))


class Transients(unittest.TestCase):
    def test_bias_rise(self):
        t = np.linspace(0, 1e-6, 1001)
        v = 0.8 * np.clip((t - 100 * NS) / (200 * NS), 0, 1)
        self.assertAlmostEqual(model.rise_time(t, v, 50 * NS) / NS, 50 + 180, places=3)

    def test_dead_bias_fails(self):
        t = np.linspace(0, 1e-6, 1001)
        with self.assertRaises(measure.MeasureError):
            model.rise_time(t, np.zeros_like(t), 50 * NS)
        with self.assertRaises(measure.MeasureError):
            model.rise_time(t[:2], t[:2], 50 * NS)

    def test_pulse(self):
        t = np.linspace(0, 40 * NS, 40001)
        up = np.where((t % (8 * NS) > 2 * NS) & (t % (8 * NS) < 2.45 * NS), 1.8, 0.0)
        dn = np.where((t % (8 * NS) > 2 * NS) & (t % (8 * NS) < 2.55 * NS), 1.8, 0.0)
        self.assertAlmostEqual(model.in_lock_pulse(t, up, dn, 1.8) / NS, 0.5, places=2)

    def test_no_pulse_fails(self):
        t = np.linspace(0, 40 * NS, 4001)
        with self.assertRaises(measure.MeasureError):
            model.in_lock_pulse(t, np.zeros_like(t), np.zeros_like(t), 1.8)


def log(cases, pairs, bands=(), modulation=()):
    lines = []
    for name, (start, stop) in cases.items():
        lines.append(f"case {name} {start:.15e}")
        lines.append(f"end {name} {stop:.15e}")
    lines += [f"pair {ref:.15e} {div:.15e}" for ref, div in pairs]
    lines += [f"band {time:.6e} {code}" for time, code in bands]
    lines += [f"pm {hz:.9e} {time:.15e}" for hz, time in modulation]
    return "\n".join(lines)


def decaying_pairs(start, error, tau, count=200):
    """Pairs whose error decays from error with time constant tau (s)."""
    refs = start + model.T_REF * np.arange(1, count + 1)
    return [(ref, ref + error * math.exp(-(ref - start) / tau)) for ref in refs]


class Settling(unittest.TestCase):
    def test_known_settling(self):
        pairs = decaying_pairs(0.0, 100e-12, 200 * NS)
        stop = pairs[-1][0] + 1 * NS
        time = model.settle_time(pairs, 0.0, stop)
        # 100 ps decays to 10 ps after tau ln 10, rounded up to the next pair
        self.assertGreater(time, 200 * NS * math.log(10))
        self.assertLess(time, 200 * NS * math.log(10) + 9 * NS)

    def test_sign_of_the_error_does_not_matter(self):
        late = model.settle_time(decaying_pairs(0.0, 100e-12, 200 * NS), 0.0, 2e-6)
        early = model.settle_time(decaying_pairs(0.0, -100e-12, 200 * NS), 0.0, 2e-6)
        self.assertAlmostEqual(late, early)

    def test_unsettled_or_empty_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.settle_time(decaying_pairs(0.0, 100e-12, 2e-6), 0.0, 2e-6)
        with self.assertRaises(measure.MeasureError):
            model.settle_time([], 0.0, 1e-6)

    def test_worst_relock_in_both_orders(self):
        for first, second in ((100 * NS, 300 * NS), (300 * NS, 100 * NS)):
            pairs = decaying_pairs(0.0, 100e-12, first) + decaying_pairs(10e-6, 100e-12, second)
            cases = {"wake_0": (0.0, 2e-6), "wake_1": (10e-6, 12e-6)}
            worst = model.worst_relock(cases, pairs, "wake")
            self.assertAlmostEqual(worst, model.settle_time(pairs, 10e-6 if second > first else 0.0,
                                                            12e-6 if second > first else 2e-6))
            self.assertGreater(worst, 300 * NS * math.log(10))

    def test_band_changes(self):
        bands = [(1e-6, 7), (5e-6, 8), (9e-6, 9)]
        self.assertEqual(model.band_changes(bands, 4e-6, 10e-6), 2)
        self.assertEqual(model.band_changes(bands, 10e-6, 12e-6), 0)


class Log(unittest.TestCase):
    def test_round_trip(self):
        pairs = decaying_pairs(0.0, 50e-12, 100 * NS, 10)
        cases, parsed, bands, modulation = model.parse_log(
            log({"cold_nominal": (0.0, 1e-6)}, pairs, [(2e-7, 8)], [(3e6, 1e-6)]))
        self.assertEqual(cases["cold_nominal"], [0.0, 1e-6])
        self.assertEqual(parsed.shape, (10, 2))
        self.assertAlmostEqual(parsed[0, 1] - parsed[0, 0], pairs[0][1] - pairs[0][0], places=15)
        self.assertEqual(bands, [(2e-7, 8)])
        self.assertEqual(modulation, [(3e6, 1e-6)])

    def test_garbled_or_unfinished_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.parse_log("case cold 0\npair 1e-9 x\nend cold 1e-6")
        with self.assertRaises(measure.MeasureError):
            model.parse_log("case cold 0\npair 1e-9 1e-9")
        with self.assertRaises(measure.MeasureError):
            model.parse_log("")


class Modulation(unittest.TestCase):
    def pairs(self, frequency, gain, lag=0.0, count=300):
        k = np.arange(count)
        refs = 1e-6 + k * model.T_REF + 20e-12 * np.sin(2 * math.pi * frequency * k * model.T_REF)
        divs = (1e-6 + k * model.T_REF + 3e-12
                + gain * 20e-12 * np.sin(2 * math.pi * frequency * k * model.T_REF - lag))
        return np.column_stack([refs, divs])

    def test_known_gain(self):
        for gain in (0.5, 1.0):
            measured = model.modulation_gain(self.pairs(4e6, gain, lag=0.7), 0.0, 4e6)
            self.assertAlmostEqual(measured, gain, places=3)

    def test_too_few_pairs_or_no_modulation_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.modulation_gain(self.pairs(4e6, 1.0, count=100), 0.0, 4e6)
        flat = self.pairs(4e6, 1.0)
        flat[:, 0] = 1e-6 + np.arange(flat.shape[0]) * model.T_REF
        with self.assertRaises(measure.MeasureError):
            model.modulation_gain(flat, 0.0, 4e6)

    def test_bandwidth(self):
        level = 1 / math.sqrt(2)
        hz = model.bandwidth_from_gains([2e6, 4e6], [1.0, level ** 2])
        # linear in gain between the points, logarithmic in frequency
        self.assertAlmostEqual(hz / (2e6 * 2 ** ((1 - level) / (1 - level ** 2))), 1, places=6)
        # order of the points does not matter
        self.assertAlmostEqual(model.bandwidth_from_gains([4e6, 2e6], [level ** 2, 1.0]), hz)

    def test_no_crossing_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.bandwidth_from_gains([2e6, 4e6], [1.0, 0.9])
        with self.assertRaises(measure.MeasureError):
            model.bandwidth_from_gains([2e6], [1.0])


class Capacitances(unittest.TestCase):
    def text(self, scale=1.0):
        lines = [f"cbank{code} = {(1.3 - 0.08 * code) * PF * scale:.6e}" for code in range(16)]
        lines += [f"chalf{k} = {0.5 * PF:.6e}" for k in range(len(model.GATE_BIAS))]
        return "\n".join(lines)

    def test_read(self):
        bank, half = model.tank_capacitances(self.text())
        self.assertAlmostEqual(bank[0] / PF, 1.3)
        self.assertAlmostEqual(bank[15] / PF, 0.1, places=6)
        self.assertAlmostEqual(half[3] / PF, 0.5)

    def test_missing_or_negative_fails(self):
        with self.assertRaises(sim.SimError):
            model.tank_capacitances(self.text().replace("chalf3 ", "chalfx "))
        with self.assertRaises(measure.MeasureError):
            model.tank_capacitances(self.text(scale=-1.0))


class Swing(unittest.TestCase):
    bias = np.linspace(-1.5, 1.5, 301)

    def test_flat_capacitance_is_kept(self):
        half = np.full(self.bias.size, 0.4 * PF)
        for weighted in (True, False):
            average = model.swing_average(self.bias, half, 0.95, 0.5, POINTS, weighted)
            self.assertTrue(np.allclose(average, 0.4 * PF))

    def test_linear_capacitance_averages_to_its_centre(self):
        half = (0.4 + 0.2 * self.bias) * PF
        average = model.swing_average(self.bias, half, 0.95, 0.5, [0.85], weighted=True)
        self.assertAlmostEqual(average[0] / PF, 0.4 + 0.2 * 0.1, places=6)

    def test_weight_follows_the_fundamental(self):
        # a capacitance only at the swing's peaks counts for more in the tank than on vctrl
        half = np.where(np.abs(self.bias - 0.1) > 0.45, 1.0, 0.0) * PF
        tank = model.swing_average(self.bias, half, 0.95, 0.5, [0.85], weighted=True)[0]
        load = model.swing_average(self.bias, half, 0.95, 0.5, [0.85], weighted=False)[0]
        self.assertLess(tank, load)

    def test_step_moves_with_vctrl(self):
        half = np.where(self.bias > 0.0, 1.0, 0.2) * PF
        low, high = model.swing_average(self.bias, half, 0.95, 0.3, [0.4, 1.3], weighted=True)
        self.assertGreater(low, high)

    def test_out_of_table_or_garbled_fails(self):
        half = np.full(self.bias.size, 0.4 * PF)
        with self.assertRaises(measure.MeasureError):
            model.swing_average(self.bias, half, 0.95, 2.0, POINTS, True)
        half[5] = np.nan
        with self.assertRaises(measure.MeasureError):
            model.swing_average(self.bias, half, 0.95, 0.5, POINTS, True)


if __name__ == "__main__":
    unittest.main()
