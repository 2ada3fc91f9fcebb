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
RAIL_MARGIN = 0.05
RAMPS = (f"tran 1u {START_US}u uic", f"tran 0.1u {START_US}u 0 0.1u uic")
RETRIES = (
    ("gmin stepping", ("option noopiter=1",), ("option noopiter=0",)),
    ("source stepping", ("option noopiter=1", "option gminsteps=0"), ("option noopiter=0", "option gminsteps=1")),
)
SETTINGS = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue")

# Nodes and devices of the breakdown, as named in the schematic or labelled in the layout
PROBES = {
    "vref": "v(vref)",
    "vmat": "v(xcore.vmat)",
}
RAIL_PROBES = dict(PROBES, vbp="v(xcore.vbp)")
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


def false_state(voltages, vdd, current, reference=None):
    """Why a solution is no state of the running circuit, or None if it may be one."""
    reasons = []
    if not current > 0:
        reasons.append(f"the supply current is {current * 1e9:.1f} nA")
    elif reference is not None and abs(current / reference - 1) > BIAS_TOLERANCE:
        reasons.append(f"it draws {current * 1e9:.1f} nA against {reference * 1e9:.1f} nA after a ramp")
    for name, voltage in voltages.items():
        if not -RAIL_MARGIN <= voltage <= vdd + RAIL_MARGIN:
            reasons.append(f"{name} is at {voltage:.3f} V")
    return ", ".join(reasons) or None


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
        self.temperature = None
        self.code = None

    def set_supply(self, vdd):
        self.session.command(f"alter vsupply dc={vdd}")
        self.vdd = vdd
        self.levels = {}

    def set_code(self, coarse, medium, fine):
        self.code = (coarse, medium, fine)
        for pin, level in control_levels(coarse, medium, fine, self.vdd).items():
            if self.levels.get(pin) != level:
                self.session.command(f"alter v{pin} dc={level}")
                self.levels[pin] = level

    def rail_voltages(self):
        voltages = {}
        for name, vector in list(RAIL_PROBES.items()) + list(MATRIX_PROBES.items()):
            try:
                voltages[name] = self.session.value(vector)
            except SimulationError:
                if name not in MATRIX_PROBES:
                    raise
        return voltages

    def where(self):
        return f"code {self.code}, {self.vdd:g} V and {self.temperature:g} C"

    def started_current(self):
        """Supply current after a ramp from zero, as the bias reaches it at power-up."""
        # The ramp starts from all nodes at zero. An operating point at t = 0 with the supply at
        # zero leaves the stack's nodes floating, and once handed the transient a bank at 7 V.
        for command in RAMPS:
            self.session.command(command)
            current = -self.session.value("i(vsupply)")
            problem = false_state(self.rail_voltages(), self.vdd, current)
            if problem is None:
                return current
            print(f"ramp at {self.where()}: {problem}, repeated with a shorter step", file=sys.stderr)
        raise SimulationError(f"the ramp at {self.where()} ended in no state of the circuit: {problem}")

    def false_point(self):
        current = -self.session.value("i(vsupply)")
        return false_state(self.rail_voltages(), self.vdd, current, self.reference_current)

    def solve(self):
        """One operating point, with the reason it is no state of the running circuit, or None."""
        try:
            self.session.command("op")
        except SimulationError as failure:
            return f"did not solve ({failure})"
        return self.false_point()

    def operating_point(self):
        problem = self.solve()
        if problem is None:
            return self.session.value("v(vref)")

        # The direct solution can land on a false point of the stack, or diverge through the resistors'
        # voltage-dependent bodies. Gmin stepping starts from that point and can return to it, so source
        # stepping, which starts from zero, is tried after it.
        reasons = [problem]
        for path, settings, restore in RETRIES:
            for setting in settings:
                self.session.command(setting)
            try:
                retried = self.solve()
            finally:
                for setting in restore:
                    self.session.command(setting)
            if retried is None:
                print(f"operating point at {self.where()}: {problem}, solved again with {path}", file=sys.stderr)
                return self.session.value("v(vref)")
            reasons.append(f"with {path} {retried}")
        raise SimulationError(f"operating point at {self.where()} is no state of the running circuit: " + "; ".join(reasons))

    def evaluate(self, coarse, medium, fine):
        self.set_code(coarse, medium, fine)
        return self.operating_point()

    def at_temperature(self, temperature):
        self.session.command(f"option temp={temperature}")
        self.temperature = temperature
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
        # Device currents exist only where the bias is simulated from its schematic
        for name, device in CURRENTS.items():
            try:
                self.session.command(f"let probe_{name} = {device}")
                values[name] = self.session.value(f"probe_{name}")
            except SimulationError:
                values[name] = None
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
    # Gear integration for the ramps, because a trapezoidal ramp at slow once ended with vref at
    # -0.84 V and the supply sinking 0.95 mA
    session.command("option method=gear")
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
        if point["reference"] is not None:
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
