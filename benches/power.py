#!/usr/bin/env python3
"""Supply power of the whole IP in lock, block by block, with the lane loads apart."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from benchlib import measure, sim  # noqa: E402
from benchlib.top import (SUPPLIES, T_REF, first_divided_edge, phase_errors, pump_running,  # noqa: E402
                          transistor_run, warm_up)
from loop import GUESS_KVCO, band_search  # noqa: E402

# supply of each block group in caiq_pll
BLOCKS = {
    "vdd_vco": "qvco",
    "vdd_pre": "pre-amplifiers",
    "vdd_cml": "cml dividers and dummy",
    "vdd_buf": "quadrature buffers",
    "vdd_cp": "pump",
    "vdd_bias": "bias",
    "vccd": "pfd, converter and tspc dividers",
}
LANE = "vdd_lane"
# the first reference cycle still carries the start, so the second is averaged
CYCLES = 2


def average_power(t, current, vdd, start, stop):
    """Mean power drawn from a supply between start and stop; a source's branch current
    is negative when it delivers."""
    t = np.asarray(t, float)
    current = np.asarray(current, float)
    window = (t >= start) & (t <= stop)
    if window.sum() < 100 or not np.all(np.isfinite(current[window])):
        raise measure.MeasureError("too few or bad points in the averaging window")
    return -vdd * np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0])


def main():
    corner = sim.corner()
    vdd = corner["vdd"]
    directory = sim.workdir()

    # the band that the logic's search ends on, at the search's first guess of its lock
    # point; the IP's power moves by far less than a row's margin over that guess's error
    search = band_search(directory, vdd)
    band, vctrl = search["band"], round(search["guess"], 4)
    slow, jump = warm_up(directory, vdd, band, vctrl, "pre")
    edge = first_divided_edge(sim.read_vectors(directory / "pre_warm" / "waves.txt"), vdd)
    start = {"vctrl": vctrl, "jump": jump, "edge": edge, "kvco": GUESS_KVCO,
             "start": {**slow, **pump_running(directory, vdd, vctrl, "pre_pump")}}
    currents = [f"i(v{name})" for name in SUPPLIES]
    first_ref, waves = transistor_run(directory, vdd, band, start, 0.0, CYCLES, "lock", extra=currents)
    _, errors = phase_errors(waves, vdd, first_ref)
    print("# phase error at each reference edge (ps): " + ", ".join(f"{error * 1e12:.2f}" for error in errors))
    power = {name: average_power(waves["time"], waves[f"i(v{name})"], vdd, first_ref + (CYCLES - 1) * T_REF,
                                 first_ref + CYCLES * T_REF) for name in SUPPLIES}
    print(f"source of the figures below: schematic (whole ip on transistors in lock, corner {corner['name']}, "
          f"band {band} by the logic's search at {search['volts']:.4f} V, vctrl {vctrl:.4f} V, logic not simulated)")
    print(f"search_band = {band}")
    for name in SUPPLIES:
        label = name.replace("vdd_", "").replace("vccd", "digital")
        print(f"{label}_ma = {power[name] / vdd * 1e3:.4f}")
    print(f"lane_mw = {power[LANE] * 1e3:.3f}")
    print(f"total_mw = {sum(power[name] for name in BLOCKS) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
