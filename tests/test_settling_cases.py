import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from nisref.search_check import (  # noqa: E402
    Case, Settling, SettlingCase, _approach, build_settling_cases, expect_settling, expected_code, halfway_targets,
    settled_search, settling_loss,
)

PERIOD = 1 / 32768
TRIAL = 3 * PERIOD
SAMPLE = 2.5 * PERIOD - 1.2e-6
DEFINITION = {"range_margin_mv": 20, "trial_margin_uv": 10,
              "settling": {"tau_us": [10, 30], "hardest": 2, "fractions": [0.5], "margin_uv": 20}}


def table(medium_step=0.004, lsb=0.0005):
    coarse, medium, fine = np.meshgrid(np.arange(8), np.arange(64), np.arange(64), indexing="ij")
    return 0.2 + 0.1 * coarse + medium_step * (63 - medium) + lsb * fine


# TWO POLES

def test_one_pole_approach():
    matrix, vref = _approach((0.7, 0.7), 0.8, 20e-6, 0.0, 20e-6)
    assert matrix == vref == pytest.approx(0.8 - 0.1 * math.exp(-1))


def test_two_pole_approach_against_a_fine_integration():
    tau, tau_buffer, step = 20e-6, 3e-6, 1e-9
    matrix, vref = 0.70, 0.72
    for _ in range(int(50e-6 / step)):
        matrix, vref = matrix + (0.8 - matrix) * step / tau, vref + (matrix - vref) * step / tau_buffer
    assert _approach((0.70, 0.72), 0.8, tau, tau_buffer, 50e-6)[1] == pytest.approx(vref, abs=1e-6)
    equal = _approach((0.70, 0.72), 0.8, tau, tau, 50e-6)[1]
    assert equal == pytest.approx(_approach((0.70, 0.72), 0.8, tau, tau * (1 + 1e-6), 50e-6)[1], abs=1e-6)


# SEARCH AROUND A SETTLING MODEL

def test_fast_settling_ends_on_the_expected_code():
    outputs = table()
    for target in np.linspace(0.35, 1.0, 27) + 0.000125:
        code, least, closest = settled_search(outputs, target, 1e-7, 0.0, TRIAL, SAMPLE)
        assert code == expected_code(outputs, target) and least > 0 and closest == least


def test_a_searched_load_settles_from_the_reset_code():
    outputs = table()
    for target in np.linspace(0.75, 0.95, 21) + 0.000125:
        code, least, _ = settled_search(outputs, target, 1e-7, 0.0, TRIAL, SAMPLE, coarse=6)
        assert code == expected_code(outputs, target, 6) and least > 0
    # The first medium trial of coarse 7 follows a step of about 0.7 V from the reset code, which a slow
    # matrix pole leaves unsettled at the sample, while a full search has come close in its coarse trials
    target = float(outputs[7, 31, 32]) - 0.00225
    assert settled_search(outputs, target, 30e-6, 3e-6, TRIAL, SAMPLE, coarse=7)[1] < 0
    assert settled_search(outputs, target, 1e-7, 0.0, TRIAL, SAMPLE, coarse=7)[1] > 0


def test_slow_settling_misses_and_shows_a_negative_margin():
    outputs = table()
    results = [(target, *settled_search(outputs, target, 60e-6, 3e-6, TRIAL, SAMPLE))
               for target in np.linspace(0.35, 1.0, 101) + 0.000125]
    missed = [least for target, code, least, _ in results if code != expected_code(outputs, target)]
    assert missed and max(missed) < 0


@pytest.mark.parametrize("tau, tau_buffer, sample", [(0.0, 0.0, SAMPLE), (20e-6, -1e-6, SAMPLE), (20e-6, 0.0, TRIAL * 2)])
def test_settled_search_rejects_bad_timing(tau, tau_buffer, sample):
    with pytest.raises(ValueError):
        settled_search(table(), 0.7, tau, tau_buffer, TRIAL, sample)


def test_settling_loss_in_both_directions():
    outputs = table()
    target = float(outputs[3, 17, 34] + outputs[3, 17, 35]) / 2
    assert settling_loss(outputs, target, (3, 17, 34), (3, 17, 34)) == 0
    assert settling_loss(outputs, target, (3, 17, 33), (3, 17, 34)) == pytest.approx(0.0005)
    assert settling_loss(outputs, target, (3, 17, 35), (3, 17, 34)) == pytest.approx(0.0)
    assert settling_loss(outputs, target, (3, 16, 34), (3, 17, 34)) == pytest.approx(0.0035)


# CASES

def test_halfway_targets_lie_between_the_fine_outputs_of_their_code():
    outputs = table()
    targets = halfway_targets(outputs, (outputs.min(), outputs.max()), 0.02, 10e-6)
    assert targets
    for target in targets[::50]:
        coarse, medium, fine = expected_code(outputs, target)
        assert outputs[coarse, medium, fine] < target < outputs[coarse, medium, fine + 1]
        assert target - outputs[coarse, medium, fine] == pytest.approx(0.00025)


def test_settling_cases_at_every_time_constant():
    outputs = table()
    settling = Settling(20e-6, 3e-6, TRIAL, SAMPLE)
    cases = build_settling_cases(DEFINITION, outputs, (outputs.min(), outputs.max()), settling)
    assert len(cases) == 3 * 2
    assert sorted({case.tau for case in cases}) == pytest.approx([10e-6, 30e-6])
    hardest = {case.target for case in cases[:4]}
    assert len({expected_code(outputs, target)[0] for target in hardest}) == 2
    assert all(isinstance(case, SettlingCase) and case.settled == expected_code(outputs, case.target) for case in cases)
    with pytest.raises(ValueError):
        build_settling_cases({**DEFINITION, "settling": {**DEFINITION["settling"], "tau_us": [0]}}, outputs,
                             (outputs.min(), outputs.max()), settling)
    with pytest.raises(KeyError):
        build_settling_cases({"range_margin_mv": 20, "trial_margin_uv": 10}, outputs,
                             (outputs.min(), outputs.max()), settling)


def test_expectations_follow_the_settling_model():
    outputs = table()
    settling = Settling(60e-6, 3e-6, TRIAL, SAMPLE)
    targets = np.linspace(0.35, 1.0, 101) + 0.000125
    target = next(value for value in targets
                  if settling.search(outputs, value)[0] != expected_code(outputs, value)
                  and settling.search(outputs, value)[2] > 20e-6)
    code = settling.search(outputs, target)[0]
    plain = Case("plain", target, expected_code(outputs, target), 0)
    slow = SettlingCase("slow", target, expected_code(outputs, target), 0, tau=60e-6)
    fast = SettlingCase("fast", target, expected_code(outputs, target), 0, tau=1e-7)
    updated = expect_settling([plain, slow, fast, Case("contract", target)], outputs, settling, 20e-6)
    assert updated[0].code == code and updated[0].flag == 0
    assert updated[1].code == code and updated[1].flag == int(code[2] in (0, 63))
    assert updated[2].code == expected_code(outputs, target)
    assert updated[3].code is None
    assert expect_settling([plain], outputs, settling, 1.0)[0].code is None
