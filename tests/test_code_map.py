import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from nisref.code_map import agreement_mv, fit_temperature, fitted_value, step_extremes, step_range  # noqa: E402

TEMPERATURES = [0.0, 27.0, 70.0]


def ideal_table():
    """0.13 V a coarse code, -5 mV a parallel diode and 0.5 mV a fine code."""
    coarse, medium, fine = np.meshgrid(np.arange(8), np.arange(64), np.arange(64), indexing="ij")
    return 0.30 + 0.13 * coarse - 0.005 * medium + 0.0005 * fine


# TEMPERATURE FIT

def test_fit_recovers_a_known_quadratic():
    values = [0.8 + 1e-4 * (t - 27) - 2e-6 * (t - 27) ** 2 for t in TEMPERATURES]
    value, slope, curvature = fit_temperature(TEMPERATURES, values, 27.0)
    assert value == pytest.approx(0.8, abs=1e-12)
    assert slope == pytest.approx(1e-4, rel=1e-9)
    assert curvature == pytest.approx(-2e-6, rel=1e-9)


def test_fit_passes_through_its_points_in_any_order():
    values = [0.46, 0.44, 0.40]
    coefficients = fit_temperature(TEMPERATURES[::-1], values[::-1], 27.0)
    for temperature, value in zip(TEMPERATURES, values):
        assert fitted_value(coefficients, temperature, 27.0) == pytest.approx(value, abs=1e-12)


def test_fit_keeps_the_sign_of_a_falling_entry():
    values = [0.8 - 3e-4 * (t - 27) for t in TEMPERATURES]
    value, slope, curvature = fit_temperature(TEMPERATURES, values, 27.0)
    assert slope == pytest.approx(-3e-4, rel=1e-9)
    assert curvature == pytest.approx(0.0, abs=1e-12)
    assert fitted_value((value, slope, curvature), 45.0, 27.0) == pytest.approx(0.8 - 3e-4 * 18)


@pytest.mark.parametrize("temperatures, values", [
    ([0.0, 70.0], [0.8, 0.7]),
    ([0.0, 27.0, 27.0], [0.8, 0.79, 0.79]),
    ([0.0, 27.0, 70.0], [0.8, float("nan"), 0.7]),
    ([0.0, 27.0, 70.0], [0.8, 0.7]),
    ([], []),
    (["cold", "room", "hot"], [0.8, 0.79, 0.78]),
])
def test_fit_rejects_missing_or_garbled_points(temperatures, values):
    with pytest.raises(ValueError):
        fit_temperature(temperatures, values, 27.0)


# STEPS

def test_steps_of_an_ideal_code_map():
    largest, smallest = step_extremes(ideal_table())
    assert largest == pytest.approx(5e-3)
    assert smallest == pytest.approx(0.5e-3)


def test_largest_step_is_the_worst_whichever_comes_first():
    for first, second in ((9e-3, 10e-3), (10e-3, 9e-3)):
        table = ideal_table()
        table[3, 20:, :] -= first - 5e-3
        table[5, 40:, :] -= second - 5e-3
        largest, _ = step_extremes(table)
        assert largest == pytest.approx(10e-3)


def test_a_rising_medium_step_reads_negative():
    table = ideal_table()
    table[3, 21:, :] += 7e-3
    largest, smallest = step_extremes(table)
    assert smallest == pytest.approx(-2e-3)
    assert largest == pytest.approx(5e-3)


def test_smallest_step_is_the_worst_whichever_comes_first():
    for first, second in ((-1e-3, -3e-3), (-3e-3, -1e-3)):
        table = ideal_table()
        table[3, :, 40:] += first - 0.5e-3
        table[4, :, 20:] += second - 0.5e-3
        _, smallest = step_extremes(table)
        assert smallest == pytest.approx(-3e-3)


def test_steps_outside_the_span_are_not_counted():
    table = ideal_table()
    table[0, 10:, :] -= 7e-3  # a 12 mV step near 0.25 V
    largest, _ = step_extremes(table)
    assert largest == pytest.approx(5e-3)


def test_a_gap_between_windows_counts_as_a_step():
    coarse, medium, fine = np.meshgrid(np.arange(8), np.arange(64), np.arange(64), indexing="ij")
    table = 0.30 + 0.325 * coarse - 0.005 * medium + 0.0005 * fine  # windows 10 mV apart at mid fine
    largest, smallest = step_extremes(table)
    assert largest == pytest.approx(10e-3)
    assert smallest == pytest.approx(0.5e-3)


@pytest.mark.parametrize("table", [
    np.zeros((8, 64, 63)),
    np.zeros((7, 64, 64)),
    np.full((8, 64, 64), np.nan),
    [[0.8]],
])
def test_steps_reject_a_garbled_table(table):
    with pytest.raises(ValueError):
        step_extremes(table)


# RANGE

def test_range_of_an_ideal_code_map_is_all_it_reaches():
    table = ideal_table()
    assert step_range(table) == pytest.approx((table.min(), table.max()))


def test_range_stops_at_bad_steps_on_either_side():
    table = ideal_table()
    table[5, 1:, :] -= 4e-3  # a 9 mV step near 0.95 V
    table[1, 51:, :] += 6e-3  # a rising step near 0.2 V
    low, high = step_range(table)
    assert low == pytest.approx(table[1, 51, :].max())
    assert high == pytest.approx(table[5, 1, :].min())
    assert low < 0.5 < 0.8 < high < 1.05


def test_range_stops_at_a_gap_between_windows():
    coarse, medium, fine = np.meshgrid(np.arange(8), np.arange(64), np.arange(64), indexing="ij")
    table = 0.30 + 0.13 * coarse - 0.005 * medium + 0.0005 * fine
    table[6:] += 0.2  # opens a gap above window 5
    low, high = step_range(table)
    assert high == pytest.approx(table[5, 0, 32])
    assert low == pytest.approx(table.min())


def test_range_is_empty_when_a_bad_step_covers_the_centre():
    table = ideal_table()
    for coarse in range(8):
        table[coarse] = np.where(table[coarse] > 0.79, table[coarse] + 0.03, table[coarse])
    assert step_range(table) == (0.8, 0.8)


# AGREEMENT

def test_agreement_in_both_directions():
    assert agreement_mv(0.8005, 0.8) == pytest.approx(0.5)
    assert agreement_mv(0.8, 0.8005) == pytest.approx(0.5)


def test_agreement_takes_the_worst_whichever_comes_first():
    model = [0.500, 0.800, 1.050]
    assert agreement_mv(model, [0.501, 0.8025, 1.050]) == pytest.approx(2.5)
    assert agreement_mv(model, [0.5025, 0.801, 1.050]) == pytest.approx(2.5)


@pytest.mark.parametrize("model, transistors", [
    ([], []),
    ([0.8, 0.5], [0.8]),
    ([0.8], [float("nan")]),
    (["high"], [0.8]),
])
def test_agreement_rejects_missing_or_garbled_outputs(model, transistors):
    with pytest.raises(ValueError):
        agreement_mv(model, transistors)
