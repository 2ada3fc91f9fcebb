import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from nisref.models import kit_resistor_header  # noqa: E402

KIT = "/pdk/sky130A"


def header(passive="res_typical__cap_typical", resistors=1):
    lines = [f".include {KIT}/libs.tech/combined/continuous/models_fet.spice"]
    lines += [f".include {KIT}/libs.tech/combined/continuous/models_resistors.spice"] * resistors
    lines += [
        f".include {KIT}/libs.tech/combined/continuous/models_capacitors.spice",
        f".include {KIT}/libs.tech/combined/rescap/{passive}.spice",
        f".include {KIT}/libs.tech/combined/rescap/{passive}__lin.spice",
        ".temp 27",
    ]
    return "\n".join(lines) + "\n"


def kit_header(text):
    return kit_resistor_header(text, exists=lambda path: path.startswith(KIT + "/"))


def test_resistor_file_is_replaced_in_place():
    lines = kit_header(header()).splitlines()
    assert not any("models_resistors" in line for line in lines)
    assert lines[0].endswith("models_fet.spice")
    assert lines[1] == ".param sky130_fd_pr__res_xhigh_po__var_mult=0.0"
    assert lines[2] == f".include {KIT}/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__res_po.model.spice"
    assert lines[3] == f".include {KIT}/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po.model.spice"
    assert lines[4].endswith("models_capacitors.spice")
    assert lines[-1] == ".temp 27"


@pytest.mark.parametrize("passive, mult", [("res_high__cap_high", "0.15"), ("res_low__cap_low", "-0.15")])
def test_resistor_corner_follows_the_header(passive, mult):
    text = kit_header(header(passive))
    assert f"sky130_fd_pr__res_xhigh_po__var_mult={mult}\n" in text
    assert ("crpf_precision=1.39e-04" in text) == (passive == "res_high__cap_high")


def test_quoted_include_is_found():
    text = header().replace(f"{KIT}/libs.tech/combined/continuous/models_resistors.spice",
                            f'"{KIT}/libs.tech/combined/continuous/models_resistors.spice"')
    assert "models_resistors" not in kit_header(text)


@pytest.mark.parametrize("text", [
    header(resistors=0),
    header(resistors=2),
    header().replace("rescap/res_typical__cap_typical.spice", "rescap/other.spice").replace(
        "rescap/res_typical__cap_typical__lin.spice", "rescap/other__lin.spice"),
    header() + f".include {KIT}/libs.tech/combined/rescap/res_high__cap_high.spice\n",
    "",
])
def test_header_without_one_resistor_file_or_one_corner_fails(text):
    with pytest.raises(ValueError):
        kit_header(text)


def test_missing_kit_model_fails():
    with pytest.raises(ValueError):
        kit_resistor_header(header(), exists=lambda path: False)
