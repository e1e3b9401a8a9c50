"""Static phase offset bench: phase detector and pump into a forced vctrl, edges shaped as in the top."""
import concurrent.futures
import sys
import threading

import numpy as np

import spur
from benchlib import measure, sim

PERIOD = 8e-9
EDGE = 100e-12
SOURCE_OHMS = 50
STEP = 5e-12
CONTROL_POINTS = (0.4, 0.55, 0.7, 0.85, 1.0, 1.15, 1.3)
# the points' searches run in two chains, each point starting from its neighbour's result
CHAINS = ((0.85, 0.7, 0.55, 0.4), (1.0, 1.15, 1.3))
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
LATENCY_GUESS = 190e-12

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

* divided clock from the last tspc stage, clocked at 250 MHz through a kit inverter
vclk sclk 0 pulse({{vdd}} 0 {clk_delay:g} {edge:g} {edge:g} {clk_width:g} {clk_period:g})
rclk sclk iclk {ohms}
xiclk iclk 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
vrst srst 0 pwl(0 {{vdd}} {rst_fall:g} {{vdd}} {rst_low:g} 0)
rrst srst rst {ohms}
xtspc clk rst div_clk vdd 0 div2_tspc
cw_div div_clk 0 14f

* clr falls with the reference
vclr sclr 0 pwl(0 {{vdd}} {clr_fall:g} {{vdd}} {clr_low:g} 0)
rclr sclr clr {ohms}

xpfd ref_clk div_clk clr up upb dn dnb win vdd 0 pfd
cw_up up 0 4f
cw_dn dn 0 4f
xpump up upb dn dnb hold tie pumped pumped tref_pump vdd 0 pump

* forced vctrl through an ammeter, positive out of the pump
vamm pumped forced 0
vforce forced 0 {vctrl}

* KLU: the same phase error and charge to 0.1 fs and 0.1 aC as the default solver
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g} 0 {step:g}
wrdata {name}.txt v(ref_clk) v(div_clk) i(vamm)
.endc
.end
"""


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


def offset_run(name, vctrl, skew, directory):
    """Measured phase error and net charge a cycle with the divided clock's source moved by skew."""
    clk_period = PERIOD / 2
    # rst falls in a clock high phase, so the divided clock first rises on the next clock edge, at FIRST
    clk_delay = FIRST - clk_period - EDGE / 2 + skew
    if clk_delay <= EDGE:
        raise measure.MeasureError(f"{name}: divided clock skew {skew * 1e12:.4g} ps is out of reach")
    start = FIRST + (WARMUP - 0.5) * PERIOD
    stop = start + MEASURED * PERIOD
    deck = DECK.format(preamble=sim.preamble(), ref_delay=REF_FALL - EDGE / 2, edge=EDGE,
                       ref_width=PERIOD / 2 - EDGE, period=PERIOD, ohms=SOURCE_OHMS,
                       clk_delay=clk_delay, clk_width=clk_period / 2 - EDGE, clk_period=clk_period,
                       rst_fall=clk_delay + clk_period / 4, rst_low=clk_delay + clk_period / 4 + EDGE,
                       clr_fall=REF_FALL - EDGE / 2, clr_low=REF_FALL + EDGE / 2, vctrl=vctrl,
                       step=STEP, stop=stop + STEP, name=name)
    with SLOTS:
        sim.run(deck, name, directory)
    vectors = sim.read_vectors(directory / f"{name}.txt")
    level = sim.corner()["vdd"] / 2
    errors = phase_errors(vectors["time"], vectors["v(ref_clk)"], vectors["v(div_clk)"], level,
                          start, stop)
    if np.ptp(errors) > STEADY:
        raise measure.MeasureError(f"{name}: phase error moves by {np.ptp(errors) * 1e12:.3g} ps")
    charge = spur.charge_per_cycle(vectors["time"], vectors["i(vamm)"], PERIOD, start, MEASURED)
    return float(np.mean(errors)), charge


def point_offset(vctrl, slope, directory, guess=0.0, latency=LATENCY_GUESS):
    """Static phase offset at one forced vctrl, the residual charge there and the divided
    clock's latency; the search starts at guess, with the latency given."""
    runs = []
    latency = [latency]

    def run(target):
        skew = target - latency[0]
        error, charge = offset_run(f"v{control_label(vctrl)}_{len(runs)}", vctrl, skew, directory)
        latency[0] = error - skew
        runs.append((error, charge))
        return error, charge

    error, charge = find_offset(run, slope, guess)
    return error, charge, latency[0]


def chain_offsets(points, slopes, directory):
    """point_offset at each point in turn, each search starting from the offset and latency
    that the one before found; {point: (offset, residual charge)}."""
    found = {}
    guess, latency = 0.0, LATENCY_GUESS
    for point in points:
        error, charge, latency = point_offset(point, slopes[point], directory, guess, latency)
        found[point] = (error, charge)
        guess = error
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
    vctrl, up, percent = mismatch_sweep(directory)

    # two chains outward from mid control, neighbouring offsets being close
    slopes = {point: float(np.interp(point, vctrl, up)) for point in CONTROL_POINTS}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CHAINS)) as pool:
        jobs = [pool.submit(chain_offsets, chain, slopes, directory) for chain in CHAINS]
        results = {}
        for job in jobs:
            results.update(job.result())
    if sorted(results) != sorted(CONTROL_POINTS):
        raise measure.MeasureError(f"the chains found {sorted(results)}, not every control point")

    offsets = np.array([results[point][0] for point in CONTROL_POINTS])
    residuals = np.array([results[point][1] for point in CONTROL_POINTS])
    worst = measure.worst(offsets)
    print(f"source of the figures below: schematic (transistors), corner {corner['name']}; "
          f"pump and phase detector into a forced vctrl")
    for point, offset in zip(CONTROL_POINTS, offsets):
        print(f"offset_ps_{control_label(point)} = {offset * 1e12:.4g}")
    print(f"offset_worst_ps = {worst * 1e12:.4g}")
    print(f"offset_abs_max_ps = {abs(worst) * 1e12:.4g}")
    print(f"residual_worst_fc = {measure.worst(residuals) * 1e15:.3g}")
    print(f"icp_ua = {np.interp(spur.VCTRL, vctrl, up) * 1e6:.4g}")
    print(f"mismatch_min_pct = {percent.min():.3g}")
    print(f"mismatch_max_pct = {percent.max():.3g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
