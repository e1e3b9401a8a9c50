import os
import pathlib
import sys
import unittest
from unittest import mock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import bank  # noqa: E402
from benchlib import measure, sim  # noqa: E402

FF = 1e-15


def binary(unit=10 * FF, fixed=200 * FF, order=lambda code: code):
    return [fixed + unit * order(code) for code in range(16)]


def reversed_bits(code):
    return int(f"{code:04b}"[::-1], 2)


def echoed(values):
    return "\n".join(f"cbank{code} = {value:e}" for code, value in enumerate(values))


class Steps(unittest.TestCase):
    def test_known_answer(self):
        values = binary()
        values[8:] = [value - 5 * FF for value in values[8:]]
        figures = bank.steps(values)
        self.assertAlmostEqual(figures["low"] / FF, 200.0)
        self.assertAlmostEqual(figures["high"] / FF, 345.0)
        self.assertAlmostEqual(figures["nominal"] / FF, 145.0 / 15)
        self.assertAlmostEqual(figures["min_fraction"], 5.0 / (145.0 / 15))
        self.assertEqual(figures["smallest_code"], 7)

    def test_even_bank_is_one(self):
        self.assertAlmostEqual(bank.steps(binary())["min_fraction"], 1.0)
        self.assertAlmostEqual(bank.steps(binary(unit=20 * FF))["nominal"] / FF, 20.0)

    def test_falling_bank_is_negative(self):
        figures = bank.steps(binary()[::-1])
        self.assertLess(figures["nominal"], 0)
        self.assertAlmostEqual(figures["min_fraction"], -1.0)

    def test_bits_in_reverse_order(self):
        figures = bank.steps(binary(order=reversed_bits))
        self.assertAlmostEqual(figures["min_fraction"], -13.0)
        self.assertEqual(figures["smallest_code"], 7)

    def test_smallest_step_in_both_orders(self):
        first = binary()
        first[1:] = [value - 6 * FF for value in first[1:]]
        last = binary()
        last[15] -= 6 * FF
        for values, code in ((first, 0), (last, 14)):
            figures = bank.steps(values)
            self.assertEqual(figures["smallest_code"], code)
            self.assertAlmostEqual(figures["min_fraction"], 4.0 / (144.0 / 15))

    def test_flat_or_short_fails(self):
        with self.assertRaises(measure.MeasureError):
            bank.steps([200 * FF] * 16)
        with self.assertRaises(measure.MeasureError):
            bank.steps([200 * FF])
        with self.assertRaises(measure.MeasureError):
            bank.steps(binary()[:15] + [float("nan")])


class Capacitances(unittest.TestCase):
    def test_read_back(self):
        values = bank.capacitances(echoed(binary()))
        self.assertEqual(len(values), 16)
        self.assertAlmostEqual(values[3] / FF, 230.0)

    def test_missing_code_fails(self):
        text = "\n".join(line for line in echoed(binary()).splitlines() if not line.startswith("cbank5 "))
        with self.assertRaises(sim.SimError):
            bank.capacitances(text)

    def test_garbled_value_fails(self):
        with self.assertRaises(sim.SimError):
            bank.capacitances(echoed(binary()).replace("cbank9 = 2.900000e-13", "cbank9 = 2.9e-1x3"))

    def test_negative_or_nan_fails(self):
        for bad in ("-2.9e-13", "nan"):
            with self.assertRaises(measure.MeasureError):
                bank.capacitances(echoed(binary()).replace("cbank9 = 2.900000e-13", f"cbank9 = {bad}"))


class Deck(unittest.TestCase):
    def test_band0_is_the_code_lsb(self):
        self.assertEqual(bank.gate_levels(1, 1.8), [1.8, 0.0, 0.0, 0.0])
        self.assertEqual(bank.gate_levels(8, 1.8), [0.0, 0.0, 0.0, 1.8])

    def test_gates_through_the_top_resistance(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}):
            text = bank.deck(1.8, 0.9)
        self.assertIn("xbank6 p6 n6 g6_0 g6_1 g6_2 g6_3 vdd 0 bank", text)
        self.assertIn("vg6_1 g6_1_src 0 1.8\nrg6_1 g6_1_src g6_1 1000", text)
        self.assertIn("vg6_0 g6_0_src 0 0\n", text)
        self.assertIn("vp6 p6 0 dc 0.9000 ac 0.5\nvn6 n6 0 dc 0.9000 ac 0.5 180", text)
        self.assertIn("set num_threads=1", text)


if __name__ == "__main__":
    unittest.main()
