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
    BUFFER_POINTS, PINS, SOURCE, TOP_CODE, Model, Points, compile_model, fit_parameters, line_levels, table_schedule,
    write_card,
)
from nisref.ngspice import SimulationError  # noqa: E402

GENERATOR = os.path.join(ROOT, "model", "nisref_matrix_buffer_va.py")
VDD = 1.6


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
    assert words[:4] == ["Nmodel", "vdd", "0", "vref"] and words[4:-1] == PINS and words[-1] == "nisref_mb"
    renamed = model.instance("Nx", "supply", "ground", "out", {"c1": "coarse1"}).split()
    assert renamed[:5] == ["Nx", "supply", "ground", "out", "coarse1"] and renamed[5] == "c2"
    with pytest.raises(ValueError):
        model.instance(pins=["c1"])
    with pytest.raises(ValueError):
        model.instance(pins={"c9": "x"})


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
    write_card(card, fit_parameters(points))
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


def test_missing_card_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    model = Model(str(tmp_path), str(tmp_path / "missing.osdi"), str(tmp_path / "missing.model"), VDD)
    with pytest.raises(SimulationError):
        model.sweep(27.0)
