"""Arbiter bench: the trim's arbiter on the phase detector's pins, edges shaped as in the top."""
import argparse
import sys

import numpy as np

from benchlib import measure, sim

PERIOD = 8e-9
CLOCK_PERIOD = 1e-9
EDGE = 100e-12
SOURCE_OHMS = 50

# the run's own step is long, and the corners of a dummy source hold it to BREAK_STEP
# from before each divided edge to after the decision
MAX_STEP = 200e-12
BREAK_STEP = 10e-12
BREAK_WINDOW = (0.3e-9, 0.5e-9)

# the reference starts high and falls with clr, so the first compared edge is at FIRST
REF_FALL = 1e-9
FIRST = REF_FALL + PERIOD / 2
# clock edges of each reference cycle move with its skew, from this many clock periods
# before its launching edge to one less after, so a change of skew lands far from any decision
CLOCK_LEAD = 4

# late is read twice in each cycle and must hold between, from after the capture to
# just before the next reference edge, where the logic samples it
READ_AFTER = (3.5e-9, 7.8e-9)
LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8

# divided clock's delay from its source less the reference's at each corner, until the
# first run measures it
LATENCY_GUESS = {"tt": 140e-12, "slow": 169e-12, "fast": 118e-12}
LATENCY_SPREAD = 5e-12
TARGET_TOLERANCE = (1e-12, 0.05)

# the check run also brackets the offset and measures the latency, and a check that it
# missed runs again with the search's first points
CHECK_SKEWS = (-200e-12, -20e-12, -5e-12, -2e-12, 2e-12, 5e-12, 20e-12, 200e-12)
COARSE_SKEWS = (-20e-12, -5e-12, 5e-12, 20e-12)
# nominal_offset's first run, which brackets the offset at every corner without mismatch
EXPECTED = (-2.5e-12, 2.5e-12)
# a search run ends once its last decision is captured, and only the check run holds its
# last cycle to the next edge, so that late is seen to hold in every cycle
# A run costs about a second to start and two or three seconds a cycle, so the search
# runs few skews at a time: two a round cut the bracket threefold for the least time.
POINTS = 2
RESOLUTION = 0.2e-12
ROUNDS = 8
# Near a tie a decision can also follow the cycle before by a few tenths of a ps, so
# decisions this close may disagree. The search then stops, and the offset is the middle
# of the band where they disagree.
OVERLAP = 0.5e-12

# input charge over a rising edge, from this long before its crossing to this long after
CHARGE_WINDOW = (0.3e-9, 0.6e-9)
# 30% to 70% of the supply on the pins
RISE_LEVELS = (0.3, 0.7)

TRIP_STEP = 4e-3

# the arbiter comes first in every deck, so that a mismatch sample gives its devices
# the same draws in the trip deck and in the transient decks
DECK = """arbiter bench
{preamble}
xarb arb_ref arb_div late vdd 0 arbiter
cw_late late 0 2f

vdd vdd 0 {{vdd}}
vhold hold 0 0

* reference from its pin, with the top's wire
vref sref 0 pulse({{vdd}} 0 {ref_delay:g} {edge:g} {edge:g} {ref_width:g} {period:g})
rref sref ref_clk {ohms}
cw_ref ref_clk 0 24f

* divided clock from the top's retime flip-flop: a 1 GHz clock through a kit inverter
* for the converter's output, and the last tspc stage's 125 MHz output as its data
vclk sclk 0 pwl({clock})
rclk sclk iclk {ohms}
xiclk iclk 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
vcount scount 0 pwl({count})
rcount scount count {ohms}
xretime clk count 0 {retime_out} vdd 0 dff_tspc
{div_path}cw_div div_clk 0 14f

* clr falls with the reference
vclr sclr 0 pwl(0 {{vdd}} {clr_fall:g} {{vdd}} {clr_low:g} 0)
rclr sclr clr {ohms}

* the phase detector is the pins' load, its outputs with the top's wires
xpfd ref_clk div_clk clr hold up upb dn dnb win pump_hold vdd 0 pfd_hold
cw_up up 0 4f
cw_dn dn 0 4f
cw_pump_hold pump_hold 0 4f

{breaks}

* the arbiter's pins through ammeters
vmref ref_clk arb_ref 0
vmdiv div_clk arb_div 0

* reltol 1e-3 in place of the build's 1e-4: the offset at tt moved by 0.17 ps, inside the
* search's bracket, at two thirds of the cost
.options method=trap klu reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g} 0 {step:g}
wrdata {name}.txt v(ref_clk) v(div_clk) v(late) i(vmref) i(vmdiv)
.endc
.end
"""

# the flip-flop's output node and what follows it to the pin: the top's path, and a slower
# one through two kit inverters for the edge-rate check
DIV_PATHS = {
    "top": ("div_clk", ""),
    "slow": ("div_src", "cw_src div_src 0 14f\nxslow1 div_src 0 0 vdd vdd div_mid sky130_fd_sc_hd__inv_1\n"
                        "cw_mid div_mid 0 14f\nxslow2 div_mid 0 0 vdd vdd div_clk sky130_fd_sc_hd__inv_2\n"),
}

TRIP_DECK = """arbiter trip
{preamble}
xarb ref div late vdd 0 arbiter

vdd vdd 0 {{vdd}}
vref ref 0 0
vdiv div 0 0

.options method=trap
.control
set num_threads=1
dc vref {low:g} {high:g} {step:g}
meas dc ref_side when v(xarb.ore)={half:g} fall=1
dc vdiv {low:g} {high:g} {step:g}
meas dc div_side when v(xarb.odi)={half:g} fall=1
.endc
.end
"""


def pwl_text(points):
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise measure.MeasureError("divided clock skews overlap its edges")
    return " ".join(f"{time:.6g} {value:g}" for time, value in points)


def clock_source(skews, vdd):
    """PWL of the clock inverter's source: its falling edges (clk rising) a clock period
    apart, that of reference cycle k at FIRST + k PERIOD + skews[k], and those around it
    moved with it."""
    per_cycle = round(PERIOD / CLOCK_PERIOD)
    points = [(0.0, vdd)]
    for index in range(-CLOCK_LEAD + 1, per_cycle * len(skews) - CLOCK_LEAD + 1):
        cycle = min(max((index + CLOCK_LEAD) // per_cycle, 0), len(skews) - 1)
        fall = FIRST + index * CLOCK_PERIOD + skews[cycle]
        rise = fall + CLOCK_PERIOD / 2
        points += [(fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0), (rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd)]
    return pwl_text(points)


def count_source(skews, vdd):
    """PWL of the flip-flop's data: high from half a clock period before each launching
    edge to half a reference period after."""
    points = [(0.0, 0.0)]
    for cycle, skew in enumerate(skews):
        rise = FIRST + cycle * PERIOD + skew - CLOCK_PERIOD / 2
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return pwl_text(points)


def break_source(cycles, skews=None):
    """A source whose corners hold the time step to BREAK_STEP from before each divided
    edge to after each decision; the run's own step is longer."""
    points = []
    for cycle in range(cycles):
        edge = FIRST + cycle * PERIOD + min(0.0, skews[cycle] if skews is not None else 0.0)
        points += list(edge + np.arange(-BREAK_WINDOW[0], BREAK_WINDOW[1], BREAK_STEP))
    text = " ".join(f"{time:.6g} 0" for time in points)
    return f"vbreak nbreak 0 pwl(0 0 {text})\nrbreak nbreak 0 1k"


def pin_skews(t, ref, div, level, start):
    """Divided rising edge minus reference rising edge at level, for each reference edge after start."""
    ref_edges = measure.crossings(t, ref, level)
    div_edges = measure.crossings(t, div, level)
    ref_edges = ref_edges[ref_edges >= start]
    if ref_edges.size == 0:
        raise measure.MeasureError("no reference edge in the window")
    skews = measure.edge_offsets(ref_edges, div_edges, PERIOD / 4)
    if skews.size != ref_edges.size:
        raise measure.MeasureError("a reference edge has no divided edge within a quarter period")
    return ref_edges, skews


def rise_times(t, v, edges, vdd, levels=RISE_LEVELS):
    """Time from levels[0] to levels[1] of vdd on the rising edge through each of edges."""
    rises = []
    for edge in edges:
        mask = (t >= edge - 0.5e-9) & (t <= edge + 0.5e-9)
        low = measure.crossings(t[mask], v[mask], levels[0] * vdd)
        high = measure.crossings(t[mask], v[mask], levels[1] * vdd)
        low, high = low[low <= edge], high[high >= edge]
        if low.size == 0 or high.size == 0:
            raise measure.MeasureError(f"the edge at {edge * 1e9:.4g} ns does not cross "
                                       f"{levels[0]:.0%} and {levels[1]:.0%} of the supply")
        rises.append(high[0] - low[-1])
    return np.array(rises)


def read_decisions(t, late, edges, vdd, after=READ_AFTER):
    """late after each reference edge, True for late; it must be a clean level and hold
    from the first reading to the second."""
    t = np.asarray(t, float)
    late = np.asarray(late, float)
    if t.size < 2 or t.size != late.size or not np.all(np.isfinite(late)):
        raise measure.MeasureError("late is empty, unequal or not finite")
    decisions = []
    for edge in edges:
        times = [edge + delay for delay in after]
        if times[0] < t[0] or times[-1] > t[-1]:
            raise measure.MeasureError(f"late is not recorded {after[-1] * 1e9:.3g} ns after the edge at "
                                       f"{edge * 1e9:.4g} ns")
        levels = np.interp(times, t, late) / vdd
        if np.any((levels > LOW_LEVEL) & (levels < HIGH_LEVEL)):
            raise measure.MeasureError(f"late is between levels after the edge at {edge * 1e9:.4g} ns: {levels}")
        states = levels >= HIGH_LEVEL
        if states.min() != states.max():
            raise measure.MeasureError(f"late changes between readings after the edge at {edge * 1e9:.4g} ns")
        decisions.append(bool(states[0]))
    return np.array(decisions, bool)


def boundary(skews, decisions, overlap=0.0):
    """Largest skew decided early and smallest decided late, in that order; the decisions
    must be monotonic, or else overlap by no more than overlap, when the pair comes
    reversed."""
    skews = np.asarray(skews, float)
    decisions = np.asarray(decisions, bool)
    if skews.size == 0 or skews.size != decisions.size or not np.all(np.isfinite(skews)):
        raise measure.MeasureError("skews and decisions are empty, unequal or not finite")
    early = skews[~decisions]
    late = skews[decisions]
    if early.size == 0 or late.size == 0:
        raise measure.MeasureError(f"every decision is {'late' if early.size == 0 else 'early'} from "
                                   f"{skews.min() * 1e12:.4g} to {skews.max() * 1e12:.4g} ps")
    low, high = early.max(), late.min()
    if low >= high + overlap:
        raise measure.MeasureError(f"early at {low * 1e12:.4g} ps but late at {high * 1e12:.4g} ps")
    return float(low), float(high)


def inside(low, high, points=POINTS):
    """points skews evenly inside a bracket."""
    return np.linspace(low, high, points + 2)[1:-1]


def missed(measured, targets, tolerance=TARGET_TOLERANCE):
    """Which measured skews are too far from their targets to stand for them."""
    measured = np.asarray(measured, float)
    targets = np.asarray(targets, float)
    if measured.shape != targets.shape:
        raise measure.MeasureError(f"{targets.size} targets but {measured.size} skews")
    return np.abs(measured - targets) > np.maximum(tolerance[0], tolerance[1] * np.abs(targets))


def refine(run, low, high, resolution=RESOLUTION, rounds=ROUNDS, points=POINTS, extra=(), overlap=OVERLAP):
    """Skew at which the decisions change, its bracket's width, and every skew and
    decision run: each round runs points skews inside the bracket (low decided early,
    high late), the first round with the targets of extra as well, and keeps the pair
    that straddles, until the bracket is resolution wide, rounds have run, or decisions
    disagree by up to overlap."""
    if not low < high or rounds < 1 or points < 1:
        raise measure.MeasureError("the search needs a bracket, a round and a point")
    extra = np.asarray(extra, float)
    skews_run, decisions_run = [], []
    # each round aims off by the mean miss of the rounds before
    miss = 0.0
    for _ in range(rounds):
        if high - low <= resolution:
            break
        targets = np.r_[extra, inside(low, high, points)]
        skews, decisions = run(targets - miss)
        if len(skews) != len(targets):
            raise measure.MeasureError(f"{len(targets)} skews run but {len(skews)} measured")
        miss += float(np.mean(np.asarray(skews) - targets))
        skews_run.append(np.asarray(skews, float))
        decisions_run.append(np.asarray(decisions, bool))
        low, high = boundary(np.r_[low, skews, high], np.r_[False, decisions, True], overlap)
        extra = np.array([])
        if low >= high:
            break
    if not skews_run:
        return 0.5 * (low + high), high - low, np.array([]), np.array([], bool)
    return 0.5 * (low + high), abs(high - low), np.concatenate(skews_run), np.concatenate(decisions_run)


def wrong_decisions(skews, decisions):
    """Decisions against the sign of their skew."""
    skews = np.asarray(skews, float)
    decisions = np.asarray(decisions, bool)
    if skews.size == 0 or skews.size != decisions.size or np.any(skews == 0):
        raise measure.MeasureError("no decisions, or a skew of zero has no right answer")
    return int(np.sum(decisions != (skews > 0)))


def input_charge(t, current, edges, window=CHARGE_WINDOW):
    """Charge into a pin over each rising edge's window."""
    charges = []
    for edge in edges:
        mask = (t >= edge - window[0]) & (t <= edge + window[1])
        if np.count_nonzero(mask) < 3:
            raise measure.MeasureError(f"too few points around the edge at {edge * 1e9:.4g} ns")
        charges.append(np.trapezoid(current[mask], t[mask]))
    return np.array(charges)


class Runner:
    """Transient runs of a few reference cycles, each at its own skew of the divided clock's source."""

    def __init__(self, directory, prefix="arbiter", path="top"):
        self.directory = directory
        self.prefix = prefix
        self.path = path
        self.latency = LATENCY_GUESS.get(sim.corner()["name"], LATENCY_GUESS["tt"])
        self.count = 0
        self.charges = None
        self.rises = None

    def sources(self, sources, whole=False):
        """Measured pin skews and decisions with the divided clock's source moved by sources;
        whole runs each cycle to the next edge and checks that late holds."""
        # The first cycle of a run decided up to 2 ps away from the cycles after it at fast,
        # so every run starts with a warm-up cycle at its first skew, and drops it.
        sources = [sources[0]] + list(sources)
        vdd = sim.corner()["vdd"]
        after = READ_AFTER if whole else READ_AFTER[:1]
        stop = FIRST + (len(sources) - 1) * PERIOD + after[-1] + 0.1e-9
        name = f"{self.prefix}_{self.count}"
        self.count += 1
        retime_out, div_path = DIV_PATHS[self.path]
        deck = DECK.format(preamble=sim.preamble(), ref_delay=REF_FALL - EDGE / 2, edge=EDGE,
                           ref_width=PERIOD / 2 - EDGE, period=PERIOD, ohms=SOURCE_OHMS,
                           clock=clock_source(sources, vdd), count=count_source(sources, vdd),
                           retime_out=retime_out, div_path=div_path, clr_fall=REF_FALL - EDGE / 2,
                           clr_low=REF_FALL + EDGE / 2, breaks=break_source(len(sources), sources),
                           step=MAX_STEP, stop=stop, name=name)
        sim.run(deck, name, self.directory)
        vectors = sim.read_vectors(self.directory / f"{name}.txt")
        t = vectors["time"]
        edges, measured = pin_skews(t, vectors["v(ref_clk)"], vectors["v(div_clk)"], vdd / 2, FIRST - PERIOD / 4)
        if edges.size != len(sources):
            raise measure.MeasureError(f"{name}: {edges.size} reference edges for {len(sources)} cycles")
        latencies = measured - np.array(sources)
        if np.ptp(latencies) > LATENCY_SPREAD:
            raise measure.MeasureError(f"{name}: divided clock latency moves by {np.ptp(latencies) * 1e12:.3g} ps")
        self.latency = float(np.median(latencies))
        edges, measured = edges[1:], measured[1:]
        decisions = read_decisions(t, vectors["v(late)"], edges, vdd, after)
        self.charges = (input_charge(t, vectors["i(vmref)"], edges),
                        input_charge(t, vectors["i(vmdiv)"], edges + measured))
        self.rises = (rise_times(t, vectors["v(ref_clk)"], edges, vdd),
                      rise_times(t, vectors["v(div_clk)"], edges + measured, vdd))
        return measured, decisions

    def __call__(self, targets, whole=False):
        """Measured pin skews and decisions near targets, with the last run's latency."""
        return self.sources(np.asarray(targets, float) - self.latency, whole)


def trip_points(directory, prefix="arbiter"):
    """Each side's trip point, the input at which its latch side falls through vdd/2
    with the other input low, less vdd/2."""
    vdd = sim.corner()["vdd"]
    name = f"{prefix}_trip"
    deck = TRIP_DECK.format(preamble=sim.preamble(), low=0.35 * vdd, high=0.65 * vdd, step=TRIP_STEP,
                            half=vdd / 2)
    log = sim.run(deck, name, directory)
    found = sim.measures(log, ["ref_side", "div_side"])
    return found["ref_side"] - vdd / 2, found["div_side"] - vdd / 2


def search(directory, prefix="arbiter", path="top"):
    """Offset, its bracket's width, the skews and decisions of the checks, and the runner."""
    run = Runner(directory, prefix, path)
    checks = np.array(CHECK_SKEWS)
    skews, decisions = run(checks, whole=True)
    # a one-sided run missed by its latency guess, and has measured the latency
    if decisions.all() or not decisions.any():
        skews, decisions = run(checks, whole=True)
    low, high = boundary(skews, decisions)
    again = missed(skews, checks)
    offset, width, more_skews, more_decisions = refine(run, low, high, extra=checks[again])
    if np.any(again):
        if more_skews.size < np.count_nonzero(again):
            raise measure.MeasureError("the search ended before the missed checks ran again")
        skews, decisions = skews.copy(), decisions.copy()
        skews[again] = more_skews[:np.count_nonzero(again)]
        decisions[again] = more_decisions[:np.count_nonzero(again)]
    if np.any(missed(skews, checks)):
        raise measure.MeasureError(f"check skews {np.round(skews * 1e12, 2)} ps miss their targets")
    return offset, width, skews, decisions, run


def nominal_offset(directory):
    """The arbiter's offset in seconds at the current corner: the divided edge's skew
    from the reference edge at vdd/2 on the pins at which it decides each way."""
    run = Runner(directory, "arbiter")
    skews, decisions = run(EXPECTED)
    # outside the expected bracket, or a poor latency guess, so start again from coarse skews
    for _ in range(2):
        if decisions.any() and not decisions.all():
            break
        skews, decisions = run(COARSE_SKEWS)
    low, high = boundary(skews, decisions)
    offset, _, _, _ = refine(run, low, high)
    return offset


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--divided", choices=sorted(DIV_PATHS), default="top",
                        help="the divided clock's path to the pin")
    path = parser.parse_args().divided
    corner = sim.corner()
    directory = sim.workdir()
    trip_ref, trip_div = trip_points(directory)
    offset, width, skews, decisions, run = search(directory, path=path)
    ref_charge, div_charge = run.charges
    ref_ff = float(np.mean(ref_charge)) / corner["vdd"] * 1e15
    div_ff = float(np.mean(div_charge)) / corner["vdd"] * 1e15
    ref_rise, div_rise = (float(np.mean(rises)) for rises in run.rises)
    print(f"source of the figures below: schematic (transistors), corner {corner['name']}; "
          f"arbiter on the phase detector's pins, the reference edge as in the top, the divided "
          f"edge {'as in the top' if path == 'top' else 'through two more kit inverters'}")
    print(f"offset_ps = {offset * 1e12:.4g}")
    print(f"offset_abs_ps = {abs(offset) * 1e12:.4g}")
    print(f"offset_bracket_ps = {width * 1e12:.3g}")
    print(f"trip_mv = {measure.worst([trip_ref, trip_div]) * 1e3:.4g}")
    print(f"trip_ref_mv = {trip_ref * 1e3:.4g}")
    print(f"trip_div_mv = {trip_div * 1e3:.4g}")
    print(f"wrong_decisions = {wrong_decisions(skews, decisions)}")
    print(f"input_ff = {max(ref_ff, div_ff):.3g}")
    print(f"input_ref_ff = {ref_ff:.3g}")
    print(f"input_div_ff = {div_ff:.3g}")
    print(f"input_difference_ff = {ref_ff - div_ff:.3g}")
    print(f"rise_ref_ps = {ref_rise * 1e12:.3g}")
    print(f"rise_div_ps = {div_rise * 1e12:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
