import math
import os
import re
import subprocess
import sys

import numpy as np

TARGET_HZ = 200e3
ALIAS_HZ = 1.02e6                   # a 1 MS/s ADC folds this tone onto 20 kHz
OPERATING_POINT_LIMIT_V = 0.05


class MeasureError(Exception):
    pass


# TABLES

def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the scale. A name that stands twice in a row is a
    complex vector (real part, then imaginary part).
    """
    if not os.path.isfile(path):
        raise MeasureError(f"missing table {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"empty table {path}")
    names = lines[0]
    try:
        rows = np.array([[float(cell) for cell in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"unparsed line in {path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"ragged table {path}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"non-finite value in {path}")

    table = {"scale": rows[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name] = rows[:, column]
            column += 1
    return table


def column(table, name, path="table"):
    if name not in table:
        raise MeasureError(f"{path} has no column {name}")
    return table[name]


# SIMULATION

def run_deck(folder, name, text):
    """Run a deck written by a command bench; any ngspice error fails it."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    failed = [line for line in log.splitlines()
              if re.search(r"\berror\b|singular matrix|timestep too small|no such vector|not found", line, re.IGNORECASE)]
    if result.returncode != 0 or failed:
        raise MeasureError(f"ngspice failed on {name}.sp: {failed[0] if failed else 'exit ' + str(result.returncode)}")


# FREQUENCY RESPONSE

def to_db(magnitude):
    magnitude = np.abs(np.asarray(magnitude))
    if np.any(magnitude <= 0):
        raise MeasureError("zero magnitude in a response")
    return 20 * np.log10(magnitude)


def log_interpolate(frequency, values, target):
    """Value at target, linear in log frequency."""
    frequency = np.asarray(frequency, float)
    if target < frequency[0] or target > frequency[-1]:
        raise MeasureError(f"{target:g} Hz is outside the sweep")
    return float(np.interp(math.log10(target), np.log10(frequency), values))


def corner_frequency(frequency, response):
    """First frequency where the gain falls 3 dB below its low-frequency value."""
    gain = to_db(response)
    level = gain[0] - 3.0
    below = np.nonzero(gain < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the response never falls 3 dB")
    index = below[0]
    upper, lower = gain[index - 1], gain[index]
    share = (upper - level) / (upper - lower)
    log_frequency = np.log10(frequency[index - 1]) + share * (np.log10(frequency[index]) - np.log10(frequency[index - 1]))
    return float(10 ** log_frequency)


def peaking_db(response):
    gain = to_db(response)
    return float(max(0.0, np.max(gain) - gain[0]))


def relative_gain_db(frequency, response, target):
    gain = to_db(response)
    return log_interpolate(frequency, gain, target) - float(gain[0])


def nearest_code(corners, target=TARGET_HZ):
    """The code whose corner frequency lies nearest the target; the lower code wins a tie."""
    if not corners:
        raise MeasureError("no codes to choose from")
    return min(sorted(corners), key=lambda code: abs(corners[code] - target))


# LOOP GAIN

def tian_loop_gain(voltage_x, voltage_current, current_x, current_current):
    """Return ratio from Tian's double injection.

    The probe voltage source runs from the driving node x to the loop input y
    and the probe current source injects into x. Run one drives the voltage
    source, run two the current source; each gives v(x) and the current
    through the voltage source.
    """
    cross = voltage_current * current_x - voltage_x * current_current
    return -1.0 / (1.0 - 1.0 / (2.0 * cross + voltage_x + current_current))


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and unity-gain frequency in Hz."""
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain starts below one")
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to one")
    index = below[0]
    log_magnitude = np.log10(magnitude)
    share = log_magnitude[index - 1] / (log_magnitude[index - 1] - log_magnitude[index])
    log_frequency = np.log10(frequency[index - 1]) + share * (np.log10(frequency[index]) - np.log10(frequency[index - 1]))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(180.0 + phase_at), float(10 ** log_frequency)


def gain_margin(frequency, loop_gain, unity):
    """Gain margin in dB: the least distance below one wherever the phase falls through -180 degrees above unity."""
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    gain = to_db(loop_gain)
    margins = []
    for index in range(1, len(frequency)):
        if frequency[index] <= unity or not phase[index - 1] > -180.0 >= phase[index]:
            continue
        share = (phase[index - 1] + 180.0) / (phase[index - 1] - phase[index])
        margins.append(-(gain[index - 1] + share * (gain[index] - gain[index - 1])))
    if not margins:
        raise MeasureError("the phase never reaches -180 degrees above unity gain; the sweep is too short")
    return float(min(margins))


# TRANSIENT

def window(time, values, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the record")
    points = max(4096, int(round((stop - start) / 5e-9)))
    uniform = np.linspace(start, stop, points, endpoint=False)
    return uniform, np.interp(uniform, time, values)


def harmonics(time, values, fundamental, start, periods, count=10):
    """Complex amplitudes of harmonics 1 to count over whole periods from start."""
    stop = start + periods / fundamental
    uniform, samples = window(time, values, start, stop)
    amplitudes = []
    for order in range(1, count + 1):
        phasor = np.exp(-2j * np.pi * order * fundamental * (uniform - start))
        amplitudes.append(2.0 * np.mean(samples * phasor))
    return np.array(amplitudes)


def thd_dbc(amplitudes):
    fundamental = abs(amplitudes[0])
    if fundamental == 0:
        raise MeasureError("no fundamental")
    distortion = math.sqrt(float(np.sum(np.abs(amplitudes[1:]) ** 2)))
    if distortion == 0:
        raise MeasureError("no distortion at all is not a measurement")
    return 20 * math.log10(distortion / fundamental)


def value_at(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"{instant:g} s is outside the record")
    return float(np.interp(instant, time, values))


def average_power(time, voltage, current, start, stop):
    """Mean of voltage times current drawn over start to stop."""
    uniform, supply = window(time, voltage, start, stop)
    drawn = np.interp(uniform, time, current)
    return float(np.mean(supply * drawn))


def integrated_noise(frequency, density, low, high):
    """RMS of a spectral density in V/sqrt(Hz) from low to high, log-log between points."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or high <= low:
        raise MeasureError("noise band is outside the sweep")
    if np.any(density <= 0):
        raise MeasureError("noise density is not positive")
    inside = (frequency > low) & (frequency < high)
    band = np.concatenate(([low], frequency[inside], [high]))
    log_density = np.interp(np.log10(band), np.log10(frequency), np.log10(density))
    power = (10 ** log_density) ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(band))))


# BENCHES

def trim(folder):
    offsets = {}
    for code in range(16):
        path = os.path.join(folder, f"trim_op_{code}")
        op = read_table(path)
        offsets[code] = float(column(op, "v(vout)", path)[0] - column(op, "v(vin)", path)[0])
    worst = max(offsets, key=lambda code: abs(offsets[code]))
    op_error = {"op_error_mv": abs(offsets[worst]) * 1e3}
    if abs(offsets[worst]) > OPERATING_POINT_LIMIT_V:
        # The AC of a half-started circuit means nothing, so no other figure is given.
        print(f"vout is {offsets[worst] * 1e3:.1f} mV from vin at code {worst}; the operating point is not trusted", file=sys.stderr)
        return op_error

    # The deck's bisection leaves the responses of the codes it tried, among them the picked code
    # and its neighbour across 200 kHz; a datasheet run leaves all 16.
    responses = {}
    for code in range(16):
        path = os.path.join(folder, f"trim_ac_{code}")
        if os.path.exists(path):
            ac = read_table(path)
            responses[code] = (ac["scale"], column(ac, "v(vout)", path) / column(ac, "v(vsig)", path))
    if not responses:
        raise MeasureError(f"{folder} holds no trim_ac_CODE response")
    corners = {code: corner_frequency(*response) for code, response in responses.items()}
    code = nearest_code(corners)
    frequency, response = responses[code]
    ends = {f"f3db_code{end}_khz": corners[end] / 1e3 for end in (0, 15) if end in corners}
    return {
        **op_error,
        "f3db_khz": corners[code] / 1e3,
        "code": code,
        "offset_mv": offsets[code] * 1e3,
        "peaking_db": peaking_db(response),
        "gain100k_db": relative_gain_db(frequency, response, 100e3),
        "gain150k_db": relative_gain_db(frequency, response, 150e3),
        "rejection_db": -relative_gain_db(frequency, response, ALIAS_HZ),
        **ends,
    }


VK_TARGET_V = 1.65


def power_law_exponent(currents, conductances):
    """Slope of log gm against log current, by least squares."""
    currents = np.asarray(currents, float)
    conductances = np.asarray(conductances, float)
    if len(currents) < 2 or np.any(currents <= 0) or np.any(conductances <= 0):
        raise MeasureError("an exponent needs two or more positive points")
    slope, _ = np.polyfit(np.log(currents), np.log(conductances), 1)
    return float(slope)


def cell(folder):
    tails, gms, gains, errors = [], [], [], []
    for code in range(16):
        op_path = os.path.join(folder, f"cell_op_{code}")
        gm_path = os.path.join(folder, f"cell_gm_{code}")
        go_path = os.path.join(folder, f"cell_go_{code}")
        op = read_table(op_path)
        tail = float(column(op, "i(vcell)", op_path)[0])
        vk = float(column(op, "v(xcell.mirror)", op_path)[0])
        # current into the held output, per volt on the input and per volt on the output
        gm = float(np.real(column(read_table(gm_path), "i(vhold)", gm_path)[0]))
        go = -float(np.real(column(read_table(go_path), "i(vhold)", go_path)[0]))
        if tail <= 0 or gm <= 0 or go <= 0:
            raise MeasureError(f"code {code}: tail {tail:g} A, gm {gm:g} S, go {go:g} S are not all positive")
        tails.append(tail)
        gms.append(gm)
        gains.append(gm / go)
        errors.append(vk - VK_TARGET_V)
    return {
        "gain_top": gains[15],
        "vk_top_mv": errors[15] * 1e3,
        "gm_top_us": gms[15] * 1e6,
        "tail_top_ua": tails[15] * 1e6,
        "gain_code7": gains[7],
        "vk_code7_mv": errors[7] * 1e3,
        "gm_code7_us": gms[7] * 1e6,
        "gm_exponent": power_law_exponent(tails, gms),
    }


def dc(folder):
    path = os.path.join(folder, "dc_tf.txt")
    transfer = read_table(path)
    offset = float(column(transfer, "offset", path)[0])
    gain = float(column(transfer, "transfer_function", path)[0])
    if gain <= 0:
        raise MeasureError(f"DC gain {gain:g} is not positive")
    return {"offset_mv": offset * 1e3, "gain_db": 20 * math.log10(gain)}


def core(folder):
    path = os.path.join(folder, "core_op.txt")
    op = read_table(path)
    offset = float(column(op, "v(n2)", path)[0] - column(op, "v(vin)", path)[0])
    return {"offset_mv": offset * 1e3}


TAIL_CODES = (0, 6, 15)
TAIL_COPIES = ("i(vlow)", "i(vhigh)")


def tail_step_errors(currents):
    """Worst relative error in percent of each code's tail current against (8 + code)/8 times code 0's.

    currents maps each code to the tail currents of every copy, in one order for all codes.
    """
    if 0 not in currents or len(currents) < 2:
        raise MeasureError("the tail currents need code 0 and at least one more code")
    base = np.asarray(currents[0], dtype=float)
    if np.any(~np.isfinite(base)) or np.any(base <= 0):
        raise MeasureError("the tail current at code 0 is not a positive number")
    worst = 0.0
    for code, values in currents.items():
        values = np.asarray(values, dtype=float)
        if values.shape != base.shape or np.any(~np.isfinite(values)):
            raise MeasureError(f"the tail currents at code {code} are missing or not numbers")
        error = np.abs(values / (base * (8 + code) / 8) - 1) * 100
        worst = max(worst, float(np.max(error)))
    return worst


def bias(folder):
    currents = {}
    for code in TAIL_CODES:
        path = os.path.join(folder, f"bias_{code}")
        table = read_table(path)
        currents[code] = [float(column(table, name, path)[0]) for name in TAIL_COPIES]
    return {
        "step_error_pct": tail_step_errors(currents),
        "tail0_ua": min(currents[0]) * 1e6,
        "tail15_ua": max(currents[15]) * 1e6,
    }


def loop(folder):
    runs = []
    for name in ("loop_voltage.txt", "loop_current.txt"):
        path = os.path.join(folder, name)
        table = read_table(path)
        runs.append((table["scale"], column(table, "v(vout)", path), column(table, "i(vprobe)", path)))
    (frequency, voltage_x, voltage_current), (frequency_two, current_x, current_current) = runs
    if len(frequency) != len(frequency_two) or np.any(frequency != frequency_two):
        raise MeasureError("the two injections swept different frequencies")
    gain = tian_loop_gain(voltage_x, voltage_current, current_x, current_current)
    margin, unity = phase_margin(frequency, gain)
    return {
        "pm_deg": margin,
        "gm_db": gain_margin(frequency, gain, unity),
        "ugf_mhz": unity / 1e6,
        "loop_dc_db": float(to_db(gain[:1])[0]),
    }


FUNCTION_TONE_HZ = 20e3
FUNCTION_RAMP_END_S = 10e-6
FUNCTION_START_S = 100e-6
FUNCTION_PERIODS = 2


def function(folder):
    path = os.path.join(folder, "function.txt")
    table = read_table(path)
    time = table["scale"]
    vout = column(table, "v(vout)", path)
    vin = column(table, "v(vin)", path)
    source = column(table, "v(vsig)", path)
    supply = column(table, "v(vsupply)", path)
    drawn = -column(table, "i(vsupply)", path)

    startup_at = FUNCTION_RAMP_END_S + 30e-6
    startup = value_at(time, vout, startup_at) - value_at(time, vin, startup_at)

    output = harmonics(time, vout, FUNCTION_TONE_HZ, FUNCTION_START_S, FUNCTION_PERIODS)
    reference = harmonics(time, source, FUNCTION_TONE_HZ, FUNCTION_START_S, FUNCTION_PERIODS)
    stop = FUNCTION_START_S + FUNCTION_PERIODS / FUNCTION_TONE_HZ
    return {
        "startup_mv": startup * 1e3,
        "gain_db": 20 * math.log10(abs(output[0]) / abs(reference[0])),
        "thd_dbc": thd_dbc(output),
        "power_uw": average_power(time, supply, drawn, FUNCTION_START_S, stop) * 1e6,
    }


def noise(folder):
    path = os.path.join(folder, "noise.txt")
    table = read_table(path)
    density = column(table, "inoise_spectrum", path)
    return {"in_uvrms": integrated_noise(table["scale"], density, 1.0, 200e3) * 1e6}


PSRR_BAND_HZ = (1e3, 200e3)


def lowest_in_band(frequency, values, low, high):
    """Lowest value and its frequency from low to high, the two ends interpolated in log frequency."""
    frequency, values = np.asarray(frequency, float), np.asarray(values, float)
    inside = (frequency > low) & (frequency < high)
    points = [(log_interpolate(frequency, values, low), low), (log_interpolate(frequency, values, high), high)]
    points += list(zip(values[inside], frequency[inside]))
    value, at = min(points)
    return float(value), float(at)


def psrr(folder):
    path = os.path.join(folder, "psrr.txt")
    table = read_table(path)
    ripple = to_db(np.abs(column(table, "v(vout)", path)) / np.abs(column(table, "v(vsupply)", path)))
    band, band_hz = lowest_in_band(table["scale"], -ripple, *PSRR_BAND_HZ)
    return {
        "psrr_db": -log_interpolate(table["scale"], ripple, 1e3),
        "psrr_band_db": band,
        "psrr_band_khz": band_hz / 1e3,
        "psrr_1mhz_db": -log_interpolate(table["scale"], ripple, 1e6),
    }


RANGE_CENTRE_V = 1.65
RANGE_TOLERANCE_V = 1e-3


def window_edge(vin, error, centre=RANGE_CENTRE_V, tolerance=RANGE_TOLERANCE_V):
    """Input at which error, swept outward from centre, first leaves tolerance of its value at centre."""
    vin, error = np.asarray(vin, float), np.asarray(error, float)
    if len(vin) < 2 or abs(vin[0] - centre) > 1e-6:
        raise MeasureError(f"the sweep starts at {vin[0]:g} V, not at {centre:g} V")
    excess = np.abs(error - error[0]) - tolerance
    outside = np.nonzero(excess > 0)[0]
    if len(outside) == 0:
        raise MeasureError(f"the window reaches the end of the sweep at {vin[-1]:g} V")
    index = outside[0]
    share = -excess[index - 1] / (excess[index] - excess[index - 1])
    return float(vin[index - 1] + share * (vin[index] - vin[index - 1]))


def input_range(folder):
    edges = {}
    for name, direction in (("range_up", 1), ("range_down", -1)):
        path = os.path.join(folder, name)
        table = read_table(path)
        vin = column(table, "v(vin)", path)
        if np.any(direction * np.diff(vin) <= 0):
            raise MeasureError(f"{path} does not sweep {'up' if direction > 0 else 'down'}")
        edges[name] = window_edge(vin, column(table, "v(vout)", path) - vin)
    path = os.path.join(folder, "range_well")
    table = read_table(path)
    sag = float(column(table, "v(vdd)", path)[0] - column(table, "v(well_low)", path)[0])
    return {"range_low_v": edges["range_down"], "range_high_v": edges["range_up"], "well_sag_mv": sag * 1e3}


# POWER-DOWN

ADC_PERIOD_S = 1e-6
WAKE_TOLERANCE_V = 1e-3
WAKE_FINAL_S = 10e-6
ASLEEP_WINDOW_S = 100e-6
LEAK_LEVELS = ("0.3", "3.0")


def falling_edge(time, values, level):
    """Time at which values fall through level, which they must do exactly once."""
    values = np.asarray(values, float)
    above = values >= level
    edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(edges) != 1:
        raise MeasureError(f"{len(edges)} falling edges through {level:g}, not one")
    index = edges[0]
    share = (values[index] - level) / (values[index] - values[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]))


def settling_time(time, values, start, tolerance=WAKE_TOLERANCE_V, period=ADC_PERIOD_S, final=WAKE_FINAL_S):
    """Time from start until the period average of values stays within tolerance of its mean over the last final seconds."""
    settled_from = time[-1] - final
    if not time[0] <= start < settled_from - period:
        raise MeasureError(f"the record ends too soon after {start:g} s")
    step = period / 1000
    uniform = np.arange(time[0], time[-1], step)
    samples = np.interp(uniform, time, values)
    level = float(np.mean(samples[uniform >= settled_from]))

    # centred average over one period
    width = 1000
    sums = np.concatenate(([0.0], np.cumsum(samples)))
    average = (sums[width:] - sums[:-width]) / width
    centres = uniform[:len(average)] + (width - 1) / 2 * step

    after = centres >= start
    outside = np.nonzero(after & (np.abs(average - level) > tolerance))[0]
    if len(outside) == 0:
        raise MeasureError("the output never leaves its settled band, so there is nothing to time")
    last = outside[-1]
    if centres[last] >= settled_from - period:
        raise MeasureError("the output does not settle within the record")
    return float(centres[last + 1] - start)


def mean_between(time, values, start, stop):
    """Mean of a piecewise-linear record from start to stop, by the trapezoid rule on its own points.

    A uniform grid would alias the ADC clock's nanosecond current spikes.
    """
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)) / (stop - start))


def largest_magnitude(values):
    if len(values) == 0:
        raise MeasureError("no values to choose from")
    return float(max(abs(value) for value in values))


def powerdown(folder):
    path = os.path.join(folder, "powerdown_asleep")
    table = read_table(path)
    time = table["scale"]
    drawn = mean_between(time, column(table, "i(vip)", path), time[-1] - ASLEEP_WINDOW_S, time[-1])

    path = os.path.join(folder, "powerdown_wake")
    table = read_table(path)
    time = table["scale"]
    pin = column(table, "v(sleep)", path)
    edge = falling_edge(time, pin, np.max(pin) / 2)
    # Every ADC clock edge kicks vout by about 2 mV for some 20 ns, which the converter never
    # samples, so the settling is judged on vout averaged over one clock period.
    wakeup = settling_time(time, column(table, "v(vout)", path), edge)

    leaks = []
    for level in LEAK_LEVELS:
        path = os.path.join(folder, f"powerdown_leak_{level}")
        table = read_table(path)
        time = table["scale"]
        leaks.append(mean_between(time, column(table, "i(vpin)", path), time[-1] - ASLEEP_WINDOW_S, time[-1]))
    return {
        "pd_current_na": drawn * 1e9,
        "wakeup_us": wakeup * 1e6,
        "vout_leak_na": largest_magnitude(leaks) * 1e9,
    }


TOGGLE_START_S = 100e-6


def pd_toggle(folder):
    figures = {}
    for run in ("awake", "slept"):
        path = os.path.join(folder, f"pd_toggle_{run}")
        table = read_table(path)
        time = table["scale"]
        output = harmonics(time, column(table, "v(vout)", path), FUNCTION_TONE_HZ, TOGGLE_START_S, FUNCTION_PERIODS)
        reference = harmonics(time, column(table, "v(vsig)", path), FUNCTION_TONE_HZ, TOGGLE_START_S, FUNCTION_PERIODS)
        figures[run] = (20 * math.log10(abs(output[0]) / abs(reference[0])), thd_dbc(output))
    (gain, thd), (awake_gain, awake_thd) = figures["slept"], figures["awake"]
    return {
        "gain_db": gain,
        "thd_dbc": thd,
        "gain_change_db": gain - awake_gain,
        "thd_change_db": thd - awake_thd,
    }


BENCHES = {"core": core, "range": input_range, "cell": cell, "trim": trim, "dc": dc, "loop": loop, "buffer": loop,
           "function": function, "noise": noise, "psrr": psrr, "powerdown": powerdown, "pd_toggle": pd_toggle, "bias": bias}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
