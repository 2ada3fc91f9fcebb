#!/usr/bin/env python3
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from nisref.measure import box_drift_ppm, control_levels, line_regulation_mv_per_v, trim_search  # noqa: E402
from nisref.ngspice import Session, SimulationError  # noqa: E402

TARGETS = (0.50, 0.80, 1.05)
DRIFT_TARGET = 0.80
TEMPERATURES = (0.0, 10.0, 20.0, 27.0, 35.0, 45.0, 55.0, 70.0)
SUPPLIES = (1.62, 1.71, 1.80, 1.89, 1.98)
START_US = 400
BIAS_TOLERANCE = 0.20


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"statics: {name} is not set")
    return value


def write_deck(path, vdd):
    pins = [f"c{index}" for index in range(1, 8)] + [f"m{index}" for index in range(1, 64)]
    pins += [f"f{bit}" for bit in range(6)]
    lines = [
        "Nisref statics",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {os.path.join(ROOT, 'spice', 'nisref_core.spice')}",
        "",
        "* The supply ramps in the transient so that the bias starts as it would at power-up",
        f"vsupply vdd 0 dc {vdd} pwl(0 0 100u {vdd})",
        "vcmp_en cmp_en 0 0",
        "vtarget vtarget 0 0.8",
        "cload vref 0 5p",
    ]
    lines += [f"v{pin} {pin} 0 0" for pin in pins]
    lines.append("xcore vdd 0 vtarget vref cmp cmp_en " + " ".join(pins) + " nisref_core")
    lines.append(".end")
    with open(path, "w") as deck:
        deck.write("\n".join(lines) + "\n")


class Statics:
    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.levels = {}
        self.reference_current = None

    def set_supply(self, vdd):
        self.session.command(f"alter vsupply dc={vdd}")
        self.vdd = vdd
        self.levels = {}

    def set_code(self, coarse, medium, fine):
        for pin, level in control_levels(coarse, medium, fine, self.vdd).items():
            if self.levels.get(pin) != level:
                self.session.command(f"alter v{pin} dc={level}")
                self.levels[pin] = level

    def started_current(self):
        """Supply current after a ramp from zero, as the bias reaches it at power-up."""
        self.session.command(f"tran 1u {START_US}u")
        return -self.session.value("i(vsupply)")

    def operating_point(self):
        self.session.command("op")
        current = -self.session.value("i(vsupply)")
        if self.reference_current is not None:
            error = abs(current / self.reference_current - 1)
            if error > BIAS_TOLERANCE:
                raise SimulationError(
                    f"operating point draws {current * 1e9:.1f} nA against {self.reference_current * 1e9:.1f} nA "
                    "after a ramp, so the bias is not in its running state"
                )
        return self.session.value("v(vref)")

    def evaluate(self, coarse, medium, fine):
        self.set_code(coarse, medium, fine)
        return self.operating_point()

    def at_temperature(self, temperature):
        self.session.command(f"option temp={temperature}")
        self.reference_current = self.started_current()


def main():
    directory = environment("SIGNOFF_DIR")
    corner_vdd = float(environment("SIGNOFF_VDD"))
    corner_temperature = float(environment("SIGNOFF_TEMP"))

    deck = os.path.join(directory, "statics.sp")
    write_deck(deck, corner_vdd)
    session = Session(os.path.join(directory, "ngspice.log"))
    for setting in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue"):
        session.command(setting)
    session.load(deck)

    statics = Statics(session, corner_vdd)

    # TRIM SEARCH AT THE CORNER
    statics.set_code(0, 0, 32)
    statics.at_temperature(corner_temperature)
    codes = {}
    for target in TARGETS:
        coarse, medium, fine, range_error, trials = trim_search(statics.evaluate, target)
        vref = statics.evaluate(coarse, medium, fine)
        codes[target] = (coarse, medium, fine)
        label = f"{target:.2f}".replace(".", "p")
        print(f"coarse_{label} = {coarse}")
        print(f"medium_{label} = {medium}")
        print(f"fine_{label} = {fine}")
        print(f"dc_error_{label}_mv = {(vref - target) * 1e3:.4f}")
        print(f"dc_range_error_{label} = {int(range_error)}")

    # SUPPLY SWEEP AT THE CORNER TEMPERATURE
    line_worst = 0.0
    for target in TARGETS:
        voltages = []
        for vdd in SUPPLIES:
            statics.set_supply(vdd)
            statics.set_code(*codes[target])
            voltages.append(statics.operating_point())
        line_worst = max(line_worst, line_regulation_mv_per_v(SUPPLIES, voltages))
    statics.set_supply(corner_vdd)

    # TEMPERATURE SWEEP OF THE 0.80 V CODE
    voltages = []
    for temperature in TEMPERATURES:
        statics.set_code(0, 0, 32)
        statics.at_temperature(temperature)
        voltages.append(statics.evaluate(*codes[DRIFT_TARGET]))
    nominal = voltages[TEMPERATURES.index(27.0)]
    drift = box_drift_ppm(TEMPERATURES, voltages, nominal)

    for temperature, voltage in zip(TEMPERATURES, voltages):
        print(f"vref_{int(temperature)}c_v = {voltage:.6f}")
    print(f"drift_ppm = {drift:.3f}")
    print(f"line_mv_per_v = {line_worst:.4f}")
    session.close()


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as failure:
        print(f"statics failed: {failure}", file=sys.stderr)
        sys.exit(1)
