#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from nisref.models import kit_resistor_header  # noqa: E402
from nisref.statics import DRIFT_TARGET, environment, open_statics, run, temperature_sweep, trim  # noqa: E402


def main():
    # HEADER WITH THE KIT'S RES_XHIGH_PO
    with open(environment("SIGNOFF_HEADER")) as source:
        text = kit_resistor_header(source.read())
    header = os.path.join(environment("SIGNOFF_DIR"), "header_kit_tc.spice")
    with open(header, "w") as target:
        target.write(text)

    statics = open_statics("statics_kit_tc", "Nisref statics with the kit's res_xhigh_po", header)

    # TRIM AND TEMPERATURE SWEEP OF THE 0.80 V CODE
    codes = trim(statics, float(environment("SIGNOFF_TEMP")), (DRIFT_TARGET,))
    drift = temperature_sweep(statics, codes[DRIFT_TARGET])

    print(f"drift_kit_tc_ppm = {drift:.3f}")
    statics.session.close()


if __name__ == "__main__":
    run("statics_kit_tc", main)
