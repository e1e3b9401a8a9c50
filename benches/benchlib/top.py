"""The whole caiq_pll on transistors: supplies, controls, presets and the open-loop passes."""
import re
import threading

import numpy as np

from benchlib import measure, sim, trimcode

F_TARGET = 4.0e9
T_REF = 8e-9
EDGE = 100e-12

# transistor runs: oscillator start-up, divider release, first paired edges
RELEASE = 10e-9
SETTLE_START_ERROR = 50e-12
HOLD_START_ERROR = 8e-12
# filter and pump at tt for the typical run's fast-mode start: R, C1 and the MIM part of
# C2 from their devices (doc/loop_filter.rst), the 18 fF wire on vctrl, and Icp from bench
# offset; the varactors' part of C2 comes from the loop bench's own fit
FILTER_TT = {"icp": 323.6e-6, "r": 12.70e3, "c1": 19.48e-12, "c2_fixed": 0.70e-12 + 18e-15}
HOLD_CYCLES = 10
# the store (ip/vstore.spice) is left out of the transistor decks, because with it the
# top's deck took twice the CPU; its string gives vset = vdd (22 + code) / 113 through
# about 8.3 kohm at mid code (bench vstore, tt)
STORE_FLOOR = 22
STORE_UNITS = 113
STORE_CODES = 64
STORE_OHMS = 8.3e3
FREQUENCY_TOLERANCE = 2e5
DIVIDE = 32

# nodes that settle over tens of ns once the oscillator runs; the warm-up pass gives
# their running averages to every later run as initial conditions
SLOW_NODES_IN_TOP = ("xqvco.taili", "xqvco.tailq", "xqvco.gate", "nb_vco")
SLOW_NODES = [f"xpll.{node}" for node in SLOW_NODES_IN_TOP]
WARM_UP = 40e-9
DRIFT_WINDOW = 10e-9
# the varactors' step on vctrl at start-up is over by the end of this window
STEP_WINDOW = (2e-9, 4e-9)
# the kick's own transient has died out by then
SETTLED = 7.5e-9
# the pump joins vctrl before the open-loop passes measure, so the charge that its
# output gate shares at release is inside the preset; the phase detector stays
# cleared until just before the first reference edge
HOLD_RELEASE = 1e-9
EDGE_AFTER = 1e-9


# longest transient the loop bench allows, inside its sign-off time limit
RUN_SECONDS = 5400

# At tt ngspice's dynamic and true gmin stepping both fail on the top before source
# stepping finds its operating point, which costs about 45 s of CPU a deck. Once a run's
# first top deck shows that, its later decks go straight to source stepping, which starts
# afresh and gives the same operating point and waves to the last digit.
GMIN_FAILED = ("true gmin stepping failed", "source stepping completed")
source_stepping = False

SUPPLIES = ["vdd_vco", "vdd_pre", "vdd_cml", "vdd_buf", "vdd_cp", "vdd_bias", "vccd", "vdd_lane"]


def supplies(vdd):
    return "\n".join(f"v{name} {name} 0 {vdd}" for name in SUPPLIES)


def band_sources(code, vdd):
    lines = []
    for bit in range(4):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"vband{bit} band{bit}_src 0 {level}\nrband{bit} band{bit}_src band{bit} 1k")
    return "\n".join(lines)


def trim_sources(code, vdd):
    """The offset trim's sign and magnitude pins at code, through a driver's impedance."""
    sign, magnitude = trimcode.bits(code)
    pins = ["trim_sign"] + [f"trim_m{bit}" for bit in range(trimcode.BITS)]
    return "\n".join(f"v{pin} {pin}_src 0 {vdd if level else 0.0}\nr{pin} {pin}_src {pin} 1k"
                     for pin, level in zip(pins, [sign] + magnitude))


def store_code(vctrl, vdd):
    """The store's code just below vctrl, as the logic tracks it in lock."""
    units = vctrl / vdd * STORE_UNITS - STORE_FLOOR
    return min(STORE_CODES - 1, max(0, int(np.floor(units))))


def store_volts(code, vdd):
    return vdd * (STORE_FLOOR + code) / STORE_UNITS


def store_source(vctrl, vdd):
    """The store's output, vset, at the tracked code through the string's resistance."""
    level = store_volts(store_code(vctrl, vdd), vdd)
    return f"vvset vset_src 0 {level:.6f}\nrvset vset_src vset {STORE_OHMS:g}"


def control(name, high_until, vdd):
    """A control held high until high_until, then low, through a driver's impedance."""
    return (f"v{name} {name}_src 0 pwl(0 {vdd} {high_until:.6e} {vdd} {high_until + EDGE:.6e} 0)\n"
            f"r{name} {name}_src {name} 200")


def reference(first_edge, vdd):
    """125 MHz reference with 100 ps edges through 50 ohm; none when first_edge is None."""
    if first_edge is None:
        return f"vref ref_src 0 0\nrref ref_src ref_clk 50"
    return (f"vref ref_src 0 pulse(0 {vdd} {first_edge - EDGE / 2:.6e} {EDGE} {EDGE} "
            f"{T_REF / 2 - EDGE:.6e} {T_REF})\nrref ref_src ref_clk 50")


def transient(stop):
    return f"tran 2p {stop:.6e} 0 5p"


def wave_vectors(extra=()):
    return " ".join(("v(ref_clk) v(div_clk) v(vctrl) v(xpll.xfilter.n1) v(xpll.ip) v(xpll.in) v(xpll.up) v(xpll.dn)",
                     *extra))


def transistor_deck(vdd, band, vctrl, jump, stop, first_ref=None, extra=(), start=None, paused=False, trim=0):
    """vctrl presets the filter; jump is the step that the varactors' charge gives vctrl at start-up.
    A paused deck leaves the transient to commands sent through ngspice's pipe.

    KLU solves the top about a fifth faster than the default solver, with the same time
    steps and phase errors to a few fs."""
    close = stop + 1e-9 if first_ref is None else first_ref - 2e-9
    common = vdd / 2
    start = "".join(f" v({node})={value:.5f}" for node, value in (start or {}).items())
    analysis = "" if paused else f"{transient(stop)}\nrusage time\nwrdata waves.txt {wave_vectors(extra)}\n"
    stepping = " gminsteps=0" if source_stepping else ""
    return f"""caiq loop on transistors
{sim.preamble(parents=["qvco", "caiq_pll"])}
{supplies(vdd)}
{reference(first_ref, vdd)}
{band_sources(band, vdd)}
{trim_sources(trim, vdd)}
{control("div_rst", RELEASE, vdd)}
{control("clr", close, vdd)}
{control("hold", HOLD_RELEASE, vdd)}
ven_bias en_bias 0 {vdd}
ven en 0 {vdd}
vtie tie 0 0
{store_source(vctrl, vdd)}
xpll ref_clk div_clk div4_clk win clr hold tie vset div_rst en_bias en band0 band1 band2 band3
+ trim_sign trim_m0 trim_m1 trim_m2 trim_m3 trim_m4 trim_m5 late vctrl
+ ck_e_i_p ck_e_i_n ck_e_q_p ck_e_q_n ck_w_i_p ck_w_i_n ck_w_q_p ck_w_q_n
+ vdd_vco vdd_pre vdd_cml vdd_buf vdd_cp vdd_bias vccd vdd_lane 0 caiq_pll
.ic v(vctrl)={vctrl - jump:.6f} v(xpll.xfilter.n1)={vctrl:.6f} v(xpll.ip)={common + 0.15:.4f} v(xpll.in)={common - 0.15:.4f}
.ic v(div_rst)={vdd}{start}
.options method=trap reltol=1e-4 klu{stepping}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}.endc
.end
"""


def run_top(deck, name, directory, **options):
    """sim.run for a top deck; a log in which gmin stepping failed sends later decks
    straight to source stepping."""
    global source_stepping
    text = sim.run(deck, name, directory, **options)
    if gmin_failed(text):
        source_stepping = True
    return text


def gmin_failed(log_text):
    """Whether ngspice's log shows gmin stepping failing and source stepping finding the
    operating point."""
    if not isinstance(log_text, str):
        return False
    lowered = log_text.lower()
    return all(note in lowered for note in GMIN_FAILED)


def phase_errors(waves, vdd, start):
    """div minus ref at each reference edge from start on, in seconds."""
    ref = measure.crossings(waves["time"], waves["v(ref_clk)"], vdd / 2)
    div = measure.crossings(waves["time"], waves["v(div_clk)"], vdd / 2)
    ref = ref[ref >= start - 1e-12]
    return ref, measure.edge_offsets(ref, div, T_REF / 2)


def analysis_seconds(log_text):
    """CPU time of the transient from ngspice's rusage report."""
    found = re.findall(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)", log_text, re.MULTILINE)
    if not found:
        raise measure.MeasureError("no analysis time in the ngspice log")
    try:
        seconds = float(found[-1])
    except ValueError as error:
        raise measure.MeasureError(f"unreadable analysis time {found[-1]!r}") from error
    if not np.isfinite(seconds) or seconds <= 0:
        raise measure.MeasureError(f"analysis time {seconds} is not positive")
    return seconds


def oscillator(waves, start, stop):
    t = waves["time"]
    keep = (t >= start) & (t <= stop)
    return measure.differential(t[keep], waves["v(xpll.ip)"][keep], waves["v(xpll.in)"][keep])


def first_divided_edge(waves, vdd):
    edges = measure.crossings(waves["time"], waves["v(div_clk)"], vdd / 2)
    edges = edges[edges > RELEASE]
    if edges.size == 0:
        raise measure.MeasureError("the divider gave no edge after its release")
    return edges[0]


def first_edge_lag(waves, vdd, frequency):
    """How much later than its first the divider's second edge after the release comes,
    beyond 32 cycles at frequency: the first edge's latency less the steady one."""
    edges = measure.crossings(waves["time"], waves["v(div_clk)"], vdd / 2)
    edges = edges[edges > RELEASE]
    if edges.size < 2:
        raise measure.MeasureError("the divider gave fewer than two edges after its release")
    if not frequency > 0:
        raise measure.MeasureError("the oscillator's frequency must be positive")
    return float(edges[1] - edges[0] - DIVIDE / frequency)


def warm_up(directory, vdd, band, vctrl, tag):
    """A longer open-loop run whose last cycles give the slow nodes' running averages."""
    probes = [f"v({node})" for node in SLOW_NODES]
    name = f"{tag}_warm"
    run_top(transistor_deck(vdd, band, vctrl, 0.0, WARM_UP, extra=probes), name, directory / name)
    waves = sim.read_vectors(directory / name / "waves.txt")
    late = waves["time"] >= WARM_UP - 4e-9
    start = {node: float(np.mean(waves[f"v({node})"][late])) for node in SLOW_NODES}
    jump = start_step(waves, vctrl)
    print(f"# warm-up {name}: " + ", ".join(f"{node} {value:.4f} V" for node, value in start.items())
          + f", vctrl step {jump * 1e3:.2f} mV")
    return start, jump


def start_step(waves, vctrl):
    """The step that the varactors' charge gives vctrl as the oscillator starts, in a run
    whose filter starts at rest at vctrl."""
    t = waves["time"]
    early = (t >= STEP_WINDOW[0]) & (t <= STEP_WINDOW[1])
    if t[-1] < STEP_WINDOW[1] - 1e-12 or early.sum() < 10:
        raise measure.MeasureError("the run does not cover the start-up step")
    values = waves["v(vctrl)"][early]
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("vctrl is not finite during the start-up step")
    return float(np.mean(values) - vctrl)


def in_top(running):
    """Slow nodes' values from the oscillator deck, which flattens the top, named as in the top."""
    missing = [node for node in SLOW_NODES_IN_TOP if node not in running]
    if missing:
        raise measure.MeasureError(f"no running value for {missing}")
    values = {f"xpll.{node}": float(running[node]) for node in SLOW_NODES_IN_TOP}
    if not all(np.isfinite(value) for value in values.values()):
        raise measure.MeasureError("a running value is not finite")
    return values


def start_up(directory, vdd, band, vctrl, tag):
    """The start-up step alone, from an open-loop run that stops just after its window.

    The run matches the warm-up's time steps up to then, so the step is the warm-up's."""
    name = f"{tag}_start"
    run_top(transistor_deck(vdd, band, vctrl, 0.0, STEP_WINDOW[1] + 0.5e-9), name, directory / name)
    jump = start_step(sim.read_vectors(directory / name / "waves.txt"), vctrl)
    print(f"# start-up {name}: vctrl step {jump * 1e3:.2f} mV")
    return jump


def settling_drift(waves, kvco, early, late):
    """Frequency gained between two windows (start, stop) while the slow nodes settle,
    with the part that vctrl's own movement explains taken out."""
    t = waves["time"]
    spans = [(t >= first) & (t <= last) for first, last in (early, late)]
    if not all(span.sum() > 10 for span in spans):
        raise measure.MeasureError("the run does not cover both windows")
    frequencies = [oscillator(waves, *window) for window in (early, late)]
    volts = [float(np.mean(waves["v(vctrl)"][span])) for span in spans]
    return frequencies[1] - frequencies[0] - kvco * (volts[1] - volts[0])


# pump nets whose operating point follows vctrl and the supply; the controls' own
# inverters are left to the deck's operating point
PUMP_UNPINNED = ("holdb", "tieb")


def pump_running(directory, vdd, vctrl, name):
    """The pump's own nets at its operating point with vctrl held at vctrl, the phase
    detector cleared and the output joined: {node in the top: volts}.

    The transistor runs start vctrl below its running value by the varactors' step, so
    without these the replica amplifier and the dummy buffer would first settle to that
    lower voltage and then follow the step for tens of ns."""
    deck = f"""caiq pump operating point
{sim.preamble()}
vvdd vdd 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold hold 0 0
vtie tie 0 0
vctrl vctrl 0 {vctrl:.6f}
xpump up upb dn dnb hold tie vctrl vctrl tref_pump vdd 0 pump
.control
op
print all
.endc
.end
"""
    text = sim.run(deck, name, directory / name)
    return pump_nodes(text)


def pump_nodes(text):
    """Pump nets and their volts from ngspice's 'print all' after an operating point."""
    nodes = {}
    for line in text.splitlines():
        match = re.match(r"^xpump\.([a-z0-9_]+)\s+=\s+(\S+)\s*$", line.strip(), re.IGNORECASE)
        if not match or match.group(1).lower() in PUMP_UNPINNED:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise measure.MeasureError(f"unreadable pump node {line.strip()!r}") from error
        if not np.isfinite(value):
            raise measure.MeasureError(f"pump node {match.group(1)} is not finite")
        nodes[f"xpll.xpump.{match.group(1).lower()}"] = value
    for needed in ("rm", "nd", "dummy", "out"):
        if f"xpll.xpump.{needed}" not in nodes:
            raise measure.MeasureError(f"no pump node {needed} in the operating point")
    return nodes


def preset_passes(directory, vdd, band, vctrl, kvco, tag, running=None):
    """Open-loop passes that bring the oscillator to 4 GHz with the filter at rest, and find
    the first divided edge after the divider's release.

    The slow nodes still settle after the short window that each pass measures, so the
    first pass runs as long as the warm-up and gives the frequency still to come; the
    passes aim that much low, and the oscillator reaches 4 GHz as the nodes settle.
    running gives the slow nodes' values from an oscillator warm-up with the top's loads
    in the same band, and then only the start-up step is run here."""
    if running is None:
        start, jump = warm_up(directory, vdd, band, vctrl, tag)
    else:
        start = in_top(running)
        jump = start_up(directory, vdd, band, vctrl, tag)
    window = (SETTLED, RELEASE + 2.5e-9)
    drift = None
    # the retimed release puts the first divided edge a reference period or more after
    # div_rst falls, past the window, so every pass after the first runs on to it
    first_edge = None
    points = []
    steps = []
    for attempt in range(7):
        name = f"{tag}_preset{attempt}"
        stop = WARM_UP if drift is None else max(window[1], first_edge + EDGE_AFTER)
        pinned = {**start, **pump_running(directory, vdd, vctrl, f"{name}_pump")}
        run_top(transistor_deck(vdd, band, vctrl, jump, stop, start=pinned), name, directory / name)
        waves = sim.read_vectors(directory / name / "waves.txt")
        frequency = oscillator(waves, *window)
        if drift is None:
            drift = settling_drift(waves, kvco, window, (WARM_UP - DRIFT_WINDOW, WARM_UP))
            # the first pass runs past the second divided edge
            lag = first_edge_lag(waves, vdd, frequency + drift)
        edge = first_divided_edge(waves, vdd)
        first_edge = edge if first_edge is None else first_edge
        inside = (waves["time"] >= window[0]) & (waves["time"] <= window[1])
        offset = np.mean(waves["v(vctrl)"][inside] - waves["v(xpll.xfilter.n1)"][inside])
        points.append((vctrl + offset, frequency))
        steps.append((jump, offset))
        print(f"# preset pass {name}: vctrl {vctrl:.5f} V, jump {jump * 1e3:.2f} mV, "
              f"{frequency / 1e9:.6f} GHz, settling drift {drift / 1e6:.3f} MHz, "
              f"vctrl over filter {offset * 1e3:.2f} mV, first divided edge {edge * 1e9:.4f} ns")
        if abs(frequency + drift - F_TARGET) < FREQUENCY_TOLERANCE and abs(offset) < 1e-3:
            vlock = float(np.mean(waves["v(vctrl)"][inside])) + (F_TARGET - frequency - drift) / kvco
            return {"vctrl": vctrl, "jump": jump, "edge": edge, "start": pinned, "vlock": vlock,
                    "drift": drift, "kvco": kvco, "lag": lag}
        if len(points) >= 2 and abs(points[-1][0] - points[-2][0]) > 1e-4:
            kvco = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        # part of the step relaxes into C1 within the window, so the offset falls by
        # about half of a rise in the jump; a secant follows once two passes differ
        gain = 0.5
        if len(steps) >= 2 and abs(steps[-1][0] - steps[-2][0]) > 1e-4:
            gain = -(steps[-1][1] - steps[-2][1]) / (steps[-1][0] - steps[-2][0])
            gain = min(max(gain, 0.2), 1.0)
        jump += offset / gain
        vctrl += offset + (F_TARGET - drift - frequency) / kvco
    raise sim.SimError(f"{tag}: the oscillator did not settle at 4 GHz with the filter at rest: {points}")


def transistor_run(directory, vdd, band, preset, start_error, cycles, tag, extra=(), filter_offset=0.0,
                   pause=None, trim=0, steady=False):
    """A closed-loop run from a preset, with the first reference edge start_error before
    the first divided edge; filter_offset moves both filter nodes from the preset, and
    the first divided edge then comes later by the phase that the lower frequency loses.

    steady places the reference so that the divider's second and later edges come
    start_error late, its first edge earlier by the first edge's lag.

    Without pause the run lasts cycles. With pause it lasts at most cycles, and ngspice
    waits at each time that pause(first_ref, waves) returns, waves holding the reference
    and the divided clock so far (None before the start), until pause returns None."""
    vctrl = preset["vctrl"] + filter_offset
    start = preset["start"]
    edge = preset["edge"]
    if filter_offset:
        start = {**start, **pump_running(directory, vdd, vctrl, f"{tag}_pump")}
        edge -= edge * preset["kvco"] * filter_offset / F_TARGET
    # a steady start puts the divider's later edges, not its first, start_error late
    first_ref = edge - start_error + (preset["lag"] if steady else 0.0)
    stop = first_ref + cycles * T_REF + 1e-9
    deck = transistor_deck(vdd, band, vctrl, preset["jump"], stop, first_ref, extra, start,
                           paused=pause is not None, trim=trim)
    if pause is None:
        run_top(deck, tag, directory / tag, timeout=RUN_SECONDS)
    else:
        paused_run(deck, tag, directory / tag, stop, lambda waves: pause(first_ref, waves), wave_vectors(extra))
    return first_ref, sim.read_vectors(directory / tag / "waves.txt")


SEGMENT = "segment.txt"


class Pipe(sim.Session):
    """A session started at once that holds its simulator slot, and one time-out, for as
    long as it lives."""

    def __init__(self, deck, name, directory, timeout):
        super().__init__(deck, name, directory, timeout)
        self.slot = sim.simulator_slot()
        self.slot.__enter__()
        try:
            self.launch()
        except OSError:
            self.slot.__exit__(None, None, None)
            raise
        self.timer = threading.Timer(timeout, self.process.kill)
        self.timer.start()

    def send(self, command):
        return self.exchange(command, self.timer)

    def close(self):
        self.timer.cancel()
        code = super().close()
        self.slot.__exit__(None, None, None)
        return code


def paused_run(deck, name, directory, stop, pause, vectors, timeout=RUN_SECONDS):
    """The transient of a paused deck up to stop, waiting at each time that pause(waves)
    returns and ending where it returns None; the last waves go to waves.txt."""
    pipe = Pipe(deck, name, directory, timeout)
    try:
        pipe.send("set noaskquit")
        at = pause(None)
        if at is None or not at < stop:
            raise sim.SimError(f"{name}: first pause at {at} s, the run stops at {stop:g} s")
        pipe.send(f"stop when time > {at:.6e}")
        pipe.send(transient(stop))
        while True:
            # ngspice only prints a message when wrdata cannot write, so a stale segment
            # is removed first
            (directory / SEGMENT).unlink(missing_ok=True)
            pipe.send(f"wrdata {SEGMENT} v(ref_clk) v(div_clk)")
            waves = sim.read_vectors(directory / SEGMENT)
            if waves["time"][-1] < at:
                raise sim.SimError(f"{name}: the transient ended at {waves['time'][-1]:g} s, before {at:g} s")
            at = pause(waves)
            if at is None:
                break
            if not at < stop:
                raise sim.SimError(f"{name}: pause at {at:g} s, past the run's stop at {stop:g} s")
            pipe.send("delete all")
            pipe.send(f"stop when time > {at:.6e}")
            pipe.send("resume")
        pipe.send("rusage time")
        (directory / "waves.txt").unlink(missing_ok=True)
        pipe.send(f"wrdata waves.txt {vectors}")
    finally:
        code = pipe.close()
    if code != 0:
        raise sim.SimError(f"{name}: ngspice exit {code}")
