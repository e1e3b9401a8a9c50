#!/usr/bin/env python3
"""Closed-loop bench: the transistor loop at its corner, the settling run with the
oscillator and divider behavioural and fitted at that corner, and at tt the model's run
from the typical transistor run's start."""
import concurrent.futures
import functools
import pathlib
import re
import sys
import threading

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from benchlib import measure, sim, trimcode, vco  # noqa: E402
import arbiter  # noqa: E402
import logic  # noqa: E402
import loop_design  # noqa: E402
import model  # noqa: E402
import offset  # noqa: E402
from benchlib.top import (DRIFT_WINDOW, F_TARGET, FILTER_TT, HOLD_CYCLES, HOLD_RELEASE, HOLD_START_ERROR,  # noqa: E402
                          SETTLE_START_ERROR, T_REF, analysis_seconds, control, phase_errors,
                          preset_passes, reference, store_volts, transistor_run)

STEP_TESTBENCH = sim.ROOT / "benches" / "logic" / "tb_model_step.sv"

# the logic's band search (rtl/caiq_band_search.sv): the band it starts from, and the
# store codes and count margin of an end band's recount
SEARCH_START = 7
LOW_CODE = 3
HIGH_CODE = 60
RECOUNT_MARGIN = 1
# the lock point's first guess lies above the search code by the band's shortfall there
GUESS_KVCO = 1.35e8

# tuning points of the fitted band about that guess, and the slow vctrl ramp that gives its load
FIT_SPAN = (-0.15, -0.05, 0.05, 0.15)
CVAR_STEP = 0.1
CVAR_RAMP = (13e-9, 17e-9)

# the settled figures take the largest error over the last cycles of a run
SETTLED_CYCLES = 8
SETTLED_LIMIT = 10e-12
# the typical run ends once its error has stayed within the limit for the settled cycles,
# and never runs past this many; it pauses after the paired edges of a cycle and the
# detector's reset
FULL_CYCLES_MAX = 64
PAUSE_AFTER = T_REF / 4
# the model runs a little longer than the longest transistor run
STEP_PAIRS = FULL_CYCLES_MAX + 3

# every ngspice and vvp run of this bench takes one of three slots
SLOTS = threading.BoundedSemaphore(3)
# the settling run's linear residual is far below 0.1 ps after 120 cycles
SETTLE_CYCLES = 120
# the settling run's 250 MHz clock into the last divide-by-2, and its first reference edge,
# late enough for a whole clock period and the reset before it
CLOCK_PERIOD = T_REF / 2
SETTLE_FIRST_REF = 8e-9


def settle_deck(vdd, fit, stop, first_ref, clk_delay, trim=0):
    """PFD, pump and filter on transistors, the oscillator and the divider's first 16
    behavioural, and the last divide-by-2 and the retime flip-flop on transistors with
    the top's wire loads.

    The 250 MHz clock first rises at clk_delay, the tspc reset falls in its high phase,
    the count rises one clock period later plus the stage's latency, and the divided
    clock on the next 1 GHz edge plus the flip-flop's latency."""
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
xpfd ref_clk div_clk clr hold up upb dn dnb win pump_hold vdd 0 pfd_hold
cw_up up 0 4f
cw_dn dn 0 4f
cw_pump_hold pump_hold 0 4f
xpump up upb dn dnb pump_hold tie vctrl vctrl tref_pump vdd 0 pump
xfilter vctrl 0 filter
cw_vctrl vctrl 0 18f
xarbiter ref_clk div_clk late vdd 0 arbiter
{trimcode.instance("vctrl", "tref_pump", trim, hold="pump_hold")}
xosc vctrl clk_src clk_fast_src 0 osc_div16 vdd={vdd} f0={fit["f0"]:.6e} v0={fit["v0"]:.6f} k1={fit["k1"]:.6e}
+ k2={fit["k2"]:.6e} cvar={fit["cvar"]:.4e} edge={clk_delay:.6e}
xiclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xtspc clk div_rst count vdd 0 div2_tspc
xifast clk_fast_src 0 0 vdd vdd clk_fast sky130_fd_sc_hd__inv_2
xretime clk_fast count 0 div_clk vdd 0 dff_tspc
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
    nodes = ("vctrl", "xpll.xfilter.n1")
    missing = [node for node in nodes if f"v({node})" not in waves]
    if missing:
        raise measure.MeasureError(f"the hold run has no waves of {missing}")
    steps = {node: np.interp(before_last, t, waves[f"v({node})"]) - np.interp(before_first, t, waves[f"v({node})"])
             for node in nodes}
    # the sign is read on C1, because vctrl also carries the trim's sawtooth across R;
    # the second pair is the first with the divider's steady latency
    needed = np.sign(errors[1]) * np.sign(kvco)
    sign = 1 if np.sign(steps["xpll.xfilter.n1"]) == needed and needed != 0 else -1
    return {
        "hold_error_ps": np.max(np.abs(errors)) * 1e12,
        "hold_vco_cycles": int(round(cycles)),
        "hold_vco_cycles_exact": cycles,
        "correction_sign": sign,
        "hold_vctrl_step_mv": steps["vctrl"] * 1e3,
        "hold_c1_step_mv": steps["xpll.xfilter.n1"] * 1e3,
    }


def cycle_index(waves):
    """Oscillator cycles counted at each time point, interpolated between zero crossings."""
    t = waves["time"]
    edges = measure.crossings(t, waves["v(xpll.ip)"] - waves["v(xpll.in)"], 0.0)
    return np.interp(t, edges, np.arange(edges.size), left=np.nan, right=np.nan)


def settled_error(waves, vdd, first_ref, cycles=SETTLED_CYCLES):
    ref, errors = phase_errors(waves, vdd, first_ref)
    return largest_recent(errors, cycles), errors


def largest_recent(errors, cycles=SETTLED_CYCLES):
    """Largest error over the last cycles, in ps."""
    errors = np.asarray(errors, float)
    if errors.size < cycles + 2:
        raise measure.MeasureError(f"only {errors.size} paired edges")
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError("a phase error is not finite")
    return float(np.max(np.abs(errors[-cycles:]))) * 1e12


def paired_errors(waves, vdd, first_ref, count):
    """div minus ref for exactly the first count reference edges from first_ref on; a
    reference edge without a divided edge within half a period fails."""
    ref = measure.crossings(waves["time"], waves["v(ref_clk)"], vdd / 2)
    div = measure.crossings(waves["time"], waves["v(div_clk)"], vdd / 2)
    ref = ref[ref >= first_ref - 1e-12]
    if ref.size < count:
        raise measure.MeasureError(f"{ref.size} reference edges, {count} expected")
    if count > 0 and div.size == 0:
        raise measure.MeasureError("no divided edge")
    errors = []
    for index, edge in enumerate(ref[:count]):
        nearest = div[np.argmin(np.abs(div - edge))]
        if abs(nearest - edge) > T_REF / 2:
            raise measure.MeasureError(f"no divided edge near reference edge {index}")
        errors.append(nearest - edge)
    return np.array(errors)


def next_pair(errors, cap, cycles=SETTLED_CYCLES, limit=SETTLED_LIMIT):
    """Index of the first compared pair that can end a run with these errors so far, or
    None where it ends now: when the last cycles errors lie within limit, or at pair cap.
    An error outside the limit starts the count again."""
    errors = np.asarray(errors, float)
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError("a phase error is not finite")
    inside = 0
    for error in errors[::-1]:
        if abs(error) > limit:
            break
        inside += 1
    last = errors.size - 1
    if inside >= cycles or last >= cap:
        return None
    return min(cap, last + cycles - inside)


class CountedEnd:
    """Pauses of the typical run, each after a pair that could end it; the errors so far
    and the first of them, for the model's run from the same start."""

    def __init__(self, vdd, cap=FULL_CYCLES_MAX):
        self.vdd = vdd
        self.cap = cap
        self.errors = np.zeros(0)
        self.planned = None
        self.first = concurrent.futures.Future()
        self.first_ref = None

    def __call__(self, first_ref, waves):
        self.first_ref = first_ref
        if waves is not None:
            self.errors = paired_errors(waves, self.vdd, first_ref, self.planned + 1)
            if not self.first.done():
                self.first.set_result(float(self.errors[0]))
        pair = next_pair(self.errors, self.cap)
        if pair is None:
            return None
        self.planned = pair
        return first_ref + pair * T_REF + PAUSE_AFTER


def logic_search(count):
    """Band that the logic's binary search ends on. count(band, store_code) is the div4_clk
    count of one window with vctrl tied to the store code. Where an end band fails its
    recount the logic sets cal_fail, and so does this."""
    target = model.window_count(F_TARGET)
    low, high, band = 0, 15, SEARCH_START
    while True:
        if count(band, model.SEARCH_CODE) <= target:
            high = band
        else:
            low = band + 1
        if low == high:
            break
        band = (low + high) // 2
    if low == 0 and count(0, HIGH_CODE) + RECOUNT_MARGIN < target:
        raise measure.MeasureError("the search fails: band 0 stays below the target at the top of the store")
    if low == 15 and count(15, LOW_CODE) > target + RECOUNT_MARGIN:
        raise measure.MeasureError("the search fails: band 15 stays above the target at the bottom of the store")
    return low


def forced_band(arguments):
    """The band of '--band N' among the bench's arguments, or None without it."""
    arguments = list(arguments)
    if not arguments:
        return None
    if len(arguments) != 2 or arguments[0] != "--band":
        raise measure.MeasureError(f"the loop bench takes '--band N' or nothing, not {arguments}")
    try:
        band = int(arguments[1])
    except ValueError as error:
        raise measure.MeasureError(f"band {arguments[1]!r} is not a whole number") from error
    if not 0 <= band <= 15:
        raise measure.MeasureError(f"band {band} is not a band code")
    return band


def band_search(directory, vdd, forced=None):
    """The logic's search on the oscillator with the top's loads, vctrl at the store's
    levels; the band, its frequency at the search code and a first guess of its lock point.
    A forced band replaces the search's own, which is still run and reported."""
    work = directory / "search"
    cells = vco.netlist_cells()
    volts = store_volts(model.SEARCH_CODE, vdd)
    start = vco.warm_up(SEARCH_START, round(volts, 4), work, cells)
    frequency = {}

    def hz(band, code):
        if (band, code) not in frequency:
            vectors = vco.run_point(band, round(store_volts(code, vdd), 4), work, cells, start=start)
            frequency[band, code] = vco.figures(vectors)["f_hz"]
        return frequency[band, code]

    searched = logic_search(lambda band, code: model.window_count(hz(band, code)))
    band = searched if forced is None else forced
    below = hz(band, model.SEARCH_CODE)
    guess = volts + (F_TARGET - below) / GUESS_KVCO
    guess = min(max(guess, vco.CONTROL_LOW - FIT_SPAN[0]), vco.CONTROL_HIGH - FIT_SPAN[-1])
    counts = {key: model.window_count(value) for key, value in frequency.items()}
    return {"band": band, "searched": searched, "volts": volts, "frequency": below, "guess": guess,
            "counts": counts, "running": start}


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


def fit_oscillator(directory, band=None, guess=None, processes=3, running=None):
    """Lock point, gain and vctrl load of the oscillator with the top's loads in a band,
    by default the band that the logic's search ends on.

    A parabola through tuning points about the guess gives the gain, and a run as long
    as a warm-up at its lock point places the curve, because only there have the slow
    nodes settled. The short runs start from running, the slow nodes' values from the
    search's warm-up, which shift a band's curve but hardly bend it; the placing run
    starts there too and settles in the band itself, and its running values go back with
    the fit, for the transistor passes in the same band."""
    if band is None:
        search = band_search(directory, float(sim.env("SIGNOFF_VDD")))
        band, guess, running = search["band"], search["guess"], search["running"]
    if running is None:
        raise measure.MeasureError("the fit needs the slow nodes' running values of the search's warm-up")
    work = directory / "fit"
    cells = vco.netlist_cells()

    # tuning curve with the slow nodes near their running values
    guess = round(guess, 4)
    start = running
    points = tuple(round(guess + offset, 4) for offset in FIT_SPAN)
    coarse = lock_point(vco.tuning(band, points, work, processes, start), near=guess)
    vlock = round(coarse["vlock"], 4)
    step = CVAR_STEP / 2
    probes = [f"v({node})" for node in vco.SLOW_NODES]

    def check():
        vectors = vco.run_point(band, vlock, work, cells, tag="_check", stop=vco.WARM_UP, start=start,
                                probes=probes)
        return (vco.figures(vectors, start=vco.WARM_UP - DRIFT_WINDOW)["f_hz"],
                vco.running_values(vectors, vco.WARM_UP))

    def load():
        low, high = round(vlock - step, 4), round(vlock + step, 4)
        vectors = vco.run_point(band, low, work, cells, ramp=(high, *CVAR_RAMP), tag="_cvar",
                                stop=vco.RAMP_STOP, start=start)
        return vco.vctrl_capacitance(vectors, low, high, (vco.SETTLED - 3e-9, CVAR_RAMP[0]),
                                     CVAR_RAMP[1] + 1.5e-9)

    with concurrent.futures.ThreadPoolExecutor(processes) as pool:
        checked = pool.submit(check)
        cvar = pool.submit(load).result()
        f_check, settled = checked.result()
    fit = through(coarse, vlock, f_check)
    fit.update(band=band, cvar=cvar, coarse_vlock=coarse["vlock"], check_hz=f_check, running=settled)
    return fit


def trim_code(directory, vctrl):
    """The code that the offset trim settles on at vctrl, of the two it steps between the
    one with the smaller offset, found by the offset bench's searches at this corner;
    with the untrimmed offset and the offset at that code."""
    directory.mkdir(parents=True, exist_ok=True)
    volts, up, _ = offset.mismatch_sweep(directory)
    slope = float(np.interp(vctrl, volts, up))
    arbiter_offset = arbiter.nominal_offset(directory / "arbiter")
    untrimmed, _, latency, _, _ = offset.point_offset(vctrl, slope, directory)
    code = offset.settled_codes(untrimmed, arbiter_offset, offset.STEP_GUESS)[0] or 1
    guess = untrimmed - code * offset.STEP_GUESS
    codes, offsets, untrimmed, _, _, _ = offset.trimmed_offset(vctrl, slope, directory, code, guess, latency,
                                                               arbiter_offset, {0: untrimmed})
    pick = int(np.argmin(np.abs(offsets)))
    return codes[pick], untrimmed, offsets[pick]


def settle_run(directory, vdd, fit, start_error=SETTLE_START_ERROR, trim=0):
    """The settling run, placed by a short first run that measures the last stage's
    latency from its clock's source edge, so that the first divided edge falls
    start_error after the first reference edge at every corner."""
    first_ref = SETTLE_FIRST_REF
    guess = first_ref - CLOCK_PERIOD
    sim.run(settle_deck(vdd, fit, guess + CLOCK_PERIOD + 1.5e-9, first_ref, guess, trim), "latency",
            directory / "settle")
    waves = sim.read_vectors(directory / "settle" / "waves.txt")
    latency = first_divided(waves, vdd, guess + CLOCK_PERIOD / 4) - (guess + CLOCK_PERIOD)
    clk_delay = first_ref + start_error - CLOCK_PERIOD - latency
    stop = first_ref + SETTLE_CYCLES * T_REF
    sim.run(settle_deck(vdd, fit, stop, first_ref, clk_delay, trim), "settle", directory / "settle")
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


def slotted(function):
    @functools.wraps(function)
    def run(*args, **kwargs):
        with SLOTS:
            return function(*args, **kwargs)
    return run


PRESET_LINE = re.compile(r"^preset (\S+) (\S+) (\S+)\s*$", re.MULTILINE)


def step_log(path):
    """The model's phase errors pair by pair from its step run's log, with its own lock
    point and the vctrl that it started from."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no model log at {path}")
    text = path.read_text(errors="replace")
    cases, pairs, _, _ = model.parse_log(text)
    preset = PRESET_LINE.search(text)
    if "step" not in cases or preset is None:
        raise measure.MeasureError(f"{path} has no step case or no preset line")
    try:
        vlock, vctrl, _ = (float(word) for word in preset.groups())
    except ValueError as error:
        raise measure.MeasureError(f"garbled preset line {preset.group(0)!r}") from error
    start, stop = cases["step"]
    inside = pairs[(pairs[:, 1] >= start) & (pairs[:, 1] <= stop)]
    if inside.shape[0] < 2:
        raise measure.MeasureError(f"only {inside.shape[0]} compared pairs in the model's step run")
    return inside[:, 1] - inside[:, 0], {"vlock": vlock, "vctrl": vctrl}


def agreement_pct(transistor, modelled):
    """Largest difference between the model's and the transistors' phase errors, pair by
    pair over the transistor run, as a percentage of the transistor run's start error;
    and the pair where it falls."""
    transistor = np.asarray(transistor, float)
    modelled = np.asarray(modelled, float)
    if transistor.size < 2 or not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(modelled))):
        raise measure.MeasureError("the trajectories are short or not finite")
    if modelled.size < transistor.size:
        raise measure.MeasureError(f"the model gave {modelled.size} pairs, the transistor run {transistor.size}")
    if transistor[0] == 0:
        raise measure.MeasureError("the transistor run starts with no phase error")
    difference = np.abs(modelled[:transistor.size] - transistor)
    return float(difference.max() / abs(transistor[0]) * 100), int(np.argmax(difference))


def model_step(directory, fitted, band, offset, counter, full, trim=0):
    """The model fitted at this corner, run from the typical run's start: its band, filter
    offset, trim code and first measured error, about the model's own lock point in that band."""
    parameters, fit = fitted.result()
    concurrent.futures.wait([counter.first, full], return_when=concurrent.futures.FIRST_COMPLETED)
    if not counter.first.done():
        full.result()
        raise measure.MeasureError("the typical run ended before its first pause")
    plusargs = [f"+params={pathlib.Path(parameters).resolve()}", f"+band={band}", f"+offset={offset:.9e}",
                f"+start={counter.first.result():.9e}", f"+pairs={STEP_PAIRS}", f"+trim={trim}",
                f"+trim_lead={counter.first_ref - HOLD_RELEASE:.9e}"]
    with SLOTS:
        logic.simulate("tb_model_step", [STEP_TESTBENCH] + logic.model_sources(), directory, plusargs)
    errors, preset = step_log(directory / "tb_model_step.log")
    return errors, preset, fit


def main(arguments=()):
    forced = forced_band(arguments)
    corner = sim.corner()
    vdd = corner["vdd"]
    directory = sim.workdir().resolve()
    typical = corner["name"] == "tt"
    # every run of this bench is on sign-off's critical path: the typical run the longest,
    # and the serial chains of search, fit, presets and hold at every corner the next
    sim.critical = True
    # the oscillator decks use KLU (benchlib.vco.OPTIONS); the behavioural settling deck
    # keeps the default solver, because its divided edges move by up to 2 ps with the
    # solver's rounding
    # the model's block runs, the fit and the trim's searches share the three slots with the
    # transistor runs
    sim.run = slotted(sim.run)
    sim.analyse = slotted(sim.analyse)
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        fitted = pool.submit(model.fit_parameters, directory / "model", corner, for_step=True) if typical else None
        search = band_search(directory, vdd, forced)
        band = search["band"]
        print(f"# search: div4_clk counts {sorted(search['counts'].items())} against "
              f"{model.window_count(F_TARGET)}, band {search['searched']}; the loop in band {band} at "
              f"{search['frequency'] / 1e9:.5f} GHz on the search code")
        fit = fit_oscillator(directory, band, search["guess"], running=search["running"])
        trimmed = pool.submit(trim_code, directory / "trim", fit["vlock"])
        start = preset_passes(directory, vdd, band, fit["vlock"], fit["kvco"], "pre", running=fit["running"])
        full = step = None
        trim, untrimmed, trimmed_offset = trimmed.result()
        if typical:
            c2 = FILTER_TT["c2_fixed"] + fit["cvar"]
            filter_offset = loop_design.fast_mode_preset(start["kvco"], FILTER_TT["icp"], FILTER_TT["r"],
                                                         FILTER_TT["c1"], c2, SETTLE_START_ERROR)
            counter = CountedEnd(vdd)
            full = pool.submit(slotted(transistor_run), directory, vdd, band, start, SETTLE_START_ERROR,
                               FULL_CYCLES_MAX + 1, "full", filter_offset=filter_offset, pause=counter,
                               trim=trim)
            step = pool.submit(model_step, directory / "model", fitted, band, filter_offset, counter, full, trim)
        hold = pool.submit(transistor_run, directory, vdd, band, start, HOLD_START_ERROR, HOLD_CYCLES, "hold",
                           trim=trim, steady=True)
        offset = fit["vlock"] - start["vlock"]
        settle_error, settle_errors, settle_latency = settle_run(directory, vdd, shifted(fit, start["vlock"]),
                                                                 trim=trim)
        hold_first, hold_waves = hold.result()
        figures = hold_figures(hold_waves, vdd, hold_first, fit["kvco"])
        if full is not None:
            full.result()
            full_errors = counter.errors
            full_error = largest_recent(full_errors)
            full_cpu = analysis_seconds((directory / "full" / "full.log").read_text(errors="replace"))
            np.savetxt(directory / "full_errors.txt", full_errors)
            model_errors, model_preset, model_fit = step.result()
            np.savetxt(directory / "model_errors.txt", model_errors)
            agreement, worst_pair = agreement_pct(full_errors, model_errors)

    chosen = "by the logic's search"
    if forced is not None:
        chosen = f"given to the bench (the search ends on {search['searched']})"
    print(f"source of the figures below: schematic (oscillator with the top's loads and the loop's "
          f"step settings, band {band} {chosen}, corner {corner['name']}; whole loop on "
          f"transistors, open loop with the filter at rest)")
    print(f"search_vctrl_v = {search['volts']:.4f}")
    print(f"search_band = {search['searched']}")
    print(f"fit_band = {fit['band']}")
    print(f"fit_vlock_v = {fit['vlock']:.4f}")
    print(f"fit_coarse_vlock_v = {fit['coarse_vlock']:.4f}")
    print(f"fit_kvco_mhz_per_v = {fit['kvco'] / 1e6:.2f}")
    print(f"fit_cvar_pf = {fit['cvar'] * 1e12:.3f}")
    print(f"transistor_vlock_v = {start['vlock']:.4f}")
    print(f"lock_point_offset_mv = {offset * 1e3:.2f}")
    print(f"lock_point_difference_mv = {abs(offset) * 1e3:.2f}")
    print(f"source of the figures below: schematic (the offset bench's searches at the fitted lock "
          f"point, {fit['vlock']:.4f} V); the hold, settling and typical runs hold the trim at this code")
    print(f"trim_code = {trim}")
    print(f"untrimmed_offset_ps = {untrimmed * 1e12:.3f}")
    print(f"trimmed_offset_ps = {trimmed_offset * 1e12:.3f}")
    print(f"source of the figures below: model (oscillator and divider behavioural, fitted at "
          f"{corner['name']} and placed at the transistor lock point; pfd, pump, filter and the last "
          f"divide-by-2 and retime flip-flop on transistors)")
    print(f"settle_error_ps = {settle_error:.3f}")
    print(f"settle_start_error_ps = {settle_errors[0] * 1e12:.2f}")
    print(f"settle_cycles = {settle_errors.size - 1}")
    print(f"settle_tspc_latency_ps = {settle_latency * 1e12:.1f}")
    print(f"source of the figures below: schematic (whole loop on transistors, band {band}, "
          f"corner {corner['name']})")
    print(f"hold_first_edge_lag_ps = {start['lag'] * 1e12:.2f}")
    print(f"hold_error_ps = {figures['hold_error_ps']:.3f}")
    print(f"hold_vco_cycles = {figures['hold_vco_cycles']}")
    print(f"hold_vco_cycles_exact = {figures['hold_vco_cycles_exact']:.4f}")
    print(f"correction_sign = {figures['correction_sign']}")
    print(f"hold_vctrl_step_mv = {figures['hold_vctrl_step_mv']:.4f}")
    print(f"hold_c1_step_mv = {figures['hold_c1_step_mv']:.4f}")
    if full is not None:
        print(f"settled_error_ps = {full_error:.3f}")
        print(f"settled_cycle = {settled_cycle(full_errors)}")
        print(f"start_error_ps = {full_errors[0] * 1e12:.2f}")
        print(f"full_cycles = {full_errors.size - 1}")
        print(f"full_cycles_max = {FULL_CYCLES_MAX}")
        print(f"full_filter_offset_mv = {filter_offset * 1e3:.3f}")
        print(f"full_cpu_s = {full_cpu:.1f}")
        print(f"source of the figures below: model (fitted at {model_fit['values']['corner']} from this "
              f"bench's own block runs; the analog model alone in band {band}, started as the typical run "
              f"about its own lock point), compared with the schematic run above")
        print(f"model_search_band = {model_fit['band']}")
        print(f"model_vlock_v = {model_preset['vlock']:.4f}")
        print(f"model_start_vctrl_v = {model_preset['vctrl']:.4f}")
        print(f"model_start_error_ps = {model_errors[0] * 1e12:.2f}")
        print(f"model_settled_error_ps = {largest_recent(model_errors[:full_errors.size]):.3f}")
        print(f"agreement_pair = {worst_pair}")
        print(f"agreement_pct = {agreement:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (sim.SimError, measure.MeasureError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
