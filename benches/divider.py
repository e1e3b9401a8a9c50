"""Feedback divider chain: pre-amplifier, release, two CML and three TSPC divide-by-2 stages and
the retiming flip-flop."""
import concurrent.futures
import sys

import numpy as np

from benchlib import measure, sim

RATIO = 32
NOMINAL_GHZ = 4.0
SWEEP_GHZ = (3.0, 3.5, 4.0, 4.6, 5.0, 5.5, 6.5)

# tank drive: 1.0 V peak-to-peak differential, the low end of the tank's swing
TANK_CM = 0.9
TANK_AMPLITUDE = 0.25
TANK_RESISTANCE = 100

# the CML stages start from a balanced operating point and need a few ns to pull in; the
# free-running chain's first edge after it may come up to a period later
WARMUP = 8e-9

# steps a period: the nominal run gives the currents, loads and rise time; the others only
# count input cycles, to a quarter cycle
FINE_POINTS = 50
RATIO_POINTS = 20
LANDING_POINTS = 40

# landing: a reference edge at each release and div_rst from a kit flip-flop on it, as the
# logic drives it. The releases step 11.25 ns plus 1/16 of a 4 GHz period, so they fall at
# sixteen phases of the 4 GHz retime and in every quarter of the 1 GHz stage
T_REF = 8e-9
REF_EDGE = 100e-12
LANDING_RELEASES = 16
LANDING_FIRST = 30e-9
LANDING_STEP = 11.25e-9 + 1 / (16 * NOMINAL_GHZ * 1e9)
LANDING_ARM = 1e-9
WARM_EDGES = 3
LANDING_WINDOW = 1.5e-9
LANDING_AFTER = T_REF + 1.5e-9
# the one fixed offset, the same at every corner: the chain's start states and its wiring
# put the first compared edge on the reference edge, so none is taken off
LANDING_OFFSET = 0.0


def input_cycles_per_period(t, div, vdd, f_in, start):
    """Input cycles in each div_clk period after the first edge past start."""
    edges = measure.crossings(t, div, vdd / 2, "rise")
    edges = edges[edges > start]
    return np.diff(edges[1:]) * f_in


def divides(cycles, ratio=RATIO, minimum=3, tolerance=0.25):
    """True when there are enough periods and every one is ratio input cycles."""
    cycles = np.asarray(cycles, float)
    return cycles.size >= minimum and bool(np.all(np.abs(cycles - ratio) < tolerance))


def landing_releases(count=LANDING_RELEASES):
    return [LANDING_FIRST + k * LANDING_STEP for k in range(count)]


def landing_error(t, ref, div, release, vdd, period=T_REF, offset=LANDING_OFFSET):
    """First compared divided edge less the reference edge that it is compared with and
    the fixed offset. The phase detector's clear lifts on the falling reference edge after
    the release edge, so the first compared divided edge is the first rise after it, and
    its reference edge the next rise, one period after the release edge."""
    rises = measure.crossings(t, ref, vdd / 2, "rise")
    near = rises[np.abs(rises - release) < period / 4]
    if near.size != 1:
        raise measure.MeasureError(f"no single reference edge at the release, {release * 1e9:.3f} ns")
    falls = measure.crossings(t, ref, vdd / 2, "fall")
    falls = falls[falls > near[0]]
    if falls.size == 0 or falls[0] > near[0] + period:
        raise measure.MeasureError(f"no falling reference edge after the release at {release * 1e9:.3f} ns")
    edges = measure.crossings(t, div, vdd / 2, "rise")
    edges = edges[edges > falls[0]]
    if edges.size == 0:
        raise measure.MeasureError(f"no divided edge after the release at {release * 1e9:.3f} ns")
    error = edges[0] - (near[0] + period) - offset
    if abs(error) >= period / 2:
        raise measure.MeasureError(f"the divided edge lands {error * 1e9:.3f} ns from its reference edge")
    return float(error)


def landing_summary(errors):
    """Worst absolute error, least and greatest error, and spread."""
    errors = np.asarray(errors, float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("the landing needs two or more finite errors")
    return float(np.max(np.abs(errors))), float(errors.min()), float(errors.max()), float(np.ptp(errors))


def frequency_limits(passed, nominal=NOMINAL_GHZ):
    """Lowest and highest input frequencies of the passing run that holds nominal."""
    points = sorted(passed)
    if nominal not in passed:
        raise measure.MeasureError(f"{nominal} GHz was not simulated")
    if not passed[nominal]:
        return 0.0, 0.0
    index = points.index(nominal)
    low = high = index
    while low > 0 and passed[points[low - 1]]:
        low -= 1
    while high < len(points) - 1 and passed[points[high + 1]]:
        high += 1
    return points[low], points[high]


def phasor(t, x, frequency, start, cycles):
    """Complex amplitude of the fundamental of x over whole cycles from start."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    stop = start + cycles / frequency
    if cycles < 1 or not t[0] <= start < stop <= t[-1]:
        raise measure.MeasureError(f"{cycles} cycles from {start:g} s do not fit the run")
    grid = np.linspace(start, stop, int(cycles * 200), endpoint=False)
    values = np.interp(grid, t, x)
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * grid))


def input_capacitance(t, current, node, frequency, start, cycles):
    """Capacitance that draws current into node, at frequency."""
    voltage = phasor(t, node, frequency, start, cycles)
    current = phasor(t, current, frequency, start, cycles)
    if abs(voltage) == 0:
        raise measure.MeasureError("no signal at the node")
    return (current / voltage).imag / (2 * np.pi * frequency)


def rise_times(t, v, vdd):
    """10 to 90% rise time of each whole rising edge."""
    lows = measure.crossings(t, v, 0.1 * vdd, "rise")
    highs = measure.crossings(t, v, 0.9 * vdd, "rise")
    times = []
    for low in lows:
        later = highs[highs > low]
        if later.size and (lows[lows > low].size == 0 or later[0] < lows[lows > low][0]):
            times.append(later[0] - low)
    if not times:
        raise measure.MeasureError("no whole rising edge")
    return np.array(times)


def mean_current(t, current, start, stop):
    """Average of current over start to stop."""
    t = np.asarray(t, float)
    current = np.asarray(current, float)
    if not t[0] <= start < stop <= t[-1]:
        raise measure.MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside],
                             [np.interp(stop, t, current)]))
    return np.trapezoid(values, times) / (stop - start)


def supplies(vdd):
    return "\n".join(f"v{name} vdd_{name} 0 {vdd}" for name in ("pre", "cml1", "cml2", "cmos", "load", "q", "bias"))


def tanks(f_in):
    """I and Q tank drives through the tanks' real part, Q a quarter cycle late."""
    lines = []
    for side, delay in (("", 0.0), ("q", 0.25 / f_in)):
        for sign, polarity in (("p", 1), ("n", -1)):
            lines.append(f"vt{side}{sign} tank_{side}{sign}_ideal 0 "
                         f"sin({TANK_CM} {polarity * TANK_AMPLITUDE} {f_in:.6g} {delay:.6g} 0 0)")
            lines.append(f"rt{side}{sign} tank_{side}{sign}_ideal tank_{side}{sign} {TANK_RESISTANCE}")
    return "\n".join(lines)


# the top's release and divide by 32 between its pre-amplifiers and its loads, one supply
# a block group
CHAIN = """* nb_div from one bias diode
ibias vdd_bias nbias 50u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ven en 0 {vdd}

* pre-amplifiers; the q one clocks the release
xpre tank_p tank_n pre_p pre_n en nbias vdd_pre 0 preamp
xpre_q tank_qp tank_qn pre_q_p pre_q_n en nbias vdd_q 0 preamp

* release and divide by 32, as in the top
xrelease ref_clk div_rst pre_q_n pre_q_p rst_p rst_n hold en nbias vdd_q vdd_cmos 0 div_release
xcml1 pre_p pre_n rst_p rst_n half_p half_n en nbias vdd_cml1 0 div2_cml_rst
xcml2 half_n half_p rst_p rst_n quarter_p quarter_n en nbias vdd_cml2 0 div2_cml_srst
xconv quarter_p quarter_n clk_1g en nbias vdd_cmos 0 cml2cmos_dc
xtspc1 clk_1g hold clk_500m vdd_cmos 0 div2_tspc
xtspc2 clk_500m hold div4_clk vdd_cmos 0 div2_tspc_set
xtspc3 div4_clk hold div_count vdd_cmos 0 div2_tspc_set
xretime clk_1g div_count hold div_clk vdd_cmos 0 dff_tspc

* kit flip-flop clock pins on div_clk (phase detector) and div4_clk (band counter)
xload div_clk vdd_load vdd_load 0 0 vdd_load vdd_load load_q sky130_fd_sc_hd__dfrtp_1
xload4 div4_clk vdd_load vdd_load 0 0 vdd_load vdd_load load4_q sky130_fd_sc_hd__dfrtp_1

* wire estimates: about 50 um of minimum metal between blocks at 0.1 fF/um, and the top's
* divided clock and reference lines
cw1 pre_p 0 5f
cw2 pre_n 0 5f
cw3 half_p 0 5f
cw4 half_n 0 5f
cw5 quarter_p 0 5f
cw6 quarter_n 0 5f
cw7 clk_1g 0 5f
cw8 clk_500m 0 5f
cw9 div4_clk 0 5f
cw10 pre_q_p 0 5f
cw11 pre_q_n 0 5f
cw12 div_rst 0 10f
cw_div div_clk 0 14f
cw_ref ref_clk 0 24f
"""


def deck(name, vdd, f_in, stop, points):
    """The chain running from its balanced operating point, div_rst and the reference low,
    with at most 1/points of an input period a step."""
    step = 1.0 / (points * f_in)
    return f"""{name}
{sim.preamble()}

{supplies(vdd)}
{tanks(f_in)}

* div_rst and the reference low through driver-like source resistances. A chain held in
* reset at the operating point would start with its clock couplings charged off centre,
* which moves its delay for tens of ns
vrst rst_src 0 0
rrst rst_src div_rst 200
vref ref_src 0 0
rref ref_src ref_clk 50

{CHAIN.format(vdd=vdd)}
.options method=trap reltol=1e-4 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata {name}.txt v(div_clk) v(div4_clk) i(vpre) i(vcml1) i(vcml2) i(vcmos) i(vq) i(vtp) v(tank_p) i(vtqp) v(tank_qp)
.endc
.end
"""


def pwl(points):
    return " ".join(f"{at:.6e} {volts:.4g}" for at, volts in points)


def release_waves(releases, vdd, warm=WARM_EDGES, edge=REF_EDGE, lead=LANDING_ARM, window=LANDING_WINDOW):
    """Reference and the release flip-flop's arming input, as PWL points, for releases on
    reference edges; the warm-up edges before the first let the chain run while each is
    high and wait in its hold between, as in operation, while the clock couplings settle."""
    reference, arm = [(0.0, 0.0)], [(0.0, 0.0)]
    for rise in [releases[0] - k * T_REF for k in range(warm, 0, -1)] + list(releases):
        reference += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                      (rise + T_REF / 2 - edge / 2, vdd), (rise + T_REF / 2 + edge / 2, 0.0)]
    for release in releases:
        cleared = release + T_REF + window
        arm += [(release - lead, 0.0), (release - lead + edge, vdd), (cleared, vdd), (cleared + edge, 0.0)]
    return reference, arm


def landing_deck(name, vdd, releases):
    f_in = NOMINAL_GHZ * 1e9
    reference, arm = release_waves(releases, vdd)
    stop = releases[-1] + LANDING_AFTER
    step = 1.0 / (LANDING_POINTS * f_in)
    return f"""{name}
{sim.preamble()}

{supplies(vdd)}
{tanks(f_in)}

* a reference edge at each release, with 100 ps edges through 50 ohm
vref ref_src 0 pwl({pwl(reference)})
rref ref_src ref_clk 50

* div_rst from a kit flip-flop on the reference, armed before each release edge and
* cleared once the first compared edge has come
varm arm_src 0 pwl({pwl(arm)})
rarm arm_src arm 200
xrelease_ff ref_clk vdd_cmos arm 0 0 vdd_cmos vdd_cmos released sky130_fd_sc_hd__dfrtp_1
xrelease_inv released 0 0 vdd_cmos vdd_cmos div_rst sky130_fd_sc_hd__inv_2

{CHAIN.format(vdd=vdd)}
.options method=trap reltol=1e-4 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4g} {stop:.6e} 0 {step:.4g}
wrdata {name}.txt v(ref_clk) v(div_rst) v(div_clk) v(hold) v(rst_p) v(rst_n) v(clk_1g)
.endc
.end
"""


def landing_run(name, vdd, releases):
    sim.run(landing_deck(name, vdd, releases), name)
    wave = sim.read_vectors(sim.workdir() / f"{name}.txt")
    return np.array([landing_error(wave["time"], wave["v(ref_clk)"], wave["v(div_clk)"], release, vdd)
                     for release in releases])


def simulate(name, vdd, f_in, stop, points):
    sim.run(deck(name, vdd, f_in, stop, points), name)
    return sim.read_vectors(sim.workdir() / f"{name}.txt")


def main():
    corner = sim.corner()
    vdd = corner["vdd"]

    # the landing run is the longest, so it starts first
    releases = landing_releases()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        landing = pool.submit(landing_run, "divider_landing", vdd, releases)
        futures = {f_ghz: pool.submit(simulate, f"divider_ratio_{f_ghz:g}", vdd, f_ghz * 1e9,
                                      WARMUP + 1e-9 + 5.4 * RATIO / (f_ghz * 1e9),
                                      FINE_POINTS if f_ghz == NOMINAL_GHZ else RATIO_POINTS)
                   for f_ghz in SWEEP_GHZ}
        waves = {f_ghz: future.result() for f_ghz, future in futures.items()}
        errors = landing.result()

    passed = {}
    for f_ghz in SWEEP_GHZ:
        wave = waves[f_ghz]
        cycles = input_cycles_per_period(wave["time"], wave["v(div_clk)"], vdd, f_ghz * 1e9, WARMUP)
        passed[f_ghz] = divides(cycles)
    f_min, f_max = frequency_limits(passed)

    wave = waves[NOMINAL_GHZ]
    t = wave["time"]
    edges = measure.crossings(t, wave["v(div_clk)"], vdd / 2, "rise")
    edges = edges[edges > WARMUP][1:]
    if edges.size < 2:
        raise measure.MeasureError("div_clk does not run at the nominal input")
    ratio = (edges[-1] - edges[0]) / (edges.size - 1) * NOMINAL_GHZ * 1e9
    currents = {block: mean_current(t, -wave[f"i(v{block})"], edges[0], edges[-1]) * 1e3
                for block in ("pre", "cml1", "cml2", "cmos")}
    rise = rise_times(t, wave["v(div_clk)"], vdd)
    loads = {side: input_capacitance(t, -wave[f"i(vt{side})"], wave[f"v(tank_{side})"],
                                     NOMINAL_GHZ * 1e9, WARMUP, 40) * 1e15
             for side in ("p", "qp")}
    worst, low, high, spread = landing_summary(errors)

    print(f"source of the figures below: schematic (transistors), corner {corner['name']}")
    print(f"ratio = {ratio:.4f}")
    print(f"f_max_ghz = {f_max:g}")
    print(f"f_min_ghz = {f_min:g}")
    print(f"landing_worst_ns = {worst * 1e9:.4f}")
    print(f"landing_offset_ns = {LANDING_OFFSET * 1e9:.4f}")
    print(f"landing_min_ns = {low * 1e9:.4f}")
    print(f"landing_max_ns = {high * 1e9:.4f}")
    print(f"landing_spread_ns = {spread * 1e9:.4f}")
    print(f"current_ma = {sum(currents.values()):.4f}")
    print(f"preamp_current_ma = {currents['pre']:.4f}")
    print(f"cml1_current_ma = {currents['cml1']:.4f}")
    print(f"cml2_current_ma = {currents['cml2']:.4f}")
    print(f"cmos_current_ma = {currents['cmos']:.4f}")
    print(f"q_side_current_ma = {mean_current(t, -wave['i(vq)'], edges[0], edges[-1]) * 1e3:.4f}")
    print(f"div_clk_rise_ps = {rise.mean() * 1e12:.2f}")
    print(f"preamp_input_ff = {loads['p']:.3f}")
    print(f"q_load_mismatch_ff = {loads['qp'] - loads['p']:.3f}")
    print("input points (GHz) that divide by 32, f_min and f_max being the ends of the band tried: "
          + " ".join(f"{f:g}" for f in SWEEP_GHZ if passed[f]))
    print(f"landing: the first compared divided edge against the reference edge one period after "
          f"the release edge, less the offset, at {len(releases)} releases stepped "
          f"{(LANDING_STEP % (1 / (NOMINAL_GHZ * 1e9))) * 1e12:.2f} ps over the 4 GHz retime, div_rst from a "
          f"kit flip-flop on the reference; errors (ps): " + " ".join(f"{e * 1e12:.1f}" for e in errors))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
