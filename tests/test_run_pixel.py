import numpy as np
import pytest

import run_pixel


def wave_text(time, columns):
    rows = []
    for index, moment in enumerate(time):
        row = []
        for column in columns:
            row += [moment, column[index]]
        rows.append(" ".join(f"{value:.9e}" for value in row))
    return "\n".join(rows)


# CROSSINGS
def test_falling_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([3.0, 3.0, 1.0, 1.0])
    assert run_pixel.crossings(time, value, 1.5, falling=True) == pytest.approx([1.75])


def test_rising_edge_is_not_a_falling_one():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.0, 3.0])
    assert run_pixel.crossings(time, value, 1.5, falling=True).size == 0
    assert run_pixel.crossings(time, value, 1.5, falling=False) == pytest.approx([1.5])


def test_crossing_needs_matching_vectors():
    with pytest.raises(run_pixel.WaveError):
        run_pixel.crossings([0.0, 1.0], [1.0], 0.5)


# EVENTS
def test_events_come_in_time_order_with_their_contrast():
    time = np.linspace(0, 10, 101)
    logi = time / 10
    on_line = np.where((time > 2) & (time < 3), 0.0, 3.3)
    off_line = np.where((time > 6) & (time < 7), 0.0, 3.3)
    waves = {"time": time, "logi": logi, "req_on_n": on_line, "req_off_n": off_line}
    found = run_pixel.events(waves, 3.3)
    assert [kind for _, kind, _ in found] == ["ON", "OFF"]
    assert found[0][0] == pytest.approx(2.05, abs=0.06)
    assert found[1][2] == pytest.approx(0.605, abs=0.01)


def test_off_before_on_keeps_its_order():
    time = np.linspace(0, 10, 101)
    on_line = np.where(time > 8, 0.0, 3.3)
    off_line = np.where(time > 1, 0.0, 3.3)
    waves = {"time": time, "logi": time, "req_on_n": on_line, "req_off_n": off_line}
    assert [kind for _, kind, _ in run_pixel.events(waves, 3.3)] == ["OFF", "ON"]


# WAVEFORM FILE
def test_read_waves_splits_the_pairs():
    time = [0.0, 1e-6, 2e-6]
    columns = [[0, 0.1, 0.2], [2.0, 2.1, 2.2], [1.5, 1.4, 1.3], [3.3, 3.3, 0], [3.3, 3.3, 3.3], [0, 0, 0]]
    waves = run_pixel.read_waves(wave_text(time, columns))
    assert waves["vph"] == pytest.approx([2.0, 2.1, 2.2])
    assert waves["req_on_n"][-1] == 0


def test_read_waves_rejects_missing_columns():
    with pytest.raises(run_pixel.WaveError):
        run_pixel.read_waves(wave_text([0.0, 1.0], [[0, 1], [2, 3]]))


def test_read_waves_rejects_garbled_and_empty_text():
    with pytest.raises(run_pixel.WaveError):
        run_pixel.read_waves("0 1 2 x\n")
    with pytest.raises(run_pixel.WaveError):
        run_pixel.read_waves("")


# RUN NAMES
def test_photocurrent_orders_run_names():
    names = ["tt_iph_20n", "tt_iph_20p", "tt_iph_2n"]
    assert sorted(names, key=run_pixel.photocurrent) == ["tt_iph_20p", "tt_iph_2n", "tt_iph_20n"]
    assert run_pixel.photocurrent("ss_hot_iph_0.67n") == pytest.approx(0.67e-9)


def test_photocurrent_needs_one_in_the_name():
    with pytest.raises(run_pixel.WaveError):
        run_pixel.photocurrent("tt")
