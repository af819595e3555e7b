import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


# HELPERS

def butterworth(frequency, corner):
    s = 1j * frequency / corner
    return 1.0 / (s * s + math.sqrt(2) * s + 1.0)


def butterworth4(frequency, corner):
    """Two sections of Q 0.541 and 1.307 at one f0, which is also the -3 dB corner."""
    s = 1j * frequency / corner
    return 1.0 / ((s * s + s / 0.5412 + 1.0) * (s * s + s / 1.3066 + 1.0))


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def complex_columns(*vectors):
    columns = []
    for vector in vectors:
        columns += [np.real(vector), np.imag(vector)]
    return columns


# TABLE READER

def test_reads_real_and_complex_columns(tmp_path):
    path = tmp_path / "t.txt"
    write_table(path, ["frequency", "v(a)", "v(a)", "i(v1)"], [[1.0, 0.5, -0.25, 3.0], [2.0, 0.1, 0.2, 4.0]])
    table = measure.read_table(str(path))
    assert table["v(a)"][0] == pytest.approx(0.5 - 0.25j)
    assert table["i(v1)"][1] == pytest.approx(4.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "none.txt"))


@pytest.mark.parametrize("text", [
    "time v(a)\n0.0 1.0\n1e-6 nonsense\n",
    "time v(a)\n0.0 1.0\n1e-6\n",
    "time v(a)\n",
])
def test_garbled_ragged_or_empty_table_fails(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


# FREQUENCY RESPONSE

FREQUENCY = np.logspace(3, 7, 161)


def test_corner_of_a_butterworth_response():
    response = butterworth(FREQUENCY, 200e3)
    assert measure.corner_frequency(FREQUENCY, response) == pytest.approx(200e3, rel=0.005)


def test_corner_of_a_first_order_response():
    response = 1.0 / (1.0 + 1j * FREQUENCY / 50e3)
    assert measure.corner_frequency(FREQUENCY, response) == pytest.approx(50e3, rel=0.005)


def test_corner_needs_a_falling_response():
    with pytest.raises(measure.MeasureError):
        measure.corner_frequency(FREQUENCY, np.ones(len(FREQUENCY)))


def test_butterworth_droop_at_half_the_corner():
    response = butterworth(FREQUENCY, 200e3)
    assert measure.relative_gain_db(FREQUENCY, response, 100e3) == pytest.approx(-0.257, abs=0.01)
    assert measure.peaking_db(response) == pytest.approx(0.0, abs=1e-6)


def test_peaking_of_a_high_q_response():
    s = 1j * FREQUENCY / 157e3
    response = 1.0 / (s * s + s / 1.0 + 1.0)
    # Q = 1 peaks by 1.25 dB
    assert measure.peaking_db(response) == pytest.approx(1.25, abs=0.02)


def test_droop_catches_a_peaking_response():
    # Q = 1 with its corner moved to 200 kHz passes the corner row but gains 1.2 dB at 100 kHz
    s = 1j * FREQUENCY / 157.2e3
    response = 1.0 / (s * s + s + 1.0)
    assert measure.corner_frequency(FREQUENCY, response) == pytest.approx(200e3, rel=0.01)
    assert measure.relative_gain_db(FREQUENCY, response, 100e3) == pytest.approx(1.2, abs=0.1)


def test_droop_catches_a_flat_low_q_response():
    s = 1j * FREQUENCY / 310e3
    response = 1.0 / (s * s + 2 * s + 1.0)
    assert measure.relative_gain_db(FREQUENCY, response, 100e3) == pytest.approx(-0.87, abs=0.05)


def test_nearest_code_in_both_orders():
    assert measure.nearest_code({3: 180e3, 4: 205e3}) == 4
    assert measure.nearest_code({4: 205e3, 3: 180e3}) == 4
    assert measure.nearest_code({9: 196e3, 2: 230e3}) == 9
    assert measure.nearest_code({2: 230e3, 9: 196e3}) == 9


def test_nearest_code_tie_takes_the_lower_code():
    assert measure.nearest_code({7: 210e3, 6: 190e3}) == 6


def test_nearest_code_needs_codes():
    with pytest.raises(measure.MeasureError):
        measure.nearest_code({})


# LOOP GAIN

def two_pole_loop(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def probe_runs(loop_gain, driver_ohms, load_ohms):
    """Tian's two injections solved for a unilateral loop with loading at both sides."""
    voltage_x, voltage_current, current_x, current_current = [], [], [], []
    for gain in loop_gain:
        # node y feeds an amplifier of gain -gain/k whose output drives x through driver_ohms
        k = load_ohms / (load_ohms + driver_ohms)
        amplifier = gain / k
        results = []
        for voltage, current in ((1.0, 0.0), (0.0, 1.0)):
            matrix = np.array([[-1 / driver_ohms, -amplifier / driver_ohms, -1],
                               [0, -1 / load_ohms, 1],
                               [1, -1, 0]], complex)
            solution = np.linalg.solve(matrix, np.array([-current, 0, voltage], complex))
            results.append(solution)
        voltage_x.append(results[0][0])
        voltage_current.append(results[0][2])
        current_x.append(results[1][0])
        current_current.append(results[1][2])
    return [np.array(vector) for vector in (voltage_x, voltage_current, current_x, current_current)]


def test_tian_recovers_a_loaded_loop():
    expected = two_pole_loop(FREQUENCY, 1000.0, 3e3, 6e6)
    runs = probe_runs(expected, driver_ohms=2e3, load_ohms=1e6)
    assert np.allclose(measure.tian_loop_gain(*runs), expected, rtol=1e-6)


def test_phase_margin_of_a_two_pole_loop():
    loop_gain = two_pole_loop(FREQUENCY, 1000.0, 3e3, 6e6)
    margin, unity = measure.phase_margin(FREQUENCY, loop_gain)
    # unity at 2.731 MHz, where the two poles take 89.94 and 24.47 degrees
    assert unity == pytest.approx(2.731e6, rel=0.01)
    assert margin == pytest.approx(65.59, abs=0.3)


def test_phase_margin_of_a_marginal_loop():
    loop_gain = two_pole_loop(FREQUENCY, 1000.0, 3e3, 1e6)
    margin, _ = measure.phase_margin(FREQUENCY, loop_gain)
    assert 30 < margin < 45


def test_phase_margin_needs_a_crossing():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCY, 0.5 * np.ones(len(FREQUENCY)))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCY, 5.0 * np.ones(len(FREQUENCY)))


def three_pole_loop(frequency, gain, pole):
    s = 1j * frequency / pole
    return gain / (1 + s) ** 3


def test_gain_margin_of_three_equal_poles():
    # phase is -180 degrees at sqrt(3) times the pole, where the gain has fallen by 8
    loop_gain = three_pole_loop(FREQUENCY, 2.0, 1e6)
    _, unity = measure.phase_margin(FREQUENCY, loop_gain)
    assert measure.gain_margin(FREQUENCY, loop_gain, unity) == pytest.approx(20 * math.log10(4.0), abs=0.05)


def test_gain_margin_falls_with_loop_gain():
    low = three_pole_loop(FREQUENCY, 2.0, 1e6)
    high = three_pole_loop(FREQUENCY, 4.0, 1e6)
    margins = [measure.gain_margin(FREQUENCY, gain, measure.phase_margin(FREQUENCY, gain)[1]) for gain in (low, high)]
    assert margins[0] - margins[1] == pytest.approx(6.02, abs=0.05)


def crossing_loop(first_db, second_db):
    """A loop whose phase falls through -180 degrees near 1 and 3 MHz, at the gains given."""
    frequency = np.logspace(5, 7, 401)
    phase = np.interp(np.log10(frequency), np.log10([1e5, 1e6, 2e6, 3e6, 1e7]), [-100, -180, -170, -180, -200])
    gain_db = np.interp(np.log10(frequency), np.log10([1e5, 0.5e6, 1e6, 3e6, 1e7]), [20, 0, first_db, second_db, second_db - 10])
    return frequency, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_db, second_db", [(-8.0, -14.0), (-14.0, -8.0)])
def test_gain_margin_takes_the_worst_crossing(first_db, second_db):
    frequency, loop_gain = crossing_loop(first_db, second_db)
    assert measure.gain_margin(frequency, loop_gain, 0.5e6) == pytest.approx(8.0, abs=0.1)


def test_gain_margin_needs_a_phase_crossing():
    loop_gain = two_pole_loop(FREQUENCY, 1000.0, 3e3, 6e6)
    _, unity = measure.phase_margin(FREQUENCY, loop_gain)
    with pytest.raises(measure.MeasureError):
        measure.gain_margin(FREQUENCY, loop_gain, unity)


# TRANSIENT

TIME = np.linspace(0, 200e-6, 40001)


def test_harmonics_and_thd_of_a_known_tone():
    tone = 0.03 * np.sin(2 * np.pi * 20e3 * TIME) + 0.0003 * np.sin(2 * np.pi * 40e3 * TIME) + 1.65
    amplitudes = measure.harmonics(TIME, tone, 20e3, 100e-6, 2)
    assert abs(amplitudes[0]) == pytest.approx(0.03, rel=1e-3)
    assert measure.thd_dbc(amplitudes) == pytest.approx(-40.0, abs=0.05)


def test_thd_adds_harmonics_in_power():
    tone = (0.03 * np.sin(2 * np.pi * 20e3 * TIME) + 0.0003 * np.sin(2 * np.pi * 40e3 * TIME)
            + 0.0003 * np.cos(2 * np.pi * 60e3 * TIME))
    amplitudes = measure.harmonics(TIME, tone, 20e3, 100e-6, 2)
    assert measure.thd_dbc(amplitudes) == pytest.approx(-40.0 + 10 * math.log10(2), abs=0.05)


def test_window_outside_the_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.harmonics(TIME, np.sin(TIME), 20e3, 150e-6, 2)


def test_average_power_of_a_pulsed_current():
    current = np.where((TIME % 1e-6) < 0.25e-6, 40e-6, 0.0)
    supply = 3.3 * np.ones(len(TIME))
    assert measure.average_power(TIME, supply, current, 100e-6, 200e-6) == pytest.approx(33e-6, rel=0.02)


def test_value_at_picks_the_instant():
    ramp = TIME * 1e3
    assert measure.value_at(TIME, ramp, 40e-6) == pytest.approx(0.04)
    with pytest.raises(measure.MeasureError):
        measure.value_at(TIME, ramp, 300e-6)


# NOISE

def test_white_noise_integrates_to_its_bandwidth():
    frequency = np.logspace(0, 6, 121)
    density = 100e-9 * np.ones(len(frequency))
    # 100 nV/rtHz over 200 kHz is 44.7 uVrms
    assert measure.integrated_noise(frequency, density, 1.0, 200e3) == pytest.approx(44.7e-6, rel=0.01)


def test_band_edges_between_sweep_points():
    frequency = np.logspace(0, 6, 61)
    density = 100e-9 * np.ones(len(frequency))
    assert measure.integrated_noise(frequency, density, 1.0, 200e3) == pytest.approx(44.721e-6, rel=1e-4)
    assert measure.integrated_noise(frequency, density, 1.0, 50e3) == pytest.approx(22.360e-6, rel=1e-4)


def test_flicker_noise_integrates_to_its_log_ratio():
    frequency = np.logspace(0, 6, 61)
    density = 1e-6 / np.sqrt(frequency)
    # 1 uV/rtHz at 1 Hz falling as 1/f in power: sqrt(1e-12 ln(2e5)) is 3.49 uVrms
    assert measure.integrated_noise(frequency, density, 1.0, 200e3) == pytest.approx(3.494e-6, rel=0.01)


def test_noise_band_outside_the_sweep_fails():
    frequency = np.logspace(1, 5, 41)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(frequency, np.ones(41), 1.0, 200e3)


# BENCH FOLDERS

def write_trim_folder(folder, corners, offsets, shape=butterworth, codes=range(16)):
    for code in range(16):
        write_table(folder / f"trim_op_{code}", ["v(vout)", "v(vout)", "v(vin)"],
                    [[1.65 + offsets[code], 1.65 + offsets[code], 1.65]])
    for code in codes:
        response = shape(FREQUENCY, corners[code])
        write_table(folder / f"trim_ac_{code}", ["frequency", "v(vout)", "v(vout)", "v(vsig)", "v(vsig)"],
                    np.column_stack([FREQUENCY] + complex_columns(response, np.ones(len(FREQUENCY)))))


def test_trim_picks_the_code_nearest_200_khz(tmp_path):
    corners = [120e3 + 10e3 * code for code in range(16)]
    offsets = [0.0001 * code for code in range(16)]
    write_trim_folder(tmp_path, corners, offsets)
    figures = measure.trim(str(tmp_path))
    assert figures["code"] == 8
    assert figures["f3db_khz"] == pytest.approx(200.0, rel=0.005)
    assert figures["offset_mv"] == pytest.approx(0.8, abs=1e-6)
    assert figures["gain100k_db"] == pytest.approx(-0.257, abs=0.01)


def test_trim_refuses_a_run_far_from_its_operating_point(tmp_path):
    corners = [120e3 + 10e3 * code for code in range(16)]
    offsets = [0.0] * 16
    offsets[13] = -0.06
    write_trim_folder(tmp_path, corners, offsets)
    figures = measure.trim(str(tmp_path))
    assert figures == {"op_error_mv": pytest.approx(60.0)}


def test_trim_operating_point_error_in_both_signs(tmp_path):
    offsets = [0.0] * 16
    offsets[2], offsets[9] = 0.004, -0.007
    write_trim_folder(tmp_path, [200e3] * 16, offsets)
    assert measure.trim(str(tmp_path))["op_error_mv"] == pytest.approx(7.0)
    offsets[2], offsets[9] = -0.004, 0.007
    write_trim_folder(tmp_path, [200e3] * 16, offsets)
    assert measure.trim(str(tmp_path))["op_error_mv"] == pytest.approx(7.0)


def test_trim_picks_among_the_codes_the_bisection_tried(tmp_path):
    # a bisection towards 200 kHz tries 8, 4, 6 and 7: 7 falls short and 8 is above
    corners = [130e3 + 9.5e3 * code for code in range(16)]
    write_trim_folder(tmp_path, corners, [0.0] * 16, codes=(4, 6, 7, 8))
    figures = measure.trim(str(tmp_path))
    assert figures["code"] == 7
    assert figures["f3db_khz"] == pytest.approx(196.5, rel=0.005)
    assert "f3db_code0_khz" not in figures


def test_trim_of_every_code_gives_both_ends(tmp_path):
    corners = [130e3 + 9.5e3 * code for code in range(16)]
    write_trim_folder(tmp_path, corners, [0.0] * 16)
    figures = measure.trim(str(tmp_path))
    assert figures["f3db_code0_khz"] == pytest.approx(130.0, rel=0.005)
    assert figures["f3db_code15_khz"] == pytest.approx(272.5, rel=0.005)


def test_trim_of_the_fourth_order_shape(tmp_path):
    write_trim_folder(tmp_path, [200e3] * 16, [0.0] * 16, shape=butterworth4, codes=(0, 7, 8, 15))
    figures = measure.trim(str(tmp_path))
    assert figures["gain100k_db"] == pytest.approx(-0.018, abs=0.005)
    assert figures["gain150k_db"] == pytest.approx(-0.413, abs=0.01)
    assert figures["rejection_db"] == pytest.approx(80 * math.log10(1.02e6 / 200e3), abs=0.1)
    assert figures["peaking_db"] == pytest.approx(0.0, abs=1e-3)


def test_trim_rejection_of_the_second_order_shape(tmp_path):
    write_trim_folder(tmp_path, [200e3] * 16, [0.0] * 16, codes=(0, 7, 8, 15))
    assert measure.trim(str(tmp_path))["rejection_db"] == pytest.approx(28.3, abs=0.1)


def test_trim_with_an_operating_point_missing_fails(tmp_path):
    write_trim_folder(tmp_path, [200e3] * 16, [0.0] * 16, codes=(7, 8))
    os.remove(tmp_path / "trim_op_5")
    with pytest.raises(measure.MeasureError):
        measure.trim(str(tmp_path))


def test_trim_with_no_response_fails(tmp_path):
    write_trim_folder(tmp_path, [200e3] * 16, [0.0] * 16, codes=())
    with pytest.raises(measure.MeasureError):
        measure.trim(str(tmp_path))


DC_COLUMNS = ["transfer_function", "transfer_function", "offset"]


def test_dc_gain_and_offset(tmp_path):
    write_table(tmp_path / "dc_tf.txt", DC_COLUMNS, [[0.5, 0.5, 0.0012]])
    figures = measure.dc(str(tmp_path))
    assert figures["offset_mv"] == pytest.approx(1.2, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("n2, vin", [(1.6512, 1.65), (1.65, 1.6512)])
def test_core_offset_is_n2_less_vin(tmp_path, n2, vin):
    write_table(tmp_path / "core_op.txt", ["v(n2)", "v(n2)", "v(vin)"], [[n2, n2, vin]])
    assert measure.core(str(tmp_path))["offset_mv"] == pytest.approx((n2 - vin) * 1e3, abs=1e-6)


def test_core_without_its_output_fails(tmp_path):
    write_table(tmp_path / "core_op.txt", ["v(vout)", "v(vout)", "v(vin)"], [[1.65, 1.65, 1.65]])
    with pytest.raises(measure.MeasureError):
        measure.core(str(tmp_path))
    with pytest.raises(measure.MeasureError):
        measure.core(str(tmp_path / "missing"))


def test_dc_offset_sign_follows_the_output(tmp_path):
    write_table(tmp_path / "dc_tf.txt", DC_COLUMNS, [[1.0, 1.0, -0.0012]])
    assert measure.dc(str(tmp_path))["offset_mv"] == pytest.approx(-1.2, abs=1e-6)


def test_dc_without_its_offset_fails(tmp_path):
    write_table(tmp_path / "dc_tf.txt", ["transfer_function", "transfer_function"], [[1.0, 1.0]])
    with pytest.raises(measure.MeasureError):
        measure.dc(str(tmp_path))


def test_function_bench_figures(tmp_path):
    time = np.linspace(0, 200e-6, 20001)
    tone = np.where(time > 40e-6, 0.03 * np.sin(2 * np.pi * 20e3 * (time - 40e-6)), 0.0)
    source = 1.65 + tone
    vout = 1.652 + 0.5 * tone + 0.5 * 0.01 * np.where(time > 40e-6, np.sin(4 * np.pi * 20e3 * (time - 40e-6)), 0)
    supply = 3.3 * np.ones(len(time))
    current = -30e-6 * np.ones(len(time))
    write_table(tmp_path / "function.txt", ["time", "v(vout)", "v(vin)", "v(vsig)", "v(vsupply)", "i(vsupply)"],
                np.column_stack([time, vout, source, source, supply, current]))
    figures = measure.function(str(tmp_path))
    assert figures["gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert figures["startup_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["power_uw"] == pytest.approx(99.0, rel=0.001)
    # second harmonic 5 mV against 15 mV
    assert figures["thd_dbc"] == pytest.approx(20 * math.log10(0.005 / 0.015), abs=0.05)


def test_psrr_at_one_kilohertz(tmp_path):
    frequency = np.logspace(1, 6, 51)
    ripple = 0.01 * (1 + 1j * frequency / 1e5)
    write_table(tmp_path / "psrr.txt", ["frequency", "v(vout)", "v(vout)", "v(vsupply)", "v(vsupply)"],
                np.column_stack([frequency] + complex_columns(ripple, np.ones(len(frequency)))))
    assert measure.psrr(str(tmp_path))["psrr_db"] == pytest.approx(40.0, abs=0.01)


def write_psrr_folder(folder, frequency, ripple, supply=None):
    supply = np.ones(len(frequency)) if supply is None else supply
    write_table(folder / "psrr.txt", ["frequency", "v(vout)", "v(vout)", "v(vsupply)", "v(vsupply)"],
                np.column_stack([frequency] + complex_columns(ripple, supply)))


def test_psrr_at_one_megahertz(tmp_path):
    frequency = np.logspace(1, 7, 121)
    # 100 dB flat, then rising 20 dB a decade from 10 kHz: 60 dB at 1 MHz
    ripple = 1e-5 * (1 + 1j * frequency / 1e4)
    write_psrr_folder(tmp_path, frequency, ripple)
    figures = measure.psrr(str(tmp_path))
    assert figures["psrr_db"] == pytest.approx(99.96, abs=0.01)
    assert figures["psrr_1mhz_db"] == pytest.approx(60.0, abs=0.05)


def test_psrr_is_relative_to_the_supply_ripple(tmp_path):
    frequency = np.logspace(1, 7, 121)
    write_psrr_folder(tmp_path, frequency, 0.01 * np.ones(len(frequency)), 0.5 * np.ones(len(frequency)))
    figures = measure.psrr(str(tmp_path))
    assert figures["psrr_db"] == pytest.approx(33.98, abs=0.01)
    assert figures["psrr_1mhz_db"] == pytest.approx(33.98, abs=0.01)


def test_psrr_sweep_short_of_one_megahertz_fails(tmp_path):
    frequency = np.logspace(1, 5.9, 99)
    write_psrr_folder(tmp_path, frequency, 0.01 * np.ones(len(frequency)))
    with pytest.raises(measure.MeasureError):
        measure.psrr(str(tmp_path))


def test_psrr_band_takes_the_lowest_point(tmp_path):
    frequency = np.logspace(1, 7, 241)
    # 100 dB flat, then rising 20 dB a decade from 10 kHz: 66 dB at the band's 200 kHz end
    ripple = 1e-5 * (1 + 1j * frequency / 1e4)
    write_psrr_folder(tmp_path, frequency, ripple)
    figures = measure.psrr(str(tmp_path))
    assert figures["psrr_band_db"] == pytest.approx(73.98, abs=0.05)
    assert figures["psrr_band_khz"] == pytest.approx(200.0)


def test_psrr_band_finds_a_dip_at_either_end(tmp_path):
    frequency = np.logspace(1, 7, 241)
    # a notch of the rejection at 2 kHz, then the same notch at 100 kHz
    for dip_hz, other_hz in ((2e3, 1e5), (1e5, 2e3)):
        rejection = 80 - 30 * np.exp(-(np.log10(frequency / dip_hz) / 0.1) ** 2) \
            - 10 * np.exp(-(np.log10(frequency / other_hz) / 0.1) ** 2)
        write_psrr_folder(tmp_path, frequency, 10 ** (-rejection / 20) + 0j)
        figures = measure.psrr(str(tmp_path))
        assert figures["psrr_band_db"] == pytest.approx(50.0, abs=0.1)
        assert figures["psrr_band_khz"] == pytest.approx(dip_hz / 1e3, rel=0.03)


def test_psrr_band_sweep_starting_above_one_kilohertz_fails(tmp_path):
    frequency = np.logspace(3.1, 7, 121)
    write_psrr_folder(tmp_path, frequency, 0.01 * np.ones(len(frequency)))
    with pytest.raises(measure.MeasureError):
        measure.psrr(str(tmp_path))


def test_psrr_without_the_supply_column_fails(tmp_path):
    frequency = np.logspace(1, 7, 121)
    write_table(tmp_path / "psrr.txt", ["frequency", "v(vout)", "v(vout)"],
                np.column_stack([frequency] + complex_columns(0.01 * np.ones(len(frequency)))))
    with pytest.raises(measure.MeasureError):
        measure.psrr(str(tmp_path))


def test_main_reports_a_missing_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["dc"]) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert measure.main(["dc"]) == 2
    assert measure.main(["nobench"]) == 2


def write_cell_folder(folder, tails, gms, gos, vks):
    for code in range(16):
        write_table(folder / f"cell_op_{code}", ["i(vcell)", "i(vcell)", "v(xcell.mirror)"], [[tails[code], tails[code], vks[code]]])
        write_table(folder / f"cell_gm_{code}", ["frequency", "i(vhold)", "i(vhold)"], [[1.0, gms[code], 0.0]])
        write_table(folder / f"cell_go_{code}", ["frequency", "i(vhold)", "i(vhold)"], [[1.0, -gos[code], 0.0]])


def test_cell_gain_vk_and_exponent(tmp_path):
    tails = [87e-9 * (8 + code) for code in range(16)]
    gms = [8e-6 * (tail / tails[7]) ** 0.68 for tail in tails]
    gos = [gm / 2000 for gm in gms]
    gos[15] = gms[15] / 700
    vks = [1.65 + 0.01 * code for code in range(16)]
    write_cell_folder(tmp_path, tails, gms, gos, vks)
    figures = measure.cell(str(tmp_path))
    assert figures["gm_exponent"] == pytest.approx(0.68, abs=1e-6)
    assert figures["gain_top"] == pytest.approx(700, rel=1e-6)
    assert figures["gain_code7"] == pytest.approx(2000, rel=1e-6)
    assert figures["vk_top_mv"] == pytest.approx(150, abs=1e-6)
    assert figures["gm_code7_us"] == pytest.approx(8.0, rel=1e-6)


def test_cell_with_a_reversed_output_fails(tmp_path):
    tails = [1e-6] * 16
    write_cell_folder(tmp_path, tails, [-8e-6] * 16, [4e-9] * 16, [1.65] * 16)
    with pytest.raises(measure.MeasureError):
        measure.cell(str(tmp_path))


def test_exponent_needs_positive_points():
    with pytest.raises(measure.MeasureError):
        measure.power_law_exponent([1e-6], [8e-6])
    with pytest.raises(measure.MeasureError):
        measure.power_law_exponent([1e-6, 0.0], [8e-6, 9e-6])


# INPUT RANGE

def range_error(vin, low, high, slope=0.1, offset=2e-3):
    """vout - vin: flat at offset between low and high, falling away outside at slope."""
    vin = np.asarray(vin)
    return offset - slope * np.maximum(low - vin, 0.0) + slope * np.maximum(vin - high, 0.0)


UP = np.arange(1.65, 2.2 + 1e-9, 0.002)
DOWN = np.arange(1.65, 1.1 - 1e-9, -0.002)


def write_range_folder(folder, low, high, up=UP, down=DOWN, supply=3.0, well=2.996):
    for name, vin in (("range_up", up), ("range_down", down)):
        write_table(folder / name, ["v(v-sweep)", "v(vout)", "v(vin)"],
                    [[v, v + e, v] for v, e in zip(vin, range_error(vin, low, high))])
    write_table(folder / "range_well", ["v(v-sweep)", "v(vdd)", "v(well_low)"], [[0.0, supply, well]])


def test_edges_of_a_known_error():
    assert measure.window_edge(UP, range_error(UP, 1.5, 1.8)) == pytest.approx(1.81, abs=2e-4)
    assert measure.window_edge(DOWN, range_error(DOWN, 1.5, 1.8)) == pytest.approx(1.49, abs=2e-4)


def test_edges_of_a_falling_or_rising_error_alike():
    assert measure.window_edge(UP, -range_error(UP, 1.45, 1.75, slope=0.5)) == pytest.approx(1.752, abs=2e-4)
    assert measure.window_edge(DOWN, -range_error(DOWN, 1.45, 1.75, slope=0.5)) == pytest.approx(1.448, abs=2e-4)


def test_range_takes_each_end_from_its_own_sweep(tmp_path):
    write_range_folder(tmp_path, 1.55, 1.7)
    figures = measure.input_range(str(tmp_path))
    assert figures["range_low_v"] == pytest.approx(1.54, abs=2e-4)
    assert figures["range_high_v"] == pytest.approx(1.71, abs=2e-4)


def test_well_sag_is_the_well_below_the_supply(tmp_path):
    write_range_folder(tmp_path, 1.55, 1.7, supply=3.3, well=3.292)
    assert measure.input_range(str(tmp_path))["well_sag_mv"] == pytest.approx(8.0, abs=1e-6)
    write_range_folder(tmp_path, 1.55, 1.7, supply=3.292, well=3.3)
    assert measure.input_range(str(tmp_path))["well_sag_mv"] == pytest.approx(-8.0, abs=1e-6)


def test_range_without_the_well_level_fails(tmp_path):
    write_range_folder(tmp_path, 1.55, 1.7)
    (tmp_path / "range_well").unlink()
    with pytest.raises(measure.MeasureError):
        measure.input_range(str(tmp_path))


def test_range_refuses_swapped_sweeps(tmp_path):
    write_range_folder(tmp_path, 1.55, 1.7, up=DOWN, down=UP)
    with pytest.raises(measure.MeasureError):
        measure.input_range(str(tmp_path))


def test_window_that_reaches_the_sweep_end_fails():
    with pytest.raises(measure.MeasureError):
        measure.window_edge(DOWN, range_error(DOWN, 1.0, 1.8))


def test_sweep_that_misses_the_centre_fails():
    with pytest.raises(measure.MeasureError):
        measure.window_edge(UP[5:], range_error(UP[5:], 1.5, 1.8))


def test_range_with_a_missing_direction_fails(tmp_path):
    write_range_folder(tmp_path, 1.5, 1.8)
    (tmp_path / "range_down").unlink()
    with pytest.raises(measure.MeasureError):
        measure.input_range(str(tmp_path))


# SIMULATION FAILURE

def test_a_failed_simulation_stops_the_bench(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.run_deck(str(tmp_path), "broken", "Broken deck\nX1 a b nosuchcell\n.control\nop\n.endc\n.end\n")


def test_a_clean_simulation_passes(tmp_path):
    measure.run_deck(str(tmp_path), "divider", "Divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    assert "v(b) = 5" in (tmp_path / "divider.log").read_text()


# POWER-DOWN

WAKE_TIME = np.arange(0, 100e-6, 2e-9)


def pin_record(falls_at):
    pin = np.minimum(WAKE_TIME / 10e-6, 1.0) * 3.3
    return np.where(WAKE_TIME < falls_at, pin, np.maximum(3.3 - (WAKE_TIME - falls_at) / 10e-9 * 3.3, 0.0))


def settling_record(start, tau, sign=1.0, kicks=True):
    after = np.clip(WAKE_TIME - start, 0, None)
    vout = 1.65 - sign * 1.6 * np.where(WAKE_TIME > start, np.exp(-after / tau), 1.0)
    if kicks:
        # 2 mV for 20 ns at every ADC clock edge
        vout = vout + np.where((WAKE_TIME % 0.5e-6) < 20e-9, 2e-3, 0.0)
    return vout


def test_falling_edge_of_the_pin():
    assert measure.falling_edge(WAKE_TIME, pin_record(40e-6), 1.65) == pytest.approx(40.005e-6, abs=1e-9)


def test_falling_edge_needs_exactly_one():
    with pytest.raises(measure.MeasureError):
        measure.falling_edge(WAKE_TIME, np.full(len(WAKE_TIME), 3.3), 1.65)
    twice = np.where((WAKE_TIME < 40e-6) | ((WAKE_TIME > 60e-6) & (WAKE_TIME < 80e-6)), 3.3, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.falling_edge(WAKE_TIME, twice, 1.65)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_of_an_exponential_through_clock_kicks(sign):
    # 1.6 V decaying with 2 us reaches 1 mV after 2 us ln(1600); the centred 1 us average adds 0.02 us
    vout = settling_record(40e-6, 2e-6, sign)
    assert measure.settling_time(WAKE_TIME, vout, 40e-6) == pytest.approx(14.78e-6, abs=0.03e-6)


def test_settling_scales_with_the_time_constant():
    vout = settling_record(40e-6, 1e-6, kicks=False)
    assert measure.settling_time(WAKE_TIME, vout, 40e-6) == pytest.approx(7.39e-6, abs=0.03e-6)


def test_settling_of_a_flat_output_fails():
    with pytest.raises(measure.MeasureError):
        measure.settling_time(WAKE_TIME, np.full(len(WAKE_TIME), 1.65), 40e-6)


def test_settling_beyond_the_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.settling_time(WAKE_TIME, settling_record(40e-6, 8e-6), 40e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(WAKE_TIME, settling_record(40e-6, 2e-6), 95e-6)


def test_mean_counts_a_nanosecond_spike_exactly():
    # 2 nA plus a 2 ns triangle of 1 uA, which adds 1 nA over 1 us
    time = np.array([0.0, 0.5e-6, 0.501e-6, 0.502e-6, 1e-6])
    current = 2e-9 + np.array([0.0, 0.0, 1e-6, 0.0, 0.0])
    assert measure.mean_between(time, current, 0.0, 1e-6) == pytest.approx(3e-9, rel=1e-9)
    assert measure.mean_between(time, current, 0.6e-6, 1e-6) == pytest.approx(2e-9, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_between(time, current, 0.5e-6, 2e-6)


@pytest.mark.parametrize("values", [(-0.4e-9, 0.1e-9), (0.1e-9, -0.4e-9)])
def test_largest_leak_in_both_orders(values):
    assert measure.largest_magnitude(values) == pytest.approx(0.4e-9)


def test_largest_leak_needs_values():
    with pytest.raises(measure.MeasureError):
        measure.largest_magnitude([])


def write_powerdown_folder(folder, leaks):
    time = np.arange(0, 600e-6, 0.1e-6)
    # the current falls as floating nodes charge, then settles at 3 nA
    drawn = 3e-9 + 5e-9 * np.exp(-time / 50e-6)
    write_table(folder / "powerdown_asleep", ["time", "i(vip)"], np.column_stack([time, drawn]))
    write_table(folder / "powerdown_wake", ["time", "v(vout)", "v(sleep)"],
                np.column_stack([WAKE_TIME, settling_record(40.005e-6, 2e-6), pin_record(40e-6)]))
    time = np.arange(0, 200e-6, 0.1e-6)
    for level, leak in zip(("0.3", "3.0"), leaks):
        write_table(folder / f"powerdown_leak_{level}", ["time", "i(vpin)"], np.column_stack([time, np.full(len(time), leak)]))


@pytest.mark.parametrize("leaks", [(-0.4e-9, 0.1e-9), (0.1e-9, -0.4e-9)])
def test_powerdown_figures(tmp_path, leaks):
    write_powerdown_folder(tmp_path, leaks)
    figures = measure.powerdown(str(tmp_path))
    assert figures["pd_current_na"] == pytest.approx(3.0, abs=0.01)
    assert figures["wakeup_us"] == pytest.approx(14.78, abs=0.03)
    assert figures["vout_leak_na"] == pytest.approx(0.4, rel=1e-6)


def test_powerdown_with_a_leak_run_missing_fails(tmp_path):
    write_powerdown_folder(tmp_path, (0.1e-9, 0.2e-9))
    (tmp_path / "powerdown_leak_3.0").unlink()
    with pytest.raises(measure.MeasureError):
        measure.powerdown(str(tmp_path))


def test_powerdown_with_a_garbled_record_fails(tmp_path):
    write_powerdown_folder(tmp_path, (0.1e-9, 0.2e-9))
    (tmp_path / "powerdown_asleep").write_text("time i(vip)\n0 1e-9\n1e-6 nan?\n")
    with pytest.raises(measure.MeasureError):
        measure.powerdown(str(tmp_path))


def write_toggle_run(path, amplitude, second):
    vsig = 1.65 + 0.03 * np.sin(2 * np.pi * 20e3 * TIME)
    vout = 1.65 + amplitude * np.sin(2 * np.pi * 20e3 * TIME) + second * np.sin(4 * np.pi * 20e3 * TIME)
    write_table(path, ["time", "v(vout)", "v(vsig)", "v(sleep)"], np.column_stack([TIME, vout, vsig, np.zeros(len(TIME))]))


def test_toggle_differences_from_the_run_that_never_slept(tmp_path):
    write_toggle_run(tmp_path / "pd_toggle_awake", 0.03, 0.0003)
    write_toggle_run(tmp_path / "pd_toggle_slept", 0.0297, 0.0006)
    figures = measure.pd_toggle(str(tmp_path))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.99), abs=1e-3)
    assert figures["thd_dbc"] == pytest.approx(20 * math.log10(0.0006 / 0.0297), abs=0.02)
    assert figures["gain_change_db"] == pytest.approx(-0.0873, abs=1e-3)
    assert figures["thd_change_db"] == pytest.approx(6.11, abs=0.02)


def test_toggle_with_a_run_missing_fails(tmp_path):
    write_toggle_run(tmp_path / "pd_toggle_awake", 0.03, 0.0003)
    with pytest.raises(measure.MeasureError):
        measure.pd_toggle(str(tmp_path))


# TAIL-BIAS STEPS

def write_bias_runs(folder, currents):
    for code, values in currents.items():
        write_table(folder / f"bias_{code}", ["vsupply", "i(vlow)", "i(vhigh)", "v(vbt)"], [[3.3, *values, 2.4]])


def test_tail_steps_of_an_ideal_dac_are_exact():
    base = 0.8e-6
    currents = {code: [base * (8 + code) / 8] * 2 for code in (0, 6, 15)}
    assert measure.tail_step_errors(currents) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [(1.02, 1.0), (1.0, 1.02)])
def test_tail_steps_take_the_worst_copy_in_both_orders(order):
    base = 0.8e-6
    currents = {0: [base, base], 6: [base * 14 / 8 * order[0], base * 14 / 8 * order[1]], 15: [base * 23 / 8] * 2}
    assert measure.tail_step_errors(currents) == pytest.approx(2.0, rel=1e-6)


def test_tail_steps_of_a_dac_with_half_units_fail_by_far():
    # Every binary unit at half its size: code 15 gives 15.5/8 of code 0 against 23/8.
    base = 0.8e-6
    currents = {0: [base] * 2, 6: [base * 11 / 8] * 2, 15: [base * 15.5 / 8] * 2}
    assert measure.tail_step_errors(currents) == pytest.approx((1 - 15.5 / 23) * 100, rel=1e-6)


def test_tail_steps_with_a_reversed_current_fail():
    with pytest.raises(measure.MeasureError):
        measure.tail_step_errors({0: [-0.8e-6, 0.8e-6], 15: [2.3e-6, 2.3e-6]})


def test_bias_figures_from_the_runs(tmp_path):
    base = 0.8e-6
    write_bias_runs(tmp_path, {0: [base, base * 1.001], 6: [base * 14 / 8] * 2, 15: [base * 23 / 8 * 0.99] * 2})
    figures = measure.bias(str(tmp_path))
    assert figures["step_error_pct"] == pytest.approx((1 - 0.99 / 1.001) * 100, rel=1e-6)
    assert figures["tail0_ua"] == pytest.approx(0.8, rel=1e-6)


def test_bias_with_a_code_missing_fails(tmp_path):
    write_bias_runs(tmp_path, {0: [0.8e-6] * 2, 6: [1.4e-6] * 2})
    with pytest.raises(measure.MeasureError):
        measure.bias(str(tmp_path))


def test_bias_with_a_garbled_run_fails(tmp_path):
    write_bias_runs(tmp_path, {0: [0.8e-6] * 2, 6: [1.4e-6] * 2, 15: [2.3e-6] * 2})
    (tmp_path / "bias_6").write_text("vsupply i(vlow) i(vhigh) v(vbt)\n3.3 1.4e-6 nonsense 2.4\n")
    with pytest.raises(measure.MeasureError):
        measure.bias(str(tmp_path))
