import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def ideal_response(frequency, order):
    """Butterworth of the given order (2 or 4) with its -3 dB point at 200 kHz."""
    s = 1j * frequency / 200e3
    if order == 2:
        return 1 / (s * s + np.sqrt(2) * s + 1)
    if order == 4:
        return 1 / ((s * s + s / 0.5412 + 1) * (s * s + s / 1.3066 + 1))
    raise ValueError(f"no Butterworth of order {order} here")


def main(folder, output, label, order="2"):
    order = int(order)
    figures = measure.trim(folder)
    if "code" not in figures:
        print("the run's operating points are not trusted; nothing to plot", file=sys.stderr)
        return 1
    figure, axes = plot.subplots(figsize=(6.4, 4.0), dpi=100)
    # The trim bench leaves the codes that its search tried and both ends, or all 16 where the run
    # sets every_code.
    for code in range(16):
        path = os.path.join(folder, f"trim_ac_{code}")
        if not os.path.exists(path):
            continue
        table = measure.read_table(path)
        gain = measure.to_db(table["v(vout)"] / table["v(vsig)"])
        picked = code == figures["code"]
        axes.semilogx(table["scale"], gain, color="C3" if picked else "0.7", linewidth=2 if picked else 0.8,
                      label=f"code {code}, {figures['f3db_khz']:.1f} kHz" if picked else None)

    frequency = np.logspace(3, 7, 400)
    ideal = measure.to_db(ideal_response(frequency, order))
    axes.semilogx(frequency, ideal, "k--", linewidth=0.8, label=f"Butterworth of order {order}, 200 kHz")

    axes.axhline(-3, color="0.5", linewidth=0.5)
    axes.set_xlim(1e3, 1e7)
    axes.set_ylim(-60, 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("vout / source (dB)")
    axes.set_title(label, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        print("usage: plot_response.py TRIM_RUN_FOLDER OUTPUT.png LABEL [ORDER]", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
