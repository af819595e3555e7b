import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import datasheet  # noqa: E402
from datasheet import MeasureError  # noqa: E402

CASES = os.path.join(HERE, "cases")
FREQUENCY = np.logspace(3, 7, 161)


# HELPERS

def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def write_point(path, names, values):
    write_table(path, ["vsupply"] + list(names), [[3.3] + list(values)])


def butterworth(frequency, corner):
    s = 1j * frequency / corner
    return 1.0 / (s * s + math.sqrt(2) * s + 1.0)


def run_folder(tmp_path, name, first_line, parameters=()):
    folder = tmp_path / name
    folder.mkdir(parents=True)
    header = "".join(f".param {key}={value}\n" for key, value in parameters)
    (folder / "run.sp").write_text(first_line + "\n.temp 27\n.param vdd=3.3\n" + header + ".include cells.spice\n.end\n")
    return str(folder)


# SLOW 85 C AT CODE 15, ROUNDED
CELL = {"supply": 3.0, "reference": 1.65, "held": 1.65, "tail": 2.43, "diode": 2.10, "sink": 0.58,
        "diode_pair_vgs": 0.78, "diode_pair_vdss": 0.175, "output_pair_vgs": 0.78, "output_pair_vdss": 0.175,
        "tail_vdss": 0.24, "sink_vdss": 0.59, "iref_pin": 0.92}


# RUN FOLDERS

def test_point_of_a_corner_run(tmp_path):
    folder = run_folder(tmp_path, "slow_temp_85.0", "* run at ss, 3 V, 85 C, res wcs, cap wcs, hbt wcs")
    assert datasheet.run_point(folder) == ("slow", 3.0, 85.0)


def test_point_of_a_supply_sweep(tmp_path):
    folder = run_folder(tmp_path, "tt_temp_-40.0_vdd_3.6", "* run at tt, 3.6 V, -40 C")
    assert datasheet.run_point(folder) == ("tt", 3.6, -40.0)


def test_point_needs_a_readable_deck(tmp_path):
    folder = run_folder(tmp_path, "tt", "Trim search of Rasbiq")
    with pytest.raises(MeasureError):
        datasheet.run_point(folder)
    with pytest.raises(MeasureError):
        datasheet.run_point(str(tmp_path / "missing"))


def test_pick_needs_exactly_one_run():
    runs = {("tt", 3.3, 27.0): "a", ("tt", 3.3, 85.0): "b", ("slow", 3.0, 85.0): "c"}
    assert datasheet.pick(runs, "tt", 85.0) == "b"
    with pytest.raises(MeasureError):
        datasheet.pick(runs, "tt")
    with pytest.raises(MeasureError):
        datasheet.pick(runs, "fast", 85.0)


def test_point_of_a_parameter_sweep(tmp_path):
    folder = run_folder(tmp_path, "tt_iref_current_0.0_iref_resistance_1e+15", "* run at tt, 3.3 V, 27 C",
                        [("iref_current", "0.0"), ("iref_resistance", "1e+15")])
    assert datasheet.run_point(folder) == ("tt", 3.3, 27.0)
    assert datasheet.run_parameters(folder) == {"vdd": 3.3, "iref_current": 0.0, "iref_resistance": 1e15}


def test_a_corner_name_with_underscores_is_kept(tmp_path):
    folder = run_folder(tmp_path, "slow_fast_passives_temp_85.0", "* run at ss, 3 V, 85 C")
    assert datasheet.run_point(folder) == ("slow_fast_passives", 3.0, 85.0)


def test_parameters_need_the_header_end(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "run.sp").write_text("* run at tt, 3.3 V, 27 C\n.param code=7\n.end\n")
    with pytest.raises(MeasureError):
        datasheet.run_parameters(str(folder))


def test_parameters_refuse_a_garbled_value(tmp_path):
    folder = run_folder(tmp_path, "tt_code_7", "* run at tt, 3.3 V, 27 C", [("code", "seven")])
    with pytest.raises(MeasureError):
        datasheet.run_parameters(folder)


def test_sweep_runs_by_parameter(tmp_path):
    for level in ("1.6", "1.7"):
        run_folder(tmp_path / "spec" / "trim", f"tt_vref_level_{level}", "* run at tt, 3.3 V, 27 C", [("vref_level", level)])
    runs = datasheet.sweep_runs(str(tmp_path), "trim", "vref_level")
    assert sorted(runs) == [("tt", 3.3, 27.0, 1.6), ("tt", 3.3, 27.0, 1.7)]
    with pytest.raises(MeasureError):
        datasheet.sweep_runs(str(tmp_path), "trim", "amplitude")


def test_printed_figures(tmp_path):
    (tmp_path / "post.log").write_text("thd_dbc = -61.2\ngain_db = -0.0312\n\n")
    figures = datasheet.printed_figures(str(tmp_path))
    assert figures == {"thd_dbc": -61.2, "gain_db": -0.0312}
    assert datasheet.figure(figures, "thd_dbc", "run") == -61.2
    with pytest.raises(MeasureError):
        datasheet.figure(figures, "power_uw", "run")


@pytest.mark.parametrize("text", ["", "thd_dbc = nan-ish\n", "measure error: no table\n"])
def test_printed_figures_refuse_a_bad_log(tmp_path, text):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(MeasureError):
        datasheet.printed_figures(str(tmp_path))


def test_printed_figures_need_the_log(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.printed_figures(str(tmp_path))


def test_bench_runs_need_runs(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.bench_runs(str(tmp_path), "trim")


# COMMON MODE

def test_ranges_of_a_hot_slow_cell():
    ranges = datasheet.transconductor_ranges(CELL)
    assert ranges["n2_input"] == pytest.approx((1.495, 1.98))
    assert ranges["vin"] == pytest.approx((1.045, 1.98))
    assert ranges["n1_input"] == pytest.approx((1.045, 1.98))
    assert ranges["output"] == pytest.approx((1.17, 2.255))


def test_ranges_take_magnitudes_of_pmos_voltages():
    negative = dict(CELL, diode_pair_vgs=-0.78, output_pair_vgs=-0.78, diode_pair_vdss=-0.175, tail_vdss=-0.24)
    expected = datasheet.transconductor_ranges(CELL)
    for node, node_range in datasheet.transconductor_ranges(negative).items():
        assert node_range == pytest.approx(expected[node])


@pytest.mark.parametrize("diode, floor", [(2.10, 1.495), (1.30, 1.045)])
def test_vref_takes_the_higher_floor_of_both_sides(diode, floor):
    ranges = datasheet.transconductor_ranges(dict(CELL, diode=diode))
    assert ranges["vref"][0] == pytest.approx(floor)


def test_vref_takes_the_lower_ceiling_of_both_sides():
    ranges = datasheet.transconductor_ranges(dict(CELL, output_pair_vgs=0.80))
    assert ranges["vref"][1] == pytest.approx(1.96)
    ranges = datasheet.transconductor_ranges(dict(CELL, diode_pair_vgs=0.80))
    assert ranges["vref"][1] == pytest.approx(1.96)


BUFFER = {"supply": 3.0, "buffer_diode": 0.93, "buffer_first": 0.93, "feedback_pair_vgs": 0.75,
          "feedback_pair_vdss": 0.16, "input_pair_vgs": 0.75, "input_pair_vdss": 0.16, "buffer_tail_vdss": 0.19}


@pytest.mark.parametrize("first, diode", [(0.93, 1.03), (1.03, 0.93)])
def test_buffer_range_takes_the_worse_side(first, diode):
    values = dict(BUFFER, buffer_first=first, buffer_diode=diode)
    assert datasheet.buffer_range(values) == pytest.approx((0.44, 2.06))


def test_signal_margin_on_either_side():
    assert datasheet.signal_margin((1.49, 1.98)) == pytest.approx(0.13)
    assert datasheet.signal_margin((1.00, 1.75)) == pytest.approx(0.07)
    assert datasheet.signal_margin((1.70, 2.00)) == pytest.approx(-0.08)


def test_tightest_node_in_both_orders():
    assert datasheet.tightest({"a": (1.0, 2.0), "b": (1.5, 2.0)}) == ("b", pytest.approx(0.12))
    assert datasheet.tightest({"b": (1.5, 2.0), "a": (1.0, 2.0)}) == ("b", pytest.approx(0.12))


def test_common_mode_point_from_files(tmp_path):
    write_point(tmp_path / "common_mode_cell_15", CELL, CELL.values())
    write_point(tmp_path / "common_mode_buffer_15", BUFFER, BUFFER.values())
    cell, ranges = datasheet.common_mode_point(str(tmp_path), 15)
    assert cell["diode"] == pytest.approx(2.10)
    assert ranges["buffer"] == pytest.approx((0.34, 2.06))


def test_common_mode_point_needs_every_column(tmp_path):
    names = [name for name in CELL if name != "sink_vdss"]
    write_point(tmp_path / "common_mode_cell_0", names, [CELL[name] for name in names])
    write_point(tmp_path / "common_mode_buffer_0", BUFFER, BUFFER.values())
    with pytest.raises(MeasureError):
        datasheet.common_mode_point(str(tmp_path), 0)


def test_common_mode_point_needs_its_files(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.common_mode_point(str(tmp_path), 0)


# TRIM

def write_trim_ac(folder, exponent=0.7, corner=150e3):
    corners = {}
    for code in datasheet.CODES:
        corners[code] = corner * ((8 + code) / 8) ** exponent
        response = butterworth(FREQUENCY, corners[code])
        source = np.ones(len(FREQUENCY), complex)
        write_table(os.path.join(folder, f"trim_ac_{code}"), ["frequency", "v(vout)", "v(vout)", "v(vsig)", "v(vsig)"],
                    np.column_stack([FREQUENCY, response.real, response.imag, source.real, source.imag]))
    return corners


def test_corners_and_exponent_of_a_trim_run(tmp_path):
    expected = write_trim_ac(str(tmp_path))
    corners = datasheet.code_corners(str(tmp_path))
    assert corners[0] == pytest.approx(150e3, rel=0.005)
    assert corners[15] == pytest.approx(expected[15], rel=0.005)
    assert datasheet.trim_exponent(corners) == pytest.approx(0.7, abs=0.01)


def test_trimmed_refuses_an_untrusted_run(tmp_path):
    write_trim_ac(str(tmp_path))
    for code in datasheet.CODES:
        vout = 1.72 if code == 3 else 1.65
        write_table(tmp_path / f"trim_op_{code}", ["vsupply", "v(vout)", "v(vin)"], [[3.3, vout, 1.65]])
    with pytest.raises(MeasureError):
        datasheet.trimmed(str(tmp_path))


def test_trimmed_picks_the_nearest_code(tmp_path):
    write_trim_ac(str(tmp_path))
    for code in datasheet.CODES:
        write_table(tmp_path / f"trim_op_{code}", ["vsupply", "v(vout)", "v(vin)"], [[3.3, 1.6501, 1.65]])
    # 150 kHz at code 0 going as (8 + code)^0.7 gives 199.2 kHz at code 4 and 210.7 kHz at code 5
    assert datasheet.trimmed(str(tmp_path))["code"] == 4


def test_corners_need_every_code(tmp_path):
    write_trim_ac(str(tmp_path))
    os.remove(tmp_path / "trim_ac_9")
    with pytest.raises(MeasureError):
        datasheet.code_corners(str(tmp_path))


def test_reference_ratio_in_both_directions():
    # f0 10% low at exponent 0.7 needs iref up by (1/0.9)^(1/0.7)
    assert datasheet.reference_ratio(180e3, 200e3, 0.7) == pytest.approx(1.1624, abs=1e-4)
    assert datasheet.reference_ratio(220e3, 200e3, 0.7) == pytest.approx(0.8727, abs=1e-4)
    with pytest.raises(MeasureError):
        datasheet.reference_ratio(180e3, 200e3, 0.0)


def test_ptat_ratio():
    assert datasheet.ptat_ratio(85.0) == pytest.approx(358.15 / 300.15)
    assert datasheet.ptat_ratio(-40.0) == pytest.approx(233.15 / 300.15)


def test_ptat_error_in_both_directions():
    # at 85 C a PTAT iref gives 1.193 where 1.218 is needed, so f0 is (1.193/1.218)^0.703 of its target
    assert datasheet.ptat_error_pct(1.218, 85.0, 0.703) == pytest.approx(-1.45, abs=0.02)
    assert datasheet.ptat_error_pct(0.766, -40.0, 0.662) == pytest.approx(0.93, abs=0.02)
    with pytest.raises(MeasureError):
        datasheet.ptat_error_pct(0.0, 85.0, 0.7)


def test_spread_in_both_orders():
    assert datasheet.spread([150e3, 270e3, 200e3]) == pytest.approx((150e3, 270e3, 1.8))
    assert datasheet.spread([270e3, 200e3, 150e3]) == pytest.approx((150e3, 270e3, 1.8))
    with pytest.raises(MeasureError):
        datasheet.spread([])


def test_worst_error_keeps_its_sign():
    assert datasheet.worst_error_pct([196e3, 204.5e3]) == pytest.approx(2.25)
    assert datasheet.worst_error_pct([204.5e3, 195e3]) == pytest.approx(-2.5)


# OFFSET BUDGET

def budget_op(errors, n2=1.65, vout=1.65):
    op = {"v(vout)": vout, "v(vin)": 1.65, "v(xdut.n2)": n2, "v(xdut.xcore.n1)": 1.65}
    for cell, error in zip(datasheet.CELLS, errors):
        op[f"v(xdut.xcore.x{cell}_mirror)"] = 1.65 + error
    return op


def test_equal_cells_leave_two_residuals():
    shares = datasheet.offset_sources(budget_op([0.4] * 4), 1000.0)
    assert shares["g1"] == pytest.approx(-0.4e-3)
    assert shares["g3"] + shares["gq"] == pytest.approx(0.0)
    assert sum(shares[cell] for cell in datasheet.CELLS) == pytest.approx(-0.8e-3)


def test_each_cell_keeps_its_own_residual():
    shares = datasheet.offset_sources(budget_op([0.1, 0.2, 0.3, 0.4], n2=1.6495, vout=1.6497), 500.0)
    assert [shares[cell] for cell in datasheet.CELLS] == pytest.approx([-0.2e-3, -0.4e-3, -0.6e-3, 0.8e-3])
    assert shares["buffer"] == pytest.approx(0.2e-3)


def test_offset_sources_need_a_gain():
    with pytest.raises(MeasureError):
        datasheet.offset_sources(budget_op([0.1] * 4), 0.0)


def section_row(vin=1.65, n2a=1.65, n2=1.65, vout=1.65):
    values = {"v(vout)": vout, "v(vin)": vin, "v(xdut.n2)": n2, "v(xdut.n2a)": n2a}
    for name in datasheet.SECTION_COLUMNS[4:]:
        values[name] = 1.65
    return values


def test_section_shares_add_up_to_the_offset():
    shares = datasheet.section_shares(section_row(n2a=1.6504, n2=1.6497, vout=1.6499))
    assert shares["section_a"] == pytest.approx(0.4e-3)
    assert shares["section_b"] == pytest.approx(-0.7e-3)
    assert shares["buffer"] == pytest.approx(0.2e-3)
    assert sum(shares.values()) == pytest.approx(-0.1e-3)


def test_offset_budget_of_two_sections(tmp_path):
    for code, n2a in ((0, 1.6502), (15, 1.6490)):
        values = section_row(n2a=n2a, n2=1.65, vout=1.65)
        write_point(tmp_path / f"offset_budget_sections_{code}", datasheet.SECTION_COLUMNS,
                    [values[name] for name in datasheet.SECTION_COLUMNS])
    figures = datasheet.offset_budget(str(tmp_path))
    assert figures["section_a_code0_mv"] == pytest.approx(0.2)
    assert figures["section_b_code15_mv"] == pytest.approx(1.0)
    assert figures["offset_code15_mv"] == pytest.approx(0.0, abs=1e-9)


def test_offset_budget_of_two_sections_with_a_code_missing_fails(tmp_path):
    values = section_row()
    write_point(tmp_path / "offset_budget_sections_0", datasheet.SECTION_COLUMNS,
                [values[name] for name in datasheet.SECTION_COLUMNS])
    with pytest.raises(MeasureError):
        datasheet.offset_budget(str(tmp_path))


def write_cell_runs(folder, code, gm, go_current):
    write_table(os.path.join(folder, f"cell_gm_{code}"), ["frequency", "i(vhold)", "i(vhold)"], [[1.0, gm, 0.0]])
    write_table(os.path.join(folder, f"cell_go_{code}"), ["frequency", "i(vhold)", "i(vhold)"], [[1.0, go_current, 0.0]])


def test_cell_gain_from_the_cell_bench(tmp_path):
    write_cell_runs(str(tmp_path), 6, 8e-6, -4e-9)
    assert datasheet.cell_gain(str(tmp_path), 6) == pytest.approx(2000.0)


def test_cell_gain_refuses_a_wrong_sign(tmp_path):
    write_cell_runs(str(tmp_path), 6, 8e-6, 4e-9)
    with pytest.raises(MeasureError):
        datasheet.cell_gain(str(tmp_path), 6)


# MISMATCH GROUPS

def netlist():
    with open(os.path.join(CASES, "datasheet_netlist.spice")) as handle:
        return handle.read()


def switched(text):
    """Instance names that carry mm_ok=0, by block."""
    names, block = set(), None
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0] == ".subckt":
            block = tokens[1]
        elif tokens and "mm_ok=0" in tokens:
            names.add(f"{block}.{tokens[0]}")
    return names


def test_groups_of_every_device():
    _, counts = datasheet.switch_off_mismatch(netlist(), "all")
    assert counts == {"bias": 2, "pairs": 4, "tails": 2, "mirrors": 4, "buffer": 1}


def test_group_devices_counts_every_instance():
    assert datasheet.group_devices(netlist()) == {"bias": 2, "pairs": 6, "tails": 3, "mirrors": 6, "buffer": 1}


def test_all_keeps_every_draw():
    text, _ = datasheet.switch_off_mismatch(netlist(), "all")
    assert "mm_ok" not in text


def test_pairs_alone_keep_their_draws():
    text, _ = datasheet.switch_off_mismatch(netlist(), "pairs")
    assert switched(text) == {"bias.XMR", "bias.XMPT", "core.X2", "core.X3", "core.X4", "transconductor.XMT",
                              "transconductor.XM3", "transconductor.XM4", "buffer.XM1", "buffer.XRZ1"}


def test_tails_alone_keep_their_draws():
    text, _ = datasheet.switch_off_mismatch(netlist(), "tails")
    assert "core.X2" not in switched(text) and "transconductor.XMT" not in switched(text)
    assert {"core.X0", "core.X1", "transconductor.XM1", "bias.XMPT"} <= switched(text)


def test_passives_and_control_lines_are_left_alone():
    deck = netlist() + "XCadc vadc 0 cap_cmim w=36.5u l=36.5u\n.control\nxtest\nop\n.endc\n"
    text, _ = datasheet.switch_off_mismatch(deck, "buffer")
    assert "XCadc vadc 0 cap_cmim w=36.5u l=36.5u\n" in text
    assert "\nxtest\n" in text
    assert "core.X5" not in switched(text) and "buffer.XRZ1" not in switched(text)


def test_buffer_resistors_draw_with_the_buffer():
    kept, _ = datasheet.switch_off_mismatch(netlist(), "buffer")
    other, counts = datasheet.switch_off_mismatch(netlist(), "pairs")
    assert "buffer.XRZ1" not in switched(kept)
    assert "buffer.XRZ1" in switched(other)
    assert counts["buffer"] == 1      # the count stays one of MOS devices


def test_bench_devices_form_their_own_group():
    deck = "XMadcn vout clock vadc 0 sg13_hv_nmos w=2u l=0.45u\n"
    text, counts = datasheet.switch_off_mismatch(deck, "pairs")
    assert counts == {"bench": 1}
    assert "mm_ok=0" in text


def test_a_device_in_an_unknown_block_fails():
    with pytest.raises(MeasureError):
        datasheet.switch_off_mismatch(".subckt other a b\nXM1 a b 0 0 sg13_hv_nmos w=1u l=1u\n.ends\n", "pairs")


def test_a_device_that_sets_mm_ok_fails():
    text = netlist().replace("XMPT vbt vbt vdd vdd sg13_hv_pmos w=6u l=6u", "XMPT vbt vbt vdd vdd sg13_hv_pmos w=6u l=6u mm_ok=1")
    with pytest.raises(MeasureError):
        datasheet.switch_off_mismatch(text, "bias")


def test_a_deck_without_tails_fails():
    text = netlist().replace("X2 xg1_tail vbt", "X2 xg1_tail vref").replace("XMT tail vbt", "XMT tail vref")
    with pytest.raises(MeasureError):
        datasheet.group_deck("/header.spice", text, "Title\n.end\n", "pairs")


def test_group_deck_puts_the_header_after_the_title():
    deck, _ = datasheet.group_deck("/run/header.spice", netlist(), "Offset\nVsig vsig 0 dc 1.65\n.end\n", "mirrors")
    lines = deck.splitlines()
    assert lines[:2] == ["Offset", ".include /run/header.spice"]
    assert lines[-2:] == ["Vsig vsig 0 dc 1.65", ".end"]


def test_includes_are_read_relative_to_the_deck(tmp_path):
    (tmp_path / "inner").mkdir()
    (tmp_path / "inner" / "leaf.spice").write_text("R1 a 0 1k\n")
    (tmp_path / "inner" / "middle.spice").write_text(".include leaf.spice\nR2 b 0 2k\n")
    (tmp_path / "deck.sp").write_text("Title\n.include inner/middle.spice\n.end\n")
    assert datasheet.expand_includes(str(tmp_path / "deck.sp")) == "Title\nR1 a 0 1k\nR2 b 0 2k\n.end\n"
    (tmp_path / "broken.sp").write_text("Title\n.include none.spice\n")
    with pytest.raises(MeasureError):
        datasheet.expand_includes(str(tmp_path / "broken.sp"))


def test_offset_groups_need_the_bench_environment():
    with pytest.raises(MeasureError):
        datasheet.offset_groups({"SIGNOFF_DIR": "/tmp"})


def test_seed_of_a_sample(tmp_path):
    (tmp_path / "header.spice").write_text("* tt sample 7\n.option seed=7 method=gear\n")
    assert datasheet.sample_seed(str(tmp_path)) == 7
    (tmp_path / "header.spice").write_text("* tt sample 7\n")
    with pytest.raises(MeasureError):
        datasheet.sample_seed(str(tmp_path))


def test_sigma_of_samples():
    assert datasheet.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2910, abs=1e-4)
    with pytest.raises(MeasureError):
        datasheet.sigma([1.0])


def test_root_sum_square():
    assert datasheet.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)


# TABLES

def test_signed_figures_print_no_negative_zero():
    assert datasheet.signed(-0.0001) == "+0.000"
    assert datasheet.signed(-187.6, 0) == "-188"
    assert datasheet.signed(0.0108) == "+0.011"


def test_markdown_table():
    assert datasheet.markdown_table(["a", "b"], [[1, "x"]]) == "| a | b |\n|---|---|\n| 1 | x |\n"


# NODE CAPACITANCE

EXTRACTED = """* core, extracted
.subckt core vdd vss vin vref vbt n2
X1 n1 vss cap_cmim l=10u w=10u
X2 n2 vss cap_cmim l=10u w=10u
X3 n2 vss cap_cmim l=10u
+ w=10u
X4 vss vss cap_cmim l=10u w=10u
X5 xg1_mirror vref xg1_tail vdd sg13_hv_pmos w=7.5u l=10u
Cw0 n1 n2 10f
Cw1 n1 vss 0.03p
Cw2 vss n2 5e-15
.ends core
"""


def test_node_capacitance_of_a_known_netlist(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(EXTRACTED)
    mim, wiring = datasheet.node_capacitance(str(path))
    unit = 100 * 1.5e-15 + 40 * 40e-18
    assert mim["n1"] == pytest.approx(unit, rel=1e-9)
    assert mim["n2"] == pytest.approx(2 * unit, rel=1e-9)
    assert wiring["n1"] == pytest.approx(40e-15, rel=1e-9)     # the coupling counts on both nodes
    assert wiring["n2"] == pytest.approx(15e-15, rel=1e-9)
    figures = datasheet.capacitance_figures(str(path))
    assert figures["c2_c1_drawn"] == pytest.approx(2.0, rel=1e-9)
    assert figures["c2_c1_with_wiring"] == pytest.approx((2 * unit + 15e-15) / (unit + 40e-15), rel=1e-9)


def test_node_capacitance_needs_the_plates(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(EXTRACTED.replace("X1 n1 vss", "X1 vss n1"))
    with pytest.raises(MeasureError):
        datasheet.node_capacitance(str(path))


def test_node_capacitance_refuses_a_garbled_value(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(EXTRACTED.replace("0.03p", "0.03q"))
    with pytest.raises(MeasureError):
        datasheet.node_capacitance(str(path))


def test_node_capacitance_needs_its_netlist(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.node_capacitance(str(tmp_path / "none.spice"))


# POWER-UP

def write_powerup(folder, vout, well, time):
    write_table(folder / "powerup", ["time", "v(vout)", "v(vdd)", "v(xdut.xcore.well)"],
                [[t, v, 3.0, w] for t, v, w in zip(time, vout, well)])


# vout 0.1 V low and the well 1 V low, one with 50 us and the other with 100 us, then the reverse:
# within 1 mV after 50 ln(100) = 230 us, within 10 mV after 100 ln(100) = 461 us, and the reverse
@pytest.mark.parametrize("vout_us, well_us, return_us, settle_us", [(50, 100, 230.3, 460.5), (100, 50, 460.5, 230.3)])
def test_powerup_times_of_known_exponentials(tmp_path, vout_us, well_us, return_us, settle_us):
    time = np.arange(0, 2e-3, 1e-6)
    vout = 1.55 - 0.1 * np.exp(-time / (vout_us * 1e-6))
    well = 3.0 - 1.0 * np.exp(-time / (well_us * 1e-6))
    write_powerup(tmp_path, vout, well, time)
    figures = datasheet.powerup(str(tmp_path))
    assert figures["range_return_us"] == pytest.approx(return_us, abs=1.5)
    assert figures["well_settle_us"] == pytest.approx(settle_us, abs=1.5)


def test_powerup_that_never_settles_fails(tmp_path):
    time = np.arange(0, 2e-3, 1e-6)
    write_powerup(tmp_path, 1.55 - 0.1 * np.exp(-time / 1e-3), 3.0 - np.exp(-time / 50e-6), time)
    with pytest.raises(MeasureError):
        datasheet.powerup(str(tmp_path))


def test_powerup_without_its_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.powerup(str(tmp_path))


# MISSING REFERENCE AND SUPPLY REJECTION

def write_missing_reference(folder, gain, offset):
    time = np.linspace(0, 1e-3, 20001)
    tone = 0.03 * np.sin(2 * np.pi * 20e3 * time)
    write_table(folder / "missing_reference.txt", ["time", "v(vout)", "v(vin)", "v(vsig)"],
                np.column_stack([time, 1.65 + offset + gain * tone, 1.65 + tone, 1.65 + tone]))


@pytest.mark.parametrize("gain, offset", [(0.5, 2e-3), (1.0, -3e-3)])
def test_missing_reference_gain_and_level(tmp_path, gain, offset):
    write_missing_reference(tmp_path, gain, offset)
    figures = datasheet.missing_reference(str(tmp_path))
    assert figures["gain_20k_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, abs=0.01)
    assert figures["vout_mean_v"] == pytest.approx(1.65 + offset, abs=1e-5)


def test_missing_reference_needs_its_record(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.missing_reference(str(tmp_path))


def test_rejection_curve_is_the_inverse_ripple(tmp_path):
    ripple = 10 ** (-np.linspace(70, 20, len(FREQUENCY)) / 20)
    path = tmp_path / "psrr.txt"
    write_table(path, ["frequency", "v(vout)", "v(vout)", "v(vsupply)", "v(vsupply)"],
                np.column_stack([FREQUENCY, ripple, 0 * ripple, np.ones_like(ripple), 0 * ripple]))
    frequency, rejection = datasheet.rejection_curve(str(path))
    assert rejection[0] == pytest.approx(70.0)
    assert rejection[-1] == pytest.approx(20.0)


# PTAT REFERENCE

def ptat_run(base, name, temperature, iref, corner):
    folder = run_folder(base, name, f"* run at tt, 3.3 V, {temperature} C",
                        [("iref_current", f"{iref:.6e}")] if iref is not None else [])
    write_trim_ac(folder, corner=corner)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write("* core, extracted by the test\n")
    return folder


def ptat_runs(tmp_path, iref_scale=1.0):
    corners = run_folder(tmp_path / "trim_corners" / "spec" / "trim", "tt", "* run at tt, 3.3 V, 27 C")
    write_trim_ac(corners)
    for code in datasheet.CODES:
        write_table(os.path.join(corners, f"trim_op_{code}"), ["vsupply", "v(vout)", "v(vin)"], [[3.3, 1.6501, 1.65]])
    folders = []
    for temperature, corner in ((-40, 160e3), (27, 150e3), (85, 140e3)):
        folder = tmp_path / f"drift_ptat_{temperature}"
        ptat_run(folder / "spec" / "drift", f"tt_temp_{temperature}", temperature,
                 datasheet.ptat_ratio(temperature) * 1e-6 * iref_scale, corner)
        folders.append(str(folder))
    return folders, str(tmp_path / "trim_corners")


def test_ptat_table_gives_f0_against_27_c(tmp_path):
    folders, corners = ptat_runs(tmp_path)
    text = datasheet.ptat_table(folders, corners)
    rows = {int(cells[0]): [float(cell) for cell in cells[1:]]
            for cells in (line.strip("|").split("|") for line in text.splitlines() if line.startswith("| ") and "temp" not in line)}
    # code 4 at 150 kHz going as (8 + code)^0.7 is 199.2 kHz at 27 C; 160 kHz at code 0 gives 6.67% more
    assert rows[27][1] == pytest.approx(199.2, rel=0.005)
    assert rows[-40] == pytest.approx([0.7768, 199.2 * 16 / 15, 6.7], rel=0.005)
    assert rows[85] == pytest.approx([1.1932, 199.2 * 14 / 15, -6.7], rel=0.005)


def test_ptat_table_refuses_a_constant_iref(tmp_path):
    folders, corners = ptat_runs(tmp_path, iref_scale=1.01)
    with pytest.raises(MeasureError):
        datasheet.ptat_table(folders, corners)
