"""Dropout bench: the fast hold of pfd_hold when the reference stops in lock."""
import sys

import numpy as np

import pfd
from benchlib import measure, sim, top

PERIOD = pfd.PERIOD
SOURCE_OHMS = 100
VCTRL = 0.7
STEP = 20e-12

# div offset of each reference cycle in ns, positive when div is late; each early cycle
# is paired with a late one of the same size, so that the sweep leaves vctrl near its start
EARLY = (0.2, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8)
WARMUP = 2
# the sweep's edges move the filter's fast node by up to 0.4 V, so 8 cycles let it settle
SCHEDULE = ([0.0] * 4 + [step for size in EARLY for step in (-size, size)] + [0.0] * 8)
# time left after the divided edge that finds no reference; the step is read on C1's
# node, which is within a few tenths of a mV of its end value by then
SETTLE = 50e-9

DECK = """dropout bench
{preamble}

vdd vdd 0 {{vdd}}
vclr clr 0 0
vhold hold 0 0
vtie tie 0 0

* clocks through a source resistance and a kit inverter each, with the top's wires
vref sref 0 pwl({ref})
vdiv sdiv 0 pwl({div})
rref sref iref {ohms}
rdiv sdiv idiv {ohms}
xiref iref 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xidiv idiv 0 0 vdd vdd div sky130_fd_sc_hd__inv_2
cw_ref ref 0 24f
cw_div div 0 14f

xpfd ref div clr hold up upb dn dnb win pump_hold vdd 0 pfd_hold
cw_up up 0 4f
cw_dn dn 0 4f
cw_hold pump_hold 0 4f
xpump up upb dn dnb pump_hold tie vctrl pumped tref_pump vdd 0 pump

* ammeter into the filter, positive into vctrl
vamm pumped vctrl 0
xfilter vctrl 0 filter
cw_vctrl vctrl 0 18f

.ic v(vctrl)={vctrl} v(xfilter.n1)={vctrl}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g} 0 {step:g}
wrdata dropout.txt v(ref) v(div) v(up) v(dn) v(pump_hold) v(vctrl) v(xfilter.n1) i(vamm)
.endc
.end
"""


def cycle_starts(count, period=PERIOD):
    return (np.arange(count) + 0.5) * period


def holds(t, hold, level, starts, period=PERIOD):
    """1 for each cycle in which hold rises, within a quarter period before its start to
    three quarters after."""
    rises = measure.crossings(t, hold, level, "rise")
    return np.array([int(np.any((rises >= start - period / 4) & (rises < start + 3 * period / 4)))
                     for start in starts])


def first_after(t, v, level, after, edge="rise"):
    """First crossing of level after a time; none fails."""
    found = measure.crossings(t, v, level, edge)
    found = found[found > after]
    if found.size == 0:
        raise measure.MeasureError(f"no {edge} after {after * 1e9:.2f} ns")
    return found[0]


def charge_after(t, current, start):
    """Charge that current carries from start to the end of the run."""
    t = np.asarray(t, float)
    current = np.asarray(current, float)
    if t.size < 2 or t.size != current.size or not np.all(np.isfinite(current)):
        raise measure.MeasureError("current is empty, unequal or not finite")
    if not t[0] <= start < t[-1]:
        raise measure.MeasureError("charge start outside the run")
    inside = t > start
    times = np.concatenate(([start], t[inside]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def settled_value(t, v, window):
    """Mean of v over the last window of the run."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    late = t >= t[-1] - window
    if late.sum() < 2 or not np.all(np.isfinite(v[late])):
        raise measure.MeasureError("too few finite points at the end of the run")
    return float(np.mean(v[late]))


def analyse(vectors, vdd, schedule=SCHEDULE):
    t = vectors["time"]
    level = vdd / 2
    starts = cycle_starts(len(schedule))
    aligned = [k for k, offset in enumerate(schedule) if offset == 0 and k >= WARMUP]
    early = [k for k, offset in enumerate(schedule) if offset < 0]
    late = [k for k, offset in enumerate(schedule) if offset > 0]

    dn = pfd.cycle_widths(t, vectors["v(dn)"], level, starts[aligned])
    if not np.all(np.isfinite(dn)):
        raise measure.MeasureError("dn missed a pulse in an aligned cycle")
    fired = holds(t, vectors["v(pump_hold)"], level, starts)
    threshold = pfd.threshold([-schedule[k] for k in early], fired[early])

    # the divided edge that finds no reference
    stop = len(schedule) * PERIOD
    ref_edges = measure.crossings(t, vectors["v(ref)"], level, "rise")
    if ref_edges.size == 0 or ref_edges[-1] > stop:
        raise measure.MeasureError("the reference did not stop where the schedule ends")
    missed = first_after(t, vectors["v(div)"], level, stop)
    dn_rise = first_after(t, vectors["v(dn)"], level, missed)
    hold = first_after(t, vectors["v(pump_hold)"], level, missed)
    if hold < dn_rise:
        raise measure.MeasureError("the pump was held before dn rose")
    # counted to the end of the run, so the held pump's leakage over SETTLE is included
    before = missed - 0.5e-9
    charge = charge_after(t, vectors["i(vamm)"], before)
    step = settled_value(t, vectors["v(xfilter.n1)"], 2e-9) - np.interp(before, t, vectors["v(xfilter.n1)"])
    if charge >= 0 or step >= 0:
        raise measure.MeasureError(f"the filter gained charge ({charge:.3g} C, {step:.3g} V) "
                                   "when the reference stopped")
    return {
        "in_lock_dn_width_max_ns": float(np.max(dn)) * 1e9,
        "in_lock_holds": int(fired[aligned + late].sum()),
        "hold_threshold_ns": float(threshold),
        "hold_delay_ns": (hold - missed) * 1e9,
        "hold_after_dn_ns": (hold - dn_rise) * 1e9,
        "charge_lost_fc": -charge * 1e15,
        "vctrl_step_mv": -step * 1e3,
        "vctrl_step_fraction": -step / (vdd / top.STORE_UNITS),
    }


def main():
    corner = sim.corner()
    vdd = corner["vdd"]
    ref = pfd.clock_pwl([0.0] * len(SCHEDULE), vdd)
    div = pfd.clock_pwl(SCHEDULE + [0.0], vdd)
    stop = (len(SCHEDULE) + 0.5) * PERIOD + SETTLE
    deck = DECK.format(preamble=sim.preamble(), ref=ref, div=div, ohms=SOURCE_OHMS,
                       vctrl=VCTRL, step=STEP, stop=stop)
    directory = sim.workdir()
    sim.run(deck, "dropout", directory)
    figures = analyse(sim.read_vectors(directory / "dropout.txt"), vdd)
    print(f"source of the figures below: schematic (transistors), corner {corner['name']}, "
          f"pfd_hold, pump and filter at vctrl {VCTRL} V")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
