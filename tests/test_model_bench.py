import math
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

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

    def test_search_ends_over_counter_phases(self):
        # band 3 at 0.2% above the target counts 256 or 257, so 4 can end it too
        table = np.array([[4.008e9 + 50e6 * (3 - code)] * len(POINTS) for code in range(16)])
        self.assertEqual(model.search_ends(table, 0.67), [3, 4])
        self.assertEqual(model.search_band(table, 0.67), 3)
        # 0.5% above is always one count high, and 0.1% below never is
        table = np.array([[4.02e9 + 50e6 * (3 - code)] * len(POINTS) for code in range(16)])
        self.assertEqual(model.search_ends(table, 0.67), [4])
        table = np.array([[3.996e9 + 50e6 * (3 - code)] * len(POINTS) for code in range(16)])
        self.assertEqual(model.search_ends(table, 0.67), [3])
        # every band above the target ends on the last
        self.assertEqual(model.search_ends(table + 1e9, 0.67), [15])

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


def square(t, edges, width, vdd=1.8, rise=50e-12):
    """A clock rising at each edge (linear ramps of rise) and falling width later."""
    v = np.zeros_like(t)
    for edge in edges:
        v += np.clip((t - edge) / rise + 0.5, 0, 1) - np.clip((t - edge - width) / rise + 0.5, 0, 1)
    return vdd * v


class Landing(unittest.TestCase):
    t = np.linspace(0, 30 * NS, 30001)

    def waves(self, release, first_div):
        refs = release + model.T_REF * np.arange(-1, 3)
        divs = first_div + model.T_REF * np.arange(-1, 3)
        return square(self.t, refs, model.T_REF / 2), square(self.t, divs, 2 * NS)

    def test_known_landing(self):
        ref, div = self.waves(5 * NS, 5 * NS + 1.2 * NS)
        self.assertAlmostEqual(model.landing_error(self.t, ref, div, 5 * NS, 1.8), 1.2 * NS, delta=2e-12)

    def test_early_edge_keeps_its_sign(self):
        ref, div = self.waves(5 * NS, 5 * NS - 0.4 * NS)
        self.assertAlmostEqual(model.landing_error(self.t, ref, div, 5 * NS, 1.8), -0.4 * NS, delta=2e-12)

    def test_edge_before_the_clear_is_not_compared(self):
        # a divided edge 1 ns after the release is still inside the clear
        ref = square(self.t, 5 * NS + model.T_REF * np.arange(3), model.T_REF / 2)
        div = square(self.t, [6 * NS, 14.5 * NS], 2 * NS)
        self.assertAlmostEqual(model.landing_error(self.t, ref, div, 5 * NS, 1.8), 1.5 * NS, delta=2e-12)

    def test_missing_edges_fail(self):
        ref, _ = self.waves(5 * NS, 6 * NS)
        with self.assertRaises(measure.MeasureError):
            model.landing_error(self.t, ref, np.zeros_like(self.t), 5 * NS, 1.8)
        with self.assertRaises(measure.MeasureError):
            model.landing_error(self.t, np.zeros_like(self.t), ref, 5 * NS, 1.8)


class DividerRelease(unittest.TestCase):
    def landings(self, divider, phases, hz=model.F_TARGET):
        """The model divider's landing for releases at phases (fractions of its retime period)."""
        retime = divider["div_retime_cycles"]
        wait = (1 - np.asarray(phases)) % 1 * retime / hz
        return wait + divider["div_first_cycles"] / hz + divider["div_delay"] - model.T_REF

    def test_sawtooth_ends_on_the_worst(self):
        measured = 0.16 * NS - 0.03 * NS * np.arange(8)
        divider = model.divider_release(measured)
        self.assertEqual(divider["div_retime_cycles"], 1)
        self.assertEqual(divider["div_first_cycles"], 31)
        self.assertGreaterEqual(divider["div_delay"], 0)
        self.assertLess(divider["div_delay"], 1 / model.F_TARGET)
        landing = self.landings(divider, np.linspace(0.001, 0.999, 50))
        self.assertAlmostEqual(landing.max(), 0.16 * NS, delta=10e-12)
        self.assertAlmostEqual(landing.min(), -0.09 * NS, delta=10e-12)

    def test_early_worst_in_either_order(self):
        measured = -0.2 * NS + 0.025 * NS * np.arange(8)
        for order in (measured, measured[::-1]):
            divider = model.divider_release(order)
            landing = self.landings(divider, np.linspace(0.001, 0.999, 50))
            self.assertAlmostEqual(landing.min(), -0.2 * NS, delta=10e-12)
            self.assertAlmostEqual(landing.max(), 0.05 * NS, delta=10e-12)

    def test_spread_beyond_the_period_or_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.divider_release([0.0, 0.3 * NS])
        with self.assertRaises(measure.MeasureError):
            model.divider_release([1 * NS])
        with self.assertRaises(measure.MeasureError):
            model.divider_release([1 * NS, math.nan])


class Start(unittest.TestCase):
    def run_case(self, start, hz=4e9, stop=60 * NS, wrong_until=None):
        t = np.arange(0, stop, 1 / (50 * hz))
        envelope = np.clip((t - start) / (2 * NS), 0, 1)
        tank = envelope * np.sin(2 * math.pi * hz * t)
        cycles = np.floor(np.maximum(t - start, 0) * hz)
        div4 = ((cycles // 8) % 2).astype(float) * 1.8 * (t > start)
        if wrong_until is not None:
            # a divider that counts by 12 before it pulls in
            early = t < wrong_until
            div4[early] = ((cycles[early] // 6) % 2) * 1.8
        return t, tank, -tank, div4

    def test_known_start(self):
        t, plus, minus, div4 = self.run_case(20 * NS)
        time = model.start_time(t, plus, minus, div4, 1 * NS, 1.8)
        self.assertGreater(time, 19 * NS)
        self.assertLess(time, 19 * NS + 4.5 * NS)

    def test_wrong_division_is_not_counted(self):
        t, plus, minus, div4 = self.run_case(10 * NS, wrong_until=30 * NS)
        self.assertGreater(model.start_time(t, plus, minus, div4, 1 * NS, 1.8), 29 * NS)

    def test_no_start_or_garbled_fails(self):
        t, plus, minus, div4 = self.run_case(58 * NS)
        with self.assertRaises(measure.MeasureError):
            model.start_time(t, plus, minus, div4, 1 * NS, 1.8)
        t, plus, minus, div4 = self.run_case(10 * NS)
        div4[100] = math.nan
        with self.assertRaises(measure.MeasureError):
            model.start_time(t, plus, minus, div4, 1 * NS, 1.8)


class SwitchingCharge(unittest.TestCase):
    up = np.full(len(POINTS), 330e-6)
    dn = np.full(len(POINTS), 320e-6)

    def model_offset(self, charge, v):
        """The model pump's static offset (caiq_pump's static_offset, no leakage)."""
        up, dn = np.interp(v, POINTS, self.up), np.interp(v, POINTS, self.dn)
        total = (up - dn) * 0.45e-9 + charge
        return -total / dn if total > 0 else -total / up

    def test_model_settles_at_the_transistor_offset(self):
        for error in (-14.5e-12, 6e-12, 0.0):
            charge = model.switching_charge(error, 0.7, self.up, self.dn, 0.45e-9)
            self.assertAlmostEqual(self.model_offset(charge, 0.7), error, delta=1e-15)

    def test_sign(self):
        # a late divided edge needs charge out of vctrl
        self.assertLess(model.switching_charge(10e-12, 0.7, self.dn, self.dn, 0.45e-9), 0)
        self.assertGreater(model.switching_charge(-10e-12, 0.7, self.dn, self.dn, 0.45e-9), 0)


class Sweep(unittest.TestCase):
    def table(self):
        bands = np.arange(16)[:, None]
        return 4.3e9 * (1 - 0.012 * bands) * (1 + 0.035 * (np.asarray(POINTS)[None, :] - 0.85) / 0.9)

    def test_targets_span_one_band_step(self):
        targets = model.sweep_targets(self.table(), 8)
        step = model.band_step(self.table(), 8)
        self.assertEqual(len(targets), model.SWEEP_OFFSETS)
        self.assertAlmostEqual((targets[-1] - targets[0]) / model.F_TARGET, step * 15 / 16, places=6)
        self.assertAlmostEqual(np.mean(targets), model.F_TARGET, delta=1e3)
        self.assertAlmostEqual(step, 0.012 / (1 - 0.012 * 8), places=6)
        self.assertAlmostEqual(model.band_step(self.table(), 0), 0.012 / (1 - 0.012), places=6)

    def test_bracket(self):
        self.assertEqual(model.bracket(0.6, 0.8), [0.55, 0.7, 0.85])
        self.assertEqual(model.bracket(0.7, 0.7), [0.7, 0.85])
        self.assertEqual(model.bracket(0.3, 0.45), [0.4, 0.55])
        self.assertEqual(model.bracket(1.2, 1.4), [1.15, 1.3])

    def test_worst_loop_in_both_orders(self):
        points = [("a", 4.0e6, 60.0), ("b", 5.3e6, 58.0), ("c", 2.9e6, 62.0)]
        for order in (points, points[::-1]):
            bandwidth, margin = model.worst_loop(order)
            self.assertEqual(bandwidth[0], "b")
            self.assertEqual(margin[0], "b")
        outside = [("a", 2.4e6, 70.0), ("b", 5.4e6, 56.0)]
        self.assertEqual(model.worst_loop(outside)[0][0], "a")
        with self.assertRaises(measure.MeasureError):
            model.worst_loop([])


class LoopGain(unittest.TestCase):
    def fit(self, icp, r):
        up = np.full(len(POINTS), icp)
        return {"blocks": {"pump": (up, up), "r_filter": r}}

    def test_design_centre_is_one(self):
        self.assertAlmostEqual(model.loop_gain_ratio(self.fit(324e-6, 12.70e3), 0.7, 128e6), 1.0, places=9)
        self.assertAlmostEqual(model.loop_gain_ratio(self.fit(324e-6, 25.4e3), 0.7, 64e6), 1.0, places=9)
        self.assertAlmostEqual(model.loop_gain_ratio(self.fit(162e-6, 12.70e3), 0.7, 128e6), 0.5, places=9)

    def test_pump_current_at_the_lock_point(self):
        fit = self.fit(324e-6, 12.70e3)
        up = np.linspace(300e-6, 360e-6, len(POINTS))
        fit["blocks"]["pump"] = (up, up)
        self.assertAlmostEqual(model.loop_gain_ratio(fit, POINTS[-1], 128e6), 360 / 324, places=9)
        self.assertAlmostEqual(model.loop_gain_ratio(fit, POINTS[0], 128e6), 300 / 324, places=9)

    def test_extremes_in_both_orders(self):
        points = [("a", 1.1), ("b", 0.7), ("c", 1.4)]
        for order in (points, points[::-1]):
            low, high = model.gain_extremes(order)
            self.assertEqual(low, ("b", 0.7))
            self.assertEqual(high, ("c", 1.4))

    def test_empty_or_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.gain_extremes([])
        with self.assertRaises(measure.MeasureError):
            model.gain_extremes([("a", 1.0), ("b", math.nan)])
        with self.assertRaises(measure.MeasureError):
            model.gain_extremes([("a", -0.5)])


class SweepCases(unittest.TestCase):
    def test_every_target_at_every_counter_phase(self):
        cases = model.sweep_cases([3.99e9, 4.01e9], counters=8, phases=(0.0, 0.5))
        self.assertEqual(len(cases), 16)
        self.assertEqual(sorted({case[2] for case in cases}), [k / 8 for k in range(8)])
        self.assertEqual({case[1] for case in cases if case[2] == 0.125}, {0.5})
        self.assertEqual({case[1] for case in cases if case[2] == 0.25}, {0.0})
        self.assertEqual(sorted(case[0] for case in cases if case[2] == 0.5), [3.99e9, 4.01e9])

    def test_arguments(self):
        arguments = model.cold_arguments([(4.0e9, 0.0), (3.99e9, 0.5, 0.375)])
        self.assertEqual(arguments, ["+cold0=4.000000000e+09", "+phase0=0.000000",
                                     "+cold1=3.990000000e+09", "+phase1=0.500000", "+counter1=0.375000"])


class Results(unittest.TestCase):
    text = ("case cold_0 0.0\nend cold_0 1e-6   settled\nlock cold_0 7 0.696 1.37e8\n"
            "case wake_f0_0 2e-6\nend wake_f0_0 3e-6 unsettled\nlock wake_f0_0 7 0.70 1.38e8\n"
            "placed 0.050 0.780437 27 0.050578\n")

    def test_read(self):
        flags, locks, placed = model.parse_results(self.text)
        self.assertEqual(flags, {"cold_0": True, "wake_f0_0": False})
        self.assertEqual(locks["cold_0"], (7, 0.696, 1.37e8))
        self.assertEqual(placed, [(0.05, 0.780437, 27, 0.050578)])

    def test_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.parse_results("end cold_0 1e-6 maybe")
        with self.assertRaises(measure.MeasureError):
            model.parse_results("lock cold_0 seven 0.7 1e8")

    def test_unsettled_relock_is_infinite(self):
        pairs = decaying_pairs(2e-6, 50e-12, 100 * NS, 120)
        text = log({"wake_f0_0": (2e-6, 2e-6 + 121 * model.T_REF)}, pairs)
        text = text.replace(f"end wake_f0_0 {2e-6 + 121 * model.T_REF:.15e}",
                            f"end wake_f0_0 {2e-6 + 121 * model.T_REF:.15e} unsettled")
        self.assertEqual(model.worst_relock_time(text, "wake"), model.RELOCK_LIMIT)
        settled = text.replace("unsettled", "settled")
        self.assertLess(model.worst_relock_time(settled, "wake"), 1e-6)

    def test_settled_error(self):
        pairs = [(k * model.T_REF, k * model.T_REF + (5e-12 if k >= 10 else 50e-12)) for k in range(20)]
        self.assertAlmostEqual(model.settled_error(pairs, 0.0, 1e-6), 5e-12, delta=1e-18)
        with self.assertRaises(measure.MeasureError):
            model.settled_error(pairs[:5], 0.0, 1e-6)


class StoreTaps(unittest.TestCase):
    def test_taps_at_zero_tie_current(self):
        vectors = {"i(vtie)": np.array([-2e-6, 2e-6])}
        for code in range(64):
            vectors[f"v(xstore.t{code})"] = np.array([0.35 + code * 0.016, 0.37 + code * 0.016])
        taps = model.store_taps(vectors)
        self.assertAlmostEqual(taps[0], 0.36)
        self.assertAlmostEqual(taps[63] - taps[0], 63 * 0.016)

    def test_missing_tap_or_no_sign_change_fails(self):
        vectors = {"i(vtie)": np.array([-2e-6, 2e-6]), "v(xstore.t0)": np.array([0.35, 0.37])}
        with self.assertRaises(measure.MeasureError):
            model.store_taps(vectors)
        vectors = {"i(vtie)": np.array([1e-6, 2e-6])}
        with self.assertRaises(measure.MeasureError):
            model.store_taps(vectors)


class ComparatorOffset(unittest.TestCase):
    def test_offset_against_the_midpoint_below(self):
        taps = 0.35 + np.arange(64) * 0.016
        for switching, expected in ((-0.008 + 0.3e-3, -0.3e-3), (-0.008 - 0.3e-3, 0.3e-3)):
            with mock.patch.object(model.vstore, "run_offset", return_value=switching) as run:
                self.assertAlmostEqual(model.comparator_offset(pathlib.Path("."), 1.8, 30, taps), expected)
            self.assertAlmostEqual(run.call_args.args[4], 0.008)

    def test_garbled_taps_fail(self):
        taps = 0.35 + np.arange(64) * 0.016
        taps[29] = np.nan
        with mock.patch.object(model.vstore, "run_offset", return_value=-0.008):
            with self.assertRaises(measure.MeasureError):
                model.comparator_offset(pathlib.Path("."), 1.8, 30, taps)


class Kicks(unittest.TestCase):
    def test_charge_and_signs(self):
        line = model.kick_source(1 * NS, 14 * NS)
        words = line.split("pwl(")[1].rstrip(")").split()
        times = np.array(words[0::2], float)
        amps = np.array(words[1::2], float)
        charges = [np.trapezoid(amps[k:k + 4], times[k:k + 4]) for k in range(1, len(amps), 4)]
        self.assertEqual(len(charges), 10)
        for charge in charges:
            self.assertAlmostEqual(abs(charge), model.KICK_CHARGE, delta=0.002e-15)
        self.assertTrue(min(charges) < 0 < max(charges))
        self.assertEqual(line, model.kick_source(1 * NS, 14 * NS))


class LandingRun(unittest.TestCase):
    def test_releases_step_one_phase_over_the_input_period(self):
        releases = np.array(model.landing_releases())
        period = model.DIVIDER_PHASE_CYCLES / model.F_TARGET
        self.assertEqual(releases.size, model.LANDING_PHASES)
        self.assertAlmostEqual(releases[0], model.LANDING_RELEASE, delta=1e-15)
        phases = np.mod(releases - releases[0] + 1e-15, period)
        self.assertTrue(np.allclose(phases, np.arange(releases.size) * period / releases.size, atol=1e-15))
        # each release is cleared before the next one is armed
        cleared = releases[:-1] + model.T_REF + model.LANDING_WINDOW
        self.assertTrue(np.all(cleared < releases[1:] - model.LANDING_ARM))

    def test_each_release_against_its_own_edge(self):
        t = np.linspace(0, 60 * NS, 60001)
        releases = [5 * NS, 23 * NS, 41 * NS]
        landings = [1.3 * NS, 0.4 * NS, -0.2 * NS]
        ref = square(t, releases, model.T_REF / 2)
        div = square(t, [r + model.T_REF + landing for r, landing in zip(releases, landings)], 2 * NS)
        for release, landing in zip(releases, landings):
            self.assertAlmostEqual(model.landing_error(t, ref, div, release, 1.8), landing, delta=2e-12)
        with self.assertRaises(measure.MeasureError):
            model.landing_error(t, ref, div, 14 * NS, 1.8)

    def test_deck_edges(self):
        releases = model.landing_releases(2)
        reference = model.pwl_points([(0.0, 0.0), (releases[0], 1.8)])
        self.assertEqual(reference, f"0.000000e+00 0 {releases[0]:.6e} 1.8")


class StartStop(unittest.TestCase):
    def test_run_on_after_the_first_rise(self):
        pause, resume = model.early_stop(1.8, 1.1 * NS, 76 * NS, 9 * NS)
        self.assertIn("stop when time > 1.100000e-09 when v(div4_clk) < 0.9000", pause)
        self.assertIn("stop when v(div4_clk) > 0.9000", resume)
        self.assertIn("let run_until = first_rise + 9.000000e-09", resume)
        self.assertEqual(resume.count("resume\n"), 2)

    def test_short_run_covers_the_checked_periods(self):
        after = model.START_PERIODS * model.DIV4_RATIO / model.F_TARGET + model.START_MARGIN
        t = np.arange(0, 20 * NS + after, 1 / (50 * 4e9))
        tank = np.sin(2 * math.pi * 4e9 * t) * (t > 20 * NS)
        cycles = np.floor(np.maximum(t - 20 * NS, 0) * 4e9)
        div4 = ((cycles // 8) % 2 == 0) * 1.8 * (t > 20 * NS)
        self.assertAlmostEqual(model.start_time(t, tank, -tank, div4, 1 * NS, 1.8), 19 * NS, delta=10e-12)
        short = t < 20 * NS + after - 2 * NS
        with self.assertRaises(measure.MeasureError):
            model.start_time(t[short], tank[short], -tank[short], div4[short], 1 * NS, 1.8)


class StepParameters(unittest.TestCase):
    values = {"corner": "tt", "t_bias": 20e-9, "t_osc": None, "t_reset": 0.4e-9, "vdd": 1.8, "r_tie": 9e3,
              "i_leak": 1e-12, "r_filter": 12.7e3, "c1": 19.5e-12, "c2_mim": 0.7e-12, "c_var": 0.6e-12,
              "store_zero": 0.35, "store_step": 0.016, "cmp_offset": None, "t_cmp": 1e-9,
              "arb_offset": None, "i_trim_step": 40.5e-9}
    table = np.full((16, len(POINTS)), 4e9)
    pump = (np.full(len(POINTS), 325e-6), np.full(len(POINTS), 324e-6))
    qnet = {0.55: 1e-15, 0.70: 0.5e-15}

    def test_stand_ins_are_named(self):
        text = model.parameter_text(self.values, self.table, self.pump, self.qnet, None)
        head = [line for line in text.splitlines() if line.startswith("# not measured")]
        self.assertEqual(len(head), 1)
        for name in ("t_osc", "cmp_offset", "arb_offset", "div_first_cycles", "div_delay"):
            self.assertIn(name, head[0])
        # the step run holds the trim at a code, so its step is measured, not a stand-in
        self.assertNotIn("i_trim_step", head[0])
        self.assertIn("div_first_cycles 32\n", text)
        self.assertIn("t_osc 0.000000e+00\n", text)
        self.assertIn("i_trim_step 4.050000e-08\n", text)

    def test_missing_trim_step_fails(self):
        with self.assertRaises(model.ModelError):
            model.parameter_text(dict(self.values, i_trim_step=None), self.table, self.pump, self.qnet, None)

    def test_measured_file_names_none(self):
        values = dict(self.values, t_osc=30e-9, cmp_offset=0.3e-3, arb_offset=-0.4e-12, i_trim_step=40.5e-9)
        divider = {"div_retime_cycles": 4, "div_first_cycles": 34, "div_delay": 29e-12}
        text = model.parameter_text(values, self.table, self.pump, self.qnet, divider)
        self.assertNotIn("not measured", text)
        self.assertIn("t_osc 3.000000e-08\n", text)
        self.assertIn("div_first_cycles 34\n", text)
        self.assertIn(f"osc_step {model.OSC_STEP:g}\n", text)
        self.assertIn("arb_offset -4.000000e-13\n", text)
        self.assertIn("i_trim_step 4.050000e-08\n", text)


class StartFallback(unittest.TestCase):
    def waves(self, stop):
        t = np.arange(0, stop, 1 / (50 * 4e9))
        tank = np.sin(2 * math.pi * 4e9 * t) * (t > 20 * NS)
        cycles = np.floor(np.maximum(t - 20 * NS, 0) * 4e9)
        div4 = ((cycles // 8) % 2 == 0) * 1.8 * (t > 20 * NS)
        return {"time": t, "v(ip)": tank, "v(in)": -tank, "v(div4_clk)": div4, "v(en)": np.full_like(t, 1.8),
                "v(nb_vco)": np.full_like(t, 0.6)}

    def run_start(self, stops):
        names = []

        def run(deck, name, directory):
            names.append((name, deck))

        def read(path):
            return self.waves(stops[pathlib.Path(path).stem])

        saved = (model.sim.run, model.sim.read_vectors, model.start_deck)
        model.sim.run, model.sim.read_vectors = run, read
        model.start_deck = lambda vdd, band, vctrl, cells, name, early=True: f"early={early}"
        try:
            return model.oscillator_start(pathlib.Path("."), 1.8, 7, 0.7, [], 0.6), names
        finally:
            model.sim.run, model.sim.read_vectors, model.start_deck = saved

    def test_short_run_kept(self):
        time, names = self.run_start({"start": 30 * NS})
        self.assertAlmostEqual(time, 19 * NS, delta=10e-12)
        self.assertEqual(names, [("start", "early=True")])

    def test_short_run_too_short_is_run_again_in_full(self):
        time, names = self.run_start({"start": 25 * NS, "start_full": 76 * NS})
        self.assertAlmostEqual(time, 19 * NS, delta=10e-12)
        self.assertEqual(names, [("start", "early=True"), ("start_full", "early=False")])

    def test_no_start_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.run_start({"start": 15 * NS, "start_full": 15 * NS})


class PassivesDeck(unittest.TestCase):
    def deck(self):
        saved = model.sim.preamble
        model.sim.preamble = lambda parents=(): "* preamble"
        try:
            return model.passives_deck(1.8, 1.0)
        finally:
            model.sim.preamble = saved

    def test_one_instance_each_stepped_by_alter(self):
        lines = self.deck().splitlines()
        self.assertEqual(sum(line.startswith("xbank") for line in lines), 1)
        self.assertEqual(sum(line.startswith("xvar") for line in lines), 1)
        runs = [k for k, line in enumerate(lines) if line.startswith("ac lin")]
        self.assertEqual(len(runs), len(model.GATE_BIAS))
        # code 5 sets bits 0 and 2
        block = lines[runs[4] + 1:runs[5]]
        self.assertEqual([line for line in block if line.startswith("alter vbit")],
                         ["alter vbit0 dc = 1.8", "alter vbit1 dc = 0", "alter vbit2 dc = 1.8", "alter vbit3 dc = 0"])
        self.assertIn(f"alter vvp dc = {model.BODY + model.GATE_BIAS[5]:.4f}", block)

    def test_results_echoed_after_the_last_analysis(self):
        lines = self.deck().splitlines()
        last = max(k for k, line in enumerate(lines) if line.startswith("ac "))
        echoed = [line for line in lines[last:] if line.startswith("echo c")]
        self.assertEqual(len(echoed), 16 + len(model.GATE_BIAS))
        self.assertFalse(any(line.startswith("echo c") for line in lines[:last]))
        self.assertIn("echo chalf56 = $chalf56", echoed)


class TrimParameters(unittest.TestCase):
    def test_step_current_from_the_step_and_icp(self):
        offset, current = model.trim_parameters(-0.6e-12, (1.0e-12, 324e-6))
        self.assertAlmostEqual(offset, -0.6e-12, delta=1e-18)
        self.assertAlmostEqual(current / 40.5e-9, 1, places=9)
        _, doubled = model.trim_parameters(0.0, (2.0e-12, 324e-6))
        self.assertAlmostEqual(doubled / current, 2, places=9)

    def test_garbled_or_implausible_fails(self):
        for offset, step in ((0.0, 1e-12), (0.0, (1e-12,)), (0.0, (1e-12, 324e-6, 1.0)), ("x", (1e-12, 324e-6)),
                             (math.nan, (1e-12, 324e-6)), (0.0, (-1e-12, 324e-6)), (0.0, (1e-12, -324e-6)),
                             (0.0, (1e-12, 324.0)), (60e-12, (1e-12, 324e-6)), (0.0, (1e-9, 324e-6))):
            with self.assertRaises(measure.MeasureError, msg=f"{offset!r} {step!r}"):
                model.trim_parameters(offset, step)

    def test_failing_bench_fails(self):
        def broken(directory):
            raise measure.MeasureError("no decision")

        arbiter = mock.MagicMock(nominal_offset=broken)
        trim = mock.MagicMock(step_seconds=lambda directory: (1e-12, 324e-6))
        with mock.patch.dict(sys.modules, {"arbiter": arbiter, "trim": trim}):
            with tempfile.TemporaryDirectory() as directory:
                with self.assertRaises(measure.MeasureError):
                    model.trim_blocks(directory)

    def test_blocks_at_the_corner(self):
        seen = []
        arbiter = mock.MagicMock(nominal_offset=lambda directory: seen.append(directory.name) or 0.5e-12)
        trim = mock.MagicMock(step_seconds=lambda directory: seen.append(directory.name) or (1.1e-12, 258e-6))
        with mock.patch.dict(sys.modules, {"arbiter": arbiter, "trim": trim}):
            with tempfile.TemporaryDirectory() as directory:
                found = model.trim_blocks(directory)
        self.assertEqual(sorted(seen), ["arbiter", "trim"])
        self.assertAlmostEqual(found["i_trim_step"], 1.1e-12 * 258e-6 / model.T_REF, delta=1e-15)
        self.assertAlmostEqual(found["arb_offset"], 0.5e-12, delta=1e-18)


FIRST_LOG = """trim 0.0 0
cal 0.0 0
interrupt first_park_0 5.0e-6 0 -2
case first_park_0 9.0e-6
{pairs}end first_park_0 1.4e-5 settled
lock first_park_0 7 0.7 1.3e8
trim 1.0e-5 -3
trim 1.02e-5 -4
trim 1.04e-5 -5
trim 1.06e-5 -4
cal 1.061e-5 1
cal 1.9e-5 0
interrupt first_dropout_1 2.0e-5 0 -4
case first_dropout_1 2.1e-5
{late}end first_dropout_1 2.2e-5 settled
lock first_dropout_1 7 0.7 1.3e8
trim 2.21e-5 -3
trim 2.22e-5 -4
cal 2.221e-5 1
"""


def pair_lines(start, count, error):
    return "".join(f"pair {start + k * model.T_REF:.15e} {start + k * model.T_REF + error:.15e}\n"
                   for k in range(count))


class Trim(unittest.TestCase):
    codes = [(0.0, 0), (1e-6, 1), (2e-6, 2), (3e-6, 3), (4e-6, 2), (5e-6, 3)]

    def test_read(self):
        codes, cals, interrupts = model.parse_trim("trim 1e-6 -12\ncal 2e-6 1\ninterrupt first_park_0 3e-6 0 -5\n")
        self.assertEqual(codes, [(1e-6, -12)])
        self.assertEqual(cals, [(2e-6, True)])
        self.assertEqual(interrupts, {"first_park_0": (3e-6, False, -5)})

    def test_garbled_fails(self):
        for line in ("trim 1e-6 x", "trim 1e-6 64", "cal 1e-6 2", "interrupt first_park_0 3e-6 0", "trim 1e-6"):
            with self.assertRaises(measure.MeasureError, msg=line):
                model.parse_trim(line)

    def test_code_at(self):
        self.assertEqual(model.code_at(self.codes, 3.5e-6), 3)
        self.assertEqual(model.code_at(self.codes, 4e-6), 2)
        with self.assertRaises(measure.MeasureError):
            model.code_at(self.codes[1:], 0.5e-6)

    def test_first_reversal_either_way(self):
        self.assertEqual(model.first_reversal(self.codes, 0.5e-6), 4e-6)
        falling = [(at, -code) for at, code in self.codes]
        self.assertEqual(model.first_reversal(falling, 0.5e-6), 4e-6)
        # the steps before start do not count
        self.assertEqual(model.first_reversal(self.codes, 3.5e-6), 5e-6)
        self.assertEqual(model.first_reversal(self.codes, 4.5e-6), None)
        self.assertEqual(model.first_reversal(self.codes[:4], 0.5e-6), None)

    def test_calibrated_at(self):
        cals = [(1e-6, True), (2e-6, False), (6e-6, True)]
        self.assertEqual(model.calibrated_at(cals, 1.5e-6), 6e-6)
        self.assertEqual(model.calibrated_at(cals, 7e-6), None)


class FirstLock(unittest.TestCase):
    def text(self, cal_at="1.061e-5"):
        pairs = pair_lines(9.0e-6, 100, 30e-12) + pair_lines(9.8e-6, 400, 2e-12)
        late = pair_lines(2.1e-5, 120, 1e-12)
        return FIRST_LOG.format(pairs=pairs, late=late).replace("cal 1.061e-5 1", f"cal {cal_at} 1")

    def test_known_cases(self):
        results = model.first_lock_results(self.text())
        park, dropout = results["first_park_0"], results["first_dropout_1"]
        self.assertEqual((park["how"], park["code"]), ("park", -2))
        self.assertAlmostEqual(park["time"], 9.8e-6 + 2e-12 - 9.0e-6, delta=1e-13)
        self.assertAlmostEqual(park["calibrated"], 1.061e-5 - 9.0e-6, delta=1e-12)
        self.assertAlmostEqual(park["reversal"], 1.06e-5 - 9.0e-6, delta=1e-12)
        self.assertFalse(park["early"])
        self.assertEqual((dropout["how"], dropout["code"]), ("dropout", -4))
        self.assertAlmostEqual(dropout["calibrated"], 2.221e-5 - 2.1e-5, delta=1e-12)
        self.assertFalse(dropout["early"])

    def test_cal_done_before_the_reversal_is_early(self):
        results = model.first_lock_results(self.text(cal_at="1.03e-5"))
        self.assertTrue(results["first_park_0"]["early"])

    def test_missing_case_or_interruption_fails(self):
        text = self.text()
        with self.assertRaises(measure.MeasureError):
            model.first_lock_results(text.replace("interrupt first_park_0 5.0e-6 0 -2\n", ""))
        with self.assertRaises(measure.MeasureError):
            model.first_lock_results(text, kinds=("park", "dropout", "park"))
        with self.assertRaises(measure.MeasureError):
            model.first_lock_results(text.replace("cal 2.221e-5 1\n", ""))

    def test_interruption_after_the_settling_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.first_lock_results(self.text().replace("interrupt first_dropout_1 2.0e-5 0", "interrupt first_dropout_1 2.0e-5 1"))


PARK_LOG = """cal 1.0e-6 1
interrupt wake_cal_0 2.0e-6 1 3
case wake_cal_0 6.0e-6
{first}end wake_cal_0 1.0e-5 settled
lock wake_cal_0 7 0.7 1.3e8
interrupt wake_cal_1 1.2e-5 1 -1
case wake_cal_1 1.6e-5
{second}end wake_cal_1 2.0e-5 settled
lock wake_cal_1 7 0.7 1.3e8
"""


class ParkAtCal(unittest.TestCase):
    def text(self, first_settles=20, second_settles=60):
        first = pair_lines(6.0e-6, first_settles, 30e-12) + pair_lines(6.0e-6 + first_settles * model.T_REF, 60, 2e-12)
        second = pair_lines(1.6e-5, second_settles, -30e-12) + pair_lines(1.6e-5 + second_settles * model.T_REF, 60,
                                                                             -2e-12)
        return PARK_LOG.format(first=first, second=second)

    def test_known_cases(self):
        results = model.park_at_cal_results(self.text())
        self.assertEqual([results[name]["code"] for name in sorted(results)], [3, -1])
        self.assertAlmostEqual(results["wake_cal_0"]["time"], 20 * model.T_REF + 2e-12, delta=1e-13)
        self.assertAlmostEqual(results["wake_cal_1"]["time"], 60 * model.T_REF - 2e-12, delta=1e-13)
        self.assertTrue(all(result["settled"] for result in results.values()))

    def test_worst_either_order(self):
        for first, second in ((20, 60), (60, 20)):
            results = model.park_at_cal_results(self.text(first, second))
            self.assertAlmostEqual(max(result["time"] for result in results.values()), 60 * model.T_REF, delta=3e-12)

    def test_unsettled_case_counts_as_the_limit(self):
        text = self.text().replace("end wake_cal_1 2.0e-5 settled", "end wake_cal_1 2.0e-5 unsettled")
        results = model.park_at_cal_results(text)
        self.assertFalse(results["wake_cal_1"]["settled"])
        self.assertEqual(results["wake_cal_1"]["time"], model.RELOCK_LIMIT)

    def test_missing_or_early_park_fails(self):
        text = self.text()
        with self.assertRaises(measure.MeasureError):
            model.park_at_cal_results(text.replace("interrupt wake_cal_1 1.2e-5 1 -1\n", ""))
        with self.assertRaises(measure.MeasureError):
            model.park_at_cal_results(text.replace("interrupt wake_cal_0 2.0e-6 1 3", "interrupt wake_cal_0 2.0e-6 0 3"))
        with self.assertRaises(measure.MeasureError):
            model.park_at_cal_results(text, phases=3)


class TrimWander(unittest.TestCase):
    def tone(self, amplitude, hz=1.953e6, count=500, offset=0.3e-12):
        k = np.arange(count)
        return offset + amplitude * np.sin(2 * math.pi * hz * k * model.T_REF + 0.4)

    def test_known_tone_between_bins(self):
        dbc, hz = model.phase_tone(self.tone(1e-12))
        self.assertAlmostEqual(dbc, -37.9, delta=0.5)
        self.assertLess(abs(hz - 1.953e6), 1 / (500 * model.T_REF))

    def test_doubled_tone_reads_6_db_higher(self):
        one, _ = model.phase_tone(self.tone(1e-12))
        two, _ = model.phase_tone(self.tone(2e-12))
        self.assertAlmostEqual(two - one, 20 * math.log10(2), delta=0.05)

    def test_largest_of_two_tones_in_either_order(self):
        k = np.arange(500)
        for big, small in ((3.1e6, 11.7e6), (11.7e6, 3.1e6)):
            errors = 1e-12 * np.sin(2 * math.pi * big * k * model.T_REF) \
                + 0.3e-12 * np.sin(2 * math.pi * small * k * model.T_REF)
            dbc, hz = model.phase_tone(errors)
            self.assertLess(abs(hz - big), 1 / (500 * model.T_REF))
            self.assertAlmostEqual(dbc, 20 * math.log10(math.pi * 4e9 * 1e-12), delta=0.2)

    def test_constant_error_has_no_tone(self):
        dbc, hz = model.phase_tone(np.full(500, -2.5e-12))
        self.assertEqual(dbc, -math.inf)
        self.assertIsNone(hz)
        self.assertLess(model.phase_wander(np.full(500, -2.5e-12)), 1e-18)

    def test_wander_of_a_square_wave(self):
        errors = np.where(np.arange(512) % 64 < 32, 1.5e-12, 0.5e-12)
        self.assertAlmostEqual(model.phase_wander(errors) / 0.5e-12, 1, places=6)
        self.assertAlmostEqual(model.phase_wander(-errors) / 0.5e-12, 1, places=6)

    def test_short_or_non_finite_record_fails(self):
        for errors in (self.tone(1e-12, count=20), np.append(self.tone(1e-12), math.nan),
                       np.append(self.tone(1e-12), math.inf), []):
            with self.assertRaises(model.ModelError):
                model.phase_tone(errors)
            with self.assertRaises(model.ModelError):
                model.phase_wander(errors)

    def test_record_from_pairs(self):
        t = np.arange(1000) * model.T_REF
        pairs = np.column_stack([t, t + 1e-12])
        errors = model.wander_record(pairs, 100 * model.T_REF)
        self.assertIn(errors.size, (500, 501))
        self.assertAlmostEqual(errors[0] / 1e-12, 1, places=3)
        with self.assertRaises(model.ModelError):
            model.wander_record(np.delete(pairs, [300, 301], axis=0), 100 * model.T_REF)
        with self.assertRaises(model.ModelError):
            model.wander_record(pairs, 800 * model.T_REF)

    def test_wander_line(self):
        self.assertEqual(model.parse_wander("case cold_2 1e-6\nwander 5.0e-06 9.5e-06\n"), (5e-6, 9.5e-6))
        for text in ("", "wander 5e-6\n", "wander 5e-6 4e-6\n", "wander 1e-6 2e-6\nwander 3e-6 4e-6\n",
                     "wander x 4e-6\n"):
            with self.assertRaises(model.ModelError):
                model.parse_wander(text)
