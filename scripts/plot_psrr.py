import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CORNER_COLOURS = {"tt": "C0", "slow": "C3", "fast": "C2"}


def rejection(folder):
    path = os.path.join(folder, "psrr.txt")
    table = measure.read_table(path)
    ripple = np.abs(measure.column(table, "v(vout)", path)) / np.abs(measure.column(table, "v(vsupply)", path))
    return table["scale"], -measure.to_db(ripple)


def main(before, after, output, label):
    figure, axes = plot.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, colour in CORNER_COLOURS.items():
        for runs, style, name in ((before, ":", "before"), (after, "-", "after")):
            frequency, values = rejection(os.path.join(runs, "spec", "psrr", corner))
            axes.semilogx(frequency, values, style, color=colour, linewidth=1.2, label=f"{corner}, {name}")
    axes.axvspan(*measure.PSRR_BAND_HZ, color="0.9", zorder=0)
    axes.axhline(50, color="0.5", linewidth=0.5)
    axes.set_xlim(1e3, 1e7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.set_title(label, fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=3)
    figure.tight_layout()
    figure.savefig(output)
    plot.close(figure)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print("usage: plot_psrr.py BEFORE_RUNS AFTER_RUNS OUTPUT.png LABEL", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
