import os
import sys

import pytest

TESTS = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(TESTS), "python"))

from nisref.logic import (  # noqa: E402
    parse_flow_report, parse_reset_log, reset_unknown_outputs, route_violations, timing_derates,
)


def case(name):
    with open(os.path.join(TESTS, "cases", name)) as handle:
        return handle.read()


def reset_log(unknown=0, unreached=0, checks=7305, cases=29):
    return (f"unknown output bit 4\nreset_cases = {cases}\nunreached_states = {unreached}\nchecks = {checks}\n"
            f"unknown_outputs = {unknown}\nbenches/logic_reset.sv:67: $finish called at 27755839191 (1ps)\n")


# RESET LOG

def test_reset_log_of_a_known_run():
    assert parse_reset_log(reset_log(unknown=6, unreached=1)) == {
        "reset_cases": 29, "unreached_states": 1, "checks": 7305, "unknown_outputs": 6}


def test_reset_takes_the_worst_power_up_in_either_order():
    quiet, noisy = parse_reset_log(reset_log(0)), parse_reset_log(reset_log(6))
    assert reset_unknown_outputs([quiet, noisy]) == 6
    assert reset_unknown_outputs([noisy, quiet]) == 6
    assert reset_unknown_outputs([quiet, quiet]) == 0


def test_reset_prints_unknown_outputs_of_a_stalled_search():
    stalled = parse_reset_log(reset_log(unknown=79, unreached=1))
    assert reset_unknown_outputs([parse_reset_log(reset_log()), stalled]) == 79


@pytest.mark.parametrize("results", [
    [],
    [{"reset_cases": 29, "unreached_states": 1, "checks": 7305, "unknown_outputs": 0}],
    [{"reset_cases": 29, "unreached_states": 0, "checks": 0, "unknown_outputs": 0}],
    [{"reset_cases": 0, "unreached_states": 0, "checks": 7305, "unknown_outputs": 0}],
])
def test_reset_refuses_an_incomplete_test(results):
    with pytest.raises(ValueError):
        reset_unknown_outputs(results)


@pytest.mark.parametrize("text", [
    "",
    reset_log().replace("checks = 7305\n", ""),
    reset_log().replace("unknown_outputs = 0", "unknown_outputs = x"),
    reset_log().replace("unknown_outputs = 0", "unknown_outputs = -1"),
    reset_log() + "unknown_outputs = 0\n",
    reset_log()[:40],
])
def test_reset_log_rejects_missing_or_garbled_lines(text):
    with pytest.raises(ValueError):
        parse_reset_log(text)


# ROUTE METRICS

def test_route_violations_add_routing_and_antenna_counts():
    assert route_violations(case("logic_route.json")) == 5


ROUTE = case("logic_route.json")


@pytest.mark.parametrize("text", [
    "",
    "{",
    ROUTE.replace('"detailedroute__route__drc_errors": 3,', ""),
    ROUTE.replace('"detailedroute__antenna__violating__nets": 2', '"detailedroute__antenna__violating__nets": -1'),
    ROUTE.replace('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": "3"'),
])
def test_route_violations_reject_missing_or_garbled_metrics(text):
    with pytest.raises(ValueError):
        route_violations(text)


# DERATES

def test_derates_of_the_closing_constraints():
    sdc = "create_clock -name clk -period 30517.5781 [get_ports {clk}]\nset_timing_derate -early 0.9500\n" \
          "set_timing_derate -late 1.0500\n"
    assert timing_derates(sdc) == (0.95, 1.05)


@pytest.mark.parametrize("sdc", [
    "",
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late 1.05\nset_timing_derate -late 1.10\n",
])
def test_derates_reject_missing_or_garbled_lines(sdc):
    with pytest.raises(ValueError):
        timing_derates(sdc)


# CLOSING REPORT

def test_flow_report_of_a_known_run():
    report = parse_flow_report(case("logic_flow.rpt"))
    assert report["clock_gates"] == 2
    assert report["slack"] == {("slow", "max"): 5258.501, ("slow", "min"): 0.4585,
                               ("fast", "max"): 5258.7905, ("fast", "min"): 0.1783}
    assert report["power_w"] == pytest.approx(1.5958e-08)
    assert report["leakage_w"] == pytest.approx(2.4224e-09)
    assert report["recal_power_w"] == pytest.approx(2.2435e-08)
    assert report["search_power_w"] == pytest.approx(1.0666e-07)


def test_flow_report_takes_the_worst_group_in_either_order():
    text = case("logic_flow.rpt")
    lower = text.replace("asynchronous                            0.2094", "asynchronous   -0.0500")
    assert parse_flow_report(lower)["slack"]["fast", "min"] == -0.05
    higher = text.replace("divider_1                               0.1783\n", "divider_1   0.9000\n")
    assert parse_flow_report(higher)["slack"]["fast", "min"] == 0.1783


TOTAL = "Total                9.3475e-09 4.1879e-09 2.4224e-09 1.5958e-08 100.0%"


@pytest.mark.parametrize("old, new", [
    ("== slack fast min\n", "== slack fast mine\n"),
    ("== power typical\n", "== power slow\n"),
    ("== time unit ns\n", "== time unit ps\n"),
    ("== power typical recal\n", "== power typical recall\n"),
    ("== clock gates 2\n", ""),
    ("clk                                     0.1792", "clk                                     N/A"),
    ("asynchronous                            0.2094\n"
     "clk                                     0.1792\n", "No paths found.\n"),
    (TOTAL, "Total  9.3475e-09"),
    (TOTAL + "\n", ""),
    ("Clock                6.6936e-09", "Clock                nan"),
    ("2.4297e-09 1.0666e-07", "2.4297e-09 -1.0666e-07"),
])
def test_flow_report_rejects_missing_or_garbled_sections(old, new):
    text = case("logic_flow.rpt")
    assert old in text
    with pytest.raises(ValueError):
        parse_flow_report(text.replace(old, new))
