import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import records  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402

STYLES = {"transistors": {"color": "tab:blue", "marker": "o"}, "model": {"color": "tab:orange", "marker": "s"}}
NAMES = {"transistors": "transistors, core extracted", "model": "model, tt parameter set"}
STEPS_MV = (10, 60)


def amplitude_plot(folder, sources, path, title):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for source in sources:
        table = read_table(os.path.join(folder, f"thd_amplitude_{source}.txt"))
        amplitude = table["scale"] * 1e3
        axes.semilogx(amplitude, table["thd_dbc"], label=NAMES[source], **STYLES[source])
        crossing = read_table(os.path.join(folder, f"dynamic_range_{source}.txt"))["scale"][0] * 1e3
        axes.axvline(crossing, color=STYLES[source]["color"], linestyle=":", linewidth=1)
    axes.axhline(records.ONE_PERCENT_DBC, color="gray", linestyle="--", linewidth=1, label="1% THD")
    ticks = [value * 1e3 for value in records.AMPLITUDES_VPP]
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.minorticks_off()
    axes.set_xlabel("input amplitude (mVpp), 20 kHz")
    axes.set_ylabel("THD (dBc)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def step_plot(folder, sources, path, title):
    figure, (response, error) = plt.subplots(2, 1, figsize=(6, 5.5), dpi=100, sharex=True)
    for source in sources:
        for step, style in zip(STEPS_MV, ("-", "--")):
            name = os.path.join(folder, f"step_{step}mv_{source}")
            table = read_table(f"{name}.dat")
            edge = records.setting(records.read_settings(f"{name}_settings.txt"), "edge")
            time = table["scale"]
            output = records.signal(table, "vout")
            initial, final = records.step_levels(time, output, edge)
            after = time >= edge - 1e-6
            elapsed = (time[after] - edge) * 1e6
            label = f"{NAMES[source]}, {step} mV"
            color = STYLES[source]["color"]
            response.plot(elapsed, (output[after] - initial) / (final - initial), color=color, linestyle=style, label=label)
            error.semilogy(elapsed, np.abs(output[after] - final) / abs(final - initial), color=color, linestyle=style)
    error.axhline(records.SETTLING_TOLERANCE, color="gray", linestyle=":", linewidth=1)
    error.set_ylim(1e-5, 2)
    error.set_xlim(-1, 20)
    error.set_xlabel("time after the step (us)")
    error.set_ylabel("error, share of the step")
    response.set_ylabel("output step, normalised")
    for axes in (response, error):
        axes.grid(True, which="both", alpha=0.3)
    response.legend(fontsize=8)
    response.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(prog="plot_records.py")
    parser.add_argument("records")
    parser.add_argument("output")
    parser.add_argument("--sources", default="transistors,model")
    parser.add_argument("--title", default="Records at tt, 3.3 V, 27 C, code 7 (scripts/plot_records.py)")
    options = parser.parse_args(arguments)
    sources = options.sources.split(",")
    if not sources or any(source not in STYLES for source in sources):
        print(f"sources must be among {', '.join(STYLES)}", file=sys.stderr)
        return 2
    try:
        amplitude_plot(options.records, sources, os.path.join(options.output, "thd_amplitude.png"), options.title)
        step_plot(options.records, sources, os.path.join(options.output, "step.png"), options.title)
    except MeasureError as error:
        print(f"plot error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
