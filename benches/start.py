#!/usr/bin/env python3
"""Start bench: the model bench's start deck at the corner, timed from en to the tanks'
swing and to the first correctly divided div4_clk edge."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from benchlib import measure, sim, top, vco  # noqa: E402
import model  # noqa: E402

# the band that the logic holds from reset, and vctrl at the store's search code
BAND = 7
SEARCH_CODE = model.SEARCH_CODE
SWING_FRACTION = 0.9
# the tanks' running swing is read over the run's last few nanoseconds
FINAL_WINDOW = 4e-9
# a swing below this has not started
SWING_FLOOR = 0.05


class StartError(measure.MeasureError):
    pass


def oscillator_rise(t, plus, minus, enable, period=1 / model.F_TARGET, fraction=SWING_FRACTION,
                    final=FINAL_WINDOW, floor=SWING_FLOOR):
    """Time from enable to the first oscillator period whose differential peak reaches
    fraction of the peak held over the run's last final seconds."""
    t = np.asarray(t, float)
    swing = np.asarray(plus, float) - np.asarray(minus, float)
    if t.size < 3 or t.size != swing.size or not np.all(np.isfinite(swing)) or not np.all(np.isfinite(t)):
        raise StartError("the start run's tank waveforms are empty, unequal or not finite")
    if t[-1] - enable < 2 * final:
        raise StartError(f"the run ends {(t[-1] - enable) * 1e9:.2f} ns after en, too short to read the swing")

    edges = np.arange(enable, t[-1], period)
    index = np.searchsorted(t, edges)
    peaks = np.array([np.abs(swing[a:b]).max() if b > a else 0.0 for a, b in zip(index[:-1], index[1:])])
    running = np.median(peaks[edges[1:] > t[-1] - final])
    if not running > floor:
        raise StartError(f"the tanks' swing is {running * 1e3:.1f} mV at the end of the run")
    reached = np.nonzero(peaks >= fraction * running)[0]
    return float(edges[reached[0]] - enable)


def main():
    corner = sim.corner()
    directory = sim.workdir()
    vdd = corner["vdd"]
    cells = vco.netlist_cells()
    vctrl = top.store_volts(SEARCH_CODE, vdd)

    model.limited(sim.run, model.bias_deck(vdd), "bias", directory)
    nb_vco = float(sim.read_vectors(directory / "bias.txt")["v(nb_vco)"][-1])
    divided, waves = model.start_run(directory, vdd, BAND, vctrl, cells, nb_vco)
    running = oscillator_rise(waves["time"], waves["v(ip)"], waves["v(in)"], model.START_ENABLE)

    print(f"source of the figures below: schematic at {corner['name']}, {corner['temp']:g} C, {vdd:g} V; "
          f"model bench's start deck in band {BAND} at {vctrl:.3f} V (store code {SEARCH_CODE}), the bias "
          f"at its operating point ({nb_vco:.4f} V), en rising at {model.START_ENABLE * 1e9:g} ns, "
          f"a window of {model.START_AFTER * 1e9:g} ns")
    print(f"oscillator_start_ns = {running * 1e9:.2f}")
    print(f"divider_start_ns = {divided * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, OSError, KeyError) as error:
        print(f"start bench failed: {error}", file=sys.stderr)
        sys.exit(1)
