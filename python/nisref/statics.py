import os
import sys

from nisref.measure import box_drift_ppm, control_levels, slope_breakdown, trim_search
from nisref.ngspice import Session, SimulationError

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

DRIFT_TARGET = 0.80
TEMPERATURES = (0.0, 10.0, 20.0, 27.0, 35.0, 45.0, 55.0, 70.0)
NOMINAL_TEMPERATURE = 27.0
START_US = 400
BIAS_TOLERANCE = 0.20
SETTINGS = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue")

# Nodes and devices of the breakdown, as named in the schematic
PROBES = {
    "vref": "v(vref)",
    "vmat": "v(xcore.vmat)",
}
MATRIX_PROBES = {
    "fine_top": "v(xcore.xmatrix.fine6)",
    "bank": "v(xcore.xmatrix.bank)",
}
CURRENTS = {
    "reference": "@m.xcore.xbias.xn4.msky130_fd_pr__nfet_01v8[id]",
    "leg_b": "@m.xcore.xbias.xn1.msky130_fd_pr__nfet_01v8_lvt[id]",
}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def write_deck(path, title, header, vdd):
    pins = [f"c{index}" for index in range(1, 8)] + [f"m{index}" for index in range(1, 64)]
    pins += [f"f{bit}" for bit in range(6)]
    lines = [
        title,
        f".include {header}",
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
        # The ramp starts from all nodes at zero. An operating point at t = 0 with the supply at
        # zero leaves the stack's nodes floating, and once handed the transient a bank at 7 V.
        self.session.command(f"tran 1u {START_US}u uic")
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

    def probe(self):
        """Breakdown nodes and bias currents at the last operating point."""
        values = {name: self.session.value(vector) for name, vector in PROBES.items()}
        # A drawn matrix need not label its inner nodes, so those parts of the breakdown may be missing
        for name, vector in MATRIX_PROBES.items():
            try:
                values[name] = self.session.value(vector)
            except SimulationError:
                values[name] = None
        for name, device in CURRENTS.items():
            self.session.command(f"let probe_{name} = {device}")
            values[name] = self.session.value(f"probe_{name}")
        return values


def open_statics(name, title, header):
    directory = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    deck = os.path.join(directory, f"{name}.sp")
    write_deck(deck, title, header, vdd)
    session = Session(os.path.join(directory, f"{name}.log"))
    for setting in SETTINGS:
        session.command(setting)
    session.load(deck)
    return Statics(session, vdd)


def trim(statics, temperature, targets):
    """The search logic's trim of each target at one temperature, printed as it lands."""
    statics.set_code(0, 0, 32)
    statics.at_temperature(temperature)
    codes = {}
    for target in targets:
        coarse, medium, fine, range_error, _ = trim_search(statics.evaluate, target)
        vref = statics.evaluate(coarse, medium, fine)
        codes[target] = (coarse, medium, fine)
        label = f"{target:.2f}".replace(".", "p")
        print(f"coarse_{label} = {coarse}")
        print(f"medium_{label} = {medium}")
        print(f"fine_{label} = {fine}")
        print(f"dc_error_{label}_mv = {(vref - target) * 1e3:.4f}")
        print(f"dc_range_error_{label} = {int(range_error)}")
    return codes


def temperature_sweep(statics, code):
    """Box drift of one code over TEMPERATURES with the slope of each part of the stack."""
    points = []
    for temperature in TEMPERATURES:
        statics.set_code(0, 0, 32)
        statics.at_temperature(temperature)
        statics.evaluate(*code)
        points.append(statics.probe())

    voltages = [point["vref"] for point in points]
    nominal = voltages[TEMPERATURES.index(NOMINAL_TEMPERATURE)]
    for temperature, voltage in zip(TEMPERATURES, voltages):
        print(f"vref_{int(temperature)}c_v = {voltage:.6f}")
    for temperature, point in zip(TEMPERATURES, points):
        print(f"im_{int(temperature)}c_na = {point['reference'] * 1e9:.4f}")
    figures, missing = slope_breakdown(TEMPERATURES, points)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name in missing:
        print(f"breakdown: no {name} in this netlist, its slope is not printed", file=sys.stderr)
    return box_drift_ppm(TEMPERATURES, voltages, nominal)


def run(bench, main):
    try:
        main()
    except (SimulationError, ValueError, OSError) as failure:
        print(f"{bench} failed: {failure}", file=sys.stderr)
        sys.exit(1)
