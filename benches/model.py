#!/usr/bin/env python3
"""Model bench: the blocks measured at the corner, the real-number model fitted to them
and run around the RTL for cold start, relock and loop figures."""
import concurrent.futures
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from benchlib import measure, sim, top, vco  # noqa: E402
import logic  # noqa: E402
import loop_design  # noqa: E402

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

# allowances that no run of this bench measures
OSC_START = 50e-9

STORE_CODE_TIE = 35
# the store's code that the band search ties vctrl to
SEARCH_CODE = 20
TIE_STEP = 0.04

# the divider's retimed release as designed; the divider bench prints its landing error
DIVIDER = {"div_retime_cycles": 2, "div_first_cycles": 30, "div_delay": 0.25e-9}
COMPARATOR = {"cmp_offset": 0.0, "t_cmp": 1e-9}
HEADROOM = 0.2

# modulation frequencies as fractions of the formula's bandwidth
MODULATION = (0.6, 1.0, 1.6)
PM_SAMPLES = 250
BANDWIDTH_AGREEMENT = 0.1
# relocked cases must stay within the limit for this many pairs
SETTLED_PAIRS = 24

PASSIVES_DECK = """model bench passives
{preamble}
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vcm cm 0 {vcm:.4f}
{lines}
.options method=trap
.control
set num_threads=1
ac lin 1 {tank_hz:g} {tank_hz:g}
{tank_echo}
ac dec 1 1e3 1e9
{filter_echo}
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
xup hi lo lo hi lo lo lo nup vdd 0 pump
vup vc nup 0
xdn lo hi hi lo lo lo lo ndn vdd 0 pump
vdn vc ndn 0

* loop open: pump held and untied, and the varactors of both tanks
xheld lo hi lo hi hi lo lo nheld vdd 0 pump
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
xtie lo hi lo hi hi hi vset ntie vdd 0 pump
vtie vc ntie 0
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vc {low:.4f} {high:.4f} {step:.4f}
wrdata store.txt i(vtie) i(vstore) v(xstore.t0) v(xstore.t63)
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


def parameter_text(values, table, pump):
    """The model's parameter file (format of model/caiq_model_pkg.sv)."""
    lines = [f"# CAIQ analog model, corner {values['corner']}, from bench model's own runs"]
    for name in ("t_bias", "t_osc", "t_reset", "vdd", "r_tie", "i_leak", "r_filter", "c1", "c2_mim",
                 "c_var", "store_zero", "store_step"):
        lines.append(f"{name} {values[name]:.6e}")
    lines.append("t_win 0.5e-9")
    lines.append(f"pump_headroom {HEADROOM}")
    lines.append("osc_step 50e-12")
    for name, value in {**DIVIDER, **COMPARATOR}.items():
        lines.append(f"{name} {value:g}")
    for v, up, dn in zip(CONTROL_POINTS, *pump):
        lines.append(f"pump {v:.2f} {up:.6e} {dn:.6e}")
    lines.append(f"qnet {CONTROL_POINTS[0]:.2f} 0")
    lines.append(f"qnet {CONTROL_POINTS[-1]:.2f} 0")
    for band, row in enumerate(table):
        for v, hz in zip(CONTROL_POINTS, row):
            lines.append(f"f {band} {v:.2f} {hz:.6e}")
    return "\n".join(lines) + "\n"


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
        vectors = vco.run_point(CALIBRATION_BAND, vctrl, directory, cells, stop=CALIBRATION_STOP)
        result = vco.figures(vectors, start=CALIBRATION_FROM)
        late = vectors["time"] >= CALIBRATION_FROM
        common = float(np.mean((vectors["v(ip)"][late] + vectors["v(in)"][late]) / 2))
        return result["f_hz"], common, result["amplitude_v"]

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        return list(pool.map(one, CALIBRATION_VCTRL))


def code_nets(code):
    return " ".join("hi" if (code >> bit) & 1 else "lo" for bit in range(6))


def passives_deck(vdd, vcm):
    lines, tank_echo = [], []
    for code in range(16):
        bits = " ".join("hi" if (code >> bit) & 1 else "0" for bit in range(4))
        lines.append(f"xbank{code} bp{code} bn{code} {bits} vdd 0 bank\n"
                     f"vbp{code} bp{code} cm dc 0 ac 0.5\nvbn{code} bn{code} cm dc 0 ac 0.5 180")
        tank_echo.append(f"let capacitance = -imag(i(vbp{code})) / (2 * pi * {TANK_HZ:g})\necho cbank{code} = $&capacitance")
    # every varactor terminal but the gate sits on vctrl, so a half's capacitance
    # depends on the gate's bias above vctrl alone
    for k, bias in enumerate(GATE_BIAS):
        lines.append(f"xvar{k} vp{k} vn{k} vb vdd 0 varactor\n"
                     f"vvp{k} vp{k} 0 dc {BODY + bias:.4f} ac 0.5\nvvn{k} vn{k} 0 dc {BODY + bias:.4f} ac 0.5 180")
        tank_echo.append(f"let capacitance = -2 * imag(i(vvp{k})) / (2 * pi * {TANK_HZ:g})\n"
                         f"echo chalf{k} = $&capacitance")
    lines.append(f"vb vb 0 {BODY}")
    lines.append("xfilter fv 0 filter\nvfilter fv 0 dc 0.85 ac 1")
    filter_echo = []
    for index in range(7):
        filter_echo.append(f"let g = -real(i(vfilter))[{index}]\nlet b = -imag(i(vfilter))[{index}]\n"
                           f"let f = real(frequency)[{index}]\n"
                           f"echo filter_f{index} = $&f\necho filter_g{index} = $&g\necho filter_b{index} = $&b")
    return PASSIVES_DECK.format(preamble=sim.preamble(), vdd=vdd, vcm=vcm, lines="\n".join(lines),
                                tank_hz=TANK_HZ, tank_echo="\n".join(tank_echo),
                                filter_echo="\n".join(filter_echo))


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
    return STORE_DECK.format(preamble=sim.preamble(), vdd=vdd, ohms=SOURCE_OHMS, code=code_nets(STORE_CODE_TIE),
                             low=level - TIE_STEP, high=level + TIE_STEP * 1.001, step=2 * TIE_STEP)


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


def measure_blocks(directory, vdd):
    cells = vco.netlist_cells()
    runs = calibration_runs(directory / "tank", cells)
    vcm = float(np.mean([common for _, common, _ in runs]))

    def small():
        text = sim.run(passives_deck(vdd, vcm), "passives", directory)
        sim.run(sweep_deck(vdd, vcm), "sweep", directory)
        sim.run(pfd_deck(vdd), "pfd", directory)
        sim.run(bias_deck(vdd), "bias", directory)
        return text

    # the store's operating point alone takes as long as the rest
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        store = pool.submit(sim.run, store_deck(vdd), "store", directory)
        text = pool.submit(small).result()
        store.result()

    bank, half = tank_capacitances(text)
    amplitude = float(np.mean([swing for _, _, swing in runs])) / 2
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
        "r_tie": r_tie, "t_reset": t_reset, "t_bias": t_bias,
    }


def run_model(directory, parameters, modulation):
    plusargs = [f"+params={parameters}"] + [f"+pm{k}={hz:.6e}" for k, hz in enumerate(modulation)]
    rtl = sorted((sim.ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise ModelError("no RTL under rtl/")
    return logic.simulate("tb_model_figures", [TESTBENCH] + rtl + logic.model_sources(), directory, plusargs)


def main():
    corner = sim.corner()
    vdd = corner["vdd"]
    directory = sim.workdir()
    blocks = measure_blocks(directory, vdd)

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

    values = {"corner": corner["name"], "t_bias": blocks["t_bias"], "t_osc": OSC_START,
              "t_reset": blocks["t_reset"], "vdd": vdd, "r_tie": blocks["r_tie"], "i_leak": i_leak,
              "r_filter": blocks["r_filter"], "c1": blocks["c1"], "c2_mim": blocks["c2_mim"], "c_var": c_var,
              "store_zero": blocks["store_zero"], "store_step": blocks["store_step"]}
    parameters = directory / f"model_{corner['name']}.txt"
    parameters.write_text(parameter_text(values, table, blocks["pump"]))

    modulation = [fraction * formula for fraction in MODULATION]
    text = run_model(directory, parameters, modulation)
    cases, pairs, bands, windows = parse_log(text)
    if "cold_nominal" not in cases:
        raise ModelError("the model log has no cold start at the nominal target")
    searched = final_band(bands, cases["cold_nominal"][1])
    if searched != band:
        raise ModelError(f"the model's search ended on band {searched}, the fitted table gives {band}")
    cold = [settle_time(pairs, *cases[name]) for name in cases if name.startswith("cold")]
    wake = worst_relock(cases, pairs, "wake")
    dropout = worst_relock(cases, pairs, "dropout")
    # the parks between the relocks count too
    relocks = [cases[name] for name in cases if name.startswith(("wake", "dropout"))]
    changes = band_changes(bands, min(start for start, _ in relocks), max(stop for _, stop in relocks))
    if len(windows) != len(modulation):
        raise ModelError(f"{len(windows)} modulation windows for {len(modulation)} frequencies")
    gains = [modulation_gain(pairs, start, hz) for hz, start in windows]
    measured = bandwidth_from_gains([hz for hz, _ in windows], gains)

    f_low, f_high = blocks["runs"][0][0], blocks["runs"][1][0]
    print(f"source of the block figures: schematic at {corner['name']}, {corner['temp']:g} C (.op of pump, store "
          f"and the leakage out of vctrl with hold high and tie low, .ac of "
          f"filter and bank, and of the varactor averaged over the tank's swing of {blocks['amplitude']:.3f} V "
          f"about {blocks['vcm']:.3f} V, two {CALIBRATION_STOP * 1e9:.0f} ns "
          f"oscillator runs in band {CALIBRATION_BAND} with the top's loads at {CALIBRATION_VCTRL[0]} and "
          f"{CALIBRATION_VCTRL[1]} V ({f_low / 1e9:.4f} and {f_high / 1e9:.4f} GHz), bias and pfd transients; "
          f"oscillator start {OSC_START * 1e9:.0f} ns allowed, switching charge and comparator offset not measured)")
    print(f"fit_r_kohm = {blocks['r_filter'] / 1e3:.3f}")
    print(f"fit_c1_pf = {blocks['c1'] * 1e12:.3f}")
    print(f"fit_c2_mim_pf = {blocks['c2_mim'] * 1e12:.3f}")
    print(f"fit_cvar_pf = {c_var * 1e12:.3f}")
    print(f"fit_icp_ua = {icp * 1e6:.2f}")
    print(f"fit_leak_na = {i_leak * 1e9:.3f}")
    print(f"fit_tie_kohm = {blocks['r_tie'] / 1e3:.3f}")
    print(f"fit_reset_ns = {blocks['t_reset'] * 1e9:.3f}")
    print(f"fit_bias_start_us = {blocks['t_bias'] * 1e6:.3f}")
    print(f"fit_tank_fixed_pf = {blocks['fixed'] * 1e12:.3f}")
    print(f"fit_varactor_scale = {blocks['scale']:.3f}")
    print(f"fit_band = {band}")
    print(f"fit_vlock_v = {vlock:.4f}")
    print(f"fit_kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"source of the figures below: model (parameters {parameters.name}, RTL closed around it)")
    print(f"cold_lock_us = {max(cold) * 1e6:.3f}")
    print(f"relock_wake_us = {wake * 1e6:.3f}")
    print(f"relock_dropout_us = {dropout * 1e6:.3f}")
    print(f"relock_band_changes = {changes}")
    print(f"bandwidth_mhz = {formula / 1e6:.3f}")
    print(f"bandwidth_modulated_mhz = {measured / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")
    if abs(measured / formula - 1) > BANDWIDTH_AGREEMENT:
        raise ModelError(f"the modulated bandwidth is {(measured / formula - 1) * 100:+.1f}% from the formula's")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, loop_design.DesignError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
