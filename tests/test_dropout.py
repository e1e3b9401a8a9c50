import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import dropout  # noqa: E402
from benchlib import measure, top  # noqa: E402

VDD = 1.8
STEP = 2e-12


def high(t, start, width):
    return (t >= start) & (t < start + width)


def run(threshold=0.5, hold_delay=1.2e-9, charge=160e-15, drop=8e-3, dn_width=0.6e-9,
        schedule=dropout.SCHEDULE, late_hold=None, stop_hold=True):
    """Vectors of a dropout run: lock-like cycles, the sweep, then the reference stops."""
    count = len(schedule)
    stop = (count + 0.5) * dropout.PERIOD + 60e-9
    t = np.arange(0, stop, STEP)
    starts = dropout.cycle_starts(count)
    ref = np.zeros_like(t)
    div = np.zeros_like(t)
    dn = np.zeros_like(t)
    hold = np.zeros_like(t)
    for k, (start, offset) in enumerate(zip(starts, schedule)):
        ref[high(t, start, dropout.PERIOD / 2)] = VDD
        edge = start + offset * 1e-9
        div[high(t, edge, dropout.PERIOD / 2)] = VDD
        if offset == 0:
            dn[high(t, edge + 0.3e-9, dn_width)] = VDD
        if offset < 0 and -offset >= threshold:
            hold[high(t, edge + hold_delay, 0.3e-9)] = VDD
        if late_hold == k:
            hold[high(t, edge + 0.5e-9, 0.3e-9)] = VDD
    missed = (count + 0.5) * dropout.PERIOD
    div[high(t, missed, dropout.PERIOD / 2)] = VDD
    dn[t >= missed + 0.4e-9] = VDD
    if stop_hold:
        hold[t >= missed + hold_delay] = VDD
    current = np.zeros_like(t)
    current[high(t, missed + 0.3e-9, 0.8e-9)] = -charge / 0.8e-9
    held = 0.7 - drop * np.clip((t - missed) / 20e-9, 0, 1)
    return {"time": t, "v(ref)": ref, "v(div)": div, "v(dn)": dn, "v(pump_hold)": hold,
            "v(vctrl)": held - 0.1 * high(t, missed, 10e-9), "v(xfilter.n1)": held, "i(vamm)": current}


class Analyse(unittest.TestCase):
    def test_known_run(self):
        figures = dropout.analyse(run(), VDD)
        self.assertAlmostEqual(figures["hold_delay_ns"], 1.2, places=2)
        self.assertAlmostEqual(figures["hold_after_dn_ns"], 0.8, places=2)
        self.assertAlmostEqual(figures["charge_lost_fc"], 160.0, delta=1.0)
        self.assertAlmostEqual(figures["vctrl_step_mv"], 8.0, places=2)
        self.assertAlmostEqual(figures["vctrl_step_fraction"], 8e-3 / (VDD / top.STORE_UNITS), places=3)
        self.assertAlmostEqual(figures["hold_threshold_ns"], 0.5)
        self.assertAlmostEqual(figures["in_lock_dn_width_max_ns"], 0.6, places=2)
        self.assertEqual(figures["in_lock_holds"], 0)

    def test_threshold_follows_the_sweep(self):
        self.assertAlmostEqual(dropout.analyse(run(threshold=0.8), VDD)["hold_threshold_ns"], 0.8)
        self.assertAlmostEqual(dropout.analyse(run(threshold=0.3), VDD)["hold_threshold_ns"], 0.3)

    def test_hold_in_a_late_cycle_counts(self):
        late = dropout.SCHEDULE.index(0.6)
        self.assertEqual(dropout.analyse(run(late_hold=late), VDD)["in_lock_holds"], 1)

    def test_no_hold_after_the_stop_fails(self):
        with self.assertRaises(measure.MeasureError):
            dropout.analyse(run(stop_hold=False), VDD)

    def test_hold_before_dn_fails(self):
        with self.assertRaises(measure.MeasureError):
            dropout.analyse(run(hold_delay=0.2e-9), VDD)

    def test_charge_into_the_filter_fails(self):
        with self.assertRaises(measure.MeasureError):
            dropout.analyse(run(charge=-160e-15), VDD)

    def test_vctrl_rising_fails(self):
        with self.assertRaises(measure.MeasureError):
            dropout.analyse(run(drop=-8e-3), VDD)

    def test_missing_vector_fails(self):
        vectors = run()
        del vectors["i(vamm)"]
        with self.assertRaises(KeyError):
            dropout.analyse(vectors, VDD)


class Pieces(unittest.TestCase):
    def test_holds_by_cycle(self):
        t = np.arange(0, 4 * dropout.PERIOD, STEP)
        starts = dropout.cycle_starts(4)
        v = np.zeros_like(t)
        v[high(t, starts[1] + 1e-9, 0.5e-9)] = VDD
        v[high(t, starts[3] - 1e-9, 0.5e-9)] = VDD
        self.assertEqual(list(dropout.holds(t, v, VDD / 2, starts)), [0, 1, 0, 1])

    def test_first_after(self):
        t = np.arange(0, 10e-9, STEP)
        v = np.where(high(t, 2e-9, 1e-9) | high(t, 6e-9, 1e-9), VDD, 0.0)
        self.assertAlmostEqual(dropout.first_after(t, v, VDD / 2, 3e-9) * 1e9, 6.0, places=2)
        self.assertAlmostEqual(dropout.first_after(t, v, VDD / 2, 0.0, "fall") * 1e9, 3.0, places=2)
        with self.assertRaises(measure.MeasureError):
            dropout.first_after(t, v, VDD / 2, 7e-9)

    def test_charge_after(self):
        t = np.arange(0, 10e-9, STEP)
        current = np.full_like(t, 1e-6)
        self.assertAlmostEqual(dropout.charge_after(t, current, 4e-9) * 1e15, 6.0, delta=0.01)
        self.assertAlmostEqual(dropout.charge_after(t, -current, 8e-9) * 1e15, -2.0, delta=0.01)

    def test_charge_after_bad_input_fails(self):
        t = np.arange(0, 10e-9, STEP)
        with self.assertRaises(measure.MeasureError):
            dropout.charge_after(t, np.ones_like(t), 11e-9)
        bad = np.ones_like(t)
        bad[5] = np.nan
        with self.assertRaises(measure.MeasureError):
            dropout.charge_after(t, bad, 1e-9)

    def test_settled_value(self):
        t = np.arange(0, 10e-9, STEP)
        v = np.where(t < 8e-9, 0.0, 0.5)
        self.assertAlmostEqual(dropout.settled_value(t, v, 2e-9), 0.5, delta=0.002)
        with self.assertRaises(measure.MeasureError):
            dropout.settled_value(t[:1], v[:1], 2e-9)


if __name__ == "__main__":
    unittest.main()
