"""vctrl store bench: the string DAC's levels and resistance, the comparator's offset, decision time and
kickback, and the code that the logic's conversion holds over a sweep of vctrl."""
import concurrent.futures
import sys

import numpy as np

from benchlib import measure, sim

CODES = 64
LSB = 1.0 / 63
MID_CODE = 32
PROBE_AMPS = 1e-6
SOURCE_OHMS = 1000
PROCESSES = 2

# comparator clock as the logic gives it, 125 MHz through two kit inverters
PERIOD = 8e-9
EDGE = 100e-12
SAMPLE_LEAD = 100e-12

# offset: a staircase of vctrl about the comparator's reference, half a step below vset,
# one level a decision, at a faster clock
OFFSET_CODES = (0, MID_CODE, 63)
OFFSET_PERIOD = 4e-9
OFFSET_SPAN = 2e-3
OFFSET_LEVELS = 17
OFFSET_STEP = 50e-12

# decision time at 1 mV of overdrive beyond the offset at mid code, alternating in sign
# so that cmp toggles
OVERDRIVE = 1e-3
DECISION_CYCLES = 4
DECISION_STEP = 50e-12

# held code: the logic's six-step conversion at every point of the sweep, one run for each
# step with a decision for every point still open
HELD_FIRST = 30
HELD_STEPS = 4
HELD_FRACTIONS = (0.05, 0.3, 0.44, 0.47, 0.53, 0.56, 0.7, 0.95)
HELD_BITS = 6
# A decision with vctrl half a step or more from its reference is taken as the sign of
# the difference and not simulated, which leaves 32 of the 192. Half a step is 7.5 mV at
# slow, against an offset that the offset runs bound to 2 mV and the 3 to 4 mV by which
# a decision 28 ns after a jump of 31 codes is still off at slow.
HELD_MARGIN = 0.5
# as the logic: the code applied 3.5 reference cycles before the comparator's clock
# rises, that clock high for one cycle, and the next code 1.5 cycles after the rise
HELD_SETTLE = 3.5 * PERIOD
HELD_CLOCK_HIGH = PERIOD
HELD_AFTER = 1.5 * PERIOD
# Each trial code follows its conversion's previous code, which stands for one whole
# decision of the logic (6 cycles), because the string is still recovering from that
# change when the trial code arrives. A jump of 2 codes leaves the reference 0.4 to
# 0.6 mV off 28 ns later at slow.
HELD_BEFORE = 6 * PERIOD
HELD_SLOT = HELD_AFTER + HELD_BEFORE + HELD_SETTLE
# the code that the tie holds through the band search, before the first conversion
HELD_START = 20
HELD_SAMPLE = 4e-9
HELD_STEP = 2e-9

# kickback: vctrl held by the filter and a MIM plate for the varactors' load (about
# 0.8 pF), as with the pump's output open; the first cycle only sets the latch and is
# not counted
KICK_OFFSET = 0.5 * LSB
KICK_CYCLES = 3
KICK_STEP = 50e-12
VARACTOR_SIDE_UM = 20

# tie: a full-range step through the tie switch proposed for the pump
SETTLE_HALF = 3e-6
SETTLE_START = 0.1e-6
SETTLE_STEP = 5e-9

BLOCK = "xstore code0 code1 code2 code3 code4 code5 vset vctrl clk cmp en vdd 0 vstore"

DRIVE = """
vdd vdd 0 {{vdd}}
vdrive vdrive 0 {{vdd}}
ven sen 0 {{vdd}}
ren sen en {ohms}
{codes}
"""

CLOCK = """
vclk sclk 0 pulse(0 {{vdd}} {delay:g} {edge:g} {edge:g} {width:g} {period:g})
xclk1 sclk 0 0 vdrive vdrive clkb sky130_fd_sc_hd__inv_1
xclk2 clkb 0 0 vdrive vdrive clk sky130_fd_sc_hd__inv_1
"""

DAC_DECK = """vstore string levels
{preamble}
{drive}
vclk clk 0 0
vctrl vctrl 0 {mid}
iprobe vset 0 0

* code bits from one swept count, each through the source resistance
vcount count 0 0
{bits}
{block}
.nodeset v(xstore.q)=0 v(xstore.qb)={{vdd}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcount 0 {last} 1
wrdata {name}_levels.txt v(vset)
alter vcount dc={mid_code}
dc iprobe {probe:g} {neg_probe:g} {double_probe:g}
wrdata {name}_probe.txt v(vset)
alter ven dc=0
op
let supply_off = -i(vdd)
print supply_off
.endc
.end
"""

COUNT_BIT = "bcode{bit} scode{bit} 0 v={{vdd}} * (floor((v(count) + 0.25) / {weight}) - 2 * floor((v(count) + 0.25) / {double}))"

TRAN_DECK = """vstore {title}
{preamble}
{drive}
{clock}
{vctrl}
{block}
{ic}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g} 0 {step:g}
wrdata {name}.txt {vectors}
.endc
.end
"""

HELD_VCTRL = """
xfilter held 0 filter
xvaractor held 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}
vkick held vctrl 0
"""

TIE_VCTRL = """
vtie tie 0 {{vdd}}
vtieb tieb 0 0
xtn vset tie vctrl 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp vset tieb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfilter vctrl 0 filter
xvaractor vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}
"""

# the pump's tie switch, open, on vset as in the top
OPEN_TIE = """
xtn vset 0 vctrl 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp vset vdd vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
"""


def code_sources(code):
    """Code inputs through a source resistance; code is a number, or a function giving each bit's source value."""
    lines = []
    for bit in range(6):
        value = code(bit) if callable(code) else ("{vdd}" if (code >> bit) & 1 else "0")
        lines.append(f"vcode{bit} scode{bit} 0 {value}")
        lines.append(f"rcode{bit} scode{bit} code{bit} {SOURCE_OHMS}")
    return "\n".join(lines)


def drive(code):
    return DRIVE.format(ohms=SOURCE_OHMS, codes=code_sources(code))


def clock(period):
    return CLOCK.format(delay=period / 2, edge=EDGE, width=period / 2 - EDGE, period=period)


def midpoint_reference(levels, code):
    """The level halfway between code and the code below it, where the comparator should
    switch; below code 0 the first step is taken again."""
    levels = np.asarray(levels, float)
    if levels.size != CODES or not np.all(np.isfinite(levels)) or not 0 <= code < CODES:
        raise measure.MeasureError(f"need {CODES} finite levels and a code within them, got {levels.size} and {code}")
    below = levels[code - 1] if code else 2 * levels[0] - levels[1]
    if not below < levels[code]:
        raise measure.MeasureError(f"levels do not rise at code {code}")
    return 0.5 * (below + levels[code])


def sweep_points(levels, first=HELD_FIRST, steps=HELD_STEPS, fractions=HELD_FRACTIONS):
    """vctrl at each fraction of every step from code first upwards, in rising order."""
    levels = np.asarray(levels, float)
    if levels.size != CODES or not 0 <= first or first + steps >= CODES:
        raise measure.MeasureError(f"a sweep of {steps} steps from code {first} needs {CODES} levels")
    return np.array([levels[code] + fraction * (levels[code + 1] - levels[code])
                     for code in range(first, first + steps) for fraction in fractions])


def successive_approximation(decide, count, bits=HELD_BITS):
    """Codes held by the logic's conversion for count inputs at once.

    decide takes one trial code for each input and returns whether the comparator found
    vctrl above that code's reference; a trial bit stays set where it did."""
    result = np.zeros(count, int)
    for bit in reversed(range(bits)):
        trial = result | (1 << bit)
        answers = np.asarray(decide(trial))
        if answers.shape != (count,) or answers.dtype != bool:
            raise measure.MeasureError(f"expected {count} decisions, got {answers.shape} of {answers.dtype}")
        result = np.where(answers, trial, result)
    return result


def held_error(vctrl, held, levels):
    """Worst distance from vctrl to the level of its held code, signed, in steps of the
    levels' mean step, and that step in volts."""
    vctrl = np.asarray(vctrl, float)
    held = np.asarray(held)
    levels = np.asarray(levels, float)
    if levels.size != CODES or not np.all(np.isfinite(levels)):
        raise measure.MeasureError(f"need {CODES} finite levels")
    if vctrl.size == 0 or vctrl.shape != held.shape or not np.all(np.isfinite(vctrl)):
        raise measure.MeasureError("need one held code for every finite vctrl")
    if held.dtype.kind not in "iu" or np.any((held < 0) | (held >= CODES)):
        raise measure.MeasureError(f"held codes outside 0 to {CODES - 1}: {held}")
    step = (levels[-1] - levels[0]) / (CODES - 1)
    if not step > 0:
        raise measure.MeasureError("levels do not rise")
    return float(measure.worst((vctrl - levels[held]) / step)), float(step)


def dac_levels(levels):
    """Code 0 and 63 levels and the step farthest from one ideal LSB, in LSB."""
    levels = np.asarray(levels, float)
    if levels.size != CODES or not np.all(np.isfinite(levels)):
        raise measure.MeasureError(f"need {CODES} finite levels, got {levels.size}")
    steps = np.diff(levels) / LSB
    worst = steps[np.argmax(np.abs(steps - 1))]
    return levels[0], levels[-1], float(worst)


def source_resistance(v_drawn, v_pushed, amps):
    """Thevenin resistance from the output voltage with amps drawn out of it and with amps pushed into it."""
    if not (np.isfinite(v_drawn) and np.isfinite(v_pushed)) or amps <= 0:
        raise measure.MeasureError("resistance needs two finite voltages and a positive current")
    resistance = (v_pushed - v_drawn) / (2 * amps)
    if resistance <= 0:
        raise measure.MeasureError(f"output moved the wrong way under load ({resistance:.3g} ohm)")
    return resistance


def decisions(t, clk, cmp, vdd, delay):
    """Rising clock edges and the comparator's level at delay after each."""
    edges = measure.crossings(t, clk, vdd / 2, "rise")
    edges = edges[edges + delay <= t[-1]]
    if edges.size == 0:
        raise measure.MeasureError("no clock edge with a settled decision")
    levels = np.interp(edges + delay, t, cmp)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise measure.MeasureError("comparator output undecided at a sampling instant")
    return edges, levels > vdd / 2


def switching_point(differences, bits):
    """vctrl - vset at which the decisions change from 0 to 1.

    Each decision pairs an input difference with its bit; sorted by difference the
    bits must change exactly once, and the point is the midpoint of that change."""
    differences = np.asarray(differences, float)
    bits = np.asarray(bits, bool)
    if differences.size < 2 or differences.size != bits.size or not np.all(np.isfinite(differences)):
        raise measure.MeasureError("need two or more decisions with finite inputs")
    order = np.argsort(differences)
    differences, bits = differences[order], bits[order]
    changes = np.nonzero(bits[1:] != bits[:-1])[0]
    if changes.size != 1 or bits[0] or not bits[-1]:
        raise measure.MeasureError(f"decisions do not change once from 0 to 1 across the span: {bits.astype(int)}")
    index = changes[0]
    return 0.5 * (differences[index] + differences[index + 1])


def decision_delays(t, clk, cmp, vdd, period):
    """Clock edge to cmp at vdd/2 for every edge that toggles cmp; worst of rises and falls."""
    edges = measure.crossings(t, clk, vdd / 2, "rise")
    rises = measure.crossings(t, cmp, vdd / 2, "rise")
    falls = measure.crossings(t, cmp, vdd / 2, "fall")
    delays = {"rise": [], "fall": []}
    for edge in edges:
        for kind, times in (("rise", rises), ("fall", falls)):
            after = times[(times > edge) & (times < edge + period / 2)]
            if after.size:
                delays[kind].append(after[0] - edge)
    if not delays["rise"] or not delays["fall"]:
        raise measure.MeasureError("cmp did not both rise and fall after a clock edge")
    return max(max(delays["rise"]), max(delays["fall"]))


def integral(t, y, start, stop):
    """Trapezoidal integral of y from start to stop on the simulator's own points."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t.size < 2 or t.size != y.size or not np.all(np.isfinite(y)):
        raise measure.MeasureError("waveform is empty, unequal or not finite")
    if not t[0] <= start < stop <= t[-1]:
        raise measure.MeasureError("integration window outside the waveform")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.trapezoid(values, grid))


def event_charges(t, current, rises, falls, lead):
    """Charge over each clock event: from lead before a rise to lead before the next fall,
    and from there to lead before the next rise."""
    rises = np.asarray(rises, float)
    falls = np.asarray(falls, float)
    charges = []
    for rise, following in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > rise) & (falls < following)]
        if fall.size != 1:
            raise measure.MeasureError(f"expected one falling clock edge between rises at {rise:.4g} s")
        charges.append(integral(t, current, rise - lead, fall[0] - lead))
        charges.append(integral(t, current, fall[0] - lead, following - lead))
    if not charges:
        raise measure.MeasureError("need two rising clock edges")
    return np.array(charges)


def peak_charge(t, current, start, stop):
    """Largest magnitude of the charge delivered since start, over start to stop."""
    t = np.asarray(t, float)
    current = np.asarray(current, float)
    integral(t, current, start, stop)
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, current)
    running = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (values[1:] + values[:-1]) / 2)))
    return float(np.max(np.abs(running)))


def settle_time(t, v, final, tolerance, start):
    """Time after start from which v stays within tolerance of final up to the end."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)):
        raise measure.MeasureError("waveform is empty, unequal or not finite")
    outside = np.nonzero((np.abs(v - final) > tolerance) & (t >= start))[0]
    if np.abs(v[-1] - final) > tolerance:
        raise measure.MeasureError(f"not settled by the end: {v[-1]:.4g} V against {final:.4g} V")
    if outside.size == 0:
        return 0.0
    return t[outside[-1] + 1] - start


def mean_power(t, current, vdd, start, stop):
    """Average power drawn from a supply whose source current is current."""
    return -vdd * integral(t, current, start, stop) / (stop - start)


def run_dac(directory):
    name = "dac"
    bits = "\n".join(COUNT_BIT.format(bit=bit, weight=2 ** bit, double=2 ** (bit + 1)) +
                     f"\nrcode{bit} scode{bit} code{bit} {SOURCE_OHMS}" for bit in range(6))
    drive_lines = DRIVE.format(ohms=SOURCE_OHMS, codes="")
    deck = DAC_DECK.format(preamble=sim.preamble(), drive=drive_lines, mid=0.85, bits=bits, block=BLOCK,
                           name=name, last=CODES - 1, mid_code=MID_CODE, probe=-PROBE_AMPS,
                           neg_probe=PROBE_AMPS, double_probe=2 * PROBE_AMPS)
    log = sim.run(deck, name, directory)
    sweep = sim.read_vectors(directory / f"{name}_levels.txt")
    probe = sim.read_vectors(directory / f"{name}_probe.txt")
    counts = sweep[[key for key in sweep if key.startswith("v") and key != "v(vset)"][0]]
    if counts.size != CODES or np.any(np.round(counts) != np.arange(CODES)):
        raise measure.MeasureError(f"code sweep has {counts.size} points, not {CODES}")
    if probe["v(vset)"].size != 2:
        raise measure.MeasureError("resistance probe needs two points")
    return {"levels": sweep["v(vset)"],
            "pushed": probe["v(vset)"][0], "drawn": probe["v(vset)"][1],
            "supply_off": sim.measures(log, ["supply_off"])["supply_off"]}


def run_offset(code, vset, directory, vdd, below=0.0):
    """vctrl - vset at which the comparator switches, from a staircase about vset - below."""
    name = f"offset_{code}"
    levels = vset - below + np.linspace(-OFFSET_SPAN, OFFSET_SPAN, OFFSET_LEVELS)
    # each level from the middle of the low phase before its decision
    points = [f"0 {levels[0]:.7f}"]
    for index, level in enumerate(levels[1:], start=1):
        change = (index + 0.25) * OFFSET_PERIOD
        points.append(f"{change:.4g} {levels[index - 1]:.7f} {change + EDGE:.4g} {level:.7f}")
    source = f"vctrl_s sctrl 0 pwl({' '.join(points)})\nrctrl sctrl vctrl {SOURCE_OHMS}"
    stop = (OFFSET_LEVELS + 1) * OFFSET_PERIOD
    deck = TRAN_DECK.format(title="offset", preamble=sim.preamble(), drive=drive(code), clock=clock(OFFSET_PERIOD),
                            vctrl=source, block=BLOCK, ic="", step=OFFSET_STEP, stop=stop, name=name,
                            vectors="v(clk) v(cmp) v(vctrl) v(vset)")
    sim.run(deck, name, directory)
    data = sim.read_vectors(directory / f"{name}.txt")
    edges, bits = decisions(data["time"], data["v(clk)"], data["v(cmp)"], vdd, OFFSET_PERIOD / 2)
    sampled = edges - SAMPLE_LEAD
    differences = np.interp(sampled, data["time"], data["v(vctrl)"] - data["v(vset)"])
    return switching_point(differences, bits)


def run_decision(vset, offset, directory, vdd):
    """offset is vctrl - vset at the switching point."""
    name = "decision"
    centre = vset + offset
    levels = [centre + (OVERDRIVE if cycle % 2 == 0 else -OVERDRIVE) for cycle in range(DECISION_CYCLES + 1)]
    points = [f"0 {levels[0]:.7f}"]
    for cycle in range(1, DECISION_CYCLES + 1):
        change = (cycle + 0.25) * PERIOD
        points.append(f"{change:.4g} {levels[cycle - 1]:.7f} {change + EDGE:.4g} {levels[cycle]:.7f}")
    source = f"vctrl_s sctrl 0 pwl({' '.join(points)})\nrctrl sctrl vctrl {SOURCE_OHMS}"
    stop = (DECISION_CYCLES + 1) * PERIOD
    deck = TRAN_DECK.format(title="decision time", preamble=sim.preamble(), drive=drive(MID_CODE),
                            clock=clock(PERIOD), vctrl=source, block=BLOCK, ic="", step=DECISION_STEP,
                            stop=stop, name=name, vectors="v(clk) v(cmp)")
    sim.run(deck, name, directory)
    data = sim.read_vectors(directory / f"{name}.txt")
    start = data["time"] >= PERIOD
    return decision_delays(data["time"][start], data["v(clk)"][start], data["v(cmp)"][start], vdd, PERIOD)


def run_kick(sign, reference, directory, vdd):
    name = f"kick_{'high' if sign > 0 else 'low'}"
    held = reference + sign * KICK_OFFSET
    stop = (KICK_CYCLES + 1) * PERIOD
    deck = TRAN_DECK.format(title="kickback", preamble=sim.preamble(), drive=drive(MID_CODE), clock=clock(PERIOD),
                            vctrl=HELD_VCTRL.format(side=VARACTOR_SIDE_UM), block=BLOCK,
                            ic=f".ic v(held)={held:.6f} v(xfilter.n1)={held:.6f}", step=KICK_STEP, stop=stop,
                            name=name, vectors="v(clk) v(cmp) i(vkick) i(vdd)")
    sim.run(deck, name, directory)
    data = sim.read_vectors(directory / f"{name}.txt")
    t = data["time"]
    rises = measure.crossings(t, data["v(clk)"], vdd / 2, "rise")
    falls = measure.crossings(t, data["v(clk)"], vdd / 2, "fall")
    counted = rises[1:]
    if counted.size < 2:
        raise measure.MeasureError("too few clock cycles in the kickback run")
    _, bits = decisions(t, data["v(clk)"], data["v(cmp)"], vdd, PERIOD / 2)
    if np.any(bits[1:] != (sign > 0)):
        raise measure.MeasureError(f"{name}: decisions {bits.astype(int)} do not follow vctrl")
    charges = event_charges(t, data["i(vkick)"], counted, falls, SAMPLE_LEAD)
    peak = max(peak_charge(t, data["i(vkick)"], rise - SAMPLE_LEAD, following - SAMPLE_LEAD)
               for rise, following in zip(counted[:-1], counted[1:]))
    power = mean_power(t, data["i(vdd)"], vdd, counted[0] - SAMPLE_LEAD, counted[-1] - SAMPLE_LEAD)
    return charges, peak, power


def step_source(times, values):
    """pwl text of a source that starts at values[0] and steps to each later value at its time."""
    if len(times) != len(values) - 1 or list(times) != sorted(times):
        raise measure.MeasureError(f"{len(values)} values need {len(values) - 1} rising times, got {list(times)}")
    points = [f"0 {values[0]}"]
    for at, before, after in zip(times, values[:-1], values[1:]):
        points.append(f"{at:.6g} {before} {at + EDGE:.6g} {after}")
    return f"pwl({' '.join(points)})"


def held_schedule(previous, codes):
    """Times and values of the code and vctrl sources for decisions at the comparator's
    rising clock edges, one every HELD_SLOT from HELD_SLOT on. Decision k has its previous
    code from HELD_SETTLE + HELD_BEFORE and its own code from HELD_SETTLE before its edge;
    vctrl steps with the previous code."""
    count = len(codes)
    if count == 0 or len(previous) != count:
        raise measure.MeasureError("need a previous code for every trial code")
    edges = HELD_SLOT * (1 + np.arange(count))
    code_values = [value for pair in zip(previous, codes) for value in pair]
    code_times = [time for edge in edges for time in (edge - HELD_SETTLE - HELD_BEFORE, edge - HELD_SETTLE)][1:]
    vctrl_times = list(edges[:-1] + HELD_AFTER)
    return edges, code_times, code_values, vctrl_times


def run_round(previous, codes, vctrl, name, directory, vdd):
    """One decision for each trial code and vctrl, in order, each after its previous code."""
    edges, code_times, code_values, vctrl_times = held_schedule(previous, codes)

    def bit(index):
        return step_source(code_times, ["{vdd}" if (code >> index) & 1 else "0" for code in code_values])

    source = (f"vctrl_s sctrl 0 {step_source(vctrl_times, [f'{v:.7f}' for v in vctrl])}\n"
              f"rctrl sctrl vctrl {SOURCE_OHMS}" + OPEN_TIE)
    clock_line = CLOCK.format(delay=HELD_SLOT - EDGE / 2, edge=EDGE, width=HELD_CLOCK_HIGH - EDGE,
                              period=HELD_SLOT)
    stop = edges[-1] + HELD_SAMPLE + 1e-9
    deck = TRAN_DECK.format(title="held code", preamble=sim.preamble(), drive=drive(bit), clock=clock_line,
                            vctrl=source, block=BLOCK, ic="", step=HELD_STEP, stop=stop, name=name,
                            vectors="v(clk) v(cmp)")
    sim.run(deck, name, directory)
    data = sim.read_vectors(directory / f"{name}.txt")
    found, bits = decisions(data["time"], data["v(clk)"], data["v(cmp)"], vdd, HELD_SAMPLE)
    if found.size != len(codes) or np.any(np.abs(found - edges) > 1e-9):
        raise measure.MeasureError(f"{name}: {found.size} clock edges for {len(codes)} decisions")
    return bits


def open_decisions(vctrl, references, step, margin=HELD_MARGIN):
    """Which decisions have vctrl less than margin steps from their reference."""
    vctrl = np.asarray(vctrl, float)
    references = np.asarray(references, float)
    if vctrl.shape != references.shape or not np.all(np.isfinite(vctrl)) or not np.all(np.isfinite(references)):
        raise measure.MeasureError("need a finite reference for every finite vctrl")
    if not step > 0:
        raise measure.MeasureError(f"step {step} is not positive")
    return np.abs(vctrl - references) < margin * step


def run_held(levels, directory, vdd):
    """Codes held by the conversion at every point of the sweep, and the number of
    decisions simulated."""
    vctrl = sweep_points(levels)
    references = np.array([midpoint_reference(levels, code) for code in range(CODES)])
    step = (levels[-1] - levels[0]) / (CODES - 1)
    previous = np.full(vctrl.size, HELD_START)
    simulated = []

    def decide(codes):
        nonlocal previous
        answers = vctrl > references[codes]
        near = open_decisions(vctrl, references[codes], step, HELD_MARGIN)
        if near.any():
            answers[near] = run_round(previous[near], codes[near], vctrl[near], f"held_{len(simulated)}",
                                       directory, vdd)
        simulated.append(int(near.sum()))
        previous = codes
        return answers

    return vctrl, successive_approximation(decide, vctrl.size), sum(simulated)


def run_settle(low, high, directory, vdd):
    name = "settle"
    back = SETTLE_START + SETTLE_HALF

    def bit(_):
        return (f"pwl(0 0 {SETTLE_START:g} 0 {SETTLE_START + EDGE:g} {{vdd}} "
                f"{back:g} {{vdd}} {back + EDGE:g} 0)")

    stop = back + SETTLE_HALF
    deck = TRAN_DECK.format(title="tie settling", preamble=sim.preamble(), drive=drive(bit), clock="vclk clk 0 0",
                            vctrl=TIE_VCTRL.format(side=VARACTOR_SIDE_UM), block=BLOCK,
                            ic=f".ic v(vctrl)={low:.6f} v(xfilter.n1)={low:.6f}", step=SETTLE_STEP, stop=stop,
                            name=name, vectors="v(vctrl) v(xfilter.n1)")
    sim.run(deck, name, directory)
    data = sim.read_vectors(directory / f"{name}.txt")
    t = data["time"]
    times = []
    for start, final in ((SETTLE_START, high), (back, low)):
        window = (t >= start) & (t <= start + SETTLE_HALF)
        for node in ("v(vctrl)", "v(xfilter.n1)"):
            times.append(settle_time(t[window], data[node][window], final, LSB / 2, start))
    return max(times)


def main():
    corner = sim.corner()
    vdd = corner["vdd"]
    directory = sim.workdir()
    dac = run_dac(directory)
    levels = dac["levels"]
    low, high, step = dac_levels(levels)
    resistance = source_resistance(dac["drawn"], dac["pushed"], PROBE_AMPS)

    references = {code: midpoint_reference(levels, code) for code in OFFSET_CODES}

    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        held = pool.submit(run_held, levels, directory, vdd)
        switching = {code: pool.submit(run_offset, code, levels[code], directory, vdd, levels[code] - reference)
                     for code, reference in references.items()}
        kicks = [pool.submit(run_kick, sign, references[MID_CODE], directory, vdd) for sign in (1, -1)]
        settle = pool.submit(run_settle, low, high, directory, vdd)
        switching = {code: future.result() for code, future in switching.items()}
        decision = pool.submit(run_decision, levels[MID_CODE], switching[MID_CODE], directory, vdd).result()
        kicks = [future.result() for future in kicks]
        settle = settle.result()
        vctrl, codes, simulated = held.result()

    offsets = {code: levels[code] + switching[code] - references[code] for code in OFFSET_CODES}
    error, store_step = held_error(vctrl, codes, levels)

    charges = np.concatenate([charge for charge, _, _ in kicks])
    peak = max(peak for _, peak, _ in kicks)
    power = max(power for _, _, power in kicks)

    print(f"source of the figures below: schematic (transistors), corner {corner['name']}")
    print(f"held codes, the logic's conversion at vctrl from code {HELD_FIRST} to {HELD_FIRST + HELD_STEPS} at "
          f"{', '.join(f'{fraction:g}' for fraction in HELD_FRACTIONS)} of each step, {simulated} decisions "
          f"simulated and those {HELD_MARGIN:g} step or more from their reference taken as its sign: "
          + " ".join(str(code) for code in codes))
    print("comparator offset (mV) against the midpoint below each code, at code " + ", ".join(
        f"{code}: {offset * 1e3:.3g}" for code, offset in offsets.items()))
    print("kickback (fC) at clock events, vctrl above then below the reference: " + ", ".join(
        f"{charge * 1e15:.3g}" for charge in charges))
    print(f"largest charge excursion within a clock cycle, returned before its end (fC): {peak * 1e15:.3g}")
    print(f"supply with en low (uA): {dac['supply_off'] * 1e6:.3g}")
    print(f"dac_low_v = {low:.4f}")
    print(f"dac_high_v = {high:.4f}")
    print(f"dac_step_worst_lsb = {step:.4f}")
    print(f"dac_resistance_kohm = {resistance / 1e3:.4g}")
    print(f"dac_settle_ns = {settle * 1e9:.4g}")
    print(f"held_error_steps = {abs(error):.4f}")
    print(f"store_step_mv = {store_step * 1e3:.4g}")
    print(f"comparator_offset_mv = {abs(measure.worst(list(offsets.values()))) * 1e3:.3g}")
    print(f"decision_time_ps = {decision * 1e12:.4g}")
    print(f"kickback_fc = {abs(measure.worst(charges)) * 1e15:.3g}")
    print(f"power_uw = {power * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
