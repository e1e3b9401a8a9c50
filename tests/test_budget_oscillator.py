import pathlib
import re
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from budget import oscillator as osc  # noqa: E402

F0 = 4.0e9
FOUR_PI_SQUARED = (2 * np.pi) ** 2


def tanks(steps=(), stop=20e-9, frequency=F0, amplitude=0.8, dt=1e-12):
    """Quadrature tanks whose phase jumps by each (time, radians) in steps."""
    t = np.arange(0, stop, dt)
    phase = 2 * np.pi * frequency * t
    for when, jump in steps:
        phase = phase + jump * (t >= when)
    return {
        "time": t,
        "v(ip)": 0.9 + amplitude / 2 * np.sin(phase),
        "v(in)": 0.9 - amplitude / 2 * np.sin(phase),
        "v(qp)": 0.9 + amplitude / 2 * np.sin(phase - np.pi / 2),
        "v(qn)": 0.9 - amplitude / 2 * np.sin(phase - np.pi / 2),
    }


def sinusoid(points=36, peak=6e11, shift=0.0):
    phases = (np.arange(points) + 0.5) * 2 * np.pi / points
    return phases, peak * np.sin(phases + shift)


class CycleArithmetic(unittest.TestCase):
    def test_white_of_a_sinusoidal_sensitivity_and_constant_current(self):
        phases, isf = sinusoid(peak=6e11)
        noise_phase = np.arange(16) * 2 * np.pi / 16
        density = np.full(16, 1e-22)
        expected = (6e11 ** 2 / 2) * 1e-22 / FOUR_PI_SQUARED
        # the rms squared of a sine is half its peak squared; the linear interpolation between
        # 36 points loses 0.5% of it
        self.assertAlmostEqual(osc.white_coefficient(phases, isf, noise_phase, density) / expected, 1.0, delta=0.01)

    def test_white_weights_the_sensitivity_where_the_noise_is(self):
        phases, isf = sinusoid(points=72)
        noise_phase = np.arange(64) * 2 * np.pi / 64
        at_peaks = 1e-22 * np.sin(noise_phase) ** 2
        at_crossings = 1e-22 * np.cos(noise_phase) ** 2
        peaks = osc.white_coefficient(phases, isf, noise_phase, at_peaks)
        crossings = osc.white_coefficient(phases, isf, noise_phase, at_crossings)
        self.assertAlmostEqual(peaks / crossings, 3.0, delta=0.05)

    def test_flicker_mean_of_a_square_wave(self):
        phases, isf = sinusoid(points=72, peak=5e11)
        noise_phase = (np.arange(64) + 0.5) * 2 * np.pi / 64
        square = 1e-7 * np.sign(np.sin(noise_phase))
        mean = osc.flicker_mean(phases, isf, noise_phase, square)
        self.assertAlmostEqual(mean / (2 / np.pi * 5e11 * 1e-7), 1.0, delta=0.02)
        self.assertAlmostEqual(osc.flicker_mean(phases, isf, noise_phase, -square) / mean, -1.0, places=9)
        quadrature = 1e-7 * np.sign(np.cos(noise_phase))
        self.assertLess(abs(osc.flicker_mean(phases, isf, noise_phase, quadrature)), 0.01 * abs(mean))

    def test_mean_coefficient_counts_the_tanks(self):
        self.assertAlmostEqual(osc.mean_coefficient(2.0), 2 * 4.0 / FOUR_PI_SQUARED)
        self.assertAlmostEqual(osc.mean_coefficient(2.0, tanks=4) / osc.mean_coefficient(2.0), 2.0)

    def test_source_doubles_for_both_tanks_and_shared_flicker_quadruples(self):
        phases, isf = sinusoid(points=72, peak=5e11)
        noise_phase = (np.arange(64) + 0.5) * 2 * np.pi / 64
        square = np.sign(np.sin(noise_phase))
        high = np.full(64, 1e-11)
        flicker = 1e-9 * square
        own = osc.source_coefficients(phases, isf, noise_phase, high, flicker)
        shared = osc.source_coefficients(phases, isf, noise_phase, high, flicker, shared=True)
        self.assertAlmostEqual(own[0] / (2 * (5e11 ** 2 / 2) * 1e-22 / FOUR_PI_SQUARED), 1.0, delta=0.01)
        amplitude = 1e-9 * np.sqrt(osc.FLICKER_HZ)
        self.assertAlmostEqual(own[1] / (2 * (2 / np.pi * 5e11 * amplitude) ** 2 / FOUR_PI_SQUARED), 1.0,
                               delta=0.03)
        self.assertAlmostEqual(shared[1] / own[1], 2.0, places=9)
        self.assertAlmostEqual(shared[0] / own[0], 1.0, places=9)

    def test_baseband_replaces_the_cycle_mean_of_a_tail_source(self):
        phases, isf = sinusoid(points=72, peak=5e11)
        noise_phase = (np.arange(64) + 0.5) * 2 * np.pi / 64
        square = np.sign(np.sin(noise_phase))
        high = 1e-11 * square
        plain, _ = osc.source_coefficients(phases, isf, noise_phase, high, 0 * square)
        same, _ = osc.source_coefficients(phases, isf, noise_phase, high, 0 * square, baseband=high)
        self.assertAlmostEqual(same / plain, 1.0, places=9)
        larger, _ = osc.source_coefficients(phases, isf, noise_phase, high, 0 * square, baseband=3 * high)
        mean_part = osc.mean_coefficient(osc.flicker_mean(phases, isf, noise_phase, high))
        self.assertAlmostEqual((larger - plain) / mean_part, 8.0, places=6)

    def test_periodic_wraps_and_rejects_bad_points(self):
        phases = np.array([0.5, 2.0, 4.0, 6.0])
        values = np.array([1.0, 2.0, 3.0, 4.0])
        wrapped = osc.periodic(phases, values, [6.0 + (2 * np.pi - 6.0 + 0.5) / 2])
        self.assertAlmostEqual(wrapped[0], 2.5)
        self.assertAlmostEqual(osc.periodic(phases + 2 * np.pi, values, [3.0])[0], 2.5)
        with self.assertRaises(osc.NoiseError):
            osc.periodic([0.5, 0.5 + 2 * np.pi], [1.0, 2.0], [1.0])
        with self.assertRaises(osc.NoiseError):
            osc.periodic(phases, [1.0, np.nan, 3.0, 4.0], [1.0])
        with self.assertRaises(osc.NoiseError):
            osc.periodic([1.0], [1.0], [1.0])
        with self.assertRaises(osc.NoiseError):
            osc.white_coefficient(phases, values, phases, [1.0, -1.0, 1.0, 1.0])

    def test_dbc_and_leeson(self):
        self.assertAlmostEqual(osc.dbc(1.0, 0.0), 10 * np.log10(0.5e-12))
        self.assertAlmostEqual(osc.dbc(0.0, 1e6), 10 * np.log10(0.5e-12))
        self.assertAlmostEqual(osc.dbc(1.0, 1e6) - osc.dbc(1.0, 0.0), 10 * np.log10(2))
        # 2 F k T / P (f0 / 2 Q f)^2 with F 2, 300 K, 1 mW, 4 GHz, Q 10, 1 MHz
        expected = 10 * np.log10(2 * 2 * 1.380649e-23 * 300 / 1e-3 * (4e9 / (2 * 10 * 1e6)) ** 2)
        self.assertAlmostEqual(osc.leeson_dbc(4e9, 10, 1e-3, 300, 2), expected)
        self.assertAlmostEqual(osc.leeson_dbc(4e9, 20, 1e-3, 300, 2) - expected, -10 * np.log10(4))
        with self.assertRaises(osc.NoiseError):
            osc.leeson_dbc(4e9, 10, 0.0, 300, 2)
        with self.assertRaises(osc.NoiseError):
            osc.dbc(0.0, 0.0)
        with self.assertRaises(osc.NoiseError):
            osc.dbc(1.0, 0.0, offset=0.0)


class Kicks(unittest.TestCase):
    def test_phase_steps_of_known_jumps(self):
        starts = [5e-9, 8e-9]
        jumps = [2e-4, -7e-5]
        reference = tanks()
        kicked = tanks([(start + 5e-12, jump) for start, jump in zip(starts, jumps)])
        steps = osc.phase_steps(reference, kicked, starts, 11e-9, F0)
        np.testing.assert_allclose(steps, jumps, rtol=0.02)
        backwards = osc.phase_steps(kicked, reference, starts, 11e-9, F0)
        np.testing.assert_allclose(backwards, [-jump for jump in jumps], rtol=0.02)

    def test_phase_steps_reject_close_kicks_and_missing_tanks(self):
        with self.assertRaises(osc.NoiseError):
            osc.phase_steps(tanks(), tanks(), [5e-9, 5.3e-9], 11e-9, F0)
        garbled = tanks()
        del garbled["v(qn)"]
        with self.assertRaises(osc.NoiseError):
            osc.phase_steps(tanks(), garbled, [5e-9], 11e-9, F0)

    def test_cycle_phase(self):
        run = tanks()
        phases = osc.cycle_phase(run, [5e-9 + 62.5e-12, 5e-9 + 187.5e-12])
        np.testing.assert_allclose(phases, [np.pi / 2, 3 * np.pi / 2], atol=0.01)
        with self.assertRaises(osc.NoiseError):
            osc.cycle_phase(run, [10e-12])

    def test_kick_source_charge_and_breakpoints(self):
        source = osc.kick_source([1e-9, 2e-9], [1e-16, 0.0])
        values = [float(word) for word in re.search(r"pwl\((.*)\)", source).group(1).split()]
        times, amps = np.array(values[0::2]), np.array(values[1::2])
        self.assertTrue(np.all(np.diff(times) > 0))
        self.assertAlmostEqual(np.trapezoid(amps, times) / 1e-16, 1.0, places=4)
        self.assertEqual(times.size, 1 + 2 * 4)
        self.assertTrue(source.startswith("ikick in ip "))
        with self.assertRaises(osc.NoiseError):
            osc.kick_source([1e-9], [1e-16, 0.0])

    def test_kick_slots_cover_the_cycle_apart(self):
        slots = osc.kick_slots(parts=3, per_part=10, period=250e-12, settle=5e-9, spacing=12)
        every = np.sort(np.concatenate(slots))
        self.assertGreaterEqual(np.min(np.diff(every)), 2 * 250e-12)
        fractions = np.sort(np.mod((every - 5e-9) / 250e-12, 1.0))
        np.testing.assert_allclose(np.diff(fractions), 1 / 30, atol=1e-9)
        for part in slots:
            np.testing.assert_allclose(np.diff(part), 12 * 250e-12 + 3 / 30 * 250e-12)


NOISE_PRINT = """frequency = 4.000000e+09
inoise_spectrum = 1.0e-01
onoise.m.xqvco.xni1_0.msky130_fd_pr__nfet_01v8_lvt = 5.000000e-12
onoise.m.xqvco.xni1_0.msky130_fd_pr__nfet_01v8_lvt.1overf = 3.000000e-12
onoise.m.xqvco.xni1_0.msky130_fd_pr__nfet_01v8_lvt.id = 4.000000e-12
onoise.m.xqvco.xni1_0.msky130_fd_pr__nfet_01v8_lvt.rd = 0.000000e+00
onoise_r.xcoil_i.r1 = 1.200000e-11
onoise_r.xcoil_i.r1_1overf = 0.000000e+00
onoise_r.xcoil_i.r1_thermal = 1.200000e-11
onoise_rband0 = 0.000000e+00
onoise_rband0_thermal = 0.000000e+00
onoise_spectrum = 1.300000e-11
"""


class NoiseOutput(unittest.TestCase):
    def test_devices_flicker_and_the_rest(self):
        devices = osc.noise_vectors(NOISE_PRINT.splitlines())
        self.assertEqual(set(devices), {"xqvco.xni1_0.msky130_fd_pr__nfet_01v8_lvt", "xcoil_i.r1", "rband0"})
        total, flicker, rest = devices["xqvco.xni1_0.msky130_fd_pr__nfet_01v8_lvt"]
        self.assertEqual((total, flicker), (5e-12, 3e-12))
        self.assertAlmostEqual(rest, 4e-12)
        self.assertEqual(devices["xcoil_i.r1"], (1.2e-11, 0.0, 1.2e-11))

    def test_garbled_missing_or_unbalanced_output_fails(self):
        with self.assertRaises(osc.NoiseError):
            osc.noise_vectors(NOISE_PRINT.replace("r1 = 1.200000e-11", "r1 = 1.2e").splitlines())
        with self.assertRaises(osc.NoiseError):
            osc.noise_vectors([line for line in NOISE_PRINT.splitlines() if "spectrum" not in line])
        with self.assertRaises(osc.NoiseError):
            osc.noise_vectors(NOISE_PRINT.replace("onoise_spectrum = 1.3", "onoise_spectrum = 2.6").splitlines())
        with self.assertRaises(osc.NoiseError):
            osc.noise_vectors(NOISE_PRINT.replace("= 5.000000e-12", "= nan").splitlines())
        with self.assertRaises(osc.NoiseError):
            osc.noise_vectors([])

    def test_printed_value(self):
        self.assertEqual(osc.printed_value(["v(port) = -2.500000e-01,1.000000e-03"], "v(port)"), complex(-0.25, 1e-3))
        with self.assertRaises(osc.NoiseError):
            osc.printed_value(["v(out) = 1.0,0.0"], "v(port)")
        with self.assertRaises(osc.NoiseError):
            osc.printed_value(["v(port) = 1.0e,0.0"], "v(port)")

    def test_read_block_of_a_missing_file_fails(self):
        with self.assertRaises(osc.NoiseError):
            osc.read_block(pathlib.Path(__file__).parent, 99, "white")


class Groups(unittest.TestCase):
    def test_categories_and_sharing(self):
        self.assertEqual(osc.category("xcoil_i.r1"), "tank")
        self.assertEqual(osc.category("xqvco.xbanki.xs0_0.msky130_fd_pr__nfet_01v8"), "tank")
        self.assertEqual(osc.category("xqvco.xtaili.msky130_fd_pr__nfet_01v8"), "tail")
        self.assertEqual(osc.category("xqvco.xcpq2_3.msky130_fd_pr__pfet_01v8_lvt"), "core")
        self.assertEqual(osc.category("xbias.xn1.msky130_fd_pr__nfet_01v8"), "bias")
        self.assertEqual(osc.category("xpre_i.xinn.msky130_fd_pr__nfet_01v8_lvt"), "loads")
        self.assertTrue(osc.is_shared("xqvco.xpass_n.msky130_fd_pr__nfet_01v8"))
        self.assertFalse(osc.is_shared("xqvco.xtaili.msky130_fd_pr__nfet_01v8"))

    def test_sign_sources_of_the_qvco(self):
        devices = osc.qvco_devices()
        self.assertEqual(devices["xni1_0"], ("ip", "xqvco.sni1"))
        self.assertEqual(devices["xtailq"], ("xqvco.tailq", "0"))
        signs = osc.sign_sources(devices)
        self.assertEqual(set(signs), {"xni1", "xni2", "xcni1", "xcni2", "xpi1", "xpi2", "xcpi1", "xcpi2", "xtaili",
                                      "gate"})
        self.assertEqual(osc.sign_group("xqvco.xcni2_4.msky130_fd_pr__nfet_01v8_lvt", signs), "xcni2")
        self.assertEqual(osc.sign_group("xbias.xn1.msky130_fd_pr__nfet_01v8", signs), "gate")
        self.assertIsNone(osc.sign_group("xqvco.xnq1_0.msky130_fd_pr__nfet_01v8_lvt", signs))
        self.assertIn("xqvco.taili", osc.fed_nodes(devices))
        self.assertNotIn("ip", osc.fed_nodes(devices))

    def test_reset_guess_of_the_top(self):
        lines, _ = osc.vco.top_loads()
        guess = osc.reset_guess(1.8, lines).split()
        self.assertEqual(guess[0], ".nodeset")
        levels = dict(item[2:].split(")=") for item in guess[1:])
        # the release's reset high and both CML stages' outputs at 0, one swing apart
        self.assertEqual(float(levels["div_rst_p"]), 1.8)
        self.assertAlmostEqual(float(levels["d2g_p"]), 1.25, places=6)
        self.assertAlmostEqual(float(levels["d1g_n"]) - float(levels["d1g_p"]), 0.55, places=6)
        self.assertEqual(float(levels["d1g"]), 0.0)
        with self.assertRaises(osc.NoiseError):
            osc.reset_guess(1.8, [line for line in lines if "d1g_p" not in line])

    def test_qvco_without_transistors_fails(self):
        with self.assertRaises(osc.NoiseError):
            osc.qvco_devices(".subckt other a b\n.ends\n")


if __name__ == "__main__":
    unittest.main()
