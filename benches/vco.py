import sys

from benchlib import measure, sim
from benchlib import vco

CODES = range(16)
LOCK_STEPS = (0.55, 0.7, 0.85, 1.0, 1.15)
WARM_CODE = 8
LATE_WINDOW = 10e-9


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
    ends = vco.measure_points(points, workdir, start=start)
    bottoms = [ends[2 * code]["f_hz"] for code in CODES]
    tops = [ends[2 * code + 1]["f_hz"] for code in CODES]
    overlaps = vco.overlaps_pct(bottoms, tops)

    # lock band and its tuning curve; the loop bench fits the lock point, gain and
    # varactor load with a warm-up at the lock point itself, so these short runs give the
    # curve's shape
    band = vco.lock_band(bottoms, tops)
    if band is None:
        raise measure.MeasureError("no band reaches 4.0 GHz within the control range")
    curve = vco.tuning(band, LOCK_STEPS, workdir, start=start)
    curve += [(vco.CONTROL_LOW, bottoms[band]), (vco.CONTROL_HIGH, tops[band])]
    lock_vctrl, kvco = vco.fit(curve)

    if outside:
        print(f"note: {', '.join(outside)} taken from their ip/ schematics, outside this bench's netlist")
    print(f"source of the figures below: schematic (transistors, oscillator with the top's loads and bias, "
          f"slow nodes from a {vco.WARM_UP * 1e9:.0f} ns warm-up in band {WARM_CODE}, "
          f"{vco.STOP * 1e9:.0f} ns runs measured from {vco.SETTLED * 1e9:.0f} ns), corner {corner['name']}")
    print("overlap is f_top(code k+1) minus f_bottom(code k) as % of 4.0 GHz; "
          "current is both tanks from the oscillator supply")
    for code in CODES:
        print(f"band {code:2d}: {bottoms[code] / 1e9:.4f} to {tops[code] / 1e9:.4f} GHz")
    print(f"f_min_ghz = {min(bottoms + tops) / 1e9:.4f}")
    print(f"f_max_ghz = {max(bottoms + tops) / 1e9:.4f}")
    print(f"overlap_min_pct = {min(overlaps):.3f}")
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
