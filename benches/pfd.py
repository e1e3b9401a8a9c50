"""Phase detector bench: in-lock pulse widths and the phase-error window."""
import sys

import numpy as np

from benchlib import measure, sim

PERIOD = 8e-9
EDGE = 100e-12
SOURCE_OHMS = 100
VCTRL = 0.85

# div offset of each reference cycle in ns, positive when div is late
SCHEDULE = [0, 0, 0, 0, 1.0, 0, -1.0, 0,
            0.2, 0, 0.3, 0, 0.4, 0, 0.5, 0, 0.6, 0, 0.7, 0, 0.8, 0, 0.9, 0]
WARMUP = 2

DECK = """pfd bench
{preamble}

vdd vdd 0 {{vdd}}
vclr clr 0 0
vhold hold 0 0
vtie tie 0 0

* clocks through a source resistance and a kit inverter each
vref sref 0 pwl({ref})
vdiv sdiv 0 pwl({div})
rref sref iref {ohms}
rdiv sdiv idiv {ohms}
xiref iref 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xidiv idiv 0 0 vdd vdd div sky130_fd_sc_hd__inv_2

xpfd ref div clr up upb dn dnb win vdd 0 pfd
xpump up upb dn dnb hold tie vctrl vctrl tref_pump vdd 0 pump
xfilter vctrl 0 filter

.ic v(vctrl)={vctrl} v(xfilter.n1)={vctrl}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {stop:g} 0 5p
wrdata pfd.txt v(up) v(upb) v(dn) v(dnb) v(win) v(ref) v(div)
.endc
.end
"""


def clock_pwl(offsets, vdd, period=PERIOD, edge=EDGE):
    """Inverted square wave (the kit inverter restores it), rising edges at k*period + offset."""
    points = [(0.0, vdd)]
    for k, offset in enumerate(offsets):
        rise = (k + 0.5) * period + offset * 1e-9
        fall = rise + period / 2
        points += [(rise - edge / 2, vdd), (rise + edge / 2, 0.0),
                   (fall - edge / 2, 0.0), (fall + edge / 2, vdd)]
    return " ".join(f"{t:.4e} {v:g}" for t, v in points)


def cycle_widths(t, v, level, starts, period=PERIOD):
    """Width of the first high pulse of v that rises within each cycle, nan where none."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    widths = []
    for start in starts:
        inside = rises[(rises >= start - period / 4) & (rises < start + 3 * period / 4)]
        if inside.size == 0:
            widths.append(np.nan)
            continue
        later = falls[falls > inside[0]]
        widths.append(later[0] - inside[0] if later.size else np.nan)
    return np.array(widths)


def sampled_bits(t, v, level, times):
    """Logic value of v at each time; a sample too near the level fails."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)):
        raise measure.MeasureError("waveform is empty, unequal or not finite")
    times = np.asarray(times, float)
    if times.min() < t[0] or times.max() > t[-1]:
        raise measure.MeasureError("sample time outside the waveform")
    values = np.interp(times, t, v)
    if np.any(np.abs(values - level) < 0.2 * level):
        raise measure.MeasureError("sample between logic levels")
    return (values > level).astype(int)


def threshold(offsets, bits):
    """Smallest offset whose window bit is 1, with every larger offset also 1."""
    offsets = np.asarray(offsets, float)
    bits = np.asarray(bits, int)
    if offsets.size == 0 or offsets.size != bits.size:
        raise measure.MeasureError("offsets and bits differ in length")
    order = np.argsort(offsets)
    offsets, bits = offsets[order], bits[order]
    if bits[-1] != 1:
        raise measure.MeasureError("no swept offset sets the window")
    first = len(bits) - 1
    while first > 0 and bits[first - 1] == 1:
        first -= 1
    if np.any(bits[:first] == 1):
        raise measure.MeasureError("window bits are not monotonic in offset")
    return offsets[first]


def analyse(vectors, vdd, schedule=SCHEDULE):
    t = vectors["time"]
    level = vdd / 2
    starts = (np.arange(len(schedule)) + 0.5) * PERIOD
    aligned = [k for k, offset in enumerate(schedule) if offset == 0 and k >= WARMUP]
    up = cycle_widths(t, vectors["v(up)"], level, starts)
    dn = cycle_widths(t, vectors["v(dn)"], level, starts)
    upb = cycle_widths(t, vdd - vectors["v(upb)"], level, starts)
    dnb = cycle_widths(t, vdd - vectors["v(dnb)"], level, starts)
    for name, widths in (("up", up), ("dn", dn), ("upb", upb), ("dnb", dnb)):
        if not np.all(np.isfinite(widths[aligned])):
            raise measure.MeasureError(f"{name} missed a pulse in an aligned cycle")

    # win is captured on the falling reference edge and read late in the cycle
    bits = sampled_bits(t, vectors["v(win)"], level, starts + 0.9 * PERIOD)
    swept = [k for k, offset in enumerate(schedule) if offset > 0 and offset < 1.0]
    wide = [k for k, offset in enumerate(schedule) if abs(offset) >= 1.0]
    return {
        "up_width_ns": np.mean(up[aligned]) * 1e9,
        "dn_width_ns": np.mean(dn[aligned]) * 1e9,
        "complement_width_diff_ps": measure.worst(np.concatenate(
            (upb[aligned] - up[aligned], dnb[aligned] - dn[aligned]))) * 1e12,
        "win": int(bits[aligned].max()),
        "win_offset": int(bits[wide].min()),
        "win_threshold_ns": threshold([schedule[k] for k in swept], bits[swept]),
    }


def main():
    corner = sim.corner()
    vdd = corner["vdd"]
    ref = clock_pwl([0.0] * len(SCHEDULE), vdd)
    div = clock_pwl(SCHEDULE, vdd)
    stop = (len(SCHEDULE) + 1) * PERIOD
    deck = DECK.format(preamble=sim.preamble(), ref=ref, div=div, ohms=SOURCE_OHMS,
                       vctrl=VCTRL, stop=stop)
    directory = sim.workdir()
    sim.run(deck, "pfd", directory)
    figures = analyse(sim.read_vectors(directory / "pfd.txt"), vdd)
    print(f"source of the figures below: schematic (transistors), corner {corner['name']}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
