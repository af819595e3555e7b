import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import NullFormatter  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import datasheet  # noqa: E402
from datasheet import measure  # noqa: E402

CORNER_COLOURS = {"tt": "C0", "slow": "C3", "fast": "C2"}
TEMPERATURE_STYLES = {-40.0: ":", 27.0: "-", 85.0: "--"}


def blocks_title(folder):
    extracted = datasheet.extracted_blocks(folder)
    return "extracted " + ", ".join(extracted) if extracted else "schematic"


def plot_drift(runs, output):
    _, curve = datasheet.drift_table(os.path.join(runs, "drift_temperature"), os.path.join(runs, "drift_supply"),
                                     os.path.join(runs, "trim_corners"))
    figure, (left, right) = plot.subplots(1, 2, figsize=(6.4, 3.0), dpi=100, sharey=True)
    temperature, corner = zip(*curve["temperature"])
    left.plot(temperature, np.array(corner) / 1e3, "o-", color="C0")
    left.set_xlabel("temperature (C), tt 3.3 V")
    left.set_ylabel(f"f0 at code {curve['code']} (kHz)")
    supply, corner = zip(*curve["supply"])
    right.plot(supply, np.array(corner) / 1e3, "o-", color="C0")
    right.set_xlabel("vdd (V), tt 27 C")
    for axes in (left, right):
        axes.axhline(200, color="0.5", linewidth=0.5)
        axes.grid(True, linewidth=0.3)
    extracted = blocks_title(datasheet.run_folders(os.path.join(runs, "drift_temperature"), "drift")[0])
    figure.suptitle(f"f0 at a fixed code {curve['code']}, constant iref, {extracted} (scripts/plot_datasheet.py)",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plot.close(figure)


def plot_trimmed(trim_folder, output, title="Trimmed response at the nine points", floor_db=-20, top_hz=1e6):
    trim_runs = datasheet.bench_runs(trim_folder, "trim")
    figure, axes = plot.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, temperature in datasheet.POINTS:
        folder = datasheet.pick(trim_runs, corner, temperature)
        figures = datasheet.trimmed(folder)
        table = measure.read_table(os.path.join(folder, f"trim_ac_{figures['code']}"))
        gain = measure.to_db(table["v(vout)"] / table["v(vsig)"])
        axes.semilogx(table["scale"], gain, color=CORNER_COLOURS[corner], linestyle=TEMPERATURE_STYLES[temperature],
                      linewidth=1.0, label=f"{corner} {temperature:g} C, code {figures['code']}, {figures['f3db_khz']:.1f} kHz")
    axes.axhline(-3, color="0.5", linewidth=0.5)
    axes.axvspan(190e3, 210e3, color="0.9", label="190 to 210 kHz")
    axes.set_xlim(2e4, top_hz)
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_ylim(floor_db, 1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("vout / source (dB)")
    axes.set_title(f"{title}\n{blocks_title(folder)} (scripts/plot_datasheet.py)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    plot.close(figure)


SWITCH_STYLES = {1.0: ("-", "closed"), 0.0: ("--", "open")}


def plot_psrr_switch(runs, output):
    switch_runs = datasheet.sweep_runs(os.path.join(runs, "psrr_switch"), "psrr", "adc_switch")
    figure, axes = plot.subplots(figsize=(6.4, 4.0), dpi=100)
    for (corner, _, temperature, switch), folder in sorted(switch_runs.items()):
        frequency, rejection = datasheet.rejection_curve(os.path.join(folder, "psrr.txt"))
        keep = (frequency >= 1e3) & (frequency <= 10e6)
        style, state = SWITCH_STYLES[switch]
        axes.semilogx(frequency[keep], rejection[keep], color=CORNER_COLOURS[corner], linestyle=style, linewidth=1.0,
                      label=f"{corner} {temperature:g} C, switch {state}")
    axes.axvspan(1e3, 200e3, color="0.93", label="1 to 200 kHz")
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.set_title(f"Supply rejection, sampling switch closed and open\n{blocks_title(folder)} (scripts/plot_datasheet.py)",
                   fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    plot.close(figure)


def main(arguments):
    # rasbiq4's trimmed response comes from the trim runs of its sign-off.
    if len(arguments) == 3 and arguments[0] == "rasbiq4":
        try:
            plot_trimmed(arguments[1], arguments[2], "rasbiq4: trimmed response at the nine points", -90, 2e6)
        except measure.MeasureError as error:
            print(f"measure error: {error}", file=sys.stderr)
            return 1
        return 0
    if len(arguments) != 2:
        print("usage: plot_datasheet.py RUNS FOLDER, or plot_datasheet.py rasbiq4 SIGNOFF_RUN OUTPUT.png", file=sys.stderr)
        return 2
    runs, folder = arguments
    try:
        plot_drift(runs, os.path.join(folder, "f0_drift.png"))
        plot_trimmed(os.path.join(runs, "trim_corners"), os.path.join(folder, "response_corners.png"))
        plot_psrr_switch(runs, os.path.join(folder, "psrr_switch.png"))
    except measure.MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
