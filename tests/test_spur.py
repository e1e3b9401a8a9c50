import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import spur  # noqa: E402
from benchlib import measure  # noqa: E402


class Tone(unittest.TestCase):
    def test_amplitude_with_drift(self):
        t = np.linspace(0, 200e-9, 200001)
        v = 0.85 + 2e3 * t + 50e-6 * np.sin(2 * np.pi * 125e6 * t + 0.7) + 20e-6 * np.sin(2 * np.pi * 250e6 * t)
        amplitude, ripple = spur.fourier_amplitude(t, v, 125e6, 40e-9, 16)
        self.assertAlmostEqual(amplitude / 50e-6, 1.0, delta=0.01)
        self.assertGreater(ripple, 100e-6)
        self.assertLess(ripple, 145e-6)

    def test_window_outside_fails(self):
        t = np.linspace(0, 100e-9, 1001)
        with self.assertRaises(measure.MeasureError):
            spur.fourier_amplitude(t, np.zeros_like(t), 125e6, 40e-9, 16)

    def test_garbled_fails(self):
        t = np.linspace(0, 200e-9, 1001)
        v = np.zeros_like(t)
        v[10] = np.nan
        with self.assertRaises(measure.MeasureError):
            spur.fourier_amplitude(t, v, 125e6, 0, 16)


class Charge(unittest.TestCase):
    def test_known_charge_and_sign(self):
        # 330 uA for 0.45 ns up, 340 uA for 0.45 ns dn: -4.5 fC a cycle
        t = np.arange(0, 16 * spur.PERIOD, 1e-12)
        phase = t % spur.PERIOD
        current = np.where(phase < 0.45e-9, 330e-6 - 340e-6, 0.0)
        charge = spur.charge_per_cycle(t, current, spur.PERIOD, 4 * spur.PERIOD, 8)
        self.assertAlmostEqual(charge / -4.5e-15, 1.0, delta=0.01)
        self.assertAlmostEqual(spur.charge_per_cycle(t, -current, spur.PERIOD, 4 * spur.PERIOD, 8) / 4.5e-15,
                               1.0, delta=0.01)

    def test_window_outside_fails(self):
        t = np.linspace(0, 10 * spur.PERIOD, 1001)
        with self.assertRaises(measure.MeasureError):
            spur.charge_per_cycle(t, np.zeros_like(t), spur.PERIOD, 4 * spur.PERIOD, 8)


class Spur(unittest.TestCase):
    def test_known_sideband(self):
        # 125 MHz/V and 100 uV: beta = 12500/125e6 = 1e-4, sideband beta/2 = -86.0 dBc
        self.assertAlmostEqual(spur.spur_dbc(125e6, 100e-6), 20 * np.log10(5e-5), places=6)
        self.assertAlmostEqual(spur.spur_dbc(250e6, 100e-6) - spur.spur_dbc(125e6, 100e-6),
                               20 * np.log10(2), places=6)

    def test_non_positive_fails(self):
        with self.assertRaises(measure.MeasureError):
            spur.spur_dbc(-125e6, 100e-6)
        with self.assertRaises(measure.MeasureError):
            spur.spur_dbc(125e6, 0.0)


class Mismatch(unittest.TestCase):
    def test_sign_and_range(self):
        vctrl = np.array([0.3, 0.4, 0.85, 1.3, 1.4])
        up = np.array([330e-6, 330e-6, 330e-6, 330e-6, 330e-6])
        dn = np.array([300e-6, 320e-6, 330e-6, 345e-6, 360e-6])
        # branch currents are positive into the source, so a sourced current is negative
        inside, current, percent = spur.mismatch(vctrl, -up, -(up - dn))
        self.assertEqual(list(inside), [0.4, 0.85, 1.3])
        self.assertTrue(np.allclose(current, 330e-6))
        self.assertAlmostEqual(percent[0], 100 * 10 / 325, places=6)
        self.assertAlmostEqual(percent[2], -100 * 15 / 337.5, places=6)
        self.assertAlmostEqual(measure.worst(percent), -100 * 15 / 337.5, places=6)
        _, _, swapped = spur.mismatch(vctrl[::-1], -up[::-1], -(up - dn)[::-1])
        self.assertAlmostEqual(measure.worst(swapped), -100 * 15 / 337.5, places=6)

    def test_no_up_current_fails(self):
        vctrl = np.array([0.4, 0.85])
        with self.assertRaises(measure.MeasureError):
            spur.mismatch(vctrl, np.array([0.0, 0.0]), np.array([0.0, 0.0]))

    def test_out_of_range_fails(self):
        with self.assertRaises(measure.MeasureError):
            spur.mismatch(np.array([1.5, 1.6]), np.array([-1e-4, -1e-4]), np.zeros(2))


class Band(unittest.TestCase):
    # bands falling by 30 to 44 MHz a code, 4 GHz between codes 7 and 8 and nearer 8
    STEPS = np.array([44, 30, 38, 41, 33, 30, 36, 26, 35, 43, 31, 40, 37, 32, 39]) * 1e6

    def bands(self, top=4.2668e9):
        return top - np.concatenate(([0.0], np.cumsum(self.STEPS)))

    def search(self, bands, band_step=spur.BAND_STEP_HZ):
        runs = []

        def frequency(code):
            runs.append(code)
            return bands[code]

        code, f = spur.nearest_band(frequency, 4.0e9, len(bands), band_step)
        return code, f, runs

    def test_known_band_in_few_runs(self):
        bands = self.bands()
        code, f, runs = self.search(bands)
        self.assertEqual(code, 8)
        self.assertEqual(f, bands[8])
        self.assertEqual(runs, [7, 8])

    def test_same_band_as_every_code_run(self):
        for top in np.arange(3.95e9, 4.6e9, 7e6):
            bands = self.bands(top)
            nearest = int(np.argmin(abs(bands - 4.0e9)))
            for band_step in (10e6, 35e6, 100e6):
                code, _, runs = self.search(bands, band_step)
                self.assertEqual(code, nearest)
                self.assertEqual(len(runs), len(set(runs)))
                if band_step == spur.BAND_STEP_HZ:
                    self.assertLessEqual(len(runs), 3)

    def test_rising_bands_fail(self):
        with self.assertRaises(measure.MeasureError):
            self.search(self.bands()[::-1])

    def test_failed_run_fails(self):
        bands = self.bands()
        bands[8] = np.nan
        with self.assertRaises(measure.MeasureError):
            self.search(bands)


if __name__ == "__main__":
    unittest.main()
