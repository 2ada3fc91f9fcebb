#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from nisref.measure import line_regulation_mv_per_v  # noqa: E402
from nisref.statics import DRIFT_TARGET, environment, open_statics, run, temperature_sweep, trim  # noqa: E402

TARGETS = (0.50, 0.80, 1.05)
SUPPLIES = (1.62, 1.71, 1.80, 1.89, 1.98)


def main():
    statics = open_statics("statics", "Nisref statics", environment("SIGNOFF_HEADER"))
    corner_vdd = statics.vdd

    # With --drift-only, for the mismatch samples, only the 0.80 V code is trimmed and swept
    drift_only = "--drift-only" in sys.argv[1:]

    # TRIM SEARCH AT THE CORNER
    codes = trim(statics, float(environment("SIGNOFF_TEMP")), (DRIFT_TARGET,) if drift_only else TARGETS)

    # SUPPLY SWEEP AT THE CORNER TEMPERATURE
    line_worst = 0.0
    for target in () if drift_only else TARGETS:
        voltages = []
        for vdd in SUPPLIES:
            statics.set_supply(vdd)
            statics.set_code(*codes[target])
            voltages.append(statics.operating_point())
        line_worst = max(line_worst, line_regulation_mv_per_v(SUPPLIES, voltages))
    statics.set_supply(corner_vdd)

    # TEMPERATURE SWEEP OF THE 0.80 V CODE
    drift = temperature_sweep(statics, codes[DRIFT_TARGET])

    print(f"drift_ppm = {drift:.3f}")
    if not drift_only:
        print(f"line_mv_per_v = {line_worst:.4f}")
    statics.session.close()


if __name__ == "__main__":
    run("statics", main)
