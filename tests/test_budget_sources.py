import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from budget import sources  # noqa: E402

FREQUENCY = np.logspace(3, 11, 81)
F_REF = 125e6


def write_noise(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


class Duty(unittest.TestCase):
    def test_white_current_is_weighted_by_the_duty(self):
        white = np.full(FREQUENCY.size, 4e-21)
        for duty in (0.05, 0.11):
            gated, floor = sources.folded_pump(FREQUENCY, white, duty, F_REF)
            self.assertAlmostEqual((gated[0] + floor) / (duty * 4e-21), 1.0, delta=0.02)

    def test_slow_current_is_weighted_by_the_duty_squared(self):
        # noise that ends far below the reference is held through each pulse
        slow = 4e-21 / (1 + (FREQUENCY / 5e6) ** 4)
        duty = 0.08
        gated, floor = sources.folded_pump(FREQUENCY, slow, duty, F_REF)
        self.assertAlmostEqual((gated[0] + floor) / (duty ** 2 * 4e-21), 1.0, delta=0.01)
        self.assertLess(gated[0] + floor, 0.2 * duty * 4e-21)

    def test_duty_and_sweep_checked(self):
        white = np.full(FREQUENCY.size, 1e-21)
        for duty in (0.0, 1.0, -0.1, float("nan")):
            with self.assertRaises(sources.SourceError):
                sources.folded_pump(FREQUENCY, white, duty, F_REF)
        short = np.logspace(3, 8.5, 20)
        with self.assertRaises(sources.SourceError):
            sources.folded_pump(short, np.full(20, 1e-21), 0.05, F_REF)
        with self.assertRaises(sources.SourceError):
            sources.folded_pump(FREQUENCY, np.full(FREQUENCY.size, float("nan")), 0.05, F_REF)

    def test_current_to_reference_phase(self):
        # a charge error dq in a reference period is a phase dq / Icp of 2 pi / T_ref
        self.assertAlmostEqual(float(sources.reference_phase(1e-22, 250e-6)) / (1e-22 * (2 * math.pi / 250e-6) ** 2),
                               1.0, places=12)
        with self.assertRaises(sources.SourceError):
            sources.reference_phase(1e-22, 0.0)

    def test_white_and_flicker_fit(self):
        white, flicker = 2.5e-21, 2.5e-21 * 8e4
        found = sources.white_and_flicker(FREQUENCY, white + flicker / FREQUENCY)
        self.assertAlmostEqual(found[0] / white, 1.0, places=6)
        self.assertAlmostEqual(found[1] / flicker, 1.0, places=6)


class Edges(unittest.TestCase):
    def test_white_noise_over_the_slope(self):
        density = np.full(FREQUENCY.size, 1e-16)
        slope, swing = 2e10, 1.0
        cutoff = slope / (2 * swing)
        sigma, delay = sources.edge_jitter(FREQUENCY, density, slope, swing, F_REF)
        self.assertAlmostEqual(sigma / (math.sqrt(1e-16 * (cutoff - 1e3)) / slope), 1.0, delta=0.01)
        # white noise sampled at the reference: its variance lies flat on 0 to f_ref / 2
        self.assertAlmostEqual(float(delay(1e6)) / (2 * sigma ** 2 / F_REF), 1.0, delta=0.01)
        steeper, _ = sources.edge_jitter(FREQUENCY, density, 2 * slope, swing, F_REF)
        # a steeper edge also samples a wider band
        self.assertAlmostEqual(sigma / steeper, math.sqrt(2), delta=0.01)

    def test_edge_outside_the_sweep_fails(self):
        density = np.full(FREQUENCY.size, 1e-16)
        with self.assertRaises(sources.SourceError):
            sources.edge_jitter(FREQUENCY, density, 1e13, 1e-3, F_REF)
        with self.assertRaises(sources.SourceError):
            sources.edge_jitter(FREQUENCY, density, 0.0, 1.0, F_REF)
        with self.assertRaises(sources.SourceError):
            sources.edge_jitter(FREQUENCY, density * np.nan, 1e10, 1.0, F_REF)

    def test_delay_to_phase(self):
        phase = sources.delay_phase(lambda f: 1e-30, 4e9)
        self.assertAlmostEqual(phase(1e6) / ((2 * math.pi * 4e9) ** 2 * 1e-30), 1.0, places=12)

    def test_slope_of_a_sine(self):
        t = np.arange(0, 4e-9, 1e-12)
        v = 0.3 * np.sin(2 * math.pi * 2e9 * t)
        slope, swing = sources.edge_slope(t, v, 0.0, 0.0, "both")
        self.assertAlmostEqual(slope / (2 * math.pi * 2e9 * 0.3), 1.0, delta=1e-3)
        self.assertAlmostEqual(swing, 0.6, places=4)

    def test_rising_and_falling_edges_apart(self):
        # rises in 100 ps, falls in 300 ps, 0 to 1 V
        period, rise = 1e-9, 100e-12
        t = np.arange(0, 5e-9, 1e-12)
        phase = t % period
        v = np.where(phase < rise, phase / rise, 1 - (phase - rise) / (period - rise - 600e-12))
        v = np.clip(v, 0, 1)
        rising, _ = sources.edge_slope(t, v, 0.5, 0.0, "rise")
        falling, _ = sources.edge_slope(t, v, 0.5, 0.0, "fall")
        self.assertAlmostEqual(rising, 1e10, delta=1e7)
        self.assertAlmostEqual(falling, 1 / 300e-12, delta=1e7)
        with self.assertRaises(sources.SourceError):
            sources.edge_slope(t, v, 0.5, 0.0, "middle")
        with self.assertRaises(sources.SourceError):
            sources.edge_slope(t, v, 2.0, 0.0, "rise")

    def test_node_capacitance_and_the_window(self):
        r, c = 50e3, 5e-15
        impedance = r ** 2 / (1 + (2 * math.pi * FREQUENCY * r * c) ** 2)
        self.assertAlmostEqual(sources.node_capacitance(FREQUENCY, impedance, 70e-12) / c, 1.0, delta=0.01)
        current = np.full(FREQUENCY.size, 1e-24)
        output = current * impedance
        # a 70 ps edge cannot build the 50 kohm node's low-frequency gain
        held = sources.edge_density(FREQUENCY, output, output, current, 70e-12)
        self.assertAlmostEqual(held[0] / (1e-24 * (70e-12 / c) ** 2), 1.0, delta=0.02)
        # a 1 kohm node settles within the edge and keeps its own impedance
        small = 1e3 ** 2 / (1 + (2 * math.pi * FREQUENCY * 1e3 * c) ** 2)
        kept = sources.edge_density(FREQUENCY, current * small, current * small, current, 70e-12)
        self.assertTrue(np.allclose(kept, current * small, rtol=1e-9))


class NoiseFiles(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "noise.txt"
        f = np.logspace(3, 5, 3)
        mos = "onoise.m.xpump.xmup.msky130_fd_pr__pfet_01v8"
        resistor = "onoise_r.xfilter.xr.x0.rbody"
        self.columns = {
            "frequency": f, "frequency ": f, "inoise_spectrum": np.full(3, 2e-11),
            "onoise_spectrum": np.full(3, 5e-6),
            mos: np.full(3, 3e-6), mos + ".id": np.full(3, 2.9e-6), mos + ".1overf": np.full(3, 0.77e-6),
            resistor: np.full(3, 4e-6), resistor + "_thermal": np.full(3, 4e-6),
            "onoise_rhi": np.full(3, 1e-9), "onoise_rhi_thermal": np.full(3, 1e-9),
        }

    def tearDown(self):
        self.folder.cleanup()

    def test_devices_and_their_totals(self):
        write_noise(self.path, self.columns)
        frequency, output, referred, devices = sources.read_noise(self.path)
        self.assertEqual(sorted(devices), ["rhi", "xfilter.xr.x0.rbody", "xpump.xmup"])
        self.assertAlmostEqual(devices["xpump.xmup"][0], 9e-12, places=20)
        self.assertAlmostEqual(output[0], 25e-12, places=20)
        self.assertAlmostEqual(referred[0], 4e-22, places=30)
        self.assertTrue(np.allclose(sources.owned(devices, ["xpump"]), 9e-12))
        with self.assertRaises(sources.SourceError):
            sources.owned(devices, ["xqvco"])

    def test_norton_current(self):
        # the node's impedance is onoise / inoise; a device's share of onoise keeps its share
        current = sources.norton_current(np.full(3, 9e-12), np.full(3, 25e-12), np.full(3, 4e-22))
        self.assertTrue(np.allclose(current, 4e-22 * 9 / 25))
        with self.assertRaises(sources.SourceError):
            sources.norton_current(np.full(3, 9e-12), np.zeros(3), np.full(3, 4e-22))

    def test_missing_or_garbled_file_fails(self):
        with self.assertRaises(sources.SourceError):
            sources.read_noise(self.path)
        columns = dict(self.columns)
        del columns["inoise_spectrum"]
        write_noise(self.path, columns)
        with self.assertRaises(sources.SourceError):
            sources.read_noise(self.path)
        self.path.write_text("frequency onoise_spectrum inoise_spectrum\n1e3 x 2\n")
        with self.assertRaises(sources.SourceError):
            sources.read_noise(self.path)
        write_noise(self.path, {**self.columns, "onoise_spectrum": np.array([5e-6, np.nan, 5e-6])})
        with self.assertRaises(sources.SourceError):
            sources.read_noise(self.path)

    def test_device_paths(self):
        self.assertEqual(sources.device_path("onoise.m.xpfd.xrefd.x7.msky130_fd_pr__nfet_01v8"), "xpfd.xrefd.x7")
        self.assertEqual(sources.device_path("onoise_rip"), "rip")
        with self.assertRaises(sources.SourceError):
            sources.device_path("inoise_spectrum")


class Opened(unittest.TestCase):
    NETLIST = """.subckt inv2 a out vdd vss
xp mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn mid a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8
+ w=1 l=0.15
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
.subckt nognd a out vdd gnd
xp out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn out a gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
"""

    def test_output_inverter_gets_its_own_input(self):
        lines = sources.opened_cell(self.NETLIST, "inv2").splitlines()
        self.assertEqual(lines[0], ".subckt inv2_open a out vdd vss")
        self.assertIn("xp2 out hold_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15", lines)
        self.assertIn("xn2 out hold_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15", lines)
        self.assertIn("xp mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15", lines)
        # the moved gates still load mid, through copies that carry no current
        self.assertIn("xp2_load vdd mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15", lines)
        self.assertIn("xn2_load vss mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15", lines)
        self.assertIn("lhold_out out hold_out 1e+09", lines)
        self.assertIn("chold_out hold_out vss 1e-06", lines)

    def test_two_inverters_each_held_by_their_own_output(self):
        lines = sources.opened_cell(self.NETLIST, "inv2", ("mid", "out")).splitlines()
        self.assertIn("xp mid hold_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15", lines)
        self.assertIn("xn2 out hold_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15", lines)
        self.assertIn("lhold_mid mid hold_mid 1e+09", lines)
        self.assertEqual(lines[-1], ".ends")

    def test_no_inverter_cell_or_ground_fails(self):
        with self.assertRaises(sources.SourceError):
            sources.opened_cell(self.NETLIST, "inv2", ("a",))
        with self.assertRaises(sources.SourceError):
            sources.opened_cell(self.NETLIST, "inv2", ("out", "vdd"))
        with self.assertRaises(sources.SourceError):
            sources.opened_cell(self.NETLIST, "nand2")
        with self.assertRaises(sources.SourceError):
            sources.opened_cell(self.NETLIST, "nognd")


class Chain(unittest.TestCase):
    SUPPLIES = {"vdd_cml": "vdd", "vdd_pre": "vdd", "vccd": "vdd", "vss": "0"}
    CHAIN = ("xpre_i", "xpre_q", "xrelease", "xdiv_a", "xdiv_b", "xconvert", "xtspc_a", "xtspc_b", "xtspc_c",
             "xretime", "xpfd")

    def top_lines(self):
        text = (ROOT / "ip" / "caiq_pll.spice").read_text().replace("\n+", " ")
        found = {}
        for line in text.splitlines():
            words = line.split()
            if words and words[0] in self.CHAIN:
                found[words[0]] = [self.SUPPLIES.get(word, word) for word in words]
        self.assertEqual(sorted(found), sorted(self.CHAIN))
        return found

    def deck_lines(self, deck):
        return {line.split()[0]: line.split() for line in deck.splitlines()
                if line.split() and line.split()[0] in self.CHAIN}

    def test_decks_wire_the_chain_as_the_top(self):
        netlist = "\n".join((ROOT / "ip" / f"{cell}.spice").read_text() for cell in sources.OPENED_CELLS)
        top = self.top_lines()
        for deck, suffix in ((sources.chain_deck("", netlist, 1.8, 0.9), "_open"),
                             (sources.edge_deck("", 1.8, 0.9, 0.35, 4e9), "")):
            lines = self.deck_lines(deck)
            self.assertEqual(sorted(lines), sorted(self.CHAIN))
            for name, words in top.items():
                cell = words[-1] + (suffix if words[-1] in sources.OPENED_CELLS else "")
                self.assertEqual(lines[name], words[:-1] + [cell], name)

    def test_every_stage_is_probed(self):
        netlist = "\n".join((ROOT / "ip" / f"{cell}.spice").read_text() for cell in sources.OPENED_CELLS)
        deck = sources.chain_deck("", netlist, 1.8, 0.9)
        self.assertIn("iinj_convert_pair 0 xconvert.stage dc 0 ac 1", deck)
        self.assertIn("noise v(d1g_p, d1g_n) iinj_cml_b", deck)
        self.assertIn(".subckt cml2cmos_dc_open inp inn out en nbias vdd vss", deck)
        self.assertIn("xp1 stage_n hold_stage_n vdd vdd", deck)
        self.assertIn("xp6 out hold_out vdd vdd", deck)
        vectors = sources.edge_vectors().split()
        self.assertIn("v(xconvert.stage_n)", vectors)
        self.assertIn("v(div_clk)", vectors)
        self.assertNotIn("v(d500m)", vectors)


class StageEdges(unittest.TestCase):
    def test_each_stage_on_the_edge_its_next_stage_takes(self):
        # single-ended nets rise in 100 ps and fall in 300 ps, 0 to 1.8 V at 1 GHz
        t = np.arange(0, 30e-9, 2e-12)
        phase = t % 1e-9
        ramp = np.clip(np.where(phase < 100e-12, phase / 100e-12, 1 - (phase - 400e-12) / 300e-12), 0, 1)
        waves = {"time": t}
        for _, nets, _, _ in sources.stage_outputs():
            if len(nets) == 2:
                waves[f"v({nets[0]})"] = 0.2 * np.sin(2 * math.pi * 2e9 * t)
                waves[f"v({nets[1]})"] = -0.2 * np.sin(2 * math.pi * 2e9 * t)
            else:
                waves[f"v({nets[0]})"] = 1.8 * ramp
        edges = sources.stage_edges(waves, 1.8)
        self.assertAlmostEqual(edges["convert_out"][0] / (1.8 / 100e-12), 1.0, delta=0.01)
        self.assertAlmostEqual(edges["retime"][0] / (1.8 / 100e-12), 1.0, delta=0.01)
        self.assertAlmostEqual(edges["convert_first"][0] / (1.8 / 300e-12), 1.0, delta=0.01)
        self.assertAlmostEqual(edges["cml_b"][0] / (2 * math.pi * 2e9 * 0.4), 1.0, delta=0.01)
        self.assertAlmostEqual(edges["cml_b"][1], 0.8, delta=0.01)
        del waves["v(xconvert.stage_n)"]
        with self.assertRaises(sources.SourceError):
            sources.stage_edges(waves, 1.8)


if __name__ == "__main__":
    unittest.main()
