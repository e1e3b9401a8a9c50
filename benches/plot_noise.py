"""Plot the output phase noise by source from a noise bench run folder: plot_noise.py RUN_DIR OUT.png"""
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SPECTRA = "noise_spectra.txt"
SOURCES = ("pump", "filter", "dividers", "buffers", "oscillator")
LABELS = {"pump": "pump, in-lock pulse", "filter": "filter resistor", "dividers": "divider stages",
          "buffers": "quadrature buffer", "oscillator": "oscillator in the loop", "total": "total",
          "oscillator_free_running": "oscillator, free running"}


def read_spectra(path):
    """Columns of the bench's spectra file by name; a missing column or value fails."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SystemExit(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    needed = ("frequency_hz",) + SOURCES + ("total", "oscillator_free_running")
    missing = [name for name in needed if name not in names]
    if missing or data.shape[1] != len(names) or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise SystemExit(f"{path}: columns {missing} missing, or values short or not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def dbc(s_phi):
    """Single-sideband L(f) in dBc/Hz from S_phi in rad^2/Hz."""
    return 10 * np.log10(np.maximum(s_phi, 1e-30) / 2)


def main(folder, output):
    spectra = read_spectra(pathlib.Path(folder) / SPECTRA)
    frequency = spectra["frequency_hz"]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for index, name in enumerate(SOURCES):
        axes.semilogx(frequency, dbc(spectra[name]), linewidth=1.2, label=LABELS[name], color=f"C{index}")
    axes.semilogx(frequency, dbc(spectra["oscillator_free_running"]), linewidth=0.8, linestyle="--",
                  color=f"C{SOURCES.index('oscillator')}", label=LABELS["oscillator_free_running"])
    axes.semilogx(frequency, dbc(spectra["total"]), linewidth=2, color="k", label=LABELS["total"])
    variance = float(np.trapezoid(spectra["total"] * frequency, np.log(frequency)))
    jitter = math.sqrt(variance) / (2 * math.pi * 4.0e9)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(max(dbc(spectra["total"]).min() - 40, -170), dbc(spectra["total"]).max() + 10)
    axes.set_xlabel("offset from 4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"output phase noise by source, {jitter * 1e12:.2f} ps rms ({pathlib.Path(folder).name}, "
                   "estimate)", fontsize=9)
    axes.grid(True, which="major", color="0.85", linewidth=0.6)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_noise.py RUN_DIR OUT.png")
    main(sys.argv[1], sys.argv[2])
