import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from nisref.model import (  # noqa: E402
    BUFFER_POINTS, MEDIUM_MOVE, PINS, SOURCE, TOP_CODE, Model, Points, SLOW_STEP, Timeline, code_drift,
    compile_model, fit_parameters, line_levels, line_parameters, measure_behaviour, medium_steps, other_supply,
    step_codes, supply_ends, table_schedule, time_constant, walk, write_card,
)
from nisref.ngspice import SimulationError  # noqa: E402

GENERATOR = os.path.join(ROOT, "model", "nisref_matrix_buffer_va.py")
VDD = 1.8
BEHAVIOUR = {"tau": 12e-6, "tau_buffer": 1e-6, "idd_off": 360e-9, "idd_comparator": 500e-9, "idd_line": 10e-9,
             "line_level_1": 0.5, "line_level_2": 0.8, "line_level_3": 1.05, "line_low_1": 2e-3, "line_low_2": -3e-3,
             "line_low_3": 1e-3, "line_high_1": 1e-3, "line_high_2": -1e-3, "line_high_3": 0.5e-3}


def test_committed_model_is_the_generator_output():
    written = subprocess.run([sys.executable, GENERATOR, "--stdout"], capture_output=True, text=True, check=True).stdout
    with open(SOURCE) as source:
        text = source.read()
    assert text == written
    assert "nisref_matrix_buffer_va.py" in text.splitlines()[0]


def test_card_sets_every_parameter_of_the_model():
    with open(SOURCE) as source:
        declared = set(re.findall(r"parameter real (\w+)", source.read()))
    points = Points(VDD, (0.0, 27.0, 70.0))
    for table in points.tables.values():
        table[:] = 0.1
    assert set(fit_parameters(points)) == declared
    assert set(fit_parameters(points, BEHAVIOUR)) == declared


def test_schedule_visits_every_table_entry_once():
    seen = {}
    for code, entries in table_schedule():
        line_levels(code)
        for table, index in entries:
            seen.setdefault(table, []).append(index)
    assert sorted(seen["bank"]) == list(range(64))
    assert sorted(seen["coarse"]) == list(range(8))
    assert sorted(seen["fine"]) == list(range(64))
    assert seen["top"] == [0]
    assert (TOP_CODE, [("top", 0)]) in table_schedule()


@pytest.mark.parametrize("start, end", [((7, 0, 63), (3, 32, 0)), ((3, 0, 32), (1, 17, 33)), ((0, 63, 0), (7, 0, 63))])
def test_walk_moves_one_coarse_line_and_a_few_branches_at_a_time(start, end):
    path = walk(start, end)
    assert path[-1] == end
    for before, after in zip([start] + path, path):
        assert abs(after[0] - before[0]) <= 1 and abs(after[1] - before[1]) <= MEDIUM_MOVE
        assert (after[0] != before[0]) + (after[1] != before[1]) + (after[2] != before[2]) == 1
    assert walk(end, end) == []


def test_line_levels_of_one_code():
    levels = line_levels((3, 10, 42))
    assert [levels[f"c{index}"] for index in range(1, 8)] == [1, 1, 1, 0, 0, 0, 0]
    assert sum(levels[f"m{index}"] for index in range(1, 64)) == 10 and levels["m10"] == 1 and levels["m11"] == 0
    assert [levels[f"f{bit}"] for bit in range(6)] == [0, 1, 0, 1, 0, 1]
    with pytest.raises(ValueError):
        line_levels((8, 0, 0))


def test_instance_lists_the_pins_in_port_order():
    model = Model("unused", "unused.osdi", "unused.model", VDD)
    words = model.instance().split()
    assert words[:5] == ["Nmodel", "vdd", "0", "vref", "cmp_en"] and words[5:-1] == PINS and words[-1] == "nisref_mb"
    renamed = model.instance("Nx", "supply", "ground", "out", {"c1": "coarse1"}, cmp_en="enable").split()
    assert renamed[:6] == ["Nx", "supply", "ground", "out", "enable", "coarse1"] and renamed[6] == "c2"
    with pytest.raises(ValueError):
        model.instance(pins=["c1"])
    with pytest.raises(ValueError):
        model.instance(pins={"c9": "x"})


def test_instance_overrides_the_time_constant():
    model = Model("unused", "unused.osdi", "unused.model", VDD)
    assert model.instance(tau=25e-6).split()[-2:] == ["nisref_mb", "tau=2.5e-05"]
    assert "tau=" not in model.instance()
    for wrong in (0.0, -1e-6, float("nan")):
        with pytest.raises(ValueError):
            model.instance(tau=wrong)


# SETTLING, CURRENT AND DRIFT MEASURES

def test_time_constant_of_one_pole_on_a_coarse_time_axis():
    time = np.concatenate(([0.0], np.arange(100e-6, 600e-6, 13e-6)))
    rising = 0.8 + 0.005 * (1 - np.exp(-(time - 100e-6) / 18e-6)) * (time >= 100e-6)
    assert time_constant(time, rising, 100e-6, time[-1]) == pytest.approx(18e-6, rel=1e-6)
    falling = 1.6 - rising
    assert time_constant(time, falling, 100e-6, time[-1]) == pytest.approx(18e-6, rel=1e-6)
    assert time_constant(time, falling, 100e-6, time[-1]) != pytest.approx(36e-6, rel=0.2)


def test_time_constant_of_two_poles_adds_the_fast_one_roughly():
    time = np.linspace(0, 400e-6, 4001)
    slow, fast = 20e-6, 2e-6
    response = 1 - (slow * np.exp(-time / slow) - fast * np.exp(-time / fast)) / (slow - fast)
    assert time_constant(time, response, 0.0, time[-1]) == pytest.approx(slow + fast, rel=0.03)


@pytest.mark.parametrize("time, values, start, end", [
    (np.linspace(0, 1e-3, 101), np.full(101, 0.8), 0.0, 1e-3),
    (np.linspace(0, 1e-3, 101), np.linspace(0.8, 0.9, 101), 2e-3, 3e-3),
    (np.linspace(0, 1e-3, 101), np.linspace(0.8, 0.9, 100), 0.0, 1e-3),
    (np.linspace(0, 1e-3, 101), np.full(101, np.nan), 0.0, 1e-3),
    (np.linspace(1e-3, 0, 101), np.linspace(0.8, 0.9, 101), 0.0, 1e-3),
])
def test_time_constant_rejects_a_missing_or_garbled_step(time, values, start, end):
    with pytest.raises(ValueError):
        time_constant(time, values, start, end)


def test_code_drift_in_ppm_and_mv_per_kelvin():
    ppm, mv_per_k = code_drift([0.0, 27.0, 45.0, 70.0], [0.500, 0.5035, 0.5063, 0.507])
    assert mv_per_k == pytest.approx(0.1, rel=1e-9)
    assert ppm == pytest.approx(0.007 / (0.5042 * 70) * 1e6, rel=1e-9)
    with pytest.raises(ValueError):
        code_drift([27.0, 27.0], [0.8, 0.81])
    with pytest.raises(ValueError):
        code_drift([0.0, 70.0], [0.8])


def test_step_codes_and_medium_steps():
    assert step_codes((3, 10, 42)) == ((3, 9, 42), (3, 10, 42))
    assert step_codes((3, 0, 42)) == ((3, 1, 42), (3, 0, 42))
    with pytest.raises(ValueError):
        step_codes((3, 64, 0))
    codes = [(3, 0, 32), (3, 1, 32), (3, 2, 32), (2, 2, 32), (2, 3, 32), (2, 3, 33), (2, 11, 33), (2, 10, 33)]
    assert medium_steps(codes) == [1, 2, 4, 7]


def test_supply_ends_of_each_corner():
    assert other_supply(1.8) == 1.62 and other_supply(1.62) == 1.98 and other_supply(1.98) == 1.62
    assert supply_ends(1.8) == [1.62, 1.98] and supply_ends(1.62) == [1.98] and supply_ends(1.98) == [1.62]


CODES = {"0p50": (1, 17, 33), "0p80": (3, 10, 42), "1p05": (5, 11, 33)}


def test_timeline_rises_in_medium_and_ends_on_the_slow_step():
    timeline = Timeline(100e-6, 1.8, CODES["0p80"], CODES)
    moments = [moment for moment, _ in timeline.codes]
    assert timeline.codes[:2] == [(0.0, (3, 9, 42)), (100e-6, (3, 10, 42))]
    assert timeline.codes[-2][1] == SLOW_STEP[0] and timeline.codes[-1] == (timeline.slow_step, SLOW_STEP[1])
    assert moments == sorted(moments) and timeline.stop > timeline.slow_step
    for (_, before), (_, after) in zip(timeline.codes[:-1], timeline.codes[1:-1]):
        assert after[1] >= before[1]
    visited = [code for _, code in timeline.codes]
    assert all(code in visited for code in CODES.values())
    steps = [(excursion.name, excursion.end) for excursion in timeline.excursions]
    assert steps == [("0p80", 1.62), ("0p80", 1.98), ("1p05", 1.62), ("1p05", 1.98), ("0p50", 1.62), ("0p50", 1.98),
                     ("slow", 1.62)]
    assert [excursion.name for excursion in Timeline(100e-6, 1.62, CODES["0p80"], CODES).excursions] == \
        ["0p80", "1p05", "0p50", "slow"]
    shapes = timeline.line_shapes()
    assert shapes["c1"] == 1 and shapes["m9"] == 1 and shapes["m10"].startswith("pwl(")


def test_behaviour_figures_from_known_waveforms():
    timeline = Timeline(100e-6, 1.8, CODES["0p80"], CODES)
    supply_points = timeline.supply_points()
    events = [moment for moment, _ in supply_points + timeline.codes] + [timeline.enable, timeline.swap,
                                                                        timeline.disable]
    time = np.union1d(np.linspace(0, timeline.stop, 400001), events)
    supply = np.interp(time, *zip(*supply_points))
    moments = [moment for moment, _ in timeline.codes]
    outputs = np.array([0.4 + 0.002 * code[1] + 0.1 * code[0] for _, code in timeline.codes])
    level = outputs[np.searchsorted(moments, time, side="left").clip(1) - 1]
    settling = np.exp(-np.clip(time - timeline.step, 0, None) / 15e-6) * 0.002
    level = level - np.where(time > timeline.step, settling, 0.0)
    late = time > timeline.slow_step
    level = np.where(late, 1.224 + 0.002 * np.exp(-np.clip(time - timeline.slow_step, 0, None) / 20e-6), level)
    vref = level + np.where(supply < 1.8, 0.004, 0.002) * (supply - 1.8)
    current = 366e-9 + 20e-9 * (supply - 1.8)
    current = current + np.where((time > timeline.enable) & (time <= timeline.swap), 500e-9, 0.0)
    current = current + np.where((time > timeline.swap) & (time <= timeline.disable), 400e-9, 0.0)
    figures = measure_behaviour(time, None, vref, current, timeline)
    assert figures["tau_vref"] == pytest.approx(15e-6, rel=1e-3)
    assert figures["tau_vref_slow"] == pytest.approx(20e-6, rel=1e-3)
    assert figures["line"][("0p80", 1.62)] == pytest.approx(0.004, rel=1e-3)
    assert figures["line"][("1p05", 1.98)] == pytest.approx(0.002, rel=1e-3)
    assert figures["line"][("slow", 1.62)] == pytest.approx(0.004, rel=1e-3)
    assert figures["level"]["1p05"] == pytest.approx(0.4 + 0.022 + 0.5, abs=1e-6)
    assert figures["idd_off"] == pytest.approx(366e-9, rel=1e-6)
    assert figures["idd_on_above"] == pytest.approx(866e-9, rel=1e-6)
    assert figures["idd_on_below"] == pytest.approx(766e-9, rel=1e-6)
    assert figures["idd_line"] == pytest.approx(20e-9, rel=1e-3)
    assert "tau_vmat" not in figures


def test_line_parameters_in_output_order_and_one_sided_corners():
    figures = {"level": {"0p80": 0.8, "0p50": 0.5, "1p05": 1.05, "slow": 1.1},
               "line": {("0p80", 1.62): -4e-3, ("0p80", 1.98): -1e-3, ("0p50", 1.62): 2e-3, ("0p50", 1.98): 1e-3,
                        ("1p05", 1.62): 3e-3, ("1p05", 1.98): 0.5e-3, ("slow", 1.62): 1e-3}}
    parameters = line_parameters(figures, 1.8)
    assert [parameters[f"line_level_{point}"] for point in (1, 2, 3)] == [0.5, 0.8, 1.05]
    assert parameters["line_low_2"] == -4e-3 and parameters["line_high_2"] == -1e-3
    one_sided = {"level": figures["level"], "line": {key: value for key, value in figures["line"].items()
                                                     if key[1] == 1.98}}
    parameters = line_parameters(one_sided, 1.62)
    assert parameters["line_low_1"] == parameters["line_high_1"] == 1e-3
    del one_sided["level"]["0p50"]
    with pytest.raises(SimulationError):
        line_parameters(one_sided, 1.62)


# COMPILED MODEL

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    """A model whose tables follow simple rules, so that every output has a known answer.

    Bank 0.45 V less 5 mV a diode and 0.1 mV/K, coarse 0.13 V a code, fine 0.5 mV a code, a buffer
    1 mV under its input, and a source compliance at 1.2 V.
    """
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    directory = str(tmp_path_factory.mktemp("model"))
    points = Points(VDD, (0.0, 27.0, 70.0))
    rows = np.array(points.temperatures)[:, None]
    points.tables["bank"][:] = 0.45 - 0.005 * np.arange(64) + 1e-4 * (rows - 27.0)
    points.tables["coarse"][:] = 0.13 * np.arange(8)
    points.tables["fine"][:] = 0.0005 * np.arange(64)
    points.tables["top"][:] = 1.2
    points.tables["buffer"][:] = points.buffer_step * np.arange(BUFFER_POINTS) - 0.001
    card = os.path.join(directory, "nisref_mb.model")
    write_card(card, fit_parameters(points, BEHAVIOUR))
    return Model(directory, compile_model(directory), card, VDD)


def expected(coarse, medium, fine, temperature=27.0):
    vmat = 0.45 - 0.005 * medium + 1e-4 * (temperature - 27.0) + 0.13 * coarse + 0.0005 * fine
    return min(vmat, 1.2) - 0.001


def test_model_sweep_gives_known_outputs(compiled):
    table = compiled.sweep(27.0)
    for code in [(0, 0, 0), (0, 0, 1), (0, 1, 0), (3, 10, 42), (5, 63, 33), (6, 0, 0), (7, 0, 63)]:
        assert table[code] == pytest.approx(expected(*code), abs=1e-9)


def test_model_follows_the_fitted_temperature(compiled):
    warm = compiled.sweep(47.0)
    assert warm[3, 10, 42] == pytest.approx(expected(3, 10, 42, 47.0), abs=1e-9)
    curve = compiled.temperature_curve((3, 10, 42), [0.0, 35.0, 70.0])
    assert curve == pytest.approx([expected(3, 10, 42, t) for t in (0.0, 35.0, 70.0)], abs=1e-9)


def test_reachable_range_includes_the_compliance(compiled):
    low, high = compiled.reachable(27.0)
    assert low == pytest.approx(expected(0, 63, 0), abs=1e-9)
    assert high == pytest.approx(1.199, abs=1e-9)


def test_model_settles_draws_current_and_follows_the_supply(compiled):
    # The test tables put the codes of CODES at 0.5105, 0.81 and 1.0605 V and the slow step's code at
    # 1.06 V, which the line points at 0.5, 0.8 and 1.05 V place 4 % above the second and beyond the third
    figures = compiled.behaviour(CODES, 27.0)
    # Two poles of 12 and 1 us cover 63 % of a step in about 12.9 us
    assert figures["tau_vref"] == pytest.approx(12.9e-6, rel=0.02)
    assert figures["tau_vref_slow"] == pytest.approx(12.9e-6, rel=0.02)
    assert figures["idd_off"] == pytest.approx(360e-9, rel=1e-6)
    assert figures["idd_on"] == pytest.approx(860e-9, rel=1e-6)
    assert figures["idd_line"] == pytest.approx(10e-9, rel=1e-4)
    assert figures["level"]["0p80"] == pytest.approx(0.81, abs=1e-6)
    assert figures["line"][("0p80", 1.62)] == pytest.approx(-2.84e-3, rel=1e-3)
    assert figures["line"][("0p80", 1.98)] == pytest.approx(-0.94e-3, rel=1e-3)
    assert figures["line"][("slow", 1.62)] == pytest.approx(1e-3, rel=1e-3)


def test_time_constant_override_on_the_instance(compiled, tmp_path):
    model = Model(str(tmp_path), compiled.osdi, compiled.card, VDD)
    model.instance = lambda *args, **fields: Model.instance(model, *args, **{**fields, "tau": 30e-6})
    assert model.behaviour(CODES, 27.0)["tau_vref"] == pytest.approx(30.9e-6, rel=0.02)


def test_missing_card_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    model = Model(str(tmp_path), str(tmp_path / "missing.osdi"), str(tmp_path / "missing.model"), VDD)
    with pytest.raises(SimulationError):
        model.sweep(27.0)
