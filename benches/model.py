import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, corner_frequency, nearest_code, read_table, relative_gain_db, run_deck  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIT_HZ = 200e3
HOLD_V = 1.65
CELL = "xg3_"                     # the cell whose drawn wiring loads the one-cell run
CELL_PORTS = {"n1": "inn", "n2": "held", "vref": "vref", "vbt": "vbt", "vdd": "cell_vdd", "vss": "0"}
CELL_NETS = {"tail3": "tail"}     # the cell's own net that the core names, its tail, which is also its well


# DECKS

def deck_head(title, header, netlist, extra=()):
    includes = [header, netlist, os.path.join(ROOT, "cells/rasbiq.spice"),
                os.path.join(ROOT, "cells/wire_loads.spice"), *extra,
                os.path.join(ROOT, "benches/harness.spice")]
    return title + "\n" + "".join(f'.include "{path}"\n' for path in includes)


CONTROL_HEAD = """.control
* A failed operating point must stop the run, not fall back to a transient one.
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
"""


def whole_deck(header, netlist):
    loop = "".join(f"""alterparam code = {code}
reset
op
wrdata whole_op_{code} v(vout) v(vin) v(xdut.n2) v(xdut.xcore.n1)
ac dec 100 1k 10meg
wrdata whole_ac_{code} v(vout) v(vsig)
destroy all
""" for code in range(16))
    return (deck_head("Model bench, whole IP at every code", header, netlist, [os.path.join(ROOT, "benches/adc.spice")])
            + "Vsig vsig 0 dc 1.65 ac 1\nRvin vsig vin 10k\n"
            + "Xdut vdd 0 vin vref iref trim0 trim1 trim2 trim3 pd vout rasbiq\n"
            + "Xwires 0 xdut.vbt xdut.vbb xdut.n2 vout wire_loads\n"
            + CONTROL_HEAD + loop + ".endc\n.end\n")


def nodes_deck(header, netlist, code, v1, v2):
    # n1 and n2 are held at their own operating points, so the source at one node
    # measures its total capacitance and the cell that it drives into the other.
    return (deck_head("Model bench, node capacitance with n1 and n2 held", header, netlist, [os.path.join(ROOT, "benches/adc.spice")])
            + f".param code={code}\n"
            + "Vsig vsig 0 dc 1.65 ac 0\nRvin vsig vin 10k\n"
            + "Xdut vdd 0 vin vref iref trim0 trim1 trim2 trim3 pd vout rasbiq\n"
            + "Xwires 0 xdut.vbt xdut.vbb xdut.n2 vout wire_loads\n"
            + f"Vnode1 xdut.xcore.n1 0 dc {v1:.10e} ac 1\n"
            + f"Vnode2 xdut.n2 0 dc {v2:.10e} ac 0\n"
            + CONTROL_HEAD
            + "ac dec 100 10k 2meg\nwrdata nodes_n1 i(vnode1) i(vnode2)\n"
            + "alter vnode1 acmag=0\nalter vnode2 acmag=1\n"
            + "ac dec 100 10k 2meg\nwrdata nodes_n2 i(vnode1) i(vnode2)\n"
            + ".endc\n.end\n")


def cell_deck(header, netlist, code, wiring):
    # The cell is driven at inn with inp at vref, as G3 is in the loop.
    return (deck_head("Model bench, one transconductor on its drawn wiring", header, netlist,
                      [os.path.join(ROOT, "cells/transconductor.spice")])
            + f".param code={code}\n"
            + "Xbias vdd 0 iref trim0 trim1 trim2 trim3 pd vbt vbb pdb bias\n"
            + "Xcore vdd 0 vref vref vbt n2 pd pdb core\n"
            + "Vcell vdd cell_vdd 0\n"
            + "Xcell cell_vdd 0 vref inn held vbt tail tail transconductor\n"
            + "Vinput inn vref dc 0 ac 1\n"
            + f"Vhold held 0 dc {HOLD_V} ac 0\n"
            + "".join(f"{line}\n" for line in wiring)
            + CONTROL_HEAD
            + "op\nwrdata cell_op i(vhold) i(vcell)\n"
            + "ac dec 100 10k 2meg\nwrdata cell_gm i(vhold)\n"
            + "alter vinput acmag=0\nalter vhold acmag=1\n"
            + "ac lin 1 1 1\nwrdata cell_go i(vhold)\n"
            + "dc vinput -0.15 0.15 0.001\nwrdata cell_dc i(vhold)\n"
            + ".endc\n.end\n")


def cell_wiring(netlist_path, prefix=CELL, own=CELL_NETS):
    """The drawn wiring capacitors on one cell's own nets, renamed onto the one-cell run."""
    if not os.path.isfile(netlist_path):
        raise MeasureError(f"missing netlist {netlist_path}")
    wiring = []
    for line in open(netlist_path):
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        nets = fields[1:3]
        if not any(net.startswith(prefix) or net in own for net in nets):
            continue
        renamed = ["xcell." + net[len(prefix):] if net.startswith(prefix) else own.get(net) or CELL_PORTS.get(net, "0")
                   for net in nets]
        if renamed[0] == renamed[1]:
            continue
        wiring.append(f"Cwire{len(wiring)} {renamed[0]} {renamed[1]} {fields[3]}")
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
    for name in ("f3db_hz", "gain100k_db"):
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


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    corner = f"{os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C"

    # WHOLE IP AT EVERY CODE
    run_deck(folder, "whole", whole_deck(header, netlist))
    corners, operating = {}, {}
    for code in range(16):
        path = os.path.join(folder, f"whole_ac_{code}")
        table = read_table(path)
        corners[code] = corner_frequency(table["scale"], column(table, "v(vout)", path) / column(table, "v(vsig)", path))
        operating[code] = os.path.join(folder, f"whole_op_{code}")
    code = nearest_code(corners)
    path = os.path.join(folder, f"whole_ac_{code}")
    table = read_table(path)
    whole_gain100k = relative_gain_db(table["scale"], column(table, "v(vout)", path) / column(table, "v(vsig)", path), 100e3)
    v1 = first(operating[code], "v(xdut.xcore.n1)").real
    v2 = first(operating[code], "v(xdut.n2)").real
    vos_buffer = first(operating[code], "v(vout)").real - v2

    # LOADED NODES
    run_deck(folder, "nodes", nodes_deck(header, netlist, code, v1, v2))
    path = os.path.join(folder, "nodes_n1")
    table = read_table(path)
    frequency = table["scale"]
    # With n2 held, n1 sees its capacitance and GQ, and G3 drives the held n2; GQ equals G3.
    g3 = -column(table, "i(vnode2)", path)
    c1 = node_capacitance(frequency, -column(table, "i(vnode1)", path) - g3)
    path = os.path.join(folder, "nodes_n2")
    table = read_table(path)
    c2 = node_capacitance(table["scale"], -column(table, "i(vnode2)", path))

    # ONE CELL
    wiring = cell_wiring(netlist)
    run_deck(folder, "cell", cell_deck(header, netlist, code, wiring))
    path = os.path.join(folder, "cell_gm")
    table = read_table(path)
    gm, pole = pole_zero_fit(table["scale"], -column(table, "i(vhold)", path))
    gm_dc = -first(path, "i(vhold)").real
    go = -first(os.path.join(folder, "cell_go"), "i(vhold)").real
    residual = first(os.path.join(folder, "cell_op"), "i(vhold)").real
    if go <= 0 or gm_dc <= 0:
        raise MeasureError(f"gm {gm_dc:g} S and go {go:g} S must be positive")
    vk = HOLD_V + residual / go
    path = os.path.join(folder, "cell_dc")
    table = read_table(path)
    # Drive at inn, so the differential input is minus the swept source.
    vl = compression_voltage(-table["scale"][::-1], column(table, "i(vhold)", path)[::-1].real, gm_dc)

    # MODEL
    values = {"code": code, "vdd": float(os.environ.get("SIGNOFF_VDD", "nan")), "iref": 1e-6,
              "gm": gm, "vl": vl, "go": go, "vk": vk, "pole_hz": pole, "c1": c1, "c2": c2,
              "vos_g1": 0.0, "vos_g2": 0.0, "vos_gq": 0.0, "vos_g3": 0.0, "vos_buffer": vos_buffer}
    parameters = os.path.join(folder, "parameters.txt")
    with open(parameters, "w") as handle:
        handle.write(parameter_text(values, corner))
    model = run_model(parameters)

    return {
        "f3db_err_pct": (model["f3db_hz"] / corners[code] - 1) * 100,
        "gain100k_db": model["gain100k_db"],
        "f3db_khz": model["f3db_hz"] / 1e3,
        "transistor_f3db_khz": corners[code] / 1e3,
        "transistor_gain100k_db": whole_gain100k,
        "code": code,
        "gm_us": gm * 1e6,
        "gm_dc_us": gm_dc * 1e6,
        "pole_khz": pole / 1e3,
        "go_ns": go * 1e9,
        "vk_error_mv": (vk - HOLD_V) * 1e3,
        "vl_mv": vl * 1e3,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        "cell_wiring_ff": wiring_farads(wiring) * 1e15,
        "vos_buffer_mv": vos_buffer * 1e3,
    }


if __name__ == "__main__":
    try:
        figures = main()
    except MeasureError as error:
        print(f"model bench error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
