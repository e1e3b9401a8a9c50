import math
import pathlib
import sys
import unittest
from unittest import mock

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
import start  # noqa: E402
from benchlib import measure  # noqa: E402

NS = 1e-9
HZ = 4e9
VDD = 1.71
ENABLE = 1 * NS


def tanks(begin, stop=60 * NS, rise=4 * NS, amplitude=0.8):
    t = np.arange(0, stop, 1 / (50 * HZ))
    envelope = amplitude * np.clip((t - begin) / rise, 0, 1)
    tank = envelope * np.sin(2 * math.pi * HZ * t)
    return t, tank, -tank


def divided(t, begin, ratio=16):
    """div4_clk from the tank's cycles after begin, high for the first half of each period."""
    cycles = np.floor(np.maximum(t - begin, 0) * HZ)
    return ((cycles // (ratio // 2)) % 2 == 0) * VDD * (t > begin)


class OscillatorRise(unittest.TestCase):
    def test_known_rise(self):
        # a linear envelope from 10 ns reaches 90% of its swing at 13.6 ns
        t, plus, minus = tanks(10 * NS)
        self.assertAlmostEqual(start.oscillator_rise(t, plus, minus, ENABLE), 12.6 * NS, delta=0.3 * NS)

    def test_later_rise_reads_later(self):
        t, plus, minus = tanks(30 * NS)
        self.assertAlmostEqual(start.oscillator_rise(t, plus, minus, ENABLE), 32.6 * NS, delta=0.3 * NS)

    def test_swapped_tank_reads_the_same(self):
        t, plus, minus = tanks(10 * NS)
        self.assertAlmostEqual(start.oscillator_rise(t, minus, plus, ENABLE),
                               start.oscillator_rise(t, plus, minus, ENABLE), delta=1e-12)

    def test_no_swing_fails(self):
        t, plus, minus = tanks(10 * NS, amplitude=0.01)
        with self.assertRaises(measure.MeasureError):
            start.oscillator_rise(t, plus, minus, ENABLE)

    def test_garbled_or_short_fails(self):
        t, plus, minus = tanks(10 * NS)
        plus[500] = math.nan
        with self.assertRaises(measure.MeasureError):
            start.oscillator_rise(t, plus, minus, ENABLE)
        t, plus, minus = tanks(2 * NS, stop=6 * NS)
        with self.assertRaises(measure.MeasureError):
            start.oscillator_rise(t, plus, minus, ENABLE)
        with self.assertRaises(measure.MeasureError):
            start.oscillator_rise(t[:2], plus[:2], minus[:2], ENABLE)


class DividedEdge(unittest.TestCase):
    """The bench's divider start is the model's start_time on the start deck's waves."""

    def test_known_edge_train(self):
        t, plus, minus = tanks(20 * NS)
        div4 = divided(t, 23 * NS)
        self.assertAlmostEqual(model.start_time(t, plus, minus, div4, ENABLE, VDD), 22 * NS, delta=10e-12)

    def test_missing_edge_moves_the_start_past_it(self):
        t, plus, minus = tanks(20 * NS)
        div4 = divided(t, 23 * NS)
        # the third rise, at 31 ns, never comes
        div4[(t > 30.9 * NS) & (t < 33 * NS)] = 0.0
        self.assertAlmostEqual(model.start_time(t, plus, minus, div4, ENABLE, VDD), 34 * NS, delta=10e-12)

    def test_wrongly_divided_train_fails(self):
        t, plus, minus = tanks(20 * NS)
        for ratio in (8, 12, 32):
            with self.subTest(ratio=ratio), self.assertRaises(measure.MeasureError):
                model.start_time(t, plus, minus, divided(t, 23 * NS, ratio), ENABLE, VDD)

    def test_wrong_division_then_right_starts_after_it(self):
        t, plus, minus = tanks(20 * NS)
        div4 = divided(t, 23 * NS)
        early = t < 41 * NS
        div4[early] = divided(t, 23 * NS, 12)[early]
        self.assertGreater(model.start_time(t, plus, minus, div4, ENABLE, VDD), 40 * NS)

    def test_no_edge_fails(self):
        t, plus, minus = tanks(20 * NS)
        with self.assertRaises(measure.MeasureError):
            model.start_time(t, plus, minus, np.zeros_like(t), ENABLE, VDD)


class Temperature(unittest.TestCase):
    deck = "title\n.include header.spice\n.include cells.spice\nx1 a b c\n.end\n"

    def test_line_follows_the_includes(self):
        lines = model.at_temperature(self.deck, -40).splitlines()
        self.assertEqual(lines[3], ".temp -40")
        self.assertEqual(lines[2], ".include cells.spice")
        self.assertEqual(lines[4], "x1 a b c")

    def test_none_leaves_the_deck(self):
        self.assertEqual(model.at_temperature(self.deck), self.deck)

    def test_no_header_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.at_temperature("title\nx1 a b c\n.end\n", -40)


class CornerStart(unittest.TestCase):
    def starts(self, corner, own, crossing):
        calls = []

        def oscillator_start(directory, vdd, band, vctrl, cells, nb_vco):
            calls.append(("own", nb_vco))
            return own

        def start_run(directory, vdd, band, vctrl, cells, nb_vco, temperature=None):
            calls.append(("crossing", temperature, nb_vco))
            return crossing, {}

        with mock.patch.object(model, "oscillator_start", oscillator_start), \
                mock.patch.object(model, "start_run", start_run), \
                mock.patch.object(model, "bias_at", lambda directory, vdd, temperature: 0.91), \
                mock.patch("builtins.print"), mock.patch.object(pathlib.Path, "mkdir"):
            time = model.corner_start("build", {"name": corner, "vdd": 1.71, "temp": 125}, 3, 0.7, [], 0.85)
        return time, calls

    def test_slow_takes_the_worse_either_way(self):
        (time, crossing), calls = self.starts("slow", 56 * NS, 70 * NS)
        self.assertEqual(time, 70 * NS)
        self.assertIn(("crossing", -40, 0.91), calls)
        self.assertEqual(crossing, 70 * NS)
        (time, crossing), _ = self.starts("slow", 70 * NS, 56 * NS)
        self.assertEqual(time, 70 * NS)
        self.assertEqual(crossing, 56 * NS)

    def test_other_corners_keep_their_own(self):
        for corner in ("tt", "fast", "slow_cold"):
            (time, crossing), calls = self.starts(corner, 36 * NS, 90 * NS)
            self.assertEqual(time, 36 * NS)
            self.assertIsNone(crossing)
            self.assertEqual(calls, [("own", 0.85)])


if __name__ == "__main__":
    unittest.main()
