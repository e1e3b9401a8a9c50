"""Quadrature oscillator runs: the qvco with its coils and the top's loads at one band code and vctrl."""
import concurrent.futures
import os
import pathlib
import re

import numpy as np

from . import measure, sim, top

TARGET_HZ = 4.0e9
CONTROL_LOW = 0.4
CONTROL_HIGH = 1.3
CONTROL_MID = 0.85
# a point's run: the slow nodes start at their running values, and from 7 ns on the
# frequency lies within 0.02% of a 16 ns run's last 8 ns at every code at tt
STOP = 12e-9
SETTLED = 7e-9
# the vco bench's band ends and tuning points: the mean from 8 to 10 ns lies within
# 0.2 MHz of the 7 to 12 ns mean above at every point at tt
SURVEY_STOP = 10e-9
SURVEY_SETTLED = 8e-9
# the slow vctrl ramp that gives the varactors' load needs a longer run
RAMP_STOP = 20e-9
PROCESSES = 4
MIN_AMPLITUDE = 0.1
# simulator options added to every deck's own: KLU solves the oscillator deck about an
# eighth faster than the default solver, with every band end of the VCO bench the same
# to 0.1 MHz at tt (590 s against 519 s of CPU for the bench, run alone)
OPTIONS = ("klu",)
SUPPLY_CURRENT = "i(vdd)"
VECTORS = ("time", "v(ip)", "v(in)", "v(qp)", "v(qn)", SUPPLY_CURRENT, "i(vctrl)")

# blocks of the top that hang on vctrl or the phase detector and do not load the tanks
LOOP_ONLY = ("xpfd", "xpump", "xfilter", "xarbiter", "xtrim", "cw_ref", "cw_up", "cw_dn", "cw_pump_hold")

# divider release; the chain runs during every oscillator run, as in the loop
DIVIDER_RELEASE = 1e-9

# nodes that settle over tens of ns once the oscillator runs, with the top flattened
SLOW_NODES = top.SLOW_NODES_IN_TOP
WARM_UP = top.WARM_UP
WARM_WINDOW = 4e-9


def netlist_cells():
    text = pathlib.Path(sim.env("SIGNOFF_NETLIST")).read_text(errors="replace")
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))


def top_loads(text=None):
    """Body of caiq_pll without its loop blocks, flattened: its ports and nets become the
    deck's nets and vss is ground. Returns the lines and the subcircuits they call."""
    if text is None:
        text = (sim.ROOT / "ip" / "caiq_pll.spice").read_text()
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+caiq_pll\b.*?$(.*?)^\.ends", joined, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise measure.MeasureError("no caiq_pll subcircuit in the top netlist")
    lines = []
    called = set()
    dropped = set()
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() in LOOP_ONLY:
            dropped.add(words[0].lower())
            continue
        if words[0].lower().startswith("x"):
            called.add(next(word for word in reversed(words) if "=" not in word))
        lines.append(" ".join("0" if word == "vss" else word for word in words))
    # a wire load may come and go with its net; the loop's blocks must be there
    missing = {name for name in LOOP_ONLY if name.startswith("x")} - dropped
    if missing or "qvco" not in called:
        raise measure.MeasureError(f"caiq_pll has changed: {sorted(missing)} not found or no qvco")
    return lines, called


def outside_netlist(cells):
    """Leaf blocks that the oscillator's loads call and the bench's netlist lacks."""
    _, called = top_loads()
    return sorted(called - set(cells) - {"qvco"})


def deck(code, vctrl, name, cells, ramp=None, kick=None, stop=STOP, start=None, probes=()):
    """One transient of the oscillator with the top's loads, bias and step settings.

    ramp=(v_end, t_start, t_end) moves vctrl slowly during the run, kick replaces the
    default start-up initial conditions, and start gives slow nodes their running values."""
    vdd = float(sim.env("SIGNOFF_VDD"))
    if ramp:
        end, ramp_start, ramp_stop = ramp
        source = f"vctrl vctrl 0 pwl(0 {vctrl} {ramp_start:g} {vctrl} {ramp_stop:g} {end} 1 {end})"
    else:
        source = f"vctrl vctrl 0 {vctrl}"
    lines, _ = top_loads()
    parents = ("qvco",) + tuple(outside_netlist(cells))
    initial = "".join(f" v({node})={value:.5f}" for node, value in (start or {}).items())
    return f"""vco code {code} vctrl {vctrl}
{sim.preamble(parents=parents)}

{supplies(vdd)}
{top.band_sources(code, vdd)}
{top.control("div_rst", DIVIDER_RELEASE, vdd)}
ven_bias en_bias 0 {vdd}
ven en 0 {vdd}
{source}

{chr(10).join(lines)}

{default_kick(vdd) if kick is None else kick}
.ic v(div_rst)={vdd}{initial}
.options method=trap reltol=1e-4{"".join(" " + option for option in OPTIONS)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {stop:g} 0 5p
wrdata {name}.txt {" ".join(VECTORS[1:])} {" ".join(probes)}
.endc
.end
"""


def supplies(vdd):
    """The top's supplies, the oscillator's own through source vdd for its current."""
    lines = top.supplies(vdd).splitlines()
    return "\n".join(f"vdd vdd_vco 0 {vdd}" if line.startswith("vvdd_vco ") else line for line in lines)


def default_kick(vdd):
    return f"""* kick toward the i-leads-q sequence, as in the loop's decks
.ic v(ip)={vdd / 2 + 0.15:.4f} v(in)={vdd / 2 - 0.15:.4f}"""


def figures(vectors, start=SETTLED):
    """Frequency, differential amplitude, supply current and I-to-Q phase after start."""
    missing = [name for name in VECTORS if name not in vectors]
    if missing:
        raise measure.MeasureError(f"vectors missing: {missing}")
    t = vectors["time"]
    vi = vectors["v(ip)"] - vectors["v(in)"]
    vq = vectors["v(qp)"] - vectors["v(qn)"]
    edges = measure.crossings(t, vi, 0.0)
    edges = edges[edges >= start]
    if edges.size < 5:
        raise measure.MeasureError(f"only {edges.size} cycles after {start:g} s")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    window = (t >= edges[0]) & (t <= edges[-1])
    amplitude = (vi[window].max() - vi[window].min()) / 2
    if amplitude < MIN_AMPLITUDE:
        raise measure.MeasureError(f"not oscillating: {amplitude:.3g} V differential")
    current = -cycle_mean(t, vectors[SUPPLY_CURRENT], edges[0], edges[-1])
    return {
        "f_hz": 1 / period,
        "amplitude_v": amplitude,
        "current_a": current,
        "quad_phase_deg": quadrature_phase(t, vi, vq, start),
    }


def quadrature_phase(t, vi, vq, start=0.0):
    """Mean phase of vi ahead of vq in degrees, in (-180, 180]: positive when I leads."""
    rise_i = measure.crossings(t, vi, 0.0)
    rise_q = measure.crossings(t, vq, 0.0)
    rise_i = rise_i[rise_i >= start]
    rise_q = rise_q[rise_q >= start]
    if rise_i.size < 3 or rise_q.size < 2:
        raise measure.MeasureError("too few edges for a phase")
    period = np.mean(np.diff(rise_i))
    phases = []
    for edge in rise_i[:-1]:
        later = rise_q[rise_q >= edge]
        if later.size:
            phases.append((later[0] - edge) / period * 360.0)
    if not phases:
        raise measure.MeasureError("no q edge follows an i edge")
    phase = float(np.mean(phases)) % 360.0
    return phase - 360.0 if phase > 180.0 else phase


def cycle_mean(t, value, first, last):
    """Mean of value between two times, by trapezoidal integration on the sample grid."""
    return cycle_integral(t, value, first, last) / (last - first)


def cycle_integral(t, value, first, last):
    t = np.asarray(t, float)
    value = np.asarray(value, float)
    if not (t[0] <= first < last <= t[-1]):
        raise measure.MeasureError("integration window outside the waveform")
    inside = (t > first) & (t < last)
    grid = np.concatenate(([first], t[inside], [last]))
    samples = np.interp(grid, t, value)
    return float(np.trapezoid(samples, grid))


def vctrl_capacitance(vectors, v_start, v_end, settle, stop):
    """Capacitance on vctrl from the charge its source delivers over a slow ramp.

    The charge is integrated between rising zero crossings of the i tank, one
    before the ramp and one after it, so the large ripple at twice the
    oscillation frequency cancels."""
    t = vectors["time"]
    vi = vectors["v(ip)"] - vectors["v(in)"]
    edges = measure.crossings(t, vi, 0.0)
    before = edges[(edges >= settle[0]) & (edges <= settle[1])]
    after = edges[edges >= stop]
    if before.size == 0 or after.size == 0 or v_end == v_start:
        raise measure.MeasureError("no cycle edge around the ramp")
    # the source's branch current is positive into its plus node
    charge = -cycle_integral(t, vectors["i(vctrl)"], before[-1], after[0])
    return charge / (v_end - v_start)


def run_point(code, vctrl, workdir, cells=None, ramp=None, tag="", kick=None, stop=STOP, start=None,
              probes=()):
    cells = netlist_cells() if cells is None else cells
    name = f"vco_c{code:02d}_v{int(round(vctrl * 1000)):04d}{tag}"
    sim.run(deck(code, vctrl, name, cells, ramp, kick, stop, start, probes), name, workdir)
    return sim.read_vectors(pathlib.Path(workdir) / f"{name}.txt")


def warm_up(code, vctrl, workdir, cells=None):
    """Running averages of the slow nodes over the last cycles of a long run."""
    probes = [f"v({node})" for node in SLOW_NODES]
    vectors = run_point(code, vctrl, workdir, cells, tag="_warm", stop=WARM_UP, probes=probes)
    return running_values(vectors, WARM_UP)


def running_values(vectors, stop, window=WARM_WINDOW):
    t = vectors["time"]
    if t[-1] < stop - 1e-12:
        raise measure.MeasureError(f"warm-up ends at {t[-1]:g} s, before {stop:g} s")
    late = t >= stop - window
    values = {}
    for node in SLOW_NODES:
        samples = vectors.get(f"v({node})")
        if samples is None or not np.all(np.isfinite(samples[late])):
            raise measure.MeasureError(f"warm-up has no finite v({node})")
        values[node] = float(np.mean(samples[late]))
    return values


def measure_points(points, workdir, processes=PROCESSES, start=None, stop=STOP, settled=SETTLED):
    """figures() for each (code, vctrl), at most processes ngspice runs at once; start
    gives the slow nodes their running values."""
    cells = netlist_cells()

    def one(point):
        code, vctrl = point
        return figures(run_point(code, vctrl, workdir, cells, start=start, stop=stop), settled)

    with concurrent.futures.ThreadPoolExecutor(max_workers=processes) as pool:
        return list(pool.map(one, points))


def tuning(code, vctrls, workdir, processes=PROCESSES, start=None):
    """[(vctrl, f_hz)] for one band code."""
    results = measure_points([(code, v) for v in vctrls], workdir, processes, start)
    return [(v, r["f_hz"]) for v, r in zip(vctrls, results)]


def fit(points, target=TARGET_HZ):
    """Lock vctrl and Kvco (Hz/V) where the piecewise-linear tuning curve meets target."""
    points = sorted((float(v), float(f)) for v, f in points)
    if len(points) < 2 or not all(np.isfinite(points).ravel()):
        raise measure.MeasureError("need two or more finite tuning points")
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v1 == v0:
            raise measure.MeasureError("repeated vctrl in tuning points")
        if min(f0, f1) <= target <= max(f0, f1) and f1 != f0:
            slope = (f1 - f0) / (v1 - v0)
            return v0 + (target - f0) / slope, slope
    raise measure.MeasureError(f"{target:g} Hz is outside the tuning points")


def overlaps_pct(bottoms, tops, reference=TARGET_HZ):
    """Overlap of each pair of adjacent codes, as % of reference.

    bottoms[k] is code k at the lowest control voltage and tops[k] code k at
    the highest; code k+1 is the lower band, so its top must pass code k's bottom."""
    if len(bottoms) != len(tops) or len(bottoms) < 2:
        raise measure.MeasureError("need matching bottoms and tops for two or more codes")
    values = np.asarray(bottoms, float), np.asarray(tops, float)
    if not all(np.all(np.isfinite(v)) for v in values):
        raise measure.MeasureError("tuning ends are not finite")
    return [(tops[k + 1] - bottoms[k]) / reference * 100.0 for k in range(len(bottoms) - 1)]


def lock_band(bottoms, tops, target=TARGET_HZ, mid=CONTROL_MID):
    """Code whose end-to-end line puts target nearest mid control, or None."""
    best = None
    for code, (bottom, top) in enumerate(zip(bottoms, tops)):
        if top == bottom or not min(bottom, top) <= target <= max(bottom, top):
            continue
        vctrl = CONTROL_LOW + (target - bottom) / (top - bottom) * (CONTROL_HIGH - CONTROL_LOW)
        if best is None or abs(vctrl - mid) < abs(best[1] - mid):
            best = (code, vctrl)
    return None if best is None else best[0]


def workdir():
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
