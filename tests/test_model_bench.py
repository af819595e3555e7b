import math
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQUENCY = np.logspace(4, math.log10(2e6), 300)


def pole_zero(gm, pole):
    s = 1j * FREQUENCY
    return gm * (1 + s / (2 * pole)) / (1 + s / pole)


# POLE-ZERO FIT

@pytest.mark.parametrize("pole", [350e3, 700e3, 1.4e6])
def test_pole_zero_fit_recovers_gm_and_pole(pole):
    gm, fitted = model.pole_zero_fit(FREQUENCY, pole_zero(8e-6, pole))
    assert gm == pytest.approx(8e-6, rel=2e-3)
    assert fitted == pytest.approx(pole, rel=5e-3)


def test_pole_zero_fit_refuses_a_leading_phase():
    with pytest.raises(MeasureError):
        model.pole_zero_fit(FREQUENCY, np.conj(pole_zero(8e-6, 700e3)))


def test_pole_zero_fit_refuses_a_negative_transconductance():
    with pytest.raises(MeasureError):
        model.pole_zero_fit(FREQUENCY, -pole_zero(8e-6, 700e3))


def test_pole_zero_fit_needs_the_target_in_the_sweep():
    with pytest.raises(MeasureError):
        model.pole_zero_fit(FREQUENCY[FREQUENCY > 300e3], pole_zero(8e-6, 700e3)[FREQUENCY > 300e3])


# NODE CAPACITANCE

def test_node_capacitance_reads_the_imaginary_part():
    admittance = 8e-6 * (1 + 1j * FREQUENCY / 1.4e6) + 2j * math.pi * FREQUENCY * 4.5e-12
    assert model.node_capacitance(FREQUENCY, admittance) == pytest.approx(4.5e-12 + 8e-6 / (2 * math.pi * 1.4e6), rel=1e-3)


def test_node_capacitance_refuses_an_inductive_node():
    with pytest.raises(MeasureError):
        model.node_capacitance(FREQUENCY, -2j * math.pi * FREQUENCY * 4.5e-12)


# COMPRESSION VOLTAGE

@pytest.mark.parametrize("vl", [0.07, 0.2])
def test_compression_voltage_recovers_a_tanh(vl):
    differential = np.linspace(-0.15, 0.15, 301)
    current = 8e-6 * vl * np.tanh(differential / vl) + 3e-10
    assert model.compression_voltage(differential, current, 8e-6) == pytest.approx(vl, rel=0.01)


def test_compression_voltage_needs_a_rising_sweep_through_zero():
    differential = np.linspace(0.01, 0.15, 50)
    with pytest.raises(MeasureError):
        model.compression_voltage(differential, 8e-6 * 0.1 * np.tanh(differential / 0.1), 8e-6)
    with pytest.raises(MeasureError):
        model.compression_voltage(differential[::-1] - 0.08, np.zeros(50), 8e-6)


# DRAWN WIRING OF ONE CELL

def test_cell_wiring_renames_the_cell_nets(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt core vdd vss vin vref vbt n2\n"
                    "X0 xg3_mirror vref xg3_tail xg3_tail sg13_hv_pmos w=7.5u l=10u\n"
                    "Cw0 n1 xg3_mirror 2e-15\n"
                    "Cw1 xg3_tail xg1_tail 1f\n"
                    "Cw2 vss xg2_mirror 5e-15\n"
                    "Cw3 xg3_tail vref 4e-15\n"
                    ".ends core\n")
    wiring = model.cell_wiring(str(path))
    assert wiring == ["Cwire0 inn xcell.mirror 2e-15", "Cwire1 xcell.tail 0 1f", "Cwire2 xcell.tail vref 4e-15"]
    assert model.wiring_farads(wiring) == pytest.approx(7e-15)


def test_cell_wiring_takes_the_tail_that_the_core_names(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt core vdd vss vin vref vbt n2\n"
                    "Cw0 tail3 vref 42f\n"
                    "Cw1 xg3_mirror tail3 1f\n"
                    "Cw2 tailq vref 40f\n"
                    ".ends core\n")
    wiring = model.cell_wiring(str(path))
    assert wiring == ["Cwire0 tail vref 42f", "Cwire1 xcell.mirror tail 1f"]


def test_cell_wiring_needs_the_netlist(tmp_path):
    with pytest.raises(MeasureError):
        model.cell_wiring(str(tmp_path / "none.spice"))


def test_wiring_value_must_parse():
    with pytest.raises(MeasureError):
        model.wiring_farads(["Cwire0 inn xcell.mirror 2zz"])


def test_cell_wiring_keeps_to_its_own_section(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt section_a vdd vss vin vref vbt n2 pd pdb\n"
                    "Cw0 n1 xg3_mirror 2e-15\n"
                    ".ends section_a\n"
                    ".subckt section_b vdd vss vin vref vbt n2 pd pdb\n"
                    "Cw0 n2 xg3_mirror 3e-15\n"
                    "Cw1 tail3 vss 7e-15\n"
                    ".ends section_b\n")
    assert model.cell_wiring(str(path), "section_a") == ["Cwire0 inn xcell.mirror 2e-15"]
    assert model.cell_wiring(str(path), "section_b") == ["Cwire0 held xcell.mirror 3e-15", "Cwire1 tail 0 7e-15"]


def test_cell_wiring_of_a_schematic_section_is_empty(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt section_a vdd vss vin vref vbt n2 pd pdb\n"
                    "XC1a n1 vss cap_cmim w=24.2u l=24.2u\n"
                    ".ends section_a\n")
    assert model.cell_wiring(str(path), "section_a") == []


def test_cell_wiring_needs_the_section_in_the_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt core vdd vss vin vref vbt n2\nCw0 n1 xg3_mirror 2e-15\n.ends core\n")
    with pytest.raises(MeasureError, match="no subcircuit section_b"):
        model.cell_wiring(str(path), "section_b")


# VARIANT FROM THE HEADER

def header(tmp_path, *lines, variant=None):
    if variant is not None:
        (tmp_path / "variant.spice").write_text(variant)
        lines = (*lines, f'.include "{tmp_path / "variant.spice"}"')
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.temp 27\n.param vdd=3.3\n" + "".join(f"{line}\n" for line in lines))
    return str(path)


@pytest.mark.parametrize("sections", [1, 2])
def test_header_sections_follows_the_included_variant(tmp_path, sections):
    path = header(tmp_path, variant=f"* VARIANT\n.param sections={sections}\n")
    assert model.header_sections(path) == sections
    assert model.VARIANTS[sections].top == ["rasbiq", "rasbiq4"][sections - 1]


def test_header_sections_reads_a_parameter_line_of_several(tmp_path):
    assert model.header_sections(header(tmp_path, ".param code=7 sections = 2")) == 2


@pytest.mark.parametrize("lines, variant, message", [
    ((), None, "sets no sections parameter"),
    ((), "* sections=2 in a comment\n", "sets no sections parameter"),
    ((".param sections=1",), ".param sections=2\n", "sets sections to"),
    ((".param sections=3",), None, "only 1 (rasbiq) or 2 (rasbiq4)"),
    ((".param sections=two",), None, "only 1 (rasbiq) or 2 (rasbiq4)"),
])
def test_header_sections_missing_or_garbled_fails(tmp_path, lines, variant, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        model.header_sections(header(tmp_path, *lines, variant=variant))


def test_header_sections_needs_the_header(tmp_path):
    with pytest.raises(MeasureError):
        model.header_sections(str(tmp_path / "none.spice"))


# DECKS OF EACH VARIANT

def test_whole_deck_of_rasbiq4_holds_both_sections():
    deck = model.whole_deck("header.spice", "cells.spice", model.VARIANTS[2])
    assert "Xdut vdd 0 vin vref iref trim0 trim1 trim2 trim3 pd vout rasbiq4\n" in deck
    assert "Xsection_wire 0 xdut.n2a section_wire\n" in deck
    assert "/cells/rasbiq4.spice" in deck and "/cells/rasbiq.spice" not in deck
    assert "v(xdut.xsection_a.n1) v(xdut.n2a) v(xdut.xsection_b.n1) v(xdut.n2)" in deck
    assert "benches/trim_search.ctl" in deck


def test_whole_deck_of_rasbiq_is_the_second_order_top():
    deck = model.whole_deck("header.spice", "cells.spice", model.VARIANTS[1])
    assert "Xdut vdd 0 vin vref iref trim0 trim1 trim2 trim3 pd vout rasbiq\n" in deck
    assert "section_wire" not in deck and "/cells/rasbiq4.spice" not in deck
    assert "wrdata whole_op_$best_code v(vout) v(vin) v(xdut.xcore.n1) v(xdut.n2)\n" in deck


def test_nodes_deck_excites_each_held_node_in_turn():
    voltages = {"xdut.xsection_a.n1": 1.64, "xdut.n2a": 1.651, "xdut.xsection_b.n1": 1.66, "xdut.n2": 1.649}
    deck = model.nodes_deck("header.spice", "cells.spice", model.VARIANTS[2], 7, voltages)
    assert "Vnode0 xdut.xsection_a.n1 0 dc 1.6400000000e+00 ac 1\n" in deck
    assert "Vnode3 xdut.n2 0 dc 1.6490000000e+00 ac 0\n" in deck
    runs = [line for line in deck.splitlines() if line.startswith("wrdata")]
    assert runs == [f"wrdata nodes_{index} i(vnode0) i(vnode1) i(vnode2) i(vnode3)" for index in range(4)]
    assert deck.index("alter vnode2 acmag=0\nalter vnode3 acmag=1") > deck.index("wrdata nodes_2")


# PICKED CODE

def write_response(path, corner):
    """A Butterworth pair whose -3 dB point lies at corner."""
    frequency = np.logspace(3, 7, 161)
    f0 = corner / (10 ** 0.3 - 1) ** 0.25
    s = 1j * frequency / f0
    response = 1 / (s * s + math.sqrt(2) * s + 1)
    rows = "".join(f"{f:.10e} {v.real:.10e} {v.imag:.10e} 1 0\n" for f, v in zip(frequency, response))
    path.write_text("frequency v(vout) v(vout) v(vsig) v(vsig)\n" + rows)


@pytest.mark.parametrize("corners, picked", [
    ({8: 212e3, 4: 188e3, 6: 196e3, 7: 203e3}, 7),
    ({8: 212e3, 4: 188e3, 6: 197e3, 7: 204e3}, 6),
])
def test_picked_code_is_the_nearest_of_the_search(tmp_path, corners, picked):
    for code, corner in corners.items():
        write_response(tmp_path / f"trim_ac_{code}", corner)
    write_response(tmp_path / f"whole_ac_{picked}", corners[picked])
    assert model.picked_code(str(tmp_path)) == picked


def test_picked_code_must_be_the_code_the_deck_reran(tmp_path):
    for code, corner in {6: 196e3, 7: 203e3}.items():
        write_response(tmp_path / f"trim_ac_{code}", corner)
    write_response(tmp_path / "whole_ac_6", 196e3)
    with pytest.raises(MeasureError, match="picks 7"):
        model.picked_code(str(tmp_path))


def test_picked_code_needs_a_search(tmp_path):
    with pytest.raises(MeasureError):
        model.picked_code(str(tmp_path))


# MODEL OUTPUT

def test_model_output_is_read():
    figures = model.read_model_output("compiling\nf3db_hz = 1.9734e+05\ngain100k_db = -0.1234\ngain150k_db = -0.4567\n")
    assert figures == {"f3db_hz": pytest.approx(197340.0), "gain100k_db": pytest.approx(-0.1234),
                       "gain150k_db": pytest.approx(-0.4567)}


@pytest.mark.parametrize("text", [
    "f3db_hz = 1.9734e+05\ngain100k_db = -0.1\n",
    "f3db_hz = 1.9734e+05\ngain100k_db = nan\ngain150k_db = -0.4\n",
    "f3db_hz = 1.9734e+05\nf3db_hz = 2e5\ngain100k_db = -0.1\ngain150k_db = -0.4\n",
    "f3db_hz = about 200k\ngain100k_db = -0.1\ngain150k_db = -0.4\n",
    "f3db_hz = 1.9734e+05\ngain100k_db = -0.1\ngain150k_db = inf\n",
    "",
])
def test_model_output_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        model.read_model_output(text)


def test_parameter_text_holds_every_value():
    text = model.parameter_text({"code": 6, "gm": 7.8e-6}, "tt, 3.3 V, 27 C")
    assert text.splitlines() == ["# generated by benches/model.py (model bench) at tt, 3.3 V, 27 C", "code = 6", "gm = 7.8e-06"]
