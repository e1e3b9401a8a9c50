import concurrent.futures
import sys

from benchlib import measure, sim
from benchlib import vco

CODES = range(16)
LOCK_STEPS = (0.55, 0.7, 0.85, 1.0, 1.15)
CVAR_STEP = 0.1
CVAR_RAMP = (13e-9, 17e-9)
WARM_CODE = 8
LATE_WINDOW = 10e-9
END_STOP = 16e-9
END_SETTLED = 8e-9


def main():
    corner = sim.corner()
    workdir = sim.workdir()
    cells = vco.netlist_cells()
    outside = vco.outside_netlist(cells)

    # slow nodes at their running values, from a long run in the middle of the bands
    start = vco.warm_up(WARM_CODE, vco.CONTROL_MID, workdir, cells)

    # band ends, 16 codes at both ends of the control range; the slow nodes leave these
    # short runs about 0.02% low, far inside the overlap's margin
    points = [(code, vctrl) for code in CODES for vctrl in (vco.CONTROL_LOW, vco.CONTROL_HIGH)]
    ends = vco.measure_points(points, workdir, start=start, stop=END_STOP, settled=END_SETTLED)
    bottoms = [ends[2 * code]["f_hz"] for code in CODES]
    tops = [ends[2 * code + 1]["f_hz"] for code in CODES]
    overlaps = vco.overlaps_pct(bottoms, tops)

    # lock band, its tuning curve and the lock point, warmed up again far from the middle
    band = vco.lock_band(bottoms, tops)
    if band is None:
        raise measure.MeasureError("no band reaches 4.0 GHz within the control range")
    if abs(band - WARM_CODE) > 2:
        guess = round(vco.CONTROL_LOW + (vco.TARGET_HZ - bottoms[band]) / (tops[band] - bottoms[band])
                      * (vco.CONTROL_HIGH - vco.CONTROL_LOW), 3)
        start = vco.warm_up(band, guess, workdir, cells)
    curve = vco.tuning(band, LOCK_STEPS, workdir, start=start)
    curve += [(vco.CONTROL_LOW, bottoms[band]), (vco.CONTROL_HIGH, tops[band])]
    lock_vctrl, kvco = vco.fit(curve)

    # running figures at the lock point, and the vctrl-side capacitance from the charge
    # over a slow ramp across it
    v_start = round(lock_vctrl - CVAR_STEP / 2, 3)
    v_end = round(lock_vctrl + CVAR_STEP / 2, 3)
    with concurrent.futures.ThreadPoolExecutor(vco.PROCESSES) as pool:
        locked = pool.submit(vco.run_point, band, round(lock_vctrl, 3), workdir, cells, tag="_lock",
                             stop=vco.WARM_UP, start=start)
        vectors = pool.submit(vco.run_point, band, v_start, workdir, cells, ramp=(v_end, *CVAR_RAMP),
                              tag="_cvar", start=start).result()
        locked = vco.figures(locked.result(), start=vco.WARM_UP - LATE_WINDOW)
    cvar = vco.vctrl_capacitance(vectors, v_start, v_end, (vco.SETTLED - 3e-9, CVAR_RAMP[0]),
                                 CVAR_RAMP[1] + 1.5e-9)

    # the shorter tuning runs end before the slow nodes settle, so the long lock run
    # places the curve
    lock_vctrl = round(lock_vctrl, 3) + (vco.TARGET_HZ - locked["f_hz"]) / kvco

    if outside:
        print(f"note: {', '.join(outside)} taken from their ip/ schematics, outside this bench's netlist")
    print(f"source of the figures below: schematic (transistors, oscillator with the top's loads and bias, "
          f"slow nodes from a {vco.WARM_UP * 1e9:.0f} ns warm-up), corner {corner['name']}")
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
    print(f"cvar_pf = {cvar * 1e12:.4f}")
    print(f"amplitude_v = {locked['amplitude_v']:.4f}")
    print(f"current_ma = {locked['current_a'] * 1e3:.4f}")
    print(f"quad_phase_deg = {locked['quad_phase_deg']:.3f}")
    print(f"lock_f_ghz = {locked['f_hz'] / 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
