"""Noise sources of the loop from .noise runs: pump, filter resistor, divider stages and buffers."""
import math
import pathlib

import numpy as np

BOLTZMANN = 1.380649e-23

# every .noise run sweeps this range; the pump's folding reads it at multiples of the reference
SWEEP = "dec 10 1e3 1e11"
SOURCE_OHMS = 200
TANK_OHMS = 100
# a node is held at its bias through this inductor, which is open at every swept frequency
HOLD_HENRY = 1e9
# and an inverter's input is held still for the sweep by this capacitor
STILL_FARAD = 1e-6
# edges of the slope run: the CML stages pull in within about 8 ns, and div_clk needs
# two rising edges after that
EDGE_STOP = 26e-9
EDGE_FROM = 9e-9
EDGE_STEP = 2.5e-12

# the divider chain as the top wires it, each stage with the nets of its own edge, the
# instance whose devices are counted there and the edge that the next stage takes. The
# converter's mirror node and first inverter are stages of their own, since an opened
# inverter's gate is held still and passes none of the noise before it. The counters are
# left out: they only choose which d1g edge the retiming flip-flop takes, and div_count
# changes after one d1g edge and is sampled on the next, so their noise never reaches
# div_clk while the flip-flop's setup is met
DIVIDER_STAGES = (
    ("preamp", ("pre_i_p", "pre_i_n"), "xpre_i", "both"),
    ("cml_a", ("d2g_p", "d2g_n"), "xdiv_a", "both"),
    ("cml_b", ("d1g_p", "d1g_n"), "xdiv_b", "both"),
    ("convert_pair", ("xconvert.stage",), "xconvert", "rise"),
    ("convert_first", ("xconvert.stage_n",), "xconvert", "fall"),
    ("convert_out", ("d1g",), "xconvert", "rise"),
    ("retime", ("div_clk",), "xretime", "rise"),
)
BUFFER_STAGE = ("qbuf", ("e_i_4p", "e_i_4n"), ("xbuf_e_i", "xspine_e_i"), "both")
# a resistor's own mechanisms; a transistor's are vectors under its name
MECHANISMS = ("_thermal", "_1overf")
# inverters that are run alone, each held at its own threshold, by cell and output node.
# The retiming flip-flop's state node has no static bias: it is discharged through its
# clocked stack on the timed edge, so only its output inverter is counted
OPENED_CELLS = {"cml2cmos_dc": ("stage_n", "out"), "dff_tspc": ("out",)}

# the divided clock's and the tank's loads, as in the top, for the chain and edge decks
LOADS = """* the phase detector as div_clk's load, cleared and not held, with the top's wires
vref ref_src 0 0
rref ref_src ref_clk 50
vclr clr_src 0 {vdd}
rclr clr_src clr {ohms}
vhold hold_src 0 0
rhold hold_src hold {ohms}
xpfd ref_clk div_clk clr hold up upb dn dnb win pump_hold vdd 0 pfd_hold
cw_div div_clk 0 14f
cw_ref ref_clk 0 24f
cw_up up 0 4f
cw_dn dn 0 4f
cw_pump_hold pump_hold 0 4f

* one quadrature buffer with its spine and lanes
xbuf_e_i ip in ck_e_i_p ck_e_i_n en nb_buf vdd 0 qbuf
xspine_e_i ck_e_i_p ck_e_i_n e_i_1p e_i_1n e_i_2p e_i_2n e_i_3p e_i_3n e_i_4p e_i_4n 0 spine
{lanes}
cw_ip ip 0 7f
cw_in in 0 7f
"""

# the chain as the top wires it; the q pre-amplifier clocks the release, which holds the
# reset pairs released with div_rst and ref_clk low
CHAIN = """xpre_i ip in pre_i_p pre_i_n en nb_pre vdd 0 preamp
xpre_q qp qn pre_q_p pre_q_n en nb_pre vdd 0 preamp
vrst rst_src 0 0
rrst rst_src div_rst {ohms}
xrelease ref_clk div_rst pre_q_n pre_q_p div_rst_p div_rst_n div_hold en nb_div vdd vdd 0 div_release
xdiv_a pre_i_p pre_i_n div_rst_p div_rst_n d2g_p d2g_n en nb_div vdd 0 div2_cml_rst
xdiv_b d2g_n d2g_p div_rst_p div_rst_n d1g_p d1g_n en nb_div vdd 0 div2_cml_srst
xconvert d1g_p d1g_n d1g en nb_div vdd 0 cml2cmos_dc{suffix}
xtspc_a d1g div_hold d500m vdd 0 div2_tspc
xtspc_b d500m div_hold div4_clk vdd 0 div2_tspc_set
xtspc_c div4_clk div_hold div_count vdd 0 div2_tspc_set
xretime d1g div_count div_hold div_clk vdd 0 dff_tspc{suffix}
"""

PUMP_DECK = """pump in lock, up and dn both on
{preamble}
vdd vdd 0 {vdd}
rhi vdd hi {ohms}
rlo lo 0 {ohms}
xpump hi lo hi lo lo lo lo vctrl tref_pump vdd 0 pump
xfilter vctrl 0 filter
* vctrl held at the lock point for the operating point alone
lhold hold vctrl {henry:g}
vhold hold 0 {vctrl:.4f}
iinj 0 vctrl dc 0 ac 1
.control
set num_threads=1
op
noise v(vctrl) iinj {sweep} 1
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata pump_noise.txt all
.endc
.end
"""

FILTER_DECK = """filter resistor, pump open
{preamble}
xfilter vctrl 0 filter
lhold hold vctrl {henry:g}
vhold hold 0 {vctrl:.4f}
iinj 0 vctrl dc 0 ac 1
.control
set num_threads=1
op
noise v(vctrl) iinj {sweep} 1
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata filter_noise.txt all
.endc
.end
"""

CHAIN_DECK = """divider chain and buffer at their switching bias
{preamble}
{opened}
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en nb_vco nb_pre nb_div nb_buf vdd 0 bias

* both tanks at their common level through their real part
vip ip_src 0 {vcm:.4f}
vin in_src 0 {vcm:.4f}
rip ip_src ip {tank_ohms}
rin in_src in {tank_ohms}
vqp qp_src 0 {vcm:.4f}
vqn qn_src 0 {vcm:.4f}
rqp qp_src qp {tank_ohms}
rqn qn_src qn {tank_ohms}
{injections}

* the pre-amplifiers and CML stages sit balanced, every differential output at its
* crossing; each opened inverter is held at its own threshold
{chain}
""" + LOADS + """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{analyses}
.endc
.end
"""

EDGE_DECK = """divider chain and buffer edges
{preamble}
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en nb_vco nb_pre nb_div nb_buf vdd 0 bias

* tank drives through the tanks' real part, q a quarter cycle late
vip ip_src 0 sin({vcm:.4f} {amplitude:.4f} {hz:g} 0 0 0)
vin in_src 0 sin({vcm:.4f} {minus:.4f} {hz:g} 0 0 0)
rip ip_src ip {tank_ohms}
rin in_src in {tank_ohms}
vqp qp_src 0 sin({vcm:.4f} {amplitude:.4f} {hz:g} {quarter:.6e} 0 0)
vqn qn_src 0 sin({vcm:.4f} {minus:.4f} {hz:g} {quarter:.6e} 0 0)
rqp qp_src qp {tank_ohms}
rqn qn_src qn {tank_ohms}

{chain}
""" + LOADS + """.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g} 0 {step:g}
wrdata edges.txt {vectors}
.endc
.end
"""


class SourceError(ValueError):
    pass


# decks
def pump_deck(preamble, vdd, vctrl):
    return PUMP_DECK.format(preamble=preamble, vdd=vdd, ohms=SOURCE_OHMS, henry=HOLD_HENRY, vctrl=vctrl,
                            sweep=SWEEP)


def filter_deck(preamble, vctrl):
    return FILTER_DECK.format(preamble=preamble, henry=HOLD_HENRY, vctrl=vctrl, sweep=SWEEP)


def lane_lines():
    return "\n".join(f"xlane_e_i_{k} e_i_{k}p e_i_{k}n vdd 0 pi_load" for k in range(1, 5))


def stage_outputs():
    return [(name, nets, (owners,) if isinstance(owners, str) else owners, edge)
            for name, nets, owners, edge in DIVIDER_STAGES + (BUFFER_STAGE,)]


def chain_lines(opened):
    return CHAIN.format(suffix="_open" if opened else "", ohms=SOURCE_OHMS)


def chain_deck(preamble, netlist_text, vdd, vcm):
    opened = "\n".join(opened_cell(netlist_text, cell, outputs) for cell, outputs in OPENED_CELLS.items())
    injections, analyses = [], []
    for index, (name, nets, _, _) in enumerate(stage_outputs()):
        # a current into each output gives the node's impedance, which the edge's window needs
        ground = nets[1] if len(nets) == 2 else "0"
        injections.append(f"iinj_{name} {ground} {nets[0]} dc 0 ac 1")
        analyses.append(f"noise v({', '.join(nets)}) iinj_{name} {SWEEP} 1\n"
                        f"setplot noise{2 * index + 1}\nwrdata {name}_noise.txt all")
    return CHAIN_DECK.format(preamble=preamble, opened=opened, vdd=vdd, vcm=vcm, tank_ohms=TANK_OHMS,
                             ohms=SOURCE_OHMS, chain=chain_lines(True), lanes=lane_lines(),
                             injections="\n".join(injections), analyses="\n".join(analyses))


def edge_vectors():
    return " ".join(f"v({net})" for _, nets, _, _ in stage_outputs() for net in nets)


def edge_deck(preamble, vdd, vcm, amplitude, hz):
    return EDGE_DECK.format(preamble=preamble, vdd=vdd, vcm=vcm, amplitude=amplitude, minus=-amplitude, hz=hz,
                            quarter=0.25 / hz, tank_ohms=TANK_OHMS, ohms=SOURCE_OHMS, chain=chain_lines(False),
                            lanes=lane_lines(), step=EDGE_STEP, stop=EDGE_STOP, vectors=edge_vectors())


def subckt_lines(text, name):
    """Lines of subcircuit name in a netlist, continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    for start, line in enumerate(lines):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            for stop in range(start + 1, len(lines)):
                if lines[stop].split()[0].lower() == ".ends":
                    return lines[start], lines[start + 1:stop]
    raise SourceError(f"subcircuit {name} not found in the netlist")


def opened_cell(text, name, outputs=("out",)):
    """Subcircuit NAME_open: NAME with the gates of the transistors that drive each of
    outputs moved to a node of their own, held at the node's DC level through HOLD_HENRY
    and at AC ground by STILL_FARAD, so that each inverter sits at its own threshold and
    only its own devices' noise reaches its output. The node that drove the moved gates
    keeps their load."""
    header, body = subckt_lines(text, name)
    ports = header.split()[2:]
    if "vss" not in ports:
        raise SourceError(f"{name} has no port vss")
    lines = [line.split() for line in body]
    loads = []
    for output in outputs:
        moved = 0
        for fields in lines:
            nets = [field for field in fields[1:] if "=" not in field]
            # a kit transistor: drain gate source bulk model
            if len(nets) == 5 and "fet" in nets[4] and nets[0] == output:
                # a copy with drain and source tied keeps the gate's load on the node
                # that drove it, and carries no current
                loads.append([f"{fields[0]}_load", fields[3], fields[2], fields[3]] + fields[4:])
                fields[2] = f"hold_{output}"
                moved += 1
        if moved < 2:
            raise SourceError(f"{name}: {moved} transistors drive {output}, not an inverter")
    holds = [f"lhold_{output} {output} hold_{output} {HOLD_HENRY:g}\n"
             f"chold_{output} hold_{output} vss {STILL_FARAD:g}" for output in outputs]
    return "\n".join([f".subckt {name}_open {' '.join(ports)}"] + [" ".join(fields) for fields in lines + loads]
                     + holds + [".ends"])


# .noise output
def read_noise(path):
    """Frequency, output and input densities squared, and each device's output density
    squared, from a wrdata of a noise plot's every vector. Devices are keyed by their
    instance path; a sub-vector (one mechanism of a device) is left out."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SourceError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SourceError(f"{path}: unreadable values") from error
    if data.size == 0 or data.shape[1] != len(names):
        raise SourceError(f"{path}: {len(names)} names but {data.shape} values")
    if not np.all(np.isfinite(data)):
        raise SourceError(f"{path}: a value is not finite")
    columns = {}
    for index, name in enumerate(names):
        # wr_singlescale still repeats the scale once
        columns.setdefault(name, data[:, index])
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in columns:
            raise SourceError(f"{path}: no {needed}")
    devices = {}
    for name, values in columns.items():
        if name in ("onoise_spectrum",) or not name.startswith("onoise"):
            continue
        parent = name.rsplit("_", 1)[0] if name.endswith(MECHANISMS) else name.rsplit(".", 1)[0]
        if parent != name and parent in columns:
            continue
        devices[device_path(name)] = values ** 2
    if not devices:
        raise SourceError(f"{path}: no device's contribution")
    frequency = columns["frequency"]
    if np.any(np.diff(frequency) <= 0):
        raise SourceError(f"{path}: frequencies do not rise")
    return frequency, columns["onoise_spectrum"] ** 2, columns["inoise_spectrum"] ** 2, devices


def device_path(name):
    """Instance path of a device's noise vector: onoise.m.xpump.xmup.MODEL is xpump.xmup,
    onoise_r.xfilter.xr.x0.rbody is xfilter.xr.x0.rbody and onoise_rhi is rhi."""
    if name.startswith("onoise."):
        parts = name.split(".")
        if len(parts) < 4:
            raise SourceError(f"unreadable noise vector {name}")
        return ".".join(parts[2:-1])
    if name.startswith("onoise_"):
        rest = name[len("onoise_"):]
        return rest.split(".", 1)[1] if "." in rest else rest
    raise SourceError(f"unreadable noise vector {name}")


def owned(devices, owners):
    """Sum of the contributions of the devices inside the named instances."""
    owners = tuple(owners)
    parts = [values for path, values in devices.items() if path.split(".")[0] in owners]
    if not parts:
        raise SourceError(f"no noise from {', '.join(owners)}")
    return np.sum(parts, axis=0)


def norton_current(own, output, input_referred):
    """Noise current into the output node (A^2/Hz) of the devices whose output noise is
    own (V^2/Hz), given the whole output and the same referred to a current source on that
    node: their ratio is the node's impedance squared."""
    own, output, input_referred = (np.asarray(x, float) for x in (own, output, input_referred))
    if not (own.shape == output.shape == input_referred.shape) or not np.all(np.isfinite(own)):
        raise SourceError("the noise vectors differ in length or are not finite")
    if np.any(output <= 0) or np.any(input_referred <= 0):
        raise SourceError("a noise density is not positive")
    return own * input_referred / output


def node_capacitance(frequency, impedance, edge_time):
    """Capacitance of a node from its impedance squared, read where the node is
    capacitive, well above the edge's own band."""
    frequency = np.asarray(frequency, float)
    impedance = np.asarray(impedance, float)
    high = min(5 / (2 * math.pi * edge_time), frequency[-1])
    k = int(np.argmin(np.abs(np.log(frequency / high))))
    if not impedance[k] > 0:
        raise SourceError(f"the node's impedance at {frequency[k]:g} Hz is not positive")
    return 1 / (2 * math.pi * frequency[k] * math.sqrt(impedance[k]))


def edge_density(frequency, own, output, input_referred, edge_time):
    """A stage's own output noise (V^2/Hz) as its edge sees it.

    A CMOS stage at its threshold has the gain of its output resistance, far more than an
    edge of edge_time can build, so the node's impedance is held to that of its capacitance
    integrating for edge_time alone: |Z|^2 <= 1 / (C^2 (w^2 + 1 / edge_time^2))."""
    if not edge_time > 0:
        raise SourceError(f"edge time {edge_time} is not positive")
    frequency = np.asarray(frequency, float)
    current = norton_current(own, output, input_referred)
    impedance = np.asarray(output, float) / np.asarray(input_referred, float)
    capacitance = node_capacitance(frequency, impedance, edge_time)
    window = 1 / (capacitance ** 2 * ((2 * math.pi * frequency) ** 2 + 1 / edge_time ** 2))
    return current * np.minimum(impedance, window)


# conversions
def folded_pump(frequency, current, duty, f_ref):
    """Pump noise current (A^2/Hz) as it reaches the filter, gated by the in-lock pulse.

    The sources reach vctrl only during the pulse, a fraction duty of each reference
    period. Gating by a pulse train folds the spectrum at every harmonic k f_ref onto the
    loop's band with weight duty^2 sinc^2(k duty): a white current gives duty S, but the
    slow noise of the replica loop and the devices' flicker give only duty^2 S. Returns
    S(f) in the band as the measured spectrum times duty^2 plus the folded floor."""
    frequency = np.asarray(frequency, float)
    current = np.asarray(current, float)
    if not 0 < duty < 1:
        raise SourceError(f"the in-lock duty {duty} is outside (0, 1)")
    if frequency.size < 2 or frequency.size != current.size or not np.all(np.isfinite(current)) \
            or np.any(current < 0):
        raise SourceError("the pump's noise spectrum is short, unequal, negative or not finite")
    harmonics = int(frequency[-1] // f_ref)
    if harmonics < 1 / duty:
        raise SourceError(f"the sweep ends at {frequency[-1]:g} Hz, short of the pulse's spectrum")
    k = np.arange(1, harmonics + 1)
    at_harmonics = np.exp(np.interp(np.log(k * f_ref), np.log(frequency), np.log(np.maximum(current, 1e-300))))
    floor = duty ** 2 * 2 * np.sum(np.sinc(k * duty) ** 2 * at_harmonics)
    # beyond the sweep the last value is held; 2 sum over k > K of sinc^2(k d) is 1/(pi^2 d^2 K)
    floor += current[-1] / (math.pi ** 2 * harmonics)
    return duty ** 2 * current, floor


def reference_phase(current, icp):
    """Pump noise current (A^2/Hz) as phase noise at the reference (rad^2/Hz)."""
    if not icp > 0:
        raise SourceError(f"pump current {icp} is not positive")
    return np.asarray(current, float) * (2 * math.pi / icp) ** 2


def white_and_flicker(frequency, density, low=1e4, high=1e7):
    """Least-squares fit of density = white + flicker / f over low to high, each point
    weighted by its own size."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    keep = (frequency >= low) & (frequency <= high)
    if keep.sum() < 3 or np.any(density[keep] <= 0):
        raise SourceError(f"too few positive points between {low:g} and {high:g} Hz to fit")
    f, s = frequency[keep], density[keep]
    basis = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    return float(white), float(flicker)


def edge_jitter(frequency, density, slope, swing, rate):
    """Edge timing noise of one stage from its output noise at the switching bias.

    A crossing of duration swing / slope averages the node's noise over that time, so it
    samples the noise up to 1 / (2 t_edge). Sampled once per rate, everything above
    rate / 2 folds flat onto the band below, where the node's own noise adds unfolded.
    Returns the rms jitter (s) of one edge and S_dt(f) (s^2/Hz) below rate / 2."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    for name, value in (("slope", slope), ("swing", swing), ("rate", rate)):
        if not math.isfinite(value) or not value > 0:
            raise SourceError(f"edge {name} {value} is not positive")
    if frequency.size < 2 or frequency.size != density.size or not np.all(np.isfinite(density)) \
            or np.any(density < 0):
        raise SourceError("a stage's noise spectrum is short, unequal, negative or not finite")
    cutoff = slope / (2 * swing)
    if not frequency[0] < rate / 2 < cutoff <= frequency[-1]:
        raise SourceError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not span the edge's "
                          f"band, {rate / 2:g} to {cutoff:g} Hz")
    variance = band_integral(frequency, density, frequency[0], cutoff)
    folded = band_integral(frequency, density, rate / 2, cutoff) * 2 / rate

    def delay(f):
        return (np.exp(np.interp(np.log(f), np.log(frequency), np.log(np.maximum(density, 1e-300))))
                + folded) / slope ** 2

    return math.sqrt(variance) / slope, delay


def band_integral(frequency, density, low, high):
    """Integral of a sampled density over low to high, trapezoids in log-log."""
    grid = np.logspace(math.log10(low), math.log10(high), 2000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return float(np.trapezoid(values * grid, np.log(grid)))


def delay_phase(delay, carrier):
    """Edge timing noise (s^2/Hz) as phase noise (rad^2/Hz) of a carrier."""
    return lambda f: (2 * math.pi * carrier) ** 2 * delay(f)


def edge_slope(t, v, level, start, edge="rise"):
    """Mean slope (V/s) of v through level at its crossings after start, and its swing
    (peak to peak) after start."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 3 or t.size != v.size or not np.all(np.isfinite(v)):
        raise SourceError("an edge waveform is empty, unequal or not finite")
    late = t >= start
    x = v - level
    index = np.arange(t.size - 1)
    if edge == "rise":
        found = (x[:-1] < 0) & (x[1:] >= 0)
    elif edge == "fall":
        found = (x[:-1] > 0) & (x[1:] <= 0)
    elif edge == "both":
        found = ((x[:-1] < 0) & (x[1:] >= 0)) | ((x[:-1] > 0) & (x[1:] <= 0))
    else:
        raise SourceError(f"edge must be rise, fall or both, not {edge}")
    found &= late[:-1]
    index = index[found]
    if index.size < 2:
        raise SourceError(f"only {index.size} {edge} crossings of {level:g} V after {start:g} s")
    slopes = np.abs((v[index + 1] - v[index]) / (t[index + 1] - t[index]))
    return float(np.mean(slopes)), float(np.ptp(v[late]))


def stage_edges(waves, vdd, start=EDGE_FROM):
    """Slope and swing of each stage's output edge: a differential stage through zero, a
    CMOS stage through vdd / 2, each on the edge that the next stage takes."""
    edges = {}
    for name, nets, _, edge in stage_outputs():
        missing = [net for net in nets if f"v({net})" not in waves]
        if missing:
            raise SourceError(f"edge run has no {missing}")
        if len(nets) == 2:
            v = waves[f"v({nets[0]})"] - waves[f"v({nets[1]})"]
            edges[name] = edge_slope(waves["time"], v, 0.0, start, edge)
        else:
            edges[name] = edge_slope(waves["time"], waves[f"v({nets[0]})"], vdd / 2, start, edge)
    return edges


def thermal_current(resistance, temperature_c):
    """4kT/R (A^2/Hz), the white floor that a resistor's Norton current must reach."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) / resistance

