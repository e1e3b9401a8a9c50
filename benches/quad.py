"""Quadrature bench: the oscillator with the top's loads at the loop's 4 GHz point, one
mismatch sample and one tank mismatch a run, measured at the four buffer outputs."""
import argparse
import os
import pathlib
import re
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benchlib import measure, sim, vco  # noqa: E402
from budget import quadrature  # noqa: E402

# band, 4 GHz point and start values at each corner
LOCK_FILE = pathlib.Path(__file__).resolve().parent / "quad_lock.toml"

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
# a run whose worst error moves by more than this between its last two windows has not
# settled, and fails rather than read a settling common mode or servo as quadrature error
SETTLING_LIMIT_DEG = 0.05
# s divides by the tank error, which must stand well above the phasors' resolution
MIN_TANK_ERROR_DEG = 0.1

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


def load_lock(path=LOCK_FILE):
    """{corner: start} from the lock table, each start with its band, vctrl, amplitude,
    running values and split values, and the tank mismatches of the split values."""
    try:
        table = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise measure.MeasureError(f"lock table {path}: {error}") from error
    mismatches = table.pop("mismatches", None)
    if not (isinstance(mismatches, list) and len(mismatches) >= 2 and all(is_number(value) for value in mismatches)
            and all(low < high for low, high in zip(mismatches, mismatches[1:]))):
        raise measure.MeasureError(f"lock table {path}: mismatches must be rising numbers, not {mismatches}")
    if not table:
        raise measure.MeasureError(f"lock table {path} has no corner")
    lock = {}
    for corner, entry in table.items():
        where = f"lock table {path}, corner {corner}"
        if not isinstance(entry, dict) or set(entry) != {"band", "vctrl", "amplitude", "running", "split"}:
            raise measure.MeasureError(f"{where}: needs exactly band, vctrl, amplitude, running and split")
        if not (isinstance(entry["band"], int) and 0 <= entry["band"] <= 15):
            raise measure.MeasureError(f"{where}: band {entry['band']!r} is not a band code")
        for key in ("vctrl", "amplitude"):
            if not (is_number(entry[key]) and entry[key] > 0):
                raise measure.MeasureError(f"{where}: {key} {entry[key]!r} is not a positive number")
        running, split = entry["running"], entry["split"]
        if not (isinstance(running, dict) and all(is_number(value) for value in running.values())):
            raise measure.MeasureError(f"{where}: every running value must be a number")
        if not isinstance(split, dict) or not set(TANKS) <= set(split):
            raise measure.MeasureError(f"{where}: split needs the common modes of both tanks")
        for node, values in split.items():
            if not (isinstance(values, list) and len(values) == len(mismatches)
                    and all(is_number(value) for value in values)):
                raise measure.MeasureError(f"{where}: {node} needs a number at each of {mismatches}")
        if set(running) & set(split):
            raise measure.MeasureError(f"{where}: {sorted(set(running) & set(split))} both running and split")
        lock[corner] = {**entry, "mismatches": tuple(mismatches)}
    return lock


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and np.isfinite(value)


def start_values(lock, mismatch):
    """Initial conditions of the slow nodes and bias nets, and each tank's common mode."""
    running = dict(lock["running"])
    common = {}
    mismatches = lock["mismatches"]
    for node, values in lock["split"].items():
        if len(values) != len(mismatches):
            raise measure.MeasureError(f"{node} needs a running value at each of {mismatches}")
        value = float(np.interp(mismatch, mismatches, values))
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


def edge_error(t, vi, vq, start, edge, stop=None):
    """Mean delay from each i crossing between start and stop to the next q crossing, as
    a phase, minus 90 degrees; positive when i leads q by more than 90."""
    crossings_i = measure.crossings(t, vi, 0.0, edge)
    crossings_q = measure.crossings(t, vq, 0.0, edge)
    crossings_i = crossings_i[crossings_i >= start]
    crossings_q = crossings_q[crossings_q >= start]
    if stop is not None:
        crossings_i = crossings_i[crossings_i < stop]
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


def output_errors(vectors, start=SETTLED, stop=None):
    """{(side, edge): error in degrees} at the buffer outputs."""
    t = vectors["time"]
    errors = {}
    for side in ("east", "west"):
        vi = differential(vectors, *OUTPUTS[side, "i"])
        vq = differential(vectors, *OUTPUTS[side, "q"])
        for edge in EDGES:
            errors[side, edge] = edge_error(t, vi, vq, start, edge, stop)
    return errors


def edge_worst(errors):
    """{edge: (error, side)}, the worst of the sides for rising and for falling crossings."""
    result = {}
    for edge in EDGES:
        value, key = worst({side: value for (side, each), value in errors.items() if each == edge})
        result[edge] = (value, key)
    return result


def settling(vectors, stop=STOP, window=WINDOW, limit=SETTLING_LIMIT_DEG):
    """The worst output error over each of the run's last two windows, and whether it
    moved by more than limit between them."""
    if vectors["time"][-1] < stop - 1e-12:
        raise measure.MeasureError(f"the run ends at {vectors['time'][-1]:g} s, before {stop:g} s")
    earlier, _ = worst(output_errors(vectors, stop - 2 * window, stop - window))
    last, _ = worst(output_errors(vectors, stop - window))
    return {"earlier": earlier, "last": last, "move": last - earlier, "settled": abs(last - earlier) <= limit}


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
            f"{target / 1e9:.1f} GHz: the band and vctrl in {LOCK_FILE.name} no longer give the loop's "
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
    psi = float(np.degrees(np.arctan2(igc, ign)))
    parallel = inductance * (1 + (resistance / (omega * inductance)) ** 2)
    capacitance = (igc / amplitude + 1 / (omega * parallel)) / omega
    if capacitance <= 0:
        raise measure.MeasureError(f"the reactive balance gives C = {capacitance:g} F")
    return {"ign": ign, "igc": igc, "psi": psi, "amplitude": amplitude, "r": amplitude / ign, "c": capacitance,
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


def series_figures(formula, tank_error, threshold=MIN_TANK_ERROR_DEG):
    """Each tank's psi, their mean psi0, s and the series core's estimate of the tank error.

    psi is the phase of a tank's active current ahead of its voltage, atan2(Igc, Ign).
    Each tank runs where tan(psi_k) = 2 Q (omega - omega_k) / omega_k, so to first order
    psi_i - psi_q = 2 Q cos^2(psi0) (omega_q - omega_i) / omega. If the error theta moves
    the tanks' phases by s theta in opposite directions, s = (psi_q - psi_i) / (2 theta),
    positive when an error with I leading Q by more than 90 degrees lowers the I tank's
    phase and raises the Q tank's, and then theta = Q (delta-omega/omega) cos^2(psi0) / s
    with delta-omega the I tank's natural frequency less the Q tank's, so the estimate has
    the sign of formula_deg. s is taken from this run's own tank error, so the estimate's
    ratio to that error tests the first-order tank relation with the measured Q and
    delta-omega; an s from other runs makes it a prediction."""
    if not (np.isfinite(tank_error) and abs(tank_error) >= threshold):
        raise measure.MeasureError(f"a tank error of {tank_error} deg is too small to give s "
                                   f"(at least {threshold} deg is needed)")
    psi = {tank: formula["tanks"][tank]["psi"] for tank in TANKS}
    psi0 = (psi["i"] + psi["q"]) / 2
    s = (psi["q"] - psi["i"]) / (2 * tank_error)
    q = formula["mean"]["r"] * formula["mean"]["c"] * formula["omega"]
    fractional = formula["delta_omega"] / formula["omega"]
    estimate = quadrature.series_error_deg(float(q), float(fractional), float(psi0), float(s))
    return {"psi": psi, "psi0": psi0, "s": s, "q": q, "series_deg": estimate}


def check_start_nodes(log_text):
    """ngspice only warns of an initial condition on a node that the core lacks."""
    missing = re.findall(r"ic on non-existent node - (\S+)", log_text, re.IGNORECASE)
    if missing:
        raise measure.MeasureError(f"start values for nodes the core lacks: {', '.join(missing)}; "
                                   f"update {LOCK_FILE.name}")


def main(argv):
    parser = argparse.ArgumentParser(description="quadrature error at the buffer outputs")
    parser.add_argument("--formula", action="store_true",
                        help="measure Ign, Igc, R, C and delta-omega as well, for the formula's cross-check")
    args = parser.parse_args(argv)

    corner = sim.corner()
    lock = load_lock().get(corner["name"])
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
    check_start_nodes(log_text)
    vectors = sim.read_vectors(workdir / f"{name}.txt")
    _, _, f_hz = window(vectors)
    check_frequency(f_hz)
    errors = output_errors(vectors)
    error, (side, edge) = worst(errors)
    by_edge = edge_worst(errors)
    tank_error, tank_edge = worst(tank_errors(vectors))
    settled = settling(vectors)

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
    for each_edge, (value, each_side) in by_edge.items():
        print(f"error_{each_edge}_deg = {value:.4f}")
    print(f"error_deg = {error:.4f}")
    print(f"worst at the {side} outputs, {edge} crossings; rising worst at the {by_edge['rise'][1]} outputs, "
          f"falling at the {by_edge['fall'][1]}; tank error worst on {tank_edge} crossings")
    print(f"settling: worst error over {(STOP - 2 * WINDOW) * 1e9:g} to {SETTLED * 1e9:g} ns and over "
          f"{SETTLED * 1e9:g} to {STOP * 1e9:g} ns, which may differ by {SETTLING_LIMIT_DEG} deg at most")
    print(f"error_earlier_window_deg = {settled['earlier']:.4f}")
    print(f"error_last_window_deg = {settled['last']:.4f}")
    print(f"error_move_deg = {settled['move']:.4f}")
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
        series = series_figures(formula, tank_error)
        print("source of the figures below: psi is each tank's active current's phase ahead of its voltage, "
              "s = (psi_q - psi_i) / (2 tank_error_deg), positive when the I tank's phase falls as I leads "
              "by more than 90 degrees, and the series core's estimate Q (delta-omega/omega) cos^2(psi0) / s "
              "with Q = R C omega")
        for tank, value in series["psi"].items():
            print(f"psi_{tank}_deg = {value:.4f}")
        print(f"psi0_deg = {series['psi0']:.4f}")
        print(f"s = {series['s']:.4f}")
        print(f"series_estimate_deg = {series['series_deg']:.4f}")
        print(f"series_ratio = {tank_error / series['series_deg']:.4f}")
    if not settled["settled"]:
        raise measure.MeasureError(f"the worst error moved by {settled['move']:+.4f} deg between the last two "
                                   f"{WINDOW * 1e9:g} ns windows, more than {SETTLING_LIMIT_DEG} deg, so the "
                                   "run had not settled")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (sim.SimError, measure.MeasureError, ValueError, OSError) as error:
        print(f"quad bench failed: {error}", file=sys.stderr)
        sys.exit(1)
