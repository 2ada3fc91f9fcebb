#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from nisref.logic import parse_reset_log, reset_unknown_outputs  # noqa: E402

# The testbench comes first so that its timescale reaches the RTL
SOURCES = [os.path.join(ROOT, path) for path in (
    "benches/logic_reset.sv", "rtl/nisref_search.sv", "rtl/nisref_clock_gate.sv", "rtl/nisref_ripple_divider.sv")]
POWER_UPS = ("stopped", "running")  # clock stopped with rst_n unknown, or running with rst_n high
TIME_LIMIT_S = 600


class ResetError(RuntimeError):
    pass


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_reset")
    os.makedirs(work, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ResetError(f"missing tool {tool}")
    for path in SOURCES:
        if not os.path.isfile(path):
            raise ResetError(f"missing input {path}")

    # COMPILE
    image = os.path.join(work, "logic_reset.vvp")
    if os.path.exists(image):
        os.remove(image)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "logic_reset", "-o", image]
                              + SOURCES, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    sys.stderr.write(compiled.stderr)
    if compiled.returncode != 0 or not os.path.isfile(image):
        raise ResetError(f"iverilog failed with exit {compiled.returncode}")

    # ONE RUN FOR EACH POWER-UP
    results = []
    for power_up in POWER_UPS:
        run = subprocess.run(["vvp", "-n", image, f"+power_up={power_up}"], capture_output=True, text=True,
                             timeout=TIME_LIMIT_S)
        with open(os.path.join(work, f"logic_reset_{power_up}.log"), "w") as log:
            log.write(run.stdout + run.stderr)
        if run.returncode != 0:
            raise ResetError(f"vvp failed with exit {run.returncode} after the {power_up} power-up")
        results.append(parse_reset_log(run.stdout))

    print(f"unknown_outputs = {reset_unknown_outputs(results)}")


if __name__ == "__main__":
    try:
        main()
    except (ResetError, ValueError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"logic_reset failed: {failure}", file=sys.stderr)
        sys.exit(1)
