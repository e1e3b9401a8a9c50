"""Charge pump bench: up/dn matching over the control range, switching charge, start-up, and the
reference and replica amplifiers."""
import concurrent.futures
import re
import sys

import numpy as np

from benchlib import measure, sim
from spur import charge_per_cycle, mismatch

CONTROL_LOW = 0.4
CONTROL_HIGH = 1.3
CONTROL_MID = 0.85
SWEEP_STEP = 0.025
SOURCE_OHMS = 100
PROCESSES = 2
# the filter's R from the real part of its admittance at two frequencies, below the
# resistor's own parasitic corner
FILTER_FREQUENCIES = (1e6, 10e6)

# switching charge: up and dn together for 0.5 ns each reference cycle
CHARGE_POINTS = (0.4, 0.55, 0.7, 0.85, 1.0, 1.15, 1.3)
PERIOD = 8e-9
PULSE = 0.5e-9
EDGE = 100e-12
CYCLES = 6
MEASURED = 4
CHARGE_STEP = 2e-12

# amplifier start-up from a supply ramp, and its loop gain; the break inductor resonates
# with the replica node below 10 Hz, so the sweep starts well above that, on the
# dominant pole's slope
RAMP = 100e-9
START_STOP = 6e-6
START_STEP = 1e-9
MATCH_PCT = 0.3
START_PCT = 2
LOOP_POINTS = (0.4, 0.85, 1.3)
BREAK_HENRY = 1e9
BREAK_FARAD = 1e3
REPLICA_NODE = "rm"
REFERENCE_NODE = "nr"

# nets of the phase detector's output stages, from its flip-flop outputs to the pump;
# an output stage may also have nets of its own that nothing else touches
DRIVER_NETS = {"qu", "qub", "qud", "up", "upb", "qd", "qdb", "qdd", "dn", "dnb", "vdd", "vss"}

DC_DECK = """pump matching
{preamble}

vdd vdd 0 {{vdd}}
vdd_alone vdd_alone 0 {{vdd}}
vdd_both vdd_both 0 {{vdd}}
rhi vdd hi {ohms}
rlo lo 0 {ohms}

* one pump steers up alone into vctrl, the other up and dn together
xalone hi lo lo hi lo lo nalone nalone tref_alone vdd_alone 0 pump
xboth hi lo hi lo lo lo nboth nboth tref_both vdd_both 0 pump
vc vc 0 {mid}
valone vc nalone 0
vboth vc nboth 0
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vc {low} {high} {step}
wrdata {name}.txt i(valone) i(vboth) i(vdd_alone)
.endc
.end
"""

FILTER_DECK = """loop filter resistance
{preamble}

vfin fin 0 dc 0 ac 1
xfilter fin 0 filter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 1 {low:g} {high:g}
wrdata {name}.txt i(vfin)
.endc
.end
"""

CHARGE_DECK = """pump switching charge
{preamble}
{driver}

vdd vdd 0 {{vdd}}
rlo lo 0 {ohms}

* flip-flop outputs, both high for the pulse, through a source resistance
vq sq 0 pulse(0 {{vdd}} {delay:g} {edge:g} {edge:g} {width:g} {period:g})
rq sq q {ohms}
{points}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g} 0 {step:g}
wrdata {name}.txt {vectors}
.endc
.end
"""

CHARGE_POINT = """
xdrive{k} q q up{k} upb{k} dn{k} dnb{k} vdd 0 drive
xpump{k} up{k} upb{k} dn{k} dnb{k} lo lo out{k} out{k} tref{k} vdd 0 pump
vout{k} out{k} vc{k} 0
vc{k} vc{k} 0 {vctrl}
"""

START_DECK = """pump start-up
{preamble}

* supply ramp through a small source resistance
vsupply supply 0 pwl(0 0 {ramp:g} {{vdd}})
rsupply supply vdd 1
rhi vdd hi {ohms}
rlo lo 0 {ohms}

xalone hi lo lo hi lo lo nalone nalone tref_alone vdd 0 pump
xboth hi lo hi lo lo lo nboth nboth tref_both vdd 0 pump
vc vc 0 {vctrl}
valone vc nalone 0
vboth vc nboth 0
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g} 0 {step:g}
wrdata {name}.txt i(valone) i(vboth)
.endc
.end
"""

LOOP_DECK = """pump amplifier loop gain
{preamble}
{opened}

vdd vdd 0 {{vdd}}
rhi vdd hi {ohms}
rlo lo 0 {ohms}
{points}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1e4 1e9
wrdata {name}.txt {vectors}
.endc
.end
"""

# idle pump, both sources steered to the dummy; vctrl biased through a large inductor
# so the filter stays on it, and the replica node fed back through the break
LOOP_POINT = """
xpump{k} lo hi lo hi lo lo vctrl{k} vctrl{k} tref{k} vdd 0 rsense{k} replica{k} pump_open
xfilter{k} vctrl{k} 0 filter
lbias{k} vbias{k} vctrl{k} {henry:g}
vbias{k} vbias{k} 0 {vctrl}
lbreak{k} replica{k} rsense{k} {henry:g}
cinject{k} inject{k} rsense{k} {farad:g}
vinject{k} inject{k} 0 dc 0 ac 1
"""


def driver_subckt(pfd_text):
    """The phase detector's output stages as subcircuit drive, from its flip-flop outputs.

    An instance is kept when every net it touches is an output-stage net or a private
    net, one whose every instance touches output-stage nets besides; a kit inv_2
    becomes two inv_1 in parallel, which is what the kit's inv_2 is."""
    instances = []
    for line in subckt_body(pfd_text, "pfd"):
        fields = line.split()
        nets = [field for field in fields[1:] if "=" not in field][:-1]
        if not nets:
            raise measure.MeasureError(f"unreadable pfd line: {line}")
        instances.append((fields, nets, line))

    touching = {}
    for fields, nets, line in instances:
        for net in set(nets) - DRIVER_NETS:
            touching.setdefault(net, []).append(set(nets) - DRIVER_NETS)
    private = {net for net, others in touching.items() if all(group == {net} for group in others)}
    kept = [item for item in instances if set(item[1]) <= DRIVER_NETS | private]

    lines = []
    for fields, nets, line in kept:
        if fields[len(nets) + 1] == "sky130_fd_sc_hd__inv_2":
            lines += [" ".join([fields[0] + copy] + nets + ["sky130_fd_sc_hd__inv_1"]) for copy in "ab"]
        else:
            lines.append(line)
    for net in ("up", "upb", "dn", "dnb"):
        if not any(net in line.split()[1:] for line in lines):
            raise measure.MeasureError(f"no output stage drives {net}")
    return "\n".join([".subckt drive qu qd up upb dn dnb vdd vss"] + lines + [".ends"])


def subckt_body(text, name):
    """Lines of subcircuit name, continuation lines joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if start is None and fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            start = index
        elif start is not None and fields[0].lower() == ".ends":
            return lines[start + 1:index]
    raise measure.MeasureError(f"subcircuit {name} not found")


def opened_pump(netlist_text, node=REPLICA_NODE):
    """Subcircuit pump_open: the pump with every gate on node moved to a new port rsense.

    The replica node itself becomes the last port, so a bench can close the loop
    through a large inductor and inject through a large capacitor."""
    body = subckt_body(netlist_text, "pump")
    header = [line for line in netlist_text.splitlines()
              if re.match(r"\s*\.subckt\s+pump\s", line, re.IGNORECASE)]
    ports = header[0].split()[2:]
    moved = 0
    lines = []
    for line in body:
        fields = line.split()
        nets = [field for field in fields[1:] if "=" not in field]
        # a four-terminal transistor: drain gate source bulk model
        if len(nets) == 5 and "fet" in nets[-1] and nets[1] == node:
            fields[2] = "rsense"
            moved += 1
        lines.append(" ".join(fields))
    if moved == 0:
        raise measure.MeasureError(f"no gate on {node} in the pump")
    return "\n".join([".subckt pump_open " + " ".join(ports + ["rsense", node])] + lines + [".ends"])


def settle_time(t, up, dn, limit_pct, start=0.0):
    """First time after which |up - dn| / mean stays within limit_pct to the end."""
    t = np.asarray(t, float)
    up = np.asarray(up, float)
    dn = np.asarray(dn, float)
    if t.size < 2 or t.size != up.size or t.size != dn.size:
        raise measure.MeasureError("waveforms are empty or unequal")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise measure.MeasureError("waveforms are not finite")
    mean = (up + dn) / 2
    good = (up > 0) & (dn > 0)
    percent = np.where(good, 100 * (up - dn) / np.where(good, mean, 1.0), np.inf)
    inside = np.abs(percent) <= limit_pct
    if not inside[-1]:
        raise measure.MeasureError(f"mismatch is {percent[-1]:.3g}% at the end of the run")
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        return max(t[0], start) - start
    index = outside[-1]
    # interpolate the last crossing of the limit
    a, b = abs(percent[index]), abs(percent[index + 1])
    fraction = 0.0 if not np.isfinite(a) else (a - limit_pct) / (a - b)
    return t[index] + fraction * (t[index + 1] - t[index]) - start


def start_time(t, currents, limit_pct):
    """First time after which every current stays within limit_pct of its own value at the
    end of the run, the latest over the currents.

    The end of the run stands for the final current only when the currents have held
    there for at least the second half of the run, so a later start fails."""
    t = np.asarray(t, float)
    if t.size < 2 or not currents:
        raise measure.MeasureError("no waveforms")
    latest = t[0]
    for current in currents:
        current = np.asarray(current, float)
        if current.size != t.size or not np.all(np.isfinite(current)):
            raise measure.MeasureError("waveforms are unequal or not finite")
        final = current[-1]
        if not final > 0:
            raise measure.MeasureError(f"a source carries {final * 1e6:.3g} uA at the end of the run")
        percent = 100 * np.abs(current - final) / final
        outside = np.nonzero(percent > limit_pct)[0]
        if outside.size == 0:
            continue
        index = outside[-1]
        a, b = percent[index], percent[index + 1]
        crossing = t[index] + (a - limit_pct) / (a - b) * (t[index + 1] - t[index])
        latest = max(latest, crossing)
    if latest - t[0] > (t[-1] - t[0]) / 2:
        raise measure.MeasureError(f"the sources settle only at {latest * 1e9:.4g} ns, in the second half of the run")
    return latest - t[0]


def phase_margin(frequency, loop_gain):
    """Unity-gain frequency and phase margin (deg) of a loop gain T, negative feedback taken as T > 0.

    loop_gain is the complex return ratio, positive at low frequency; the margin is
    180 deg plus its phase where |T| first falls through 1."""
    frequency = np.asarray(frequency, float)
    loop_gain = np.asarray(loop_gain, complex)
    if frequency.size < 2 or frequency.size != loop_gain.size or not np.all(np.isfinite(loop_gain)):
        raise measure.MeasureError("loop gain is empty, unequal or not finite")
    magnitude = np.abs(loop_gain)
    # below crossover a negative-feedback loop lags by 0 to 180 deg; positive feedback leads
    start = np.degrees(np.angle(loop_gain[0]))
    if start > 45 or start < -160:
        raise measure.MeasureError(f"loop gain is not negative feedback at the lowest frequency ({start:.0f} deg)")
    if magnitude[0] <= 1:
        raise measure.MeasureError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if below.size == 0:
        raise measure.MeasureError("loop gain never falls through 1")
    index = below[0]
    fraction = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    crossover = np.exp(np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index]))
    phase = np.unwrap(np.angle(loop_gain))
    at = phase[index] + fraction * (phase[index + 1] - phase[index])
    return crossover, 180 + np.degrees(at)


def run_dc(directory):
    name = "matching"
    deck = DC_DECK.format(preamble=sim.preamble(), ohms=SOURCE_OHMS, mid=CONTROL_MID,
                          low=CONTROL_LOW, high=CONTROL_HIGH, step=SWEEP_STEP, name=name)
    sim.run(deck, name, directory)
    return sim.read_vectors(directory / f"{name}.txt")


def run_charge(name, points, directory):
    driver = driver_subckt((sim.ROOT / "ip" / "pfd.spice").read_text())
    text = "".join(CHARGE_POINT.format(k=k, vctrl=v) for k, v in enumerate(points))
    vectors = " ".join(f"i(vout{k})" for k in range(len(points)))
    deck = CHARGE_DECK.format(preamble=sim.preamble(), driver=driver, ohms=SOURCE_OHMS,
                              delay=PERIOD / 2, edge=EDGE, width=PULSE - EDGE, period=PERIOD,
                              points=text, step=CHARGE_STEP, stop=CYCLES * PERIOD,
                              name=name, vectors=vectors)
    sim.run(deck, name, directory)
    vectors = sim.read_vectors(directory / f"{name}.txt")
    start = (CYCLES - MEASURED) * PERIOD
    return [charge_per_cycle(vectors["time"], vectors[f"i(vout{k})"], PERIOD, start, MEASURED)
            for k in range(len(points))]


def run_start(name, vctrl, directory):
    deck = START_DECK.format(preamble=sim.preamble(), ramp=RAMP, ohms=SOURCE_OHMS, vctrl=vctrl,
                             step=START_STEP, stop=START_STOP, name=name)
    sim.run(deck, name, directory)
    vectors = sim.read_vectors(directory / f"{name}.txt")
    up = -vectors["i(valone)"]
    return vectors["time"], up, up + vectors["i(vboth)"]


def run_loop(directory, node=REPLICA_NODE, name="loop"):
    netlist = open(sim.env("SIGNOFF_NETLIST"), errors="replace").read()
    text = "".join(LOOP_POINT.format(k=k, vctrl=v, henry=BREAK_HENRY, farad=BREAK_FARAD)
                   for k, v in enumerate(LOOP_POINTS))
    vectors = " ".join(f"v(replica{k}) v(rsense{k})" for k in range(len(LOOP_POINTS)))
    deck = LOOP_DECK.format(preamble=sim.preamble(), opened=opened_pump(netlist, node), ohms=SOURCE_OHMS,
                            points=text, name=name, vectors=vectors)
    sim.run(deck, name, directory)
    data = read_complex(directory / f"{name}.txt")
    results = []
    for k in range(len(LOOP_POINTS)):
        loop_gain = -data[f"v(replica{k})"] / data[f"v(rsense{k})"]
        results.append(phase_margin(data["frequency"], loop_gain))
    return results


def read_complex(path):
    """Read a wrdata file of an AC run, whose header names each vector twice."""
    if not path.exists():
        raise sim.SimError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    pairs = names[1:]
    if (data.size == 0 or data.shape[1] != len(names) or len(pairs) % 2
            or pairs[0::2] != pairs[1::2]):
        raise sim.SimError(f"{path}: {len(names)} names but {data.shape} values")
    result = {"frequency": data[:, 0]}
    for index, name in enumerate(pairs[0::2]):
        result[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return result


def currents(dc):
    """The up/dn mismatch in % over the control range, and the up current and the pump's
    supply current at mid control."""
    sweep = [name for name in dc if name.startswith("v")][0]
    vctrl, up, percent = mismatch(dc[sweep], dc["i(valone)"], dc["i(vboth)"], CONTROL_LOW, CONTROL_HIGH)
    if vctrl.size < round((CONTROL_HIGH - CONTROL_LOW) / SWEEP_STEP) + 1:
        raise measure.MeasureError(f"only {vctrl.size} points in the control range")
    icp = float(np.interp(CONTROL_MID, vctrl, up))
    supply = -float(np.interp(CONTROL_MID, dc[sweep], dc["i(vdd_alone)"]))
    return percent, icp, supply


def series_resistance(omegas, conductances):
    """R of a resistor in series with a capacitor, both shunted by a second capacitor, from
    the real part of the admittance at two frequencies, G = R / (R^2 + 1 / (w C1)^2),
    which the shunt does not touch: R = (w1^2 / G1 - w2^2 / G2) / (w1^2 - w2^2)."""
    (w1, w2), (g1, g2) = omegas, conductances
    if not (np.isfinite([w1, w2, g1, g2]).all() and g1 > 0 and g2 > 0 and w1 > 0 and w2 > 0 and w1 != w2):
        raise measure.MeasureError(f"filter admittance unusable: w {omegas}, G {conductances}")
    resistance = (w1 ** 2 / g1 - w2 ** 2 / g2) / (w1 ** 2 - w2 ** 2)
    if not resistance > 0:
        raise measure.MeasureError(f"filter resistance {resistance:.4g} ohm is not positive")
    return float(resistance)


def run_filter(directory):
    """The filter's R at the corner, from its admittance at two frequencies."""
    name = "filter_r"
    deck = FILTER_DECK.format(preamble=sim.preamble(), low=FILTER_FREQUENCIES[0],
                              high=FILTER_FREQUENCIES[1], name=name)
    sim.run(deck, name, directory)
    data = read_complex(directory / f"{name}.txt")
    if not np.allclose(data["frequency"], FILTER_FREQUENCIES, rtol=1e-6):
        raise measure.MeasureError(f"{name}: frequencies {data['frequency']}, not {FILTER_FREQUENCIES}")
    # the source's branch current flows into its plus node, so the filter's admittance is -i/v
    admittance = -data["i(vfin)"]
    return series_resistance(2 * np.pi * data["frequency"], admittance.real)


def main_dc():
    """Bench pump_dc: the DC sweep and the filter's R alone, a few seconds, for the row on
    Icp R, which the filter's derivation holds to a fixed share of the supply."""
    corner = sim.corner()
    directory = sim.workdir()
    percent, icp, supply = currents(run_dc(directory))
    resistance = run_filter(directory)
    print(f"source of the figures below: schematic (transistors, pump with its own reference, "
          f"DC sweep of vctrl; filter R from its admittance at 1 and 10 MHz), corner {corner['name']}")
    print(f"icp_ua = {icp * 1e6:.4g}")
    print(f"filter_r_kohm = {resistance / 1e3:.4g}")
    print(f"icp_r_v = {icp * resistance:.4g}")
    print(f"icp_r_over_vdd = {icp * resistance / corner['vdd']:.4g}")
    print(f"pump_supply_ua = {supply * 1e6:.4g}")
    print(f"mismatch_min_pct = {percent.min():.3g}")
    print(f"mismatch_max_pct = {percent.max():.3g}")


def start_source():
    return (f"start-up from the beginning of a {RAMP * 1e9:g} ns supply ramp to both sources within "
            f"{START_PCT}% of their currents at {START_STOP * 1e6:g} us, vctrl {CONTROL_LOW:g} and {CONTROL_HIGH:g} V")


def main_start():
    """Bench pump_start: the two start-up runs alone, for the start-up row."""
    corner = sim.corner()
    directory = sim.workdir()
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        low = pool.submit(run_start, "start_low", CONTROL_LOW, directory)
        high = pool.submit(run_start, "start_high", CONTROL_HIGH, directory)
        start_low, start_high = (start_time(t, [up, dn], START_PCT) for t, up, dn in (low.result(), high.result()))
    print(f"source of the figures below: schematic (transistors, pump alone), corner {corner['name']}; "
          + start_source())
    print(f"pump_start_ns_low = {start_low * 1e9:.4g}")
    print(f"pump_start_ns_high = {start_high * 1e9:.4g}")
    print(f"pump_start_ns = {max(start_low, start_high) * 1e9:.4g}")


def main():
    corner = sim.corner()
    directory = sim.workdir()
    half = (len(CHARGE_POINTS) + 1) // 2
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        dc = pool.submit(run_dc, directory)
        charge_low = pool.submit(run_charge, "charge_low", CHARGE_POINTS[:half], directory)
        charge_high = pool.submit(run_charge, "charge_high", CHARGE_POINTS[half:], directory)
        start_low = pool.submit(run_start, "start_low", CONTROL_LOW, directory)
        start_high = pool.submit(run_start, "start_high", CONTROL_HIGH, directory)
        loop = pool.submit(run_loop, directory)
        reference_loop = pool.submit(run_loop, directory, REFERENCE_NODE, "loop_reference")
        dc, charges = dc.result(), charge_low.result() + charge_high.result()
        waves_low, waves_high = start_low.result(), start_high.result()
        loop, reference_loop = loop.result(), reference_loop.result()

    start_low, start_high = (start_time(t, [up, dn], START_PCT) for t, up, dn in (waves_low, waves_high))
    match_low, match_high = (settle_time(t, up, dn, MATCH_PCT) for t, up, dn in (waves_low, waves_high))

    percent, icp, supply = currents(dc)
    charge = np.array(charges)
    margins = [margin for _, margin in loop]
    reference_margins = [margin for _, margin in reference_loop]

    print(f"source of the figures below: schematic (transistors), corner {corner['name']}; " + start_source())
    print("switching charge (fC) at vctrl " + ", ".join(
        f"{v:g} V: {q * 1e15:.3g}" for v, q in zip(CHARGE_POINTS, charges)))
    print("amplifier loop at vctrl " + ", ".join(
        f"{v:g} V: {f / 1e6:.3g} MHz, {m:.3g} deg" for v, (f, m) in zip(LOOP_POINTS, loop)))
    print("reference amplifier loop at vctrl " + ", ".join(
        f"{v:g} V: {f / 1e6:.3g} MHz, {m:.3g} deg" for v, (f, m) in zip(LOOP_POINTS, reference_loop)))
    print(f"icp_ua = {icp * 1e6:.4g}")
    print(f"pump_supply_ua = {supply * 1e6:.4g}")
    print(f"mismatch_min_pct = {percent.min():.3g}")
    print(f"mismatch_max_pct = {percent.max():.3g}")
    print(f"switch_charge_fc_max = {abs(measure.worst(charge)) * 1e15:.3g}")
    print(f"switch_offset_ps_max = {abs(measure.worst(charge)) / icp * 1e12:.3g}")
    print(f"pump_start_ns_low = {start_low * 1e9:.4g}")
    print(f"pump_start_ns_high = {start_high * 1e9:.4g}")
    print(f"pump_start_ns = {max(start_low, start_high) * 1e9:.4g}")
    print(f"amp_start_ns_low = {match_low * 1e9:.4g}")
    print(f"amp_start_ns_high = {match_high * 1e9:.4g}")
    print(f"amp_phase_margin_deg = {min(margins):.3g}")
    print(f"ref_phase_margin_deg = {min(reference_margins):.3g}")


if __name__ == "__main__":
    try:
        {"--dc": main_dc, "--start": main_start}.get(" ".join(sys.argv[1:]), main)()
    except (sim.SimError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
