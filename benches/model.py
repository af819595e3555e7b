import math
import os
import re
import subprocess
import sys
from collections import namedtuple

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, corner_frequency, nearest_code, read_table, relative_gain_db, run_deck  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIT_HZ = 200e3
HOLD_V = 1.65
CELL = "xg3_"                     # the cell whose drawn wiring loads the one-cell run
CELL_PORTS = {"n1": "inn", "n2": "held", "vref": "vref", "vbt": "vbt", "vdd": "cell_vdd", "vss": "0"}
CELL_NETS = {"tail3": "tail"}     # the cell's own net that the core names, its tail, which is also its well


# VARIANTS
# Each section is its subcircuit, the suffix of its keys and figures, and its n1 and n2 in the
# whole IP; load is what the one-cell run puts on vbt in place of the sections.
Section = namedtuple("Section", "subckt suffix n1 n2")
Variant = namedtuple("Variant", "top sections wires load")

VARIANTS = {
    1: Variant("rasbiq", [Section("core", "", "xdut.xcore.n1", "xdut.n2")], [],
               ["Xcore vdd 0 vref vref vbt n2 pd pdb core"]),
    2: Variant("rasbiq4",
               [Section("section_a", "_a", "xdut.xsection_a.n1", "xdut.n2a"),
                Section("section_b", "_b", "xdut.xsection_b.n1", "xdut.n2")],
               ["Xsection_wire 0 xdut.n2a section_wire"],
               ["Xsection_a vdd 0 vref vref vbt n2a pd pdb section_a",
                "Xsection_b vdd 0 n2a vref vbt n2 pd pdb section_b"]),
}


def include_paths(text, folder):
    paths = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if match:
            paths.append(os.path.join(folder, match.group(1)))
    return paths


def header_sections(header_path):
    """The sections parameter that the header, or a file it includes, sets for the decks."""
    if not os.path.isfile(header_path):
        raise MeasureError(f"missing header {header_path}")
    text = open(header_path).read()
    texts = [text] + [open(path).read() for path in include_paths(text, os.path.dirname(header_path))
                      if os.path.isfile(path)]
    found = []
    for part in texts:
        for line in part.splitlines():
            if re.match(r"\s*\.param\b", line, re.IGNORECASE):
                found += re.findall(r"\bsections\s*=\s*(\S+)", line, re.IGNORECASE)
    if not found:
        raise MeasureError(f"{header_path} sets no sections parameter, so the top is unknown")
    if len(set(found)) != 1:
        raise MeasureError(f"{header_path} sets sections to {', '.join(found)}")
    if found[0] not in ("1", "2"):
        raise MeasureError(f"{header_path} sets sections = {found[0]}, and only 1 (rasbiq) or 2 (rasbiq4) have a top")
    return int(found[0])


# DECKS

def deck_head(title, header, netlist, variant, extra=()):
    includes = [header, netlist, os.path.join(ROOT, f"cells/{variant.top}.spice"),
                os.path.join(ROOT, "cells/wire_loads.spice"), *extra,
                os.path.join(ROOT, "benches/harness.spice")]
    return title + "\n" + "".join(f'.include "{path}"\n' for path in includes)


def device_under_test(variant):
    lines = [f"Xdut vdd 0 vin vref iref trim0 trim1 trim2 trim3 pd vout {variant.top}", *variant.wires,
             "Xwires 0 xdut.vbt xdut.vbb xdut.n2 vout wire_loads"]
    return "".join(f"{line}\n" for line in lines)


def held_nodes(variant):
    return [node for section in variant.sections for node in (section.n1, section.n2)]


CONTROL_HEAD = """.control
* A failed operating point must stop the run, not fall back to a transient one.
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
"""


def whole_deck(header, netlist, variant):
    # The trim search leaves the response of every code it tried in trim_ac_CODE and the picked
    # code in best_code, which is then run again on the bench's finer sweep.
    nodes = " ".join(f"v({node})" for node in held_nodes(variant))
    return (deck_head("Model bench, whole IP at the code the trim picks", header, netlist, variant,
                      [os.path.join(ROOT, "benches/adc.spice")])
            + "Vsig vsig 0 dc 1.65 ac 1\nRvin vsig vin 10k\n"
            + device_under_test(variant)
            + CONTROL_HEAD
            + f"* TRIM SEARCH\n.include {os.path.join(ROOT, 'benches/trim_search.ctl')}\n"
            + "* PICKED CODE\nalterparam code = $best_code\nreset\nop\n"
            + f"wrdata whole_op_$best_code v(vout) v(vin) {nodes}\n"
            + "ac dec 100 1k 10meg\nwrdata whole_ac_$best_code v(vout) v(vsig)\n"
            + ".endc\n.end\n")


def nodes_deck(header, netlist, variant, code, voltages):
    # Every n1 and n2 is held at its own operating point, so the source at one node measures
    # its total capacitance and the cell that it drives into the next.
    sources = "".join(f"Vnode{index} {node} 0 dc {voltages[node]:.10e} ac {1 if index == 0 else 0}\n"
                      for index, node in enumerate(held_nodes(variant)))
    runs = ""
    for index in range(len(held_nodes(variant))):
        if index > 0:
            runs += f"alter vnode{index - 1} acmag=0\nalter vnode{index} acmag=1\n"
        currents = " ".join(f"i(vnode{other})" for other in range(len(held_nodes(variant))))
        runs += f"ac dec 100 10k 2meg\nwrdata nodes_{index} {currents}\n"
    return (deck_head("Model bench, node capacitance with every n1 and n2 held", header, netlist, variant,
                      [os.path.join(ROOT, "benches/adc.spice")])
            + f".param code={code}\n"
            + "Vsig vsig 0 dc 1.65 ac 0\nRvin vsig vin 10k\n"
            + device_under_test(variant)
            + sources
            + CONTROL_HEAD + runs + ".endc\n.end\n")


def cell_deck(header, netlist, variant, code, wiring, name="cell"):
    # The cell is driven at inn with inp at vref, as G3 is in the loop.
    return (deck_head("Model bench, one transconductor on its drawn wiring", header, netlist, variant,
                      [os.path.join(ROOT, "cells/transconductor.spice")])
            + f".param code={code}\n"
            + "Xbias vdd 0 iref trim0 trim1 trim2 trim3 pd vbt vbb pdb bias\n"
            + "".join(f"{line}\n" for line in variant.load)
            + "Vcell vdd cell_vdd 0\n"
            + "Xcell cell_vdd 0 vref inn held vbt tail tail transconductor\n"
            + "Vinput inn vref dc 0 ac 1\n"
            + f"Vhold held 0 dc {HOLD_V} ac 0\n"
            + "".join(f"{line}\n" for line in wiring)
            + CONTROL_HEAD
            + f"op\nwrdata {name}_op i(vhold) i(vcell)\n"
            + f"ac dec 100 10k 2meg\nwrdata {name}_gm i(vhold)\n"
            + "alter vinput acmag=0\nalter vhold acmag=1\n"
            + f"ac lin 1 1 1\nwrdata {name}_go i(vhold)\n"
            + f"dc vinput -0.15 0.15 0.001\nwrdata {name}_dc i(vhold)\n"
            + ".endc\n.end\n")


def cell_wiring(netlist_path, subckt="core", prefix=CELL, own=CELL_NETS):
    """The drawn wiring capacitors on one cell's own nets inside one subcircuit, renamed onto the one-cell run."""
    if not os.path.isfile(netlist_path):
        raise MeasureError(f"missing netlist {netlist_path}")
    wiring = []
    inside = found = False
    for line in open(netlist_path):
        fields = line.split()
        if fields[:1] and fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == subckt
            found = found or inside
            continue
        if fields[:1] and fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside or len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        nets = fields[1:3]
        if not any(net.startswith(prefix) or net in own for net in nets):
            continue
        renamed = ["xcell." + net[len(prefix):] if net.startswith(prefix) else own.get(net) or CELL_PORTS.get(net, "0")
                   for net in nets]
        if renamed[0] == renamed[1]:
            continue
        wiring.append(f"Cwire{len(wiring)} {renamed[0]} {renamed[1]} {fields[3]}")
    if not found:
        raise MeasureError(f"{netlist_path} defines no subcircuit {subckt}")
    return wiring


def wiring_farads(wiring):
    total = 0.0
    for line in wiring:
        value = line.split()[3]
        match = re.fullmatch(r"([0-9.eE+-]+)([fpnu]?)", value)
        if not match:
            raise MeasureError(f"unparsed capacitor value {value}")
        total += float(match.group(1)) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[match.group(2)]
    return total


# FITS

def interpolate_complex(frequency, values, target):
    if target < frequency[0] or target > frequency[-1]:
        raise MeasureError(f"{target:g} Hz is outside the sweep")
    x = np.log(frequency)
    return complex(np.interp(math.log(target), x, np.real(values)), np.interp(math.log(target), x, np.imag(values)))


def pole_zero_fit(frequency, transconductance, target=FIT_HZ):
    """gm and pole of gm (1 + s/2p)/(1 + s/p) that give the cell's complex transconductance at target."""
    value = interpolate_complex(frequency, transconductance, target)
    phase = math.atan2(value.imag, value.real)
    # The pair's excess phase is at most atan(1/sqrt(8)), 19.5 degrees, at x = sqrt(2).
    if not -math.atan(1 / math.sqrt(8)) < phase < 0 or value.real <= 0:
        raise MeasureError(f"transconductance {value:.4g} at {target:g} Hz has no lagging pole-zero fit")
    low, high = 0.0, math.sqrt(2)
    for _ in range(200):
        middle = (low + high) / 2
        if math.atan(middle / 2) - math.atan(middle) > phase:
            low = middle
        else:
            high = middle
    x = (low + high) / 2
    gm = abs(value) / abs((1 + 0.5j * x) / (1 + 1j * x))
    return gm, target / x


def node_capacitance(frequency, admittance, target=FIT_HZ):
    value = interpolate_complex(frequency, admittance, target)
    capacitance = value.imag / (2 * math.pi * target)
    if capacitance <= 0:
        raise MeasureError(f"node admittance {value:.4g} at {target:g} Hz is not capacitive")
    return capacitance


def compression_voltage(differential, current, gm):
    """vl of gm vl tanh(v/vl) that fits a cell's large-signal current best, by least squares."""
    differential = np.asarray(differential, float)
    current = np.asarray(current, float)
    if len(differential) < 5 or gm <= 0:
        raise MeasureError("a compression fit needs a sweep and a positive gm")
    if not differential[0] < 0 < differential[-1] or np.any(np.diff(differential) <= 0):
        raise MeasureError("the sweep must rise through zero input")
    centred = current - np.interp(0.0, differential, current)
    candidates = np.logspace(-3, 0, 3000)
    errors = [np.sum((gm * vl * np.tanh(differential / vl) - centred) ** 2) for vl in candidates]
    best = int(np.argmin(errors))
    if best in (0, len(candidates) - 1):
        raise MeasureError("the compression voltage is outside 1 mV to 1 V")
    return float(candidates[best])


# MODEL

def parameter_text(values, corner):
    lines = [f"# generated by benches/model.py (model bench) at {corner}"]
    lines += [f"{name} = {value:.10g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def read_model_output(text):
    figures = {}
    for name in ("f3db_hz", "gain100k_db", "gain150k_db"):
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"the model printed {len(found)} lines of {name}")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"the model printed {name} = {found[0]}") from None
        if not math.isfinite(figures[name]):
            raise MeasureError(f"the model printed {name} = {found[0]}")
    return figures


def run_model(parameters):
    result = subprocess.run(["make", "-s", "--no-print-directory", "model-response", f"PARAMETERS={parameters}"],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"the model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return read_model_output(result.stdout)


# BENCH

def first(path, name):
    return complex(column(read_table(path), name, path)[0])


def transfer(path):
    table = read_table(path)
    return table["scale"], column(table, "v(vout)", path) / column(table, "v(vsig)", path)


def picked_code(folder):
    """The code nearest 200 kHz among those the search tried, which the deck must have run again."""
    corners = {}
    for name in os.listdir(folder):
        match = re.fullmatch(r"trim_ac_(\d+)", name)
        if match:
            corners[int(match.group(1))] = corner_frequency(*transfer(os.path.join(folder, name)))
    code = nearest_code(corners)
    rerun = sorted(int(name.split("_")[-1]) for name in os.listdir(folder) if re.fullmatch(r"whole_ac_\d+", name))
    if rerun != [code]:
        raise MeasureError(f"the search tried codes {sorted(corners)} and picks {code}, but the deck reran {rerun}")
    return code


def cell_parameters(folder, name):
    """gm, its mirror pole, go, vk and vl of the one-cell run named name."""
    path = os.path.join(folder, f"{name}_gm")
    table = read_table(path)
    gm, pole = pole_zero_fit(table["scale"], -column(table, "i(vhold)", path))
    gm_dc = -first(path, "i(vhold)").real
    go = -first(os.path.join(folder, f"{name}_go"), "i(vhold)").real
    residual = first(os.path.join(folder, f"{name}_op"), "i(vhold)").real
    if go <= 0 or gm_dc <= 0:
        raise MeasureError(f"gm {gm_dc:g} S and go {go:g} S must be positive")
    vk = HOLD_V + residual / go
    path = os.path.join(folder, f"{name}_dc")
    table = read_table(path)
    # Drive at inn, so the differential input is minus the swept source.
    vl = compression_voltage(-table["scale"][::-1], column(table, "i(vhold)", path)[::-1].real, gm_dc)
    return {"gm": gm, "gm_dc": gm_dc, "pole": pole, "go": go, "vk": vk, "vl": vl}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    corner = f"{os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C"
    variant = VARIANTS[header_sections(header)]

    # WHOLE IP AT THE PICKED CODE
    run_deck(folder, "whole", whole_deck(header, netlist, variant))
    code = picked_code(folder)
    frequency, response = transfer(os.path.join(folder, f"whole_ac_{code}"))
    transistor_f3db = corner_frequency(frequency, response)
    operating = os.path.join(folder, f"whole_op_{code}")
    voltages = {node: first(operating, f"v({node})").real for node in held_nodes(variant)}
    vos_buffer = first(operating, "v(vout)").real - voltages[variant.sections[-1].n2]

    # LOADED NODES
    run_deck(folder, "nodes", nodes_deck(header, netlist, variant, code, voltages))
    capacitances = []
    for index in range(len(variant.sections)):
        # With n2 held, n1 sees its capacitance and GQ, and G3 drives the held n2; GQ equals G3.
        path = os.path.join(folder, f"nodes_{2 * index}")
        table = read_table(path)
        g3 = -column(table, f"i(vnode{2 * index + 1})", path)
        c1 = node_capacitance(table["scale"], -column(table, f"i(vnode{2 * index})", path) - g3)
        path = os.path.join(folder, f"nodes_{2 * index + 1}")
        table = read_table(path)
        c2 = node_capacitance(table["scale"], -column(table, f"i(vnode{2 * index + 1})", path))
        capacitances.append((c1, c2))

    # ONE CELL OF EACH SECTION
    # A section whose G3 has the same drawn wiring as one already run takes its parameters.
    cells, wirings, runs = [], [], {}
    for section in variant.sections:
        wiring = cell_wiring(netlist, section.subckt)
        key = tuple(wiring)
        if key not in runs:
            name = f"cell{section.suffix}"
            run_deck(folder, name, cell_deck(header, netlist, variant, code, wiring, name))
            runs[key] = cell_parameters(folder, name)
        cells.append(runs[key])
        wirings.append(wiring)

    # MODEL
    values = {"code": code, "vdd": float(os.environ.get("SIGNOFF_VDD", "nan")), "iref": 1e-6}
    for section, cell, (c1, c2) in zip(variant.sections, cells, capacitances):
        tail = section.suffix
        values.update({f"gm{tail}": cell["gm"], f"vl{tail}": cell["vl"], f"go{tail}": cell["go"], f"vk{tail}": cell["vk"],
                       f"pole_hz{tail}": cell["pole"], f"c1{tail}": c1, f"c2{tail}": c2,
                       f"vos_g1{tail}": 0.0, f"vos_g2{tail}": 0.0, f"vos_gq{tail}": 0.0, f"vos_g3{tail}": 0.0})
    values["vos_buffer"] = vos_buffer
    parameters = os.path.join(folder, "parameters.txt")
    with open(parameters, "w") as handle:
        handle.write(parameter_text(values, corner))
    model = run_model(parameters)

    figures = {
        "f3db_err_pct": (model["f3db_hz"] / transistor_f3db - 1) * 100,
        "gain100k_db": model["gain100k_db"],
        "gain150k_db": model["gain150k_db"],
        "f3db_khz": model["f3db_hz"] / 1e3,
        "transistor_f3db_khz": transistor_f3db / 1e3,
        "transistor_gain100k_db": relative_gain_db(frequency, response, 100e3),
        "transistor_gain150k_db": relative_gain_db(frequency, response, 150e3),
        "code": code,
    }
    for section, cell, (c1, c2), wiring in zip(variant.sections, cells, capacitances, wirings):
        tail = section.suffix
        figures.update({
            f"gm{tail}_us": cell["gm"] * 1e6,
            f"gm_dc{tail}_us": cell["gm_dc"] * 1e6,
            f"pole{tail}_khz": cell["pole"] / 1e3,
            f"go{tail}_ns": cell["go"] * 1e9,
            f"vk_error{tail}_mv": (cell["vk"] - HOLD_V) * 1e3,
            f"vl{tail}_mv": cell["vl"] * 1e3,
            f"c1{tail}_pf": c1 * 1e12,
            f"c2{tail}_pf": c2 * 1e12,
            f"cell_wiring{tail}_ff": wiring_farads(wiring) * 1e15,
        })
    figures["vos_buffer_mv"] = vos_buffer * 1e3
    return figures


if __name__ == "__main__":
    try:
        figures = main()
    except MeasureError as error:
        print(f"model bench error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
