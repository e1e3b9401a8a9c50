import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import noise  # noqa: E402
import plot_noise  # noqa: E402
from budget import loop, sources  # noqa: E402

FREQUENCY = np.logspace(3, 11, 81)
VALUES = (180e6, 260e-6, 15.2e3, 21.8e-12, 1.34e-12)


def write_noise(path, device, density, impedance):
    """A noise file of one device whose output density is density at a node of impedance."""
    output = np.sqrt(density)
    with open(path, "w") as handle:
        handle.write(f"frequency inoise_spectrum onoise_spectrum {device}\n")
        np.savetxt(handle, np.column_stack([FREQUENCY, output / impedance, output, output]))


class Sources(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.directory = pathlib.Path(self.folder.name)
        self.measured = {"loop": loop.Loop(*VALUES), "t_reset": 0.8e-9}

    def tearDown(self):
        self.folder.cleanup()

    def test_pump_read_back(self):
        # 50 pA/rtHz white on a 10 kohm node, gated 10% of the time
        current = 2.5e-21
        write_noise(self.directory / "pump_noise.txt", "onoise.m.xpump.xmup.msky130_fd_pr__pfet_01v8",
                    np.full(FREQUENCY.size, current * 1e8), 1e4)
        at_reference, figures = noise.pump_source(self.directory, self.measured)
        self.assertAlmostEqual(figures["duty"], 0.1, places=12)
        self.assertAlmostEqual(figures["white"] / current, 1.0, places=6)
        expected = 0.1 * current * (2 * math.pi / VALUES[1]) ** 2
        self.assertAlmostEqual(float(at_reference(1e6)) / expected, 1.0, delta=0.02)
        self.assertAlmostEqual(float(figures["bound"](1e6)) / expected, 1.0, places=9)

    def test_pump_noise_from_another_block_fails(self):
        write_noise(self.directory / "pump_noise.txt", "onoise.m.xfilter.xm.msky130_fd_pr__pfet_01v8",
                    np.full(FREQUENCY.size, 1e-13), 1e4)
        with self.assertRaises(sources.SourceError):
            noise.pump_source(self.directory, self.measured)

    def test_filter_resistor_reaches_four_kt_over_r(self):
        r, c1 = VALUES[2], VALUES[3]
        thermal = sources.thermal_current(r, 125.0)
        branch = np.abs(r + 1 / (2j * math.pi * FREQUENCY * c1)) ** 2
        # the Norton current of R in series with C1, on a node of impedance 1 kohm
        write_noise(self.directory / "filter_noise.txt", "onoise_r.xfilter.xr.x0.rbody",
                    thermal * r ** 2 / branch * 1e6, 1e3)
        voltage, ratio = noise.filter_source(self.directory, self.measured, 125.0)
        self.assertAlmostEqual(ratio, 1.0, delta=0.01)
        # on vctrl the resistor's voltage is e_R through the divider of C2 against R and C1
        f = 3e5
        s = 2j * math.pi * f
        divider = abs((1 / (s * VALUES[4])) / (r + 1 / (s * c1) + 1 / (s * VALUES[4]))) ** 2
        self.assertAlmostEqual(float(voltage(f)) / (thermal * r ** 2 * divider), 1.0, delta=0.01)

    def test_missing_file_fails(self):
        with self.assertRaises(sources.SourceError):
            noise.pump_source(self.directory, self.measured)


class Spectra(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / noise.SPECTRA

    def tearDown(self):
        self.folder.cleanup()

    def test_round_trip_to_the_plot(self):
        fitted = loop.Loop(*VALUES)
        flat = lambda level: (lambda f: np.full_like(np.asarray(f, float), level))  # noqa: E731
        named = {"pump": ("input", flat(1e-16)), "filter": ("control", flat(1e-18)),
                 "dividers": ("input", flat(1e-17)), "buffers": ("output", flat(2e-15)),
                 "oscillator": ("oscillator", loop.power_law(20.0, 2e6))}
        noise.write_spectra(self.path, fitted, named, loop.power_law(20.0, 2e6))
        spectra = plot_noise.read_spectra(self.path)
        self.assertEqual(spectra["frequency_hz"].size, noise.SPECTRA_POINTS)
        self.assertTrue(np.allclose(spectra["buffers"], 2e-15))
        parts = sum(spectra[name] for name in noise.SOURCE_ORDER)
        self.assertTrue(np.allclose(spectra["total"], parts))
        self.assertAlmostEqual(float(plot_noise.dbc(np.array([2e-10]))[0]), -100.0, places=9)

    def test_garbled_spectra_fail(self):
        self.path.write_text("frequency_hz pump total\n1e4 1e-12 1e-12\n2e4 1e-12 1e-12\n")
        with self.assertRaises(SystemExit):
            plot_noise.read_spectra(self.path)
        with self.assertRaises(SystemExit):
            plot_noise.read_spectra(self.path.with_name("absent.txt"))

    def test_stage_jitter_of_a_known_node(self):
        # 1e-22 A^2/Hz into 1 kohm and 5 fF at every stage, far faster than any edge
        folder = pathlib.Path(self.folder.name)
        r, c, current = 1e3, 5e-15, 1e-22
        pole = 1 / (2 * math.pi * r * c)
        impedance = r / np.sqrt(1 + (FREQUENCY / pole) ** 2)
        t = np.arange(0, 30e-9, 2e-12)
        phase = t % 1e-9
        ramp = np.clip(np.where(phase < 100e-12, phase / 100e-12, 1 - (phase - 400e-12) / 300e-12), 0, 1)
        waves = {"time": t}
        for name, nets, owners, _ in sources.stage_outputs():
            write_noise(folder / f"{name}_noise.txt", f"onoise.m.{owners[0]}.xm.msky130_fd_pr__nfet_01v8",
                        current * impedance ** 2, impedance)
            if len(nets) == 2:
                waves[f"v({nets[0]})"] = 0.2 * np.sin(2 * math.pi * 2e9 * t)
                waves[f"v({nets[1]})"] = -0.2 * np.sin(2 * math.pi * 2e9 * t)
            else:
                waves[f"v({nets[0]})"] = 1.8 * ramp
        dividers, buffer, jitters = noise.edge_sources(folder, waves, 1.8)
        self.assertEqual(list(jitters), [stage[0] for stage in sources.DIVIDER_STAGES] + ["qbuf"])

        def expected(slope, swing, low=FREQUENCY[0]):
            cutoff = slope / (2 * swing)
            band = pole * (math.atan(cutoff / pole) - math.atan(low / pole))
            return r * math.sqrt(current * band) / slope

        # the converter's first inverter takes the 300 ps fall, its output the 100 ps rise
        self.assertAlmostEqual(jitters["convert_first"][1] * 300e-12 / 1.8, 1.0, delta=0.01)
        for name in ("convert_first", "convert_out", "cml_b"):
            sigma, slope, swing = jitters[name]
            self.assertAlmostEqual(sigma / expected(slope, swing), 1.0, delta=0.03, msg=name)
        # every divider stage is sampled at the reference: its band above half the
        # reference folds flat, and the node's own noise adds at 1 MHz
        phase = 0.0
        for name, _, _, _ in sources.DIVIDER_STAGES:
            _, slope, swing = jitters[name]
            folded = expected(slope, swing, loop.F_REF / 2) ** 2 * 2 / loop.F_REF
            phase += (2 * math.pi * loop.F_REF) ** 2 * (folded + current * r ** 2 / slope ** 2)
        self.assertAlmostEqual(float(dividers(1e6)) / phase, 1.0, delta=0.02)
        (folder / "retime_noise.txt").unlink()
        with self.assertRaises(sources.SourceError):
            noise.edge_sources(folder, waves, 1.8)

    def test_edges_need_every_output(self):
        waves = {"time": np.arange(0, 1e-9, 1e-12), "v(pre_i_p)": np.zeros(1000)}
        with self.assertRaises(sources.SourceError):
            sources.stage_edges(waves, 1.8)


if __name__ == "__main__":
    unittest.main()
