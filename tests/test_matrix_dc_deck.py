import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_committed_deck_is_the_generator_output():
    written = subprocess.run(
        [sys.executable, os.path.join(ROOT, "benches", "matrix_dc.py")], capture_output=True, text=True, check=True
    ).stdout
    with open(os.path.join(ROOT, "benches", "matrix_dc.sp")) as deck:
        assert deck.read() == written
