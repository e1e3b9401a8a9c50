#!/usr/bin/env python3
"""Closed-loop bench: the transistor loop at its corner, and the settling run with the
oscillator and divider behavioural and fitted at that corner."""
import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from benchlib import measure, sim, vco  # noqa: E402
import loop_design  # noqa: E402
from benchlib.top import (DRIFT_WINDOW, F_TARGET, FILTER_TT, HOLD_CYCLES, HOLD_START_ERROR, FULL_CYCLES,  # noqa: E402
                          PRESET,
                          SETTLE_START_ERROR, T_REF, analysis_seconds, control, phase_errors,
                          preset_passes, reference, transistor_run)

# tuning points of the fitted band, and the slow vctrl ramp that gives its load
FIT_VCTRL = (0.55, 0.75, 0.95, 1.15)
CVAR_STEP = 0.1
CVAR_RAMP = (13e-9, 17e-9)

# the band search starts in the middle of the codes
SEARCH_START = 7
# the settled figures take the largest error over the last cycles of a run
SETTLED_CYCLES = 8
SETTLED_LIMIT = 10e-12
# the settling run's linear residual is far below 0.1 ps after 120 cycles
SETTLE_CYCLES = 120
# the settling run's 250 MHz clock into the last divide-by-2, and its first reference edge,
# late enough for a whole clock period and the reset before it
CLOCK_PERIOD = T_REF / 2
SETTLE_FIRST_REF = 8e-9


def settle_deck(vdd, fit, stop, first_ref, clk_delay):
    """PFD, pump and filter on transistors, the oscillator and the divider's first 16
    behavioural, and the last divide-by-2 on transistors with the top's wire loads.

    The 250 MHz clock first rises at clk_delay, the tspc reset falls in its high phase,
    and the divided clock first rises one clock period later plus the stage's latency."""
    close = first_ref - 2e-9
    rst_fall = clk_delay + CLOCK_PERIOD / 4
    return f"""caiq settling run, oscillator and divider behavioural
{sim.preamble()}
.include {sim.ROOT / "benches" / "models" / "osc_div.spice"}
vvdd vdd 0 {vdd}
{reference(first_ref, vdd)}
cw_ref ref_clk 0 24f
{control("clr", close, vdd)}
{control("hold", close, vdd)}
{control("div_rst", rst_fall, vdd)}
vtie tie 0 0
xpfd ref_clk div_clk clr up upb dn dnb win vdd 0 pfd
cw_up up 0 4f
cw_dn dn 0 4f
xpump up upb dn dnb hold tie vctrl vctrl vdd 0 pump
xfilter vctrl 0 filter
cw_vctrl vctrl 0 18f
xosc vctrl clk_src 0 osc_div16 vdd={vdd} f0={fit["f0"]:.6e} v0={fit["v0"]:.6f} k1={fit["k1"]:.6e}
+ k2={fit["k2"]:.6e} cvar={fit["cvar"]:.4e} edge={clk_delay:.6e}
xiclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xtspc clk div_rst div_clk vdd 0 div2_tspc
cw_div div_clk 0 14f
.ic v(vctrl)={fit["vlock"]:.6f} v(xosc.dev)=0
.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p {stop:.6e} 0 50p
wrdata waves.txt v(ref_clk) v(div_clk) v(vctrl) v(up) v(dn)
.endc
.end
"""


def hold_figures(waves, vdd, first_ref, kvco):
    ref, errors = phase_errors(waves, vdd, first_ref)
    if errors.size < HOLD_CYCLES + 1:
        raise measure.MeasureError(f"only {errors.size} paired edges in the hold run")
    errors = errors[:HOLD_CYCLES + 1]
    t = waves["time"]
    index = cycle_index(waves)
    cycles = np.interp(ref[HOLD_CYCLES], t, index) - np.interp(ref[0], t, index)
    before_first = ref[0] - 0.5e-9
    before_last = ref[HOLD_CYCLES] - 0.5e-9
    delta = np.interp(before_last, t, waves["v(vctrl)"]) - np.interp(before_first, t, waves["v(vctrl)"])
    needed = np.sign(errors[0]) * np.sign(kvco)
    sign = 1 if np.sign(delta) == needed and needed != 0 else -1
    return {
        "hold_error_ps": np.max(np.abs(errors)) * 1e12,
        "hold_vco_cycles": int(round(cycles)),
        "hold_vco_cycles_exact": cycles,
        "correction_sign": sign,
        "hold_vctrl_step_mv": delta * 1e3,
    }


def cycle_index(waves):
    """Oscillator cycles counted at each time point, interpolated between zero crossings."""
    t = waves["time"]
    edges = measure.crossings(t, waves["v(xpll.ip)"] - waves["v(xpll.in)"], 0.0)
    return np.interp(t, edges, np.arange(edges.size), left=np.nan, right=np.nan)


def settled_error(waves, vdd, first_ref, cycles=SETTLED_CYCLES):
    ref, errors = phase_errors(waves, vdd, first_ref)
    if errors.size < cycles + 2:
        raise measure.MeasureError(f"only {errors.size} paired edges")
    return np.max(np.abs(errors[-cycles:])) * 1e12, errors


def settled_cycle(errors, limit=SETTLED_LIMIT):
    """First cycle from which every later error stays within limit; the number of
    errors when even the last one is outside."""
    errors = np.asarray(errors, float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("no finite phase errors")
    outside = np.nonzero(np.abs(errors) > limit)[0]
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def lock_point(points, target=F_TARGET, near=None):
    """Parabola through (vctrl, f) points and the vctrl where it meets target, the root
    nearest near (the points' centre by default) within the control range."""
    volts = np.array([v for v, _ in points], float)
    freqs = np.array([f for _, f in points], float)
    if volts.size < 3 or np.unique(volts).size != volts.size or not np.all(np.isfinite(freqs)):
        raise measure.MeasureError("need three or more distinct finite tuning points")
    v0 = float(volts.mean())
    k2, k1, f0 = np.polyfit(volts - v0, freqs, 2)
    vlock = curve_root(f0, v0, k1, k2, target, v0 if near is None else near)
    return {"f0": f0, "v0": v0, "k1": k1, "k2": k2, "vlock": vlock, "kvco": k1 + 2 * k2 * (vlock - v0)}


def curve_root(f0, v0, k1, k2, target, near):
    roots = np.roots([k2, k1, f0 - target]).astype(complex)
    roots = roots[np.abs(roots.imag) < 1e-9].real + v0
    roots = roots[(roots >= vco.CONTROL_LOW) & (roots <= vco.CONTROL_HIGH)]
    if roots.size == 0:
        raise measure.MeasureError("the tuning curve does not reach the target within the control range")
    return float(roots[np.argmin(np.abs(roots - near))])


def through(fit, vctrl, frequency, target=F_TARGET):
    """The fitted curve moved in frequency so that it passes through (vctrl, frequency)."""
    moved = dict(fit)
    curve = fit["f0"] + fit["k1"] * (vctrl - fit["v0"]) + fit["k2"] * (vctrl - fit["v0"]) ** 2
    moved["f0"] = fit["f0"] + frequency - curve
    moved["vlock"] = curve_root(moved["f0"], fit["v0"], fit["k1"], fit["k2"], target, vctrl)
    moved["kvco"] = fit["k1"] + 2 * fit["k2"] * (moved["vlock"] - fit["v0"])
    return moved


def shifted(fit, vlock):
    """The fitted curve moved along vctrl so that the target falls at vlock."""
    moved = dict(fit)
    moved["v0"] = fit["v0"] + vlock - fit["vlock"]
    moved["vlock"] = vlock
    return moved


def fit_oscillator(directory, band=None, guess=vco.CONTROL_MID, processes=vco.PROCESSES):
    """Band, lock point, gain and vctrl load of the oscillator with the top's loads.

    Without a band, the band is found as the band search finds it, by halving over the
    codes at mid control. A parabola through the band's tuning points gives the gain,
    and a run as long as the warm-up at its lock point places the curve, because only
    there have the slow nodes settled."""
    work = directory / "fit"
    cells = vco.netlist_cells()

    if band is None:
        start = vco.warm_up(SEARCH_START, vco.CONTROL_MID, work, cells)
        frequency = {}

        def at_mid(code):
            if code not in frequency:
                vectors = vco.run_point(code, vco.CONTROL_MID, work, cells, start=start)
                frequency[code] = vco.figures(vectors)["f_hz"]
            return frequency[code]

        low, high = 0, 15
        while low < high:
            middle = (low + high) // 2
            if at_mid(middle) > F_TARGET:
                low = middle + 1
            else:
                high = middle
        band = min((code for code in (low - 1, low) if 0 <= code <= 15),
                   key=lambda code: abs(at_mid(code) - F_TARGET))

    # tuning curve with the slow nodes near their running values
    start = vco.warm_up(band, guess, work, cells)
    coarse = lock_point(vco.tuning(band, FIT_VCTRL, work, processes, start), near=guess)
    vlock = round(coarse["vlock"], 4)
    step = CVAR_STEP / 2

    def check():
        vectors = vco.run_point(band, vlock, work, cells, tag="_check", stop=vco.WARM_UP, start=start)
        return vco.figures(vectors, start=vco.WARM_UP - DRIFT_WINDOW)["f_hz"]

    def load():
        low, high = round(vlock - step, 4), round(vlock + step, 4)
        vectors = vco.run_point(band, low, work, cells, ramp=(high, *CVAR_RAMP), tag="_cvar",
                                stop=vco.RAMP_STOP, start=start)
        return vco.vctrl_capacitance(vectors, low, high, (vco.SETTLED - 3e-9, CVAR_RAMP[0]),
                                     CVAR_RAMP[1] + 1.5e-9)

    with concurrent.futures.ThreadPoolExecutor(processes) as pool:
        checked = pool.submit(check)
        cvar = pool.submit(load).result()
        f_check = checked.result()
    fit = through(coarse, vlock, f_check)
    fit.update(band=band, cvar=cvar, coarse_vlock=coarse["vlock"], check_hz=f_check)
    return fit


def settle_run(directory, vdd, fit, start_error=SETTLE_START_ERROR):
    """The settling run, placed by a short first run that measures the last stage's
    latency from its clock's source edge, so that the first divided edge falls
    start_error after the first reference edge at every corner."""
    first_ref = SETTLE_FIRST_REF
    guess = first_ref - CLOCK_PERIOD
    sim.run(settle_deck(vdd, fit, guess + CLOCK_PERIOD + 1.5e-9, first_ref, guess), "latency",
            directory / "settle")
    waves = sim.read_vectors(directory / "settle" / "waves.txt")
    latency = first_divided(waves, vdd, guess + CLOCK_PERIOD / 4) - (guess + CLOCK_PERIOD)
    clk_delay = first_ref + start_error - CLOCK_PERIOD - latency
    stop = first_ref + SETTLE_CYCLES * T_REF
    sim.run(settle_deck(vdd, fit, stop, first_ref, clk_delay), "settle", directory / "settle")
    waves = sim.read_vectors(directory / "settle" / "waves.txt")
    error, errors = settled_error(waves, vdd, first_ref)
    return error, errors, latency


def first_divided(waves, vdd, after):
    """First rising edge of the divided clock after a time; the stage's output must have
    been low until then."""
    edges = measure.crossings(waves["time"], waves["v(div_clk)"], vdd / 2)
    edges = edges[edges > after]
    if edges.size == 0:
        raise measure.MeasureError("the divided clock never rises after the tspc reset")
    return float(edges[0])


def main():
    corner = sim.corner()
    vdd = corner["vdd"]
    directory = sim.workdir()
    preset = PRESET.get(corner["name"])
    typical = corner["name"] == "tt"
    # every run of this bench is on sign-off's critical path: the typical run the longest,
    # and the serial chains of fit, presets and hold at slow and fast the next
    sim.critical = True
    # at most three ngspice runs at once: the long typical run starts as soon as the
    # preset is found, so the fit then runs one deck at a time
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        if preset is None:
            fit = fit_oscillator(directory)
            preset = {"band": fit["band"], "vctrl": fit["vlock"], "kvco": fit["kvco"]}
            fitted = None
        else:
            fitted = pool.submit(fit_oscillator, directory, preset["band"], preset["vctrl"], 1)
        start = preset_passes(directory, vdd, preset["band"], preset["vctrl"], preset["kvco"], "pre")
        full = None
        if typical:
            filter_offset = loop_design.fast_mode_preset(start["kvco"], FILTER_TT["icp"], FILTER_TT["r"],
                                                         FILTER_TT["c1"], FILTER_TT["c2"], SETTLE_START_ERROR)
            full = pool.submit(transistor_run, directory, vdd, preset["band"], start,
                               SETTLE_START_ERROR, FULL_CYCLES, "full", filter_offset=filter_offset)
        hold = pool.submit(transistor_run, directory, vdd, preset["band"], start,
                           HOLD_START_ERROR, HOLD_CYCLES, "hold")
        if fitted is not None:
            fit = fitted.result()
        if fit["band"] != preset["band"]:
            raise measure.MeasureError(f"fit in band {fit['band']}, transistor loop in band {preset['band']}")
        offset = fit["vlock"] - start["vlock"]
        settle_error, settle_errors, settle_latency = settle_run(directory, vdd, shifted(fit, start["vlock"]))
        hold_first, hold_waves = hold.result()
        figures = hold_figures(hold_waves, vdd, hold_first, fit["kvco"])
        if full is not None:
            full_first, full_waves = full.result()
            full_error, full_errors = settled_error(full_waves, vdd, full_first)
            full_cpu = analysis_seconds((directory / "full" / "full.log").read_text(errors="replace"))
            np.savetxt(directory / "full_errors.txt", full_errors)

    print(f"source of the figures below: schematic (oscillator with the top's loads and the loop's "
          f"step settings, band {fit['band']}, corner {corner['name']}; whole loop on transistors, "
          f"open loop with the filter at rest)")
    print(f"fit_band = {fit['band']}")
    print(f"fit_vlock_v = {fit['vlock']:.4f}")
    print(f"fit_coarse_vlock_v = {fit['coarse_vlock']:.4f}")
    print(f"fit_kvco_mhz_per_v = {fit['kvco'] / 1e6:.2f}")
    print(f"fit_cvar_pf = {fit['cvar'] * 1e12:.3f}")
    print(f"transistor_vlock_v = {start['vlock']:.4f}")
    print(f"lock_point_offset_mv = {offset * 1e3:.2f}")
    print(f"lock_point_difference_mv = {abs(offset) * 1e3:.2f}")
    print(f"source of the figures below: model (oscillator and divider behavioural, fitted at "
          f"{corner['name']} and placed at the transistor lock point; pfd, pump, filter and the last "
          f"divide-by-2 on transistors)")
    print(f"settle_error_ps = {settle_error:.3f}")
    print(f"settle_start_error_ps = {settle_errors[0] * 1e12:.2f}")
    print(f"settle_cycles = {settle_errors.size - 1}")
    print(f"settle_tspc_latency_ps = {settle_latency * 1e12:.1f}")
    print(f"source of the figures below: schematic (whole loop on transistors, band {preset['band']}, "
          f"corner {corner['name']})")
    print(f"hold_error_ps = {figures['hold_error_ps']:.3f}")
    print(f"hold_vco_cycles = {figures['hold_vco_cycles']}")
    print(f"hold_vco_cycles_exact = {figures['hold_vco_cycles_exact']:.4f}")
    print(f"correction_sign = {figures['correction_sign']}")
    print(f"hold_vctrl_step_mv = {figures['hold_vctrl_step_mv']:.4f}")
    if full is not None:
        print(f"settled_error_ps = {full_error:.3f}")
        print(f"settled_cycle = {settled_cycle(full_errors)}")
        print(f"start_error_ps = {full_errors[0] * 1e12:.2f}")
        print(f"full_cycles = {full_errors.size - 1}")
        print(f"full_filter_offset_mv = {filter_offset * 1e3:.3f}")
        print(f"full_cpu_s = {full_cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
