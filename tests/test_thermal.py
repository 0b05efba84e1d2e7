import numpy as np
import pytest

from rfmeas import (ThermalError, WindowError, junction_rise, largest_across, largest_magnitude,
                    moved_db, peak, thermal_resistance)

F0 = 79e9
PERIOD = 1 / F0


def grid(periods=8, points=32):
    return np.linspace(0, periods * PERIOD, periods * points + 1)


# JUNCTION RISE
def test_thermal_resistance_of_the_kit_card():
    assert thermal_resistance(4) == pytest.approx(3260)
    assert thermal_resistance(1) == pytest.approx(11352.0, rel=1e-4)
    assert thermal_resistance([10, 1])[0] == pytest.approx(1429.1, rel=1e-4)


@pytest.mark.parametrize("nx", [0, 0.5, np.nan, -4])
def test_thermal_resistance_refuses_a_bad_size(nx):
    with pytest.raises(ThermalError):
        thermal_resistance(nx)


def test_rise_follows_the_mean_dissipation_only():
    time = grid()
    power = 2e-3 + 1.5e-3 * np.sin(2 * np.pi * F0 * time) + 0.5e-3 * np.cos(4 * np.pi * F0 * time)
    assert junction_rise(time, power, 4, 2 * PERIOD, 6 * PERIOD) == pytest.approx(6.52, rel=1e-3)
    assert junction_rise(time, power, 1, 2 * PERIOD, 6 * PERIOD) == pytest.approx(22.703, rel=1e-3)


def test_rise_needs_a_window_inside_the_data_and_numbers():
    time = grid()
    with pytest.raises(WindowError):
        junction_rise(time, np.ones_like(time), 4, 6 * PERIOD, 9 * PERIOD)
    with pytest.raises(ThermalError):
        junction_rise(time, np.full_like(time, np.nan), 4, 0, PERIOD)


def test_moved_db():
    assert moved_db(1e-3, 2e-3) == pytest.approx(3.0103, abs=1e-4)
    assert moved_db(2e-3, 1e-3) == pytest.approx(-3.0103, abs=1e-4)
    assert moved_db(1e-3, 1.0116e-3) == pytest.approx(0.0501, abs=1e-4)
    for before, after in ((0, 1e-3), (1e-3, -1e-3), (np.nan, 1e-3)):
        with pytest.raises(ThermalError):
            moved_db(before, after)


# STRESS
def test_peak_inside_the_window_only():
    time = grid()
    wave = 1.0 + 0.5 * np.sin(2 * np.pi * F0 * time) + np.where(time > 7 * PERIOD, 5.0, 0.0)
    assert peak(time, wave, PERIOD, 5 * PERIOD) == pytest.approx(1.5, abs=1e-3)
    assert -peak(time, -wave, PERIOD, 5 * PERIOD) == pytest.approx(0.5, abs=1e-3)


def test_largest_across_any_pair_in_either_order():
    time = grid()
    angle = 2 * np.pi * F0 * time
    drain = 1.2 + 0.3 * np.sin(angle)
    gate = 0.2 - 0.1 * np.sin(angle)
    source = np.full_like(time, 0.3)
    # drain and gate are furthest apart at the sine's peak: 1.5 - 0.1
    for order in ([drain, gate, source], [source, gate, drain], [gate, drain]):
        assert largest_across(time, order, 0, 4 * PERIOD) == pytest.approx(1.4, abs=1e-3)
    with pytest.raises(WindowError):
        largest_across(time, [drain], 0, PERIOD)
    with pytest.raises(WindowError):
        largest_across(time, [drain, gate[:-1]], 0, PERIOD)


def test_largest_magnitude_keeps_the_sign():
    assert largest_magnitude([-3e-3, 2e-3]) == -3e-3
    assert largest_magnitude([2e-3, -3e-3]) == -3e-3
    assert largest_magnitude([3e-3, -2e-3]) == 3e-3
    for bad in ([], [1.0, np.nan]):
        with pytest.raises(ValueError):
            largest_magnitude(bad)
