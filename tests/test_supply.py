import numpy as np
import pytest

from measure import MeasurementError, charge, entry_time, running_mean, simplify


def test_charge_of_a_constant_current():
    time = np.linspace(0, 1e-9, 11)
    assert charge(time, np.full(11, 2e-6))[-1] == pytest.approx(2e-15)


def test_charge_needs_increasing_time():
    with pytest.raises(MeasurementError):
        charge([0, 1e-9, 1e-9], [1, 1, 1])


def test_running_mean_of_a_sine_over_whole_periods_is_its_offset():
    time = np.linspace(0, 10e-9, 10001)
    current = 3.0 + np.sin(2 * np.pi * 1e9 * time)
    means = running_mean(time, charge(time, current), 2e-9, [2e-9, 5.5e-9, 10e-9])
    assert means == pytest.approx([3.0, 3.0, 3.0], abs=1e-5)


def test_running_mean_fails_outside_the_record():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        running_mean(time, charge(time, np.ones(11)), 0.5e-9, [0.2e-9])


def test_entry_is_the_last_time_off_by_more_than_the_tolerance():
    times = np.array([1, 2, 3, 4, 5, 6]) * 1e-9
    means = np.array([50, 40, 4, 7, 1, 0.5])
    assert entry_time(times, means, 0.5, 5, 1e-9) == pytest.approx(3e-9)


def test_entry_is_never_before_start():
    times = np.array([1, 2, 3]) * 1e-9
    assert entry_time(times, [10, 0, 0], 0, 5, 2e-9) == 0.0
    assert entry_time(times, [0, 0, 0], 0, 5, 2e-9) == 0.0


def test_simplify_keeps_the_corners_of_a_ramp_and_drops_the_flats():
    time = np.arange(0, 101) * 1e-12
    values = np.clip((time - 40e-12) / 20e-12, 0, 1) * 1.2
    kept = simplify(time, values, 1e-4)
    assert list(kept) == [0, 40, 60, 100]


def test_simplified_wave_stays_within_the_tolerance():
    time = np.linspace(0, 1e-9, 2001)
    values = 0.6 + 0.5 * np.tanh((time - 0.4e-9) / 30e-12) + 0.002 * np.sin(2 * np.pi * 5e9 * time)
    kept = simplify(time, values, 5e-4)
    assert len(kept) < 400
    assert np.max(np.abs(np.interp(time, time[kept], values[kept]) - values)) <= 5e-4
