import sys

from benchlib import measure, sim
from benchlib import vco

CODES = range(16)
LOCK_STEPS = (0.55, 0.7, 0.85, 1.0, 1.15)
WARM_CODE = 8
LATE_WINDOW = 10e-9


def survey(points, workdir, start):
    return vco.measure_points(points, workdir, start=start, stop=vco.SURVEY_STOP, settled=vco.SURVEY_SETTLED)


def lock_curve(band, bottom, top, workdir, start):
    """Tuning points of the lock band, {vctrl: f_hz}, out to the two neighbouring steps of
    the control grid whose frequencies bracket 4 GHz.

    The walk starts from the pair around the band's end-to-end estimate and moves one step
    at a time toward the target, so the fit's segment is the one that all the steps would give."""
    grid = (vco.CONTROL_LOW,) + LOCK_STEPS + (vco.CONTROL_HIGH,)
    known = {vco.CONTROL_LOW: bottom, vco.CONTROL_HIGH: top}
    rising = 1.0 if top >= bottom else -1.0
    guess = vco.CONTROL_LOW + (vco.TARGET_HZ - bottom) / (top - bottom) * (vco.CONTROL_HIGH - vco.CONTROL_LOW)
    index = min(max(sum(step < guess for step in grid) - 1, 0), len(grid) - 2)
    for _ in range(len(grid)):
        pair = (grid[index], grid[index + 1])
        missing = [vctrl for vctrl in pair if vctrl not in known]
        results = survey([(band, vctrl) for vctrl in missing], workdir, start)
        known.update((vctrl, result["f_hz"]) for vctrl, result in zip(missing, results))
        low, high = known[pair[0]], known[pair[1]]
        if (vco.TARGET_HZ - high) * rising > 0 and index < len(grid) - 2:
            index += 1
        elif (vco.TARGET_HZ - low) * rising < 0 and index > 0:
            index -= 1
        else:
            return known
    raise measure.MeasureError(f"no pair of control steps brackets 4 GHz in band {band}")


def main():
    corner = sim.corner()
    workdir = sim.workdir()
    cells = vco.netlist_cells()
    outside = vco.outside_netlist(cells)

    # slow nodes at their running values, from a long run in the middle of the bands, whose
    # last cycles give the running amplitude, current and I-to-Q phase
    probes = [f"v({node})" for node in vco.SLOW_NODES]
    warm = vco.run_point(WARM_CODE, vco.CONTROL_MID, workdir, cells, tag="_warm", stop=vco.WARM_UP,
                         probes=probes)
    start = vco.running_values(warm, vco.WARM_UP)
    running = vco.figures(warm, start=vco.WARM_UP - LATE_WINDOW)

    # band ends, 16 codes at both ends of the control range, in short runs from the
    # warm-up's slow nodes
    points = [(code, vctrl) for code in CODES for vctrl in (vco.CONTROL_LOW, vco.CONTROL_HIGH)]
    ends = survey(points, workdir, start)
    bottoms = [ends[2 * code]["f_hz"] for code in CODES]
    tops = [ends[2 * code + 1]["f_hz"] for code in CODES]
    overlaps = vco.overlaps_pct(bottoms, tops)

    # lock band and its tuning curve near 4 GHz; the loop bench fits the lock point, gain
    # and varactor load with a warm-up at the lock point itself, so these short runs give
    # the curve's shape
    band = vco.lock_band(bottoms, tops)
    if band is None:
        raise measure.MeasureError("no band reaches 4.0 GHz within the control range")
    curve = lock_curve(band, bottoms[band], tops[band], workdir, start)
    lock_vctrl, kvco = vco.fit(list(curve.items()))

    if outside:
        print(f"note: {', '.join(outside)} taken from their ip/ schematics, outside this bench's netlist")
    print(f"source of the figures below: schematic (transistors, oscillator with the top's loads and bias, "
          f"slow nodes from a {vco.WARM_UP * 1e9:.0f} ns warm-up in band {WARM_CODE}, "
          f"{vco.SURVEY_STOP * 1e9:.0f} ns runs measured from {vco.SURVEY_SETTLED * 1e9:.0f} ns), corner {corner['name']}")
    print("overlap is f_top(code k+1) minus f_bottom(code k) as % of 4.0 GHz; "
          "current is both tanks from the oscillator supply")
    for code in CODES:
        print(f"band {code:2d}: {bottoms[code] / 1e9:.4f} to {tops[code] / 1e9:.4f} GHz")
    print(f"f_min_ghz = {min(bottoms + tops) / 1e9:.4f}")
    print(f"f_max_ghz = {max(bottoms + tops) / 1e9:.4f}")
    print(f"overlap_min_pct = {min(overlaps):.3f}")
    print(f"lock band {band} points: " + ", ".join(f"{vctrl:.2f} V {hz / 1e9:.4f} GHz" for vctrl, hz in sorted(curve.items())))
    print(f"lock_band = {band}")
    print(f"lock_vctrl = {lock_vctrl:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"source of the figures below: the warm-up's last {LATE_WINDOW * 1e9:.0f} ns, band {WARM_CODE}, "
          f"vctrl {vco.CONTROL_MID} V")
    print(f"amplitude_v = {running['amplitude_v']:.4f}")
    print(f"current_ma = {running['current_a'] * 1e3:.4f}")
    print(f"quad_phase_deg = {running['quad_phase_deg']:.3f}")
    print(f"warm_f_ghz = {running['f_hz'] / 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
