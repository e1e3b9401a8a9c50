#!/usr/bin/env python3
"""Lock transient of the typical transistor loop: vctrl, and the phase error at each
reference edge beside the model's from the same start."""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from benchlib import sim  # noqa: E402


def main(run, output):
    run = pathlib.Path(run)
    waves = sim.read_vectors(run / "full" / "waves.txt")
    errors = np.loadtxt(run / "full_errors.txt", ndmin=1)
    model = np.loadtxt(run / "model_errors.txt", ndmin=1)[:errors.size]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=False)
    top.plot(waves["time"] * 1e9, waves["v(vctrl)"], lw=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_xlabel("time (ns)")
    bottom.plot(np.arange(errors.size), errors * 1e12, "o-", ms=3, label="transistors")
    bottom.plot(np.arange(model.size), model * 1e12, "s--", ms=3, label="model")
    bottom.legend(fontsize=8)
    bottom.axhspan(-10, 10, color="0.9")
    bottom.set_xlabel("reference cycle")
    bottom.set_ylabel("div - ref (ps)")
    figure.suptitle("typical loop on transistors (schematic) and the model from its start", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:3])
