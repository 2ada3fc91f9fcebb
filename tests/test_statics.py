import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from nisref.statics import false_state  # noqa: E402

RUNNING = {"vref": 0.8, "vmat": 0.8, "vbp": 0.62, "fine_top": 0.51, "bank": 0.42}


def test_running_state_passes():
    assert false_state(RUNNING, 1.62, 310e-9, 300e-9) is None
    assert false_state(RUNNING, 1.62, 310e-9) is None


def test_current_within_the_tolerance_passes_and_beyond_it_fails():
    assert false_state(RUNNING, 1.62, 350e-9, 300e-9) is None
    assert "draws 390.0 nA against 300.0 nA" in false_state(RUNNING, 1.62, 390e-9, 300e-9)
    assert "draws 150.0 nA" in false_state(RUNNING, 1.62, 150e-9, 300e-9)


def test_reversed_supply_current_fails_without_a_reference():
    reason = false_state(dict(RUNNING, vref=-0.84), 1.62, -0.95e-3)
    assert "supply current is -950000.0 nA" in reason
    assert "vref is at -0.840 V" in reason


def test_false_point_of_the_stack_fails_on_its_nodes():
    reason = false_state(dict(RUNNING, vmat=-0.71, bank=18.2), 1.62, 320e-9, 300e-9)
    assert "vmat is at -0.710 V" in reason
    assert "bank is at 18.200 V" in reason
    assert "vref" not in reason


def test_node_above_the_supply_fails():
    assert false_state(dict(RUNNING, vbp=1.65), 1.62, 300e-9) is None
    assert "vbp is at 1.700 V" in false_state(dict(RUNNING, vbp=1.70), 1.62, 300e-9)


def test_garbled_values_fail():
    assert "vref is at nan V" in false_state(dict(RUNNING, vref=math.nan), 1.62, 300e-9)
    assert "supply current is nan nA" in false_state(RUNNING, 1.62, math.nan)
    with pytest.raises(TypeError):
        false_state(RUNNING, 1.62, None)
    with pytest.raises(AttributeError):
        false_state(None, 1.62, 300e-9)
