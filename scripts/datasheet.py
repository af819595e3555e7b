import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
from measure import MeasureError, column, read_table  # noqa: E402

REFERENCE_V = 1.65
SIGNAL_PEAK_V = 0.03  # 60 mVpp at the input
CODES = range(16)
FIXED_UNITS = 8  # the tail current goes as 8 + code
ZERO_CELSIUS_K = 273.15
CELLS = ("g1", "g2", "gq", "g3")
GROUPS = ("pairs", "mirrors", "tails", "bias", "buffer")
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
PTAT_TEMPERATURES = (-40, 0, 27, 55, 85)
POINTS = [(corner, temperature) for corner in ("tt", "slow", "fast") for temperature in (-40.0, 27.0, 85.0)]
OFFSET_GROUPS_DECK = os.path.join(ROOT, "benches", "offset_groups.sp")


# RUN FOLDERS

RUN_LINE = re.compile(r"^\* run at [^,]+, ([-+.\deE]+) V, ([-+.\deE]+) C\b")
NUMBER = r"[-+]?[\d.]+(?:[eE][-+]?\d+)?"


def run_point(folder):
    """Corner, supply and temperature of one run: the corner from its folder, the rest from its deck."""
    path = os.path.join(folder, "run.sp")
    if not os.path.isfile(path):
        raise MeasureError(f"missing deck {path}")
    with open(path) as handle:
        first = handle.readline()
    match = RUN_LINE.match(first)
    if not match:
        raise MeasureError(f"{path} does not say where it ran: {first.strip()!r}")
    # The folder is the corner's name followed by _NAME_VALUE for each point of the run.
    names = {"temp", "vdd"} | set(run_parameters(folder))
    corner = os.path.basename(os.path.normpath(folder))
    while True:
        stripped = re.sub(rf"_({'|'.join(map(re.escape, names))})_{NUMBER}$", "", corner)
        if stripped == corner:
            break
        corner = stripped
    return corner, float(match.group(1)), float(match.group(2))


def run_folders(folder, bench):
    """Every run folder of one bench in the output of a signoff sim."""
    base = os.path.join(folder, "spec", bench)
    if not os.path.isdir(base):
        raise MeasureError(f"no runs of {bench} in {folder}")
    paths = [os.path.join(base, name) for name in sorted(os.listdir(base)) if os.path.isdir(os.path.join(base, name))]
    if not paths:
        raise MeasureError(f"no runs of {bench} in {folder}")
    return paths


def keyed_runs(paths, key):
    runs = {}
    for path in paths:
        point = key(path)
        if point in runs:
            raise MeasureError(f"two runs at {point} in {os.path.dirname(path)}")
        runs[point] = path
    return runs


def bench_runs(folder, bench):
    """Every run of one bench in the output of a signoff sim, by (corner, supply, temperature)."""
    return keyed_runs(run_folders(folder, bench), run_point)


def pick(runs, corner, temperature=None, supply=None):
    found = [path for (name, vdd, temp), path in runs.items()
             if name == corner
             and (temperature is None or math.isclose(temp, temperature))
             and (supply is None or math.isclose(vdd, supply))]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} runs at {corner}, {temperature} C, {supply} V")
    return found[0]


HEADER_PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def run_parameters(folder):
    """The parameters that signoff set for one run, from the deck's header above its cells."""
    path = os.path.join(folder, "run.sp")
    if not os.path.isfile(path):
        raise MeasureError(f"missing deck {path}")
    parameters = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".include cells.spice"):
                return parameters
            match = HEADER_PARAMETER.match(line.strip())
            if match:
                try:
                    parameters[match.group(1).lower()] = float(match.group(2))
                except ValueError:
                    raise MeasureError(f"unparsed parameter in {path}: {line.strip()}") from None
    raise MeasureError(f"{path} has no header ending at its cells")


def sweep_runs(folder, bench, name):
    """Every run of one bench by (corner, supply, temperature, value of the parameter name)."""
    def key(path):
        parameters = run_parameters(path)
        if name not in parameters:
            raise MeasureError(f"{path} does not set {name}")
        return run_point(path) + (parameters[name],)
    return keyed_runs(run_folders(folder, bench), key)


def printed_figures(folder):
    """The figures that a run's post printed, by name; any other line fails."""
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        raise MeasureError(f"missing post output {path}")
    figures = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            match = FIGURE_LINE.match(line.strip())
            if not match:
                raise MeasureError(f"unparsed line in {path}: {line.strip()}")
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"unparsed figure in {path}: {line.strip()}") from None
    if not figures:
        raise MeasureError(f"{path} holds no figures")
    return figures


def figure(figures, name, where):
    if name not in figures:
        raise MeasureError(f"{where} printed no {name}")
    return figures[name]


def extracted_blocks(folder):
    """Blocks that a run simulated from their layout, read from its netlist."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise MeasureError(f"missing netlist {path}")
    with open(path) as handle:
        return sorted(set(re.findall(r"^\* (\w+), extracted by", handle.read(), re.MULTILINE)))


def single_row(path, names):
    table = read_table(path)
    values = {}
    for name in names:
        vector = column(table, name, path)
        if len(vector) != 1:
            raise MeasureError(f"{path} holds {len(vector)} rows, not one operating point")
        values[name] = float(np.real(vector[0]))
    return values


# COMMON MODE

CELL_COLUMNS = ("supply", "reference", "held", "tail", "diode", "sink", "diode_pair_vgs", "diode_pair_vdss",
                "output_pair_vgs", "output_pair_vdss", "tail_vdss", "sink_vdss", "iref_pin")
BUFFER_COLUMNS = ("supply", "buffer_diode", "buffer_first", "feedback_pair_vgs", "feedback_pair_vdss",
                  "input_pair_vgs", "input_pair_vdss", "buffer_tail_vdss")


def intersection(*ranges):
    return max(floor for floor, _ in ranges), min(ceiling for _, ceiling in ranges)


def pair_range(drain, vgs, vdss, headroom):
    """Input range of one pair device: saturated above its drain, and its tail saturated below the supply."""
    vgs, vdss = abs(vgs), abs(vdss)
    return drain + vdss - vgs, headroom - vgs


def transconductor_ranges(values):
    """Floor and ceiling in V of each filter node, from one cell's operating point."""
    headroom = values["supply"] - abs(values["tail_vdss"])
    diode_side = pair_range(values["diode"], values["diode_pair_vgs"], values["diode_pair_vdss"], headroom)
    output_side = pair_range(values["held"], values["output_pair_vgs"], values["output_pair_vdss"], headroom)
    output = (values["sink"] + abs(values["sink_vdss"]),
              values["reference"] + abs(values["output_pair_vgs"]) - abs(values["output_pair_vdss"]))
    return {
        "vin": output_side,
        # vref is the diode-side input of G1, GQ and G3 and the output-side input of G2
        "vref": intersection(diode_side, output_side),
        "n1_input": output_side,
        "n2_input": diode_side,
        "output": output,
    }


def buffer_range(values):
    """Input range in V of the unity-gain buffer, where both inputs move together."""
    headroom = values["supply"] - abs(values["buffer_tail_vdss"])
    input_side = pair_range(values["buffer_first"], values["input_pair_vgs"], values["input_pair_vdss"], headroom)
    feedback_side = pair_range(values["buffer_diode"], values["feedback_pair_vgs"], values["feedback_pair_vdss"], headroom)
    return intersection(input_side, feedback_side)


def signal_margin(node_range, level=REFERENCE_V, peak=SIGNAL_PEAK_V):
    """Least distance in V from a signal of the given peak about level to either end of the range."""
    floor, ceiling = node_range
    return min(level - peak - floor, ceiling - level - peak)


def tightest(ranges):
    node = min(ranges, key=lambda name: signal_margin(ranges[name]))
    return node, signal_margin(ranges[node])


def common_mode_point(folder, code):
    cell = single_row(os.path.join(folder, f"common_mode_cell_{code}"), CELL_COLUMNS)
    buffer = single_row(os.path.join(folder, f"common_mode_buffer_{code}"), BUFFER_COLUMNS)
    ranges = transconductor_ranges(cell)
    ranges["buffer"] = buffer_range(buffer)
    return cell, ranges


def common_mode(folder):
    figures = {}
    for code in (0, 15):
        cell, ranges = common_mode_point(folder, code)
        _, margin = tightest(ranges)
        figures[f"vk_code{code}_v"] = cell["diode"]
        figures[f"margin_code{code}_mv"] = margin * 1e3
    return figures


# TRIM

def code_corners(folder):
    """The -3 dB point in Hz of every code of one trim run."""
    corners = {}
    for code in CODES:
        path = os.path.join(folder, f"trim_ac_{code}")
        table = read_table(path)
        response = column(table, "v(vout)", path) / column(table, "v(vsig)", path)
        corners[code] = measure.corner_frequency(table["scale"], response)
    return corners


def trimmed(folder):
    """The trim bench's figures of one run, which must have trusted operating points."""
    figures = measure.trim(folder)
    if "code" not in figures:
        raise MeasureError(f"the operating points of {folder} are not trusted")
    return figures


def trim_exponent(corners):
    """Exponent of f0 against the tail current, over the codes given."""
    codes = sorted(corners)
    return measure.power_law_exponent([FIXED_UNITS + code for code in codes], [corners[code] for code in codes])


def reference_ratio(corner_hz, reference_hz, exponent):
    """iref against its value at the reference point that brings f0 back there, with f0 going as iref**exponent."""
    if corner_hz <= 0 or reference_hz <= 0 or exponent <= 0:
        raise MeasureError("a reference ratio needs positive corners and exponent")
    return (reference_hz / corner_hz) ** (1.0 / exponent)


def ptat_ratio(temperature, reference=27.0):
    return (temperature + ZERO_CELSIUS_K) / (reference + ZERO_CELSIUS_K)


def ptat_error_pct(needed, temperature, exponent):
    """f0 error in percent left by a PTAT iref where the ratio needed would hold f0."""
    if needed <= 0 or exponent <= 0:
        raise MeasureError("a PTAT error needs a positive ratio and exponent")
    return ((ptat_ratio(temperature) / needed) ** exponent - 1.0) * 100.0


def spread(values):
    """Lowest, highest and highest over lowest of a set of corner frequencies."""
    values = list(values)
    if not values or min(values) <= 0:
        raise MeasureError("a spread needs positive values")
    return min(values), max(values), max(values) / min(values)


def worst_error_pct(values, target=measure.TARGET_HZ):
    """The value farthest from target, as a signed error in percent."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    worst = max(values, key=lambda value: abs(value - target))
    return (worst / target - 1.0) * 100.0


# OFFSET BUDGET

BUDGET_COLUMNS = ("v(vout)", "v(vin)", "v(xdut.n2)", "v(xdut.xcore.n1)") + tuple(f"v(xdut.xcore.x{cell}_mirror)" for cell in CELLS)

# A cell whose diode node sits e above its output pushes go*e into that output. The loop refers G1, G2
# and GQ to n2 as -e/A each. G3 moves n1 by e/A, which reaches n2 as +e/A and cancels GQ.
RESIDUAL_SIGN = {"g1": -1.0, "g2": -1.0, "gq": -1.0, "g3": 1.0}


def cell_gain(folder, code):
    """gm/go of one transconductor at a code, from a run of the cell bench."""
    gm_path = os.path.join(folder, f"cell_gm_{code}")
    go_path = os.path.join(folder, f"cell_go_{code}")
    gm = float(np.real(column(read_table(gm_path), "i(vhold)", gm_path)[0]))
    go = -float(np.real(column(read_table(go_path), "i(vhold)", go_path)[0]))
    if gm <= 0 or go <= 0:
        raise MeasureError(f"code {code}: gm {gm:g} S and go {go:g} S are not both positive")
    return gm / go


def diode_errors(op):
    return {cell: op[f"v(xdut.xcore.x{cell}_mirror)"] - REFERENCE_V for cell in CELLS}


def offset_sources(op, gain):
    """Output offset in V by source: each cell's residual e/A referred to n2, and the buffer's own."""
    if gain <= 0:
        raise MeasureError(f"cell gain {gain:g} is not positive")
    shares = {cell: RESIDUAL_SIGN[cell] * error / gain for cell, error in diode_errors(op).items()}
    shares["buffer"] = op["v(vout)"] - op["v(xdut.n2)"]
    return shares


def budget_op(folder, code):
    return single_row(os.path.join(folder, f"offset_budget_op_{code}"), BUDGET_COLUMNS)


SECTIONS = ("section_a", "section_b")
SECTION_COLUMNS = ("v(vout)", "v(vin)", "v(xdut.n2)", "v(xdut.n2a)") + tuple(
    f"v(xdut.x{section}.x{cell}_mirror)" for section in SECTIONS for cell in CELLS)


def section_op(folder, code):
    return single_row(os.path.join(folder, f"offset_budget_sections_{code}"), SECTION_COLUMNS)


def section_shares(op):
    """Output offset in V of each section (its output less its input) and of the buffer, for rasbiq4."""
    return {"section_a": op["v(xdut.n2a)"] - op["v(vin)"], "section_b": op["v(xdut.n2)"] - op["v(xdut.n2a)"],
            "buffer": op["v(vout)"] - op["v(xdut.n2)"]}


def offset_budget(folder):
    figures = {}
    two_sections = os.path.exists(os.path.join(folder, "offset_budget_sections_0"))
    for code in (0, 15):
        if two_sections:
            op = section_op(folder, code)
            for name, share in section_shares(op).items():
                figures[f"{name}_code{code}_mv"] = share * 1e3
        else:
            op = budget_op(folder, code)
            figures[f"diode_error_g1_code{code}_mv"] = diode_errors(op)["g1"] * 1e3
        figures[f"offset_code{code}_mv"] = (op["v(vout)"] - op["v(vin)"]) * 1e3
    return figures


# MISMATCH GROUPS

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device_group(block, tokens):
    """Group of one instance, or None where it is no MOS device."""
    model = instance_model(tokens)
    if model not in MOS_MODELS:
        return None
    if block is None:
        return "bench"
    if block in ("bias", "buffer"):
        return block
    if block in ("core", "transconductor"):
        if model == "sg13_hv_nmos":
            return "mirrors"
        return "tails" if tokens[2] == "vbt" else "pairs"
    raise MeasureError(f"a MOS device in block {block}, which has no group")


def switch_off_mismatch(text, keep):
    """The netlist with mm_ok=0 on every MOS device outside the group keep, and the devices of each group.

    keep = "all" leaves every draw. An rppd of the bias or the buffer draws with its block; capacitors
    and the core's resistors keep theirs, because they carry no DC current.
    """
    lines, counts, block, control = [], {}, None, False
    for line in logical_lines(text):
        code = line.split(";")[0].strip()
        tokens = code.lower().split()
        if not tokens or tokens[0].startswith("*"):
            lines.append(line)
            continue
        if tokens[0] == ".control":
            control = True
        elif tokens[0] == ".endc":
            control = False
        elif tokens[0] == ".subckt":
            block = tokens[1]
        elif tokens[0] == ".ends":
            block = None
        elif not control and tokens[0].startswith("x"):
            group = device_group(block, tokens)
            if group is not None:
                counts[group] = counts.get(group, 0) + 1
            elif instance_model(tokens) == "rppd" and block in ("bias", "buffer"):
                # a resistor that carries current (the buffer's degeneration) draws with its block
                group = block
            if group is not None:
                if any(token.startswith("mm_ok") for token in tokens):
                    raise MeasureError(f"{tokens[0]} already sets mm_ok")
                if keep != "all" and group != keep:
                    line = code + " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n", counts


def instance_model(tokens):
    names = [token for token in tokens[1:] if "=" not in token]
    return names[-1] if names else None


def group_devices(text):
    """Number of MOS devices in each group, counting every instance of a subcircuit."""
    own, children, block = {}, {}, None
    subcircuits = {line.split()[1].lower() for line in logical_lines(text) if line.lower().startswith(".subckt")}
    for line in logical_lines(text):
        tokens = line.split(";")[0].lower().split()
        if not tokens:
            continue
        if tokens[0] == ".subckt":
            block = tokens[1]
            own[block], children[block] = {}, {}
        elif tokens[0] == ".ends":
            block = None
        elif block is not None and tokens[0].startswith("x"):
            group = device_group(block, tokens)
            model = instance_model(tokens)
            if group is not None:
                own[block][group] = own[block].get(group, 0) + 1
            elif model in subcircuits:
                children[block][model] = children[block].get(model, 0) + 1

    def total(name):
        counts = dict(own[name])
        for child, number in children[name].items():
            for group, count in total(child).items():
                counts[group] = counts.get(group, 0) + number * count
        return counts

    instantiated = {child for block in children.values() for child in block}
    counts = {}
    for root in own:
        if root not in instantiated:
            for group, count in total(root).items():
                counts[group] = counts.get(group, 0) + count
    return counts


def expand_includes(path):
    """A deck's text with its .include lines replaced by the files, read relative to the deck."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing include {path}")
    folder = os.path.dirname(path)
    lines = []
    with open(path) as handle:
        for line in handle:
            tokens = line.split()
            if tokens and tokens[0].lower() == ".include":
                lines.append(expand_includes(os.path.join(folder, tokens[1].strip("'\""))))
            else:
                lines.append(line)
    return "".join(lines)


def group_deck(header, cells, body, group):
    """A run of the offset deck in which only the group's MOS devices draw their mismatch."""
    title, _, rest = body.partition("\n")
    cells_text, counts = switch_off_mismatch(cells, group)
    body_text, _ = switch_off_mismatch(rest, group)
    missing = [name for name in GROUPS if not counts.get(name)]
    if missing:
        raise MeasureError(f"no devices found for {', '.join(missing)}")
    return f"{title}\n.include {header}\n{cells_text}{body_text}", counts


def offset_groups(environment):
    """Command bench: the sample's offset with every group mismatched, then with each group alone."""
    try:
        header = environment["SIGNOFF_HEADER"]
        folder = environment["SIGNOFF_DIR"]
        netlist = environment["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set") from None
    with open(netlist) as handle:
        cells = handle.read()
    body = expand_includes(OFFSET_GROUPS_DECK)

    figures = {}
    for group in ("all",) + GROUPS:
        deck, _ = group_deck(header, cells, body, group)
        run_folder = os.path.join(folder, group)
        os.makedirs(run_folder, exist_ok=True)
        output = os.path.join(run_folder, "offset_groups_op")
        if os.path.exists(output):
            os.remove(output)
        measure.run_deck(run_folder, "run", deck)
        figures[f"offset_{group}_mv"] = group_offset(run_folder) * 1e3
    for group, count in group_devices(cells).items():
        figures[f"devices_{group}"] = count
    return figures


def group_offset(folder):
    op = single_row(os.path.join(folder, "offset_groups_op"), ("v(vout)", "v(vin)"))
    return op["v(vout)"] - op["v(vin)"]


def sample_seed(folder):
    path = os.path.join(folder, "header.spice")
    if not os.path.isfile(path):
        raise MeasureError(f"missing header {path}")
    with open(path) as handle:
        match = re.search(r"^\.option\s+seed=(\d+)", handle.read(), re.MULTILINE)
    if not match:
        raise MeasureError(f"{path} sets no seed")
    return int(match.group(1))


def sigma(values):
    values = np.asarray(list(values), float)
    if len(values) < 2:
        raise MeasureError("a sigma needs two or more samples")
    return float(np.std(values, ddof=1))


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def group_samples(folder):
    """Offsets in V of each group over the samples of one offset_groups run, with the seeds and device counts."""
    base = os.path.join(folder, "spec", "offset_groups")
    if not os.path.isdir(base):
        raise MeasureError(f"no runs of offset_groups in {folder}")
    offsets = {group: [] for group in ("all",) + GROUPS}
    seeds, counts = [], None
    for name in sorted(os.listdir(base)):
        sample = os.path.join(base, name)
        if not os.path.isdir(sample):
            continue
        seeds.append(sample_seed(sample))
        for group in offsets:
            offsets[group].append(group_offset(os.path.join(sample, group)))
        with open(os.path.join(sample, "cells.spice")) as handle:
            counts = group_devices(handle.read())
    if not seeds:
        raise MeasureError(f"no samples in {base}")
    return offsets, sorted(seeds), counts, extracted_blocks(sample)


# TABLES

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def blocks_line(extracted):
    everything = ("bias", "core", "buffer")
    schematic = [block for block in everything if block not in extracted]
    parts = []
    if extracted:
        parts.append(f"Extracted: {', '.join(extracted)}.")
    if schematic:
        parts.append(f"Schematic: {', '.join(schematic)}.")
    return " ".join(parts) + "\n"


def signed(value, digits=3):
    """A signed figure that prints no negative zero."""
    return f"{round(value, digits) + 0.0:+.{digits}f}"


def point_label(corner, temperature):
    return f"{corner} {temperature:g} C"


def span(node_range):
    return f"{node_range[0]:.2f} to {node_range[1]:.2f}"


NODE_TITLES = {"vin": "vin and n1 as inputs", "vref": "vref", "n2_input": "n2 as input",
               "output": "n1 and n2 as outputs", "buffer": "buffer input"}


def common_mode_table(folder):
    runs = bench_runs(folder, "common_mode")
    rows, worst = [], None
    for corner, temperature in POINTS:
        path = pick(runs, corner, temperature)
        for code in (0, 15):
            cell, ranges = common_mode_point(path, code)
            if ranges["vin"] != ranges["n1_input"]:
                raise MeasureError("vin and n1 drive the same side of a pair, so their ranges must agree")
            ranges = {name: ranges[name] for name in NODE_TITLES}
            node, margin = tightest(ranges)
            rows.append([point_label(corner, temperature), f"{cell['supply']:.2f}", code, f"{cell['iref_pin']:.3f}", f"{cell['diode']:.3f}"]
                        + [span(ranges[name]) for name in NODE_TITLES] + [f"{margin * 1e3:.0f} ({NODE_TITLES[node]})"])
            if worst is None or margin < worst[0]:
                worst = (margin, NODE_TITLES[node], point_label(corner, temperature), code)
    header = ["point", "vdd (V)", "code", "iref pin (V)", "VK (V)"] + list(NODE_TITLES.values()) + ["least margin (mV)"]
    text = "# Common-mode range (V)\n\n" + blocks_line(extracted_blocks(path)) + "\n" + markdown_table(header, rows)
    text += (f"\nLeast margin from 1.65 V +- {SIGNAL_PEAK_V * 1e3:.0f} mV to a range end: {worst[0] * 1e3:.0f} mV "
             f"({worst[1]}, {worst[2]}, code {worst[3]}).\n")
    return text


def drift_table(folder_temperature, folder_supply, folder_corners):
    corner_runs = bench_runs(folder_corners, "trim")
    typical = trimmed(pick(corner_runs, "tt", 27.0))
    code = typical["code"]

    runs = bench_runs(folder_temperature, "drift")
    rows, curve = [], {"code": code, "temperature": [], "supply": []}
    reference_path = pick(runs, "tt", 27.0)
    reference = code_corners(reference_path)[code]
    for (_, _, temperature), path in sorted(runs.items(), key=lambda item: item[0][2]):
        corners = code_corners(path)
        exponent = trim_exponent(corners)
        picked = measure.nearest_code(corners)
        needed = reference_ratio(corners[code], reference, exponent)
        rows.append([f"{temperature:g}", f"{corners[code] / 1e3:.1f}", f"{(corners[code] / reference - 1) * 100:+.1f}",
                     picked, f"{exponent:.3f}", f"{needed:.3f}", f"{ptat_ratio(temperature):.3f}",
                     f"{ptat_error_pct(needed, temperature, exponent):+.1f}"])
        curve["temperature"].append((temperature, corners[code]))
    text = f"# f0 at code {code} against temperature and supply\n\n" + blocks_line(extracted_blocks(reference_path))
    text += f"\nTypical (tt, 3.3 V) at code {code}.\n\n"
    text += markdown_table(["temp (C)", "f0 (kHz)", "against 27 C (%)", "best code", "exponent",
                            "iref / iref(27 C) to hold f0", "PTAT ratio", "f0 error with a PTAT iref (%)"], rows)

    runs = bench_runs(folder_supply, "drift")
    reference = code_corners(pick(runs, "tt", 27.0, 3.3))[code]
    rows = []
    for (_, supply, _), path in sorted(runs.items(), key=lambda item: item[0][1]):
        corners = code_corners(path)
        rows.append([f"{supply:.1f}", f"{corners[code] / 1e3:.1f}", f"{(corners[code] / reference - 1) * 100:+.2f}",
                     measure.nearest_code(corners)])
        curve["supply"].append((supply, corners[code]))
    text += f"\nTypical (tt, 27 C) at code {code}.\n\n"
    text += markdown_table(["vdd (V)", "f0 (kHz)", "against 3.3 V (%)", "best code"], rows)
    return text, curve


def spread_table(folder_corners):
    runs = bench_runs(folder_corners, "trim")
    code = trimmed(pick(runs, "tt", 27.0))["code"]
    rows, before, after = [], [], []
    for corner, temperature in POINTS:
        path = pick(runs, corner, temperature)
        figures = trimmed(path)
        fixed = code_corners(path)[code]
        picked_hz = figures["f3db_khz"] * 1e3
        before.append(fixed)
        after.append(picked_hz)
        rows.append([point_label(corner, temperature), f"{fixed / 1e3:.1f}", figures["code"], f"{picked_hz / 1e3:.1f}",
                     signed(figures['offset_mv'])])
    text = "# Spread of f0 over the nine points\n\n" + blocks_line(extracted_blocks(path)) + "\n"
    text += markdown_table(["point", f"f0 at code {code} (kHz)", "trimmed code", "trimmed f0 (kHz)", "offset (mV)"], rows)
    summary = []
    for name, values in ((f"before trim (code {code})", before), ("after trim", after)):
        low, high, ratio = spread(values)
        summary.append([name, f"{low / 1e3:.1f}", f"{high / 1e3:.1f}", f"{ratio:.3f}", f"{worst_error_pct(values):+.1f}"])
    text += "\n" + markdown_table(["", "lowest (kHz)", "highest (kHz)", "highest / lowest", "worst against 200 kHz (%)"], summary)
    return text


def budget_table(folder_budget, folder_cell, folder_corners):
    budget_runs = bench_runs(folder_budget, "offset_budget")
    cell_runs = bench_runs(folder_cell, "cell")
    trim_runs = bench_runs(folder_corners, "trim")
    errors_rows, share_rows = [], []
    for corner, temperature in POINTS:
        trim = trimmed(pick(trim_runs, corner, temperature))
        code = trim["code"]
        path = pick(budget_runs, corner, temperature)
        op = budget_op(path, code)
        gain = cell_gain(pick(cell_runs, corner, temperature), code)
        errors = diode_errors(op)
        shares = offset_sources(op, gain)
        total = sum(shares.values())
        label = point_label(corner, temperature)
        errors_rows.append([label, code, f"{gain:.0f}"] + [signed(errors[cell] * 1e3, 0) for cell in CELLS]
                           + [signed((op["v(xdut.xcore.n1)"] - REFERENCE_V) * 1e3)])
        share_rows.append([label, code] + [signed(shares[cell] * 1e3) for cell in CELLS]
                          + [signed((shares["g3"] + shares["gq"]) * 1e3), signed(shares["buffer"] * 1e3),
                             signed(total * 1e3), signed((op["v(vout)"] - op["v(vin)"]) * 1e3), signed(trim["offset_mv"])])
    text = "# Systematic offset by source at the trimmed code\n\n" + blocks_line(extracted_blocks(path))
    text += "\nDiode node of each cell in the loop against 1.65 V, and one cell's gain (schematic cell).\n\n"
    text += markdown_table(["point", "code", "A", "e G1 (mV)", "e G2 (mV)", "e GQ (mV)", "e G3 (mV)", "n1 - 1.65 V (mV)"], errors_rows)
    text += "\nOutput offset by source (mV).\n\n"
    text += markdown_table(["point", "code", "G1", "G2", "GQ", "G3", "G3 + GQ", "buffer", "sum", "operating point",
                            "trim bench"], share_rows)
    return text


def section_budget_table(folder_budget, folder_trim):
    """rasbiq4's offset by section at the trimmed code; the code comes from the sign-off's trim runs."""
    budget_runs = bench_runs(folder_budget, "offset_budget")
    trim_runs = bench_runs(folder_trim, "trim")
    rows = []
    for corner, temperature in POINTS:
        trim = trimmed(pick(trim_runs, corner, temperature))
        code = trim["code"]
        path = pick(budget_runs, corner, temperature)
        op = section_op(path, code)
        shares = section_shares(op)
        diodes = {section: np.mean([op[f"v(xdut.x{section}.x{cell}_mirror)"] for cell in CELLS]) - REFERENCE_V
                  for section in SECTIONS}
        rows.append([point_label(corner, temperature), code] + [signed(diodes[section] * 1e3, 0) for section in SECTIONS]
                    + [signed(shares[name] * 1e3) for name in ("section_a", "section_b", "buffer")]
                    + [signed(sum(shares.values()) * 1e3), signed(trim["offset_mv"])])
    text = "# rasbiq4's systematic offset by section at the trimmed code\n\n" + blocks_line(extracted_blocks(path))
    text += "\nMean diode node of each section's four cells against 1.65 V, and each stage's output less its input (mV).\n\n"
    text += markdown_table(["point", "code", "e section A", "e section B", "section A", "section B", "buffer", "sum",
                            "trim bench"], rows)
    return text


def sigma_table(folders):
    columns = []
    for folder in folders:
        offsets, seeds, counts, extracted = group_samples(folder)
        columns.append((offsets, seeds, counts, extracted))
    header = ["group"]
    for _, seeds, _, extracted in columns:
        label = f"{'extracted ' + ', '.join(extracted) if extracted else 'all schematic'}"
        header += [f"devices, {label}", f"sigma, {label} (mV)"]
    rows = []
    for group in GROUPS:
        row = [group]
        for offsets, _, counts, _ in columns:
            row += [counts[group], f"{sigma(offsets[group]) * 1e3:.3f}"]
        rows.append(row)
    row = ["root-sum-square of the groups"]
    for offsets, _, _, _ in columns:
        row += ["", f"{root_sum_square(sigma(offsets[group]) for group in GROUPS) * 1e3:.3f}"]
    rows.append(row)
    row = ["every device at once"]
    for offsets, _, counts, _ in columns:
        row += [sum(counts.get(group, 0) for group in GROUPS), f"{sigma(offsets['all']) * 1e3:.3f}"]
    rows.append(row)
    seeds = columns[0][1]
    text = "# Offset sigma by device group\n\n"
    text += f"tt 3.3 V 27 C, code 7, {len(seeds)} samples with seeds {seeds[0]} to {seeds[-1]}.\n\n"
    return text + markdown_table(header, rows)


THD_POINTS = ("typical", "worst")


def thd_amplitude_table(folders):
    """THD at 20 kHz against amplitude, one column for each folder of function runs."""
    columns, amplitudes = [], None
    for folder in folders:
        runs = sweep_runs(folder, "function", "amplitude")
        found = sorted(key[3] for key in runs)
        if amplitudes is not None and found != amplitudes:
            raise MeasureError(f"{folder} sweeps other amplitudes")
        amplitudes = found
        (corner, _, temperature, _), path = next(iter(runs.items()))
        code = run_parameters(path).get("code")
        if code is None:
            raise MeasureError(f"{path} does not set its code")
        thd = {key[3]: figure(printed_figures(path), "thd_dbc", path) for key, path in runs.items()}
        columns.append((f"{point_label(corner, temperature)}, code {code:g} (dBc)", thd, path))
    rows = [[f"{2e3 * amplitude:.0f}"] + [f"{thd[amplitude]:.1f}" for _, thd, _ in columns] for amplitude in amplitudes]
    text = "# THD at 20 kHz against amplitude\n\n" + blocks_line(extracted_blocks(columns[0][2])) + "\n"
    return text + markdown_table(["input (mVpp)"] + [title for title, _, _ in columns], rows)


VREF_CORNERS = ("tt", "slow")


def vref_tolerance_table(folders_trim, folders_function):
    """f0 at the code trimmed with vref on the input's level, and THD, with vref moved off it."""
    trim_runs = {}
    for folder in folders_trim:
        trim_runs.update(sweep_runs(folder, "trim", "vref_level"))
    function_runs = {}
    for folder in folders_function:
        function_runs.update(sweep_runs(folder, "function", "vref_level"))
    rows = []
    for corner in VREF_CORNERS:
        # the trim runs at the temperature of the corner's function runs
        temperatures = {key[2] for key in function_runs if key[0] == corner}
        if len(temperatures) != 1:
            raise MeasureError(f"the function runs at {corner} need one temperature, not {sorted(temperatures)}")
        temperature = temperatures.pop()
        runs = {key[3]: path for key, path in trim_runs.items() if key[0] == corner and math.isclose(key[2], temperature)}
        nominal = [path for level, path in runs.items() if math.isclose(level, REFERENCE_V)]
        if len(nominal) != 1:
            raise MeasureError(f"no single trim run at {corner}, {temperature:g} C with vref at {REFERENCE_V} V")
        code = trimmed(nominal[0])["code"]
        reference = code_corners(nominal[0])[code]
        for level, trim_path in sorted(runs.items()):
            matches = [path for key, path in function_runs.items() if key[0] == corner and math.isclose(key[3], level)]
            if len(matches) != 1:
                raise MeasureError(f"no single function run at {corner} with vref at {level} V")
            if run_parameters(matches[0]).get("code") != code:
                raise MeasureError(f"{matches[0]} does not run at code {code}, where {corner} trims")
            corner_hz = code_corners(trim_path)[code]
            rows.append([point_label(corner, temperature), code, signed((level - REFERENCE_V) * 1e3, 0),
                         f"{corner_hz / 1e3:.1f}", f"{(corner_hz / reference - 1) * 100:+.1f}",
                         f"{figure(printed_figures(matches[0]), 'thd_dbc', matches[0]):.1f}"])
    text = "# vref against the input's level\n\n" + blocks_line(extracted_blocks(trim_path)) + "\n"
    return text + markdown_table(["point", "code", "vref - 1.65 V (mV)", "f0 (kHz)", "f0 change (%)", "THD at 60 mVpp (dBc)"], rows)


def rejection_curve(path):
    """Frequency and supply rejection in dB of one psrr run."""
    table = read_table(path)
    ripple = measure.to_db(np.abs(column(table, "v(vout)", path)) / np.abs(column(table, "v(vsupply)", path)))
    return table["scale"], -ripple


def psrr_switch_table(folder):
    runs = sweep_runs(folder, "psrr", "adc_switch")
    rows = []
    for corner in ("tt", "slow", "fast"):
        for switch, state in ((1.0, "closed"), (0.0, "open")):
            matches = [path for key, path in runs.items() if key[0] == corner and key[3] == switch]
            if len(matches) != 1:
                raise MeasureError(f"no single psrr run at {corner} with the switch {state}")
            path = matches[0]
            frequency, rejection = rejection_curve(os.path.join(path, "psrr.txt"))
            band, band_hz = measure.lowest_in_band(frequency, rejection, 1e3, 200e3)
            lowest, lowest_hz = measure.lowest_in_band(frequency, rejection, 1e3, 10e6)
            _, _, temperature = run_point(path)
            rows.append([point_label(corner, temperature), state,
                         f"{measure.log_interpolate(frequency, rejection, 1e3):.1f}", f"{band:.1f} at {band_hz / 1e3:.0f} kHz",
                         f"{measure.log_interpolate(frequency, rejection, 1e6):.1f}",
                         f"{measure.log_interpolate(frequency, rejection, 10e6):.1f}",
                         f"{lowest:.1f} at {lowest_hz / 1e6:.2f} MHz"])
    text = "# Supply rejection with the sampling switch closed and open (dB)\n\n" + blocks_line(extracted_blocks(path)) + "\n"
    return text + markdown_table(["point", "switch", "1 kHz", "worst 1 to 200 kHz", "1 MHz", "10 MHz",
                                  "worst 1 kHz to 10 MHz"], rows)


IREF_CONDITIONS = {5e7: "source off, 50 MOhm to vdd", 1e15: "pin open"}


FLOOR_LEVEL_V = 1.55


def powerdown_table(folder_powerdown, folder_missing):
    """Power-down figures at the nine points, with the wake-up also timed with the input at the range's floor."""
    paths = run_folders(folder_powerdown, "powerdown")
    centre = keyed_runs([path for path in paths if "input_level" not in run_parameters(path)], run_point)
    floor = keyed_runs([path for path in paths if math.isclose(run_parameters(path).get("input_level", 0.0), FLOOR_LEVEL_V)],
                       run_point)
    rows = []
    for corner, temperature in POINTS:
        path = pick(centre, corner, temperature)
        figures = printed_figures(path)
        floor_path = pick(floor, corner, temperature)
        rows.append([point_label(corner, temperature), f"{figure(figures, 'pd_current_na', path):.2f}",
                     f"{figure(figures, 'wakeup_us', path):.1f}",
                     f"{figure(printed_figures(floor_path), 'wakeup_us', floor_path):.1f}",
                     f"{figure(figures, 'vout_leak_na', path):.2f}"])
    text = "# Power-down at the nine points\n\n" + blocks_line(extracted_blocks(path)) + "\n"
    text += markdown_table(["point", "current with pd high (nA)", "wake-up to 1 mV (us)",
                            f"wake-up with the input at {FLOOR_LEVEL_V} V (us)", "vout leakage (nA)"], rows)

    rows = []
    for key, path in sorted(sweep_runs(folder_missing, "missing_reference", "iref_resistance").items(),
                            key=lambda item: item[0][3]):
        condition = [name for resistance, name in IREF_CONDITIONS.items() if math.isclose(key[3], resistance)]
        if len(condition) != 1:
            raise MeasureError(f"{path} leaves {key[3]:g} Ohm on the pin, which has no description")
        figures = printed_figures(path)
        rows.append([point_label(key[0], key[2]), condition[0], f"{figure(figures, 'vout_mean_v', path):.3f}",
                     f"{figure(figures, 'offset_mv', path):+.1f}", f"{figure(figures, 'gain_20k_db', path):+.2f}"])
    text += "\n# Missing reference, code 7, 800 to 1000 us after the supply ramp\n\n" + blocks_line(extracted_blocks(path)) + "\n"
    return text + markdown_table(["point", "iref pin", "mean vout (V)", "vout - vin (mV)", "gain at 20 kHz (dB)"], rows)


IREF_TOLERANCE = 2e-3


def ptat_table(folders, folder_corners):
    """f0 at the typical code over temperature with an iref proportional to absolute temperature."""
    code = trimmed(pick(bench_runs(folder_corners, "trim"), "tt", 27.0))["code"]
    points = []
    for folder in folders:
        for (corner, _, temperature), path in bench_runs(folder, "drift").items():
            iref = run_parameters(path).get("iref_current")
            expected = ptat_ratio(temperature) * 1e-6
            if iref is None or abs(iref / expected - 1) > IREF_TOLERANCE:
                raise MeasureError(f"{path} runs with iref {iref}, not the PTAT {expected:.5g} A")
            points.append((temperature, iref, code_corners(path)[code], path))
    points.sort()
    reference = [corner_hz for temperature, _, corner_hz, _ in points if math.isclose(temperature, 27.0)]
    if len(reference) != 1:
        raise MeasureError("the PTAT runs need exactly one at 27 C")
    rows = [[f"{temperature:g}", f"{iref * 1e6:.4f}", f"{corner_hz / 1e3:.1f}", f"{(corner_hz / reference[0] - 1) * 100:+.1f}"]
            for temperature, iref, corner_hz, _ in points]
    text = f"# f0 at code {code} with a PTAT iref\n\n" + blocks_line(extracted_blocks(points[0][3])) + "\n"
    return text + markdown_table(["temp (C)", "iref (uA)", "f0 (kHz)", "against 27 C (%)"], rows)


def tables(runs, output):
    os.makedirs(output, exist_ok=True)
    drift, _ = drift_table(os.path.join(runs, "drift_temperature"), os.path.join(runs, "drift_supply"),
                           os.path.join(runs, "trim_corners"))
    texts = {
        "common_mode.md": common_mode_table(os.path.join(runs, "common_mode")),
        "f0_drift.md": drift,
        "f0_spread.md": spread_table(os.path.join(runs, "trim_corners")),
        "offset_budget.md": budget_table(os.path.join(runs, "offset_budget"), os.path.join(runs, "cell"),
                                         os.path.join(runs, "trim_corners")),
        "offset_sigma.md": sigma_table([os.path.join(runs, "offset_groups"), os.path.join(runs, "offset_groups_schematic")]),
        "thd_amplitude.md": thd_amplitude_table([os.path.join(runs, f"thd_amplitude_{point}") for point in THD_POINTS]),
        "vref_tolerance.md": vref_tolerance_table([os.path.join(runs, f"vref_trim_{corner}") for corner in VREF_CORNERS],
                                                  [os.path.join(runs, f"vref_function_{corner}") for corner in VREF_CORNERS]),
        "psrr_switch.md": psrr_switch_table(os.path.join(runs, "psrr_switch")),
        "powerdown.md": powerdown_table(os.path.join(runs, "powerdown"), os.path.join(runs, "missing_reference")),
        "f0_ptat.md": ptat_table([os.path.join(runs, f"drift_ptat_{temperature}") for temperature in PTAT_TEMPERATURES],
                                 os.path.join(runs, "trim_corners")),
    }
    for name, text in texts.items():
        with open(os.path.join(output, name), "w") as handle:
            handle.write(text)
        print(text)


# NODE CAPACITANCE

MIM_AREA_F_PER_UM2 = 1.5e-15   # cap_cmim at typical
MIM_EDGE_F_PER_UM = 40e-18
SUFFIXES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def si_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)", text.lower())
    if not match:
        raise MeasureError(f"unparsed value {text}")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def node_capacitance(netlist_path, nodes=("n1", "n2")):
    """Drawn MIM capacitance (top plate on the node) and wiring capacitance on each node of an extracted netlist, in F."""
    if not os.path.isfile(netlist_path):
        raise MeasureError(f"missing netlist {netlist_path}")
    mim = {node: 0.0 for node in nodes}
    wiring = {node: 0.0 for node in nodes}
    with open(netlist_path) as handle:
        text = handle.read()
    for line in logical_lines(text):
        tokens = line.split()
        if not tokens:
            continue
        name = tokens[0].lower()
        if name.startswith("c") and len(tokens) >= 4:
            for node in set(tokens[1:3]) & set(nodes):
                wiring[node] += si_value(tokens[3])
        elif name.startswith("x") and instance_model([token.lower() for token in tokens]) == "cap_cmim":
            if tokens[1] in mim:
                size = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
                width, length = si_value(size["w"]) * 1e6, si_value(size["l"]) * 1e6
                mim[tokens[1]] += width * length * MIM_AREA_F_PER_UM2 + 2 * (width + length) * MIM_EDGE_F_PER_UM
    for node in nodes:
        if mim[node] == 0:
            raise MeasureError(f"no MIM capacitor on {node} in {netlist_path}")
    return mim, wiring


def capacitance_figures(netlist_path):
    mim, wiring = node_capacitance(netlist_path)
    return {
        "c1_mim_pf": mim["n1"] * 1e12, "c1_wiring_ff": wiring["n1"] * 1e15,
        "c2_mim_pf": mim["n2"] * 1e12, "c2_wiring_ff": wiring["n2"] * 1e15,
        "c2_c1_drawn": mim["n2"] / mim["n1"],
        "c2_c1_with_wiring": (mim["n2"] + wiring["n2"]) / (mim["n1"] + wiring["n1"]),
    }


# MAIN

# POWER-UP

POWERUP_FINAL_S = 200e-6
RANGE_RETURN_V = 1e-3
WELL_SETTLE_V = 10e-3


def settled_after(time, values, tolerance, final=POWERUP_FINAL_S):
    """Time after which values stay within tolerance of their mean over the last final seconds."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    settled_from = time[-1] - final
    if len(time) < 2 or settled_from <= time[0]:
        raise MeasureError("the record is shorter than its settled window")
    level = float(np.mean(values[time >= settled_from]))
    outside = np.nonzero(np.abs(values - level) > tolerance)[0]
    if len(outside) == 0:
        raise MeasureError("the record never leaves its settled band, so there is nothing to time")
    last = outside[-1]
    if time[last] >= settled_from:
        raise MeasureError("the record does not settle before its settled window")
    return float(time[last + 1])


def powerup(folder):
    """Power-up with pd low: when vout is back within 1 mV and the quiet well within 10 mV of their final values."""
    path = os.path.join(folder, "powerup")
    table = read_table(path)
    time = table["scale"]
    return {
        "range_return_us": settled_after(time, column(table, "v(vout)", path), RANGE_RETURN_V) * 1e6,
        "well_settle_us": settled_after(time, column(table, "v(xdut.xcore.well)", path), WELL_SETTLE_V) * 1e6,
    }


# MISSING REFERENCE

MISSING_TONE_HZ = 20e3
MISSING_START_S = 800e-6
MISSING_PERIODS = 4


def missing_reference(folder):
    """20 kHz gain and DC level of vout once the filter has settled with its reference missing."""
    path = os.path.join(folder, "missing_reference.txt")
    table = read_table(path)
    time = table["scale"]
    vout, vin = column(table, "v(vout)", path), column(table, "v(vin)", path)
    output = measure.harmonics(time, vout, MISSING_TONE_HZ, MISSING_START_S, MISSING_PERIODS)
    source = measure.harmonics(time, column(table, "v(vsig)", path), MISSING_TONE_HZ, MISSING_START_S, MISSING_PERIODS)
    stop = MISSING_START_S + MISSING_PERIODS / MISSING_TONE_HZ
    return {
        "gain_20k_db": 20 * math.log10(abs(output[0]) / abs(source[0])),
        "offset_mv": (measure.mean_between(time, vout, MISSING_START_S, stop)
                      - measure.mean_between(time, vin, MISSING_START_S, stop)) * 1e3,
        "vout_mean_v": measure.mean_between(time, vout, MISSING_START_S, stop),
    }


POSTS = {"common_mode": common_mode, "offset_budget": offset_budget, "powerup": powerup,
         "missing_reference": missing_reference}
USAGE = ("usage: datasheet.py {common_mode|offset_budget|powerup|missing_reference|offset_groups}, datasheet.py tables RUNS OUTPUT, "
         "datasheet.py sections BUDGET_RUN TRIM_RUN OUTPUT or datasheet.py capacitance NETLIST")


def main(arguments):
    try:
        if len(arguments) == 3 and arguments[0] == "tables":
            tables(arguments[1], arguments[2])
            return 0
        if len(arguments) == 4 and arguments[0] == "sections":
            text = section_budget_table(arguments[1], arguments[2])
            with open(arguments[3], "w") as handle:
                handle.write(text)
            print(text)
            return 0
        if len(arguments) == 2 and arguments[0] == "capacitance":
            for name, value in capacitance_figures(arguments[1]).items():
                print(f"{name} = {value:.6g}")
            return 0
        if len(arguments) != 1 or arguments[0] not in list(POSTS) + ["offset_groups"]:
            print(USAGE, file=sys.stderr)
            return 2
        if arguments[0] == "offset_groups":
            figures = offset_groups(os.environ)
        else:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                print("SIGNOFF_DIR is not set", file=sys.stderr)
                return 2
            figures = POSTS[arguments[0]](folder)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
