import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from nisref.recalibration import (  # noqa: E402
    WaveError, code_change, errors_after, high_spans, target_moves, wake_excursion, wake_windows,
)

TIME = np.linspace(0.0, 10e-3, 10001)  # 1 us steps


def pulse(start, end, high=1.8):
    return np.where((TIME >= start) & (TIME < end), high, 0.0)


# SPANS AND WINDOWS

def test_spans_find_every_pulse_and_one_left_high():
    logic = pulse(1e-3, 2e-3) + pulse(5e-3, 20e-3)
    spans = high_spans(TIME, logic, 0.9)
    assert len(spans) == 2
    assert spans[0] == pytest.approx((1e-3, 2e-3), abs=1.5e-6)
    assert spans[1] == pytest.approx((5e-3, 10e-3), abs=1.5e-6)


def test_windows_keep_only_wake_ups_after_done():
    cmp_en = pulse(0, 3e-3) + pulse(4e-3, 4.5e-3) + pulse(7e-3, 7.5e-3)
    done = pulse(3e-3, 20e-3)
    windows = wake_windows(TIME, cmp_en, done, 0.9)
    assert [round(rise * 1e3, 2) for rise, _ in windows] == [4.0, 7.0]


def test_code_change_finds_the_first_move_inside_the_span():
    code = np.where(TIME < 4.2e-3, 40, 41) + np.where(TIME >= 6e-3, 1, 0)
    assert code_change(TIME, code, 4e-3, 5e-3) == pytest.approx(4.2e-3, abs=1.5e-6)
    assert code_change(TIME, code, 4.5e-3, 5.5e-3) is None


# EXCURSION

def wake_case(kick, step):
    """vref at 0.8 V with a kick of kick volts decaying in 20 us at a wake-up at 4 ms, and a code step at 4.2 ms."""
    after = TIME >= 4e-3
    vref = 0.8 + kick * after * np.exp(-(TIME - 4e-3) / 20e-6)
    moved = TIME >= 4.2e-3
    vref = vref + step * moved * (1 - np.exp(-(TIME - 4.2e-3) / 10e-6))
    code = np.where(moved, 33, 32)
    return vref, code


def test_excursion_is_the_kick_and_not_the_step():
    vref, code = wake_case(kick=2e-3, step=0.6e-3)
    windows = [(4e-3, 4.3e-3)]
    assert wake_excursion(TIME, vref, code, windows, TIME[-1]) == pytest.approx([2e-3], rel=0.01)
    vref, code = wake_case(kick=0.0, step=0.6e-3)
    assert wake_excursion(TIME, vref, code, windows, TIME[-1])[0] < 1e-6


def test_excursion_sees_a_kick_after_the_code_change_in_either_sign():
    # The band runs from 0.8000 to 0.8006 V, so a fall of 1.5 mV from 0.8006 V leaves it by 0.9 mV
    for sign, expected in ((1, 1.5e-3), (-1, 0.9e-3)):
        vref, code = wake_case(kick=0.0, step=0.6e-3)
        vref = vref + sign * 1.5e-3 * (TIME >= 4.3e-3) * np.exp(-(TIME - 4.3e-3) / 20e-6)
        result = wake_excursion(TIME, vref, code, [(4e-3, 4.3e-3)], TIME[-1])[0]
        assert result == pytest.approx(expected, rel=0.05)


def test_excursion_refuses_overlapping_windows():
    vref, code = wake_case(kick=0.0, step=0.0)
    with pytest.raises(WaveError):
        wake_excursion(TIME, vref, code, [(4e-3, 4.3e-3), (3e-3, 3.5e-3)], TIME[-1])


# ERROR AFTER EACH RECALIBRATION

def test_errors_are_read_before_the_next_wake_up_and_at_the_end():
    target = np.full_like(TIME, 0.8)
    vref = 0.8 + np.where(TIME < 5e-3, 3e-3, -1e-3)
    windows = [(2e-3, 2.2e-3), (6e-3, 6.2e-3)]
    errors = errors_after(TIME, vref, target, windows, TIME[-1], 5e-6)
    assert errors == pytest.approx([1e-3, 1e-3], rel=1e-6)
    errors = errors_after(TIME, vref, target, [(1e-3, 1.2e-3), (4e-3, 4.2e-3)], TIME[-1], 5e-6)
    assert errors == pytest.approx([3e-3, 1e-3], rel=1e-6)


def test_errors_are_read_before_a_target_move():
    target = 0.8 + np.where(TIME >= 8e-3, 2e-3, 0.0)
    vref = np.full_like(TIME, 0.8005)
    windows = [(2e-3, 2.2e-3), (6e-3, 6.2e-3)]
    assert target_moves(TIME, target, 1e-4) == pytest.approx([7.999e-3], abs=1.5e-6)
    errors = errors_after(TIME, vref, target, windows, TIME[-1], 5e-6, moves=target_moves(TIME, target, 1e-4))
    assert errors == pytest.approx([0.5e-3, 0.5e-3], rel=1e-6)
    errors = errors_after(TIME, vref, target, windows, TIME[-1], 5e-6)
    assert errors == pytest.approx([0.5e-3, 1.5e-3], rel=1e-6)


# GARBLED INPUT

def test_garbled_waves_fail():
    with pytest.raises(WaveError):
        high_spans(TIME, np.ones(5), 0.9)
    with pytest.raises(WaveError):
        high_spans(TIME[::-1], np.ones_like(TIME), 0.9)
    broken = np.ones_like(TIME)
    broken[10] = np.nan
    with pytest.raises(WaveError):
        wake_windows(TIME, broken, broken, 0.9)
