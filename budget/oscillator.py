"""Free-running phase noise of the QVCO from its impulse sensitivity and its device noise."""
import concurrent.futures
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

from benchlib import measure, sim, top, vco  # noqa: E402

BOLTZMANN = 1.380649e-23

# kicks: 0.1 fC against about 0.8 pC of charge swing on each tank
KICK_CHARGE = 0.1e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 1e-12
PARTS = 2
KICKS_PER_PART = 12
# the slow nodes start at their running values, but the q tank starts at rest and the
# tanks reach quadrature slowly: at tt they are still 0.6 degrees from it at 10 ns, and a
# kick at 5 ns moved the phase 15% less than one at 30 ns, so the kicks start at 20 ns;
# once settled, a kick's step is within 0.7% of its final value 8 cycles later at slow
SPACING_CYCLES = 8
SETTLE = 20e-9
HALF_KICKS = 5
# the kick slots are placed with the period of the warm-up's last cycles, because 0.2% off
# the real period already leaves a quarter of the cycle unkicked; the kicks' own phases
# are measured
WARM_WINDOW = 10e-9
# 200 steps a cycle for the step-size check, against the vco deck's 5 ps
MAIN_STEP = 5e-12
FINE_STEP = 1.25e-12
FINE_READ_CYCLES = 6
STEP_CHECK_AT = 3e-9
TRAN_LINE = "tran 2p {stop:g} 0 5p"
LINEARITY_RANGE = (0.9, 1.1)
PROCESSES = 3

BIAS_POINTS = 16
NOISE_DECKS = 2
FLICKER_HZ = 1e5
# the internal nodes of the core are held at the cycle's values through 10 H, a short at
# the operating point and open at 100 kHz and above, so that the operating point is the
# running one while the device noise still finds its own paths
FEED_HENRY = 10.0
# the divider sits in reset at the noise deck's operating points (div_rst high, as before
# its release), and each of them starts from that state. Started from zero, a third of them
# failed gmin stepping and went on to source stepping, and the two decks took twice as long
# at slow
CML_SWING = 0.55
GRID = 720
OFFSET_HZ = 1e6

# devices whose noise reaches both tanks through the tails' shared gate
SHARED = ("xbias.", "xqvco.xen_", "xqvco.xpass_", "xqvco.xoff", "rband", "rdiv_rst")
CATEGORIES = (
    ("tank", r"xcoil_|xqvco\.x(fix|var|bank)"),
    ("tail", r"xqvco\.xtail"),
    ("core", r"xqvco\.xc?[np][iq][12]_"),
    ("bias", "|".join(re.escape(prefix) for prefix in SHARED)),
)
GENERATORS = ("thermal", "1overf", "id", "rd", "rs", "rg", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
              "igs", "igd", "igb")

# the noise bench's lock points are its own; these are where the logic's search put the
# loop in the last recorded runs
DEVELOPMENT = {"slow": (4, 0.68), "tt": (7, 0.72), "fast": (10, 0.69)}


class NoiseError(measure.MeasureError):
    pass


# kick placement and readout

def kick_slots(period, parts=PARTS, per_part=KICKS_PER_PART, settle=SETTLE, spacing=SPACING_CYCLES):
    """Start of every kick slot, [part][slot]. A part's slots are spacing cycles apart, the
    parts are whole cycles apart from each other, and their phases interleave so that all
    of them cover the cycle evenly."""
    total = parts * per_part
    apart = spacing // parts
    return [[settle + (slot * spacing + part * apart + (slot * parts + part) / total) * period
             for slot in range(per_part)] for part in range(parts)]


def kick_source(starts, charges, width=KICK_WIDTH, edge=KICK_EDGE):
    """A current source from in to ip with one trapezoid of charge at each start; a zero
    charge keeps its breakpoints."""
    if len(starts) != len(charges) or not len(starts):
        raise NoiseError("kick starts and charges do not match")
    points = ["0 0"]
    for start, charge in sorted(zip(starts, charges)):
        amps = charge / width
        points.append(f"{start:.6e} 0 {start + edge:.6e} {amps:.6g} {start + width:.6e} {amps:.6g} "
                      f"{start + width + edge:.6e} 0")
    return f"ikick in ip pwl({' '.join(points)})"


def kick_center(start, width=KICK_WIDTH, edge=KICK_EDGE):
    return start + (width + edge) / 2


def tank_edges(vectors):
    """Zero crossings of both tanks, rising and falling, as four arrays."""
    edges = []
    for plus, minus in (("v(ip)", "v(in)"), ("v(qp)", "v(qn)")):
        if plus not in vectors or minus not in vectors:
            raise NoiseError(f"no {plus} or {minus} in the run")
        difference = vectors[plus] - vectors[minus]
        for edge in ("rise", "fall"):
            edges.append(measure.crossings(vectors["time"], difference, 0.0, edge))
    return edges


def window_shift(reference, kicked, first, last):
    """Mean delay of the kicked run's edges behind the reference's between two times."""
    shifts = []
    for ours, theirs in zip(reference, kicked):
        inside = ours[(ours >= first) & (ours < last)]
        for edge in inside:
            nearest = theirs[np.argmin(np.abs(theirs - edge))]
            shifts.append(nearest - edge)
    if len(shifts) < 4:
        raise NoiseError(f"only {len(shifts)} edges between {first:g} and {last:g} s")
    return float(np.mean(shifts))


def phase_steps(reference, kicked, starts, stop, frequency):
    """Phase step of each kick (rad, positive for an advance), from the edges of both tanks in
    the cycle before it and in the cycle before the next kick or the run's end."""
    period = 1 / frequency
    ours, theirs = tank_edges(reference), tank_edges(kicked)
    starts = sorted(starts)
    ends = starts[1:] + [stop]
    steps = []
    for start, end in zip(starts, ends):
        if end - start < 2 * period:
            raise NoiseError(f"kicks at {start:g} and {end:g} s are closer than two cycles")
        before = window_shift(ours, theirs, start - period, start)
        after = window_shift(ours, theirs, end - period, end)
        steps.append(-2 * np.pi * frequency * (after - before))
    return np.array(steps)


def cycle_phase(vectors, times):
    """Phase of each time in the i tank's cycle of a run, 0 at its rising zero crossing."""
    vi = vectors["v(ip)"] - vectors["v(in)"]
    rises = measure.crossings(vectors["time"], vi, 0.0)
    phases = []
    for when in np.atleast_1d(times):
        index = np.searchsorted(rises, when) - 1
        if index < 0 or index + 1 >= rises.size:
            raise NoiseError(f"{when:g} s is not inside a whole cycle of the run")
        phases.append(2 * np.pi * (when - rises[index]) / (rises[index + 1] - rises[index]))
    return np.array(phases)


# cycle arithmetic

def periodic(phases, values, grid):
    """values at phases (rad), linearly interpolated over one cycle onto grid."""
    phases = np.asarray(phases, float)
    values = np.asarray(values, float)
    if phases.size < 2 or phases.shape != values.shape or not np.all(np.isfinite(values)) \
            or not np.all(np.isfinite(phases)):
        raise NoiseError("need two or more finite points over the cycle")
    wrapped = np.mod(phases, 2 * np.pi)
    order = np.argsort(wrapped)
    if np.any(np.diff(wrapped[order]) <= 0):
        raise NoiseError("repeated phase in the cycle")
    return np.interp(np.mod(grid, 2 * np.pi), wrapped[order], values[order], period=2 * np.pi)


def cycle_grid(points=GRID):
    return np.arange(points) * 2 * np.pi / points


def white_coefficient(isf_phase, isf, noise_phase, psd):
    """a of S_phi = a / f^2 (rad^2 Hz) from one set of sources: the cycle mean of
    (dphi/dq)^2 times their single-sided current density (A^2/Hz), over (2 pi)^2."""
    if np.any(np.asarray(psd, float) < 0):
        raise NoiseError("negative noise density")
    grid = cycle_grid()
    product = periodic(isf_phase, isf, grid) ** 2 * periodic(noise_phase, psd, grid)
    return float(np.mean(product)) / (2 * np.pi) ** 2


def flicker_mean(isf_phase, isf, noise_phase, amplitude):
    """Cycle mean of dphi/dq times a source's signed flicker amplitude, A at 1 Hz."""
    grid = cycle_grid()
    return float(np.mean(periodic(isf_phase, isf, grid) * periodic(noise_phase, amplitude, grid)))


def mean_coefficient(mean, tanks=2):
    """b of S_phi = b / f^3 from a flicker source's cycle mean (A at 1 Hz), or a of
    S_phi = a / f^2 from a white one's (A/sqrt(Hz)).

    A source of one tank has a twin in the other, independent of it, so its share doubles;
    a source on the shared bias drives both tanks at once, and the quarter-cycle shift
    leaves both means equal, so its amplitudes add (tanks=4)."""
    return tanks * mean ** 2 / (2 * np.pi) ** 2


def source_coefficients(isf_phase, isf, noise_phase, high, flicker, baseband=None, shared=False):
    """(a, b) of one noise source of the i tank from its signed densities over the cycle
    (A/sqrt(Hz)): high near f0, flicker at FLICKER_HZ, and the rest of its noise at
    FLICKER_HZ where it reaches the tank through the tails' current.

    The white part sums every harmonic of the cycle with the density near f0, both tanks
    alike. For a source that drives the tails, the cycle mean's part is taken with its
    baseband density instead, because the tail's capacitance hides most of it at f0."""
    high = np.asarray(high, float)
    tanks = 4 if shared else 2
    a = 2 * white_coefficient(isf_phase, isf, noise_phase, high ** 2)
    if baseband is not None:
        a -= mean_coefficient(flicker_mean(isf_phase, isf, noise_phase, high), 2)
        a += mean_coefficient(flicker_mean(isf_phase, isf, noise_phase, baseband), tanks)
    amplitude = np.asarray(flicker, float) * np.sqrt(FLICKER_HZ)
    b = mean_coefficient(flicker_mean(isf_phase, isf, noise_phase, amplitude), tanks)
    return a, b


def spectrum(white, flicker, offset):
    """S_phi at an offset, rad^2/Hz single-sided."""
    if offset <= 0:
        raise NoiseError("offset must be positive")
    return white / offset ** 2 + flicker / offset ** 3


def dbc(white, flicker, offset=OFFSET_HZ):
    value = spectrum(white, flicker, offset)
    if not np.isfinite(value) or value <= 0:
        raise NoiseError(f"phase noise {value} is not positive")
    return 10 * np.log10(value / 2)


def leeson_dbc(frequency, q, power, temperature, noise_factor, offset=OFFSET_HZ):
    """Leeson's L(f) = 2 F k T / P_s (f0 / (2 Q f))^2 in dBc/Hz, above the corner."""
    if min(frequency, q, power, temperature, noise_factor, offset) <= 0:
        raise NoiseError("Leeson's estimate needs positive inputs")
    return 10 * np.log10(2 * noise_factor * BOLTZMANN * temperature / power
                         * (frequency / (2 * q * offset)) ** 2)


# reading .noise

def category(device):
    for name, pattern in CATEGORIES:
        if re.match(pattern, device):
            return name
    return "loads"


def is_shared(device):
    return device.startswith(SHARED)


def noise_vectors(lines):
    """{device: (total, flicker, rest)} in A/sqrt(Hz) from ngspice's 'print all' of a noise
    plot with one summary a point; rest is every generator but the flicker one."""
    values = {}
    for line in lines:
        match = re.match(r"^(onoise\S*)\s*=\s*(\S+)\s*$", line.strip())
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise NoiseError(f"unreadable noise line {line.strip()!r}") from error
    if "onoise_spectrum" not in values:
        raise NoiseError("no onoise_spectrum in the noise output")
    total = values.pop("onoise_spectrum")
    generator = re.compile(r"^(.*)[._](" + "|".join(GENERATORS) + r")$")
    totals, parts = {}, {}
    for name, value in values.items():
        if not np.isfinite(value) or value < 0:
            raise NoiseError(f"{name} = {value}")
        match = generator.match(name)
        if match and match.group(1) in values:
            parts.setdefault(match.group(1), {})[match.group(2)] = value
        else:
            totals[name] = value
    if not totals:
        raise NoiseError("no device in the noise output")
    summed = np.sqrt(sum(value ** 2 for value in totals.values()))
    if abs(summed - total) > 1e-3 * total:
        raise NoiseError(f"devices sum to {summed:.4g}, not the total {total:.4g}")
    devices = {}
    for name, value in totals.items():
        own = parts.get(name, {})
        flicker = own.get("1overf", 0.0)
        rest = np.sqrt(sum(part ** 2 for key, part in own.items() if key != "1overf")) if own else value
        devices[device_name(name)] = (value, flicker, float(rest))
    return devices


def device_name(vector):
    """xqvco.xni1_0.msky130_fd_pr__nfet_01v8_lvt from onoise.m.xqvco.xni1_0...; rband0
    from onoise_rband0."""
    name = re.sub(r"^onoise[._]", "", vector)
    return re.sub(r"^[a-z]\.", "", name)


# the core's devices, nodes and groups

def qvco_devices(text=None):
    """{instance: (drain, source)} of the qvco's transistors, nodes as the oscillator deck
    names them."""
    if text is None:
        text = (sim.ROOT / "ip" / "qvco.spice").read_text()
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+qvco\s+(.*?)$(.*?)^\.ends", joined, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise NoiseError("no qvco subcircuit")
    ports = match.group(1).split()
    lines, _ = vco.top_loads()
    instance = next((line.split() for line in lines if line.split()[0].lower() == "xqvco"), None)
    if instance is None or len(instance) != len(ports) + 2:
        raise NoiseError("the top's xqvco line does not match the qvco's ports")
    outside = dict(zip(ports, instance[1:-1]))
    devices = {}
    for line in match.group(2).splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or "fet" not in words[5]:
            continue
        devices[words[0].lower()] = tuple(outside.get(node, f"xqvco.{node}") for node in (words[1], words[3]))
    if not devices:
        raise NoiseError("no transistor in the qvco")
    return devices


def group_of(instance):
    return re.sub(r"_\d+$", "", instance)


def sign_sources(devices, port=("ip", "in"), rails=("0", "vdd_vco")):
    """{group: (drain, source)}, one representative device for each group whose channel
    current reaches the port through other channels, and the tails' gate.

    The other tank's devices reach the held port only through gate capacitance, so their
    transfer keeps its sign and needs no source of its own."""
    reached = set(port)
    grown = True
    while grown:
        grown = False
        for nodes in devices.values():
            new = set(nodes) - reached - set(rails)
            if reached.intersection(nodes) and new:
                reached.update(new)
                grown = True
    groups = {}
    for instance, nodes in sorted(devices.items()):
        if reached.intersection(nodes):
            groups.setdefault(group_of(instance), nodes)
    groups["gate"] = ("0", "xqvco.gate")
    return groups


def fed_nodes(devices):
    """The core's internal nodes that its transistors' channels touch."""
    return sorted({node for nodes in devices.values() for node in nodes if node.startswith("xqvco.")})


def sign_group(device, groups):
    """The sign source that a device's low-frequency noise follows over the cycle."""
    if is_shared(device):
        return "gate"
    parts = device.split(".")
    if len(parts) >= 2 and parts[0] == "xqvco" and group_of(parts[1]) in groups:
        return group_of(parts[1])
    return None


# decks

def isf_runs(band, vctrl, cells, running, probes, period):
    """(name, deck, stop) of every transient (the reference, the parts, the half-charge part
    and the finer step-size pair), the kick slots, the main runs' stop and the finer pair's kick."""
    slots = kick_slots(period)
    every = [STEP_CHECK_AT] + [start for part in slots for start in part]
    stop = SETTLE + (KICKS_PER_PART + 1) * SPACING_CYCLES * period
    vdd = float(sim.env("SIGNOFF_VDD"))
    runs = []

    def add(name, charges, stop, extra=()):
        kick = vco.default_kick(vdd) + "\n" + kick_source(every, charges)
        runs.append((name, vco.deck(band, vctrl, name, cells, kick=kick, stop=stop, start=running, probes=extra),
                     stop))

    add("isf_ref", [0.0] * len(every), stop, extra=probes)
    for part, starts in enumerate(slots):
        add(f"isf_part{part}", [KICK_CHARGE if start in starts else 0.0 for start in every], stop)
    # the half-charge run also carries the step-size check's full kick, soon after the
    # start, where only the step size matters; its phase has settled long before the
    # run's own kicks
    add("isf_half", [KICK_CHARGE if start == STEP_CHECK_AT else KICK_CHARGE / 2 if start in slots[0][:HALF_KICKS]
                     else 0.0 for start in every], slots[0][HALF_KICKS])

    # trapezoidal steps lower the tank's frequency by (w h)^2 / 12, so the finer pair's kick
    # comes earlier by the phase that the 5 ps runs lose up to then
    omega = 2 * np.pi / period
    fine = STEP_CHECK_AT - STEP_CHECK_AT * ((omega * MAIN_STEP) ** 2 - (omega * FINE_STEP) ** 2) / 12
    short = fine + FINE_READ_CYCLES * period
    for name, charge in (("step_fine_ref", 0.0), ("step_fine", KICK_CHARGE)):
        kick = vco.default_kick(vdd) + "\n" + kick_source([fine], [charge])
        deck = vco.deck(band, vctrl, name, cells, kick=kick, stop=short, start=running)
        line = TRAN_LINE.format(stop=short)
        if line not in deck:
            raise NoiseError("the vco deck's transient line has changed")
        runs.append((name, deck.replace(line, f"tran {FINE_STEP / 2.5:g} {short:g} 0 {FINE_STEP:g}"), short))
    return runs, slots, stop, fine


def reset_guess(vdd, lines):
    """A .nodeset of the divider's reset state for the top's lines: the release's reset high,
    both CML stages' outputs at 0 and the converter's output low."""
    low = vdd - CML_SWING
    levels = {"div_rst_p": vdd, "div_rst_n": low, "d2g_p": low, "d2g_n": vdd, "d1g_p": low, "d1g_n": vdd,
              "d1g": 0.0, "div_hold": vdd}
    nets = {word for line in lines for word in line.split()[1:]}
    missing = sorted(set(levels) - nets)
    if missing:
        raise NoiseError(f"the top has no divider nets {missing}")
    return ".nodeset " + " ".join(f"v({net})={level:.4f}" for net, level in levels.items())


def noise_deck(band, vctrl, vdd, cells, holds, feeds, signs, frequency, points):
    """The oscillator with its tank nodes held by sources and its core's internal nodes fed
    through FEED_HENRY, the held i port's differential current as v(port), and one .noise
    at the cycle's frequency and one at FLICKER_HZ for each bias point; then the sign of
    each group's low-frequency transfer, and the coil alone at the cycle's frequency."""
    lines, _ = vco.top_loads()
    parents = ("qvco",) + tuple(vco.outside_netlist(cells))
    body = [f"vhold_{node} {node} 0 {holds[node][points[0]]:.6f}" for node in holds]
    for index, node in enumerate(feeds):
        body.append(f"lfeed{index} {node} feed{index} {FEED_HENRY:g}")
        body.append(f"vfeed{index} feed{index} 0 {feeds[node][points[0]]:.6f}")
    for group, (drain, source) in signs.items():
        body.append(f"isig_{group} {drain} {source} dc 0 ac 0")
    control = []
    for point in points:
        control += [f"alter vhold_{node} dc = {holds[node][point]:.6f}" for node in holds]
        control += [f"alter vfeed{index} dc = {feeds[node][point]:.6f}" for index, node in enumerate(feeds)]
        for kind, hertz in (("white", frequency), ("flicker", FLICKER_HZ)):
            control += [f"noise v(port) vnoise_in lin 1 {hertz:.6e} {hertz:.6e} 1",
                        f"print all > {block_file(point, kind)}", "destroy all"]
        for group in signs:
            control += [f"alter @isig_{group}[acmag] = 1", f"ac lin 1 {FLICKER_HZ:.6e} {FLICKER_HZ:.6e}",
                        f"print v(port) > {block_file(point, 'sign', group)}", "destroy all",
                        f"alter @isig_{group}[acmag] = 0"]
    control += [f"ac lin 1 {frequency:.6e} {frequency:.6e}",
                f"print i(vprobe_p) i(vprobe_n) > {block_file(None, 'coil')}", "destroy all"]
    return f"""oscillator noise at the cycle's bias points
{sim.preamble(parents=parents)}

{vco.supplies(vdd)}
{top.band_sources(band, vdd)}
{top.control("div_rst", vco.DIVIDER_RELEASE, vdd)}
ven_bias en_bias 0 {vdd}
ven en 0 {vdd}
vctrl vctrl 0 {vctrl}

{chr(10).join(lines)}

{chr(10).join(body)}
bport port 0 v = 0.5*(i(vhold_ip) - i(vhold_in))
vnoise_in noise_in 0 0 ac 1
{reset_guess(vdd, lines)}

* the i coil alone
xprobe_coil probe_p probe_n probe_ct 0 coil side=1
vprobe_p probe_p 0 dc 0 ac 0.5
vprobe_n probe_n 0 dc 0 ac 0.5 180

.options reltol=1e-4
.control
set num_threads=1
{chr(10).join(control)}
.endc
.end
"""


def block_file(point, kind, group=None):
    """The file that one print of the noise deck goes to; ngspice's model checks write to
    its log between the lines of a long print, so the prints go to files of their own."""
    return "_".join(str(part) for part in ("noise", point, kind, group) if part is not None) + ".txt"


def read_block(directory, point, kind, group=None):
    path = pathlib.Path(directory) / block_file(point, kind, group)
    if not path.exists():
        raise NoiseError(f"{path} was not written")
    return path.read_text().splitlines()


def printed_value(lines, name):
    """The complex value of 'name = re,im' in lines."""
    for line in lines:
        match = re.match(rf"^{re.escape(name)}\s*=\s*(\S+?),(\S+)\s*$", line.strip())
        if match:
            try:
                return complex(float(match.group(1)), float(match.group(2)))
            except ValueError as error:
                raise NoiseError(f"unreadable {name}: {line.strip()!r}") from error
    raise NoiseError(f"no {name} printed")


# the whole estimate

def phase_noise(directory, vdd, band, vctrl, cells=None, running=None):
    """Free-running phase noise of the QVCO with the top's loads at (band, vctrl).

    tank_q is the loaded Q, from the tank's and loads' noise into the held i port at f0 as
    the Nyquist current of a parallel loss, with the coil's inductance from an ac of the
    coil alone. Leeson's estimate takes P_s as the power that this loss draws from both
    tanks' swing and F as all the port's noise at f0 over the tank's and loads'
    (noise_factor). A warm-up run, from running where given, gives the slow nodes and the
    period that places the kicks."""
    directory = pathlib.Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    if abs(vdd - float(sim.env("SIGNOFF_VDD"))) > 1e-9:
        raise NoiseError(f"vdd {vdd} differs from the corner's {sim.env('SIGNOFF_VDD')}")
    cells = vco.netlist_cells() if cells is None else cells
    probes = [f"v({node})" for node in vco.SLOW_NODES]
    warm = vco.run_point(band, vctrl, directory, cells, tag="_warm", stop=vco.WARM_UP, start=running, probes=probes)
    running = vco.running_values(warm, vco.WARM_UP)
    period = 1 / vco.figures(warm, start=vco.WARM_UP - WARM_WINDOW)["f_hz"]
    temperature = sim.corner()["temp"] + 273.15

    devices = qvco_devices()
    feeds = fed_nodes(devices)
    signs = sign_sources(devices)
    runs, slots, stop, fine_start = isf_runs(band, vctrl, cells, running, [f"v({node})" for node in feeds], period)

    def simulate(run):
        name, deck, _ = run
        sim.run(deck, name, directory)
        return sim.read_vectors(directory / f"{name}.txt")

    pool = concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES)
    try:
        futures = {run[0]: pool.submit(simulate, run) for run in runs}
        reference = futures["isf_ref"].result()
        cycle = vco.figures(reference, start=SETTLE)
        frequency = cycle["f_hz"]

        # bias points: one settled cycle in the middle of the reference run
        rises = measure.crossings(reference["time"], reference["v(ip)"] - reference["v(in)"], 0.0)
        middle = int(np.searchsorted(rises, (SETTLE + stop) / 2))
        times = rises[middle] + np.arange(BIAS_POINTS) / BIAS_POINTS * (rises[middle + 1] - rises[middle])
        bias_phase = cycle_phase(reference, times)
        holds = {node: np.interp(times, reference["time"], reference[f"v({node})"])
                 for node in ("ip", "in", "qp", "qn")}
        fed = {node: np.interp(times, reference["time"], reference[f"v({node})"]) for node in feeds}
        places = {}
        noise_futures = []
        for index, share in enumerate(np.array_split(np.arange(BIAS_POINTS), NOISE_DECKS)):
            name = f"noise{index}"
            place = directory / name
            place.mkdir(exist_ok=True)
            for stale in place.glob("noise_*.txt"):
                stale.unlink()
            places.update((int(point), place) for point in share)
            deck = noise_deck(band, vctrl, vdd, cells, holds, fed, signs, frequency, [int(point) for point in share])
            noise_futures.append(pool.submit(sim.run, deck, name, place))
        kicked = {name: future.result() for name, future in futures.items()}
        for future in noise_futures:
            future.result()
    finally:
        pool.shutdown(cancel_futures=True)

    # impulse sensitivity
    isf_phase, isf = [], []
    spacing = SPACING_CYCLES * period
    for part, starts in enumerate(slots):
        steps = phase_steps(reference, kicked[f"isf_part{part}"], starts, starts[-1] + spacing, frequency)
        isf_phase += list(cycle_phase(reference, [kick_center(start) for start in starts]))
        isf += list(steps / KICK_CHARGE)
    isf_phase, isf = np.array(isf_phase), np.array(isf)
    order = np.argsort(isf_phase)
    isf_phase, isf = isf_phase[order], isf[order]
    gap = np.max(np.diff(np.concatenate((isf_phase, [isf_phase[0] + 2 * np.pi]))))
    if gap > 3 * 2 * np.pi / isf.size:
        raise NoiseError(f"the kicks leave {np.degrees(gap):.0f} degrees of the cycle uncovered")
    first = slots[0][:HALF_KICKS]
    full = phase_steps(reference, kicked["isf_part0"], first, slots[0][HALF_KICKS], frequency) / KICK_CHARGE
    half = phase_steps(reference, kicked["isf_half"], first, slots[0][HALF_KICKS], frequency) / (KICK_CHARGE / 2)
    linearity = float(np.sqrt(np.mean(half ** 2) / np.mean(full ** 2)))
    if not LINEARITY_RANGE[0] <= linearity <= LINEARITY_RANGE[1]:
        raise NoiseError(f"half kicks give {linearity:.3f} of the full kicks' rms sensitivity")
    read = FINE_READ_CYCLES * period
    fine = phase_steps(kicked["step_fine_ref"], kicked["step_fine"], [fine_start], fine_start + read, frequency)[0]
    coarse = phase_steps(reference, kicked["isf_half"], [STEP_CHECK_AT], STEP_CHECK_AT + read, frequency)[0]
    fine_phase = cycle_phase(kicked["step_fine_ref"], [kick_center(fine_start)])[0]
    coarse_phase = cycle_phase(reference, [kick_center(STEP_CHECK_AT)])[0]

    # device noise over the cycle
    white, low = {}, {}
    transfer = {}
    for point, place in places.items():
        white[point] = noise_vectors(read_block(place, point, "white"))
        low[point] = noise_vectors(read_block(place, point, "flicker"))
        for group in signs:
            transfer[(point, group)] = printed_value(read_block(place, point, "sign", group), "v(port)").real
    coil = read_block(places[0], None, "coil")
    coil_current = (printed_value(coil, "i(vprobe_n)") - printed_value(coil, "i(vprobe_p)")) / 2
    omega = 2 * np.pi * frequency
    inductance = -1 / (omega * coil_current.imag)
    if not np.isfinite(inductance) or inductance <= 0:
        raise NoiseError(f"coil admittance {coil_current} is not inductive")

    names = sorted(set().union(*(set(white[point]) for point in white)))
    names = [name for name in names if not name.startswith("xprobe")]
    points = range(BIAS_POINTS)
    sources = {}
    tank_density = np.zeros(BIAS_POINTS)
    total_density = np.zeros(BIAS_POINTS)
    for name in names:
        label = category(name)
        group = sign_group(name, signs)
        sign = np.array([np.sign(transfer[(point, group)]) if group else 1.0 for point in points])
        high = np.array([white[point].get(name, (0.0, 0.0, 0.0))[0] for point in points])
        flicker = np.array([low[point].get(name, (0.0, 0.0, 0.0))[1] for point in points])
        baseband = np.array([low[point].get(name, (0.0, 0.0, 0.0))[2] for point in points])
        total_density += high ** 2
        if label in ("tank", "loads"):
            tank_density += high ** 2
        a, b = source_coefficients(isf_phase, isf, bias_phase, sign * high, sign * flicker,
                                   sign * baseband if label in ("tail", "bias") else None, is_shared(name))
        previous = sources.get(label, (0.0, 0.0))
        sources[label] = (previous[0] + a, previous[1] + b)
    white_total = sum(a for a, _ in sources.values())
    flicker_total = sum(b for _, b in sources.values())

    # loaded tank: the tank's and loads' noise as the Nyquist current of a parallel loss
    conductance = float(np.mean(tank_density)) / (4 * BOLTZMANN * temperature)
    tank_q = 1 / (omega * inductance * conductance)
    tank_power = cycle["amplitude_v"] ** 2 * conductance
    noise_factor = float(np.mean(total_density) / np.mean(tank_density))
    return {
        "f0_hz": frequency,
        "amplitude_v": cycle["amplitude_v"],
        "tank_q": tank_q,
        "power_w": vdd * cycle["current_a"],
        "white": white_total,
        "flicker": flicker_total,
        "sources": sources,
        "isf": (isf_phase, isf),
        "linearity": linearity,
        "dbc_1mhz": dbc(white_total, flicker_total),
        "leeson_dbc_1mhz": leeson_dbc(frequency, tank_q, tank_power, temperature, noise_factor),
        "noise_factor": noise_factor,
        "tank_power_w": tank_power,
        "coil_inductance_h": inductance,
        "coil_q": 1 / (omega * inductance * coil_current.real),
        "step_check": {"coarse": coarse, "fine": fine, "coarse_phase": coarse_phase, "fine_phase": fine_phase},
    }


def main():
    corner = sim.corner()
    if corner["name"] not in DEVELOPMENT:
        raise NoiseError(f"no band and vctrl for corner {corner['name']}")
    band, vctrl = DEVELOPMENT[corner["name"]]
    result = phase_noise(sim.workdir(), corner["vdd"], band, vctrl)

    print(f"source of the figures below: estimates from simulated sensitivities and device noise, "
          f"schematic (transistors, oscillator with the top's loads and bias), corner {corner['name']}, "
          f"band {band}, vctrl {vctrl} V; ngspice has no periodic noise analysis and its devices are silent "
          f"in transient, so the impulse sensitivity comes from {PARTS * KICKS_PER_PART} kicks of "
          f"{KICK_CHARGE * 1e15:g} fC into the i tank and the noise from .noise at {BIAS_POINTS} bias points")
    print("S_phi(f) = white / f^2 + flicker / f^3, rad^2/Hz single-sided, both tanks, the q tank's sensitivity "
          "taken as the i tank's a quarter cycle later; L(f) = S_phi / 2")
    print("tank_q is the loaded Q: the tank's and its loads' noise into the held i port at f0, read as the "
          "Nyquist current of a parallel loss, with the coil's inductance from an ac of the coil alone; "
          "Leeson's estimate uses that Q, the power that loss takes from both tanks' swing, and a noise factor "
          "of all the port's noise at f0 over the tank's and loads'")
    for label, (a, b) in sorted(result["sources"].items()):
        print(f"# {label}: white {a:.4g}, flicker {b:.4g}")
    phases, isf = result["isf"]
    print("# isf (deg: rad/fC): " + ", ".join(f"{np.degrees(x):.0f}: {g * 1e-15:.4g}" for x, g in zip(phases, isf)))
    step = result["step_check"]
    print(f"# one kick at {np.degrees(step['coarse_phase']):.1f} deg with 5 ps steps: {step['coarse']:.4g} rad; "
          f"at {np.degrees(step['fine_phase']):.1f} deg with {FINE_STEP * 1e12:g} ps steps: {step['fine']:.4g} rad, "
          f"each read {FINE_READ_CYCLES} cycles after the kick")
    print(f"white = {result['white']:.4g}")
    print(f"flicker = {result['flicker']:.4g}")
    print(f"dbc_1mhz = {result['dbc_1mhz']:.2f}")
    print(f"leeson_dbc_1mhz = {result['leeson_dbc_1mhz']:.2f}")
    print(f"leeson_noise_factor = {result['noise_factor']:.3f}")
    print(f"tank_q = {result['tank_q']:.2f}")
    print(f"coil_q = {result['coil_q']:.2f}")
    print(f"tank_power_mw = {result['tank_power_w'] * 1e3:.3f}")
    print(f"power_mw = {result['power_w'] * 1e3:.3f}")
    print(f"linearity = {result['linearity']:.4f}")
    print(f"step_ratio = {step['fine'] / step['coarse']:.4f}")
    print(f"f0_ghz = {result['f0_hz'] / 1e9:.5f}")
    print(f"amplitude_v = {result['amplitude_v']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, OSError) as error:
        print(f"oscnoise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
