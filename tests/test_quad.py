import contextlib
import io
import os
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import quad  # noqa: E402
from benchlib import measure, sim  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FREQUENCY = 4.0e9
OMEGA = 2 * np.pi * FREQUENCY
STOP = quad.STOP


def grid(stop=STOP, step=1e-12):
    return np.arange(0, stop + step / 2, step)


def wave(t, lag_deg=0.0, amplitude=1.0, offset=0.0):
    """amplitude sin(omega t - lag) + offset."""
    return amplitude * np.sin(OMEGA * t - np.radians(lag_deg)) + offset


def pair(vectors, plus, minus, value, common=0.9):
    vectors[f"v({plus})"] = common + value / 2
    vectors[f"v({minus})"] = common - value / 2


def outputs(east_lag=90.0, west_lag=90.0, tank_lag=90.0, stop=STOP, east_offset=0.0, west_offset=0.0):
    """Tanks and buffer outputs, each Q lagging its I by the given degrees, with an offset
    on each side's Q output."""
    t = grid(stop)
    vectors = {"time": t}
    pair(vectors, "ip", "in", wave(t))
    pair(vectors, "qp", "qn", wave(t, tank_lag))
    for side, lag, offset in (("east", east_lag, east_offset), ("west", west_lag, west_offset)):
        pair(vectors, *quad.OUTPUTS[side, "i"], wave(t, 10.0), common=1.4)
        pair(vectors, *quad.OUTPUTS[side, "q"], wave(t, 10.0 + lag, offset=offset), common=1.4)
    return vectors


# between the last q crossings of the earlier window's i crossings and the first of the last
# window's, so that each window sees one lag alone
LAG_STEP_AT = 20.96e-9


def stepped(earlier_lag, last_lag, stop=STOP):
    """Tanks and both sides' outputs with Q lagging I by earlier_lag until LAG_STEP_AT and by
    last_lag after it."""
    t = grid(stop)
    lag = np.where(t < LAG_STEP_AT, earlier_lag, last_lag)
    vectors = {"time": t}
    pair(vectors, "ip", "in", wave(t))
    pair(vectors, "qp", "qn", wave(t, 90.0))
    for side in ("east", "west"):
        pair(vectors, *quad.OUTPUTS[side, "i"], wave(t, 10.0), common=1.4)
        pair(vectors, *quad.OUTPUTS[side, "q"], np.sin(OMEGA * t - np.radians(10.0 + lag)), common=1.4)
    return vectors


class EdgeError(unittest.TestCase):
    def test_i_leading_by_more_is_positive(self):
        t = grid()
        self.assertAlmostEqual(quad.edge_error(t, wave(t), wave(t, 93.0), 2e-9, "rise"), 3.0, delta=0.01)
        self.assertAlmostEqual(quad.edge_error(t, wave(t), wave(t, 87.0), 2e-9, "fall"), -3.0, delta=0.01)

    def test_swapped_tanks(self):
        t = grid()
        self.assertAlmostEqual(quad.edge_error(t, wave(t, 93.0), wave(t), 2e-9, "rise"), 177.0, delta=0.01)

    def test_rise_and_fall_apart(self):
        # an offset of sin(2 degrees) moves q's rising crossing 2 degrees earlier and its
        # falling crossing 2 degrees later
        t = grid()
        q = wave(t, 91.0, offset=np.sin(np.radians(2.0)))
        self.assertAlmostEqual(quad.edge_error(t, wave(t), q, 2e-9, "rise"), -1.0, delta=0.01)
        self.assertAlmostEqual(quad.edge_error(t, wave(t), q, 2e-9, "fall"), 3.0, delta=0.01)

    def test_other_frequency(self):
        t = grid()
        slow = np.sin(0.9 * OMEGA * t)
        late = np.sin(0.9 * OMEGA * t - np.radians(95.0))
        self.assertAlmostEqual(quad.edge_error(t, slow, late, 2e-9, "rise"), 5.0, delta=0.01)

    def test_too_few_cycles_fail(self):
        t = grid()
        with self.assertRaises(measure.MeasureError):
            quad.edge_error(t, wave(t), wave(t, 90.0), STOP - 1e-9, "rise")

    def test_dead_output_fails(self):
        t = grid()
        with self.assertRaises(measure.MeasureError):
            quad.edge_error(t, wave(t), np.zeros_like(t) + 0.1, 2e-9, "rise")


class Worst(unittest.TestCase):
    def test_worst_side_in_both_orders(self):
        errors = quad.output_errors(outputs(east_lag=91.0, west_lag=87.5))
        value, (side, _) = quad.worst(errors)
        self.assertAlmostEqual(value, -2.5, delta=0.01)
        self.assertEqual(side, "west")
        errors = quad.output_errors(outputs(east_lag=87.5, west_lag=91.0))
        value, (side, _) = quad.worst(errors)
        self.assertAlmostEqual(value, -2.5, delta=0.01)
        self.assertEqual(side, "east")

    def test_worst_keeps_a_positive_sign(self):
        self.assertEqual(quad.worst({"a": -1.0, "b": 2.0}), (2.0, "b"))
        self.assertEqual(quad.worst({"b": 2.0, "a": -1.0}), (2.0, "b"))

    def test_tank_and_outputs_apart(self):
        vectors = outputs(east_lag=92.0, west_lag=92.0, tank_lag=91.0)
        self.assertAlmostEqual(quad.worst(quad.tank_errors(vectors))[0], 1.0, delta=0.01)
        self.assertAlmostEqual(quad.worst(quad.output_errors(vectors))[0], 2.0, delta=0.01)

    def test_missing_output_fails(self):
        vectors = outputs()
        del vectors["v(ck_w_q_n)"]
        with self.assertRaises(measure.MeasureError):
            quad.output_errors(vectors)

    def test_no_errors_fail(self):
        with self.assertRaises(measure.MeasureError):
            quad.worst({})

    def test_garbled_file_fails(self):
        with self.assertRaises((sim.SimError, ValueError)):
            quad.output_errors(sim.read_vectors(CASES / "garbled_waves.txt"))


class RiseAndFall(unittest.TestCase):
    # an offset of sin(2 degrees) on Q gives -1 rising and +3 falling with a lag of 91
    OFFSET = np.sin(np.radians(2.0))

    def test_known_answer(self):
        errors = quad.output_errors(outputs(east_lag=91.0, west_lag=88.5, east_offset=self.OFFSET))
        result = quad.edge_worst(errors)
        self.assertAlmostEqual(result["rise"][0], -1.5, delta=0.01)
        self.assertEqual(result["rise"][1], "west")
        self.assertAlmostEqual(result["fall"][0], 3.0, delta=0.01)
        self.assertEqual(result["fall"][1], "east")
        self.assertAlmostEqual(quad.worst(errors)[0], 3.0, delta=0.01)

    def test_sides_swapped(self):
        errors = quad.output_errors(outputs(east_lag=88.5, west_lag=91.0, west_offset=self.OFFSET))
        result = quad.edge_worst(errors)
        self.assertAlmostEqual(result["rise"][0], -1.5, delta=0.01)
        self.assertEqual(result["rise"][1], "east")
        self.assertAlmostEqual(result["fall"][0], 3.0, delta=0.01)
        self.assertEqual(result["fall"][1], "west")

    def test_offset_of_other_sign(self):
        errors = quad.output_errors(outputs(east_lag=91.0, west_lag=90.0, east_offset=-self.OFFSET))
        result = quad.edge_worst(errors)
        self.assertAlmostEqual(result["rise"][0], 3.0, delta=0.01)
        self.assertAlmostEqual(result["fall"][0], -1.0, delta=0.01)

    def test_missing_edge_fails(self):
        errors = {("east", "rise"): 1.0, ("west", "rise"): 2.0}
        with self.assertRaises(measure.MeasureError):
            quad.edge_worst(errors)

    def test_non_finite_error_fails(self):
        errors = {("east", "rise"): 1.0, ("west", "rise"): 2.0, ("east", "fall"): float("nan"),
                  ("west", "fall"): 1.0}
        with self.assertRaises(measure.MeasureError):
            quad.edge_worst(errors)


class Settling(unittest.TestCase):
    def test_windows_apart(self):
        result = quad.settling(stepped(90.3, 90.33))
        self.assertAlmostEqual(result["earlier"], 0.3, delta=0.002)
        self.assertAlmostEqual(result["last"], 0.33, delta=0.002)
        self.assertAlmostEqual(result["move"], 0.03, delta=0.002)
        self.assertTrue(result["settled"])

    def test_move_beyond_the_limit_fails(self):
        result = quad.settling(stepped(90.3, 90.4))
        self.assertAlmostEqual(result["move"], 0.1, delta=0.002)
        self.assertFalse(result["settled"])
        result = quad.settling(stepped(90.4, 90.3))
        self.assertAlmostEqual(result["move"], -0.1, delta=0.002)
        self.assertFalse(result["settled"])

    def test_last_window_is_the_figure(self):
        vectors = stepped(88.0, 88.02)
        self.assertAlmostEqual(quad.settling(vectors)["last"], quad.worst(quad.output_errors(vectors))[0],
                               places=9)
        self.assertAlmostEqual(quad.settling(vectors)["earlier"], -2.0, delta=0.002)

    def test_short_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            quad.settling(stepped(90.3, 90.3, stop=STOP - 1e-9))

    def test_dead_output_fails(self):
        vectors = stepped(90.3, 90.3)
        vectors["v(ck_e_q_p)"] = np.full_like(vectors["time"], 1.4)
        vectors["v(ck_e_q_n)"] = np.full_like(vectors["time"], 1.4)
        with self.assertRaises(measure.MeasureError):
            quad.settling(vectors)


class Frequency(unittest.TestCase):
    def test_window_frequency(self):
        first, last, f_hz = quad.window(outputs())
        self.assertAlmostEqual(f_hz / FREQUENCY, 1.0, places=5)
        self.assertGreaterEqual(first, quad.SETTLED)
        self.assertAlmostEqual((last - first) * FREQUENCY % 1.0, 0.0, places=3)

    def test_tolerance(self):
        quad.check_frequency(4.019e9)
        quad.check_frequency(3.981e9)
        for f_hz in (4.021e9, 3.979e9, float("nan")):
            with self.assertRaises(measure.MeasureError):
                quad.check_frequency(f_hz)


class Phasor(unittest.TestCase):
    def test_amplitude_and_phase(self):
        t = grid()
        value = 0.7 * np.cos(OMEGA * t + np.radians(30.0)) + 0.2 + 0.1 * np.cos(3 * OMEGA * t)
        result = quad.phasor(t, value, FREQUENCY, 2e-9, 2e-9 + 20 / FREQUENCY)
        self.assertAlmostEqual(abs(result), 0.7, places=4)
        self.assertAlmostEqual(np.degrees(np.angle(result)), 30.0, places=2)

    def test_window_outside_fails(self):
        t = grid()
        with self.assertRaises(measure.MeasureError):
            quad.phasor(t, wave(t), FREQUENCY, 2e-9, STOP + 2e-9)

    def test_split(self):
        ign, igc, amplitude = quad.split(2.0 * np.exp(0.7j), (3.0 + 1.0j) * np.exp(0.7j))
        self.assertAlmostEqual(ign, 3.0)
        self.assertAlmostEqual(igc, 1.0)
        self.assertAlmostEqual(amplitude, 2.0)
        ign, igc, _ = quad.split(1.0, 3.0 - 1.0j)
        self.assertAlmostEqual(igc, -1.0)
        with self.assertRaises(measure.MeasureError):
            quad.split(0.0, 1.0)


def device_vectors(tank, plus, minus):
    """Device currents that deliver plus into the tank's plus node and minus into its minus
    node, each through the first nfet (side 1 and 2) and the first pfet, half each."""
    vectors = {name: np.zeros_like(plus) for name in quad.devices(tank)}
    vectors[quad.device_current("n", tank, 1, 0)] = -plus / 2
    vectors[quad.device_current("p", tank, 1, 0)] = plus / 2
    vectors[quad.device_current("n", tank, 2, 0)] = -minus / 2
    vectors[quad.device_current("p", tank, 2, 0)] = minus / 2
    return vectors


class ActiveCurrent(unittest.TestCase):
    def test_signs_of_nfets_and_pfets(self):
        current = np.array([1e-3, -2e-3])
        vectors = device_vectors("i", current, -current)
        np.testing.assert_allclose(quad.active_current(vectors, "i"), current)

    def test_common_current_cancels(self):
        current = np.array([1e-3, 3e-3])
        vectors = device_vectors("q", current, current)
        np.testing.assert_allclose(quad.active_current(vectors, "q"), 0.0)

    def test_missing_device_fails(self):
        vectors = device_vectors("i", np.ones(2), np.ones(2))
        del vectors[quad.device_current("p", "i", 2, 9)]
        with self.assertRaises(measure.MeasureError):
            quad.active_current(vectors, "i")

    def test_every_cross_coupled_device(self):
        self.assertEqual(len(quad.devices("i")), 32)
        self.assertIn("@m.xqvco.xpq2_9.msky130_fd_pr__pfet_01v8_lvt[id]", quad.devices("q"))


COIL_LOG = """@l.xcoil_i.l1[inductance] = 7.518750e-10
@l.xcoil_i.l2[inductance] = 7.518750e-10
@r.xcoil_i.r1[resistance] = 1.713596e+00
@r.xcoil_i.r2[resistance] = 1.713596e+00
@l.xcoil_q.l1[inductance] = 7.481250e-10
@l.xcoil_q.l2[inductance] = 7.481250e-10
@r.xcoil_q.r1[resistance] = 1.713596e+00
@r.xcoil_q.r2[resistance] = 1.713596e+00
"""


class TankModel(unittest.TestCase):
    def linear_tank(self, r=400.0, c=1.05e-12, inductance=1.5e-9, resistance=3.0, amplitude=1.1):
        parallel = inductance * (1 + (resistance / (OMEGA * inductance)) ** 2)
        voltage = amplitude * np.exp(0.3j)
        current = voltage * (1 / r + 1j * (OMEGA * c - 1 / (OMEGA * parallel)))
        return voltage, current, parallel

    def test_known_tank(self):
        voltage, current, parallel = self.linear_tank()
        model = quad.tank_model(voltage, current, OMEGA, 1.5e-9, 3.0)
        self.assertAlmostEqual(model["r"], 400.0, places=6)
        self.assertAlmostEqual(model["c"] / 1.05e-12, 1.0, places=9)
        self.assertAlmostEqual(model["ign"], 1.1 / 400.0, places=12)
        self.assertAlmostEqual(model["omega0"], 1 / np.sqrt(parallel * 1.05e-12), delta=1.0)

    def test_psi_of_a_tank_above_its_natural_frequency(self):
        voltage, current, parallel = self.linear_tank(c=1.1e-12)
        model = quad.tank_model(voltage, current, OMEGA, 1.5e-9, 3.0)
        psi = np.degrees(np.arctan(400.0 * (OMEGA * 1.1e-12 - 1 / (OMEGA * parallel))))
        self.assertGreater(psi, 10.0)
        self.assertAlmostEqual(model["psi"], psi, places=6)

    def test_tank_below_its_current_lags(self):
        voltage, current, parallel = self.linear_tank(c=0.95e-12)
        model = quad.tank_model(voltage, current, OMEGA, 1.5e-9, 3.0)
        psi = np.degrees(np.arctan(400.0 * (OMEGA * 0.95e-12 - 1 / (OMEGA * parallel))))
        self.assertLess(psi, -1.0)
        self.assertAlmostEqual(model["psi"], psi, places=6)

    def test_negative_conductance_fails(self):
        voltage, current, _ = self.linear_tank()
        with self.assertRaises(measure.MeasureError):
            quad.tank_model(voltage, -current.real + 1j * current.imag, OMEGA, 1.5e-9, 3.0)

    def test_coil_from_log(self):
        inductance, resistance = quad.coil(COIL_LOG, "i")
        self.assertAlmostEqual(inductance, 1.50375e-9, places=15)
        self.assertAlmostEqual(resistance, 3.427192, places=6)
        inductance, _ = quad.coil(COIL_LOG, "q")
        self.assertAlmostEqual(inductance, 1.49625e-9, places=15)

    def test_coil_missing_fails(self):
        with self.assertRaises(sim.SimError):
            quad.coil(COIL_LOG.replace("@r.xcoil_q.r2", "@r.xcoil_q.r3"), "q")


class Formula(unittest.TestCase):
    def test_two_linear_tanks(self):
        """Tanks that share R and C, with coils 0.5% apart, carrying the currents of the
        linear model: the formula follows from the known R, C and natural frequencies."""
        r, c, resistance = 380.0, 1.09e-12, 3.4
        t = grid(STOP, 0.5e-12)
        vectors = {"time": t}
        coils = {"i": 1.50375e-9, "q": 1.49625e-9}
        log = ""
        expected = {}
        for tank, phase in (("i", 0.0), ("q", -np.pi / 2 - 0.02)):
            parallel = coils[tank] * (1 + (resistance / (OMEGA * coils[tank])) ** 2)
            admittance = 1 / r + 1j * (OMEGA * c - 1 / (OMEGA * parallel))
            voltage = 1.1 * np.exp(1j * phase)
            current = voltage * admittance
            pair(vectors, *quad.TANKS[tank], np.real(voltage * np.exp(1j * OMEGA * t)))
            driven = np.real(current * np.exp(1j * OMEGA * t))
            vectors.update(device_vectors(tank, driven, -driven))
            expected[tank] = (1 / np.sqrt(parallel * c), abs(1.1 * admittance.imag))
            coil = quad.COILS[tank]
            log += (f"@l.{coil}.l1[inductance] = {coils[tank] / 2:.9e}\n@l.{coil}.l2[inductance] = "
                    f"{coils[tank] / 2:.9e}\n@r.{coil}.r1[resistance] = {resistance / 2}\n"
                    f"@r.{coil}.r2[resistance] = {resistance / 2}\n")
        result = quad.formula_figures(vectors, log)
        delta = expected["i"][0] - expected["q"][0]
        igc = (expected["i"][1] + expected["q"][1]) / 2
        theta = np.degrees((1.1 / r / igc) ** 2 * r * c * delta)
        self.assertAlmostEqual(result["delta_omega"] / delta, 1.0, places=3)
        self.assertAlmostEqual(result["mean"]["r"], r, places=2)
        self.assertAlmostEqual(result["formula_deg"] / theta, 1.0, places=3)
        self.assertLess(result["formula_deg"], 0)
        # the i tank's larger coil puts it below the oscillation, so its current leads more
        self.assertGreater(result["tanks"]["i"]["psi"], result["tanks"]["q"]["psi"])


def formula_result(psi_i=25.0, psi_q=19.0, q=10.0, fractional=-0.0025):
    """formula_figures' result for two tanks of known phases, Q and delta-omega/omega."""
    r = 400.0
    return {"tanks": {"i": {"psi": psi_i}, "q": {"psi": psi_q}}, "mean": {"r": r, "c": q / (r * OMEGA)},
            "omega": OMEGA, "delta_omega": fractional * OMEGA}


class Series(unittest.TestCase):
    # 10 x -0.0025 x cos(22 deg)^2 / 1.2 rad
    ESTIMATE = -1.02616

    def test_known_answer(self):
        result = quad.series_figures(formula_result(), -2.5)
        self.assertEqual(result["psi"], {"i": 25.0, "q": 19.0})
        self.assertAlmostEqual(result["psi0"], 22.0)
        self.assertAlmostEqual(result["s"], 1.2)
        self.assertAlmostEqual(result["q"], 10.0)
        self.assertAlmostEqual(result["series_deg"], self.ESTIMATE, places=4)

    def test_tank_phases_swapped(self):
        result = quad.series_figures(formula_result(psi_i=19.0, psi_q=25.0), -2.5)
        self.assertAlmostEqual(result["s"], -1.2)
        self.assertAlmostEqual(result["series_deg"], -self.ESTIMATE, places=4)

    def test_error_of_other_sign(self):
        result = quad.series_figures(formula_result(psi_i=19.0, psi_q=25.0, fractional=0.0025), 2.5)
        self.assertAlmostEqual(result["s"], 1.2)
        self.assertAlmostEqual(result["series_deg"], -self.ESTIMATE, places=4)

    def test_estimate_has_the_formula_sign(self):
        """Today's core at tank mismatch 0.005: the I tank's larger coil gives it the larger
        phase and the formula's negative sign, and s comes out positive."""
        result = quad.series_figures(formula_result(psi_i=22.8, psi_q=19.9), -2.5)
        self.assertGreater(result["s"], 0)
        self.assertLess(result["series_deg"], 0)

    def test_small_or_missing_tank_error_fails(self):
        for error in (0.0, 0.05, -0.099, float("nan"), float("inf")):
            with self.assertRaises(measure.MeasureError):
                quad.series_figures(formula_result(), error)
        quad.series_figures(formula_result(), 0.1)

    def test_equal_tank_phases_fail(self):
        with self.assertRaises(ValueError):
            quad.series_figures(formula_result(psi_i=20.0, psi_q=20.0), -2.5)

    def test_missing_tank_fails(self):
        result = formula_result()
        del result["tanks"]["q"]
        with self.assertRaises(KeyError):
            quad.series_figures(result, -2.5)


class Deck(unittest.TestCase):
    def test_kicks_in_sequence(self):
        lines = quad.kick_lines(1.1, {"i": 1.0, "q": 1.05}).splitlines()
        self.assertEqual(lines[0], ".ic v(ip)=1.0000 v(in)=1.0000 v(qp)=1.0500 v(qn)=1.0500")
        kick_i = next(line for line in lines if line.startswith("ikick_i")).split()
        kick_q = next(line for line in lines if line.startswith("ikick_q")).split()
        self.assertEqual(kick_i[1:3], ["in", "ip"])
        self.assertEqual(kick_q[1:3], ["qn", "qp"])
        self.assertAlmostEqual((float(kick_q[5]) - float(kick_i[5])) * FREQUENCY, 0.25, places=6)
        # charge of amplitude times the tank capacitance
        self.assertAlmostEqual(float(kick_i[4]) * quad.KICK_WIDTH / (quad.TANK_FARADS * 1.1), 1.0, places=4)

    def test_start_follows_tank_mismatch(self):
        lock = {"running": {"nb_vco": 0.84}, "mismatches": (-0.005, 0.0, 0.005),
                "split": {"xqvco.taili": (0.31, 0.30, 0.29), "i": (1.05, 1.04, 1.03), "q": (1.03, 1.04, 1.06)}}
        running, common = quad.start_values(lock, 0.005)
        self.assertEqual(running, {"nb_vco": 0.84, "xqvco.taili": 0.29})
        self.assertEqual(common, {"i": 1.03, "q": 1.06})
        running, common = quad.start_values(lock, -0.0025)
        self.assertAlmostEqual(running["xqvco.taili"], 0.305)
        self.assertAlmostEqual(common["q"], 1.035)

    def test_start_needs_both_tanks(self):
        mismatches = (-0.005, 0.0, 0.005)
        lock = {"running": {}, "mismatches": mismatches, "split": {"i": (1.05, 1.04, 1.03)}}
        with self.assertRaises(measure.MeasureError):
            quad.start_values(lock, 0.0)
        lock = {"running": {}, "mismatches": mismatches, "split": {"i": (1.05, 1.04), "q": (1.05, 1.04, 1.03)}}
        with self.assertRaises(measure.MeasureError):
            quad.start_values(lock, 0.0)

    def test_every_corner_has_a_start(self):
        table = quad.load_lock()
        self.assertEqual(set(table), {"tt", "slow", "fast"})
        for corner, lock in table.items():
            for mismatch in (-0.005, 0.005):
                running, common = quad.start_values(lock, mismatch)
                self.assertTrue(running, corner)
                self.assertLess(abs(common["i"] - common["q"]), 0.1, corner)

    def test_start_values_reach_the_deck(self):
        lines = "".join(f" v({node})={value:.5f}" for node, value in quad.start_values(quad.load_lock()["tt"],
                                                                                        0.005)[0].items())
        self.assertIn(" v(nb_vco)=0.84270", lines)

    def test_missing_start_node_fails(self):
        log = "Warning : IC on non-existent node - xqvco.taili, ignored\n   Please check line .ic ...\n"
        with self.assertRaises(measure.MeasureError):
            quad.check_start_nodes(log)
        quad.check_start_nodes("Note: Simulation executed from .control section\n")

    def test_anchor_must_be_there_once(self):
        self.assertEqual(quad.insert_before("a\n.endc\n", ".endc", "x\n"), "a\nx\n.endc\n")
        for text in ("a\n", ".endc\n.endc\n"):
            with self.assertRaises(measure.MeasureError):
                quad.insert_before(text, ".endc", "x\n")

    def test_formula_without_tank_mismatch_fails_before_simulating(self):
        environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25",
                       "SIGNOFF_TANK_MISMATCH": "0"}
        with mock.patch.dict(os.environ, environment), mock.patch.object(sim, "run") as run:
            with self.assertRaises(measure.MeasureError):
                quad.main(["--formula"])
            run.assert_not_called()

    def test_unknown_corner_fails(self):
        environment = {"SIGNOFF_CORNER": "hot", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25"}
        with mock.patch.dict(os.environ, environment), mock.patch.object(sim, "run") as run:
            with self.assertRaises(measure.MeasureError):
                quad.main([])
            run.assert_not_called()


LOCK_TEXT = """mismatches = [-0.005, 0.0, 0.005]

[tt]
band = 7
vctrl = 0.7671
amplitude = 1.072

[tt.running]
nb_vco = 0.8427

[tt.split]
"xqvco.tail_bias" = [0.31, 0.30, 0.29]
i = [1.0515, 1.0406, 1.0289]
q = [1.0288, 1.0406, 1.0515]
"""


class LockTable(unittest.TestCase):
    def load(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "lock.toml"
            path.write_text(text)
            return quad.load_lock(path)

    def test_new_nodes_are_data(self):
        lock = self.load(LOCK_TEXT)["tt"]
        running, common = quad.start_values(lock, 0.0025)
        self.assertEqual(set(running), {"nb_vco", "xqvco.tail_bias"})
        self.assertAlmostEqual(running["xqvco.tail_bias"], 0.295)
        self.assertAlmostEqual(common["q"], (1.0406 + 1.0515) / 2)
        self.assertEqual(lock["band"], 7)

    def test_bad_tables_fail(self):
        broken = {
            "garbled": LOCK_TEXT.replace("band = 7", "band = = 7"),
            "no mismatches": LOCK_TEXT.replace("mismatches = [-0.005, 0.0, 0.005]", ""),
            "falling mismatches": LOCK_TEXT.replace("[-0.005, 0.0, 0.005]", "[0.005, 0.0, -0.005]"),
            "short split": LOCK_TEXT.replace("[0.31, 0.30, 0.29]", "[0.31, 0.30]"),
            "no q tank": LOCK_TEXT.replace("q = [1.0288, 1.0406, 1.0515]", ""),
            "text value": LOCK_TEXT.replace("nb_vco = 0.8427", 'nb_vco = "0.8427"'),
            "no vctrl": LOCK_TEXT.replace("vctrl = 0.7671", ""),
            "band out of range": LOCK_TEXT.replace("band = 7", "band = 16"),
            "no corner": "mismatches = [-0.005, 0.0, 0.005]\n",
            "node twice": LOCK_TEXT.replace("nb_vco = 0.8427", '"xqvco.tail_bias" = 0.3'),
        }
        for name, text in broken.items():
            with self.assertRaises(measure.MeasureError, msg=name):
                self.load(text)

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            quad.load_lock(pathlib.Path(tempfile.gettempdir()) / "no_such_lock_table.toml")


class MainSettling(unittest.TestCase):
    def run_main(self, vectors):
        environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25",
                       "SIGNOFF_TANK_MISMATCH": "0.005"}
        printed = io.StringIO()
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {**environment,
                                                                                 "SIGNOFF_DIR": folder}), \
                mock.patch.object(quad, "deck", return_value=""), mock.patch.object(sim, "run", return_value=""), \
                mock.patch.object(sim, "read_vectors", return_value=vectors), \
                mock.patch.object(quad.vco, "netlist_cells", return_value=set()), \
                mock.patch.object(quad.vco, "outside_netlist", return_value=[]), \
                contextlib.redirect_stdout(printed):
            try:
                quad.main([])
            finally:
                self.printed = printed.getvalue()

    def test_settled_run_prints_its_figures(self):
        self.run_main(stepped(90.3, 90.32))
        self.assertIn("error_earlier_window_deg = 0.3000", self.printed)
        self.assertIn("error_rise_deg = 0.3200", self.printed)
        self.assertIn("error_fall_deg = 0.3200", self.printed)

    def test_settling_run_fails_after_printing(self):
        with self.assertRaises(measure.MeasureError):
            self.run_main(stepped(90.3, 90.4))
        self.assertIn("error_move_deg = 0.1000", self.printed)


if __name__ == "__main__":
    unittest.main()
