import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import pump  # noqa: E402
from benchlib import measure, top  # noqa: E402

PFD = """.subckt pfd ref div clr up upb dn dnb win vdd vss
xffu ref vdd rstn vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_1
xiu1 qu vss vss vdd vdd qub sky130_fd_sc_hd__inv_2
xiu2n up qub vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
xpu1 qu vdd qud vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
xiu3n upb qud vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
xid1 qd vss vss vdd vdd qdb sky130_fd_sc_hd__inv_2
xid2n dn qdb vss vss sky130_fd_pr__nfet_01v8 w=0.8
+ l=0.15
xid3n dnb qdd vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
xpd1 qd vdd qdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xun1 upb qud vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
xup1 um1 qud vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xup2 upb up um1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xerr qub qdb vss vss vdd vdd err sky130_fd_sc_hd__xor2_1
xedly err vss vss vdd vdd errd sky130_fd_sc_hd__dlygate4sd3_1
.ends
"""

PUMP = """.subckt pump up upb dn dnb hold tie vset vctrl gp vdd vss
xrdn rn nd vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4
xan1 ana rm ant vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
xap1 apc rm apt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
xcc nd rm sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends
"""


class Driver(unittest.TestCase):
    def test_output_stages_only(self):
        text = pump.driver_subckt(PFD)
        self.assertTrue(text.startswith(".subckt drive qu qd up upb dn dnb vdd vss"))
        self.assertNotIn("dfrtp", text)
        self.assertNotIn("xor2", text)
        self.assertNotIn("inv_2", text)
        self.assertEqual(text.count("sky130_fd_sc_hd__inv_1"), 4)
        self.assertIn("xid2n dn qdb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15", text)
        # a gate's series device, on a net of its own, stays with its gate
        self.assertIn("xup1 um1 qud vdd vdd", text)
        self.assertIn("xup2 upb up um1 vdd", text)
        self.assertNotIn("dlygate", text)

    def test_missing_stage_fails(self):
        broken = "\n".join(line for line in PFD.splitlines()
                           if not line.startswith(("xiu3n", "xun1", "xup2")))
        with self.assertRaises(measure.MeasureError):
            pump.driver_subckt(broken)

    def test_missing_subckt_fails(self):
        with self.assertRaises(measure.MeasureError):
            pump.driver_subckt(PUMP)


class Opened(unittest.TestCase):
    def test_gates_moved(self):
        text = pump.opened_pump(PUMP)
        self.assertIn(".subckt pump_open up upb dn dnb hold tie vset vctrl gp vdd vss rsense rm", text)
        self.assertIn("xan1 ana rsense ant vss", text)
        self.assertIn("xap1 apc rsense apt vdd", text)
        # the capacitor and the drain-side devices stay on the replica node
        self.assertIn("xcc nd rm", text)
        self.assertIn("xrdn rn nd vss vss", text)

    def test_no_gate_fails(self):
        with self.assertRaises(measure.MeasureError):
            pump.opened_pump(PUMP.replace(" rm ", " rx "))


class Settle(unittest.TestCase):
    def setUp(self):
        self.t = np.linspace(0, 2e-6, 2001)
        self.up = np.full_like(self.t, 330e-6)

    def test_known_time(self):
        # mismatch decays as 10% exp(-t/200 ns): within 0.3% at 200 ns * ln(33.3) = 701 ns
        error = 0.1 * np.exp(-self.t / 200e-9)
        dn = self.up * (1 - error)
        settled = pump.settle_time(self.t, self.up, dn, 0.3)
        expected = 200e-9 * np.log(0.1 / (0.003 / (1 - 0.0015)))
        self.assertAlmostEqual(settled / expected, 1.0, delta=0.01)

    def test_sign_does_not_matter(self):
        error = 0.1 * np.exp(-self.t / 200e-9)
        low = pump.settle_time(self.t, self.up, self.up * (1 - error), 0.3)
        high = pump.settle_time(self.t, self.up, self.up * (1 + error), 0.3)
        self.assertAlmostEqual(low / high, 1.0, delta=0.01)

    def test_late_excursion_counts(self):
        dn = self.up.copy()
        dn[(self.t > 1.0e-6) & (self.t < 1.2e-6)] *= 0.99
        self.assertGreater(pump.settle_time(self.t, self.up, dn, 0.3), 1.19e-6)

    def test_dead_start_is_not_settled(self):
        up = np.where(self.t < 300e-9, 0.0, self.up)
        self.assertGreater(pump.settle_time(self.t, up, up, 0.3), 299e-9)

    def test_unsettled_end_fails(self):
        with self.assertRaises(measure.MeasureError):
            pump.settle_time(self.t, self.up, self.up * 0.99, 0.3)

    def test_garbled_fails(self):
        dn = self.up.copy()
        dn[5] = np.nan
        with self.assertRaises(measure.MeasureError):
            pump.settle_time(self.t, self.up, dn, 0.3)
        with self.assertRaises(measure.MeasureError):
            pump.settle_time(self.t[:-1], self.up, self.up, 0.3)


class Start(unittest.TestCase):
    def setUp(self):
        self.t = np.linspace(0, 2e-6, 4001)

    def rise(self, tau, final=300e-6):
        return final * (1 - np.exp(-self.t / tau))

    def test_known_time_is_the_later_source(self):
        # within 2% once exp(-t / tau) <= 0.02, at tau ln 50: 391 and 782 ns
        fast, slow = self.rise(100e-9), self.rise(200e-9, 280e-6)
        expected = 200e-9 * np.log(50)
        for currents in ([fast, slow], [slow, fast]):
            self.assertAlmostEqual(pump.start_time(self.t, currents, 2) / expected, 1.0, delta=0.005)
        self.assertAlmostEqual(pump.start_time(self.t, [fast], 2) / (100e-9 * np.log(50)), 1.0, delta=0.005)
        self.assertAlmostEqual(pump.start_time(self.t, [slow], 4) / (200e-9 * np.log(25)), 1.0, delta=0.005)

    def test_overshoot_counts(self):
        # 26% over, decaying with 200 ns from 300 ns: back within 2% at 300 + 200 ln 13 ns
        up = self.rise(20e-9)
        dn = np.where(self.t < 300e-9, 0.0, 300e-6 * (1 + 0.26 * np.exp(-(self.t - 300e-9) / 200e-9)))
        expected = 300e-9 + 200e-9 * np.log(13)
        for currents in ([up, dn], [dn, up]):
            self.assertAlmostEqual(pump.start_time(self.t, currents, 2) / expected, 1.0, delta=0.005)

    def test_late_start_fails(self):
        late = np.where(self.t < 1.2e-6, 0.0, 300e-6)
        with self.assertRaises(measure.MeasureError):
            pump.start_time(self.t, [self.rise(100e-9), late], 2)

    def test_dead_source_fails(self):
        with self.assertRaises(measure.MeasureError):
            pump.start_time(self.t, [self.rise(100e-9), np.zeros_like(self.t)], 2)
        with self.assertRaises(measure.MeasureError):
            pump.start_time(self.t, [-self.rise(100e-9)], 2)

    def test_garbled_fails(self):
        broken = self.rise(100e-9)
        broken[7] = np.nan
        with self.assertRaises(measure.MeasureError):
            pump.start_time(self.t, [self.rise(100e-9), broken], 2)
        with self.assertRaises(measure.MeasureError):
            pump.start_time(self.t, [self.rise(100e-9)[:-1]], 2)
        with self.assertRaises(measure.MeasureError):
            pump.start_time(self.t, [], 2)


class Margin(unittest.TestCase):
    def setUp(self):
        self.f = np.logspace(3, 9, 601)

    def loop(self, gain, pole, second):
        s = 2j * np.pi * self.f
        return gain / ((1 + s / (2 * np.pi * pole)) * (1 + s / (2 * np.pi * second)))

    def test_two_pole_known_margin(self):
        # 1e4 from 1 kHz with a second pole at the 10 MHz crossover: 45 deg
        crossover, margin = pump.phase_margin(self.f, self.loop(1e4, 1e3, 10e6 * 1.0))
        self.assertAlmostEqual(crossover / 7.86e6, 1.0, delta=0.02)
        expected = 180 - np.degrees(np.arctan(crossover / 1e3) + np.arctan(crossover / 10e6))
        self.assertAlmostEqual(margin, expected, delta=0.3)
        self.assertGreater(margin, 50)
        self.assertLess(margin, 55)

    def test_second_pole_lowers_margin(self):
        _, far = pump.phase_margin(self.f, self.loop(1e4, 1e3, 100e6))
        _, near = pump.phase_margin(self.f, self.loop(1e4, 1e3, 3e6))
        self.assertGreater(far, 80)
        self.assertLess(near, 40)

    def test_positive_feedback_fails(self):
        with self.assertRaises(measure.MeasureError):
            pump.phase_margin(self.f, -self.loop(1e4, 1e3, 100e6))

    def test_low_gain_fails(self):
        with self.assertRaises(measure.MeasureError):
            pump.phase_margin(self.f, self.loop(0.5, 1e3, 1e6))

    def test_garbled_fails(self):
        gain = self.loop(1e4, 1e3, 100e6)
        gain[3] = np.nan
        with self.assertRaises(measure.MeasureError):
            pump.phase_margin(self.f, gain)



class Currents(unittest.TestCase):
    """The pump_dc bench's reading of the DC sweep."""

    def sweep(self, up_ua, dn_ua, points=None):
        vctrl = np.linspace(0.3, 1.4, 45) if points is None else points
        up = np.full(vctrl.size, up_ua * 1e-6)
        dn = np.full(vctrl.size, dn_ua * 1e-6)
        # currents into the sources: up alone flows out of its source, up and dn together net up - dn
        return {"v-sweep": vctrl, "i(valone)": -up, "i(vboth)": -(up - dn), "i(vdd_alone)": -up - 50e-6}

    def test_known_current_and_mismatch(self):
        percent, icp, supply = pump.currents(self.sweep(300.0, 297.0))
        self.assertAlmostEqual(icp * 1e6, 300.0, places=6)
        self.assertAlmostEqual(supply * 1e6, 350.0, places=6)
        # (up - dn) / mean: 3 / 298.5, positive when up is the larger
        self.assertAlmostEqual(float(percent.max()), 100 * 3 / 298.5, places=6)
        percent, _, _ = pump.currents(self.sweep(297.0, 300.0))
        self.assertAlmostEqual(float(percent.min()), -100 * 3 / 298.5, places=6)

    def test_doubled_reference_shows(self):
        design = top.FILTER_TT["icp"]
        _, icp, _ = pump.currents(self.sweep(2 * design * 1e6, 2 * design * 1e6))
        self.assertAlmostEqual(icp / design, 2.0, places=6)

    def test_short_sweep_fails(self):
        with self.assertRaises(measure.MeasureError):
            pump.currents(self.sweep(300.0, 300.0, points=np.linspace(0.8, 0.9, 5)))

    def test_no_current_fails(self):
        with self.assertRaises(measure.MeasureError):
            pump.currents(self.sweep(0.0, 0.0))



class FilterResistance(unittest.TestCase):
    """R of the filter from the real part of its admittance at two frequencies."""

    def admittance(self, omega, r=12.7e3, c1=19.48e-12, c2=0.7e-12):
        return 1 / (r + 1 / (1j * omega * c1)) + 1j * omega * c2

    def test_known_resistance_in_either_order(self):
        omegas = 2 * np.pi * np.array([1e6, 10e6])
        conductances = [self.admittance(w).real for w in omegas]
        self.assertAlmostEqual(pump.series_resistance(omegas, conductances) / 12.7e3, 1.0, places=9)
        self.assertAlmostEqual(pump.series_resistance(omegas[::-1], conductances[::-1]) / 12.7e3, 1.0, places=9)
        # the low frequency's G alone would read R far too high: 1/G at 1 MHz
        self.assertGreater(1 / conductances[0], 1.3 * 12.7e3)

    def test_half_resistance_shows(self):
        omegas = 2 * np.pi * np.array([1e6, 10e6])
        conductances = [self.admittance(w, r=6.35e3).real for w in omegas]
        self.assertAlmostEqual(pump.series_resistance(omegas, conductances) / 6.35e3, 1.0, places=9)

    def test_unusable_admittance_fails(self):
        omegas = 2 * np.pi * np.array([1e6, 10e6])
        for conductances in ([0.0, 1e-4], [float("nan"), 1e-4], [-1e-5, 1e-4]):
            with self.assertRaises(measure.MeasureError):
                pump.series_resistance(omegas, conductances)
        with self.assertRaises(measure.MeasureError):
            pump.series_resistance((omegas[0], omegas[0]), [1e-5, 1e-5])


if __name__ == "__main__":
    unittest.main()
