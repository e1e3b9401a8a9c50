"""Offset trim bench: the trim's current at every code against the pump's own current, as
static phase offset, and the charge that each code change puts into vctrl."""
import sys

import numpy as np

from benchlib import measure, sim, trimcode

REFERENCE_PERIOD = 8e-9
POINTS = (0.4, 0.85, 1.3)
MID = 0.85
SOURCE_OHMS = 100
# a code or control voltage read back lies within this of its nominal value
TOLERANCE = 1e-6

# The codes are held in turn in a slow transient, one trim at each control point, and
# each code's current is its mean over the end of its window. A dc sweep of the codes
# would be the same measurement, but the pump's reference needs dynamic gmin stepping
# (about 500 iterations) at every dc point, about 60 s a corner for the 127 codes. The
# dc points at the ends, at code 0 and around the middle carry check the transient.
WINDOW = 1e-6
SETTLED = 0.2
EDGE = 100e-12
EDGE_DELAY = 5e-9
MAX_STEP = 50e-9
# code 0 with the sign set, then every code from the lowest up, one step a window
SEQUENCE = [(0, 1)] + [(code, None) for code in range(-trimcode.LARGEST, trimcode.LARGEST + 1)]
# dc checks: (first, last, step) of each sweep of the code
CHECKS = [(-trimcode.LARGEST, trimcode.LARGEST, trimcode.LARGEST), (-32, 31, 63), (-31, 32, 63)]
# the transient's settled currents lie within this fraction of a step of the dc ones
CHECK_STEPS = 0.05
# Each trim drives its forced point through 100 ohm with 100 pF at its output, a 10 ns
# time constant. Straight into the source, the switches' edges left trapezoidal
# ringing of +-100 nA in the measured current through to the end of each window.
FILTER_OHMS = 100
FILTER_FARADS = 100e-12
PINS = ["trim_sign"] + [f"trim_m{bit}" for bit in range(trimcode.BITS)]

DECK = """offset trim step
{preamble}

vdd vdd 0 {{vdd}}
rhi vdd hi {ohms}
rlo lo 0 {ohms}

* the pump steers up alone into its vctrl; one trim a control point mirrors its reference
xpump hi lo lo hi lo lo npump npump gp vdd 0 pump
vc vc 0 {mid}
vpump vc npump 0
{trims}

* the code's pins from the code through the logic's drive resistance; zero sets the
* sign at code 0
vcode code 0 dc 0 pwl({pwl})
vzero zero 0 dc 0 pwl({zero})
.func magnitude(x) = floor(abs(x) + 0.5)
btrim_sign trim_sign_src 0 v = {{vdd}} * max(u(v(code) - 0.5), u(v(zero) - 0.5))
rtrim_sign trim_sign_src trim_sign {drive:g}
{bits}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vc {low} {high} {step}
wrdata {name}_pump.txt i(vpump)
{analyses}
.endc
.end
"""

TRIM = """xtrim{k} gp {pins} 0 ntrim{k} vdd_trim{k} 0 trim
vdd_trim{k} vdd_trim{k} 0 {{vdd}}
ctrim{k} ntrim{k} 0 {farads:g}
rtrim{k} ftrim{k} ntrim{k} {ohms:g}
vtrim{k} vt{k} ftrim{k} 0
vt{k} vt{k} 0 {vctrl}"""

BIT = """b{pin} {pin}_src 0 v = {{vdd}} * (floor(magnitude(v(code)) / {weight}) - 2 * floor(magnitude(v(code)) / {next}))
r{pin} {pin}_src {pin} {drive:g}"""

CHECK = """dc vcode {first} {last} {step}
wrdata {name}_check{index}.txt {vectors}"""

STAIRCASE = """dc vzero 0 1 1
wrdata {name}_zero.txt {vectors}
{checks}
tran {edge:g} {stop:g} 0 {max_step:g}
wrdata {name}_codes.txt {vectors}"""


def pwl(sequence=SEQUENCE, window=WINDOW, delay=EDGE_DELAY, edge=EDGE):
    """PWL points of the code, each of sequence for a window and changing delay into it;
    a sign forced at code 0 is left to the source zero."""
    codes = [code for code, _ in sequence]
    points = [(0.0, codes[0])]
    for index in range(1, len(codes)):
        if codes[index] != codes[index - 1]:
            start = index * window + delay
            points += [(start, codes[index - 1]), (start + edge, codes[index])]
    return " ".join(f"{t:.12g} {v:g}" for t, v in points)


def zero_source(sequence=SEQUENCE, window=WINDOW, delay=EDGE_DELAY, edge=EDGE):
    """PWL points of the source zero, high in the windows that force the sign at code 0."""
    high = [float(sign == 1) for _, sign in sequence]
    points = [(0.0, high[0])]
    for index in range(1, len(high)):
        if high[index] != high[index - 1]:
            start = index * window + delay
            points += [(start, high[index - 1]), (start + edge, high[index])]
    return " ".join(f"{t:.12g} {v:g}" for t, v in points)


def deck(name, transient=True):
    """The bench's deck; without the transient, only the pump's sweep and the first dc
    check, which hold the mean step."""
    trims = "\n".join(TRIM.format(k=k, pins=" ".join(PINS), vctrl=v, ohms=FILTER_OHMS, farads=FILTER_FARADS)
                      for k, v in enumerate(POINTS))
    bits = "\n".join(BIT.format(pin=f"trim_m{bit}", weight=2 ** bit, next=2 ** (bit + 1), drive=trimcode.DRIVE_OHMS)
                     for bit in range(trimcode.BITS))
    vectors = " ".join(["v(code)", "v(zero)"] + [f"v({pin})" for pin in PINS]
                       + [f"i(vtrim{k})" for k in range(len(POINTS))]
                       + [f"i(vdd_trim{k})" for k in range(len(POINTS))])
    checks = "\n".join(CHECK.format(first=first, last=last, step=step, name=name, index=index, vectors=vectors)
                       for index, (first, last, step) in enumerate(CHECKS if transient else CHECKS[:1]))
    analyses = checks
    if transient:
        analyses = STAIRCASE.format(name=name, vectors=vectors, checks=checks, edge=EDGE,
                                    stop=len(SEQUENCE) * WINDOW, max_step=MAX_STEP)
    return DECK.format(preamble=sim.preamble(), ohms=SOURCE_OHMS, mid=MID, trims=trims, bits=bits,
                       pwl=pwl(), zero=zero_source(), drive=trimcode.DRIVE_OHMS, low=POINTS[0],
                       high=POINTS[-1], step=POINTS[1] - POINTS[0], name=name, analyses=analyses)


def expected_levels(code, sign=None):
    """The pins' bits for code, with the sign bit replaced where sign is given."""
    bit, magnitude = trimcode.bits(code)
    return [bit if sign is None else sign] + magnitude


def table(vectors, codes, vdd, points=POINTS, signs=None):
    """Trim current into vctrl and the trim's supply current, arrays [point, code], from
    a dc sweep over codes with one trim at each of points.

    Each row's code must be the next of codes, and the pins' levels those of its bits,
    with the sign bit of each row taken from signs where it is given."""
    needed = ([f"v({pin})" for pin in PINS] + ["v(code)"]
              + [f"i(vtrim{k})" for k in range(len(points))] + [f"i(vdd_trim{k})" for k in range(len(points))])
    missing = [name for name in needed if name not in vectors]
    if missing:
        raise measure.MeasureError(f"vectors missing: {missing}")
    columns = {name: np.asarray(vectors[name], float) for name in needed}
    if any(column.size != len(codes) for column in columns.values()):
        raise measure.MeasureError(f"{columns['v(code)'].size} rows, not {len(codes)} codes")
    if not all(np.all(np.isfinite(column)) for column in columns.values()):
        raise measure.MeasureError("vectors are not finite")

    for row, code in enumerate(codes):
        if abs(columns["v(code)"][row] - code) > TOLERANCE:
            raise measure.MeasureError(f"row {row}: code {columns['v(code)'][row]:g}, not {code}")
        levels = [columns[f"v({pin})"][row] for pin in PINS]
        expected = expected_levels(code, None if signs is None else signs[row])
        if any(abs(level - vdd * bit) > 0.01 * vdd for level, bit in zip(levels, expected)):
            raise measure.MeasureError(f"code {code}: pins at {np.round(levels, 3).tolist()} V, not bits {expected}")

    # a source's branch current flows into its plus node, here vctrl's side
    trim = np.array([-columns[f"i(vtrim{k})"] for k in range(len(points))])
    supply = np.array([-columns[f"i(vdd_trim{k})"] for k in range(len(points))])
    return trim, supply


def windows(t, value, count, window=WINDOW, settled=SETTLED, delay=EDGE_DELAY):
    """Mean of value over the last fraction settled of each of count windows, and the
    charge of each window's change, the integral of value less that mean from delay into
    the window, where the change starts, to its end."""
    t = np.asarray(t, float)
    value = np.asarray(value, float)
    if t.size < 2 or t.size != value.size or not (np.all(np.isfinite(t)) and np.all(np.isfinite(value))):
        raise measure.MeasureError("waveform is empty, unequal or not finite")
    if np.any(np.diff(t) < 0) or t[0] > 0 or t[-1] < count * window * (1 - 1e-9):
        raise measure.MeasureError(f"waveform ends at {t[-1]:g} s, before {count} windows of {window:g} s")
    means, charges = [], []
    for index in range(count):
        start, stop = index * window + delay, (index + 1) * window
        grid = np.linspace(stop - settled * window, stop, 201)
        mean = float(np.mean(np.interp(grid, t, value)))
        inside = (t > start) & (t < stop)
        times = np.concatenate([[start], t[inside], [stop]])
        means.append(mean)
        charges.append(float(np.trapezoid(np.interp(times, t, value) - mean, times)))
    return np.array(means), np.array(charges)


def staircase(vectors, vdd, sequence=SEQUENCE, points=POINTS):
    """Settled trim current, charge after each change and supply current, arrays
    [point, window], from the transient through sequence; every pin must sit at its
    bit over the end of each window."""
    needed = (["time"] + [f"v({pin})" for pin in PINS] + [f"i(vtrim{k})" for k in range(len(points))]
              + [f"i(vdd_trim{k})" for k in range(len(points))])
    missing = [name for name in needed if name not in vectors]
    if missing:
        raise measure.MeasureError(f"vectors missing: {missing}")
    t = vectors["time"]
    count = len(sequence)
    levels = np.array([windows(t, vectors[f"v({pin})"], count)[0] for pin in PINS])
    for index, (code, sign) in enumerate(sequence):
        expected = expected_levels(code, sign)
        if np.any(np.abs(levels[:, index] - vdd * np.asarray(expected)) > 0.05 * vdd):
            raise measure.MeasureError(f"window {index}: pins at {np.round(levels[:, index], 3).tolist()} V, "
                                       f"not bits {expected} of code {code}")
    trim, charge, supply = [], [], []
    for k in range(len(points)):
        means, charges = windows(t, -np.asarray(vectors[f"i(vtrim{k})"]), count)
        trim.append(means)
        charge.append(charges)
        supply.append(windows(t, -np.asarray(vectors[f"i(vdd_trim{k})"]), count)[0])
    return np.array(trim), np.array(charge), np.array(supply)


def settling_error(transient, checks, unit):
    """Largest difference of the transient's settled currents from the dc ones, in
    steps; transient and checks map a code to its currents at every point."""
    if not checks:
        raise measure.MeasureError("no dc checks")
    if not unit > 0:
        raise measure.MeasureError(f"step of {unit:g} A is not positive")
    worst = 0.0
    for code, currents in checks.items():
        if code not in transient:
            raise measure.MeasureError(f"code {code} is not in the transient")
        difference = np.abs(np.asarray(transient[code], float) - np.asarray(currents, float))
        if difference.shape != np.shape(currents) or not np.all(np.isfinite(difference)):
            raise measure.MeasureError(f"code {code}: unequal or unfinished currents")
        worst = max(worst, float(difference.max()) / unit)
    return worst


def offsets(trim, icp, period=REFERENCE_PERIOD):
    """Static phase offset shift (s) of each trim current, I / Icp x Tref."""
    trim = np.asarray(trim, float)
    icp = np.asarray(icp, float)
    if trim.size == 0 or not (np.all(np.isfinite(trim)) and np.all(np.isfinite(icp))):
        raise measure.MeasureError("currents are empty or not finite")
    if np.any(icp <= 0):
        raise measure.MeasureError("the pump's current is not positive")
    try:
        return trim / icp * period
    except ValueError as error:
        raise measure.MeasureError(f"currents of shapes {trim.shape} and {icp.shape}") from error


def figures(codes, shift):
    """Step figures from the offset shift (s) of each code, as an array [point, code].

    codes must run from -N to +N in steps of 1. The mean step is the span over the
    number of steps; the smallest and largest are over every step and point;
    nonmonotonic counts the codes whose shift does not rise from the code below at
    some point; each reach is the smallest over the points of the end code's shift."""
    codes = np.asarray(codes)
    shift = np.asarray(shift, float)
    if (codes.ndim != 1 or codes.size < 3 or codes[0] != -codes[-1]
            or np.any(np.diff(codes) != 1)):
        raise measure.MeasureError(f"codes {codes.tolist()} are not -N to N in steps of 1")
    if shift.ndim != 2 or shift.shape[1] != codes.size or not np.all(np.isfinite(shift)):
        raise measure.MeasureError("shift table is not points by codes, or not finite")
    steps = np.diff(shift, axis=1)
    mean = (shift[:, -1] - shift[:, 0]) / (codes.size - 1)
    return {
        "step": float(np.mean(mean)),
        "step_min": float(steps.min()),
        "step_max": float(steps.max()),
        "nonmonotonic": int(np.count_nonzero(np.any(steps <= 0, axis=0))),
        "reach_up": float(shift[:, -1].min()),
        "reach_down": float(-shift[:, 0].max()),
    }


def mean_step(shift, steps):
    """Mean over the points of the span from the lowest to the highest code's shift,
    [point, code], divided by the number of steps between them."""
    shift = np.asarray(shift, float)
    if shift.ndim != 2 or shift.shape[1] < 2 or not np.all(np.isfinite(shift)) or steps < 1:
        raise measure.MeasureError("shift table is not points by codes, or not finite")
    return float(np.mean(shift[:, -1] - shift[:, 0])) / steps


def pump_current(vectors, points=POINTS):
    """The pump's up current at each of points, from its dc sweep."""
    names = list(vectors)
    if len(names) < 2 or "i(vpump)" not in vectors:
        raise measure.MeasureError("no pump current in the dc sweep")
    sweep = np.asarray(vectors[names[0]], float)
    current = -np.asarray(vectors["i(vpump)"], float)
    if (sweep.size != len(points) or not np.allclose(sweep, points, atol=TOLERANCE)
            or not np.all(np.isfinite(current))):
        raise measure.MeasureError(f"pump swept at {sweep.tolist()}, not {list(points)}")
    if np.any(current <= 0):
        raise measure.MeasureError("the pump's up current is not positive")
    return current


def run(directory, name="trim"):
    """Everything measured at the corner: a dict of the codes, the trim's settled
    current, charge and supply [point, code] through codes -N to N, the same at code 0
    with either sign from dc, the settling error in steps, the pump's up current at each
    point, and the changes whose charge counts."""
    vdd = sim.corner()["vdd"]
    sim.run(deck(name), name, directory)
    icp = pump_current(sim.read_vectors(directory / f"{name}_pump.txt"))
    zero, _ = table(sim.read_vectors(directory / f"{name}_zero.txt"), [0, 0], vdd, signs=[0, 1])
    trim, charge, supply = staircase(sim.read_vectors(directory / f"{name}_codes.txt"), vdd)

    codes = [code for code, _ in SEQUENCE[1:]]
    transient = {code: trim[:, 1 + index] for index, code in enumerate(codes)}
    checks = {}
    for index, (first, last, step) in enumerate(CHECKS):
        swept = list(range(first, last + 1, step))
        currents, _ = table(sim.read_vectors(directory / f"{name}_check{index}.txt"), swept, vdd)
        checks.update({code: currents[:, column] for column, code in enumerate(swept)})
    unit = np.mean(trim[:, -1] - trim[:, 1]) / (len(codes) - 1)

    # every window after the first two holds a change of one step
    return {"codes": codes, "trim": trim[:, 1:], "charge": charge[:, 2:], "supply": supply,
            "zero": zero, "icp": icp, "settling": settling_error(transient, checks, unit),
            "changes": list(zip(codes[:-1], codes[1:]))}


def step_seconds(directory, name="trim_step"):
    """Mean step of the trim in seconds of static offset, and the pump's up current (A)
    at mid control, at the corner of the environment, from dc alone: the mean step is
    the span from code -N to N over 2N steps at each point."""
    vdd = sim.corner()["vdd"]
    sim.run(deck(name, transient=False), name, directory)
    icp = pump_current(sim.read_vectors(directory / f"{name}_pump.txt"))
    first, last, step = CHECKS[0]
    codes = list(range(first, last + 1, step))
    currents, _ = table(sim.read_vectors(directory / f"{name}_check0.txt"), codes, vdd)
    return mean_step(offsets(currents, icp[:, None]), last - first), float(icp[list(POINTS).index(MID)])


def main():
    corner = sim.corner()
    directory = sim.workdir()
    result = run(directory)
    codes, trim, icp, charge = result["codes"], result["trim"], result["icp"], result["charge"]
    shift = offsets(trim, icp[:, None])
    steps = figures(codes, shift)
    zero = measure.worst(offsets(result["zero"], icp[:, None]).ravel())
    worst = np.unravel_index(np.argmax(np.abs(charge)), charge.shape)

    print(f"source of the figures below: schematic (transistors, the pump's up current from dc and one "
          f"trim from its reference at each vctrl of {', '.join(f'{v:g}' for v in POINTS)} V, through "
          f"codes -{trimcode.LARGEST} to {trimcode.LARGEST} one step every {WINDOW * 1e6:g} us in a "
          f"transient, checked against dc at codes {sorted(code for first, last, step in CHECKS for code in range(first, last + 1, step))}; "
          f"code 0 from dc), corner {corner['name']}")
    print("step (ps) at vctrl " + ", ".join(
        f"{v:g} V: {(shift[k, -1] - shift[k, 0]) / (len(codes) - 1) * 1e12:.4g}" for k, v in enumerate(POINTS)))
    print("pump up current (uA) at vctrl " + ", ".join(f"{v:g} V: {i * 1e6:.4g}" for v, i in zip(POINTS, icp)))
    print(f"largest charge at vctrl {POINTS[worst[0]]:g} V, from code {result['changes'][worst[1]][0]} "
          f"to {result['changes'][worst[1]][1]}")
    print(f"settling_error_steps = {result['settling']:.3g}")
    if result["settling"] > CHECK_STEPS:
        raise measure.MeasureError(f"the transient's currents lie {result['settling']:.3g} steps from dc, "
                                   f"more than {CHECK_STEPS:g}")
    print(f"unit_na = {np.mean(trim[:, -1] - trim[:, 0]) / (len(codes) - 1) * 1e9:.4g}")
    print(f"icp_ua = {icp[list(POINTS).index(MID)] * 1e6:.4g}")
    print(f"step_ps = {steps['step'] * 1e12:.4g}")
    print(f"step_min_ps = {steps['step_min'] * 1e12:.4g}")
    print(f"step_max_ps = {steps['step_max'] * 1e12:.4g}")
    print(f"nonmonotonic = {steps['nonmonotonic']}")
    print(f"reach_up_ps = {steps['reach_up'] * 1e12:.4g}")
    print(f"reach_down_ps = {steps['reach_down'] * 1e12:.4g}")
    print(f"zero_ps = {zero * 1e12:.3g}")
    print(f"charge_fc = {abs(measure.worst(charge.ravel())) * 1e15:.3g}")
    print(f"supply_ua = {result['supply'].max() * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
