"""Quadrature bench: the oscillator with the top's loads at the loop's 4 GHz point, one
mismatch sample and one tank mismatch a run, measured at the four buffer outputs."""
import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benchlib import measure, sim, vco  # noqa: E402
from budget import quadrature  # noqa: E402

# the loop's band and 4 GHz point at each corner, from the loop bench's search and
# transistor 4 GHz point on 2026-12-23 (bank of step 0.8, search code 22). The starting
# values of the slow nodes, the bias nets and the tanks' common modes (i, q), and the
# tanks' amplitude, are the last 4 ns of 40 ns runs of this bench's deck on 2026-12-22,
# with the bias and bank of then, at tank mismatch -0.005, 0 and 0.005 where they move
# with it (split); they only set where each run starts. A run whose
# frequency lies more than 0.5% from 4 GHz fails, so that a change to the oscillator's
# curve or to the search's band cannot pass with a stale row here
LOCK = {
    "tt": {"band": 7, "vctrl": 0.7671, "amplitude": 1.072,
           "running": {"xqvco.gate": 0.8427, "nb_vco": 0.8427, "nb_buf": 0.8427, "nb_pre": 0.8427, "nb_div": 0.8428},
           "split": {"xqvco.taili": (0.3079, 0.3004, 0.2918), "xqvco.tailq": (0.2917, 0.3004, 0.3078),
                     "i": (1.0515, 1.0406, 1.0289), "q": (1.0288, 1.0406, 1.0515)}},
    "slow": {"band": 3, "vctrl": 0.7454, "amplitude": 0.774,
             "running": {"xqvco.gate": 0.8338, "nb_vco": 0.8337, "nb_buf": 0.8338, "nb_pre": 0.8338, "nb_div": 0.8338},
             "split": {"xqvco.taili": (0.2060, 0.2037, 0.2013), "xqvco.tailq": (0.2012, 0.2036, 0.2060),
                       "i": (0.9663, 0.9663, 0.9662), "q": (0.9662, 0.9663, 0.9664)}},
    "fast": {"band": 10, "vctrl": 0.6227, "amplitude": 1.187,
             "running": {"xqvco.gate": 0.8433, "nb_vco": 0.8433, "nb_buf": 0.8433, "nb_pre": 0.8433, "nb_div": 0.8433},
             "split": {"xqvco.taili": (0.4393, 0.4324, 0.4247), "xqvco.tailq": (0.4246, 0.4323, 0.4392),
                       "i": (1.1674, 1.1589, 1.1497), "q": (1.1497, 1.1589, 1.1673)}},
}
# the tank mismatch moves the tails and the tanks' common modes apart, and they settle
# over tens of ns, so a run starts from their values interpolated at its own mismatch
SPLIT_MISMATCHES = (-0.005, 0.0, 0.005)
# device mismatch alone moves a sample's frequency by up to 0.33% (fast, 10 samples), which
# the loop would take up in vctrl, so the check allows 0.5%
FREQUENCY_TOLERANCE = 0.005

# the tanks start at their running amplitude and in quadrature, from a charge of
# amplitude times the differential tank capacitance (1.06 pF with 1.5 nH at 4 GHz),
# the q tank's a quarter period after the i tank's
TANK_FARADS = 1.06e-12
KICK_AT = 0.1e-9
KICK_WIDTH = 20e-12
QUARTER = 62.5e-12

# the tanks' common modes and tails settle over tens of ns from a mismatch sample's own
# offsets, so the run is long; the error is measured over its last 3 ns
STOP = 24e-9
WINDOW = 3e-9
SETTLED = STOP - WINDOW
MIN_CYCLES = 8

OUTPUTS = {
    ("east", "i"): ("ck_e_i_p", "ck_e_i_n"),
    ("east", "q"): ("ck_e_q_p", "ck_e_q_n"),
    ("west", "i"): ("ck_w_i_p", "ck_w_i_n"),
    ("west", "q"): ("ck_w_q_p", "ck_w_q_n"),
}
TANKS = {"i": ("ip", "in"), "q": ("qp", "qn")}
EDGES = ("rise", "fall")

# each tank's cross-coupled devices in ip/qvco.spice, side 1 on the plus node
PAIR_COUNTS = {"n": 6, "p": 10}
MODELS = {"n": "sky130_fd_pr__nfet_01v8_lvt", "p": "sky130_fd_pr__pfet_01v8_lvt"}
COILS = {"i": "xcoil_i", "q": "xcoil_q"}


def device_current(kind, tank, side, index):
    return f"@m.xqvco.x{kind}{tank}{side}_{index}.m{MODELS[kind]}[id]"


def devices(tank):
    """{vector: (kind, side)} of one tank's cross-coupled devices."""
    return {device_current(kind, tank, side, index): (kind, side)
            for kind, count in PAIR_COUNTS.items() for side in (1, 2) for index in range(count)}


def coil_values(tank):
    coil = COILS[tank]
    return [f"@l.{coil}.l1[inductance]", f"@l.{coil}.l2[inductance]",
            f"@r.{coil}.r1[resistance]", f"@r.{coil}.r2[resistance]"]


def start_values(lock, mismatch):
    """Initial conditions of the slow nodes and bias nets, and each tank's common mode."""
    running = dict(lock["running"])
    common = {}
    for node, values in lock["split"].items():
        if len(values) != len(SPLIT_MISMATCHES):
            raise measure.MeasureError(f"{node} needs a running value at each of {SPLIT_MISMATCHES}")
        value = float(np.interp(mismatch, SPLIT_MISMATCHES, values))
        if node in TANKS:
            common[node] = value
        else:
            running[node] = value
    if set(common) != set(TANKS):
        raise measure.MeasureError("no common mode for both tanks")
    return running, common


def kick_lines(amplitude, common):
    amps = TANK_FARADS * amplitude / KICK_WIDTH
    edge = KICK_WIDTH / 4
    flat = KICK_WIDTH - edge
    held = " ".join(f"v({node})={common[tank]:.4f}" for tank, nodes in TANKS.items() for node in nodes)
    return "\n".join([
        f".ic {held}",
        f"ikick_i in ip pulse(0 {amps:.5g} {KICK_AT:g} {edge:g} {edge:g} {flat:g} 1)",
        f"ikick_q qn qp pulse(0 {amps:.5g} {KICK_AT + QUARTER:g} {edge:g} {edge:g} {flat:g} 1)",
    ])


def deck(lock, mismatch, name, cells, formula=False, stop=STOP):
    probes = [f"v({node})" for pair in OUTPUTS.values() for node in pair]
    saved = [vector for tank in TANKS for vector in devices(tank)] if formula else []
    running, common = start_values(lock, mismatch)
    text = vco.deck(lock["band"], lock["vctrl"], name, cells, kick=kick_lines(lock["amplitude"], common),
                    stop=stop, start=running, probes=probes + saved)
    if formula:
        # device currents are kept only when asked for, and 'all' keeps every node
        text = insert_before(text, ".options method=trap", ".save all " + " ".join(saved) + "\n")
        printed = " ".join(value for tank in TANKS for value in coil_values(tank))
        text = insert_before(text, ".endc", f"print {printed}\n")
    return text


def insert_before(text, anchor, addition):
    if text.count(anchor) != 1:
        raise measure.MeasureError(f"the oscillator deck has {text.count(anchor)} lines '{anchor}', expected one")
    return text.replace(anchor, addition + anchor)


def differential(vectors, plus, minus):
    names = (f"v({plus})", f"v({minus})")
    missing = [name for name in names if name not in vectors]
    if missing:
        raise measure.MeasureError(f"vectors missing: {missing}")
    return vectors[names[0]] - vectors[names[1]]


def edge_error(t, vi, vq, start, edge):
    """Mean delay from each i crossing to the next q crossing, as a phase, minus 90
    degrees; positive when i leads q by more than 90."""
    crossings_i = measure.crossings(t, vi, 0.0, edge)
    crossings_q = measure.crossings(t, vq, 0.0, edge)
    crossings_i = crossings_i[crossings_i >= start]
    crossings_q = crossings_q[crossings_q >= start]
    if crossings_i.size < MIN_CYCLES + 1 or crossings_q.size < MIN_CYCLES:
        raise measure.MeasureError(f"only {crossings_i.size} i and {crossings_q.size} q {edge} crossings "
                                   f"after {start:g} s")
    period = (crossings_i[-1] - crossings_i[0]) / (crossings_i.size - 1)
    delays = []
    for crossing in crossings_i:
        later = crossings_q[crossings_q > crossing]
        if later.size:
            delays.append(later[0] - crossing)
    if len(delays) < MIN_CYCLES:
        raise measure.MeasureError(f"only {len(delays)} q {edge} crossings follow an i crossing")
    error = np.mean(delays) / period * 360.0 - 90.0
    return float((error + 180.0) % 360.0 - 180.0)


def output_errors(vectors, start=SETTLED):
    """{(side, edge): error in degrees} at the buffer outputs."""
    t = vectors["time"]
    errors = {}
    for side in ("east", "west"):
        vi = differential(vectors, *OUTPUTS[side, "i"])
        vq = differential(vectors, *OUTPUTS[side, "q"])
        for edge in EDGES:
            errors[side, edge] = edge_error(t, vi, vq, start, edge)
    return errors


def tank_errors(vectors, start=SETTLED):
    t = vectors["time"]
    vi = differential(vectors, *TANKS["i"])
    vq = differential(vectors, *TANKS["q"])
    return {edge: edge_error(t, vi, vq, start, edge) for edge in EDGES}


def worst(errors):
    """The error of largest magnitude, with its sign, and where it is."""
    if not errors:
        raise measure.MeasureError("no errors")
    keys = list(errors)
    value = measure.worst([errors[key] for key in keys])
    return float(value), keys[[errors[key] for key in keys].index(value)]


def window(vectors, start=SETTLED):
    """First and last rising crossing of the i tank after start, whole cycles apart, and
    the frequency between them."""
    t = vectors["time"]
    edges = measure.crossings(t, differential(vectors, *TANKS["i"]), 0.0)
    edges = edges[edges >= start]
    if edges.size < MIN_CYCLES + 1:
        raise measure.MeasureError(f"only {edges.size} i tank cycles after {start:g} s")
    return edges[0], edges[-1], (edges.size - 1) / (edges[-1] - edges[0])


def check_frequency(f_hz, target=vco.TARGET_HZ, tolerance=FREQUENCY_TOLERANCE):
    if not np.isfinite(f_hz) or abs(f_hz / target - 1) > tolerance:
        raise measure.MeasureError(
            f"the oscillator runs at {f_hz / 1e9:.4f} GHz, more than {tolerance * 100:.1f}% from "
            f"{target / 1e9:.1f} GHz: the band and vctrl in quad.py's LOCK no longer give the loop's "
            f"4 GHz point, so find them again with loop.band_search and loop.fit_oscillator")


def phasor(t, value, f_hz, first, last):
    """Complex amplitude of the fundamental over [first, last], a whole number of
    cycles: value is about Re(phasor exp(j 2 pi f t))."""
    t = np.asarray(t, float)
    value = np.asarray(value, float)
    if t.size != value.size or not np.all(np.isfinite(value)):
        raise measure.MeasureError("waveform is unequal or not finite")
    if not (t[0] <= first < last <= t[-1]):
        raise measure.MeasureError("phasor window outside the waveform")
    inside = (t > first) & (t < last)
    grid = np.concatenate(([first], t[inside], [last]))
    samples = np.interp(grid, t, value)
    return 2.0 / (last - first) * np.trapezoid(samples * np.exp(-2j * np.pi * f_hz * grid), grid)


def active_current(vectors, tank):
    """Differential current that a tank's cross-coupled devices deliver into it: half the
    current into the plus node less that into the minus node. ngspice gives an nfet's id
    into its drain and a pfet's out of it."""
    into = {1: 0.0, 2: 0.0}
    for name, (kind, side) in devices(tank).items():
        current = vectors.get(name)
        if current is None:
            raise measure.MeasureError(f"vector missing: {name}")
        into[side] = into[side] + (current if kind == "p" else -current)
    return (into[1] - into[2]) / 2


def split(voltage, current):
    """Parts of a current phasor in phase with a voltage phasor (Ign) and ahead of it by
    90 degrees (Igc), and the voltage's amplitude."""
    amplitude = abs(voltage)
    if not np.isfinite(amplitude) or amplitude == 0:
        raise measure.MeasureError("no tank voltage")
    relative = current * np.conj(voltage) / amplitude
    return float(relative.real), float(relative.imag), float(amplitude)


def coil(log_text, tank):
    """Series L and R of a coil, both halves, from the values that ngspice printed."""
    names = [name.lower() for name in coil_values(tank)]
    values = sim.measures(log_text, names)
    inductance = values[names[0]] + values[names[1]]
    resistance = values[names[2]] + values[names[3]]
    if not (inductance > 0 and resistance > 0):
        raise measure.MeasureError(f"coil {COILS[tank]}: L {inductance} and R {resistance} must be positive")
    return inductance, resistance


def tank_model(voltage, current, omega, inductance, resistance):
    """Ign, Igc, R, C and natural frequency of one tank in the formula's linear model.

    The coil's series loss becomes part of R, and its inductance the parallel equivalent
    at omega; C closes the tank's reactive balance, omega C V - V / (omega L) = Igc."""
    ign, igc, amplitude = split(voltage, current)
    if ign <= 0:
        raise measure.MeasureError(f"the devices deliver {ign * 1e3:.3f} mA in phase with the tank, "
                                   "not a positive current")
    parallel = inductance * (1 + (resistance / (omega * inductance)) ** 2)
    capacitance = (igc / amplitude + 1 / (omega * parallel)) / omega
    if capacitance <= 0:
        raise measure.MeasureError(f"the reactive balance gives C = {capacitance:g} F")
    return {"ign": ign, "igc": igc, "amplitude": amplitude, "r": amplitude / ign, "c": capacitance,
            "l": parallel, "omega0": 1 / np.sqrt(parallel * capacitance)}


def formula_figures(vectors, log_text, start=SETTLED):
    """Both tanks' models, delta-omega (i tank less q tank) and the formula's error in
    degrees, with Ign, Igc, R and C the means of the two tanks."""
    first, last, f_hz = window(vectors, start)
    omega = 2 * np.pi * f_hz
    t = vectors["time"]
    tanks = {}
    for tank, nodes in TANKS.items():
        voltage = phasor(t, differential(vectors, *nodes), f_hz, first, last)
        current = phasor(t, active_current(vectors, tank), f_hz, first, last)
        tanks[tank] = tank_model(voltage, current, omega, *coil(log_text, tank))
    delta_omega = tanks["i"]["omega0"] - tanks["q"]["omega0"]
    mean = {key: (tanks["i"][key] + tanks["q"][key]) / 2 for key in ("ign", "igc", "r", "c")}
    if tanks["i"]["igc"] * tanks["q"]["igc"] <= 0:
        raise measure.MeasureError("the two tanks' quadrature currents differ in sign")
    theta = quadrature.error_deg(mean["ign"], abs(mean["igc"]), mean["r"], mean["c"], delta_omega)
    return {"tanks": tanks, "mean": mean, "omega": omega, "delta_omega": delta_omega, "formula_deg": theta}


def main(argv):
    parser = argparse.ArgumentParser(description="quadrature error at the buffer outputs")
    parser.add_argument("--formula", action="store_true",
                        help="measure Ign, Igc, R, C and delta-omega as well, for the formula's cross-check")
    args = parser.parse_args(argv)

    corner = sim.corner()
    lock = LOCK.get(corner["name"])
    if lock is None:
        raise measure.MeasureError(f"no band and vctrl for corner {corner['name']}")
    mismatch = float(os.environ.get("SIGNOFF_TANK_MISMATCH") or 0)
    if args.formula and mismatch == 0:
        raise measure.MeasureError("the formula's cross-check needs a tank mismatch: "
                                   "run it with --at tank_mismatch=-0.005,0.005")
    seed = os.environ.get("SIGNOFF_SEED") or "none (no device mismatch)"
    workdir = sim.workdir()
    cells = vco.netlist_cells()
    outside = vco.outside_netlist(cells)

    name = "quad"
    log_text = sim.run(deck(lock, mismatch, name, cells, args.formula), name, workdir)
    vectors = sim.read_vectors(workdir / f"{name}.txt")
    _, _, f_hz = window(vectors)
    check_frequency(f_hz)
    errors = output_errors(vectors)
    error, (side, edge) = worst(errors)
    tank_error, tank_edge = worst(tank_errors(vectors))

    if outside:
        print(f"note: {', '.join(outside)} taken from their ip/ schematics, outside this bench's netlist")
    print(f"source of the figures below: schematic (transistors, oscillator with the top's loads and bias), "
          f"corner {corner['name']}, tank mismatch {mismatch:g}, mismatch seed {seed}, band {lock['band']} and "
          f"vctrl {lock['vctrl']} V from the loop's search and fit, {STOP * 1e9:g} ns run measured from "
          f"{SETTLED * 1e9:g} ns")
    print("error is the mean Q-minus-I crossing delay as a phase, minus 90 degrees: positive when the I output "
          "leads the Q output by more than 90 degrees; no trim")
    for (each_side, each_edge), value in errors.items():
        print(f"{each_side} {each_edge}: {value:+.4f} deg")
    print(f"band = {lock['band']}")
    print(f"vctrl_v = {lock['vctrl']:.4f}")
    print(f"f_ghz = {f_hz / 1e9:.5f}")
    print(f"tank_error_deg = {tank_error:.4f}")
    print(f"buffer_error_deg = {error - tank_error:.4f}")
    print(f"error_deg = {error:.4f}")
    print(f"worst at the {side} outputs, {edge} crossings; tank error worst on {tank_edge} crossings")
    if args.formula:
        formula = formula_figures(vectors, log_text)
        tanks, mean = formula["tanks"], formula["mean"]
        print("source of the figures below: fundamental phasors over the settled cycles of each tank's "
              "differential voltage and of the differential drain current of its cross-coupled devices; "
              "Ign in phase with the voltage, Igc ahead of it by 90 degrees, R = V / Ign, C from "
              "omega C V - V / (omega L) = Igc with the coil's parallel L at omega; delta-omega is the I tank's "
              "natural frequency less the Q tank's, so formula_deg has the sign of error_deg when the I tank "
              "is the formula's first oscillator")
        for tank, model in tanks.items():
            print(f"amplitude_{tank}_v = {model['amplitude']:.4f}")
            print(f"ign_{tank}_ma = {model['ign'] * 1e3:.4f}")
            print(f"igc_{tank}_ma = {model['igc'] * 1e3:.4f}")
            print(f"r_{tank}_ohm = {model['r']:.2f}")
            print(f"c_{tank}_pf = {model['c'] * 1e12:.5f}")
            print(f"l_{tank}_nh = {model['l'] * 1e9:.5f}")
            print(f"f0_{tank}_ghz = {model['omega0'] / (2 * np.pi) / 1e9:.5f}")
        print(f"ign_ma = {mean['ign'] * 1e3:.4f}")
        print(f"igc_ma = {abs(mean['igc']) * 1e3:.4f}")
        print(f"igc_over_ign = {abs(mean['igc']) / mean['ign']:.4f}")
        print(f"r_ohm = {mean['r']:.2f}")
        print(f"c_pf = {mean['c'] * 1e12:.5f}")
        print(f"q_rc_omega = {mean['r'] * mean['c'] * formula['omega']:.3f}")
        print(f"delta_f_mhz = {formula['delta_omega'] / (2 * np.pi) / 1e6:.4f}")
        print(f"delta_omega_pct = {formula['delta_omega'] / formula['omega'] * 100:.4f}")
        print(f"formula_deg = {formula['formula_deg']:.4f}")
        print(f"ratio = {tank_error / formula['formula_deg']:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (sim.SimError, measure.MeasureError, ValueError, OSError) as error:
        print(f"quad bench failed: {error}", file=sys.stderr)
        sys.exit(1)
