import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
from benchlib import measure, sim, vco  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def quadrature(frequency=4.0e9, lead_deg=90.0, amplitude=0.4, current=2.5e-3, stop=20e-9):
    t = np.arange(0, stop, 2e-12)
    phase_i = 2 * np.pi * frequency * t
    phase_q = phase_i - np.radians(lead_deg)
    return {
        "time": t,
        "v(ip)": 0.9 + amplitude / 2 * np.sin(phase_i),
        "v(in)": 0.9 - amplitude / 2 * np.sin(phase_i),
        "v(qp)": 0.9 + amplitude / 2 * np.sin(phase_q),
        "v(qn)": 0.9 - amplitude / 2 * np.sin(phase_q),
        "i(vdd)": -current * (1 + 0.3 * np.sin(2 * phase_i)),
        "i(vctrl)": np.zeros_like(t),
    }


class Figures(unittest.TestCase):
    def test_known_waveform(self):
        result = vco.figures(quadrature(), start=5e-9)
        self.assertAlmostEqual(result["f_hz"] / 4.0e9, 1.0, places=5)
        self.assertAlmostEqual(result["amplitude_v"], 0.4, places=3)
        self.assertAlmostEqual(result["current_a"] / 2.5e-3, 1.0, places=3)
        self.assertAlmostEqual(result["quad_phase_deg"], 90.0, places=1)

    def test_phase_sign(self):
        self.assertAlmostEqual(vco.figures(quadrature(lead_deg=-90.0))["quad_phase_deg"], -90.0, places=1)
        self.assertAlmostEqual(vco.figures(quadrature(lead_deg=87.0))["quad_phase_deg"], 87.0, places=1)

    def test_dead_oscillator_fails(self):
        with self.assertRaises(measure.MeasureError):
            vco.figures(quadrature(amplitude=0.01))

    def test_missing_vector_fails(self):
        vectors = quadrature()
        del vectors["i(vdd)"]
        with self.assertRaises(measure.MeasureError):
            vco.figures(vectors)

    def test_garbled_file_fails(self):
        with self.assertRaises((sim.SimError, ValueError)):
            vco.figures(sim.read_vectors(CASES / "garbled_waves.txt"))


class Capacitance(unittest.TestCase):
    def test_ramp_through_ripple(self):
        vectors = quadrature()
        t = vectors["time"]
        slope = 0.1 / 6e-9
        ramp = np.where((t > 10e-9) & (t < 16e-9), slope, 0.0)
        ripple = 5e-3 * np.sin(2 * 2 * np.pi * 4.0e9 * t)
        # the source's branch current is negative when it delivers charge
        vectors["i(vctrl)"] = -(0.8e-12 * ramp + ripple)
        capacitance = vco.vctrl_capacitance(vectors, 0.8, 0.9, (7e-9, 10e-9), 17e-9)
        self.assertAlmostEqual(capacitance / 0.8e-12, 1.0, places=2)
        falling = vco.vctrl_capacitance(vectors, 0.9, 0.8, (7e-9, 10e-9), 17e-9)
        self.assertAlmostEqual(falling / -0.8e-12, 1.0, places=2)

    def test_no_edges_fails(self):
        with self.assertRaises(measure.MeasureError):
            vco.vctrl_capacitance(quadrature(), 0.8, 0.9, (7e-9, 10e-9), 30e-9)


class Tuning(unittest.TestCase):
    def test_fit_known_line(self):
        points = [(1.3, 4.1e9), (0.4, 3.92e9), (0.85, 4.01e9)]
        lock, slope = vco.fit(points)
        self.assertAlmostEqual(slope / 200e6, 1.0, places=6)
        self.assertAlmostEqual(lock, 0.8, places=6)

    def test_fit_picks_segment(self):
        points = [(0.4, 3.9e9), (0.85, 3.99e9), (1.3, 4.2e9)]
        lock, slope = vco.fit(points)
        self.assertAlmostEqual(slope / (0.21e9 / 0.45), 1.0, places=6)
        self.assertAlmostEqual(lock, 0.85 + 0.01e9 / slope, places=6)

    def test_fit_outside_fails(self):
        with self.assertRaises(measure.MeasureError):
            vco.fit([(0.4, 4.1e9), (1.3, 4.3e9)])
        with self.assertRaises(measure.MeasureError):
            vco.fit([(0.4, float("nan")), (1.3, 4.3e9)])

    def test_overlap_known(self):
        bottoms = [4.2e9, 4.1e9, 4.0e9]
        tops = [4.35e9, 4.24e9, 4.13e9]
        self.assertEqual(np.round(vco.overlaps_pct(bottoms, tops), 6).tolist(), [1.0, 0.75])

    def test_overlap_out_of_order_goes_negative(self):
        bottoms = [4.2e9, 3.9e9, 4.1e9]
        tops = [4.35e9, 4.03e9, 4.24e9]
        overlaps = vco.overlaps_pct(bottoms, tops)
        self.assertAlmostEqual(overlaps[0], -4.25, places=6)
        self.assertAlmostEqual(overlaps[1], 8.5, places=6)

    def test_overlap_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            vco.overlaps_pct([4.0e9, 4.1e9], [4.1e9])

    def test_lock_band_nearest_mid(self):
        bottoms = [4.05e9, 3.96e9, 3.90e9]
        tops = [4.20e9, 4.08e9, 4.01e9]
        self.assertEqual(vco.lock_band(bottoms, tops), 1)
        self.assertEqual(vco.lock_band(bottoms[::-1], tops[::-1]), 1)
        self.assertIsNone(vco.lock_band([4.1e9], [4.2e9]))


class TopLoads(unittest.TestCase):
    def test_loop_blocks_dropped_and_ground_named(self):
        lines, called = vco.top_loads()
        names = {line.split()[0] for line in lines}
        self.assertFalse(names & set(vco.LOOP_ONLY))
        self.assertTrue({"xqvco", "xpre_i", "xpre_q", "xrelease", "xdiv_a", "xtspc_c", "xbias",
                         "xspine_w_q", "xlane_w_q_4", "cw_vctrl", "cw_ip"} <= names)
        self.assertTrue({"qvco", "preamp", "div_release", "div2_cml_rst", "div2_cml_srst", "cml2cmos_dc",
                         "div2_tspc", "div2_tspc_set", "dff_tspc", "qbuf", "spine", "pi_load", "bias",
                         "coil"} <= called)
        self.assertFalse({"pfd", "pump", "filter"} & called)
        self.assertFalse(any(" vss" in line for line in lines))
        self.assertIn("xbias en_bias nb_vco nb_pre nb_div nb_buf vdd_bias 0 bias", lines)

    def test_cells_outside_the_netlist(self):
        self.assertEqual(vco.outside_netlist({"qbuf", "pi_load", "preamp", "coil", "varactor", "bank"}),
                         ["bias", "cml2cmos_dc", "dff_tspc", "div2_cml_rst", "div2_cml_srst", "div2_tspc",
                          "div2_tspc_set", "div_release", "spine"])

    def test_oscillator_supply_named_for_its_current(self):
        lines = vco.supplies(1.8).splitlines()
        self.assertIn("vdd vdd_vco 0 1.8", lines)
        self.assertFalse(any(line.startswith("vvdd_vco") for line in lines))
        self.assertIn("vvdd_buf vdd_buf 0 1.8", lines)

    def test_changed_top_fails(self):
        with self.assertRaises(measure.MeasureError):
            vco.top_loads("* nothing here\n")
        text = ".subckt caiq_pll a vss\nxqvco a b vss qvco\nxpfd a vss pfd\n.ends\n"
        with self.assertRaises(measure.MeasureError):
            vco.top_loads(text)

    def test_continuation_lines_joined(self):
        text = (".subckt caiq_pll a b vss\n" + "".join(f"{name} a vss {name[1:]}\n" for name in vco.LOOP_ONLY)
                + "xqvco a\n+ b vss qvco\n.ends\n")
        lines, called = vco.top_loads(text)
        self.assertEqual(lines, ["xqvco a b 0 qvco"])
        self.assertEqual(called, {"qvco"})


class WarmUp(unittest.TestCase):
    def run_of(self, stop=40e-9):
        t = np.arange(0.0, stop, 10e-12)
        vectors = {"time": t}
        for k, node in enumerate(vco.SLOW_NODES):
            vectors[f"v({node})"] = 0.2 + 0.1 * k + 0.05 * np.exp(-t / 9e-9)
        return vectors

    def test_running_values_of_the_last_window(self):
        values = vco.running_values(self.run_of(), 40e-9)
        for k, node in enumerate(vco.SLOW_NODES):
            self.assertAlmostEqual(values[node], 0.2 + 0.1 * k + 0.05 * np.exp(-38e-9 / 9e-9), delta=2e-4)

    def test_short_or_missing_fails(self):
        with self.assertRaises(measure.MeasureError):
            vco.running_values(self.run_of(stop=20e-9), 40e-9)
        vectors = self.run_of()
        del vectors[f"v({vco.SLOW_NODES[0]})"]
        with self.assertRaises(measure.MeasureError):
            vco.running_values(vectors, 40e-9)


if __name__ == "__main__":
    unittest.main()
