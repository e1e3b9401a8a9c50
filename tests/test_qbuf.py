import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import qbuf  # noqa: E402
from benchlib import measure, sim  # noqa: E402

FREQUENCY = 4.0e9
OMEGA = 2 * np.pi * FREQUENCY
T = np.arange(0, 3e-9, 0.5e-12)


def offset(duty, swing=0.45):
    """The offset that stretches a sine's high time by duty seconds."""
    return swing * np.sin(OMEGA * duty / 2)


def waves(delay_i=80e-12, delay_q=80e-12, swing=0.45, current=2.2e-3, load=0.8e-3, cap=50e-15,
          duty_i=0.0, duty_q=0.0):
    vin = 0.5 * np.sin(OMEGA * T)
    return {
        "time": T,
        "vin_i": vin,
        "iin_i": 2e-3 * vin + cap * 0.5 * OMEGA * np.cos(OMEGA * T),
        "far_i": swing * np.sin(OMEGA * (T - delay_i)) + offset(duty_i, swing),
        "vin_q": vin,
        "far_q": swing * np.sin(OMEGA * (T - delay_q)) + offset(duty_q, swing),
        "idd_i": current + 0.3e-3 * np.sin(2 * OMEGA * T),
        "idd_lane": 2 * load + 0.1e-3 * np.cos(OMEGA * T),
    }


class KnownAnswers(unittest.TestCase):
    def test_figures(self):
        found = qbuf.figures(waves(), FREQUENCY, 1e-9, 4, 0.0)
        self.assertAlmostEqual(found["delay"] * 1e12, 80.0, delta=0.1)
        self.assertAlmostEqual(found["skew"] * 1e12, 0.0, delta=0.05)
        self.assertAlmostEqual(found["swing_far"], 0.45, delta=0.002)
        self.assertAlmostEqual(found["current"] * 1e3, 2.2, delta=0.01)
        self.assertAlmostEqual(found["load_current"] * 1e3, 0.8, delta=0.01)
        self.assertAlmostEqual(found["input_cap"] * 1e15, 50.0, delta=0.5)
        self.assertAlmostEqual(found["duty"] * 1e12, 0.0, delta=0.01)
        # 20 to 80% of a sine is 2 asin(0.6) / omega
        self.assertAlmostEqual(found["edge"] * 1e12, 51.2, delta=0.3)

    def test_duty_error(self):
        found = qbuf.figures(waves(duty_i=3e-12, duty_q=-1.5e-12), FREQUENCY, 1e-9, 4, 0.0)
        self.assertAlmostEqual(found["duty_i"] * 1e12, 3.0, delta=0.02)
        self.assertAlmostEqual(found["duty_q"] * 1e12, -1.5, delta=0.02)
        self.assertAlmostEqual(found["duty"] * 1e12, 3.0, delta=0.02)
        # 3 ps of 250 ps is 4.32 degrees
        self.assertAlmostEqual(found["duty_deg"], 4.32, delta=0.03)
        # the delay is the mean of both edges, so a duty error leaves it alone
        self.assertAlmostEqual(found["delay"] * 1e12, 80.0, delta=0.1)

    def test_duty_worst_both_orders(self):
        for duty_i, duty_q, worst in ((3e-12, -1.5e-12, 3.0), (-1.5e-12, 3e-12, 3.0),
                                      (1e-12, -2.5e-12, 2.5), (-2.5e-12, 1e-12, 2.5)):
            found = qbuf.figures(waves(duty_i=duty_i, duty_q=duty_q), FREQUENCY, 1e-9, 4, 0.0)
            self.assertAlmostEqual(found["duty"] * 1e12, worst, delta=0.02)

    def test_inverted_output_reads_opposite_duty(self):
        v = 0.45 * np.sin(OMEGA * T) + offset(2e-12)
        self.assertAlmostEqual(qbuf.duty_error(T, v, FREQUENCY, 1e-9, 4) * 1e12, 2.0, delta=0.02)
        self.assertAlmostEqual(qbuf.duty_error(T, -v, FREQUENCY, 1e-9, 4) * 1e12, -2.0, delta=0.02)

    def test_settling_time(self):
        # the offset ends at 1.1 ns, inside the high pulse that starts at 1.0 ns
        v = 0.45 * np.sin(OMEGA * T) + offset(3e-12) * (T < 1.1e-9)
        self.assertAlmostEqual(qbuf.settling_time(T, v, FREQUENCY, 0.2e-9, 0.0) * 1e9, 1.05, delta=0.01)
        self.assertAlmostEqual(qbuf.settling_time(T, v, FREQUENCY, 0.0, 0.0) * 1e9, 1.25, delta=0.01)

    def test_edge_time_follows_the_slope(self):
        fast = np.tanh(4 * np.sin(OMEGA * T))
        slow = np.sin(OMEGA * T)
        self.assertLess(qbuf.edge_time(T, fast, FREQUENCY, 1e-9, 4), 0.5 * qbuf.edge_time(T, slow, FREQUENCY, 1e-9, 4))

    def test_skew_sign_both_orders(self):
        later_q = qbuf.figures(waves(delay_q=81.5e-12), FREQUENCY, 1e-9, 4)["skew"]
        later_i = qbuf.figures(waves(delay_i=81.5e-12), FREQUENCY, 1e-9, 4)["skew"]
        self.assertAlmostEqual(later_q * 1e12, 1.5, delta=0.05)
        self.assertAlmostEqual(later_i * 1e12, -1.5, delta=0.05)

    def test_rise_and_fall_are_averaged(self):
        before = np.sin(OMEGA * T)
        # rising edges 90 ps late and falling edges 70 ps late
        after = np.sin(OMEGA * (T - 80e-12)) - np.sin(OMEGA * 10e-12)
        rise = measure.crossings(T, after, 0.0, "rise")[0]
        self.assertAlmostEqual(rise * 1e12, 90.0, delta=0.1)
        self.assertAlmostEqual(qbuf.delay(T, before, after, FREQUENCY, 1e-9) * 1e12, 80.0, delta=0.1)

    def test_delay_order(self):
        before = np.sin(OMEGA * T)
        after = np.sin(OMEGA * (T - 60e-12))
        self.assertAlmostEqual(qbuf.delay(T, before, after, FREQUENCY, 1e-9) * 1e12, 60.0, delta=0.1)
        self.assertAlmostEqual(qbuf.delay(T, after, before, FREQUENCY, 1e-9) * 1e12, 190.0, delta=0.1)

    def test_inductive_current_reads_negative(self):
        v = np.sin(OMEGA * T)
        i = -40e-15 * OMEGA * np.cos(OMEGA * T)
        self.assertAlmostEqual(qbuf.input_capacitance(T, v, i, FREQUENCY, 1e-9, 4) * 1e15, -40.0, delta=0.4)

    def test_peak_is_half_of_peak_to_peak(self):
        v = 1.5 + 0.3 * np.sin(OMEGA * T)
        self.assertAlmostEqual(qbuf.peak(T, v, FREQUENCY, 1e-9, 4), 0.3, delta=0.001)


class BadInput(unittest.TestCase):
    def test_missing_vector(self):
        partial = waves()
        del partial["far_q"]
        with self.assertRaises(measure.MeasureError):
            qbuf.figures(partial, FREQUENCY, 1e-9, 4)

    def test_window_past_the_end(self):
        with self.assertRaises(measure.MeasureError):
            qbuf.peak(T, np.sin(OMEGA * T), FREQUENCY, 2.5e-9, 4)

    def test_flat_output(self):
        with self.assertRaises(measure.MeasureError):
            qbuf.delay(T, np.sin(OMEGA * T), np.full(T.size, 0.2), FREQUENCY, 1e-9)

    def test_nan(self):
        v = np.sin(OMEGA * T)
        v[3000] = np.nan
        with self.assertRaises(measure.MeasureError):
            qbuf.mean(T, v, FREQUENCY, 1e-9, 4)

    def test_duty_still_moving(self):
        v = 0.45 * np.sin(OMEGA * T) + offset(1e-12) * (T > 0.6e-9)
        with self.assertRaises(measure.MeasureError):
            qbuf.settled_duty(T, v, FREQUENCY, 1e-9, 4)

    def test_flat_output_has_no_duty(self):
        with self.assertRaises(measure.MeasureError):
            qbuf.duty_error(T, np.full(T.size, 0.2), FREQUENCY, 1e-9, 4)
        with self.assertRaises(measure.MeasureError):
            qbuf.settling_time(T, np.full(T.size, -0.2), FREQUENCY, 0.0, 0.0)
        with self.assertRaises(measure.MeasureError):
            qbuf.edge_time(T, np.full(T.size, 0.2), FREQUENCY, 1e-9, 4)

    def test_duty_window_past_the_end(self):
        with self.assertRaises(measure.MeasureError):
            qbuf.duty_error(T, np.sin(OMEGA * T), FREQUENCY, 2.5e-9, 4)

    def test_garbled_vectors(self):
        path = pathlib.Path(__file__).resolve().parent / "cases" / "garbled_waves.txt"
        with self.assertRaises(Exception):
            sim.read_vectors(path)


if __name__ == "__main__":
    unittest.main()
