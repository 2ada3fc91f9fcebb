import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from nisref.ngspice import Session, SimulationError  # noqa: E402


@pytest.fixture(scope="module")
def session():
    return Session()


def test_divider_and_alter(session, tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nvin a 0 1\nrtop a b 1k\nrbottom b 0 3k\n.end\n")
    session.load(deck)
    session.command("op")
    assert session.value("v(b)") == pytest.approx(0.75)
    session.command("alter vin dc=2")
    session.command("op")
    assert session.value("v(b)") == pytest.approx(1.5)


def test_unknown_device_fails(session):
    with pytest.raises(SimulationError):
        session.command("alter vmissing dc=1")


def test_missing_vector_fails(session):
    with pytest.raises(SimulationError):
        session.value("v(nowhere)")
