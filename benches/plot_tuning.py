"""Plot the tuning curves from a vco bench run folder: plot_tuning.py RUN_DIR OUT.png"""
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benchlib import sim, vco  # noqa: E402

RUN = re.compile(r"vco_c(\d\d)_v(\d{4})(_lock)?\.txt$")


def curves(folder):
    found = {}
    for path in sorted(pathlib.Path(folder).glob("vco_c*_v*.txt")):
        match = RUN.search(path.name)
        if not match:
            continue
        code, vctrl = int(match.group(1)), int(match.group(2)) / 1000
        frequency = vco.figures(sim.read_vectors(path), vco.SURVEY_SETTLED)["f_hz"]
        found.setdefault(code, []).append((vctrl, frequency))
    if not found:
        raise SystemExit(f"no vco runs in {folder}")
    return {code: sorted(points) for code, points in found.items()}


def main(folder, output):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for code, points in sorted(curves(folder).items()):
        vctrl, frequency = zip(*points)
        axes.plot(vctrl, [f / 1e9 for f in frequency], marker=".", linewidth=1, label=str(code),
                  color=plt.cm.viridis(code / 15))
    axes.axhspan(3.9, 4.1, color="0.9", zorder=0)
    axes.axhline(4.0, color="0.5", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"QVCO tuning, band codes 0 to 15 ({pathlib.Path(folder).name})")
    axes.legend(ncol=2, fontsize=6, title="code", title_fontsize=6, loc="center left", bbox_to_anchor=(1, 0.5))
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_tuning.py RUN_DIR OUT.png")
    main(sys.argv[1], sys.argv[2])
