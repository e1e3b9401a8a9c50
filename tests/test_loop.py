import os
import pathlib
import shutil
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import model  # noqa: E402
from benchlib import measure, sim, top  # noqa: E402

VDD = 1.8
FIRST = 11e-9
DECK_FILES = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


def waves(errors, vctrl_step=0.0, vco_hz=4.0e9, stop=None, c1_step=None):
    """Reference edges every 8 ns from FIRST; divider edges later by errors[k]; C1 moves
    with vctrl unless given its own step."""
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
    ramp = np.clip((t - FIRST) / (stop - FIRST), 0, 1)
    c1_step = vctrl_step if c1_step is None else c1_step
    return {"time": t, "v(ref_clk)": square(ref_edges), "v(div_clk)": square(div_edges),
            "v(vctrl)": 0.8 + vctrl_step * ramp, "v(xpll.xfilter.n1)": 0.8 + c1_step * ramp,
            "v(xpll.ip)": 0.9 + 0.5 * np.sin(phase), "v(xpll.in)": 0.9 - 0.5 * np.sin(phase)}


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


class PairedErrors(unittest.TestCase):
    def test_exact_count_and_sign(self):
        errors = [50e-12, -20e-12, 7e-12, 3e-12]
        found = loop.paired_errors(waves(errors), VDD, FIRST, 3)
        self.assertEqual(found.size, 3)
        self.assertTrue(np.allclose(found, errors[:3], atol=1.5e-12))

    def test_too_few_reference_edges_fail(self):
        with self.assertRaises(measure.MeasureError):
            loop.paired_errors(waves([5e-12] * 3), VDD, FIRST, 4)

    def test_missing_divided_edge_fails(self):
        w = waves([5e-12] * 4)
        late = w["time"] > FIRST + 12e-9
        w["v(div_clk)"] = np.where(late, 0.0, w["v(div_clk)"])
        with self.assertRaises(measure.MeasureError):
            loop.paired_errors(w, VDD, FIRST, 3)


class NextPair(unittest.TestCase):
    def test_first_pause_after_the_settled_cycles(self):
        self.assertEqual(loop.next_pair([], 64), 7)

    def test_count_from_the_last_error_outside(self):
        self.assertEqual(loop.next_pair([50e-12, 30e-12, 12e-12], 64), 10)
        self.assertEqual(loop.next_pair([50e-12, 30e-12, 9e-12, -4e-12], 64), 9)
        self.assertEqual(loop.next_pair([-50e-12, -30e-12, -9e-12, 4e-12], 64), 9)

    def test_ends_after_eight_within(self):
        errors = [50e-12, 20e-12] + [3e-12] * 8
        self.assertIsNone(loop.next_pair(errors, 64))
        self.assertEqual(loop.next_pair(errors[:-1], 64), 9)

    def test_leaving_again_starts_the_count_again(self):
        errors = [50e-12, 20e-12] + [3e-12] * 5 + [-10.5e-12] + [2e-12] * 2
        self.assertEqual(loop.next_pair(errors, 64), 15)
        self.assertEqual(loop.next_pair(errors[:8], 64), 15)

    def test_limit_itself_is_within(self):
        self.assertIsNone(loop.next_pair([20e-12] + [10e-12] * 8, 64))
        self.assertIsNone(loop.next_pair([20e-12] + [-10e-12] * 8, 64))

    def test_cap(self):
        errors = [20e-12] * 62
        self.assertEqual(loop.next_pair(errors, 64), 64)
        self.assertIsNone(loop.next_pair([20e-12] * 65, 64))
        self.assertIsNone(loop.next_pair([2e-12] * 3 + [20e-12] * 62, 64))

    def test_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            loop.next_pair([50e-12, float("nan")], 64)


class CountedEnd(unittest.TestCase):
    def test_pauses_and_exact_end(self):
        errors = [50e-12, 30e-12, 12e-12, 8e-12, -11e-12] + [4e-12] * 9
        counter = loop.CountedEnd(VDD, cap=64)
        w = waves(errors)
        self.assertAlmostEqual(counter(FIRST, None), FIRST + 7 * 8e-9 + 2e-9)
        self.assertAlmostEqual(counter(FIRST, w), FIRST + 12 * 8e-9 + 2e-9)
        self.assertAlmostEqual(counter.first.result(), 50e-12, delta=1.5e-12)
        self.assertIsNone(counter(FIRST, w))
        self.assertEqual(counter.errors.size, 13)
        self.assertAlmostEqual(loop.largest_recent(counter.errors), 4.0, delta=1.5)

    def test_short_segment_fails(self):
        counter = loop.CountedEnd(VDD, cap=64)
        counter(FIRST, None)
        with self.assertRaises(measure.MeasureError):
            counter(FIRST, waves([50e-12] * 5))


class PausedRun(unittest.TestCase):
    """The pauses through ngspice's pipe on a deck of two sources, whose divided edges
    come late by known errors."""

    def deck(self, errors, period=8e-9, first=10e-9):
        points = ["0 0"]
        for k, error in enumerate(errors):
            edge = first + k * period + error
            points += [f"{edge - 50e-12:.6e} 0", f"{edge + 50e-12:.6e} {VDD}",
                       f"{edge + 4e-9 - 50e-12:.6e} {VDD}", f"{edge + 4e-9 + 50e-12:.6e} 0"]
        return f"""paused run test
vref ref_clk 0 pulse(0 {VDD} {first - 50e-12:.6e} 100p 100p 3.9n {period:g})
rref ref_clk 0 1k
vdiv div_clk 0 pwl({" ".join(points)})
rdiv div_clk 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.end
"""

    def setUp(self):
        self.directory = pathlib.Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.directory)

    def run_counted(self, errors, cap=64, pause=None):
        counter = loop.CountedEnd(VDD, cap=cap)
        stop = 10e-9 + len(errors) * 8e-9
        top.paused_run(self.deck(errors), "paused", self.directory, stop,
                       pause or (lambda waves: counter(10e-9, waves)), "v(ref_clk) v(div_clk)")
        return counter

    def test_ends_exactly_eight_pairs_after_entering(self):
        errors = [50e-12, 30e-12, 12e-12, 9e-12, -11e-12] + [4e-12] * 8 + [30e-12] * 10
        counter = self.run_counted(errors)
        self.assertEqual(counter.errors.size, 13)
        self.assertTrue(np.allclose(counter.errors, errors[:13], atol=1e-12))
        written = sim.read_vectors(self.directory / "waves.txt")
        self.assertLess(written["time"][-1], 10e-9 + 13 * 8e-9)
        self.assertGreater(written["time"][-1], 10e-9 + 12 * 8e-9 + 2e-9)

    def test_cap_ends_a_run_that_never_settles(self):
        counter = self.run_counted([20e-12] * 14, cap=11)
        self.assertEqual(counter.errors.size, 12)
        self.assertAlmostEqual(loop.largest_recent(counter.errors), 20.0, delta=1.0)

    def test_pause_past_the_end_fails(self):
        with self.assertRaises(sim.SimError):
            self.run_counted([20e-12] * 6)

    def test_failed_measurement_stops_the_run(self):
        def broken(waves):
            if waves is None:
                return 20e-9
            raise measure.MeasureError("garbled segment")
        with self.assertRaises(measure.MeasureError):
            self.run_counted([5e-12] * 6, pause=broken)

    def test_missing_segment_fails(self):
        with mock.patch.object(top, "SEGMENT", "absent/segment.txt"):
            with self.assertRaises(sim.SimError):
                self.run_counted([5e-12] * 12)

    def test_deck_error_fails(self):
        deck = self.deck([5e-12] * 4).replace("rdiv div_clk 0 1k", "xbad div_clk 0 nosuchcell")
        with self.assertRaises(sim.SimError):
            top.paused_run(deck, "paused", self.directory, 40e-9, lambda waves: None if waves else 20e-9,
                           "v(ref_clk) v(div_clk)")


class Search(unittest.TestCase):
    # band frequencies at the search code, falling 1.2% a band
    def counts(self, top_hz, end_hz=None):
        asked = []

        def count(band, code):
            asked.append((band, code))
            if code != model.SEARCH_CODE:
                return model.window_count(end_hz)
            return model.window_count(top_hz * (1 - 0.012) ** band)
        return count, asked

    def test_highest_band_not_above_the_target(self):
        # band 6 at 3.9985 GHz, band 5 at 4.0471 GHz
        count, asked = self.counts(4.0e9 / (1 - 0.012) ** 6 * 0.99962)
        self.assertEqual(loop.logic_search(count), 6)
        self.assertEqual([band for band, _ in asked], [7, 3, 5, 6])

    def test_one_count_above_is_too_fast(self):
        # band 4 counts 257 at 4.0160 GHz and is passed over for band 5
        count, _ = self.counts(4.0160e9 / (1 - 0.012) ** 4)
        self.assertEqual(loop.logic_search(count), 5)
        count, _ = self.counts(4.0155e9 / (1 - 0.012) ** 4)
        self.assertEqual(loop.logic_search(count), 4)

    def test_end_bands_recounted(self):
        count, asked = self.counts(3.95e9, end_hz=4.01e9)
        self.assertEqual(loop.logic_search(count), 0)
        self.assertEqual(asked[-1], (0, loop.HIGH_CODE))
        count, _ = self.counts(3.95e9, end_hz=3.97e9)
        with self.assertRaises(measure.MeasureError):
            loop.logic_search(count)
        count, asked = self.counts(5.0e9, end_hz=3.99e9)
        self.assertEqual(loop.logic_search(count), 15)
        self.assertEqual(asked[-1], (15, loop.LOW_CODE))
        count, _ = self.counts(5.0e9, end_hz=4.03e9)
        self.assertEqual(loop.logic_search(count), 15)
        count, _ = self.counts(5.0e9, end_hz=4.05e9)
        with self.assertRaises(measure.MeasureError):
            loop.logic_search(count)


class ForcedBand(unittest.TestCase):
    def test_band_or_none(self):
        self.assertIsNone(loop.forced_band([]))
        self.assertEqual(loop.forced_band(["--band", "5"]), 5)
        self.assertEqual(loop.forced_band(["--band", "12"]), 12)

    def test_garbled_fails(self):
        for arguments in (["--band"], ["--band", "five"], ["--band", "16"], ["--band", "-1"], ["5"],
                          ["--bands", "5"], ["--band", "5", "6"]):
            with self.assertRaises(measure.MeasureError):
                loop.forced_band(arguments)


class Agreement(unittest.TestCase):
    def test_known_answer(self):
        transistor = [50e-12, 30e-12, 10e-12, 0.0, -5e-12]
        modelled = [50e-12, 33e-12, 16e-12, 1e-12, -4e-12, -2e-12]
        pct, pair = loop.agreement_pct(transistor, modelled)
        self.assertAlmostEqual(pct, 12.0, places=6)
        self.assertEqual(pair, 2)
        pct, pair = loop.agreement_pct(modelled[:5], transistor + [0.0])
        self.assertAlmostEqual(pct, 12.0, places=6)

    def test_scaled_by_the_start_error(self):
        pct, _ = loop.agreement_pct([-25e-12, -10e-12, 0.0], [-25e-12, -13e-12, 0.0])
        self.assertAlmostEqual(pct, 12.0, places=6)

    def test_short_model_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            loop.agreement_pct([50e-12, 30e-12, 10e-12], [50e-12, 30e-12])

    def test_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            loop.agreement_pct([0.0, 1e-12], [0.0, 1e-12])
        with self.assertRaises(measure.MeasureError):
            loop.agreement_pct([50e-12, float("nan")], [50e-12, 1e-12])


class StepLog(unittest.TestCase):
    LOG = """preset 8.912e-01 8.871e-01 3.2e-07
case step 3.200000000000000e-07
pair 3.200000000000000e-07 3.200500000000000e-07
pair 3.280000000000000e-07 3.280300000000000e-07
pair 3.360000000000000e-07 3.359900000000000e-07
end step 3.400000000000000e-07
done
"""

    def setUp(self):
        self.directory = pathlib.Path(tempfile.mkdtemp())
        self.path = self.directory / "tb_model_step.log"

    def tearDown(self):
        shutil.rmtree(self.directory)

    def test_known_errors(self):
        self.path.write_text(self.LOG)
        errors, preset = loop.step_log(self.path)
        self.assertTrue(np.allclose(errors, [50e-12, 30e-12, -10e-12], atol=1e-15))
        self.assertAlmostEqual(preset["vlock"], 0.8912)
        self.assertAlmostEqual(preset["vctrl"], 0.8871)

    def test_missing_log_fails(self):
        with self.assertRaises(measure.MeasureError):
            loop.step_log(self.path)

    def test_unfinished_or_garbled_log_fails(self):
        self.path.write_text(self.LOG.replace("end step 3.400000000000000e-07\n", ""))
        with self.assertRaises(measure.MeasureError):
            loop.step_log(self.path)
        self.path.write_text(self.LOG.replace("3.280300000000000e-07", "3.28O3e-07"))
        with self.assertRaises(measure.MeasureError):
            loop.step_log(self.path)
        self.path.write_text(self.LOG.replace("preset 8.912e-01 8.871e-01 3.2e-07\n", ""))
        with self.assertRaises(measure.MeasureError):
            loop.step_log(self.path)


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


class StartStep(unittest.TestCase):
    def run_waves(self, step, stop=4.5e-9):
        t = np.arange(0.0, stop, 1e-12)
        # the step settles within a ns of the start and then holds
        return {"time": t, "v(vctrl)": 0.70 + step * np.clip(t / 1e-9, 0, 1)}

    def test_known_step_and_sign(self):
        self.assertAlmostEqual(top.start_step(self.run_waves(0.024), 0.70), 0.024, delta=1e-6)
        self.assertAlmostEqual(top.start_step(self.run_waves(-0.012), 0.70), -0.012, delta=1e-6)

    def test_measured_from_the_preset(self):
        self.assertAlmostEqual(top.start_step(self.run_waves(0.024), 0.68), 0.044, delta=1e-6)

    def test_short_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            top.start_step(self.run_waves(0.024, stop=3e-9), 0.70)

    def test_garbled_fails(self):
        w = self.run_waves(0.024)
        w["v(vctrl)"][3000] = np.nan
        with self.assertRaises(measure.MeasureError):
            top.start_step(w, 0.70)

    def test_warm_up_takes_the_same_step(self):
        t = np.arange(0.0, top.WARM_UP, 1e-12)
        w = {"time": t, "v(vctrl)": 0.70 + 0.024 * np.clip(t / 1e-9, 0, 1)}
        w.update({f"v({node})": np.full_like(t, 0.3) for node in top.SLOW_NODES})
        with mock.patch.dict(os.environ, DECK_FILES), mock.patch.object(top.sim, "run"), \
                mock.patch.object(top.sim, "read_vectors", return_value=w):
            start, jump = top.warm_up(pathlib.Path("unused"), VDD, 7, 0.70, "pre")
        self.assertAlmostEqual(jump, 0.024, delta=1e-6)
        self.assertEqual(set(start), set(top.SLOW_NODES))


class RunningValues(unittest.TestCase):
    RUNNING = {"xqvco.taili": 0.2025, "xqvco.tailq": 0.2027, "xqvco.gate": 0.8348, "nb_vco": 0.8341}

    def test_named_as_in_the_top(self):
        values = top.in_top(self.RUNNING)
        self.assertEqual(set(values), set(top.SLOW_NODES))
        self.assertEqual(values["xpll.xqvco.tailq"], 0.2027)
        self.assertEqual(values["xpll.nb_vco"], 0.8341)

    def test_missing_node_fails(self):
        running = dict(self.RUNNING)
        del running["xqvco.gate"]
        with self.assertRaises(measure.MeasureError):
            top.in_top(running)

    def test_garbled_value_fails(self):
        with self.assertRaises(measure.MeasureError):
            top.in_top({**self.RUNNING, "nb_vco": float("nan")})

    def test_preset_starts_from_the_running_values(self):
        decks = []

        def run(deck, name, directory, **keywords):
            decks.append((name, deck))

        def passing(path):
            t = np.arange(0.0, top.WARM_UP, 1e-12)
            phase = 2 * np.pi * top.F_TARGET * t
            return {"time": t, "v(vctrl)": np.full_like(t, 0.7), "v(xpll.xfilter.n1)": np.full_like(t, 0.7),
                    "v(xpll.ip)": 0.9 + 0.5 * np.sin(phase), "v(xpll.in)": 0.9 - 0.5 * np.sin(phase),
                    "v(div_clk)": np.where((t > 11e-9) & ((t - 11e-9) % 8e-9 < 4e-9), VDD, 0.0)}

        pump = {"xpll.xpump.rm": 0.7}
        with mock.patch.dict(os.environ, DECK_FILES), mock.patch.object(top.sim, "run", side_effect=run), \
                mock.patch.object(top.sim, "read_vectors", side_effect=passing), \
                mock.patch.object(top, "pump_running", return_value=pump):
            preset = top.preset_passes(pathlib.Path("unused"), VDD, 7, 0.7, 1.3e8, "pre", running=self.RUNNING)
        names = [name for name, _ in decks]
        self.assertEqual(names, ["pre_start", "pre_preset0"])
        self.assertIn("tran 2p 4.500000e-09 ", decks[0][1])
        self.assertIn("v(xpll.xqvco.taili)=0.20250", decks[1][1])
        self.assertEqual(preset["start"], {**top.in_top(self.RUNNING), **pump})
        self.assertAlmostEqual(preset["lag"], 0.0, delta=0.5e-12)


class Solver(unittest.TestCase):
    def test_top_solves_with_klu(self):
        with mock.patch.dict(os.environ, DECK_FILES):
            deck = top.transistor_deck(VDD, 7, 0.7, 0.02, 20e-9)
        self.assertIn(".options method=trap reltol=1e-4 klu\n", deck)

    def test_oscillator_solves_with_klu(self):
        cells = {"varactor", "bank", "coil", "preamp", "qbuf", "pi_load", "spine", "bias", "div_release",
                 "div2_cml_rst", "div2_cml_srst", "cml2cmos_dc", "div2_tspc", "div2_tspc_set", "dff_tspc"}
        with mock.patch.dict(os.environ, {**DECK_FILES, "SIGNOFF_VDD": "1.8"}):
            solved = loop.vco.deck(7, 0.7, "point", cells)
            with mock.patch.object(loop.vco, "OPTIONS", ()):
                plain = loop.vco.deck(7, 0.7, "point", cells)
        self.assertIn(".options method=trap reltol=1e-4 klu\n", solved)
        self.assertIn(".options method=trap reltol=1e-4\n", plain)


class SourceStepping(unittest.TestCase):
    FAILED = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
              "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
              "Note: Starting source stepping\nNote: Source stepping completed\n")
    FOUND = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"

    def test_reads_the_log(self):
        self.assertTrue(top.gmin_failed(self.FAILED))
        self.assertFalse(top.gmin_failed(self.FOUND))
        self.assertFalse(top.gmin_failed(self.FAILED.replace("Source stepping completed", "")))
        self.assertFalse(top.gmin_failed(""))
        self.assertFalse(top.gmin_failed(None))

    def test_later_decks_skip_gmin_stepping(self):
        with mock.patch.dict(os.environ, DECK_FILES), mock.patch.object(top, "source_stepping", False):
            with mock.patch.object(top.sim, "run", return_value=self.FOUND):
                top.run_top("deck", "first", "here")
            kept = top.transistor_deck(VDD, 7, 0.7, 0.02, 20e-9)
            with mock.patch.object(top.sim, "run", return_value=self.FAILED):
                top.run_top("deck", "second", "here")
            skipped = top.transistor_deck(VDD, 7, 0.7, 0.02, 20e-9)
            with mock.patch.object(top.sim, "run", return_value=self.FOUND):
                top.run_top("deck", "third", "here")
            still = top.transistor_deck(VDD, 7, 0.7, 0.02, 20e-9)
        self.assertIn(".options method=trap reltol=1e-4 klu\n", kept)
        self.assertIn(".options method=trap reltol=1e-4 klu gminsteps=0\n", skipped)
        self.assertIn(".options method=trap reltol=1e-4 klu gminsteps=0\n", still)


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

    def test_sign_from_the_first_steady_pair(self):
        # a steady start: the first pair lands early by the divider's first-edge lag
        errors = [-0.7e-12, 8e-12] + [5e-12] * 9
        figures = loop.hold_figures(waves(errors, vctrl_step=0.01), VDD, FIRST, 1.3e8)
        self.assertEqual(figures["correction_sign"], 1)
        figures = loop.hold_figures(waves(errors, vctrl_step=-0.01), VDD, FIRST, 1.3e8)
        self.assertEqual(figures["correction_sign"], -1)

    def test_sign_read_on_c1(self):
        # vctrl falls back onto C1 across R while C1 rises with the correction
        errors = [-0.7e-12, 8e-12] + [5e-12] * 9
        figures = loop.hold_figures(waves(errors, vctrl_step=-1.05e-3, c1_step=0.83e-3), VDD, FIRST, 1.3e8)
        self.assertEqual(figures["correction_sign"], 1)
        self.assertAlmostEqual(figures["hold_c1_step_mv"], 0.83 * 0.9, delta=0.01)
        self.assertAlmostEqual(figures["hold_vctrl_step_mv"], -1.05 * 0.9, delta=0.01)
        figures = loop.hold_figures(waves(errors, vctrl_step=1.05e-3, c1_step=-0.83e-3), VDD, FIRST, 1.3e8)
        self.assertEqual(figures["correction_sign"], -1)

    def test_missing_c1_fails(self):
        run = waves([8e-12] + [4e-12] * 10)
        del run["v(xpll.xfilter.n1)"]
        with self.assertRaises(measure.MeasureError):
            loop.hold_figures(run, VDD, FIRST, 1.3e8)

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


class EdgeLag(unittest.TestCase):
    def divided(self, edges):
        t = np.linspace(0, 60e-9, 60001)
        v = np.zeros_like(t)
        for edge in edges:
            v += VDD * np.clip((t - edge) / 50e-12 + 0.5, 0, 1) * (t < edge + 4e-9)
        return {"time": t, "v(div_clk)": v}

    def test_known_lag(self):
        edges = [18.76e-9, 26.7687e-9, 34.7687e-9]
        lag = top.first_edge_lag(self.divided(edges), VDD, 4.0e9)
        self.assertAlmostEqual(lag * 1e12, 8.7, delta=0.2)
        # an oscillator 0.1% fast moves the expected interval by 8 ps
        lag = top.first_edge_lag(self.divided(edges), VDD, 4.004e9)
        self.assertAlmostEqual(lag * 1e12, 16.69, delta=0.2)

    def test_one_edge_or_bad_frequency_fails(self):
        with self.assertRaises(measure.MeasureError):
            top.first_edge_lag(self.divided([18.76e-9]), VDD, 4e9)
        with self.assertRaises(measure.MeasureError):
            top.first_edge_lag(self.divided([18.76e-9, 26.77e-9]), VDD, 0.0)
