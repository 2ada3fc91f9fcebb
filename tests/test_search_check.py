import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from nisref.measure import trim_search  # noqa: E402
from nisref.search_check import (  # noqa: E402
    RESET_CODE, Case, CaseError, Schedule, Settling, Timing, Waves, build_cases, build_load_cases, code_flag,
    expect_settling, expected_code, judge, logic_inputs, logic_outputs, off_grid_target, pack_code, range_flag,
    readback_misses, stimulus, strap_levels, trial_margin,
)

PERIOD = 1 / 32768
VDD = 1.8
SCHEDULE = {"synchroniser": 2, "WAIT": 9, "COARSE": 9, "MEDIUM": 18, "FINE": 18, "SETTLE": 3}


def table(medium_step=0.004, lsb=0.0005):
    coarse, medium, fine = np.meshgrid(np.arange(8), np.arange(64), np.arange(64), indexing="ij")
    return 0.2 + 0.1 * coarse + medium_step * (63 - medium) + lsb * fine


# EXPECTED CODE

def test_expected_code_of_a_known_target():
    # Window tops are 0.468 + 0.1 k, so 0.7012 V takes coarse 3, where 0.768 - 0.004 g falls
    # below it from g = 17 and 0.684 + 0.0005 f stays below it up to f = 34
    assert expected_code(table(), 0.7012) == (3, 17, 34)
    assert expected_code(table(medium_step=0.008), 0.7012) != (3, 17, 34)
    assert expected_code(table(lsb=0.001), 0.7012) != (3, 17, 34)


def test_expected_code_agrees_with_the_binary_search():
    outputs = table()
    for target in np.linspace(0.3, 1.5, 97):
        search = trim_search(lambda coarse, medium, fine: outputs[coarse, medium, fine], target)
        assert expected_code(outputs, target) == search[:3]


def test_targets_beyond_the_range_end_on_the_extremes():
    assert expected_code(table(), 2.0) == (7, 0, 63)
    assert expected_code(table(), 0.0) == (0, 63, 0)
    assert code_flag((7, 0, 63)) == 1 and code_flag((0, 63, 0)) == 1 and code_flag((3, 17, 34)) == 0


@pytest.mark.parametrize("outputs, target", [
    (np.zeros((8, 64, 63)), 0.7),
    (np.zeros((7, 64, 64)), 0.7),
    (np.full((8, 64, 64), np.nan), 0.7),
    (table(), float("nan")),
    ([[0.5]], 0.7),
])
def test_expected_code_rejects_garbled_input(outputs, target):
    with pytest.raises(ValueError):
        expected_code(outputs, target)


# MARGINS AND OFF-GRID TARGETS

@pytest.mark.parametrize("offset", [3e-6, -3e-6])
def test_trial_margin_is_the_nearest_trial(offset):
    # The first trial is coarse 3, medium 0, fine 32 and every other output lies 0.5 mV or more away
    first = table()[3, 0, 32]
    assert trial_margin(table(), first + offset) == pytest.approx(3e-6, abs=1e-9)


def test_off_grid_target_lies_halfway_between_fine_outputs():
    outputs = table()
    target = off_grid_target(outputs, 0.7012, 10e-6)
    coarse, medium, fine = expected_code(outputs, target)
    assert target - outputs[coarse, medium, fine] == pytest.approx(0.25e-3, abs=1e-9)
    assert trial_margin(outputs, target) >= 10e-6


def test_flat_outputs_give_no_off_grid_target():
    with pytest.raises(CaseError):
        off_grid_target(np.full((8, 64, 64), 0.25), 0.25, 10e-6)


def test_range_flag_inside_outside_and_near_an_end():
    assert range_flag((0.2, 1.4), 0.8, 0.02) == 0
    assert range_flag((0.2, 1.4), 1.45, 0.02) == 1
    assert range_flag((0.2, 1.4), 0.05, 0.02) == 1
    assert range_flag((0.2, 1.4), 1.39, 0.02) is None
    assert range_flag((0.2, 1.4), 0.19, 0.02) is None


@pytest.mark.parametrize("reachable", [(1.4, 0.2), (0.2, float("nan")), (0.5, 0.5)])
def test_range_flag_rejects_a_garbled_range(reachable):
    with pytest.raises(ValueError):
        range_flag(reachable, 0.8, 0.02)


# SCHEDULE AND TIMING

def test_schedule_edges():
    schedule = Schedule(SCHEDULE)
    assert [schedule.begin[state] for state in ("WAIT", "COARSE", "MEDIUM", "FINE", "SETTLE", "DONE")] == \
        [2, 11, 20, 38, 56, 59]
    assert schedule.done_edge == 59
    assert schedule.middle_edge("MEDIUM") == 29
    assert schedule.middle_edge("DONE") == 62


def test_schedule_rejects_a_missing_state():
    with pytest.raises(ValueError):
        Schedule({key: value for key, value in SCHEDULE.items() if key != "FINE"})


def test_first_edge_after_release():
    timing = Timing(PERIOD, 5e-6)
    assert timing.first_edge(10e-6) == pytest.approx(5e-6 + PERIOD)
    assert timing.first_edge(5e-6 + PERIOD) == pytest.approx(5e-6 + 2 * PERIOD)
    assert timing.first_edge(0) == pytest.approx(5e-6)
    assert timing.edge(10e-6, 59) == pytest.approx(5e-6 + 59 * PERIOD)


def test_reset_falls_a_quarter_period_after_the_middle_edge():
    timing, schedule = Timing(PERIOD, 5e-6), Schedule(SCHEDULE)
    case = Case("reset_fine", 0.7, (3, 17, 34), 0, first_target=0.9, state="FINE")
    run = stimulus(case, timing, schedule, 10e-6)
    assert run.reset == pytest.approx(5e-6 + 47 * PERIOD + PERIOD / 4)
    assert run.release == pytest.approx(run.reset + 2 * PERIOD)
    assert run.stop == pytest.approx(timing.edge(run.release, 62))


# CO-SIMULATION NODE ORDER

DECKS = ("calibration.sp", "line_transient.sp", "recalibration.sp")


def logic_lists(deck):
    with open(os.path.join(ROOT, "benches", deck)) as source:
        text = source.read().replace("\n+", " ")
    match = re.search(r"alogic\s*\[([^\]]*)\]\s*\[([^\]]*)\]", text)
    return match.group(1).split(), match.group(2).split()


@pytest.mark.parametrize("deck", DECKS)
def test_logic_outputs_follow_the_decks(deck):
    assert logic_lists(deck)[1] == [f"d_{name}" for name in logic_outputs()]


@pytest.mark.parametrize("deck", DECKS)
def test_logic_inputs_follow_the_decks_with_the_straps_tied(deck):
    straps = [name for name in logic_inputs() if name.startswith(("code_in", "load"))]
    assert len(straps) == 17
    assert logic_lists(deck)[0] == ["d_strap_low" if name in straps else f"d_{name}" for name in logic_inputs()]


def test_wrapper_words_in_header_order():
    outputs = logic_outputs()
    assert len(outputs) == 94 and len(set(outputs)) == 94
    # The 15-bit code word comes first, then the 31-bit words, each from its most significant bit
    assert outputs[:15] == [f"code_out{bit}" for bit in range(14, -1, -1)]
    assert outputs[15] == "m21" and outputs[43:46] == ["range_error", "done", "cmp_en"]
    inputs = logic_inputs()
    assert len(inputs) == 23
    assert inputs[0] == "code_in14" and inputs[15:] == ["load_search", "load", "recal_sel1", "recal_sel0",
                                                        "recal_en", "cmp", "rst_n", "clk"]


# WAVEFORMS

NAMES = ["time", "vref", "vtarget", "rst_n", "done", "range_error", "cmp_en", "coarse_code", "medium_code",
         "fine_code", "coarse_breaks", "medium_breaks", "read_coarse", "read_medium", "read_fine"]


def steps(time, points):
    """Piecewise-constant signal: value of the last (start, value) point at or before each time."""
    values = np.zeros_like(time)
    for start, value in points:
        values[time >= start] = value
    return values


def run_waves(case, done_shift=0.0, code=None, flag=0, vref=None, done=True, reset_code=RESET_CODE, read=None,
              cmp_en_pulse=None):
    """Waveforms of a run that ends on code, with code_out reading read from the given time where that is given,
    and cmp_en high again over the given (start, end)."""
    timing, schedule = Timing(PERIOD, 5e-6), Schedule(SCHEDULE)
    run = stimulus(case, timing, schedule, 10e-6)
    schedule = schedule.loaded(case.load)
    due = timing.edge(run.release, schedule.done_edge) + done_shift
    settle = timing.edge(run.release, schedule.begin["SETTLE"])
    taken = timing.edge(run.release, schedule.begin["WAIT"] + 9) if case.load else settle
    code = code or case.code
    marks = [due - 1e-9, due + 1e-9, settle - 1e-9, settle + 1e-9, taken - 1e-9, taken + 1e-9]
    time = np.union1d(np.linspace(0, run.stop, 4000), marks)
    cmp_en = [(0, VDD), (settle, 0)] + ([] if cmp_en_pulse is None else [(cmp_en_pulse[0], VDD), (cmp_en_pulse[1], 0)])
    columns = {
        "time": time,
        "vref": steps(time, [(0, 0.3), (settle, case.target + 2e-4 if vref is None else vref)]),
        "vtarget": np.full_like(time, case.target),
        "rst_n": steps(time, [(run.release, VDD)]),
        "done": steps(time, [(due, VDD if done else 0)]),
        "range_error": steps(time, [(due, VDD * flag)]),
        "cmp_en": steps(time, cmp_en),
        "coarse_code": steps(time, [(0, reset_code[0]), (taken, code[0])]),
        "medium_code": steps(time, [(0, reset_code[1]), (settle, code[1])]),
        "fine_code": steps(time, [(0, reset_code[2]), (settle, code[2])]),
        "coarse_breaks": np.zeros_like(time),
        "medium_breaks": np.zeros_like(time),
    }
    for index, (name, pins) in enumerate((("read_coarse", "coarse_code"), ("read_medium", "medium_code"),
                                          ("read_fine", "fine_code"))):
        columns[name] = columns[pins].copy()
        if read is not None:
            columns[name][time >= read[0]] = read[1][index]
    return Waves(NAMES, np.column_stack([columns[name] for name in NAMES])), timing, Schedule(SCHEDULE), run


def judged(case, **changes):
    waves, timing, schedule, run = run_waves(case, **changes)
    return judge(case, waves, timing, schedule, VDD, run)


CASE = Case("sweep_00", 0.7012, (3, 17, 34), 0)


def test_a_clean_run_passes():
    misses, result = judged(CASE)
    assert misses == []
    assert result["code"] == (3, 17, 34)
    assert result["error"] == pytest.approx(2e-4, abs=1e-9)
    assert result["done_periods"] == pytest.approx(58.84, abs=0.01)


def test_a_wrong_code_is_a_miss():
    misses, _ = judged(CASE, code=(3, 17, 33))
    assert any("expected 3/17/34" in miss for miss in misses)


@pytest.mark.parametrize("shift", [PERIOD, -PERIOD])
def test_done_a_period_off_is_a_miss(shift):
    misses, _ = judged(CASE, done_shift=shift)
    assert any(miss.startswith("done at") for miss in misses)


def test_no_done_cannot_be_judged():
    with pytest.raises(CaseError):
        judged(CASE, done=False)


def test_a_large_error_needs_the_flag():
    contract = Case("contract_1p450", 1.45, None, None)
    misses, _ = judged(contract, code=(7, 0, 63), vref=1.425)
    assert misses == ["error 25.00 mV with no range_error"]
    misses, _ = judged(contract, code=(7, 0, 63), vref=1.425, flag=1)
    assert misses == []


def test_an_unexpected_flag_is_a_miss():
    misses, _ = judged(CASE, flag=1)
    assert "range_error 1, expected 0" in misses


def test_outputs_during_reset_are_checked():
    case = Case("reset_wait", 0.7012, (3, 17, 34), 0, first_target=0.9, state="WAIT")
    misses, _ = judged(case)
    assert misses == []
    misses, _ = judged(case, reset_code=(0, 0, 31))
    assert any(miss.startswith("outputs 0/0/31") for miss in misses)
    assert any(miss.startswith("in reset: code 0/0/31") for miss in misses)


def test_a_missing_vector_cannot_be_judged():
    waves, timing, schedule, run = run_waves(CASE)
    del waves.columns["medium_breaks"]
    with pytest.raises(CaseError):
        judge(CASE, waves, timing, schedule, VDD, run)


def test_a_short_run_cannot_be_judged():
    waves, timing, schedule, run = run_waves(CASE)
    run.stop *= 1.1
    with pytest.raises(CaseError):
        judge(CASE, waves, timing, schedule, VDD, run)


def test_waveform_file_is_read_by_name(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(done)\n 0 0\n 1e-3 0\n 2e-3 1.8\n")
    waves = Waves.read(path)
    assert waves.first_rise("done", 0.9, 0) == pytest.approx(1.5e-3)
    assert waves.first_rise("done", 0.9, 1.6e-3) is None
    assert waves.at("done", 1.75e-3) == pytest.approx(1.35)


@pytest.mark.parametrize("text", [
    " time v(done)\n 0 0\n 1e-3 zero\n",
    " time v(done)\n 0 0\n 1e-3\n",
    " time v(done)\n",
    " v(vref) v(done)\n 0 0\n 1e-3 1.8\n",
    " time v(done)\n 1e-3 0\n 0 1.8\n",
])
def test_garbled_waveform_files_fail(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(CaseError):
        Waves.read(path)


# CASE LIST

def test_case_list_from_the_definition():
    import tomllib
    with open(os.path.join(ROOT, "tests", "cases", "logic_bench.toml"), "rb") as source:
        definition = tomllib.load(source)
    outputs = table()
    cases = build_cases(definition, outputs, (float(outputs.min()), float(outputs.max())))
    names = [case.name for case in cases]
    assert len(names) == len(set(names))
    assert {f"reset_{state}" for state in ("wait", "coarse", "medium", "fine", "settle", "done")} <= set(names)
    for case in cases:
        if case.code is not None:
            assert case.code == expected_code(outputs, case.target)
        if case.name.startswith("sweep"):
            assert case.flag == 0 and trial_margin(outputs, case.target) >= 10e-6
        if case.name.startswith("outside"):
            assert case.flag == 1
    above = next(case for case in cases if case.name == "edge_top2_above")
    below = next(case for case in cases if case.name == "edge_top2_below")
    assert above.code[0] == 3 and below.code[0] == 2


# TRACKING

from nisref.search_check import (  # noqa: E402
    Recal, RecalCase, RecalStimulus, build_recal_cases, carry_moves, fine_step, judge_recal, pulses, recal_stimulus,
    track_step, trial_misses, window_target,
)

RECAL = {"select": 3, "interval_periods": 64, "track_periods": 6, "settle_periods": 3, "carry_steps": 10,
         "decision_margin_uv": 20}


def test_track_step_moves_one_fine_step_each_way():
    assert track_step((3, 17, 34), True, 10) == (3, 17, 35)
    assert track_step((3, 17, 34), False, 10) == (3, 17, 33)


def test_track_step_carries_into_medium_past_a_fine_end():
    assert track_step((3, 17, 63), True, 10) == (3, 16, 53)
    assert track_step((3, 17, 0), False, 10) == (3, 18, 10)


def test_track_step_stops_at_a_medium_end():
    assert track_step((3, 0, 63), True, 10) == (3, 0, 63)
    assert track_step((3, 63, 0), False, 10) == (3, 63, 0)
    assert track_step((3, 0, 0), False, 10) == (3, 1, 10)


def test_carry_moves_of_a_known_table():
    # A medium step of 4 mV against 10 fine steps of 0.5 mV leaves 1 mV short either way
    up, down = carry_moves(table(), 10)
    assert up.shape == down.shape == (8, 63)
    assert np.allclose(up, -1e-3) and np.allclose(down, 1e-3)
    up, down = carry_moves(table(medium_step=0.008), 10)
    assert np.allclose(up, 3e-3)


@pytest.mark.parametrize("steps", [0, 63, 70])
def test_carry_moves_reject_a_carry_that_does_not_fit(steps):
    with pytest.raises(ValueError):
        carry_moves(table(), steps)


def test_fine_step_is_the_larger_neighbour():
    outputs = table()
    outputs[3, 17, 35:] += 1e-3
    assert fine_step(outputs, (3, 17, 34)) == pytest.approx(1.5e-3)
    assert fine_step(outputs, (3, 17, 0)) == pytest.approx(0.5e-3)
    assert fine_step(outputs, (3, 17, 63)) == pytest.approx(0.5e-3)


def test_window_target_ends_on_the_highest_and_lowest_fine_code():
    outputs = table()
    high, fine_high = window_target(outputs, 3, 17, True, 10e-6)
    low, fine_low = window_target(outputs, 3, 17, False, 10e-6)
    assert expected_code(outputs, high) == (3, 17, fine_high)
    assert expected_code(outputs, low) == (3, 17, fine_low)
    assert fine_high == 39 and fine_low == 32


def test_recal_rejects_an_interval_unlike_the_select():
    with pytest.raises(ValueError):
        Recal(dict(RECAL, interval_periods=128))
    with pytest.raises(KeyError):
        Recal({key: value for key, value in RECAL.items() if key != "carry_steps"})


def test_wake_edges_count_the_first_interval_from_done():
    recal = Recal(RECAL)
    assert recal.cycle == 73
    assert recal.wake_edges(59, 3) == [124, 197, 270]


def test_trial_misses_follow_the_sign_of_the_error():
    recal = Recal(RECAL)
    outputs = table()
    good = [(1e-3, (3, 17, 34), (3, 17, 35), -2e-4), (2e-3, (3, 17, 35), (3, 17, 34), 3e-4)]
    misses, carries = trial_misses(good, recal, outputs)
    assert misses == [] and carries == []
    swapped = [(1e-3, (3, 17, 34), (3, 17, 33), -2e-4)]
    assert len(trial_misses(swapped, recal, outputs)[0]) == 1
    close = [(1e-3, (3, 17, 34), (3, 17, 33), -1e-5)]
    assert trial_misses(close, recal, outputs)[0] == []


def test_trial_misses_measure_a_carry():
    recal = Recal(RECAL)
    misses, carries = trial_misses([(1e-3, (3, 17, 63), (3, 16, 53), -2e-4)], recal, table())
    assert misses == [] and carries == [pytest.approx(-1e-3)]


def test_pulses_of_a_known_signal():
    time = np.linspace(0, 10e-3, 10001)
    level = steps(time, [(0, 0), (2e-3, VDD), (3e-3, 0), (6e-3, VDD)])
    waves = Waves(["time", "cmp_en"], np.column_stack([time, level]))
    found = pulses(waves, "cmp_en", VDD / 2, 0)
    assert len(found) == 2
    assert found[0] == (pytest.approx(2e-3, abs=2e-6), pytest.approx(3e-3, abs=2e-6))
    assert found[1][0] == pytest.approx(6e-3, abs=2e-6) and found[1][1] is None


def test_recal_case_list_from_the_definition():
    import tomllib
    with open(os.path.join(ROOT, "tests", "cases", "logic_bench.toml"), "rb") as source:
        definition = tomllib.load(source)
    outputs = table()
    reachable = (float(outputs.min()), float(outputs.max()))
    recal, cases = build_recal_cases(definition["recal"], outputs, reachable, 0.02, 10e-6)
    names = {case.name for case in cases}
    assert {"recal_track_up", "recal_track_down", "recal_carry_up", "recal_carry_down", "recal_end_top",
            "recal_end_below", "recal_off", "recal_reset_track", "recal_reset_track_settle", "recal_load_direct",
            "recal_load_search"} == names
    for case in cases:
        if case.kind != "reset" and case.load is None:
            assert case.code == expected_code(outputs, case.first_target)
    direct = next(case for case in cases if case.name == "recal_load_direct")
    found = expected_code(outputs, direct.first_target)
    assert direct.code == direct.code_in == found[:2] + (found[2] - 6,)
    assert direct.intervals == 6 + 4
    searched = next(case for case in cases if case.name == "recal_load_search")
    assert searched.code_in[0] == expected_code(outputs, searched.first_target)[0] + 1
    assert searched.code == expected_code(outputs, searched.first_target, searched.code_in[0])
    carry_up = next(case for case in cases if case.name == "recal_carry_up")
    assert carry_up.target > outputs[carry_up.code[0], carry_up.code[1], 63]
    end = next(case for case in cases if case.name == "recal_end_top")
    assert end.final_code == (end.code[0], 0, 63)


# TRACKING WAVEFORMS

def recal_waves(case, moves, sense=1, skip=None):
    """Waveforms of a tracking run whose trials step the fine code as moves gives, +1 or -1 each."""
    timing, schedule, recal = Timing(PERIOD, 5e-6), Schedule(SCHEDULE), Recal(RECAL)
    run = recal_stimulus(case, timing, schedule, recal, 10e-6)
    outputs = table()
    done = timing.edge(run.release, schedule.done_edge)
    settle = timing.edge(run.release, schedule.begin["SETTLE"])
    marks = [done - 1e-9, done + 1e-9, settle - 1e-9, settle + 1e-9]
    for wake in run.wakes:
        marks += [wake - 1e-9, wake + 1e-9, wake + 6 * PERIOD - 1e-9, wake + 6 * PERIOD + 1e-9]
    time = np.union1d(np.linspace(0, run.stop, 20000), marks)
    code, codes, cmp_en = list(case.code), [(0, case.code)], [(0, VDD), (settle, 0)]
    for index, wake in enumerate(run.wakes):
        if index == skip:
            continue
        cmp_en += [(wake, VDD), (wake + 6 * PERIOD, 0)]
        code = list(track_step(tuple(code), sense * moves[index] > 0, 10))
        codes.append((wake + 6 * PERIOD, tuple(code)))
    columns = {
        "time": time,
        "vref": np.zeros_like(time),
        "vtarget": np.interp(time, *zip(*run.target)),
        "rst_n": steps(time, [(run.release, VDD)]),
        "done": steps(time, [(done, VDD)]),
        "range_error": np.zeros_like(time),
        "cmp_en": steps(time, cmp_en),
        "coarse_code": steps(time, [(start, value[0]) for start, value in codes]),
        "medium_code": steps(time, [(start, value[1]) for start, value in codes]),
        "fine_code": steps(time, [(start, value[2]) for start, value in codes]),
        "coarse_breaks": np.zeros_like(time),
        "medium_breaks": np.zeros_like(time),
    }
    for start, value in codes:
        columns["vref"][time >= start] = outputs[value]
    for name, pins in (("read_coarse", "coarse_code"), ("read_medium", "medium_code"), ("read_fine", "fine_code")):
        columns[name] = columns[pins]
    waves = Waves(NAMES, np.column_stack([columns[name] for name in NAMES]))
    return judge_recal(case, waves, timing, schedule, recal, outputs, VDD, run)


def track_case():
    outputs = table()
    first = float(outputs[3, 17, 34] + outputs[3, 17, 35]) / 2
    return RecalCase("recal_track_up", "track", first, first + 2.5e-3, (3, 17, 34), 0, 8, 0)


def test_a_tracking_run_that_follows_the_target_passes():
    # Six steps up cross the target 2.5 mV higher, and the code then dithers across it
    misses, result = recal_waves(track_case(), [1, 1, 1, 1, 1, 1, -1, 1])
    assert misses == []
    assert result["code"] == (3, 17, 40) and result["trials"] == 8


def test_a_tracker_that_steps_away_is_a_miss():
    misses, _ = recal_waves(track_case(), [1] * 8, sense=-1)
    assert any(miss.startswith("trial 1 ") for miss in misses)
    assert any(miss.startswith("error") for miss in misses)


def test_a_missing_wake_up_is_a_miss():
    misses, _ = recal_waves(track_case(), [1, 1, 1, 1, 1, 1, -1, 1], skip=3)
    assert "7 wake-ups after done, expected 8" in misses


# STORED CODE

def definition():
    import tomllib
    with open(os.path.join(ROOT, "tests", "cases", "logic_bench.toml"), "rb") as source:
        return tomllib.load(source)


def test_search_with_a_fixed_coarse_code():
    outputs = table()
    # 0.7012 V lies in window 2 as well (0.2 + 0.2 + 0.004 g + 0.0005 f), where medium 0 and fine 3 reach it
    assert expected_code(outputs, 0.7012, coarse=2) == (2, 0, 63)
    assert expected_code(outputs, 0.6012, coarse=2) == (2, 17, 34)
    for target in np.linspace(0.3, 1.3, 41):
        for coarse in (0, 4, 7):
            found = trim_search(lambda c, m, f: outputs[c, m, f], target, coarse)
            assert found[0] == coarse and found[:3] == expected_code(outputs, target, coarse)
            assert all(trial[0] == coarse for trial in found[4])
    with pytest.raises(ValueError):
        expected_code(outputs, 0.7, coarse=8)
    with pytest.raises(ValueError):
        trim_search(lambda c, m, f: outputs[c, m, f], 0.7, -1)


def test_loaded_schedules():
    schedule = Schedule(SCHEDULE)
    assert schedule.loaded(None) is schedule
    searched, direct = schedule.loaded("search"), schedule.loaded("direct")
    assert (searched.begin["MEDIUM"], searched.begin["FINE"], searched.begin["SETTLE"], searched.done_edge) == \
        (11, 29, 47, 50)
    assert (direct.begin["SETTLE"], direct.done_edge) == (11, 14)
    assert direct.middle_edge("SETTLE") == 12 and searched.middle_edge("MEDIUM") == 20
    with pytest.raises(ValueError):
        schedule.loaded("stored")


def test_code_packing_and_straps():
    assert pack_code((5, 21, 42)) == 5 << 12 | 21 << 6 | 42
    assert pack_code((7, 63, 63)) == 2 ** 15 - 1
    with pytest.raises(ValueError):
        pack_code((8, 0, 0))
    case = Case("reset_load_direct_settle", 0.5, (6, 6, 36), 0, state="SETTLE", load="direct", code_in=(6, 6, 36),
                first_code_in=(3, 33, 3))
    levels = strap_levels(case)
    assert levels["load"] == (1, 1) and levels["load_search"] == (0, 0)
    assert sum(after << bit for bit, (_, after) in ((bit, levels[f"code_in{bit}"]) for bit in range(15))) == \
        pack_code((6, 6, 36))
    assert sum(before << bit for bit, (before, _) in ((bit, levels[f"code_in{bit}"]) for bit in range(15))) == \
        pack_code((3, 33, 3))
    with pytest.raises(ValueError):
        strap_levels(CASE)


def test_load_case_list_from_the_definition():
    outputs = table()
    cases = build_load_cases(definition(), outputs, (float(outputs.min()), float(outputs.max())))
    names = [case.name for case in cases]
    assert len(names) == len(set(names))
    assert {f"load_search_c{coarse}" for coarse in range(8)} <= set(names)
    assert {f"reset_load_search_{state}" for state in ("wait", "medium", "fine", "done")} | \
        {f"reset_load_direct_{state}" for state in ("wait", "settle", "done")} <= set(names)
    ends = {case.code_in for case in cases if case.load == "direct"}
    assert {(coarse, medium, fine) for coarse in (0, 7) for medium in (0, 63) for fine in (0, 63)} <= ends
    for case in cases:
        if case.load == "direct":
            assert case.code == case.code_in and case.target == outputs[case.code]
        else:
            assert case.code == expected_code(outputs, case.target, case.code_in[0])
            assert case.code_in[1:] == (21, 42)
        assert case.flag == code_flag(case.code)
    inside = next(case for case in cases if case.name == "load_search_c4")
    assert not code_flag(inside.code) and expected_code(outputs, inside.target)[0] != 4
    assert next(case for case in cases if case.name == "load_search_c3_above").code == (3, 0, 63)
    assert next(case for case in cases if case.name == "load_search_c0_below").code == (0, 63, 0)
    reset = next(case for case in cases if case.name == "reset_load_search_fine")
    assert (reset.first_code_in[0], reset.code_in[0]) == (6, 1)


def test_a_load_definition_outside_its_states_is_refused():
    bad = definition()
    bad["load"]["reset"] = [{"state": "MEDIUM", "mode": "direct", "before": [1, 2, 3], "after": [3, 2, 1]}]
    outputs = table()
    with pytest.raises(ValueError):
        build_load_cases(bad, outputs, (float(outputs.min()), float(outputs.max())))


def test_settling_expectations_of_loads():
    outputs = table()
    cases = build_load_cases(definition(), outputs, (float(outputs.min()), float(outputs.max())))
    slow = Settling(200e-6, 2e-6, 3 * PERIOD, 2.5 * PERIOD - 1.2e-6)
    updated = expect_settling(cases, outputs, slow, 20e-6)
    for before, after in zip(cases, updated):
        if before.load == "direct":
            assert after == before
        elif after.code is not None:
            assert after.code[0] == before.code_in[0]
            assert after.code == slow.search(outputs, before.target, coarse=before.code_in[0])[0]
            assert after.flag == code_flag(after.code)
    assert any(after.code != before.code for before, after in zip(cases, updated) if before.load == "search")


DIRECT = Case("load_direct_5_28_35", 0.8575, (5, 28, 35), 0, load="direct", code_in=(5, 28, 35))
SEARCHED = Case("load_search_c5", 0.84175, (5, 32, 35), 0, load="search", code_in=(5, 21, 42))


@pytest.mark.parametrize("case, periods", [(DIRECT, 13.84), (SEARCHED, 49.84)])
def test_a_clean_load_passes(case, periods):
    misses, result = judged(case)
    assert misses == []
    assert result["code"] == case.code and result["done_periods"] == pytest.approx(periods, abs=0.01)


@pytest.mark.parametrize("case", [DIRECT, SEARCHED])
@pytest.mark.parametrize("shift", [PERIOD, -PERIOD])
def test_done_of_a_load_off_its_edge_is_a_miss(case, shift):
    misses, _ = judged(case, done_shift=shift)
    assert any(miss.startswith("done at") for miss in misses)


def test_a_direct_load_that_wakes_the_comparator_is_a_miss():
    misses, _ = judged(DIRECT, cmp_en_pulse=(0.36e-3, 0.38e-3))
    assert "cmp_en high after WAIT" in misses


def test_a_direct_load_of_another_code_is_a_miss():
    misses, _ = judged(DIRECT, code=(5, 28, 34))
    assert any(miss.startswith("applies 5/28/34") for miss in misses)
    misses, _ = judged(DIRECT, code=(4, 28, 35))
    assert any(miss.startswith("coarse leaves") for miss in misses)


def test_a_direct_load_that_settles_after_done_is_a_miss():
    waves, timing, schedule, run = run_waves(DIRECT)
    done_at = timing.edge(run.release, schedule.loaded("direct").done_edge)
    waves.columns["vref"][(waves.time > done_at) & (waves.time < done_at + 20e-6)] -= 0.015
    misses, _ = judge(DIRECT, waves, timing, schedule, VDD, run)
    assert any(miss.startswith("vref 15.00 mV from its final value") for miss in misses)


def test_a_searched_load_that_leaves_its_coarse_code_is_a_miss():
    misses, _ = judged(SEARCHED, code=(4, 32, 35))
    assert any(miss.startswith("coarse leaves the stored code 5") for miss in misses)


def test_readback_is_judged_while_done_is_high():
    waves, timing, schedule, run = run_waves(CASE)
    due = timing.edge(run.release, schedule.done_edge)
    assert readback_misses(waves, VDD / 2) == []
    misses, _ = judged(CASE, read=(due + 20e-6, (3, 17, 33)))
    assert any(miss.startswith("code_out 3/17/33 while the pins show 3/17/34") for miss in misses)
    # Before done code_out is not judged, and a difference at a single edge is the edge itself
    assert judged(CASE, read=(0, (0, 0, 0)))[0] != []
    waves, timing, schedule, run = run_waves(CASE, read=(due + 20e-6, (3, 17, 33)))
    waves.columns["done"][:] = 0
    assert readback_misses(waves, VDD / 2) == []
    time = np.array([0, 1e-3, 1e-3 + 1e-10, 2e-3])
    edge = Waves(NAMES, np.column_stack([time] + [np.full(4, VDD)] * 6 + [np.array([3, 3, 4, 4])] * 3
                                        + [np.zeros(4)] * 2 + [np.array([3, 4, 4, 4])] * 3))
    assert readback_misses(edge, VDD / 2) == []


def test_a_load_reset_is_judged_on_the_second_load():
    case = Case("reset_load_direct_settle", 0.5, (6, 6, 36), 0, first_target=0.6, state="SETTLE", load="direct",
                code_in=(6, 6, 36), first_code_in=(3, 33, 3))
    timing, schedule = Timing(PERIOD, 5e-6), Schedule(SCHEDULE)
    run = stimulus(case, timing, schedule, 10e-6)
    assert run.reset == pytest.approx(5e-6 + 12 * PERIOD + PERIOD / 4)
    assert run.stop == pytest.approx(timing.edge(run.release, 17))
