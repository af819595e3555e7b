import argparse
import concurrent.futures
import csv
import datetime
import math
import os
import shutil
import subprocess
import sys
import time as clock

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import MeasureError, harmonics, read_table, thd_dbc, window  # noqa: E402

ONE_PERCENT_DBC = -40.0
HARMONIC_COUNT = 10
RESOLVED_MARGIN_DB = 10.0         # a harmonic counts only this far above the floor
RESOLUTION_DBC = -160.0
# The ADC samples vout at 1 MS/s, so harmonics from 500 kHz up fold back into its band and are
# left out. They would also count the clock's sidebands (1 MHz - 100 kHz is the 9th harmonic of 100 kHz).
ADC_NYQUIST_HZ = 500e3
SETTLING_TOLERANCE = 1e-3
LEVEL_SPAN_S = 10e-6              # averaged for the levels before and after a step
PARALLEL_RUNS = 3

# The transistor records run at tt on the code that typical trims to.
CODE = 7
AMPLITUDES_VPP = [0.06, 0.1, 0.14, 0.18, 0.22, 0.26]
FREQUENCIES_HZ = [1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3]
TONE_HZ = 20e3
TONE_VPP = 0.06
STEPS_V = [0.01, 0.06]

# Past the transistors' amplitudes, the model's sweep climbs in half-octave steps until THD passes 1%.
MODEL_STEP_RATIO = math.sqrt(2)
MODEL_HIGHEST_VPP = 3.3


# TABLES AND SETTINGS

def read_settings(path):
    """Read 'name = value' lines into floats."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing settings {path}")
    settings = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            name, equals, text = line.partition("=")
            try:
                if not equals or not name.strip():
                    raise ValueError
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path} line {number}: not a 'name = value' line") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: {name.strip()} is not finite")
            settings[name.strip()] = value
    if not settings:
        raise MeasureError(f"empty settings {path}")
    return settings


def setting(settings, name, path="settings"):
    if name not in settings:
        raise MeasureError(f"{path} has no {name}")
    return settings[name]


def signal(table, name, path="table"):
    """A column by its own name or as ngspice names a node voltage."""
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise MeasureError(f"{path} has no column {name}")


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6g}" for value in row) + "\n")


# THD

def tone_spectrum(time, values, fundamental, start, periods, count=HARMONIC_COUNT):
    """Harmonics 1 to count and the bins halfway between them from 1.5 to count + 0.5, over an even number of periods."""
    if periods < 2 or periods % 2:
        raise MeasureError(f"{periods:g} periods; the floor needs an even number")
    # Harmonics of half the tone: the even orders are the tone's own, the odd ones lie between.
    both = harmonics(time, values, fundamental / 2, start, periods // 2, 2 * count + 1)
    return both[1::2], both[2::2]


def resolved_orders(amplitudes, between, fundamental, highest_hz):
    """Orders from 2 up that stand clear of the floor and lie below highest_hz."""
    floor = math.sqrt(float(np.mean(np.abs(between) ** 2)))
    # Tables carry ten digits, so nothing under RESOLUTION_DBC is read even where the floor is lower.
    limit = max(floor * 10 ** (RESOLVED_MARGIN_DB / 20), abs(amplitudes[0]) * 10 ** (RESOLUTION_DBC / 20))
    orders = [order for order in range(2, len(amplitudes) + 1)
              if order * fundamental < highest_hz and abs(amplitudes[order - 1]) > limit]
    if not orders:
        raise MeasureError("no harmonic stands above the floor of the record")
    return orders, floor


def record_thd(time, values, fundamental, start, periods):
    """THD in dBc, the orders it counted and the floor against the fundamental in dBc."""
    amplitudes, between = tone_spectrum(time, values, fundamental, start, periods)
    inside = (time >= start) & (time <= start + periods / fundamental)
    largest_step = float(np.max(np.diff(time[inside]))) if np.count_nonzero(inside) > 1 else math.inf
    orders, floor = resolved_orders(amplitudes, between, fundamental, min(0.5 / largest_step, ADC_NYQUIST_HZ))
    counted = np.concatenate((amplitudes[:1], amplitudes[[order - 1 for order in orders]]))
    return thd_dbc(counted), orders, 20 * math.log10(floor / abs(amplitudes[0]))


def tone_figures(table_path, settings_path):
    table = read_table(table_path)
    settings = read_settings(settings_path)
    time = table["scale"]
    frequency = setting(settings, "frequency", settings_path)
    start = setting(settings, "start", settings_path)
    periods = int(round(setting(settings, "periods", settings_path)))
    output = signal(table, "vout", table_path)
    thd, orders, floor = record_thd(time, output, frequency, start, periods)
    gain = (abs(harmonics(time, output, frequency, start, periods, 1)[0])
            / abs(harmonics(time, signal(table, "vin", table_path), frequency, start, periods, 1)[0]))
    return {
        "amplitude_vpp": setting(settings, "amplitude", settings_path),
        "frequency_hz": frequency,
        "thd_dbc": thd,
        "gain_db": 20 * math.log10(gain),
        "orders": len(orders),
        "floor_dbc": floor,
    }


# STEP

def mean_over(time, values, start, stop):
    _, samples = window(time, values, start, stop)
    return float(np.mean(samples))


def step_levels(time, values, edge, span=LEVEL_SPAN_S):
    """Output level over the span before the edge and over the last span of the record."""
    initial = mean_over(time, values, edge - span, edge)
    final = mean_over(time, values, time[-1] - span, time[-1])
    if abs(final - initial) < 1e-12:
        raise MeasureError("no step at the output")
    return initial, final


def overshoot_percent(time, values, edge, initial, final):
    direction = math.copysign(1.0, final - initial)
    after = values[time >= edge]
    beyond = float(np.max(direction * (after - final)))
    return 100 * max(0.0, beyond) / abs(final - initial)


def settling_time(time, values, edge, initial, final, tolerance=SETTLING_TOLERANCE):
    """Time from the edge until the output stays within tolerance of the step around its final level."""
    band = tolerance * abs(final - initial)
    after = np.nonzero(time >= edge)[0]
    outside = after[np.abs(values[after] - final) > band]
    if len(outside) == 0:
        raise MeasureError("the output never leaves the settling band")
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the output is still outside the settling band at the end of the record")
    error, next_error = abs(values[last] - final), abs(values[last + 1] - final)
    share = (error - band) / (error - next_error)
    return float(time[last] + share * (time[last + 1] - time[last]) - edge)


def step_figures(table_path, settings_path):
    table = read_table(table_path)
    settings = read_settings(settings_path)
    time = table["scale"]
    output = signal(table, "vout", table_path)
    edge = setting(settings, "edge", settings_path)
    step = setting(settings, "step", settings_path)
    initial, final = step_levels(time, output, edge)
    settling = settling_time(time, output, edge, initial, final)
    if edge + settling > time[-1] - LEVEL_SPAN_S:
        raise MeasureError("the output is outside the settling band within the span that sets its final level")
    return {
        "step_mv": step * 1e3,
        "overshoot_pct": overshoot_percent(time, output, edge, initial, final),
        "settling_us": settling * 1e6,
        "gain": (final - initial) / step,
    }


# SWEEPS

def crossing_amplitude(amplitudes, thds, level=ONE_PERCENT_DBC):
    """Lowest amplitude at which THD rises through level, linear in dB against log amplitude."""
    if len(amplitudes) != len(thds) or len(amplitudes) < 2:
        raise MeasureError("a crossing needs two or more amplitudes, each with its THD")
    order = np.argsort(amplitudes)
    amplitudes = np.asarray(amplitudes, float)[order]
    thds = np.asarray(thds, float)[order]
    if np.any(amplitudes <= 0) or np.any(np.diff(amplitudes) == 0):
        raise MeasureError("amplitudes must be positive and distinct")
    if thds[0] >= level:
        raise MeasureError(f"THD is already {thds[0]:.1f} dBc at the lowest amplitude")
    for index in range(1, len(amplitudes)):
        if thds[index] >= level:
            share = (level - thds[index - 1]) / (thds[index] - thds[index - 1])
            low, high = math.log10(amplitudes[index - 1]), math.log10(amplitudes[index])
            return float(10 ** (low + share * (high - low)))
    raise MeasureError(f"THD stays below {level:g} dBc up to {amplitudes[-1]:g} Vpp")


def amplitude_sweep(measure_batch, batch_size=PARALLEL_RUNS):
    """THD rows in batches from AMPLITUDES_VPP up, until a batch holds one at 1% THD or more."""
    amplitudes = list(AMPLITUDES_VPP)
    rows = []
    while not any(row["thd_dbc"] >= ONE_PERCENT_DBC for row in rows):
        while len(amplitudes) < len(rows) + batch_size:
            amplitudes.append(amplitudes[-1] * MODEL_STEP_RATIO)
        batch = amplitudes[len(rows):len(rows) + batch_size]
        if batch[0] > MODEL_HIGHEST_VPP:
            raise MeasureError(f"THD stays below 1% up to {MODEL_HIGHEST_VPP:g} Vpp")
        rows += measure_batch(batch)
    return rows


def dynamic_range_db(amplitude_vpp, noise_vrms):
    if amplitude_vpp <= 0 or noise_vrms <= 0:
        raise MeasureError("dynamic range needs a positive amplitude and noise")
    return 20 * math.log10(amplitude_vpp / (2 * math.sqrt(2)) / noise_vrms)


def noise_figure(values_path, corner="tt"):
    """Input-referred noise in Vrms from the noise row of a signoff values table."""
    if not os.path.isfile(values_path):
        raise MeasureError(f"missing noise values {values_path}")
    with open(values_path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == "noise" and row.get("where") == corner]
    if len(rows) != 1:
        raise MeasureError(f"{values_path} holds {len(rows)} noise rows at {corner}")
    try:
        value = float(rows[0]["value"])
    except (TypeError, ValueError):
        raise MeasureError(f"{values_path}: the noise value is not a number") from None
    if rows[0].get("unit") != "uVrms" or not value > 0:
        raise MeasureError(f"{values_path}: noise of {rows[0].get('value')} {rows[0].get('unit')} is not usable")
    return value * 1e-6


# SIGNOFF POSTS

def post(kind):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    table = os.path.join(folder, f"records_{kind}.txt")
    settings = os.path.join(folder, f"records_{kind}_settings.txt")
    figures = tone_figures(table, settings) if kind == "thd" else step_figures(table, settings)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# RUNS

def run(command, log_path):
    print(" ".join(command), flush=True)
    started = clock.monotonic()
    with open(log_path, "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    elapsed = clock.monotonic() - started
    if status != 0:
        raise MeasureError(f"{' '.join(command)} failed with status {status}; see {log_path}")
    return elapsed


def noise_run(output):
    folder = os.path.join(output, "runs", "noise")
    elapsed = run(["signoff", "sim", "signoff/rasbiq.toml", "noise", "--corner", "tt", "--out", folder],
                  os.path.join(output, "runs", "noise.log"))
    noise = noise_figure(os.path.join(folder, "spec", "values.csv"))
    print(f"noise tt: {noise * 1e6:.2f} uVrms in band, input referred ({elapsed:.0f} s)")
    return noise


def keep_step(output, label, figures, table, settings):
    """Copy a step waveform and its settings beside the records, for the plots."""
    name = f"step_{figures['step_mv']:g}mv_{label}"
    shutil.copyfile(table, os.path.join(output, f"{name}.dat"))
    shutil.copyfile(settings, os.path.join(output, f"{name}_settings.txt"))


def write_records(output, label, amplitude_rows, frequency_rows, step_rows, noise):
    tone_names = ["amplitude_vpp", "frequency_hz", "thd_dbc", "gain_db", "orders", "floor_dbc", "seconds"]
    write_table(os.path.join(output, f"thd_amplitude_{label}.txt"), tone_names,
                [[row[name] for name in tone_names] for row in amplitude_rows])
    write_table(os.path.join(output, f"thd_frequency_{label}.txt"), tone_names,
                [[row[name] for name in tone_names] for row in frequency_rows])
    step_names = ["step_mv", "overshoot_pct", "settling_us", "gain", "seconds"]
    write_table(os.path.join(output, f"step_{label}.txt"), step_names,
                [[row[name] for name in step_names] for row in step_rows])

    amplitude = crossing_amplitude([row["amplitude_vpp"] for row in amplitude_rows],
                                   [row["thd_dbc"] for row in amplitude_rows])
    span = dynamic_range_db(amplitude, noise)
    write_table(os.path.join(output, f"dynamic_range_{label}.txt"),
                ["one_percent_vpp", "one_percent_vrms", "noise_uvrms", "dynamic_range_db"],
                [[amplitude, amplitude / (2 * math.sqrt(2)), noise * 1e6, span]])

    for name, rows in (("THD against amplitude", amplitude_rows), ("THD against frequency", frequency_rows)):
        print(f"{label}, {name}:")
        for row in rows:
            print(f"  {row['amplitude_vpp'] * 1e3:7.1f} mVpp {row['frequency_hz'] / 1e3:6.1f} kHz "
                  f"THD {row['thd_dbc']:7.2f} dBc, gain {row['gain_db']:+.4f} dB, "
                  f"{row['orders']} harmonics, floor {row['floor_dbc']:.0f} dBc, {row['seconds']:.0f} s")
    for row in step_rows:
        print(f"{label}, {row['step_mv']:.0f} mV step: overshoot {row['overshoot_pct']:.2f}%, "
              f"settling to 0.1% in {row['settling_us']:.2f} us, gain {row['gain']:.5f}, {row['seconds']:.0f} s")
    print(f"{label}, 1% THD at {amplitude * 1e3:.1f} mVpp ({amplitude / (2 * math.sqrt(2)) * 1e3:.1f} mVrms), "
          f"dynamic range {span:.1f} dB against {noise * 1e6:.2f} uVrms")


# MODEL RECORDS

def model_run(simulation, parameters, folder, name, plusargs):
    table = os.path.join(folder, f"{name}.txt")
    settings = os.path.join(folder, f"{name}_settings.txt")
    command = ["vvp", "-n", simulation, f"+parameters={parameters}", f"+table={table}",
               f"+settings={settings}", *plusargs]
    started = clock.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise MeasureError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    return table, settings, clock.monotonic() - started


def model_records(simulation, parameters, output):
    folder = os.path.join(output, "model")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    started = clock.monotonic()
    noise = noise_run(output)

    def tone(amplitude, frequency):
        name = f"thd_{amplitude * 1e3:.1f}mvpp_{frequency / 1e3:g}khz"
        table, settings, seconds = model_run(simulation, parameters, folder, name,
                                             ["+record=thd", f"+amplitude={amplitude:.6g}", f"+frequency={frequency:.6g}"])
        return {**tone_figures(table, settings), "seconds": seconds}

    def step(size):
        name = f"step_{size * 1e3:g}mv"
        table, settings, seconds = model_run(simulation, parameters, folder, name, ["+record=step", f"+step={size:.6g}"])
        figures = {**step_figures(table, settings), "seconds": seconds}
        keep_step(output, "model", figures, table, settings)
        return figures

    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        amplitude_rows = amplitude_sweep(lambda batch: list(pool.map(lambda value: tone(value, TONE_HZ), batch)))
        frequency_rows = list(pool.map(lambda value: tone(TONE_VPP, value), FREQUENCIES_HZ))
        step_rows = list(pool.map(step, STEPS_V))

    write_records(output, "model", amplitude_rows, frequency_rows, step_rows, noise)
    print(f"model records on {parameters} took {clock.monotonic() - started:.0f} s")


# TRANSISTOR RECORDS

def listed(values):
    return ",".join(f"{value:g}" for value in values)


def transistor_sweep(output, name, bench, points):
    folder = os.path.join(output, "runs", name)
    command = ["signoff", "sim", "records/records.toml", bench, "--corner", "tt", "--at", f"code={CODE}",
               *[argument for point in points for argument in ("--at", point)],
               "-j", str(PARALLEL_RUNS), "--out", folder]
    elapsed = run(command, os.path.join(output, "runs", f"{name}.log"))
    print(f"  {elapsed:.0f} s", flush=True)
    # Each run's own time, from its deck being written to its table.
    runs = os.path.join(folder, "spec", bench)
    results = []
    for entry in sorted(os.listdir(runs)):
        table = os.path.join(runs, entry, f"{bench}.txt")
        if not os.path.isfile(table):
            raise MeasureError(f"missing table {table}")
        seconds = os.path.getmtime(table) - os.path.getmtime(os.path.join(runs, entry, "run.sp"))
        results.append((table, os.path.join(runs, entry, f"{bench}_settings.txt"), seconds))
    return results


def transistor_records(output):
    started = clock.monotonic()
    noise = noise_run(output)
    sweeps = {
        "thd_amplitude": [f"amplitude={listed(AMPLITUDES_VPP)}", f"frequency={TONE_HZ:g}"],
        "thd_frequency": [f"amplitude={TONE_VPP:g}", f"frequency={listed(FREQUENCIES_HZ)}"],
    }
    rows = {}
    for name, points in sweeps.items():
        results = transistor_sweep(output, name, "records_thd", points)
        rows[name] = sorted(({**tone_figures(table, settings), "seconds": seconds} for table, settings, seconds in results),
                            key=lambda row: (row["amplitude_vpp"], row["frequency_hz"]))
    results = transistor_sweep(output, "step", "records_step", [f"step={listed(STEPS_V)}"])
    step_rows = []
    for table, settings, seconds in results:
        row = {**step_figures(table, settings), "seconds": seconds}
        keep_step(output, "transistors", row, table, settings)
        step_rows.append(row)
    step_rows.sort(key=lambda row: row["step_mv"])

    write_records(output, "transistors", rows["thd_amplitude"], rows["thd_frequency"], step_rows, noise)
    print(f"transistor records took {clock.monotonic() - started:.0f} s")


# MAIN

def main(arguments):
    parser = argparse.ArgumentParser(prog="records.py")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("thd")
    commands.add_parser("step")
    model = commands.add_parser("model")
    model.add_argument("--simulation", required=True)
    model.add_argument("--parameters", required=True)
    model.add_argument("--output", default="build/records")
    transistors = commands.add_parser("transistors")
    transistors.add_argument("--output", default="build/records")
    options = parser.parse_args(arguments)

    try:
        if options.command in ("thd", "step"):
            post(options.command)
            return 0
        os.makedirs(os.path.join(options.output, "runs"), exist_ok=True)
        print(f"{options.command} records, {datetime.datetime.now().isoformat(timespec='seconds')}")
        if options.command == "model":
            if not os.path.isfile(options.parameters):
                raise MeasureError(f"missing parameter set {options.parameters}")
            model_records(options.simulation, options.parameters, options.output)
        else:
            transistor_records(options.output)
    except MeasureError as error:
        print(f"records error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
