import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from nisref.measure import (  # noqa: E402
    box_drift_ppm, control_levels, line_regulation_mv_per_v, linear_slope, power_exponent, slope_breakdown, trim_search,
)

TEMPERATURES = [0, 10, 20, 27, 35, 45, 55, 70]


# BOX DRIFT

def test_drift_of_a_linear_slope():
    voltages = [0.8 + 100e-6 * (t - 27) for t in TEMPERATURES]
    assert box_drift_ppm(TEMPERATURES, voltages, 0.8) == pytest.approx(125.0, rel=1e-9)


def test_drift_takes_the_box_of_a_curved_output():
    voltages = [0.8 - 2e-6 * (t - 35) ** 2 for t in TEMPERATURES]
    spread = 2e-6 * 35 ** 2
    assert box_drift_ppm(TEMPERATURES, voltages, 0.8) == pytest.approx(spread / (0.8 * 70) * 1e6)


def test_drift_is_the_same_in_either_order_and_sign():
    rising = [0.8 + 50e-6 * t for t in TEMPERATURES]
    falling = [0.8 - 50e-6 * t for t in TEMPERATURES]
    expected = 50e-6 * 70 / (0.8 * 70) * 1e6
    assert box_drift_ppm(TEMPERATURES, rising, 0.8) == pytest.approx(expected)
    assert box_drift_ppm(TEMPERATURES[::-1], rising[::-1], 0.8) == pytest.approx(expected)
    assert box_drift_ppm(TEMPERATURES, falling, 0.8) == pytest.approx(expected)


@pytest.mark.parametrize("temperatures, voltages, nominal", [
    ([], [], 0.8),
    ([27], [0.8], 0.8),
    ([0, 70], [0.8], 0.8),
    ([0, 70], [0.8, float("nan")], 0.8),
    ([27, 27], [0.8, 0.81], 0.8),
    ([0, 70], [0.8, 0.81], 0.0),
    (["0", "hot"], [0.8, 0.81], 0.8),
])
def test_drift_rejects_missing_or_garbled_points(temperatures, voltages, nominal):
    with pytest.raises(ValueError):
        box_drift_ppm(temperatures, voltages, nominal)


# LINE REGULATION

def test_line_regulation_of_a_known_slope():
    supplies = [1.62, 1.71, 1.8, 1.89, 1.98]
    voltages = [0.8 + 5e-3 * (v - 1.8) for v in supplies]
    assert line_regulation_mv_per_v(supplies, voltages) == pytest.approx(5.0)
    assert line_regulation_mv_per_v(supplies[::-1], voltages[::-1]) == pytest.approx(5.0)
    falling = [0.8 - 5e-3 * (v - 1.8) for v in supplies]
    assert line_regulation_mv_per_v(supplies, falling) == pytest.approx(5.0)


def test_line_regulation_rejects_bad_input():
    with pytest.raises(ValueError):
        line_regulation_mv_per_v([1.8, 1.8], [0.8, 0.9])
    with pytest.raises(ValueError):
        line_regulation_mv_per_v([1.62, 1.98], [0.8])
    with pytest.raises(ValueError):
        line_regulation_mv_per_v([1.62, 1.98], [0.8, math.inf])


# TRIM SEARCH

def ideal_matrix(coarse, medium, fine):
    return 0.46 + 0.13 * coarse - 0.005 * medium + 0.0005 * (fine - 32)


def brute_force(target):
    coarse = min(k for k in range(8) if ideal_matrix(k, 0, 32) > target)
    medium = min(g for g in range(64) if ideal_matrix(coarse, g, 32) < target)
    fine = max(f for f in range(64) if ideal_matrix(coarse, medium, f) < target)
    return coarse, medium, fine


@pytest.mark.parametrize("target", [0.5012, 0.8003, 0.8049, 1.0497, 0.6631])
def test_trim_search_lands_one_lsb_below_the_target(target):
    coarse, medium, fine, range_error, trials = trim_search(ideal_matrix, target)
    assert (coarse, medium, fine) == brute_force(target)
    assert 0 < target - ideal_matrix(coarse, medium, fine) <= 0.0005
    assert not range_error
    assert len(trials) == 3 + 6 + 6


def test_trim_search_runs_coarse_before_medium_before_fine():
    *_, trials = trim_search(ideal_matrix, 0.8)
    assert trials[0] == (3, 0, 32, ideal_matrix(3, 0, 32))
    assert trials[3][:3] == (trials[3][0], 31, 32)
    assert all(trial[1] == 0 for trial in trials[:3])
    assert all(trial[2] == 32 for trial in trials[:9])


@pytest.mark.parametrize("target", [0.05, 1.6])
def test_trim_search_flags_targets_out_of_range(target):
    *_, range_error, _ = trim_search(ideal_matrix, target)
    assert range_error


def test_trim_search_rejects_a_failed_point():
    with pytest.raises(ValueError):
        trim_search(lambda *code: float("nan"), 0.8)


# CONTROL LINES

def test_control_levels_are_thermometer_and_binary():
    levels = control_levels(3, 5, 37, 1.8)
    assert [levels[f"c{i}"] for i in range(1, 8)] == [1.8, 1.8, 1.8, 0, 0, 0, 0]
    assert sum(1 for i in range(1, 64) if levels[f"m{i}"]) == 5
    assert levels["m5"] == 1.8 and levels["m6"] == 0
    assert [levels[f"f{b}"] for b in range(6)] == [1.8, 0, 1.8, 0, 0, 1.8]


def test_control_levels_reject_codes_out_of_range():
    for code in [(8, 0, 0), (0, 64, 0), (0, 0, -1)]:
        with pytest.raises(ValueError):
            control_levels(*code, 1.8)


# SLOPE BREAKDOWN

def test_linear_slope_of_a_known_line():
    values = [0.4 - 120e-6 * t for t in TEMPERATURES]
    assert linear_slope(TEMPERATURES, values) == pytest.approx(-120e-6)
    assert linear_slope(TEMPERATURES[::-1], values[::-1]) == pytest.approx(-120e-6)


def test_power_exponent_of_a_known_law():
    currents = [40e-9 * ((t + 273.15) / 300.15) ** 0.81 for t in TEMPERATURES]
    assert power_exponent(TEMPERATURES, currents) == pytest.approx(0.81)
    falling = [1 / current for current in currents]
    assert power_exponent(TEMPERATURES, falling) == pytest.approx(-0.81)


@pytest.mark.parametrize("values", [[1.0, 0.0, 1.0], [1.0, -1.0, 2.0], [1.0, float("nan"), 1.0]])
def test_power_exponent_rejects_non_positive_values(values):
    with pytest.raises(ValueError):
        power_exponent([0, 27, 70], values)


def stack_points(bank_slope=-1.1e-3, fine_slope=20e-6, segment_slope=1.0e-3, offset_slope=5e-6, exponent=0.8):
    points = []
    for t in TEMPERATURES:
        bank = 0.40 + bank_slope * (t - 27)
        fine_top = bank + 0.016 + fine_slope * (t - 27)
        vmat = fine_top + 0.384 + segment_slope * (t - 27)
        current = 40e-9 * ((t + 273.15) / 300.15) ** exponent
        points.append({"vref": vmat + 1e-3 + offset_slope * (t - 27), "vmat": vmat, "fine_top": fine_top,
                       "bank": bank, "reference": current, "leg_b": current / 6.0})
    return points


def test_breakdown_splits_the_stack():
    figures, missing = slope_breakdown(TEMPERATURES, stack_points())
    assert not missing
    assert figures["slope_bank_uv_per_k"] == pytest.approx(-1100)
    assert figures["slope_fine_uv_per_k"] == pytest.approx(20)
    assert figures["slope_segments_uv_per_k"] == pytest.approx(1000)
    assert figures["slope_buffer_uv_per_k"] == pytest.approx(5)
    assert figures["slope_vref_uv_per_k"] == pytest.approx(-1100 + 20 + 1000 + 5)
    assert figures["current_exponent"] == pytest.approx(0.8)
    assert figures["leg_ratio_exponent"] == pytest.approx(0.0, abs=1e-9)


def test_breakdown_reports_unnamed_matrix_nodes_as_missing():
    points = stack_points()
    for point in points:
        point["fine_top"] = None
    figures, missing = slope_breakdown(TEMPERATURES, points)
    assert set(missing) == {"slope_segments_uv_per_k", "slope_fine_uv_per_k"}
    assert figures["slope_bank_uv_per_k"] == pytest.approx(-1100)


@pytest.mark.parametrize("broken", ["vref", "vmat"])
def test_breakdown_needs_the_output_and_the_matrix_voltage(broken):
    points = stack_points()
    points[3][broken] = None
    with pytest.raises(ValueError):
        slope_breakdown(TEMPERATURES, points)


def test_breakdown_reports_unread_bias_currents_as_missing():
    points = stack_points()
    points[3]["leg_b"] = None
    figures, missing = slope_breakdown(TEMPERATURES, points)
    assert missing == ["leg_ratio_exponent"]
    assert figures["current_exponent"] == pytest.approx(0.8)
    points[3]["reference"] = None
    figures, missing = slope_breakdown(TEMPERATURES, points)
    assert missing == ["current_exponent", "leg_ratio_exponent"]


def test_breakdown_needs_one_point_per_temperature():
    with pytest.raises(ValueError):
        slope_breakdown(TEMPERATURES, stack_points()[:-1])
