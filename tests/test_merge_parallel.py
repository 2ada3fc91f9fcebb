import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))

from merge_parallel import NetlistError, merge  # noqa: E402

HEADER = ["* test", ".subckt cell a b vss"]
FOOTER = [".ends cell"]
UNIT = "sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5"


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def values(words):
    return dict(word.split("=") for word in words[6:])


def test_parallel_units_add_up_whatever_the_diffusion_order():
    body = [f"X0 a b b vss {UNIT}", f"X1 b b a vss {UNIT}", f"X2 a b b vss {UNIT}"]
    merged = devices(merge(HEADER + body + FOOTER))
    assert len(merged) == 1
    fields = values(merged[0])
    assert float(fields["w"]) == pytest.approx(6.0)
    assert float(fields["ad"]) == pytest.approx(1.74)
    assert float(fields["ps"]) == pytest.approx(13.74)
    assert fields["nf"] == "3"
    assert fields["l"] == "0.5"


def test_other_gate_length_or_finger_width_stays_apart():
    body = [
        f"X0 a b b vss {UNIT}",
        f"X1 a a b vss {UNIT}",
        "X2 a b b vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1",
        "X3 a b b vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=9.16 as=1.16 ps=9.16 w=4 l=0.5",
    ]
    assert len(devices(merge(HEADER + body + FOOTER))) == 4


def test_capacitors_between_the_same_nets_add_and_resistors_pass():
    body = ["C0 a b 1e-15", "C1 b a 2f", "X5 a b vss sky130_fd_pr__res_xhigh_po w=0.35 l=10"]
    merged = merge(HEADER + body + FOOTER)
    capacitors = [line.split() for line in merged if line.startswith("C")]
    assert len(capacitors) == 1
    assert float(capacitors[0][3]) == pytest.approx(3e-15)
    assert "X5 a b vss sky130_fd_pr__res_xhigh_po w=0.35 l=10" in merged


@pytest.mark.parametrize(
    "lines",
    [
        ["X0 a b b vss sky130_fd_pr__nfet_01v8 w=2 l=0.5"],
        HEADER + ["X0 a b b vss sky130_fd_pr__nfet_01v8 w=two l=0.5"] + FOOTER,
        HEADER + ["X0 a b b vss sky130_fd_pr__nfet_01v8 l=0.5"] + FOOTER,
        HEADER + ["X0 a b b vss sky130_fd_pr__nfet_01v8 w 2 l=0.5"] + FOOTER,
    ],
)
def test_garbled_netlist_fails(lines):
    with pytest.raises(NetlistError):
        merge(lines)
