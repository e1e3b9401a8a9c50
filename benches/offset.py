"""Static phase offset bench: phase detector and pump into a forced vctrl, edges shaped as in the top."""
import atexit
import concurrent.futures
import pathlib
import sys
import threading

import numpy as np

import spur
import arbiter
from benchlib import measure, sim, trimcode

PERIOD = 8e-9
EDGE = 100e-12
SOURCE_OHMS = 50
STEP = 5e-12
CONTROL_POINTS = (0.4, 0.7, 1.0, 1.3)
# the points' searches run in two chains, each point starting from its neighbour's result
CHAINS = ((0.7, 0.4), (1.0, 1.3))
PROCESSES = 2
SLOTS = threading.Semaphore(PROCESSES)

# the reference starts high and falls with clr, so the first compared edges come early
REF_FALL = 1e-9
FIRST = REF_FALL + PERIOD / 2
# one compared edge settles the detector; against two, and with the search's early end,
# no offset point moved by more than 0.07 ps at tt, slow or fast
WARMUP = 1
MEASURED = 2

# divided clock's delay from its source edge less the reference's, until the first run measures it
LATENCY_GUESS = 120e-12

# the trim: a step of about 1 ps guides the first search at a code; a measured step
# outside these limits fails
STEP_GUESS = 1e-12
STEP_LIMITS = (0.3e-12, 3e-12)
TRIM_SEARCHES = 3

# secant search: runs before the final one, and what the final one must show
ITERATIONS = 3
TOLERANCE = 0.1e-15
MIN_STEP = 1e-12
# a run after the first whose charge is already this small ends the search; 0.02 fC is
# under 0.1 ps at the pump's current
SETTLED_CHARGE = 0.02e-15
STEADY = 1e-12

DECK = """offset bench
{preamble}

vdd vdd 0 {{vdd}}
vhold hold 0 0
vtie tie 0 0

* reference from its pin, with the top's wire
vref sref 0 pulse({{vdd}} 0 {ref_delay:g} {edge:g} {edge:g} {ref_width:g} {period:g})
rref sref ref_clk {ohms}
cw_ref ref_clk 0 24f

* divided clock from the top's retime flip-flop, its 125 MHz count as data; the clock
* through a kit inverter runs at 250 MHz, not the top's 1 GHz, because only the edge
* that the count lets through reaches the pin, and its shape is the output stage's
vclk sclk 0 pulse({{vdd}} 0 {clk_delay:g} {edge:g} {edge:g} {clk_width:g} {clk_period:g})
rclk sclk iclk {ohms}
xiclk iclk 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
vcount scount 0 pulse(0 {{vdd}} {count_rise:g} {edge:g} {edge:g} {count_width:g} {period:g})
rcount scount count {ohms}
xretime clk count 0 div_clk vdd 0 dff_tspc
cw_div div_clk 0 14f

* the trim's arbiter on the phase detector's pins
xarbiter ref_clk div_clk late vdd 0 arbiter
cw_late late 0 2f

* clr falls with the reference
vclr sclr 0 pwl(0 {{vdd}} {clr_fall:g} {{vdd}} {clr_low:g} 0)
rclr sclr clr {ohms}

xpfd ref_clk div_clk clr hold up upb dn dnb win pump_hold vdd 0 pfd_hold
cw_up up 0 4f
cw_dn dn 0 4f
cw_pump_hold pump_hold 0 4f
xpump up upb dn dnb pump_hold tie pumped pumped tref_pump vdd 0 pump

* offset trim at a fixed code, into the pump's side of the ammeter through its own
{trim}
vtrimamm trimmed pumped 0

* forced vctrl through an ammeter, positive out of the pump
vamm pumped forced 0
vforce forced 0 {vctrl}

* KLU: the same phase error and charge to 0.1 fs and 0.1 aC as the default solver
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.end
"""
ANALYSIS = ("tran {step:g} {stop:g} 0 {step:g}", "wrdata {name}.txt v(ref_clk) v(div_clk) v(late) i(vamm) i(vtrimamm)")

# each thread keeps the deck loaded in its own ngspice for every later run in the same
# folder, and alters the sources that a run changes; every run's waves are the same to
# the last digit as from a deck of its own
SESSIONS = {}
SESSIONS_LOCK = threading.Lock()


def phase_errors(t, ref, div, level, start, stop, period=PERIOD):
    """Divided rising edge minus reference rising edge, for each reference edge in [start, stop)."""
    ref_edges = measure.crossings(t, ref, level)
    div_edges = measure.crossings(t, div, level)
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges < stop)]
    if ref_edges.size == 0:
        raise measure.MeasureError("no reference edge in the window")
    errors = measure.edge_offsets(ref_edges, div_edges, period / 4)
    if errors.size != ref_edges.size:
        raise measure.MeasureError("a reference edge has no divided edge within a quarter period")
    return errors


def secant_root(points):
    """Zero of the line through the last two (phase error, charge) points, and its slope."""
    if len(points) < 2:
        raise measure.MeasureError("the secant needs two points")
    (error_a, charge_a), (error_b, charge_b) = points[-2:]
    values = np.array([error_a, charge_a, error_b, charge_b], float)
    if not np.all(np.isfinite(values)) or error_a == error_b:
        raise measure.MeasureError("secant points are not finite or not distinct")
    slope = (charge_b - charge_a) / (error_b - error_a)
    if slope <= 0:
        raise measure.MeasureError("net charge does not rise with phase error")
    return error_b - charge_b / slope, slope


def find_offset(run, slope, guess=0.0, iterations=ITERATIONS, tolerance=TOLERANCE, settled=SETTLED_CHARGE):
    """Phase error at which run's net charge a cycle is zero, and the residual charge there.

    run(target) simulates near a target phase error and returns the measured phase
    error and charge a cycle. slope (C/s) is the expected gain, about the up current,
    and sets the first step; later steps take the secant of the last two runs. A run
    within settled of zero charge ends the search early."""
    if not np.isfinite(slope) or slope <= 0 or iterations < 1:
        raise measure.MeasureError("the search needs a positive slope and one iteration")
    points = [run(guess)]
    target = points[0][0] - points[0][1] / slope
    for _ in range(iterations - 1):
        points.append(run(target))
        # too short a step leaves the slope to noise, so keep the last one
        if abs(points[-1][0] - points[-2][0]) >= MIN_STEP:
            target, measured = secant_root(points)
            if not 0.25 * slope < measured < 4 * slope:
                raise measure.MeasureError(f"charge slope {measured * 1e3:.3g} fC/ps is not near "
                                           f"the up current {slope * 1e3:.3g} fC/ps")
        else:
            target = points[-1][0] - points[-1][1] / slope
        if np.isfinite(points[-1][1]) and abs(points[-1][1]) <= settled:
            return points[-1]
    error, charge = run(target)
    if not np.isfinite(charge) or abs(charge) > tolerance:
        raise measure.MeasureError(f"search did not converge: {charge * 1e15:.3g} fC a cycle "
                                   f"left at {error * 1e12:.4g} ps")
    return error, charge


def control_label(vctrl):
    return f"{vctrl:.2f}".replace(".", "p")


def offset_run(name, vctrl, skew, directory, code=0):
    """Measured phase error and net charge a cycle with the divided clock's source moved
    by skew and the trim at code."""
    return decided_run(name, vctrl, skew, directory, code)[:2]


def decided_run(name, vctrl, skew, directory, code=0):
    """offset_run's phase error and charge, the arbiter's last decision (1 late) and the
    trim's mean current into vctrl."""
    clk_period = PERIOD / 2
    # the count rises between two clock edges, so the divided clock first rises on the
    # second clock edge, at FIRST
    clk_delay = FIRST - clk_period - EDGE / 2 + skew
    if clk_delay <= EDGE:
        raise measure.MeasureError(f"{name}: divided clock skew {skew * 1e12:.4g} ps is out of reach")
    start = FIRST + (WARMUP - 0.5) * PERIOD
    stop = start + MEASURED * PERIOD
    values = dict(ref_delay=REF_FALL - EDGE / 2, edge=EDGE, ref_width=PERIOD / 2 - EDGE, period=PERIOD,
                  ohms=SOURCE_OHMS, clk_delay=clk_delay, clk_width=clk_period / 2 - EDGE, clk_period=clk_period,
                  count_rise=clk_delay + 0.5 * clk_period, count_width=PERIOD / 2 - EDGE,
                  clr_fall=REF_FALL - EDGE / 2, clr_low=REF_FALL + EDGE / 2, vctrl=vctrl, step=STEP,
                  stop=stop + STEP, name=name)
    session = session_for(directory, values, code)
    commands = [line.format(**values) for line in ANALYSIS]
    if session.process is not None:
        commands = altered(values, code, sim.env("SIGNOFF_VDD")) + commands
    (pathlib.Path(directory) / f"{name}.txt").unlink(missing_ok=True)
    with SLOTS:
        sim.analyse(session, commands)
    vectors = sim.read_vectors(directory / f"{name}.txt")
    level = sim.corner()["vdd"] / 2
    errors = phase_errors(vectors["time"], vectors["v(ref_clk)"], vectors["v(div_clk)"], level,
                          start, stop)
    if np.ptp(errors) > STEADY:
        raise measure.MeasureError(f"{name}: phase error moves by {np.ptp(errors) * 1e12:.3g} ps")
    charge = spur.charge_per_cycle(vectors["time"], vectors["i(vamm)"], PERIOD, start, MEASURED)
    late = decision(vectors["time"], vectors["v(late)"], level, stop - PERIOD / 2)
    current = spur.charge_per_cycle(vectors["time"], vectors["i(vtrimamm)"], PERIOD, start, MEASURED) / PERIOD
    return float(np.mean(errors)), charge, late, current


def session_for(directory, values, code):
    """This thread's session for the folder, whose deck holds the first run's values."""
    key = (threading.get_ident(), str(pathlib.Path(directory).resolve()))
    with SESSIONS_LOCK:
        if key not in SESSIONS:
            deck = DECK.format(preamble=sim.preamble(), **values,
                               trim=trimcode.instance("trimmed", "tref_pump", code, hold="pump_hold"))
            SESSIONS[key] = sim.Session(deck, f"offset_{len(SESSIONS)}", directory)
        return SESSIONS[key]


def altered(values, code, vdd):
    """ngspice commands that give the deck's sources a run's values, formatted as the
    deck formats them; vdd as the corner gives it."""
    sign, magnitude = trimcode.bits(code)
    pins = ["sign"] + [f"m{bit}" for bit in range(trimcode.BITS)]
    return [
        f"alter @vclk[pulse] = [ {vdd} 0 {values['clk_delay']:g} {values['edge']:g} {values['edge']:g} "
        f"{values['clk_width']:g} {values['clk_period']:g} ]",
        f"alter @vcount[pulse] = [ 0 {vdd} {values['count_rise']:g} {values['edge']:g} {values['edge']:g} "
        f"{values['count_width']:g} {values['period']:g} ]",
        f"alter vforce dc = {values['vctrl']}",
    ] + [f"alter vtrim_{pin} dc = {vdd if level else 0}" for pin, level in zip(pins, [sign] + magnitude)]


def close_sessions():
    with SESSIONS_LOCK:
        sessions = list(SESSIONS.values())
        SESSIONS.clear()
    for session in sessions:
        session.close()


atexit.register(close_sessions)


def decision(t, late, level, at):
    """The arbiter's output at a time, as 1 (late) or 0; a level near the threshold fails."""
    t = np.asarray(t, float)
    late = np.asarray(late, float)
    if t.size < 2 or t.size != late.size or not t[0] <= at <= t[-1]:
        raise measure.MeasureError("the arbiter's output does not cover the decision time")
    value = float(np.interp(at, t, late))
    if abs(value - level) < 0.8 * level:
        raise measure.MeasureError(f"the arbiter's output is {value:.3g} V, neither high nor low")
    return int(value > level)


def point_offset(vctrl, slope, directory, guess=0.0, latency=LATENCY_GUESS, code=0):
    """Static phase offset at one forced vctrl with the trim at code, the residual charge
    there, the divided clock's latency, and the arbiter's decision and the trim's current
    in the last run; the search starts at guess, with the latency given."""
    runs = []
    latency = [latency]
    decisions = []
    currents = []

    def run(target):
        skew = target - latency[0]
        tag = "" if code == 0 else "_trim" + f"{code:+d}".replace("+", "p").replace("-", "m")
        error, charge, late, current = decided_run(f"v{control_label(vctrl)}{tag}_{len(runs)}", vctrl,
                                                   skew, directory, code)
        latency[0] = error - skew
        runs.append((error, charge))
        decisions.append(late)
        currents.append(current)
        return error, charge

    error, charge = find_offset(run, slope, guess)
    return error, charge, latency[0], decisions[-1], currents[-1]


def settled_codes(untrimmed, arbiter_offset, step):
    """The two codes that a settled trim steps between: the arbiter reads late at the
    first (offset above its own) and early at the next, for an offset falling by step a code."""
    if not step > 0:
        raise measure.MeasureError("the trim's step must be positive")
    code = int(np.floor((untrimmed - arbiter_offset) / step))
    code = min(max(code, -trimcode.LARGEST), trimcode.LARGEST - 1)
    return code, code + 1


def trimmed_offset(vctrl, slope, directory, code, guess, latency, arbiter_offset, known=None):
    """Offsets at the two codes that the settled trim steps between, the untrimmed
    offset, the trim's step, the latency and whether the arbiter in the deck decided as
    its offset says.

    Each search holds the trim at one code. The step comes from the two searched codes
    nearest the last, or from the last search's trim current against slope (the up
    current, in C/s) while there is one search only; the next code is counted from the
    last searched offset. The settled pair is taken when the last searched code is one
    of it, the other's offset a step away. known gives offsets already searched, by code;
    the untrimmed offset is code 0's when searched, else the last search's plus the
    phase of its trim current."""
    offsets = dict(known or {})
    for _ in range(TRIM_SEARCHES):
        error, _, latency, late, current = point_offset(vctrl, slope, directory, guess, latency, code)
        offsets[code] = error
        others = sorted((abs(other - code), other) for other in offsets if other != code)
        if others:
            other = others[0][1]
            step = (offsets[other] - error) / (code - other)
        else:
            step = current * PERIOD / (slope * code)
        if not STEP_LIMITS[0] < step < STEP_LIMITS[1]:
            raise measure.MeasureError(f"trim step {step * 1e12:.3g} ps at {vctrl} V is out of reach")
        untrimmed = offsets[0] if 0 in offsets else error + current * PERIOD / slope
        low = code + int(np.floor((error - arbiter_offset) / step))
        low = min(max(low, -trimcode.LARGEST), trimcode.LARGEST - 1)
        if low in (code, code - 1):
            pair = (low, low + 1)
            found = tuple(offsets.get(c, error - (c - code) * step) for c in pair)
            agrees = late == int(error > arbiter_offset)
            return pair, found, untrimmed, step, latency, agrees
        guess = error - (low - code) * step
        code = low
    raise measure.MeasureError(f"the trim's settled codes at {vctrl} V moved on every search")


def chain_trimmed(points, slopes, directory, arbiter_offset):
    """trimmed_offset at each point in turn. The chain's first point is also searched
    without the trim, to place its first code; every later point starts from the codes,
    step and latency that the one before found. {point: (untrimmed, codes, trimmed
    offsets, step, arbiter agrees)}."""
    found = {}
    latency = LATENCY_GUESS
    step = STEP_GUESS
    untrimmed = None
    for point in points:
        known = None
        if untrimmed is None:
            untrimmed, _, latency, _, _ = point_offset(point, slopes[point], directory, 0.0, latency)
            known = {0: untrimmed}
        code = settled_codes(untrimmed, arbiter_offset, step)[0]
        if code == 0:
            code = 1
        guess = untrimmed - code * step
        codes, offsets, untrimmed, step, latency, agrees = trimmed_offset(
            point, slopes[point], directory, code, guess, latency, arbiter_offset, known)
        found[point] = (untrimmed, codes, offsets, step, agrees)
    return found


def mismatch_sweep(directory):
    """Control voltages, up current and up/dn mismatch (%) over the control range."""
    deck = spur.MISMATCH_DECK.format(preamble=sim.preamble(), vctrl=spur.VCTRL, low=0.3, high=1.4)
    sim.run(deck, "mismatch", directory)
    dc = sim.read_vectors(directory / "mismatch.txt")
    sweep = [name for name in dc if name not in ("i(valone)", "i(vboth)")]
    if len(sweep) != 1:
        raise measure.MeasureError(f"mismatch sweep vectors: {sorted(dc)}")
    return spur.mismatch(dc[sweep[0]], dc["i(valone)"], dc["i(vboth)"],
                         min(CONTROL_POINTS), max(CONTROL_POINTS))


def main():
    corner = sim.corner()
    directory = sim.workdir()
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        arbiter_job = pool.submit(arbiter.nominal_offset, directory / "arbiter")
        vctrl, up, percent = mismatch_sweep(directory)
        arbiter_offset = arbiter_job.result()

    # two chains outward from mid control, neighbouring offsets being close
    slopes = {point: float(np.interp(point, vctrl, up)) for point in CONTROL_POINTS}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CHAINS)) as pool:
        jobs = [pool.submit(chain_trimmed, chain, slopes, directory, arbiter_offset) for chain in CHAINS]
        results = {}
        for job in jobs:
            results.update(job.result())
    if sorted(results) != sorted(CONTROL_POINTS):
        raise measure.MeasureError(f"the chains found {sorted(results)}, not every control point")

    untrimmed = np.array([results[point][0] for point in CONTROL_POINTS])
    # a settled trim steps between its two codes, so each point counts the worse
    trimmed = np.array([measure.worst(results[point][2]) for point in CONTROL_POINTS])
    steps = np.array([results[point][3] for point in CONTROL_POINTS])
    disagreements = sum(not results[point][4] for point in CONTROL_POINTS)
    worst = measure.worst(trimmed)
    worst_untrimmed = measure.worst(untrimmed)
    print(f"source of the figures below: schematic (transistors), corner {corner['name']}; "
          f"phase detector with the top's divided edge, arbiter, pump and trim into a forced vctrl; "
          f"each untrimmed offset is the trimmed search's plus the phase of the trim's measured current "
          f"at the up current")
    print(f"arbiter_offset_ps = {arbiter_offset * 1e12:.4g}")
    for point in CONTROL_POINTS:
        label = control_label(point)
        print(f"untrimmed_ps_{label} = {results[point][0] * 1e12:.4g}")
        print(f"trim_code_{label} = {results[point][1][0]}")
        print(f"trimmed_ps_{label} = {measure.worst(results[point][2]) * 1e12:.4g}")
    print(f"untrimmed_worst_ps = {worst_untrimmed * 1e12:.4g}")
    print(f"untrimmed_abs_max_ps = {abs(worst_untrimmed) * 1e12:.4g}")
    print(f"offset_worst_ps = {worst * 1e12:.4g}")
    print(f"offset_abs_max_ps = {abs(worst) * 1e12:.4g}")
    print(f"trim_step_min_ps = {steps.min() * 1e12:.4g}")
    print(f"trim_step_max_ps = {steps.max() * 1e12:.4g}")
    print(f"arbiter_disagreements = {disagreements}")
    print(f"icp_ua = {np.interp(spur.VCTRL, vctrl, up) * 1e6:.4g}")
    print(f"mismatch_min_pct = {percent.min():.3g}")
    print(f"mismatch_max_pct = {percent.max():.3g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
