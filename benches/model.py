#!/usr/bin/env python3
"""Model bench: the blocks measured at the corner, the real-number model fitted to them
and run around the RTL for cold start, relock and loop figures."""
import concurrent.futures
import math
import pathlib
import re
import sys
import threading

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from benchlib import measure, sim, top, vco  # noqa: E402
import divider as divider_bench  # noqa: E402
import logic  # noqa: E402
import loop_design  # noqa: E402
import offset  # noqa: E402
import vstore  # noqa: E402

TESTBENCH = sim.ROOT / "benches" / "logic" / "tb_model_figures.sv"

F_TARGET = 4.0e9
T_REF = 8e-9
CONTROL_POINTS = (0.40, 0.55, 0.70, 0.85, 1.00, 1.15, 1.30)
TANK_HZ = 4.0e9
# the differential coil of ip/coil.spice with matched tanks
COIL_HENRY = 1.5e-9
TANKS = 2
# gate-to-vctrl bias of a varactor half, wide enough for the tank's swing over the control range
GATE_BIAS = tuple(round(-1.3 + 0.05 * k, 2) for k in range(57))
BODY = 0.9
LOCK_LIMIT = 10e-12
# band counter: div4_clk counted over 128 reference cycles
WINDOW_CYCLES = 128
DIV4_RATIO = 16
DIV_RATIO = 32

# two short oscillator runs in the typical lock band calibrate the tank
CALIBRATION_BAND = 8
CALIBRATION_VCTRL = (0.55, 1.15)
CALIBRATION_STOP = 14e-9
CALIBRATION_FROM = 8e-9

SOURCE_OHMS = 200
BIAS_STOP = 3e-6
BIAS_ENABLE = 20e-9
BIAS_FRACTION = 0.9
PFD_CYCLES = 3

# divider landing: releases at phases over one oscillator cycle, the period on which the
# release restarts the chain. Reference edges before the first release run the chain in
# each high phase, as in operation, while the clock couplings settle; at slow the first
# release at 20 ns without them gave no compared edge
LANDING_PHASES = 8
DIVIDER_PHASE_CYCLES = 1
LANDING_WARM_EDGES = 3
LANDING_RELEASE = 28e-9
LANDING_AFTER = T_REF + 1.5e-9
# the releases follow each other in one run, each a whole number of oscillator periods and
# one phase step after the last; the chain is held between them
LANDING_SPACING = 13e-9
LANDING_ARM = 1e-9
LANDING_WINDOW = 1.5e-9
TANK_OHMS = 100
LANDING_BLOCKS = ("xbias", "xpre_i", "xpre_q", "xrelease", "xdiv_a", "xdiv_b", "xconvert", "xtspc_a", "xtspc_b",
                  "xtspc_c", "xretime", "cw_ip", "cw_in", "cw_qp", "cw_qn", "cw_div", "cw_ref")

# oscillator and divider start from en, the bias running from its operating point; a
# microsecond of it in the transient would cost 200,000 steps at the oscillator's step
START_ENABLE = 1e-9
START_AFTER = 75e-9
START_PERIODS = 2
# the deck pauses on the first div4_clk rise after en and runs on for the checked periods and this
START_MARGIN = 1e-9
# the corner whose start is also run at a crossing's temperature, the worse start kept
START_CROSSINGS = {"slow": -40}
# about kT/C of a tank (50 uV on 1.6 pF); the spacing is not a whole number of cycles
KICK_CHARGE = 0.1e-15
KICK_WIDTH = 10e-12
KICK_SPACING = 1.3e-9
KICK_SEED = 1

# stand-ins for what a step run from a preset never reaches: the oscillator runs from the
# start, the comparator never decides and the trim's code is held, so the arbiter is not read
UNMEASURED_FOR_STEP = {"t_osc": 0.0, "cmp_offset": 0.0, "arb_offset": 0.0}

STORE_CODE_TIE = 35
# the store's code that the band search ties vctrl to
SEARCH_CODE = 22
TIE_STEP = 0.04

# allowances that no run of this bench measures: the comparator's decision time, the
# phase detector's win threshold and the pump's loss of current near the rails
T_CMP = 1e-9
T_WIN = 0.5e-9
HEADROOM = 0.2

# switching charge: the phase detector and pump runs of bench offset at the control points
# around the lock points that the sweep reaches, each first run aimed at no phase error
OFFSET_GUESS = 0.0
REFINE = 2e-12

# the sweep over target offsets across one band step, each at every counter phase (a
# fraction of a div4_clk period) with the divider's release at the two phases in turn
SWEEP_OFFSETS = 16
COUNTER_PHASES = 8
SWEEP_PHASES = (0.0, 0.5)
# cold starts beyond the band step, each at release phase 0; the nominal target last
COLD_TARGETS = (0.985, 1.015, 1.0)
# relocks with the lock point at these fractions of a store step above the held code
STORE_FRACTIONS = (0.05, 0.95)
# interruptions at first lock, inside the trim's first settling (the testbench's
# FIRST_LOCK_CYCLES after lock)
FIRST_LOCK = ("park", "dropout")
FIRST_LOCK_CYCLES = 157
# parks on the cycle that cal_done rises, released at each end of the landing sawtooth
PARK_AT_CAL_PHASES = 2
# the trim's wander: the phase error after the last cold start's cal_done, one pair a
# reference period, and the band of its tones
WANDER_SPAN = 4e-6
TONE_BAND = (10e3, 62.5e6)
TONE_MIN_SAMPLES = 64
TONE_PADDING = 8
# flat-top window, so that a tone between bins reads its amplitude within 0.01 dB
FLAT_TOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)
# plausible ends of the arbiter's offset and the trim's step, beyond which a measurement is
# taken as broken
ARBITER_OFFSET_LIMIT = 50e-12
TRIM_STEP_RANGE = (0.2e-12, 5e-12)
ICP_RANGE = (50e-6, 1e-3)
# the specification's bandwidth row
BANDWIDTH_RANGE = (2.5e6, 5.5e6)
# the loop's design centre, whose Icp R Kvco the lock points are judged against
CENTRE_ICP = 324e-6
CENTRE_R = 12.70e3
CENTRE_KVCO = 128e6
SIMULATORS = 3
SWEEP_RUNS = 6
SLOTS = threading.Semaphore(SIMULATORS)

# the model's oscillator and filter step: the divider places its edges inside a step, and
# against 50 ps a cold start at tt settled on the same pair, 0.03 ps away, for a quarter of the CPU
OSC_STEP = 200e-12

# modulation frequencies as fractions of the formula's bandwidth
MODULATION = (0.6, 1.0, 1.6)
PM_SAMPLES = 250
BANDWIDTH_AGREEMENT = 0.1
# relocked cases must stay within the limit for this many pairs
SETTLED_PAIRS = 24
# the testbench's case limits, the figure of a case whose pairs never stay within the limit
COLD_LIMIT = 20e-6
RELOCK_LIMIT = 3e-6

PASSIVES_DECK = """model bench passives
{preamble}
vdd vdd 0 {vdd}
vcm cm 0 {vcm:.4f}
{lines}
.options method=trap
.control
set num_threads=1
{tank_runs}
ac dec 1 1e3 1e9
{filter_echo}
{tank_echo}
.endc
.end
"""

SWEEP_DECK = """model bench pump and leakage
{preamble}
vdd vdd 0 {vdd}
rhi vdd hi {ohms}
rlo lo 0 {ohms}
vcm cm 0 {vcm:.4f}
vc vc 0 0.85

* up alone and dn alone into vctrl
xup hi lo lo hi lo lo lo nup tref_up vdd 0 pump
vup vc nup 0
xdn lo hi hi lo lo lo lo ndn tref_dn vdd 0 pump
vdn vc ndn 0

* loop open: pump held and untied, and the varactors of both tanks
xheld lo hi lo hi hi lo lo nheld tref_held vdd 0 pump
vheld vc nheld 0
xvari cm cm nvar vdd 0 varactor
xvarq cm cm nvar vdd 0 varactor
vvar vc nvar 0
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vc {low} {high} {step}
wrdata sweep.txt i(vup) i(vdn) i(vheld) i(vvar)
.endc
.end
"""

STORE_DECK = """model bench store and tie
{preamble}
vdd vdd 0 {vdd}
rhi vdd hi {ohms}
rlo lo 0 {ohms}
vc vc 0 0.85
vsclk sclk 0 0
xstore {code} vset nstore sclk scmp hi vdd 0 vstore
vstore vc nstore 0
xtie lo hi lo hi hi hi vset ntie tref_tie vdd 0 pump
vtie vc ntie 0
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vc {low:.4f} {high:.4f} {step:.4f}
wrdata store.txt i(vtie) i(vstore) {taps}
.endc
.end
"""

BIAS_DECK = """model bench bias start
{preamble}
vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 {enable:.4e} 0 {enable_end:.4e} {vdd})
ren en_src en {ohms}
xbias en nb_vco nb_pre nb_div nb_buf vdd 0 bias
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {stop:.4e} 0 5n
wrdata bias.txt v(nb_vco) v(en)
.endc
.end
"""

PFD_DECK = """model bench pfd pulse
{preamble}
vdd vdd 0 {vdd}

* ref and div together, so both outputs carry the in-lock pulse
vclk sclk 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
rref sclk ref {ohms}
rdiv sclk div {ohms}
cref ref 0 24f
cdiv div 0 14f
vclr clr 0 0
xpfd ref div clr up upb dn dnb win vdd 0 pfd
cup up 0 4f
cdn dn 0 4f
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {stop:.4e} 0 20p
wrdata pfd.txt v(up) v(dn)
.endc
.end
"""


LANDING_DECK = """model bench divider landing
{preamble}
{supplies}
ven_bias en_bias 0 {vdd}
ven en 0 {vdd}

* i and q tank drives through the tanks' real part, q a quarter cycle late; the q
* pre-amplifier clocks the release
vip ip_src 0 sin({vcm:.4f} {swing:.4f} {hz:g} 0 0 0)
vin in_src 0 sin({vcm:.4f} {minus:.4f} {hz:g} 0 0 0)
rip ip_src ip {tank_ohms}
rin in_src in {tank_ohms}
vqp qp_src 0 sin({vcm:.4f} {swing:.4f} {hz:g} {quarter:.6e} 0 0)
vqn qn_src 0 sin({vcm:.4f} {minus:.4f} {hz:g} {quarter:.6e} 0 0)
rqp qp_src qp {tank_ohms}
rqn qn_src qn {tank_ohms}

* a reference edge at each release, with the top's edges and source impedance
vref ref_src 0 pwl({reference})
rref ref_src ref_clk 50

* div_rst from a kit flip-flop on the reference, armed before each release edge and
* cleared once its first divided edge has come
varm arm_src 0 pwl({arm})
rarm arm_src arm {control_ohms}
xrelease_ff ref_clk vccd arm 0 0 vccd vccd released sky130_fd_sc_hd__dfrtp_1
xrelease_inv released 0 0 vccd vccd div_rst sky130_fd_sc_hd__inv_2
cw_rst div_rst 0 10f

* the phase detector's input flip-flops, held in clear, as the pins' load
xload_ref ref_clk vccd 0 0 0 vccd vccd load_ref sky130_fd_sc_hd__dfrtp_1
xload_div div_clk vccd 0 0 0 vccd vccd load_div sky130_fd_sc_hd__dfrtp_1

{lines}

* KLU: the same edges to 0.1 mV as the default solver, with about 7% less CPU
.options method=trap reltol=1e-4 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4g} {stop:.6e} 0 {step:.4g}
wrdata {name}.txt v(ref_clk) v(div_clk) v(div_rst)
.endc
.end
"""

START_DECK = """model bench oscillator start
{preamble}
{supplies}
{bands}
ven_bias en_bias 0 {vdd}
ven en_src 0 pwl(0 0 {enable:.6e} 0 {enable_end:.6e} {vdd})
ren en_src en {control_ohms}
vdiv_rst div_rst 0 0
vctrl vctrl 0 {vctrl:.4f}

{lines}

* the devices are silent, so charge kicks of the tanks' thermal noise size keep a noise floor
{kicks}

* KLU: the same start to 0.3 mV on any node as the default solver, with about 9% less CPU
.options method=trap reltol=1e-4 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{early_stop}tran 2p {stop:.6e} 0 5p
{early_resume}wrdata {name}.txt v(ip) v(in) v(div4_clk) v(en) v(nb_vco)
.endc
.end
"""


class ModelError(measure.MeasureError):
    pass


def tank_capacitances(text, codes=16, points=len(GATE_BIAS)):
    """Bank capacitance per code and a varactor half's capacitance per gate bias, each
    from an echoed 'name = farads' line of the passives deck."""
    names = [f"cbank{code}" for code in range(codes)] + [f"chalf{k}" for k in range(points)]
    found = sim.measures(text, names)
    if not all(math.isfinite(found[name]) and found[name] > 0 for name in names):
        raise ModelError(f"a capacitance is not positive: {found}")
    bank = np.array([found[f"cbank{code}"] for code in range(codes)])
    half = np.array([found[f"chalf{k}"] for k in range(points)])
    return bank, half


def swing_average(bias, half, common, amplitude, points, weighted):
    """A varactor half's capacitance averaged over the tank's swing, for each control point.

    A node swings as common + amplitude cos(theta). Weighted by 2 sin^2(theta) the average
    is the capacitance that the fundamental sees, the tank's load; unweighted it is the
    average charge's slope against vctrl, the loop filter's load."""
    bias = np.asarray(bias, float)
    half = np.asarray(half, float)
    if bias.size < 2 or bias.size != half.size or not np.all(np.isfinite(half)) or np.any(np.diff(bias) <= 0):
        raise ModelError("the varactor's capacitance table is short, unordered or not finite")
    if not amplitude >= 0:
        raise ModelError(f"swing amplitude {amplitude} V")
    theta = (np.arange(256) + 0.5) * 2 * math.pi / 256
    weight = 2 * np.sin(theta) ** 2 if weighted else np.ones_like(theta)
    averages = []
    for v in points:
        x = common + amplitude * np.cos(theta) - v
        if x.min() < bias[0] or x.max() > bias[-1]:
            raise ModelError(f"the swing at vctrl {v} V leaves the varactor's table")
        averages.append(float(np.mean(np.interp(x, bias, half) * weight)))
    return np.array(averages)


def filter_values(frequency, admittance):
    """R, C1 and C2 of the loop filter from its admittance at vctrl, Y = s C2 + s C1 / (1 + s R C1).

    The lowest frequency gives C1 + C2, the highest C2 and R; two passes remove the
    other branch's small part at each end."""
    frequency = np.asarray(frequency, float)
    admittance = np.asarray(admittance, complex)
    if frequency.size < 2 or frequency.size != admittance.size or not np.all(np.isfinite(admittance)):
        raise ModelError("the filter's admittance is missing or not finite")
    order = np.argsort(frequency)
    frequency, admittance = frequency[order], admittance[order]
    w_low, w_high = 2 * math.pi * frequency[0], 2 * math.pi * frequency[-1]
    y_low, y_high = admittance[0], admittance[-1]
    total = y_low.imag / w_low
    c2 = y_high.imag / w_high
    for _ in range(3):
        series = 1 / (y_high - 1j * w_high * c2)
        r = series.real
        c1 = total - c2
        if not (r > 0 and c1 > 0 and c2 > 0):
            raise ModelError(f"filter fit gives R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
        branch = 1j * w_low * c1 / (1 + 1j * w_low * r * c1)
        total = (y_low - branch).imag / w_low + c1
        high_branch = 1j * w_high * c1 / (1 + 1j * w_high * r * c1)
        c2 = (y_high - high_branch).imag / w_high
    return r, c1, c2


def calibrate_tank(bank, varactor, points, samples, inductance=COIL_HENRY):
    """Fixed capacitance and the varactor's large-signal scale from two or more
    (band, vctrl, hz) runs, with 1 / (w^2 L) = C_fixed + C_bank + k C_var."""
    if len(samples) < 2:
        raise ModelError("the tank needs two or more oscillator runs")
    rows, target = [], []
    for band, vctrl, hz in samples:
        if not hz > 0:
            raise ModelError(f"oscillator run at band {band}, {vctrl} V gave {hz} Hz")
        rows.append([1.0, float(np.interp(vctrl, points, varactor))])
        target.append(1 / ((2 * math.pi * hz) ** 2 * inductance) - bank[band])
    rows = np.array(rows)
    if abs(np.linalg.det(rows[:2, :2])) < 1e-3 * rows[:, 1].max():
        raise ModelError("the oscillator runs do not separate the varactor from the fixed part")
    (fixed, scale), *_ = np.linalg.lstsq(rows, np.array(target), rcond=None)
    if not scale > 0:
        raise ModelError(f"the varactor's scale {scale:.3g} is not positive")
    return fixed, scale


def tuning_table(bank, varactor, fixed, scale, inductance=COIL_HENRY):
    """[band][point] oscillator frequency from the calibrated tank."""
    total = fixed + np.asarray(bank)[:, None] + scale * np.asarray(varactor)[None, :]
    if np.any(total <= 0):
        raise ModelError("the tank's capacitance is not positive")
    return 1 / (2 * math.pi * np.sqrt(inductance * total))


def lock_point(points, frequencies, target=F_TARGET):
    """vctrl and gain (Hz/V) where the tuning curve first rises through target, linear
    between points. The curve may fall again near the top of the control range."""
    points = np.asarray(points, float)
    frequencies = np.asarray(frequencies, float)
    if points.size < 2 or points.size != frequencies.size or not np.all(np.isfinite(frequencies)):
        raise ModelError("the tuning curve is short or not finite")
    for k in range(1, points.size):
        if frequencies[k - 1] <= target <= frequencies[k] and frequencies[k] > frequencies[k - 1]:
            slope = (frequencies[k] - frequencies[k - 1]) / (points[k] - points[k - 1])
            return points[k - 1] + (target - frequencies[k - 1]) / slope, slope
    raise ModelError(f"the tuning curve {frequencies} Hz does not rise through {target:g} Hz")


def window_count(hz):
    """div4_clk edges that the band counter sees over its window."""
    return math.floor(hz * WINDOW_CYCLES * T_REF / DIV4_RATIO)


def search_band(table, search_volts, target=F_TARGET):
    """Band that the search ends on at the search reference: the highest in frequency
    whose window count is not above the target's."""
    for band, row in enumerate(table):
        if window_count(np.interp(search_volts, CONTROL_POINTS, row)) <= window_count(target):
            return band
    return len(table) - 1


def search_ends(table, search_volts, target=F_TARGET):
    """Every band that the search can end on at the search reference over the counter's
    phases: a window counts floor(x) or floor(x) + 1 edges for x edges' worth of time, so
    the band's own count can stay at the target's while x is short of one more, and the
    band above it can count past the target once x is above it. The last band is reached
    without a count of its own."""
    edges = [np.interp(search_volts, CONTROL_POINTS, row) * WINDOW_CYCLES * T_REF / DIV4_RATIO
             for row in table]
    limit = window_count(target)
    last = len(edges) - 1
    return [band for band, x in enumerate(edges)
            if (x < limit + 1 or band == last) and (band == 0 or edges[band - 1] > limit)]


def final_band(bands, time):
    """Band code in use at time, from the log's band changes."""
    earlier = [code for at, code in bands if at <= time]
    if not earlier:
        raise ModelError(f"no band code before {time:g} s")
    return earlier[-1]


def pump_rows(points, up_branch, dn_branch):
    """Up and dn currents (A, both positive) from the sources' branch currents: the up
    source delivers into vctrl, so its branch current is negative."""
    up = -np.asarray(up_branch, float)
    dn = np.asarray(dn_branch, float)
    if up.size != len(points) or dn.size != len(points):
        raise ModelError("the pump sweep does not cover the control points")
    if not (np.all(up > 0) and np.all(dn > 0)):
        raise ModelError("a pump current has the wrong sign or is missing")
    return up, dn


def tie_resistance(points, branch):
    """Resistance from vctrl to the tied code, from the two sweep points around the
    level where the tie carries no current."""
    points = np.asarray(points, float)
    branch = np.asarray(branch, float)
    if points.size < 2 or points.size != branch.size or not np.all(np.isfinite(branch)):
        raise ModelError("the tie sweep is missing or not finite")
    change = np.nonzero((branch[:-1] < 0) & (branch[1:] >= 0))[0]
    if change.size != 1:
        raise ModelError("the tie's current does not change sign once over the sweep")
    k = int(change[0]) + 1
    return float((points[k] - points[k - 1]) / (branch[k] - branch[k - 1]))


def rise_time(t, v, enable, fraction=BIAS_FRACTION):
    """Time from enable until v first reaches fraction of its final value."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 3 or t.size != v.size or not np.all(np.isfinite(v)):
        raise ModelError("the bias waveform is empty or not finite")
    final = v[-1]
    if not final > 0.1:
        raise ModelError(f"the bias never started: {final:.3f} V at the end")
    crossings = measure.crossings(t, v, fraction * final)
    crossings = crossings[crossings > enable]
    if crossings.size == 0:
        raise ModelError("the bias never reached its final value")
    return float(crossings[0] - enable)


def in_lock_pulse(t, up, dn, vdd, cycles=PFD_CYCLES):
    """Mean of the up and dn pulse widths with ref and div together, over the last cycles."""
    widths = []
    for v in (up, dn):
        pulses = measure.pulse_widths(t, v, vdd / 2)
        if pulses.size < cycles:
            raise ModelError(f"only {pulses.size} phase detector pulses")
        widths.append(np.mean(pulses[-cycles:]))
    if not all(20e-12 < width < 3e-9 for width in widths):
        raise ModelError(f"in-lock pulses of {widths} s")
    return float(np.mean(widths))


def parameter_text(values, table, pump, qnet, divider):
    """The model's parameter file (format of model/caiq_model_pkg.sv). A value or a divider
    of None was not measured, and its stand-in is named in the file's head."""
    lines = [f"# CAIQ analog model, corner {values['corner']}, from bench model's own runs"]
    values = dict(values)
    unmeasured = [name for name in UNMEASURED_FOR_STEP if values.get(name, 0.0) is None]
    for name in unmeasured:
        values[name] = UNMEASURED_FOR_STEP[name]
    if divider is None:
        unmeasured += ["div_first_cycles", "div_delay"]
        divider = {"div_retime_cycles": DIVIDER_PHASE_CYCLES, "div_first_cycles": DIV_RATIO, "div_delay": 0.0}
    if unmeasured:
        lines.append(f"# not measured, for a step run from a preset alone: {', '.join(unmeasured)} are stand-ins")
    for name in ("t_bias", "t_osc", "t_reset", "vdd", "r_tie", "i_leak", "r_filter", "c1", "c2_mim",
                 "c_var", "store_zero", "store_step", "cmp_offset", "t_cmp", "arb_offset", "i_trim_step"):
        if values.get(name) is None:
            raise ModelError(f"the model's {name} was not measured")
        lines.append(f"{name} {values[name]:.6e}")
    lines.append(f"t_win {T_WIN:g}")
    lines.append(f"pump_headroom {HEADROOM}")
    lines.append(f"osc_step {OSC_STEP:g}")
    lines.append(f"div_retime_cycles {divider['div_retime_cycles']:d}")
    lines.append(f"div_first_cycles {divider['div_first_cycles']:d}")
    lines.append(f"div_delay {divider['div_delay']:.6e}")
    for v, up, dn in zip(CONTROL_POINTS, *pump):
        lines.append(f"pump {v:.2f} {up:.6e} {dn:.6e}")
    if len(qnet) < 2:
        raise ModelError("the switching charge needs two or more control points")
    for v, charge in sorted(qnet.items()):
        lines.append(f"qnet {v:.2f} {charge:.6e}")
    for band, row in enumerate(table):
        for v, hz in zip(CONTROL_POINTS, row):
            lines.append(f"f {band} {v:.2f} {hz:.6e}")
    return "\n".join(lines) + "\n"


def switching_charge(offset_error, v, up, dn, t_reset):
    """Net switching charge a compared pair that makes the model settle at offset_error (s),
    the transistors' static phase offset, given the pump rows at v."""
    up_now = float(np.interp(v, CONTROL_POINTS, up))
    dn_now = float(np.interp(v, CONTROL_POINTS, dn))
    side = up_now if offset_error > 0 else dn_now
    return -(up_now - dn_now) * t_reset - side * offset_error


def band_step(table, band):
    """Relative frequency step between band and its neighbour, the mean over the control points."""
    table = np.asarray(table, float)
    if band > 0:
        return float(np.mean(table[band - 1] / table[band] - 1))
    return float(np.mean(table[band] / table[band + 1] - 1))


def sweep_targets(table, band, count=SWEEP_OFFSETS, target=F_TARGET):
    """Targets at count offsets spread evenly across one band step about target."""
    step = band_step(table, band)
    if not 0 < step < 0.1:
        raise ModelError(f"band step {step * 100:.3g}% at band {band}")
    return [target * (1 + step * ((k + 0.5) / count - 0.5)) for k in range(count)]


def predicted_span(table, search_volts, targets):
    """Lowest and highest lock vctrl that the fitted table predicts for the targets."""
    points = []
    for target in targets:
        for band in search_ends(table, search_volts, target):
            try:
                points.append(lock_point(CONTROL_POINTS, table[band], target)[0])
            except ModelError:
                continue
    if not points:
        raise ModelError("no target locks in the fitted table")
    return min(points), max(points)


def bracket(low, high, points=CONTROL_POINTS):
    """Control points from the last at or below low to the first at or above high, two at least."""
    points = list(points)
    first = max([k for k, v in enumerate(points) if v <= low] or [0])
    last = min([k for k, v in enumerate(points) if v >= high] or [len(points) - 1])
    if last == first:
        last = min(first + 1, len(points) - 1)
        first = last - 1
    return points[first:last + 1]


def static_offsets(directory, points, up, dn):
    """Transistor static phase offset at each control point from bench offset's runs.

    The first point takes two runs, which give the divided clock's latency, the charge's
    slope against phase error and its offset; every other point then takes one run aimed
    at that offset, and its own follows from its charge and the slope scaled by the
    pump's current there, or from a second run when it lies more than REFINE away."""
    def current(v):
        return float(np.interp(v, CONTROL_POINTS, (np.asarray(up) + np.asarray(dn)) / 2))

    def run(v, target, latency, count):
        skew = target - latency
        error, charge = limited(offset.offset_run, f"qnet_{offset.control_label(v)}_{count}", v, skew, directory)
        return error, charge, error - skew

    first = points[0]
    error_a, charge_a, latency = run(first, OFFSET_GUESS, offset.LATENCY_GUESS, 0)
    error_b, charge_b, latency = run(first, error_a - charge_a / current(first), latency, 1)
    if abs(error_b - error_a) >= offset.MIN_STEP:
        zero, slope = offset.secant_root([(error_a, charge_a), (error_b, charge_b)])
    else:
        slope = current(first)
        zero = error_b - charge_b / slope
    if not 0.5 * current(first) < slope < 2 * current(first):
        raise ModelError(f"the charge's slope {slope * 1e3:.3g} fC/ps is far from the pump's current")
    results = {first: zero}

    def other(v):
        local = slope * current(v) / current(first)
        error, charge, _ = run(v, zero, latency, 0)
        estimate = error - charge / local
        if abs(estimate - error) <= REFINE:
            return estimate
        # far from the first point's offset the slope no longer holds, so a second run
        # near the estimate gives the point's own secant
        second, charge_b, _ = run(v, estimate, latency, 1)
        if abs(second - error) < offset.MIN_STEP:
            return second - charge_b / local
        return offset.secant_root([(error, charge), (second, charge_b)])[0]

    with concurrent.futures.ThreadPoolExecutor(SIMULATORS) as pool:
        results.update(zip(points[1:], pool.map(other, points[1:])))
    return results


def comparator_offset(directory, vdd, code, taps):
    """The store comparator's input offset at code, as the model's cmp_offset: the
    comparator answers vctrl + cmp_offset > vset - store_step / 2, its reference being
    the string's midpoint below the code."""
    below = taps[code] - vstore.midpoint_reference(taps, code)
    return -(limited(vstore.run_offset, code, taps[code], directory, vdd, below) + below)


def trim_parameters(offset, step):
    """The model's arb_offset (s) and i_trim_step (A) from the arbiter bench's offset and the
    trim bench's (step in seconds of offset, Icp); the step's current is step / T_REF x Icp."""
    try:
        offset = float(offset)
        step, icp = (float(value) for value in step)
    except (TypeError, ValueError) as error:
        raise ModelError(f"the arbiter's offset {offset!r} or the trim's (step, Icp) {step!r} is garbled") from error
    if not (math.isfinite(offset) and abs(offset) < ARBITER_OFFSET_LIMIT):
        raise ModelError(f"the arbiter's offset {offset * 1e12:.3g} ps")
    if not TRIM_STEP_RANGE[0] < step < TRIM_STEP_RANGE[1]:
        raise ModelError(f"the trim's step {step * 1e12:.3g} ps")
    if not ICP_RANGE[0] < icp < ICP_RANGE[1]:
        raise ModelError(f"the trim bench's Icp {icp * 1e6:.3g} uA")
    return offset, step * icp / T_REF


def trim_step_current(directory):
    """The trim's step current at the corner from its own bench's run, for a step run that
    holds the trim at a code; the arbiter is left out."""
    try:
        import trim as trim_bench
    except ImportError as error:
        raise ModelError(f"the trim bench cannot be loaded: {error}") from error
    (pathlib.Path(directory) / "trim").mkdir(parents=True, exist_ok=True)
    step = limited(trim_bench.step_seconds, pathlib.Path(directory) / "trim")
    _, i_trim_step = trim_parameters(0.0, step)
    return {"arb_offset": None, "i_trim_step": i_trim_step}


def trim_blocks(directory):
    """The arbiter's offset and the trim's step at the corner, from their own benches' runs."""
    try:
        import arbiter as arbiter_bench
        import trim as trim_bench
    except ImportError as error:
        raise ModelError(f"the arbiter or trim bench cannot be loaded: {error}") from error
    directory = pathlib.Path(directory)
    for name in ("arbiter", "trim"):
        (directory / name).mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        offset = pool.submit(limited, arbiter_bench.nominal_offset, directory / "arbiter")
        step = pool.submit(limited, trim_bench.step_seconds, directory / "trim")
        offset, step = offset.result(), step.result()
    arb_offset, i_trim_step = trim_parameters(offset, step)
    return {"arb_offset": arb_offset, "i_trim_step": i_trim_step, "step": float(step[0]), "icp": float(step[1])}


def at_temperature(deck, temperature=None):
    """The deck with a .temp line after its includes, which overrides the header's."""
    if temperature is None:
        return deck
    lines = deck.splitlines()
    last = max((k for k, line in enumerate(lines) if line.lower().startswith(".include")), default=None)
    if last is None:
        raise ModelError("the deck has no header to follow")
    return "\n".join(lines[:last + 1] + [f".temp {temperature:g}"] + lines[last + 1:]) + "\n"


def start_run(directory, vdd, band, vctrl, cells, nb_vco, temperature=None):
    """Time from en to a correctly divided div4_clk with the bias running, and the run's waves."""
    def run(early, name):
        deck = at_temperature(start_deck(vdd, band, vctrl, cells, name, early), temperature)
        limited(sim.run, deck, name, directory)
        waves = sim.read_vectors(directory / f"{name}.txt")
        if abs(waves["v(nb_vco)"][0] / nb_vco - 1) > 0.02:
            raise ModelError(f"the start deck's bias begins at {waves['v(nb_vco)'][0]:.4f} V, not at the bias "
                             f"run's {nb_vco:.4f} V")
        time = start_time(waves["time"], waves["v(ip)"], waves["v(in)"], waves["v(div4_clk)"], START_ENABLE, vdd)
        return time, waves

    try:
        return run(True, "start")
    except measure.MeasureError:
        # a first rise that the divider does not keep ends the short run too soon, so the
        # start is run again to its full length
        return run(False, "start_full")


def oscillator_start(directory, vdd, band, vctrl, cells, nb_vco):
    """Time from en to a correctly divided div4_clk with the bias running."""
    return start_run(directory, vdd, band, vctrl, cells, nb_vco)[0]


def bias_at(directory, vdd, temperature):
    """nb_vco at the end of the bias run at temperature."""
    directory = pathlib.Path(directory)
    limited(sim.run, at_temperature(bias_deck(vdd), temperature), "bias", directory)
    return float(sim.read_vectors(directory / "bias.txt")["v(nb_vco)"][-1])


def corner_start(directory, corner, band, vctrl, cells, nb_vco):
    """The corner's own start, or where START_CROSSINGS names the corner, the worse of it
    and the start at the crossing's temperature; with the crossing's start, or None."""
    vdd = corner["vdd"]
    temperature = START_CROSSINGS.get(corner["name"])
    if temperature is None:
        return oscillator_start(directory, vdd, band, vctrl, cells, nb_vco), None

    def crossing():
        folder = pathlib.Path(directory) / "start_crossing"
        folder.mkdir(parents=True, exist_ok=True)
        bias = bias_at(folder, vdd, temperature)
        return start_run(folder, vdd, band, vctrl, cells, bias, temperature)[0]

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        own = pool.submit(oscillator_start, directory, vdd, band, vctrl, cells, nb_vco)
        cold = pool.submit(crossing)
        own, cold = own.result(), cold.result()
    print(f"oscillator and divider start from en at {corner['name']}: {own * 1e9:.2f} ns at {corner['temp']:g} C, "
          f"{cold * 1e9:.2f} ns at {temperature:g} C; the model takes the worse", flush=True)
    return max(own, cold), cold


# model log
LINE = re.compile(r"^(case|pair|band|end|pm) (.*)$")


def parse_log(text):
    """Cases, compared pairs, band changes and modulation windows of the testbench's log.

    'case NAME T' opens a case at T (s) and 'end NAME T' closes it; 'pair T_REF T_DIV'
    is one compared pair; 'band T CODE' a band change; 'pm HZ T' a modulation start."""
    cases, pairs, bands, modulation = {}, [], [], []
    open_case = None
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        kind, rest = match.groups()
        words = rest.split()
        try:
            if kind == "case":
                open_case = words[0]
                cases[open_case] = [float(words[1]), None]
            elif kind == "end":
                if words[0] != open_case:
                    raise ModelError(f"case {words[0]} ends while {open_case} is open")
                cases[open_case][1] = float(words[1])
                open_case = None
            elif kind == "pair":
                pairs.append((float(words[0]), float(words[1])))
            elif kind == "band":
                bands.append((float(words[0]), int(words[1])))
            else:
                modulation.append((float(words[0]), float(words[1])))
        except (IndexError, ValueError) as error:
            raise ModelError(f"garbled model log line: {line.strip()!r}") from error
    if open_case is not None or not cases:
        raise ModelError(f"the model log has no cases or an unfinished one ({open_case})")
    return cases, np.array(pairs, float).reshape(-1, 2), bands, modulation


def settle_time(pairs, start, stop, limit=LOCK_LIMIT, settled=SETTLED_PAIRS):
    """Time from start to the divided edge of the first pair after which every pair up to
    stop stays within limit."""
    pairs = np.asarray(pairs, float).reshape(-1, 2)
    inside = pairs[(pairs[:, 1] >= start) & (pairs[:, 1] <= stop)]
    if inside.shape[0] < settled + 1:
        raise ModelError(f"only {inside.shape[0]} compared pairs between {start:g} and {stop:g} s")
    errors = inside[:, 1] - inside[:, 0]
    outside = np.nonzero(np.abs(errors) > limit)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if inside.shape[0] - first < settled:
        raise ModelError(f"still beyond {limit * 1e12:.0f} ps {inside.shape[0] - first} pairs before the end")
    return float(inside[first, 1] - start)


def settled_error(pairs, start, stop, count=8):
    """Mean phase error of the last count pairs between start and stop."""
    pairs = np.asarray(pairs, float).reshape(-1, 2)
    inside = pairs[(pairs[:, 1] >= start) & (pairs[:, 1] <= stop)]
    if inside.shape[0] < count:
        raise ModelError(f"only {inside.shape[0]} compared pairs between {start:g} and {stop:g} s")
    return float(np.mean(inside[-count:, 1] - inside[-count:, 0]))


RESULT = re.compile(r"^(end|lock|placed) (.*)$")


def parse_results(text):
    """Whether each case settled, its lock point (band, vctrl, Kvco) and the moved lock
    points, from the 'end NAME T FLAG', 'lock NAME BAND V HZ_PER_V' and
    'placed FRACTION V CODE STEPS' lines of the testbench's log."""
    flags, locks, placed = {}, {}, []
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        kind, rest = match.groups()
        words = rest.split()
        try:
            if kind == "end":
                if len(words) != 3 or words[2] not in ("settled", "unsettled"):
                    raise ValueError(line)
                flags[words[0]] = words[2] == "settled"
            elif kind == "lock":
                locks[words[0]] = (int(words[1]), float(words[2]), float(words[3]))
            else:
                placed.append((float(words[0]), float(words[1]), int(words[2]), float(words[3])))
        except (IndexError, ValueError) as error:
            raise ModelError(f"garbled model log line: {line.strip()!r}") from error
    return flags, locks, placed


TRIM_LINE = re.compile(r"^(trim|cal|interrupt) (.*)$")


def parse_trim(text):
    """Trim codes, cal_done changes and interruptions from the 'trim T CODE', 'cal T 0|1' and
    'interrupt NAME T CAL_DONE CODE' lines of the testbench's log."""
    codes, cals, interrupts = [], [], {}
    for line in text.splitlines():
        match = TRIM_LINE.match(line.strip())
        if not match:
            continue
        kind, rest = match.groups()
        words = rest.split()
        try:
            if kind == "trim":
                if len(words) != 2 or not -63 <= int(words[1]) <= 63:
                    raise ValueError(line)
                codes.append((float(words[0]), int(words[1])))
            elif kind == "cal":
                if len(words) != 2 or words[1] not in ("0", "1"):
                    raise ValueError(line)
                cals.append((float(words[0]), words[1] == "1"))
            else:
                if len(words) != 4 or words[2] not in ("0", "1"):
                    raise ValueError(line)
                interrupts[words[0]] = (float(words[1]), words[2] == "1", int(words[3]))
        except (IndexError, ValueError) as error:
            raise ModelError(f"garbled model log line: {line.strip()!r}") from error
    return codes, cals, interrupts


WANDER_LINE = re.compile(r"^wander (\S+) (\S+)$", re.MULTILINE)


def parse_wander(text):
    """(cal_done's rise, end of the hold in lock) from the testbench's 'wander T0 T1' line."""
    found = WANDER_LINE.findall(text)
    if len(found) != 1:
        raise ModelError(f"the model log has {len(found)} wander lines, one expected")
    try:
        start, stop = (float(value) for value in found[0])
    except ValueError as error:
        raise ModelError(f"garbled wander line: {found[0]}") from error
    if not 0 <= start < stop:
        raise ModelError(f"wander line from {start:g} to {stop:g} s")
    return start, stop


def wander_record(pairs, start, span=WANDER_SPAN, period=T_REF):
    """Phase error of every compared pair whose divided edge falls in span after start; a
    record with a pair missing fails."""
    pairs = np.asarray(pairs, float).reshape(-1, 2)
    inside = pairs[(pairs[:, 1] >= start) & (pairs[:, 1] <= start + span)]
    expected = int(round(span / period))
    if inside.shape[0] < expected - 1:
        raise ModelError(f"{inside.shape[0]} compared pairs in {span * 1e6:g} us after {start:g} s, "
                         f"{expected} expected")
    return inside[:, 1] - inside[:, 0]


def checked_record(errors):
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < TONE_MIN_SAMPLES:
        raise ModelError(f"a phase error record needs {TONE_MIN_SAMPLES} or more samples, not {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise ModelError("the phase error record is not finite")
    return errors


def phase_tone(errors, period=T_REF, band=TONE_BAND, carrier=F_TARGET, padding=TONE_PADDING):
    """Largest tone of a phase error record (s, one sample a reference period) in band, as
    (dBc, Hz): the sideband of the carrier phase-modulated by it, 20 log10(pi carrier A)
    for a tone of A seconds peak. A record with no variation gives (-inf, None)."""
    errors = checked_record(errors)
    if not period > 0 or not carrier > 0:
        raise ModelError(f"period {period} s and carrier {carrier} Hz must be positive")
    if np.ptp(errors) == 0:
        return -math.inf, None
    angle = 2 * math.pi * np.arange(errors.size) / (errors.size - 1)
    window = sum((-1) ** k * a * np.cos(k * angle) for k, a in enumerate(FLAT_TOP))
    centred = errors - np.sum(window * errors) / np.sum(window)
    count = errors.size * padding
    amplitude = 2 * np.abs(np.fft.rfft(window * centred, count)) / np.sum(window)
    frequency = np.fft.rfftfreq(count, period)
    inside = np.nonzero((frequency >= band[0]) & (frequency <= band[1]))[0]
    if inside.size == 0:
        raise ModelError(f"no frequency of the record lies in {band[0]:g} to {band[1]:g} Hz")
    peak = inside[np.argmax(amplitude[inside])]
    if amplitude[peak] == 0:
        return -math.inf, None
    return 20 * math.log10(math.pi * carrier * amplitude[peak]), float(frequency[peak])


def phase_wander(errors):
    """Rms of a phase error record about its mean."""
    return float(np.std(checked_record(errors)))


def code_at(codes, time):
    """Trim code in use at time."""
    earlier = [code for at, code in codes if at <= time]
    if not earlier:
        raise ModelError(f"no trim code before {time:g} s")
    return earlier[-1]


def first_reversal(codes, start):
    """Time of the first trim step after start against the direction of the step before
    it, that one also after start; None if the code has not reversed."""
    last, direction = code_at(codes, start), 0
    for at, code in codes:
        if at <= start or code == last:
            continue
        step = 1 if code > last else -1
        if direction and step != direction:
            return at
        last, direction = code, step
    return None


def calibrated_at(cals, start):
    """Time at which cal_done first rises after start; None if it does not."""
    for at, high in cals:
        if at > start and high:
            return at
    return None


def worst_relock_time(text, prefix):
    """Worst settling time of the cases starting with prefix; a case that never settles
    counts as the testbench's limit for a relock."""
    cases, pairs, _, _ = parse_log(text)
    flags, _, _ = parse_results(text)
    names = [name for name in cases if name.startswith(prefix)]
    if not names:
        raise ModelError(f"no {prefix} cases in the model log")
    if not all(flags.get(name) is not None for name in names):
        raise ModelError(f"a {prefix} case has no end flag")
    return max(settle_time(pairs, *cases[name]) if flags[name] else RELOCK_LIMIT for name in names)


def band_changes(bands, start, stop):
    return sum(1 for time, _ in bands if start <= time <= stop)


def worst_relock(cases, pairs, prefix):
    names = [name for name in cases if name.startswith(prefix)]
    if not names:
        raise ModelError(f"no {prefix} cases in the model log")
    return max(settle_time(pairs, *cases[name]) for name in names)


def modulation_gain(pairs, start, frequency, period=T_REF, samples=PM_SAMPLES):
    """Gain of the divided edges over the reference edges at the modulation frequency,
    by a least-squares sine fit to each edge's deviation from the pairs' own grid."""
    pairs = np.asarray(pairs, float).reshape(-1, 2)
    window = pairs[pairs[:, 0] >= start][:samples]
    if window.shape[0] < samples:
        raise ModelError(f"only {window.shape[0]} pairs after the modulation at {frequency:g} Hz")
    count = np.round((window[:, 0] - window[0, 0]) / period)
    grid = window[0, 0] + count * period
    angle = 2 * math.pi * frequency * grid
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle), count])
    amplitude = []
    for column in (0, 1):
        (a, b, _, _), *_ = np.linalg.lstsq(basis, window[:, column] - grid, rcond=None)
        amplitude.append(math.hypot(a, b))
    if not amplitude[0] > 0:
        raise ModelError(f"the reference carries no modulation at {frequency:g} Hz")
    return amplitude[1] / amplitude[0]


def bandwidth_from_gains(frequencies, gains):
    """-3 dB frequency, log-interpolated between the first bracketing pair of points."""
    frequencies = np.asarray(frequencies, float)
    gains = np.asarray(gains, float)
    if frequencies.size < 2 or frequencies.size != gains.size or not np.all(np.isfinite(gains)):
        raise ModelError("need two or more finite modulation gains")
    order = np.argsort(frequencies)
    frequencies, gains = frequencies[order], gains[order]
    level = 1 / math.sqrt(2)
    for k in range(1, frequencies.size):
        if gains[k - 1] >= level > gains[k]:
            x0, x1 = math.log(frequencies[k - 1]), math.log(frequencies[k])
            return math.exp(x0 + (level - gains[k - 1]) * (x1 - x0) / (gains[k] - gains[k - 1]))
    raise ModelError(f"no -3 dB crossing in gains {gains} at {frequencies} Hz")


# runs at the corner
def calibration_runs(directory, cells):
    def one(vctrl):
        vectors = limited(vco.run_point, CALIBRATION_BAND, vctrl, directory, cells, stop=CALIBRATION_STOP)
        result = vco.figures(vectors, start=CALIBRATION_FROM)
        late = vectors["time"] >= CALIBRATION_FROM
        common = float(np.mean((vectors["v(ip)"][late] + vectors["v(in)"][late]) / 2))
        return result["f_hz"], common, result["amplitude_v"]

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        return list(pool.map(one, CALIBRATION_VCTRL))


def code_nets(code):
    return " ".join("hi" if (code >> bit) & 1 else "lo" for bit in range(6))


def passives_deck(vdd, vcm):
    # one bank and one varactor, stepped by alter between .ac runs: each kit device
    # instance costs the deck's setup about half a second
    lines = ["xbank bp bn bit0 bit1 bit2 bit3 vdd 0 bank",
             "vbp bp cm dc 0 ac 0.5\nvbn bn cm dc 0 ac 0.5 180"]
    lines += [f"vbit{bit} bit{bit} 0 0" for bit in range(4)]
    # every varactor terminal but the gate sits on vctrl, so a half's capacitance
    # depends on the gate's bias above vctrl alone
    lines.append(f"xvar vp vn vb vdd 0 varactor\n"
                 f"vvp vp 0 dc {BODY + GATE_BIAS[0]:.4f} ac 0.5\nvvn vn 0 dc {BODY + GATE_BIAS[0]:.4f} ac 0.5 180")
    # the results are kept in variables and echoed after the last analysis, because a gmin
    # stepping note on stderr can split a line echoed between analyses
    runs, echo = [], []
    for k in range(max(16, len(GATE_BIAS))):
        if k < 16:
            runs += [f"alter vbit{bit} dc = {vdd if (k >> bit) & 1 else 0}" for bit in range(4)]
        if k < len(GATE_BIAS):
            runs += [f"alter vvp dc = {BODY + GATE_BIAS[k]:.4f}", f"alter vvn dc = {BODY + GATE_BIAS[k]:.4f}"]
        runs.append(f"ac lin 1 {TANK_HZ:g} {TANK_HZ:g}")
        if k < 16:
            runs.append(f"let capacitance = -imag(i(vbp)) / (2 * pi * {TANK_HZ:g})\n"
                        f"set cbank{k} = \"$&capacitance\"")
            echo.append(f"echo cbank{k} = $cbank{k}")
        if k < len(GATE_BIAS):
            runs.append(f"let capacitance = -2 * imag(i(vvp)) / (2 * pi * {TANK_HZ:g})\n"
                        f"set chalf{k} = \"$&capacitance\"")
            echo.append(f"echo chalf{k} = $chalf{k}")
    lines.append(f"vb vb 0 {BODY}")
    lines.append("xfilter fv 0 filter\nvfilter fv 0 dc 0.85 ac 1")
    filter_echo = []
    for index in range(7):
        filter_echo.append(f"let g = -real(i(vfilter))[{index}]\nlet b = -imag(i(vfilter))[{index}]\n"
                           f"let f = real(frequency)[{index}]\n"
                           f"echo filter_f{index} = $&f\necho filter_g{index} = $&g\necho filter_b{index} = $&b")
    return PASSIVES_DECK.format(preamble=sim.preamble(), vdd=vdd, vcm=vcm, lines="\n".join(lines),
                                tank_runs="\n".join(runs), filter_echo="\n".join(filter_echo),
                                tank_echo="\n".join(echo))


def filter_admittance(text):
    names = [f"filter_{kind}{index}" for index in range(7) for kind in "fgb"]
    found = sim.measures(text, names)
    frequency = np.array([found[f"filter_f{index}"] for index in range(7)])
    admittance = np.array([found[f"filter_g{index}"] + 1j * found[f"filter_b{index}"] for index in range(7)])
    # ends of the sweep: 1 kHz for C1 + C2 and 100 MHz for C2 and R, below the resistor's own pole
    keep = (frequency <= 1.01e3) | ((frequency > 0.99e8) & (frequency < 1.01e8))
    return frequency[keep], admittance[keep]


def sweep_deck(vdd, vcm):
    return SWEEP_DECK.format(preamble=sim.preamble(), vdd=vdd, ohms=SOURCE_OHMS, vcm=vcm,
                             low=CONTROL_POINTS[0], high=CONTROL_POINTS[-1] + 1e-6, step=0.15)


def store_deck(vdd):
    """The store at the tie's code with vctrl a step either side of its ratiometric level."""
    level = vdd * (top.STORE_FLOOR + STORE_CODE_TIE) / top.STORE_UNITS
    taps = " ".join(f"v(xstore.t{code})" for code in range(top.STORE_CODES))
    return STORE_DECK.format(preamble=sim.preamble(), vdd=vdd, ohms=SOURCE_OHMS, code=code_nets(STORE_CODE_TIE),
                             low=level - TIE_STEP, high=level + TIE_STEP * 1.001, step=2 * TIE_STEP, taps=taps)


def bias_deck(vdd):
    return BIAS_DECK.format(preamble=sim.preamble(), vdd=vdd, ohms=SOURCE_OHMS, enable=BIAS_ENABLE,
                            enable_end=BIAS_ENABLE + 100e-12, stop=BIAS_STOP)


def pfd_deck(vdd):
    return PFD_DECK.format(preamble=sim.preamble(), vdd=vdd, ohms=SOURCE_OHMS, stop=(PFD_CYCLES + 2) * T_REF)


def store_figures(vectors):
    """Store's ends and the tie's resistance, each where the tie carries no current,
    and the store's own current out of vctrl."""
    current = vectors["i(vtie)"]
    volts = vectors[next(iter(vectors))]
    r_tie = tie_resistance(volts, current)
    weight = -current[0] / (current[1] - current[0])
    zero = float(vectors["v(xstore.t0)"][0] + weight * (vectors["v(xstore.t0)"][1] - vectors["v(xstore.t0)"][0]))
    top = float(vectors["v(xstore.t63)"][0] + weight * (vectors["v(xstore.t63)"][1] - vectors["v(xstore.t63)"][0]))
    step = (top - zero) / 63
    if not (0 < zero and step > 0):
        raise ModelError(f"the store's ends {zero:.3f} and {top:.3f} V do not rise")
    return zero, step, r_tie, float(np.mean(vectors["i(vstore)"]))


def top_lines(names, text=None):
    """Lines of caiq_pll's body for the named instances, with vss as ground."""
    if text is None:
        text = (sim.ROOT / "ip" / "caiq_pll.spice").read_text()
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+caiq_pll\b.*?$(.*?)^\.ends", joined, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise ModelError("no caiq_pll subcircuit in the top netlist")
    found = {}
    for line in match.group(1).splitlines():
        words = line.split()
        if words and words[0].lower() in names:
            found[words[0].lower()] = " ".join("0" if word == "vss" else word for word in words)
    missing = sorted(set(names) - set(found))
    if missing:
        raise ModelError(f"caiq_pll has no {missing}")
    return [found[name] for name in names]


def landing_releases(phases=LANDING_PHASES):
    """Release times of the landing run, each phase step over the chain's input period."""
    step = DIVIDER_PHASE_CYCLES / F_TARGET / phases
    return [LANDING_RELEASE + k * (LANDING_SPACING + step) for k in range(phases)]


def pwl_points(points):
    return " ".join(f"{at:.6e} {volts:.4g}" for at, volts in points)


def landing_deck(vdd, vcm, swing, releases, name, edge=top.EDGE):
    reference, arm = divider_bench.release_waves(releases, vdd, LANDING_WARM_EDGES, edge, LANDING_ARM, LANDING_WINDOW)
    return LANDING_DECK.format(
        preamble=sim.preamble(), supplies=top.supplies(vdd), vdd=vdd, vcm=vcm, swing=swing, minus=-swing,
        hz=F_TARGET, quarter=0.25 / F_TARGET, tank_ohms=TANK_OHMS, reference=pwl_points(reference), arm=pwl_points(arm),
        control_ohms=SOURCE_OHMS, lines="\n".join(top_lines(LANDING_BLOCKS)), step=1 / (50 * F_TARGET),
        stop=releases[-1] + LANDING_AFTER, name=name)


def landing_error(t, ref, div, release, vdd, period=T_REF):
    """First compared divided edge after a release on the reference edge near release: the
    first div_clk rise after the falling reference edge that clears the phase detector,
    less the reference rise one period after the release edge."""
    rises = measure.crossings(t, ref, vdd / 2, "rise")
    near = rises[np.abs(rises - release) < period / 4]
    if near.size != 1:
        raise ModelError(f"no single reference edge at the release, {release * 1e9:.3f} ns")
    edges = measure.crossings(t, div, vdd / 2, "rise")
    edges = edges[edges > near[0] + period / 2]
    if edges.size == 0:
        raise ModelError("the run ends before the first compared edges")
    error = edges[0] - (near[0] + period)
    if abs(error) >= period / 2:
        raise ModelError(f"the divided edge lands {error * 1e9:.3f} ns from the reference edge")
    return float(error)


def divider_release(errors, hz=F_TARGET, retime=DIVIDER_PHASE_CYCLES, period=T_REF):
    """The model's divider parameters from the landing errors over release phases.

    The release restarts the chain on the next oscillator cycle after the reference edge,
    so the landing is a sawtooth over one retime period of the oscillator. The model's
    sawtooth is placed to end on the measured worst."""
    errors = np.asarray(errors, float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ModelError("the divider's landing needs two or more finite errors")
    span = retime / hz
    if np.ptp(errors) > 1.1 * span:
        raise ModelError(f"the landing spreads {np.ptp(errors) * 1e9:.3f} ns, more than the chain's "
                         f"{span * 1e9:.3f} ns input period")
    worst = float(measure.worst(errors))
    low = worst - span if worst == errors.max() else worst
    first = math.floor((low + period) * hz)
    if first < 16:
        raise ModelError(f"the landing {worst * 1e9:.3f} ns leaves the divider {first} cycles")
    return {"div_retime_cycles": retime, "div_first_cycles": first, "div_delay": low + period - first / hz}


def early_stop(vdd, enable, stop, after):
    """Control lines that pause the run on the first div4_clk rise after enable and end it
    after that rise, or let it run to stop when no rise comes."""
    level = vdd / 2
    pause = f"stop when time > {enable:.6e} when v(div4_clk) < {level:.4f}\n"
    resume = (f"if time[length(time) - 1] < {stop - 1e-12:.6e}\n"
              f"  delete all\n"
              f"  stop when v(div4_clk) > {level:.4f}\n"
              f"  resume\n"
              f"end\n"
              f"let first_rise = time[length(time) - 1]\n"
              f"if first_rise < {stop - 1e-12:.6e}\n"
              f"  let run_until = first_rise + {after:.6e}\n"
              f"  delete all\n"
              f"  stop when time > $&run_until\n"
              f"  resume\n"
              f"end\n")
    return pause, resume


def start_deck(vdd, band, vctrl, cells, name, early=True):
    lines, _ = vco.top_loads()
    parents = ("qvco",) + tuple(vco.outside_netlist(cells))
    stop = START_ENABLE + START_AFTER
    # one period more than the check reads, because the divider's first rise is often one
    # it does not keep, and a short run that ends too soon is run again to its full length
    pause, resume = early_stop(vdd, START_ENABLE + top.EDGE, stop,
                               (START_PERIODS + 1) * DIV4_RATIO / F_TARGET + START_MARGIN) if early else ("", "")
    return START_DECK.format(
        preamble=sim.preamble(parents=parents), supplies=top.supplies(vdd), bands=top.band_sources(band, vdd),
        vdd=vdd, enable=START_ENABLE, enable_end=START_ENABLE + top.EDGE, control_ohms=SOURCE_OHMS, vctrl=vctrl,
        lines="\n".join(lines), kicks=kick_source(START_ENABLE + top.EDGE, stop),
        stop=stop, name=name, early_stop=pause, early_resume=resume)


def kick_source(start, stop, charge=KICK_CHARGE, width=KICK_WIDTH, spacing=KICK_SPACING, seed=KICK_SEED):
    """A current source from in to ip of charge pulses every spacing from start to stop,
    with signs from a fixed seed."""
    signs = np.random.default_rng(seed).choice((-1.0, 1.0), size=int((stop - start) / spacing))
    points = ["0 0"]
    for k, sign in enumerate(signs):
        at = start + k * spacing
        amps = sign * charge / width
        points.append(f"{at:.6e} 0 {at + 1e-12:.6e} {amps:.4g} {at + width:.6e} {amps:.4g} "
                      f"{at + width + 1e-12:.6e} 0")
    return f"ikick in ip pwl({' '.join(points)})"


def start_time(t, plus, minus, div4, enable, vdd, ratio=DIV4_RATIO, periods=START_PERIODS, tolerance=0.25):
    """Time from enable to the first div4_clk rise after which every div4_clk period holds
    ratio oscillator cycles, counted on the tank's own zero crossings."""
    t = np.asarray(t, float)
    if t.size < 3 or not all(np.all(np.isfinite(np.asarray(x, float))) for x in (plus, minus, div4)):
        raise ModelError("the start run's waveforms are empty or not finite")
    cycles = measure.crossings(t, np.asarray(plus, float) - np.asarray(minus, float), 0.0)
    edges = measure.crossings(t, div4, vdd / 2, "rise")
    edges = edges[edges > enable]
    if edges.size < periods + 1:
        raise ModelError(f"only {edges.size} div4_clk edges after en rises")
    good = []
    for a, b in zip(edges[:-1], edges[1:]):
        inside = cycles[(cycles >= a) & (cycles < b)]
        good.append(inside.size >= ratio // 2 and abs((b - a) / np.diff(inside).mean() - ratio) < tolerance)
    good = np.array(good)
    bad = np.nonzero(~good)[0]
    first = 0 if bad.size == 0 else int(bad[-1]) + 1
    if good.size - first < periods:
        raise ModelError(f"div4_clk does not divide by {ratio} for {periods} periods before the run ends")
    return float(edges[first] - enable)


def limited(function, *args, **keywords):
    """function(*args) while holding one of the bench's simulator slots."""
    with SLOTS:
        return function(*args, **keywords)


def landing_run(directory, vdd, vcm, swing, releases):
    limited(sim.run, landing_deck(vdd, vcm, swing, releases, "landing"), "landing", directory)
    waves = sim.read_vectors(directory / "landing.txt")
    return np.array([landing_error(waves["time"], waves["v(ref_clk)"], waves["v(div_clk)"], release, vdd)
                     for release in releases])


def store_taps(vectors, codes=64):
    """Every tap of the store's string where the tie carries no current."""
    current = vectors["i(vtie)"]
    if current.size != 2 or not current[0] < 0 <= current[1]:
        raise ModelError("the tie's current does not change sign between the store deck's two points")
    weight = -current[0] / (current[1] - current[0])
    taps = []
    for code in range(codes):
        level = vectors.get(f"v(xstore.t{code})")
        if level is None:
            raise ModelError(f"the store deck has no tap {code}")
        taps.append(float(level[0] + weight * (level[1] - level[0])))
    taps = np.array(taps)
    if np.any(np.diff(taps) <= 0):
        raise ModelError("the store's taps do not rise with code")
    return taps


def measure_blocks(directory, vdd, landing=True):
    cells = vco.netlist_cells()
    with concurrent.futures.ThreadPoolExecutor(LANDING_PHASES + 2) as pool:
        # the store's operating point alone takes as long as the passives, sweep, pfd and bias
        store = pool.submit(limited, sim.run, store_deck(vdd), "store", directory)
        runs = calibration_runs(directory / "tank", cells)
        vcm = float(np.mean([common for _, common, _ in runs]))
        amplitude = float(np.mean([swing for _, _, swing in runs])) / 2

        def small():
            text = limited(sim.run, passives_deck(vdd, vcm), "passives", directory)
            for deck, name in ((sweep_deck(vdd, vcm), "sweep"), (pfd_deck(vdd), "pfd"), (bias_deck(vdd), "bias")):
                limited(sim.run, deck, name, directory)
            return text

        chain = pool.submit(small)
        releases = landing_releases()
        landings = pool.submit(landing_run, directory, vdd, vcm, amplitude, releases) if landing else None
        store.result()
        text = chain.result()
        landings = landings.result() if landing else None

    bank, half = tank_capacitances(text)
    # two halves in series across the tank; two tanks on vctrl
    varactor = swing_average(GATE_BIAS, half, vcm, amplitude, CONTROL_POINTS, weighted=True) / 2
    load = 2 * TANKS * swing_average(GATE_BIAS, half, vcm, amplitude, CONTROL_POINTS, weighted=False)
    r, c1, c2 = filter_values(*filter_admittance(text))
    samples = [(CALIBRATION_BAND, v, hz) for v, (hz, _, _) in zip(CALIBRATION_VCTRL, runs)]
    fixed, scale = calibrate_tank(bank, varactor, CONTROL_POINTS, samples)
    table = tuning_table(bank, varactor, fixed, scale)

    sweep = sim.read_vectors(directory / "sweep.txt")
    points = sweep[next(iter(sweep))]
    if points.size != len(CONTROL_POINTS) or np.max(np.abs(points - CONTROL_POINTS)) > 1e-3:
        raise ModelError(f"the sweep ran at {points}")
    up, dn = pump_rows(CONTROL_POINTS, sweep["i(vup)"], sweep["i(vdn)"])
    store_zero, store_step, r_tie, store_leak = store_figures(sim.read_vectors(directory / "store.txt"))
    leakage = sweep["i(vheld)"] + sweep["i(vvar)"] + store_leak

    waves = sim.read_vectors(directory / "pfd.txt")
    t_reset = in_lock_pulse(waves["time"], waves["v(up)"], waves["v(dn)"], vdd)
    waves = sim.read_vectors(directory / "bias.txt")
    t_bias = rise_time(waves["time"], waves["v(nb_vco)"], BIAS_ENABLE)

    return {
        "runs": runs, "vcm": vcm, "amplitude": amplitude, "bank": bank, "varactor": varactor, "load": load,
        "fixed": fixed, "scale": scale, "table": table, "pump": (up, dn), "leakage": leakage,
        "r_filter": r, "c1": c1, "c2_mim": c2, "store_zero": store_zero, "store_step": store_step,
        "r_tie": r_tie, "t_reset": t_reset, "t_bias": t_bias, "nb_vco": float(waves["v(nb_vco)"][-1]),
        "landings": landings, "releases": releases, "taps": store_taps(sim.read_vectors(directory / "store.txt")),
        "cells": cells,
    }


def fit_parameters(directory, corner, for_step=False):
    """Measure the blocks at corner and write the model's parameter file into directory.
    Returns the file's path and the fitted loop.

    for_step leaves out what a phase step from a preset never uses: the divider's landing,
    the oscillator's start, the comparator's offset, and the arbiter's offset and trim step
    (the code stays at 0). Their stand-ins are named in the file and are None in the fit."""
    directory = pathlib.Path(directory)
    vdd = corner["vdd"]
    blocks = measure_blocks(directory, vdd, landing=not for_step)

    table = blocks["table"]
    search_volts = blocks["store_zero"] + SEARCH_CODE * blocks["store_step"]
    band = search_band(table, search_volts)
    vlock, kvco = lock_point(CONTROL_POINTS, table[band])
    up, dn = blocks["pump"]
    icp = float(np.interp(vlock, CONTROL_POINTS, (up + dn) / 2))
    c_var = float(np.interp(vlock, CONTROL_POINTS, blocks["load"]))
    i_leak = float(np.interp(vlock, CONTROL_POINTS, blocks["leakage"]))
    c2 = blocks["c2_mim"] + c_var
    loop = (kvco, icp, blocks["r_filter"], blocks["c1"], c2)
    formula = loop_design.bandwidth(*loop)
    margin = loop_design.phase_margin(*loop)

    # the start, the comparator and the switching charge at the lock points
    targets = sweep_targets(table, band)
    points = bracket(*predicted_span(table, search_volts, targets + [F_TARGET]))
    code = int(np.floor((vlock - blocks["store_zero"]) / blocks["store_step"]))
    if not 0 <= code < top.STORE_CODES:
        raise ModelError(f"the lock point {vlock:.3f} V lies outside the store's codes")
    t_osc = t_osc_crossing = cmp_offset = divider = None
    trim = {"arb_offset": None, "i_trim_step": None}
    if for_step:
        with concurrent.futures.ThreadPoolExecutor(1) as pool:
            trimmed = pool.submit(trim_step_current, directory)
            offsets = static_offsets(directory, points, up, dn)
            trim = trimmed.result()
    else:
        with concurrent.futures.ThreadPoolExecutor(3) as pool:
            start = pool.submit(corner_start, directory, corner, band, vlock, blocks["cells"], blocks["nb_vco"])
            comparator = pool.submit(comparator_offset, directory, vdd, code, blocks["taps"])
            trimmed = pool.submit(trim_blocks, directory)
            offsets = static_offsets(directory, points, up, dn)
            t_osc, t_osc_crossing = start.result()
            cmp_offset = comparator.result()
            trim = trimmed.result()
        divider = divider_release(blocks["landings"])
    qnet = {v: switching_charge(offsets[v], v, up, dn, blocks["t_reset"]) for v in points}

    values = {"corner": corner["name"], "t_bias": blocks["t_bias"], "t_osc": t_osc,
              "t_reset": blocks["t_reset"], "vdd": vdd, "r_tie": blocks["r_tie"], "i_leak": i_leak,
              "r_filter": blocks["r_filter"], "c1": blocks["c1"], "c2_mim": blocks["c2_mim"], "c_var": c_var,
              "store_zero": blocks["store_zero"], "store_step": blocks["store_step"], "cmp_offset": cmp_offset,
              "t_cmp": T_CMP, "arb_offset": trim["arb_offset"], "i_trim_step": trim["i_trim_step"]}
    parameters = directory / f"model_{corner['name']}.txt"
    parameters.write_text(parameter_text(values, table, blocks["pump"], qnet, divider))
    fit = {"band": band, "table": table, "search_volts": search_volts, "vlock": vlock, "kvco": kvco, "icp": icp,
           "r_filter": blocks["r_filter"], "c1": blocks["c1"], "c2": c2, "c_var": c_var, "i_leak": i_leak,
           "bandwidth": formula, "phase_margin": margin, "values": values, "blocks": blocks, "targets": targets,
           "offsets": offsets, "qnet": qnet, "divider": divider, "t_osc": t_osc, "t_osc_crossing": t_osc_crossing,
           "cmp_offset": cmp_offset,
           "code": code, "trim": trim}
    return parameters, fit


def loop_figures(fit, band, vctrl, kvco):
    """Formula bandwidth and phase margin of the loop locked at vctrl with gain kvco."""
    blocks = fit["blocks"]
    up, dn = blocks["pump"]
    icp = float(np.interp(vctrl, CONTROL_POINTS, (up + dn) / 2))
    c2 = blocks["c2_mim"] + float(np.interp(vctrl, CONTROL_POINTS, blocks["load"]))
    loop = (kvco, icp, blocks["r_filter"], blocks["c1"], c2)
    return loop_design.bandwidth(*loop), loop_design.phase_margin(*loop)


def loop_gain_ratio(fit, vctrl, kvco):
    """Icp R Kvco of the loop locked at vctrl with gain kvco over the design centre's."""
    up, dn = fit["blocks"]["pump"]
    icp = float(np.interp(vctrl, CONTROL_POINTS, (up + dn) / 2))
    return icp * fit["blocks"]["r_filter"] * kvco / (CENTRE_ICP * CENTRE_R * CENTRE_KVCO)


def gain_extremes(points):
    """The lowest and highest loop gain ratio of (name, ratio) points, each with its point."""
    if not points:
        raise ModelError("no lock point to judge the loop gain at")
    if not all(math.isfinite(ratio) and ratio > 0 for _, ratio in points):
        raise ModelError(f"a loop gain ratio is not positive: {points}")
    return min(points, key=lambda point: point[1]), max(points, key=lambda point: point[1])


def edge_distance(bandwidth, limits=BANDWIDTH_RANGE):
    """How far inside the bandwidth row's range a bandwidth lies; negative outside."""
    return min(bandwidth - limits[0], limits[1] - bandwidth)


def worst_loop(points):
    """The point of lowest phase margin and the point whose bandwidth lies nearest the
    range's edge or farthest outside, from (name, bandwidth, margin) points."""
    if not points:
        raise ModelError("no lock point to judge the loop at")
    margin = min(points, key=lambda point: point[2])
    bandwidth = min(points, key=lambda point: edge_distance(point[1]))
    return bandwidth, margin


def cold_arguments(cases):
    """Plusargs of cold starts at (target, release phase) or (target, release phase,
    counter phase) cases."""
    arguments = []
    for k, case in enumerate(cases):
        target, phase = case[:2]
        arguments += [f"+cold{k}={target:.9e}", f"+phase{k}={phase:.6f}"]
        if len(case) > 2:
            arguments.append(f"+counter{k}={case[2]:.6f}")
    return arguments


def sweep_cases(targets, counters=COUNTER_PHASES, phases=SWEEP_PHASES):
    """(target, release phase, counter phase) of the sweep: every target at every counter
    phase, the release phases taken in turn."""
    return [(target, phases[k % len(phases)], k / counters) for k in range(counters) for target in targets]


def run_model(directory, parameters, name, arguments):
    rtl = sorted((sim.ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise ModelError("no RTL under rtl/")
    sources = logic.model_sources() + rtl + [TESTBENCH]
    return limited(logic.simulate, name, sources, directory, [f"+params={parameters}"] + list(arguments))


def case_results(text, cases, prefix="cold"):
    """Lock time, lock point and settled error of each case starting with prefix; a case
    that never settles counts as the testbench's limit for a cold start."""
    named, pairs, bands, windows = parse_log(text)
    flags, locks, _ = parse_results(text)
    results = {}
    for name, (start, stop) in named.items():
        if not name.startswith(prefix):
            continue
        if name not in flags or name not in locks:
            raise ModelError(f"case {name} has no end flag or lock line")
        time = settle_time(pairs, start, stop) if flags[name] else COLD_LIMIT
        results[name] = {"time": time, "lock": locks[name], "error": settled_error(pairs, start, stop),
                         "start": start, "stop": stop, "settled": flags[name]}
    return results, pairs, bands, windows


def first_lock_results(text, kinds=FIRST_LOCK):
    """Each park or dropout at first lock from its run's log: the trim code at the
    interruption, which must come before the trim's first settling ends, the settling time
    from the wake or the reference's return (the case limit if it never settles), the time
    from then to cal_done, and whether cal_done rose before the trim's first reversal after
    the interruption."""
    named, pairs, _, _ = parse_log(text)
    flags, _, _ = parse_results(text)
    codes, cals, interrupts = parse_trim(text)
    results = {}
    for name, (start, stop) in named.items():
        if not name.startswith("first_"):
            continue
        if name not in interrupts or name not in flags:
            raise ModelError(f"case {name} has no interruption or end flag")
        at, done, code = interrupts[name]
        if done:
            raise ModelError(f"{name} came after the trim's first settling had ended")
        calibrated = calibrated_at(cals, at)
        if calibrated is None:
            raise ModelError(f"cal_done never rose after {name}")
        reversal = first_reversal(codes, at)
        results[name] = {"how": name.split("_")[1], "code": code,
                         "time": settle_time(pairs, start, stop) if flags[name] else COLD_LIMIT,
                         "calibrated": calibrated - start, "early": reversal is None or calibrated < reversal,
                         "reversal": None if reversal is None else reversal - start}
    if sorted(result["how"] for result in results.values()) != sorted(kinds):
        raise ModelError(f"the first-lock run gave {sorted(results)} for {list(kinds)}")
    return results


def park_at_cal_results(text, phases=PARK_AT_CAL_PHASES):
    """Each park on the cycle that cal_done rose, from its run's log: the trim code kept,
    the band changes from the park to the case's end, whether it settled, and its settling
    time from the wake (the relock limit if it never settles)."""
    named, pairs, bands, _ = parse_log(text)
    flags, _, _ = parse_results(text)
    _, _, interrupts = parse_trim(text)
    results = {}
    for name in sorted(name for name in named if name.startswith("wake_cal")):
        if name not in interrupts or name not in flags:
            raise ModelError(f"case {name} has no interruption or end flag")
        at, done, code = interrupts[name]
        if not done:
            raise ModelError(f"{name} parked before cal_done rose")
        start, stop = named[name]
        results[name] = {"code": code, "changes": band_changes(bands, at, stop), "settled": flags[name],
                         "time": settle_time(pairs, start, stop) if flags[name] else RELOCK_LIMIT}
    if len(results) != phases:
        raise ModelError(f"{len(results)} parks at cal_done for {phases}")
    return results


def main():
    corner = sim.corner()
    directory = sim.workdir()
    parameters, fit = fit_parameters(directory, corner)
    blocks, band, vlock = fit["blocks"], fit["band"], fit["vlock"]

    # model runs: the named cold starts and relocks, and the sweep in parts
    nominal = [(F_TARGET * ratio, 0.0) for ratio in COLD_TARGETS]
    sweep = sweep_cases(fit["targets"])
    parts = [sweep[k::SWEEP_RUNS] for k in range(SWEEP_RUNS)]
    fractions = [f"+fraction{k}={fraction}" for k, fraction in enumerate(STORE_FRACTIONS)]
    interruptions = [f"+first_lock{k}={how}" for k, how in enumerate(FIRST_LOCK)]
    interruptions.append(f"+park_at_cal={PARK_AT_CAL_PHASES}")
    with concurrent.futures.ThreadPoolExecutor(SIMULATORS) as pool:
        main_run = pool.submit(run_model, directory, parameters, "tb_model_figures",
                               cold_arguments(nominal) + [f"+wander_us={WANDER_SPAN * 1e6:g}"] + fractions)
        first_run = pool.submit(run_model, directory, parameters, "tb_model_first_lock", interruptions)
        part_runs = [pool.submit(run_model, directory, parameters, f"tb_model_sweep{k}", cold_arguments(part))
                     for k, part in enumerate(parts)]
        text = main_run.result()
        first_text = first_run.result()
        part_texts = [job.result() for job in part_runs]

    cold, pairs, bands, _ = case_results(text, nominal)
    nominal_name = f"cold_{len(nominal) - 1}"
    searched = final_band(bands, cold[nominal_name]["stop"])
    ends = search_ends(fit["table"], fit["search_volts"])
    if searched not in ends:
        raise ModelError(f"the model's search ended on band {searched}, the fitted table gives {ends}")
    # the cases of each run up to every case, since a search's count phases follow from the
    # run's whole history and a case run alone can end on another band
    runs = {case: nominal[:k + 1] for k, case in enumerate(nominal)}
    swept = {}
    codes, _, _ = parse_trim(text)
    settled_codes = [code_at(codes, result["stop"]) for result in cold.values()]
    for part, part_text in zip(parts, part_texts):
        results, _, _, _ = case_results(part_text, part)
        if len(results) != len(part):
            raise ModelError(f"a sweep run gave {len(results)} cold starts for {len(part)}")
        part_codes, _, _ = parse_trim(part_text)
        for k, case in enumerate(part):
            swept[case] = results[f"cold_{k}"]
            runs[case] = part[:k + 1]
            settled_codes.append(code_at(part_codes, results[f"cold_{k}"]["stop"]))
    everything = list(cold.values()) + list(swept.values())
    first = first_lock_results(first_text)

    # the parks at cal_done count among the wakes
    parked = park_at_cal_results(first_text)
    at_cal = max(result["time"] for result in parked.values())
    wake = max(worst_relock_time(text, "wake"), at_cal)
    dropout = worst_relock_time(text, "dropout")
    flags, _, _ = parse_results(text)
    unsettled = sorted(name for name in flags if name.startswith(("wake", "dropout")) and not flags[name])
    unsettled += sorted(name for name, result in parked.items() if not result["settled"])
    named, _, _, _ = parse_log(text)
    relocks = [named[name] for name in named if name.startswith(("wake", "dropout"))]
    # the parks between the relocks count too
    changes = band_changes(bands, min(start for start, _ in relocks), max(stop for _, stop in relocks))
    changes += sum(result["changes"] for result in parked.values())

    # the trim's wander in lock after the last cold start's cal_done
    wander_start, wander_stop = parse_wander(text)
    if not cold[nominal_name]["start"] < wander_start < wander_stop - WANDER_SPAN:
        raise ModelError(f"the hold in lock from {wander_start:g} to {wander_stop:g} s does not follow "
                         f"{nominal_name}'s cal_done by {WANDER_SPAN * 1e6:g} us")
    wander_errors = wander_record(pairs, wander_start)
    tone, tone_hz = phase_tone(wander_errors)
    wander = phase_wander(wander_errors)
    wander_codes = {code for at, code in codes if wander_start <= at <= wander_start + WANDER_SPAN}

    # the loop at every lock point that the cold starts reach
    points, loop_gains = [], []
    for case, result in list(zip(nominal, cold.values())) + list(swept.items()):
        code, volts, gain = result["lock"]
        points.append((case,) + loop_figures(fit, code, volts, gain))
        loop_gains.append(((case, code, volts, gain), loop_gain_ratio(fit, volts, gain)))
    (worst_case, worst_bandwidth, _), (_, _, worst_margin) = worst_loop(points)
    lowest_gain, highest_gain = gain_extremes(loop_gains)
    modulation = [fraction * worst_bandwidth for fraction in MODULATION]
    pm_text = run_model(directory, parameters, "tb_model_modulation", cold_arguments(runs[worst_case]) +
                        [f"+pm{k}={hz:.6e}" for k, hz in enumerate(modulation)])
    _, pm_pairs, _, windows = parse_log(pm_text)
    if len(windows) != len(modulation):
        raise ModelError(f"{len(windows)} modulation windows for {len(modulation)} frequencies")
    gains = [modulation_gain(pm_pairs, start, hz, period=DIV_RATIO / worst_case[0]) for hz, start in windows]
    measured = bandwidth_from_gains([hz for hz, _ in windows], gains)

    # the model's settled error against the transistors' offset at its lock point, from
    # the pairs before the first relock, long after the lock point moved
    _, _, placed = parse_results(text)
    first_relock = min(start for start, _ in relocks)
    model_offset = settled_error(pairs, 0.0, first_relock)
    lock_volts = placed[0][1]
    offset_points = sorted(fit["offsets"])
    transistor_offset = float(np.interp(lock_volts, offset_points, [fit["offsets"][v] for v in offset_points]))
    # the trim's code shifts the model's settled error from the transistors' untrimmed offset
    model_code = code_at(codes, first_relock)
    up, dn = blocks["pump"]
    model_step = fit["trim"]["i_trim_step"] * T_REF / float(np.interp(lock_volts, CONTROL_POINTS, (up + dn) / 2))
    trimmed_offset = transistor_offset - model_code * model_step

    f_low, f_high = blocks["runs"][0][0], blocks["runs"][1][0]
    divider = fit["divider"]
    landings = blocks["landings"]
    print(f"source of the block figures: schematic at {corner['name']}, {corner['temp']:g} C (.op of pump, store "
          f"and the leakage out of vctrl with hold high and tie low, .ac of "
          f"filter and bank, and of the varactor averaged over the tank's swing of {blocks['amplitude']:.3f} V "
          f"about {blocks['vcm']:.3f} V, two {CALIBRATION_STOP * 1e9:.0f} ns "
          f"oscillator runs in band {CALIBRATION_BAND} with the top's loads at {CALIBRATION_VCTRL[0]} and "
          f"{CALIBRATION_VCTRL[1]} V ({f_low / 1e9:.4f} and {f_high / 1e9:.4f} GHz), bias and pfd transients; "
          f"switching charge from bench offset's runs at {', '.join(f'{v:.2f}' for v in offset_points)} V; "
          f"divider landing at {LANDING_PHASES} release phases of the pre-amplifier and divider chain on a "
          f"{F_TARGET / 1e9:g} GHz drive in one run, div_rst from a kit flip-flop on the reference and the chain "
          f"reset between releases; oscillator and divider start from en in band {band} at {vlock:.3f} V with "
          f"the bias at its operating point and charge kicks of the tanks' thermal-noise size every "
          f"{KICK_SPACING * 1e9:g} ns, run until {START_PERIODS} div4_clk periods after its first rise; "
          f"comparator offset at code {fit['code']}; the arbiter's offset from bench arbiter's search on the "
          f"phase detector's pins and the trim's step and Icp from bench trim's dc runs; "
          f"allowed, not measured: comparator decision time {T_CMP * 1e9:g} ns, win threshold {T_WIN * 1e9:g} ns, "
          f"pump headroom {HEADROOM} V, switching charge held flat beyond the measured points)")
    print(f"fit_r_kohm = {blocks['r_filter'] / 1e3:.3f}")
    print(f"fit_c1_pf = {blocks['c1'] * 1e12:.3f}")
    print(f"fit_c2_mim_pf = {blocks['c2_mim'] * 1e12:.3f}")
    print(f"fit_cvar_pf = {fit['c_var'] * 1e12:.3f}")
    print(f"fit_icp_ua = {fit['icp'] * 1e6:.2f}")
    print(f"fit_leak_na = {fit['i_leak'] * 1e9:.3f}")
    print(f"fit_tie_kohm = {blocks['r_tie'] / 1e3:.3f}")
    print(f"fit_reset_ns = {blocks['t_reset'] * 1e9:.3f}")
    print(f"fit_bias_start_us = {blocks['t_bias'] * 1e6:.3f}")
    print(f"fit_osc_start_ns = {fit['t_osc'] * 1e9:.2f}")
    if fit["t_osc_crossing"] is not None:
        print(f"divider_start_crossing_ns = {fit['t_osc_crossing'] * 1e9:.2f}")
    print(f"fit_tank_fixed_pf = {blocks['fixed'] * 1e12:.3f}")
    print(f"fit_varactor_scale = {blocks['scale']:.3f}")
    print(f"fit_band = {band}")
    print(f"fit_vlock_v = {vlock:.4f}")
    print(f"fit_kvco_mhz_per_v = {fit['kvco'] / 1e6:.2f}")
    for v in offset_points:
        print(f"fit_offset_ps_{offset.control_label(v)} = {fit['offsets'][v] * 1e12:.3f}")
        print(f"fit_qnet_fc_{offset.control_label(v)} = {fit['qnet'][v] * 1e15:.4f}")
    print(f"fit_landing_worst_ns = {measure.worst(landings) * 1e9:.4f}")
    print(f"fit_landing_min_ns = {landings.min() * 1e9:.4f}")
    print(f"fit_landing_max_ns = {landings.max() * 1e9:.4f}")
    print(f"fit_divider_first_cycles = {divider['div_first_cycles']}")
    print(f"fit_divider_delay_ns = {divider['div_delay'] * 1e9:.4f}")
    print(f"fit_cmp_offset_mv = {fit['cmp_offset'] * 1e3:.3f}")
    print(f"fit_arb_offset_ps = {fit['trim']['arb_offset'] * 1e12:.3f}")
    print(f"fit_trim_step_ps = {fit['trim']['step'] * 1e12:.4f}")
    print(f"fit_trim_step_na = {fit['trim']['i_trim_step'] * 1e9:.3f}")
    print(f"source of the figures below: model (parameters {parameters.name}, RTL closed around it); cold starts "
          f"at {len(fit['targets'])} targets across one band step, each at {COUNTER_PHASES} phases of the "
          f"band counter's windows (the reference moved by k/{COUNTER_PHASES} of a div4_clk period before every "
          f"window) and the divider's release at {' and '.join(f'{phase:g}' for phase in SWEEP_PHASES)} of its "
          f"retime period in turn, and at {', '.join(f'{ratio:g}' for ratio in COLD_TARGETS)} of "
          f"{F_TARGET / 1e9:g} GHz; relocks with the lock point at "
          f"{' and '.join(f'{fraction:g}' for fraction in STORE_FRACTIONS)} of a store step, each released at "
          f"both ends of the divider's landing sawtooth; oscillator and filter step {OSC_STEP * 1e12:g} ps")
    for fraction, volts, code, steps in placed:
        print(f"lock point at {volts:.4f} V: code {code} held, vctrl {steps:.3f} of a step above it")
    for case, result in zip(nominal, cold.values()):
        if not result["settled"]:
            print(f"not within {LOCK_LIMIT * 1e12:.0f} ps: cold start at {case[0] / 1e9:.5f} GHz, phase "
                  f"{case[1]:g}, settled at {result['error'] * 1e12:.2f} ps in band {result['lock'][0]}, "
                  f"counted as the case limit of {COLD_LIMIT * 1e6:g} us")
    outside = [result for result in swept.values() if not result["settled"]]
    if outside:
        errors = [result["error"] * 1e12 for result in outside]
        print(f"not within {LOCK_LIMIT * 1e12:.0f} ps: {len(outside)} of the sweep's {len(swept)} cold starts, "
              f"settled at {min(errors):.2f} to {max(errors):.2f} ps in bands "
              f"{', '.join(str(band) for band in sorted({result['lock'][0] for result in outside}))}, "
              f"each counted as the case limit of {COLD_LIMIT * 1e6:g} us")
    for band in sorted({result["lock"][0] for result in everything}):
        volts = [result["lock"][1] for result in everything if result["lock"][0] == band]
        ratios = [ratio for (_, code, _, _), ratio in loop_gains if code == band]
        print(f"band {band}: {len(volts)} cold starts, lock vctrl {min(volts):.4f} to {max(volts):.4f} V, "
              f"loop gain {min(ratios):.3f} to {max(ratios):.3f} of the design centre")
    if unsettled:
        print(f"not within {LOCK_LIMIT * 1e12:.0f} ps: {len(unsettled)} relocks ({', '.join(unsettled)}), counted "
              f"as the case limit of {RELOCK_LIMIT * 1e6:g} us")
    print(f"model_settled_error_ps = {model_offset * 1e12:.3f}")
    print(f"model_trim_code = {model_code}")
    print(f"offset_at_lock_v = {lock_volts:.4f}")
    print(f"offset_at_lock_ps = {transistor_offset * 1e12:.3f}")
    print(f"offset_trimmed_ps = {trimmed_offset * 1e12:.3f}")
    print(f"offset_agreement_ps = {(model_offset - trimmed_offset) * 1e12:.3f}")
    print(f"trim_code_min = {min(settled_codes)}")
    print(f"trim_code_max = {max(settled_codes)}")
    print(f"relock_trim_code = {code_at(codes, min(start for start, _ in relocks))}")
    print(f"cold_lock_us = {max(result['time'] for result in everything) * 1e6:.3f}")
    print(f"cold_lock_sweep_us = {max(result['time'] for result in swept.values()) * 1e6:.3f}")
    print(f"lock_vctrl_min_v = {min(result['lock'][1] for result in everything):.4f}")
    print(f"lock_vctrl_max_v = {max(result['lock'][1] for result in everything):.4f}")
    print(f"lock_bands = {len(set(result['lock'][0] for result in everything))}")
    print(f"relock_wake_us = {wake * 1e6:.3f}")
    print(f"relock_dropout_us = {dropout * 1e6:.3f}")
    print(f"relock_band_changes = {changes}")
    for name, result in sorted(parked.items()):
        print(f"{name}: a park on the cycle that cal_done rose, trim code {result['code']} kept; within "
              f"{LOCK_LIMIT * 1e12:.0f} ps {result['time'] * 1e6:.3f} us after the wake, counted among the wakes")
    print(f"relock_park_at_cal_us = {at_cal * 1e6:.3f}")
    for name, result in sorted(first.items()):
        what = "a park" if result["how"] == "park" else "the reference stopping"
        reversal = "no reversal" if result["reversal"] is None else f"its first reversal at {result['reversal'] * 1e6:.3f} us"
        print(f"{name}: {what} {FIRST_LOCK_CYCLES} cycles after first lock, trim code {result['code']} kept; "
              f"within {LOCK_LIMIT * 1e12:.0f} ps {result['time'] * 1e6:.3f} us after the "
              f"{'wake' if result['how'] == 'park' else 'return'}, with a new search and settling, "
              f"{reversal}, cal_done at {result['calibrated'] * 1e6:.3f} us")
    for how in FIRST_LOCK:
        cases = [result for result in first.values() if result["how"] == how]
        print(f"first_lock_{how}_us = {max(result['time'] for result in cases) * 1e6:.3f}")
        print(f"first_lock_{how}_cal_us = {max(result['calibrated'] for result in cases) * 1e6:.3f}")
    print(f"first_lock_cal_early = {sum(result['early'] for result in first.values())}")
    print(f"trim wander: the phase error of the {wander_errors.size} compared pairs in {WANDER_SPAN * 1e6:g} us from "
          f"the cal_done of the cold start at {F_TARGET / 1e9:g} GHz, trim code "
          f"{', '.join(str(code) for code in sorted(wander_codes)) or code_at(codes, wander_start)}; its largest "
          f"tone from {TONE_BAND[0] / 1e3:g} kHz to {TONE_BAND[1] / 1e6:g} MHz through a flat-top window "
          f"({1 / WANDER_SPAN / 1e3:g} kHz bins) as phase modulation of the {F_TARGET / 1e9:g} GHz output"
          + ("" if tone_hz is None else f", at {tone_hz / 1e6:.3f} MHz"))
    print(f"trim_tone_dbc = {tone:.2f}")
    print(f"trim_wander_ps = {wander * 1e12:.3f}")
    print(f"bandwidth_mhz = {worst_bandwidth / 1e6:.3f}")
    print(f"bandwidth_min_mhz = {min(point[1] for point in points) / 1e6:.3f}")
    print(f"bandwidth_max_mhz = {max(point[1] for point in points) / 1e6:.3f}")
    print(f"bandwidth_modulated_mhz = {measured / 1e6:.3f}")
    print(f"bandwidth_worst_target_ghz = {worst_case[0] / 1e9:.5f}")
    print(f"phase_margin_deg = {worst_margin:.2f}")
    print(f"source of the figures below: model lock points of every cold start above; loop gain is the "
          f"measured pump current at the lock vctrl times the measured filter R times the model's Kvco there, "
          f"over the design centre's {CENTRE_ICP * 1e6:g} uA x {CENTRE_R / 1e3:.2f} kohm x "
          f"{CENTRE_KVCO / 1e6:g} MHz/V")
    for name, ((case, code, volts, gain), ratio) in (("min", lowest_gain), ("max", highest_gain)):
        print(f"loop_gain_{name}_ratio = {ratio:.4f}")
        print(f"loop_gain_{name}_band = {code}")
        print(f"loop_gain_{name}_vctrl_v = {volts:.4f}")
        print(f"loop_gain_{name}_kvco_mhz_per_v = {gain / 1e6:.2f}")
        print(f"loop_gain_{name}_target_ghz = {case[0] / 1e9:.5f}")
    if abs(measured / worst_bandwidth - 1) > BANDWIDTH_AGREEMENT:
        raise ModelError(f"the modulated bandwidth is {(measured / worst_bandwidth - 1) * 100:+.1f}% "
                         f"from the formula's")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, loop_design.DesignError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
