import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import records  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# HELPERS

def second_order_step(time, edge, corner, quality, initial, step):
    """Step response of a second-order low pass, exact."""
    damping = 1 / (2 * quality)
    natural = 2 * math.pi * corner
    ringing = natural * math.sqrt(1 - damping ** 2)
    elapsed = np.clip(time - edge, 0, None)
    shape = 1 - np.exp(-damping * natural * elapsed) * (
        np.cos(ringing * elapsed) + damping / math.sqrt(1 - damping ** 2) * np.sin(ringing * elapsed))
    return initial + step * shape


def first_order_step(time, edge, tau, initial, step):
    return initial + step * (1 - np.exp(-np.clip(time - edge, 0, None) / tau))


def tone(time, fundamental, amplitudes, offset=1.65):
    """A sum of harmonics: amplitudes[k] is the amplitude of order k + 1."""
    values = np.full(len(time), offset)
    for order, amplitude in enumerate(amplitudes, 1):
        values += amplitude * np.sin(2 * np.pi * order * fundamental * time + 0.3 * order)
    return values


def write_record(folder, name, time, columns, settings):
    table = folder / f"{name}.txt"
    with open(table, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        for index in range(len(time)):
            handle.write(" ".join(f"{value:.12e}" for value in [time[index]] + [c[index] for c in columns.values()]) + "\n")
    path = folder / f"{name}_settings.txt"
    path.write_text("".join(f"{key} = {value}\n" for key, value in settings.items()))
    return str(table), str(path)


TIME = np.arange(0, 80e-6, 5e-9)
EDGE = 20e-6


# OVERSHOOT

@pytest.mark.parametrize("step", [0.01, -0.06])
def test_overshoot_of_a_butterworth_step_in_both_directions(step):
    values = second_order_step(TIME, EDGE, 200e3, 1 / math.sqrt(2), 1.65, step)
    initial, final = records.step_levels(TIME, values, EDGE)
    assert records.overshoot_percent(TIME, values, EDGE, initial, final) == pytest.approx(100 * math.exp(-math.pi), abs=0.02)


def test_overshoot_grows_with_quality():
    low = second_order_step(TIME, EDGE, 200e3, 0.6, 1.65, 0.01)
    high = second_order_step(TIME, EDGE, 200e3, 1.0, 1.65, 0.01)
    assert records.overshoot_percent(TIME, low, EDGE, 1.65, 1.66) == pytest.approx(100 * math.exp(-math.pi / math.sqrt(4 * 0.36 - 1)), abs=0.02)
    assert records.overshoot_percent(TIME, high, EDGE, 1.65, 1.66) == pytest.approx(100 * math.exp(-math.pi / math.sqrt(3)), abs=0.02)


def test_first_order_step_has_no_overshoot():
    values = first_order_step(TIME, EDGE, 1e-6, 1.65, -0.01)
    assert records.overshoot_percent(TIME, values, EDGE, 1.65, 1.64) == 0.0


# SETTLING

@pytest.mark.parametrize("step", [0.01, -0.06])
def test_settling_of_a_first_order_step_in_both_directions(step):
    values = first_order_step(TIME, EDGE, 1e-6, 1.65, step)
    initial, final = records.step_levels(TIME, values, EDGE)
    assert records.settling_time(TIME, values, EDGE, initial, final) == pytest.approx(1e-6 * math.log(1000), rel=0.002)


def test_settling_of_a_butterworth_step_lies_inside_its_envelope():
    values = second_order_step(TIME, EDGE, 200e3, 1 / math.sqrt(2), 1.65, 0.01)
    settling = records.settling_time(TIME, values, EDGE, 1.65, 1.66)
    envelope = math.log(1000 * math.sqrt(2)) / (2 * math.pi * 200e3 / math.sqrt(2))
    assert 0.7 * envelope < settling <= envelope
    error = np.abs(values[TIME > EDGE + settling + 5e-9] - 1.66)
    assert np.all(error <= 1e-5 * (1 + 1e-9))


def test_settling_still_outside_at_the_end_fails():
    values = first_order_step(TIME, EDGE, 20e-6, 1.65, 0.01)
    with pytest.raises(MeasureError):
        records.settling_time(TIME, values, EDGE, 1.65, 1.66)


def test_flat_output_is_no_step():
    with pytest.raises(MeasureError):
        records.step_levels(TIME, np.full(len(TIME), 1.65), EDGE)


def test_step_figures_of_a_record(tmp_path):
    values = second_order_step(TIME, EDGE, 200e3, 1 / math.sqrt(2), 1.65, 0.06)
    inputs = np.where(TIME < EDGE, 1.65, 1.71)
    table, settings = write_record(tmp_path, "records_step", TIME, {"v(vin)": inputs, "v(vout)": values},
                                   {"step": 0.06, "edge": EDGE})
    figures = records.step_figures(table, settings)
    assert figures["overshoot_pct"] == pytest.approx(4.32, abs=0.02)
    assert figures["gain"] == pytest.approx(1.0, abs=1e-4)
    assert 5 < figures["settling_us"] < 8.3


def test_step_that_settles_inside_its_final_span_fails(tmp_path):
    values = first_order_step(TIME, EDGE, 9e-6, 1.65, 0.01)
    table, settings = write_record(tmp_path, "records_step", TIME, {"vin": values, "vout": values},
                                   {"step": 0.01, "edge": EDGE})
    with pytest.raises(MeasureError):
        records.step_figures(table, settings)


# THD

TONE_TIME = np.arange(0, 200e-6, 10e-9)


def test_known_third_harmonic():
    values = tone(TONE_TIME, 20e3, [0.03, 0, 3e-4])
    thd, orders, _ = records.record_thd(TONE_TIME, values, 20e3, 60e-6, 2)
    assert thd == pytest.approx(-40.0, abs=0.01)
    assert orders == [3]


def test_harmonics_add_in_power():
    values = tone(TONE_TIME, 20e3, [1.0, 0.003, 0.004])
    thd, orders, _ = records.record_thd(TONE_TIME, values, 20e3, 60e-6, 2)
    assert thd == pytest.approx(20 * math.log10(0.005), abs=0.01)
    assert orders == [2, 3]


def test_harmonic_under_the_floor_is_not_counted():
    values = tone(TONE_TIME, 20e3, [1.0, 0, 0.01, 0, 1e-6]) + 1e-5 * np.sin(2 * np.pi * 50e3 * TONE_TIME)
    thd, orders, floor = records.record_thd(TONE_TIME, values, 20e3, 60e-6, 2)
    assert orders == [3]
    assert thd == pytest.approx(-40.0, abs=0.01)
    assert floor == pytest.approx(20 * math.log10(1e-5 / math.sqrt(10)), abs=0.1)


def test_harmonic_under_the_table_resolution_is_not_counted():
    values = tone(TONE_TIME, 20e3, [1.0, 1e-9, 0.01])
    _, orders, _ = records.record_thd(TONE_TIME, values, 20e3, 60e-6, 2)
    assert orders == [3]


def test_harmonic_above_the_table_nyquist_is_not_counted():
    coarse = np.arange(0, 200e-6, 2e-6)
    values = tone(coarse, 50e3, [1.0, 0, 0.01, 0, 0])
    _, orders, _ = records.record_thd(coarse, values, 50e3, 60e-6, 6)
    assert orders == [3]


def test_harmonic_above_the_adc_nyquist_is_not_counted():
    values = tone(TONE_TIME, 100e3, [1.0, 0.01, 0, 0, 0.01])
    thd, orders, _ = records.record_thd(TONE_TIME, values, 100e3, 60e-6, 10)
    assert orders == [2]
    assert thd == pytest.approx(-40.0, abs=0.01)


def test_record_without_distortion_fails():
    with pytest.raises(MeasureError):
        records.record_thd(TONE_TIME, tone(TONE_TIME, 20e3, [1.0]), 20e3, 60e-6, 2)


def test_odd_number_of_periods_fails():
    with pytest.raises(MeasureError):
        records.record_thd(TONE_TIME, tone(TONE_TIME, 50e3, [1.0, 0, 0.01]), 50e3, 60e-6, 5)


def test_tone_figures_of_a_record(tmp_path):
    inputs = tone(TONE_TIME, 20e3, [0.03])
    outputs = tone(TONE_TIME, 20e3, [0.015, 0, 1.5e-4])
    table, settings = write_record(tmp_path, "records_thd", TONE_TIME, {"v(vin)": inputs, "v(vout)": outputs},
                                   {"frequency": 20e3, "amplitude": 0.06, "start": 60e-6, "periods": 2})
    figures = records.tone_figures(table, settings)
    assert figures["thd_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert figures["amplitude_vpp"] == 0.06
    assert figures["orders"] == 1


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        records.tone_figures(str(tmp_path / "none.txt"), os.path.join(CASES, "records_settings.txt"))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "records_thd.txt"
    path.write_text("time vin vout\n0 1.65 1.65\n1e-9 1.65 nonsense\n")
    with pytest.raises(MeasureError):
        records.tone_figures(str(path), os.path.join(CASES, "records_settings.txt"))


def test_table_without_vout_fails(tmp_path):
    table, settings = write_record(tmp_path, "records_thd", TONE_TIME, {"vin": tone(TONE_TIME, 20e3, [0.03])},
                                   {"frequency": 20e3, "amplitude": 0.06, "start": 60e-6, "periods": 2})
    with pytest.raises(MeasureError):
        records.tone_figures(table, settings)


# SETTINGS

def test_settings_are_read():
    settings = records.read_settings(os.path.join(CASES, "records_settings.txt"))
    assert settings == {"frequency": 20000.0, "amplitude": 0.06, "start": 6e-05, "periods": 2.0}


def test_garbled_settings_fail():
    with pytest.raises(MeasureError):
        records.read_settings(os.path.join(CASES, "records_settings_garbled.txt"))


def test_missing_settings_fail(tmp_path):
    with pytest.raises(MeasureError):
        records.read_settings(str(tmp_path / "none.txt"))


def test_missing_setting_fails():
    with pytest.raises(MeasureError):
        records.setting({"frequency": 1.0}, "periods")


# ONE PERCENT CROSSING

AMPLITUDES = [0.06, 0.25, 0.5, 1.0]
THDS = [-70.0, -55.0, -45.0, -35.0]


def test_crossing_by_interpolation():
    assert records.crossing_amplitude(AMPLITUDES, THDS) == pytest.approx(math.sqrt(0.5), rel=1e-9)


def test_crossing_in_either_order():
    assert records.crossing_amplitude(AMPLITUDES[::-1], THDS[::-1]) == pytest.approx(math.sqrt(0.5), rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_takes_the_lowest_amplitude(order):
    thds = [-70.0, -38.0, -45.0, -35.0]
    found = records.crossing_amplitude(AMPLITUDES[::order], thds[::order])
    expected = 10 ** (math.log10(0.06) + (30 / 32) * (math.log10(0.25) - math.log10(0.06)))
    assert found == pytest.approx(expected, rel=1e-9)


def test_no_crossing_fails():
    with pytest.raises(MeasureError):
        records.crossing_amplitude(AMPLITUDES, [-80.0, -70.0, -60.0, -50.0])


def test_crossing_below_the_sweep_fails():
    with pytest.raises(MeasureError):
        records.crossing_amplitude(AMPLITUDES, [-39.0, -30.0, -20.0, -10.0])


@pytest.mark.parametrize("amplitudes, thds", [([0.1], [-50.0]), ([0.1, 0.2], [-50.0]), ([0.1, 0.1], [-50.0, -30.0])])
def test_crossing_needs_a_proper_sweep(amplitudes, thds):
    with pytest.raises(MeasureError):
        records.crossing_amplitude(amplitudes, thds)


def fake_sweep(crossing_vpp, record):
    def measure_batch(batch):
        record.append(list(batch))
        return [{"amplitude_vpp": value, "thd_dbc": -40 + 40 * math.log10(value / crossing_vpp)} for value in batch]
    return measure_batch


def test_sweep_stops_after_the_batch_that_passes_one_percent():
    batches = []
    rows = records.amplitude_sweep(fake_sweep(0.15, batches), batch_size=3)
    assert batches == [records.AMPLITUDES_VPP[:3], records.AMPLITUDES_VPP[3:6]]
    assert records.crossing_amplitude([row["amplitude_vpp"] for row in rows],
                                      [row["thd_dbc"] for row in rows]) == pytest.approx(0.15, rel=1e-9)


def test_sweep_climbs_past_its_list():
    batches = []
    rows = records.amplitude_sweep(fake_sweep(0.5, batches), batch_size=3)
    assert len(batches) == 3
    assert batches[2][0] == pytest.approx(records.AMPLITUDES_VPP[-1] * math.sqrt(2))
    assert rows[-1]["thd_dbc"] >= -40


def test_sweep_that_never_passes_one_percent_fails():
    with pytest.raises(MeasureError):
        records.amplitude_sweep(fake_sweep(100.0, []), batch_size=3)


# DYNAMIC RANGE

def test_dynamic_range_of_one_volt_peak_to_peak():
    assert records.dynamic_range_db(1.0, 100e-6) == pytest.approx(20 * math.log10(0.5 / math.sqrt(2) / 100e-6), abs=1e-9)
    assert records.dynamic_range_db(1.0, 100e-6) == pytest.approx(70.97, abs=0.01)


def test_dynamic_range_needs_positive_figures():
    with pytest.raises(MeasureError):
        records.dynamic_range_db(0.2, 0.0)


def test_noise_from_signoff_values():
    assert records.noise_figure(os.path.join(CASES, "records_noise.csv")) == pytest.approx(66.9418e-6)


def test_noise_at_another_corner_fails():
    with pytest.raises(MeasureError):
        records.noise_figure(os.path.join(CASES, "records_noise.csv"), corner="fast")


def test_garbled_noise_fails():
    with pytest.raises(MeasureError):
        records.noise_figure(os.path.join(CASES, "records_noise_garbled.csv"))


def test_missing_noise_fails(tmp_path):
    with pytest.raises(MeasureError):
        records.noise_figure(str(tmp_path / "values.csv"))


# POST

def test_post_without_a_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        records.post("thd")
