import ctypes
import math
import os
import shutil
import subprocess

import numpy as np

from nisref.code_map import CENTRE, COARSE_CODES, FINE_CODES, FINE_MID, MEDIUM_CODES, fit_temperature
from nisref.measure import box_drift_ppm, trim_search
from nisref.ngspice import Session, SimulationError

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SOURCE = os.path.join(ROOT, "model", "nisref_matrix_buffer.va")
MODULE = "nisref_matrix_buffer"
MODEL = "nisref_mb"

TEMPERATURES = (0.0, 27.0, 70.0)
NOMINAL = 27.0
BUFFER_POINTS = 161
PINS = ([f"c{index}" for index in range(1, COARSE_CODES)] + [f"m{index}" for index in range(1, MEDIUM_CODES)]
        + [f"f{bit}" for bit in range(6)])
SETTINGS = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue")

# TABLE CODES
# The coarse ladder's drop changes across a window, because at slow near 0.85 V neither half of the
# bypass gates over segments 4 and 5 conducts well (window 3 drops 5.9 mV more at medium 0 than at
# medium 63, 0 C). The coarse entries are therefore taken at medium 16, the middle of the upper half of
# each window, which is the half that the search uses.
TABLE_COARSE = 3
TABLE_MEDIUM = 32
COARSE_MEDIUM = 16
TOP_CODE = (COARSE_CODES - 1, 0, FINE_CODES - 1)

# TRANSIENT TIMING
# Every point is the settled end of one code in a transient that starts with the supply ramp, so that
# the bias starts as at power-up. A dc sweep on the extracted matrix fell back to gmin stepping at most
# codes above coarse 5 and took seconds a point.
# The leg of a branch that is off floats up on its own diode's current, which falls as C*n*Vt/t. From
# the all-zero start the bank reads 96 uV under its operating point at 0.7 ms and 14 uV at 5 ms (tt, 0 C),
# so the start is held 5 ms and branches are only switched on until the compliance point.
START = 5e-3
DWELL = 200e-6           # about 9 time constants of vmat at its slowest
DWELL_LONG = 400e-6      # after a coarse change or a jump across the codes
DWELL_TOP = 1e-3
MEDIUM_MOVE = 8
EDGE = 10e-9            # as the logic drives the lines; see walk()
SAMPLE_GUARD = 1e-9
MAX_STEP = 25e-6
SETTLE_TOLERANCE = 50e-6
# The compliance point follows the switching off of every parallel branch at once, and its legs float
# up for milliseconds. The point only caps the range, so it is held longer and checked more loosely.
TOP_TOLERANCE = 0.5e-3
RAIL_MARGIN = 10e-3
GLITCH_MARGIN = 1.0      # beyond the rails between samples; a junction clamps any real node well inside it
BIAS_TOLERANCE = 0.20
BIAS_RUNNING = 5e-9

PROBES = {"vmat": "vmat", "bank": "xmatrix.bank", "fine_top": "xmatrix.fine6"}
AVERAGE = 50e-6          # supply currents and outputs are averaged over this stretch

# SETTLING RUN
# The start covers the bias and lets the off legs float most of the way up. What is left of their drift
# is linear over the supply steps, and the line figure takes the mean of the output before and after.
RAMP = 100e-6
SETTLE_START = 3e-3
SETTLE_HOLD = 400e-6
SUPPLY_HOLD = 600e-6
SUPPLY_EDGE = 1e-6
SUPPLY_RANGE = (1.62, 1.98)
SETTLE_MAX_STEP = 5e-6
TARGET_OFFSET = 20e-3
LINE_POINTS = 3
LINE_TARGETS = (0.50, CENTRE, 1.05)
CENTRE_NAME = "0p80"
# The matrix's slowest medium step, the one that its settling row judges
SLOW_STEP = ((COARSE_CODES - 1, MEDIUM_CODES - 1, FINE_MID), (COARSE_CODES - 1, MEDIUM_CODES - 2, FINE_MID))
MODEL_STEP = 100e-6
MODEL_MAX_STEP = 1e-6


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def gray(index):
    return index ^ (index >> 1)


def line_levels(code):
    coarse, medium, fine = code
    if not (0 <= coarse < COARSE_CODES and 0 <= medium < MEDIUM_CODES and 0 <= fine < FINE_CODES):
        raise ValueError(f"code out of range: {code}")
    levels = {f"c{index}": int(index <= coarse) for index in range(1, COARSE_CODES)}
    levels.update({f"m{index}": int(index <= medium) for index in range(1, MEDIUM_CODES)})
    levels.update({f"f{bit}": (fine >> bit) & 1 for bit in range(6)})
    return levels


# SCHEDULE

def walk(start, end):
    """Codes from start to end: the fine bits first, then a few branches and one coarse line a move.

    With line edges of 1 us the time step grew inside an edge, and at fast and 0 C the transient then
    jumped into a false state (the buffer's zero node near 900 V, vmat at -0.5 V), after a jump of 42
    lines and once after a single fine bit. The lines now switch in 10 ns, and large moves are cut up.
    """
    coarse, medium, fine = start
    path = []
    if fine != end[2]:
        fine = end[2]
        path.append((coarse, medium, fine))
    while medium != end[1]:
        medium += max(-MEDIUM_MOVE, min(MEDIUM_MOVE, end[1] - medium))
        path.append((coarse, medium, fine))
    while coarse != end[0]:
        coarse += 1 if end[0] > coarse else -1
        path.append((coarse, medium, fine))
    return path


def expand(sampled, start):
    """The sampled codes with the waypoints that lead to each, as (code, entries) in visiting order."""
    visits, code = [(start, [])], start
    for target, entries in sampled:
        path = walk(code, target) or [target]
        visits += [(waypoint, []) for waypoint in path[:-1]] + [(target, entries)]
        code = target
    return visits


def table_schedule():
    """Codes of the table run in visiting order, each with the table entries that it gives.

    The run holds medium 0 through the start and then only switches branches on, apart from the
    compliance point at the end.
    """
    sampled = [((TABLE_COARSE, medium, FINE_MID), [("bank", medium)]) for medium in range(1, COARSE_MEDIUM + 1)]
    sampled[-1][1].append(("coarse", TABLE_COARSE))
    sampled += [((coarse, COARSE_MEDIUM, FINE_MID), [("coarse", coarse)]) for coarse in (2, 1, 0, 4, 5, 6, 7)]
    sampled += [((TABLE_COARSE, medium, FINE_MID), [("bank", medium)])
                for medium in range(COARSE_MEDIUM + 1, TABLE_MEDIUM + 1)]
    sampled += [((TABLE_COARSE, TABLE_MEDIUM, gray(index)), [("fine", gray(index))]) for index in range(FINE_CODES)]
    sampled += [((TABLE_COARSE, medium, FINE_MID), [("bank", medium)])
                for medium in range(TABLE_MEDIUM + 1, MEDIUM_CODES)]
    sampled.append((TOP_CODE, [("top", 0)]))
    visits = expand(sampled, (TABLE_COARSE, 0, FINE_MID))
    visits[0] = (visits[0][0], [("bank", 0)])
    return visits


def entry_value(table, point):
    """A table entry from the probes at one code: the bank, or the drop along the string or the ladder."""
    if table == "bank":
        return point["bank"]
    if table == "fine":
        return point["fine_top"] - point["bank"]
    if table == "coarse":
        return point["vmat"] - point["fine_top"]
    return point["vmat"]


def dwell_times(codes):
    """Time that each code is held; the first one covers the supply ramp and the bias start."""
    times = [START]
    for before, after in zip(codes, codes[1:]):
        small = before[0] == after[0] and abs(before[1] - after[1]) <= 1
        small = small and bin(before[2] ^ after[2]).count("1") <= 1
        times.append(DWELL_TOP if after == TOP_CODE else DWELL if small else DWELL_LONG)
    return times


def pwl(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def line_source(name, levels, starts, vdd):
    """PWL source of one control line; it follows the supply ramp and changes only where its level does."""
    points = [(0.0, 0.0), (100e-6, vdd * levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points.append((starts[index], vdd * levels[index - 1]))
            points.append((starts[index] + EDGE, vdd * levels[index]))
    return f"v{name} line_{name} 0 pwl({pwl(points)})"


def write_block_deck(path, header, netlist, vdd, codes, starts, buffer=True):
    lines = [
        "Nisref model points",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLY",
        f"vsupply vdd 0 dc {vdd} pwl(0 0 100u {vdd})",
        "vbias_meter vdd vdd_bias 0",
        "vcmp_en cmp_en 0 0",
        "",
        "* CODE LINES",
    ]
    per_code = [line_levels(code) for code in codes]
    for pin in PINS:
        lines.append(line_source(pin, [levels[pin] for levels in per_code], starts, vdd))
        lines.append(f"r{pin} line_{pin} {pin} 1k")
    lines += [
        "",
        "* BIAS, MATRIX AND BUFFER",
        "xbias vdd_bias 0 vbp vbc ibuf icmp cmp_en 0 nisref_bias",
        "xmatrix vdd 0 vbp vbc vmat " + " ".join(PINS) + " nisref_matrix",
    ]
    if buffer:
        lines += ["xbuffer vdd 0 ibuf vmat vref vref nisref_buffer", "cload vref 0 5p"]
    else:
        # The table run leaves the buffer out, because its zero node has blown up to megavolts in this long
        # transient and voided the run. Its bias diode stays as the load of ibuf.
        lines.append("xbuffer_bias ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    lines += [
        "* The comparator's bias diode loads the comparator leg, which cmp_en holds off",
        "xcomparator_bias icmp icmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "",
        ".options method=gear",
        ".end",
    ]
    with open(path, "w") as deck:
        deck.write("\n".join(lines) + "\n")


# TRANSIENT RUNS

def _array(session, name):
    info = session.library.ngGet_Vec_Info(name.encode())
    if not info or info.contents.length < 1 or not info.contents.real:
        raise SimulationError(f"no vector {name}")
    return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()


def _node_names(session):
    library = session.library
    library.ngSpice_CurPlot.restype = ctypes.c_char_p
    library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
    library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
    names = library.ngSpice_AllVecs(library.ngSpice_CurPlot())
    found, index = [], 0
    while names[index]:
        found.append(names[index].decode())
        index += 1
    # Device-internal nodes and branch currents carry a '#'
    return [name for name in found if "#" not in name and name not in ("time", "v-sweep")]


class Run:
    """One transient over a code schedule at one temperature, sampled at the end of every code."""

    def __init__(self, session, vdd, temperature, stop, max_step=MAX_STEP):
        self.vdd = vdd
        self.temperature = temperature
        session.command("destroy all")
        session.command(f"option temp={temperature}")
        session.command(f"tran 1u {stop:.9g} 0 {max_step:.9g} uic")
        self.session = session
        self.time = _array(session, "time")
        self.names = _node_names(session)

    def values(self, name, times):
        return np.interp(times, self.time, _array(self.session, name))

    def average(self, name, start, end):
        return float(np.mean(self.values(name, np.linspace(start, end, 51))))

    def probes(self, times):
        return {key: self.values(name, times) for key, name in PROBES.items()}

    def check_settled(self, now, before, tolerances, label, names):
        """Fail on a point whose value still moves by more than its tolerance over the last third of its dwell."""
        drift = np.abs(np.asarray(now) - np.asarray(before)) - tolerances
        worst = int(np.argmax(drift))
        if drift[worst] > 0:
            raise SimulationError(
                f"{label} at {self.temperature:g} C: {names[worst]} moves by {drift[worst] * 1e6:.1f} uV more "
                f"than allowed at the end of its code"
            )

    def check_rails(self, times, label, margin=RAIL_MARGIN):
        """Fail on a node off the rails at a sample, or far off them anywhere in the run."""
        for name in self.names:
            waveform = _array(self.session, name)
            voltages = np.interp(times, self.time, waveform)
            for values, margin in ((voltages, margin), (waveform, GLITCH_MARGIN)):
                if values.max() > self.vdd + margin or values.min() < -margin:
                    raise SimulationError(
                        f"{label} at {self.temperature:g} C: node {name} reaches {values.max():.4f} V "
                        f"and {values.min():.4f} V against a {self.vdd} V supply"
                    )

    def check_bias(self, meter, times, label):
        currents = self.values(f"i({meter})", times)
        started = currents[0]
        if not started > BIAS_RUNNING:
            raise SimulationError(f"{label} at {self.temperature:g} C: the bias draws {started * 1e9:.2f} nA after the ramp")
        error = np.abs(currents / started - 1)
        if error.max() > BIAS_TOLERANCE:
            raise SimulationError(
                f"{label} at {self.temperature:g} C: the bias current moves by {error.max() * 100:.1f} % from its start"
            )


def open_session(log_path):
    session = Session(log_path)
    for setting in SETTINGS:
        session.command(setting)
    return session


class Points:
    """Transistor DC points of the tables, one set for each temperature."""

    def __init__(self, vdd, temperatures):
        self.vdd = vdd
        self.temperatures = tuple(temperatures)
        self.medium_tau = {}  # vmat time constant after the step into each medium code, at the corner
        self.buffer_step = vdd / (BUFFER_POINTS - 1)
        count = len(self.temperatures)
        self.tables = {
            "bank": np.full((count, MEDIUM_CODES), np.nan),
            "coarse": np.full((count, COARSE_CODES), np.nan),
            "fine": np.full((count, FINE_CODES), np.nan),
            "top": np.full((count, 1), np.nan),
            "buffer": np.full((count, BUFFER_POINTS), np.nan),
        }
        self.samples = []

    def complete(self):
        for name, table in self.tables.items():
            if not np.all(np.isfinite(table)):
                raise SimulationError(f"the {name} table has missing points")


def medium_steps(codes):
    """Indices of the visits that add or remove one parallel diode and change nothing else."""
    return [index for index in range(1, len(codes))
            if codes[index][0] == codes[index - 1][0] and codes[index][2] == codes[index - 1][2]
            and abs(codes[index][1] - codes[index - 1][1]) == 1]


def block_points(directory, header, netlist, vdd, temperatures=TEMPERATURES, session=None, corner=None):
    visits = table_schedule()
    codes = [code for code, _ in visits]
    dwells = dwell_times(codes)
    starts = np.concatenate(([0.0], np.cumsum(dwells)))
    stop = float(starts[-1])
    deck = os.path.join(directory, "model_points.sp")
    write_block_deck(deck, header, netlist, vdd, codes, starts, buffer=False)

    session = session or open_session(os.path.join(directory, "model_points.log"))
    session.load(deck)
    points = Points(vdd, temperatures)
    sampled = [index for index, (_, entries) in enumerate(visits) if entries]
    samples = starts[1:] - SAMPLE_GUARD
    earlier = samples - np.asarray(dwells) / 3
    for row, temperature in enumerate(temperatures):
        run = Run(session, vdd, temperature, stop)
        run.check_rails(samples[sampled], "table run")
        run.check_bias("vbias_meter", samples, "table run")
        now, before = run.probes(samples), run.probes(earlier)
        values, previous, tolerances, names = [], [], [], []
        for index in sampled:
            code, entries = visits[index]
            point = {key: float(probe[index]) for key, probe in now.items()}
            points.samples.append((temperature, code, point))
            for table, entry in entries:
                value = entry_value(table, point)
                points.tables[table][row, entry] = value
                values.append(value)
                previous.append(entry_value(table, {key: float(probe[index]) for key, probe in before.items()}))
                tolerances.append(TOP_TOLERANCE if table == "top" else SETTLE_TOLERANCE)
                names.append(f"{table} entry {entry}")
        run.check_settled(values, previous, np.array(tolerances), "table run", names)
        if temperature == corner:
            vmat = _array(session, "vmat")
            for index in medium_steps(codes):
                if codes[index][0] == TABLE_COARSE:
                    points.medium_tau[codes[index][1]] = time_constant(run.time, vmat, starts[index], samples[index])
    session.command("destroy all")
    return points


def write_buffer_deck(path, header, netlist, vdd, level, nodesets=None):
    lines = [
        "Nisref model buffer transfer",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLY",
        f"vsupply vdd 0 dc {vdd} pwl(0 0 100u {vdd})",
        "vbias_meter vdd vdd_bias 0",
        "vcmp_en cmp_en 0 0",
        "",
        "* BIAS AND BUFFER",
        "* The input comes through about the matrix's output resistance.",
        "xbias vdd_bias 0 vbp vbc ibuf icmp cmp_en 0 nisref_bias",
        "xbuffer vdd 0 ibuf input vref vref nisref_buffer",
        "cload vref 0 5p",
        "xcomparator_bias icmp icmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"vinput source 0 dc {level:.9g}",
        "rinput source input 1meg",
        "",
        ".options method=gear",
    ]
    if nodesets:
        lines.append("* Node voltages at the end of a start from the supply ramp, which steer the bias into its running state")
        lines += [f".nodeset v({name})={value:.9g}" for name, value in nodesets.items()]
    lines.append(".end")
    with open(path, "w") as deck:
        deck.write("\n".join(lines) + "\n")


def buffer_points(directory, header, netlist, vdd, temperatures=TEMPERATURES, session=None):
    """vref against the buffer input on the table's grid, one row for each temperature.

    Below its floor the buffer follows its input over milliseconds, so a staircase in a transient never
    settles there. Each grid point is a dc point instead, swept from mid-range outwards from an
    operating point that nodesets taken after a supply ramp steer into the bias's running state.
    """
    step = vdd / (BUFFER_POINTS - 1)
    middle = (BUFFER_POINTS - 1) // 2
    deck = os.path.join(directory, "model_buffer.sp")
    session = session or open_session(os.path.join(directory, "model_buffer.log"))

    write_buffer_deck(deck, header, netlist, vdd, middle * step)
    session.load(deck)
    session.command("destroy all")
    session.command(f"option temp={NOMINAL}")
    session.command(f"tran 1u {START:.9g} 0 {MAX_STEP:.9g} uic")
    nodesets = {name: float(_array(session, name)[-1]) for name in _node_names(session)}
    write_buffer_deck(deck, header, netlist, vdd, middle * step, nodesets)
    session.load(deck)

    table = np.empty((len(temperatures), BUFFER_POINTS))
    for row, temperature in enumerate(temperatures):
        session.command("destroy all")
        session.command(f"option temp={temperature}")
        session.command(f"tran 1u {START:.9g} 0 {MAX_STEP:.9g} uic")
        started = float(_array(session, "i(vbias_meter)")[-1])
        if not started > BIAS_RUNNING:
            raise SimulationError(f"buffer run at {temperature:g} C: the bias draws {started * 1e9:.2f} nA after the ramp")
        for first, last in ((middle, 0), (middle, BUFFER_POINTS - 1)):
            direction = 1 if last > first else -1
            session.command(f"dc vinput {first * step:.9g} {last * step:.9g} {direction * step:.9g}")
            inputs = _array(session, "v(source)")
            indices = np.arange(first, last + direction, direction)
            if inputs.size != indices.size or np.max(np.abs(inputs - indices * step)) > 1e-9:
                raise SimulationError(f"buffer run at {temperature:g} C: the dc sweep missed grid points")
            currents = _array(session, "i(vbias_meter)")
            if np.max(np.abs(currents / started - 1)) > BIAS_TOLERANCE:
                raise SimulationError(
                    f"buffer run at {temperature:g} C: a dc point draws {currents.min() * 1e9:.2f} to "
                    f"{currents.max() * 1e9:.2f} nA in the bias against {started * 1e9:.2f} nA after the ramp"
                )
            for name in _node_names(session):
                voltages = _array(session, name)
                if voltages.max() > vdd + RAIL_MARGIN or voltages.min() < -RAIL_MARGIN:
                    raise SimulationError(f"buffer run at {temperature:g} C: node {name} leaves the rails at a dc point")
            table[row, indices] = _array(session, "v(vref)")
    session.command("destroy all")
    return table


def transistor_outputs(directory, header, netlist, vdd, codes, temperatures, session=None):
    """vref and supply current of bias, matrix and buffer at each code, settled in one transient per temperature.

    Returns two arrays [temperature, code], in V and A.
    """
    # Rising medium codes only switch branches on, so no leg is left floating up
    order = sorted(range(len(codes)), key=lambda index: (codes[index][1], codes[index][0]))
    visits = expand([(codes[index], [index]) for index in order], (TABLE_COARSE, 0, FINE_MID))
    schedule = [code for code, _ in visits]
    dwells = [START] + [DWELL_LONG] * (len(schedule) - 1)
    starts = np.concatenate(([0.0], np.cumsum(dwells)))
    stop = float(starts[-1])
    deck = os.path.join(directory, "model_agreement.sp")
    write_block_deck(deck, header, netlist, vdd, schedule, starts)
    sampled = [index for index, (_, entries) in enumerate(visits) if entries]
    targets = [visits[index][1][0] for index in sampled]

    session = session or open_session(os.path.join(directory, "model_agreement.log"))
    session.load(deck)
    samples = starts[1:] - SAMPLE_GUARD
    outputs = np.empty((len(temperatures), len(codes)))
    currents = np.empty((len(temperatures), len(codes)))
    for row, temperature in enumerate(temperatures):
        run = Run(session, vdd, temperature, stop)
        run.check_rails(samples[sampled], "agreement run")
        run.check_bias("vbias_meter", samples, "agreement run")
        times = samples[sampled]
        now, before = run.values("vref", times), run.values("vref", times - DWELL_LONG / 3)
        run.check_settled(now, before, SETTLE_TOLERANCE, "agreement run", [f"vref at {codes[t]}" for t in targets])
        outputs[row, targets] = now
        currents[row, targets] = [-run.average("i(vsupply)", time - AVERAGE, time) for time in times]
    session.command("destroy all")
    return outputs, currents


# SETTLING, SUPPLY CURRENT AND LINE

def time_constant(time, values, start, end):
    """Time from start until values have covered 1 - 1/e of their step, the final value taken at end.

    The remaining step is interpolated on a log scale between samples, which is exact for one pole
    whatever the time step.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise ValueError("a time constant needs matching time and value arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or np.any(np.diff(time) < 0):
        raise ValueError("a time constant needs finite values on a rising time axis")
    if not time[0] <= start < end <= time[-1]:
        raise ValueError(f"window {start:.6g} to {end:.6g} s lies outside the waveform")
    initial, final = np.interp([start, end], time, values)
    if not abs(final - initial) > 0:
        raise ValueError("no step in the window")
    window = (time > start) & (time <= end)
    moments = np.concatenate(([start], time[window]))
    remaining = (final - np.concatenate(([initial], values[window]))) / (final - initial)
    crossed = np.flatnonzero(remaining <= math.exp(-1))
    if crossed.size == 0:
        raise ValueError("the step never covers 63 % of itself")
    index = crossed[0]
    before, after = remaining[index - 1], remaining[index]
    if before > 0 and after > 0:
        share = (math.log(before) + 1) / (math.log(before) - math.log(after))
    else:
        share = (before - math.exp(-1)) / (before - after)
    return float(moments[index - 1] + share * (moments[index] - moments[index - 1]) - start)


def code_drift(temperatures, voltages):
    """Box drift in ppm/C about the mean output, and the same spread in mV/K."""
    voltages = np.asarray(voltages, dtype=float)
    temperatures = np.asarray(temperatures, dtype=float)
    ppm = box_drift_ppm(temperatures, voltages, float(np.mean(voltages)))
    span = temperatures.max() - temperatures.min()
    return ppm, float(voltages.max() - voltages.min()) / span * 1e3


def step_codes(code):
    """A medium step into code: one parallel diode switched on, or off where the code has none."""
    coarse, medium, fine = code
    line_levels(code)
    if medium > 0:
        return (coarse, medium - 1, fine), code
    return (coarse, 1, fine), code


def supply_ends(vdd):
    """Ends of the supply range that differ from the corner's supply."""
    return [end for end in SUPPLY_RANGE if abs(end - vdd) > 1e-6]


def other_supply(vdd):
    """The end of the supply range farther from the corner's supply, the low end at mid-range."""
    low, high = SUPPLY_RANGE
    return low if vdd - low > high - vdd - 1e-6 else high


class Excursion:
    """One supply step to an end of the range and back, at one code."""

    def __init__(self, name, end, leave):
        self.name = name
        self.end = end
        self.leave = leave
        self.back = leave + SUPPLY_HOLD
        self.home = self.back + SUPPLY_HOLD


class Timeline:
    """Codes, supply steps and moments of the settling run, the same on transistors and on the model.

    The codes rise in medium code, so that no parallel branch is switched off until the last step.
    At the 0.80 V code a medium step into it is followed by the comparator on with vref above and then
    below its target. Every line code gets a supply step to each end of the range, and the run ends with
    a step to the other end and the slow step (SLOW_STEP).
    """

    def __init__(self, start, vdd, centre, line_codes):
        self.vdd = vdd
        self.excursions = []
        before, after = step_codes(centre)
        visits = sorted(set(line_codes.values()) | {centre}, key=lambda code: (code[1], code[0]))
        names = {code: name for name, code in line_codes.items()}
        first = before if visits[0] == centre else visits[0]
        self.codes = [(0.0, first)]
        self._moment, self._code = start, first
        for code in visits:
            if code == centre:
                self._move(before)
                self.step = self._moment
                self._code = after
                self.codes.append((self.step, after))
                self.enable = self.step + SETTLE_HOLD
                self.swap = self.enable + SETTLE_HOLD
                self.disable = self.swap + SETTLE_HOLD
                self._moment = self.disable + SETTLE_HOLD
            else:
                self._move(code)
            if code in names:
                for end in supply_ends(vdd):
                    self._excursion(names[code], end)
        self._move(SLOW_STEP[0])
        self._excursion("slow", other_supply(vdd))
        self.slow_step = self._moment
        self.codes.append((self.slow_step, SLOW_STEP[1]))
        self.stop = self.slow_step + SETTLE_HOLD

    def _move(self, target):
        for waypoint in walk(self._code, target):
            self.codes.append((self._moment, waypoint))
            self._moment += DWELL_LONG
        self._code = target

    def _excursion(self, name, end):
        excursion = Excursion(name, end, self._moment)
        self.excursions.append(excursion)
        self._moment = excursion.home

    def quiet(self):
        """Ends of the stretches with the comparator off, where the output must have settled."""
        moments = [moment for moment, _ in self.codes[1:]] + [self.enable, self.stop]
        for excursion in self.excursions:
            moments += [excursion.leave, excursion.back, excursion.home]
        return sorted(set(moments))

    def supply_points(self):
        points = [(0.0, self.vdd)]
        for excursion in self.excursions:
            points += [(excursion.leave, self.vdd), (excursion.leave + SUPPLY_EDGE, excursion.end),
                       (excursion.back, excursion.end), (excursion.back + SUPPLY_EDGE, self.vdd)]
        return points

    def line_shapes(self):
        """Static level or PWL of a 0 to 1 shape for every code pin."""
        levels = [(moment, line_levels(code)) for moment, code in self.codes]
        shapes = {}
        for pin in PINS:
            changes = [(moment, level[pin]) for moment, level in levels]
            if len({level for _, level in changes}) == 1:
                shapes[pin] = changes[0][1]
            else:
                shapes[pin] = shape(changes)
        return shapes

    def enable_shape(self):
        return shape([(0.0, 0), (self.enable, 1), (self.disable, 0)])


def shape(points):
    """PWL of a 0 to 1 control shape from (time, level) pairs, switching in EDGE."""
    values = [(0.0, points[0][1])]
    for time, level in points[1:]:
        if level != values[-1][1]:
            values += [(time, values[-1][1]), (time + EDGE, level)]
    return f"pwl({pwl(values)})"


def line_elements(timeline):
    """Code lines that follow the supply, so that they stay at its level through the supply steps."""
    lines = []
    for pin, level in timeline.line_shapes().items():
        if isinstance(level, int):
            lines.append(f"r{pin} {'vdd' if level else '0'} {pin} 1k")
        else:
            lines += [f"v{pin}_shape {pin}_shape 0 {level}", f"b{pin} line_{pin} 0 v = v(vdd)*v({pin}_shape)",
                      f"r{pin} line_{pin} {pin} 1k"]
    return lines


def write_settling_deck(path, header, netlist, vref, timeline):
    supply = [(0.0, 0.0), (RAMP, timeline.vdd)] + [point for point in timeline.supply_points() if point[0] > RAMP]
    target = [(0.0, vref - TARGET_OFFSET), (timeline.swap, vref - TARGET_OFFSET),
              (timeline.swap + SUPPLY_EDGE, vref + TARGET_OFFSET)]
    lines = [
        "Nisref model settling, supply current and line",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLY AND TARGET",
        f"vsupply vdd 0 pwl({pwl(supply)})",
        "vbias_meter vdd vdd_bias 0",
        f"vtarget target 0 pwl({pwl(target)})",
        "rtarget target vtarget 10k",
        "",
        "* CODE AND ENABLE LINES",
        f"venable enable 0 {timeline.enable_shape()}",
        "bcmp_en line_cmp_en 0 v = v(vdd)*v(enable)",
        "rcmp_en line_cmp_en cmp_en 1k",
        *line_elements(timeline),
        "",
        "* BIAS, MATRIX, BUFFER AND COMPARATOR",
        "xbias vdd_bias 0 vbp vbc ibuf icmp cmp_en 0 nisref_bias",
        "xmatrix vdd 0 vbp vbc vmat " + " ".join(PINS) + " nisref_matrix",
        "xbuffer vdd 0 ibuf vmat vref vref nisref_buffer",
        "cload vref 0 5p",
        "xcomparator vdd 0 icmp vref vtarget cmp_en cmp nisref_comparator",
        "ccmp cmp 0 2f",
        "",
        ".options method=gear",
        ".end",
    ]
    with open(path, "w") as deck:
        deck.write("\n".join(lines) + "\n")


class Behaviour(dict):
    """Settling, supply current and line of one settling run, on transistors or on the model."""


def measure_behaviour(time, vmat, vref, current, timeline):
    """Figures of a settling run from its waveforms; current is the supply current drawn (A).

    Each excursion's slope takes the mean of the level before and after it, which cancels a slow
    linear drift.
    """
    def mean(values, end):
        window = np.linspace(end - AVERAGE, end - SAMPLE_GUARD, 51)
        return float(np.mean(np.interp(window, time, values)))

    def slope(values, excursion):
        home = (mean(values, excursion.leave) + mean(values, excursion.home)) / 2
        return (mean(values, excursion.back) - home) / (excursion.end - timeline.vdd)

    figures = Behaviour()
    steps = {"": (timeline.step, timeline.enable), "_slow": (timeline.slow_step, timeline.stop)}
    for suffix, (start, end) in steps.items():
        figures[f"tau_vref{suffix}"] = time_constant(time, vref, start, end - SAMPLE_GUARD)
        if vmat is not None:
            figures[f"tau_vmat{suffix}"] = time_constant(time, vmat, start, end - SAMPLE_GUARD)
    after = [excursion.leave for excursion in timeline.excursions if excursion.leave > timeline.disable][0]
    figures["idd_off"] = (mean(current, timeline.enable) + mean(current, after)) / 2
    figures["idd_on_above"] = mean(current, timeline.swap)
    figures["idd_on_below"] = mean(current, timeline.disable)
    figures["idd_on"] = (figures["idd_on_above"] + figures["idd_on_below"]) / 2
    figures["line"] = {(excursion.name, excursion.end): slope(vref, excursion) for excursion in timeline.excursions}
    figures["level"] = {excursion.name: mean(vref, excursion.leave) for excursion in timeline.excursions}
    centre = [excursion for excursion in timeline.excursions if excursion.name == CENTRE_NAME]
    figures["idd_line"] = float(np.mean([slope(current, excursion) for excursion in centre]))
    return figures


def settling_run(directory, header, netlist, vdd, codes, vref, temperature, session=None):
    """Settling, supply current and line of bias, matrix, buffer and comparator at the corner.

    codes holds the trimmed code of each line point by name, the 0.80 V code as CENTRE_NAME. vref is
    the output expected at that code; the comparator's target sits TARGET_OFFSET above and below it,
    so that it is read in both of its states.
    """
    timeline = Timeline(SETTLE_START, vdd, codes[CENTRE_NAME], codes)
    deck = os.path.join(directory, "model_settling.sp")
    write_settling_deck(deck, header, netlist, vref, timeline)

    session = session or open_session(os.path.join(directory, "model_settling.log"))
    session.load(deck)
    # The rails checked are those of the higher supply. A node that the powered-down comparator leaves
    # floating follows a supply step and keeps it (its starve node stood 46 mV above 1.98 V at slow), so
    # the margin at the samples includes the step.
    run = Run(session, max(SUPPLY_RANGE + (vdd,)), temperature, timeline.stop, SETTLE_MAX_STEP)
    label = "settling run"
    quiet = np.array(timeline.quiet()) - SAMPLE_GUARD
    run.check_rails(quiet, label, RAIL_MARGIN + max(abs(end - vdd) for end in SUPPLY_RANGE))
    run.check_bias("vbias_meter", quiet, label)
    now, earlier = run.values("vref", quiet), run.values("vref", quiet - SETTLE_HOLD / 3)
    run.check_settled(now, earlier, SETTLE_TOLERANCE, label, [f"vref at {time * 1e3:.2f} ms" for time in quiet])
    decisions = run.values("cmp", [timeline.swap - SAMPLE_GUARD, timeline.disable - SAMPLE_GUARD])
    if not (decisions[0] > 0.7 * vdd and decisions[1] < 0.3 * vdd):
        raise SimulationError(f"{label}: the comparator reads {decisions[0]:.3f} and {decisions[1]:.3f} V "
                              "with vref above and below its target")
    figures = measure_behaviour(run.time, _array(session, "vmat"), _array(session, "vref"),
                                -_array(session, "i(vsupply)"), timeline)
    session.command("destroy all")
    return figures


# Parameters of a model that settles at once and draws nothing, for the first sweep of a new model
STILL = {"tau": 1e-9, "tau_buffer": 0.0, "idd_off": 0.0, "idd_comparator": 0.0, "idd_line": 0.0}
STILL.update({f"line_{kind}_{point}": 0.0 for kind in ("low", "high") for point in range(1, LINE_POINTS + 1)})
STILL.update({f"line_level_{point}": 0.5 * point for point in range(1, LINE_POINTS + 1)})


def line_parameters(figures, vdd):
    """Line slopes below and above the corner's supply at each line point, in the order of their outputs.

    A corner at an end of the range has a slope on one side only, which then serves for both.
    """
    names = sorted((name for name in figures["level"] if name != "slow"), key=figures["level"].get)
    if len(names) != LINE_POINTS:
        raise SimulationError(f"the settling run has {len(names)} line points, not {LINE_POINTS}")
    low, high = SUPPLY_RANGE
    parameters = {}
    for point, name in enumerate(names, start=1):
        slopes = {end: value for (owner, end), value in figures["line"].items() if owner == name}
        below = slopes.get(low, slopes.get(high))
        above = slopes.get(high, slopes.get(low))
        if below is None:
            raise SimulationError(f"the settling run has no supply step at the {name} code")
        parameters[f"line_level_{point}"] = figures["level"][name]
        parameters[f"line_low_{point}"] = below
        parameters[f"line_high_{point}"] = above
    return parameters


def behaviour_parameters(figures, vdd):
    """Settling, line and supply current of the model, from the settling run at the corner.

    The matrix pole is the slowest medium step's, and the buffer adds what it adds at the 0.80 V code.
    """
    parameters = {
        "tau": figures["tau_vmat_slow"],
        "tau_buffer": max(figures["tau_vref"] - figures["tau_vmat"], 0.0),
        "idd_off": figures["idd_off"],
        "idd_comparator": figures["idd_on"] - figures["idd_off"],
        "idd_line": figures["idd_line"],
    }
    parameters.update(line_parameters(figures, vdd))
    return parameters


def fit_parameters(points, behaviour=None, nominal=NOMINAL):
    parameters = {"tnom": nominal, "buffer_step": points.buffer_step, "vdd_nominal": points.vdd}
    parameters.update(STILL if behaviour is None else behaviour)
    for name, table in points.tables.items():
        for index in range(table.shape[1]):
            entry = "top" if name == "top" else f"{name}_{index}"
            value, slope, curvature = fit_temperature(points.temperatures, table[:, index], nominal)
            parameters[entry] = value
            parameters[f"{entry}_t1"] = slope
            parameters[f"{entry}_t2"] = curvature
    return parameters


def write_card(path, parameters):
    words = [f"{name}={value:.10g}" for name, value in parameters.items()]
    lines = [f".model {MODEL} {MODULE}"]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    with open(path, "w") as card:
        card.write("\n".join(lines) + "\n")


def compile_model(directory):
    compiler = shutil.which("openvaf")
    if compiler is None:
        raise SimulationError("openvaf not found")
    target = os.path.join(directory, f"{MODULE}.osdi")
    result = subprocess.run([compiler, SOURCE, "-o", target], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(target):
        raise SimulationError(f"openvaf failed: {result.stderr.strip()[-400:]}")
    return target


# COMPILED MODEL

def _decode(name):
    """B-source expression for one pin at the sweep value 4096*coarse + 64*medium + fine."""
    code = "(v(code)+0.5)"
    if name.startswith("c"):
        return f"u({code} - {int(name[1:]) * 4096})"
    if name.startswith("m"):
        return f"u(floor({code}/64) - 64*floor({code}/4096) - {int(name[1:]) - 0.5})"
    bit = int(name[1:])
    return f"u(floor({code}/{2 ** bit}) - 2*floor({code}/{2 ** (bit + 1)}) - 0.5)"


class Model:
    """The compiled model and its card, with the transistor points and the session that made them."""

    def __init__(self, directory, osdi, card, vdd, points=None, parameters=None, session=None):
        self.directory = directory
        self.osdi = osdi
        self.card = card
        self.vdd = vdd
        self.points = points
        self.parameters = parameters
        self.session = session
        self.codes = None         # trimmed codes of the settling run, by label
        self.transistors = None   # settling run figures on transistors
        self._sweeps = {}

    def instance(self, name="Nmodel", vdd="vdd", vss="0", vref="vref", pins=None, cmp_en="cmp_en", tau=None):
        if pins is None:
            nodes = list(PINS)
        elif isinstance(pins, dict):
            unknown = set(pins) - set(PINS)
            if unknown:
                raise ValueError(f"no such pins: {sorted(unknown)}")
            nodes = [pins.get(pin, pin) for pin in PINS]
        else:
            nodes = list(pins)
            if len(nodes) != len(PINS):
                raise ValueError(f"{len(PINS)} pin nodes are needed, got {len(nodes)}")
        words = [name, vdd, vss, vref, cmp_en] + nodes + [MODEL]
        if tau is not None:
            if not (math.isfinite(tau) and tau > 0):
                raise ValueError(f"tau must be a positive time, got {tau}")
            words.append(f"tau={tau:.6g}")
        return " ".join(words)

    def _batch(self, tag, lines, analysis, vectors):
        """Runs the compiled model in batch ngspice and returns the written columns."""
        deck = os.path.join(self.directory, f"{tag}.sp")
        data = os.path.join(self.directory, f"{tag}.txt")
        if os.path.exists(data):
            os.remove(data)
        # The output has no derivative with respect to the code pins, so at the default reltol a dc point
        # whose code step moves vref by less than reltol times vref keeps the previous code's output.
        text = [f"Nisref model {tag}", f".include {self.card}"] + lines
        text.append(".options gmin=1e-15 abstol=1e-15 reltol=1e-7 vntol=1e-9")
        text += [self.instance(), ".control", f"pre_osdi {self.osdi}", analysis,
                 "set wr_singlescale", f"wrdata {data} " + " ".join(vectors), "quit", ".endc", ".end"]
        with open(deck, "w") as target:
            target.write("\n".join(text) + "\n")
        result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True)
        failed = [line for line in result.stdout.splitlines() + result.stderr.splitlines() if "rror" in line]
        if result.returncode != 0 or failed or not os.path.isfile(data):
            raise SimulationError(f"model run {tag} failed: " + " | ".join(failed[:5]))
        columns = np.loadtxt(data, ndmin=2)
        os.remove(data)
        return columns

    def _still_supply(self):
        return [f"vsupply vdd 0 {self.vdd}", "vcmp_en cmp_en 0 0"]

    def sweep(self, temperature_c):
        """vref at every code as an array [coarse, medium, fine], swept in the order that the search moves."""
        if temperature_c in self._sweeps:
            return self._sweeps[temperature_c].copy()
        count = COARSE_CODES * MEDIUM_CODES * FINE_CODES
        lines = self._still_supply() + [f".temp {temperature_c}", "vcode code 0 0"]
        lines += [f"b{pin} {pin} 0 v = {self.vdd}*{_decode(pin)}" for pin in PINS]
        columns = self._batch(f"model_sweep_{temperature_c:g}c", lines, f"dc vcode 0 {count - 1} 1", ["v(vref)"])
        if columns.shape != (count, 2) or not np.array_equal(columns[:, 0], np.arange(count)):
            raise SimulationError("the model sweep did not return every code")
        table = columns[:, 1].reshape(COARSE_CODES, MEDIUM_CODES, FINE_CODES)
        self._sweeps[temperature_c] = table
        return table.copy()

    def temperature_curve(self, code, temperatures):
        """vref at one code over a list of evenly spaced temperatures (C)."""
        temperatures = np.asarray(temperatures, dtype=float)
        if temperatures.ndim != 1 or temperatures.size < 2:
            raise ValueError("a temperature curve needs at least two temperatures")
        step = temperatures[1] - temperatures[0]
        if step <= 0 or not np.allclose(np.diff(temperatures), step):
            raise ValueError("temperatures must be evenly spaced and rising")
        lines = self._still_supply() + [f"v{pin} {pin} 0 {self.vdd * level}" for pin, level in line_levels(code).items()]
        columns = self._batch("model_temperature", lines,
                              f"dc temp {temperatures[0]:g} {temperatures[-1]:g} {step:g}", ["v(vref)"])
        if columns.shape[0] != temperatures.size or not np.allclose(columns[:, 0], temperatures):
            raise SimulationError("the model's temperature sweep did not return every temperature")
        return columns[:, 1]

    def reachable(self, temperature_c):
        table = self.sweep(temperature_c)
        return float(table.min()), float(table.max())

    def behaviour(self, codes, temperature_c):
        """The settling run of the transistors repeated on the compiled model."""
        timeline = Timeline(MODEL_STEP, self.vdd, codes[CENTRE_NAME], codes)
        lines = [f".temp {temperature_c}", f"vsupply vdd 0 pwl({pwl(timeline.supply_points())})",
                 f"venable enable 0 {timeline.enable_shape()}", "bcmp_en cmp_en 0 v = v(vdd)*v(enable)",
                 *line_elements(timeline)]
        columns = self._batch("model_behaviour", lines, f"tran 0.1u {timeline.stop:.9g} 0 {MODEL_MAX_STEP:.9g}",
                              ["v(vref)", "i(vsupply)"])
        if columns.shape[1] != 3 or columns[-1, 0] < timeline.stop * (1 - 1e-9):
            raise SimulationError("the model's settling run did not reach its end")
        return measure_behaviour(columns[:, 0], None, columns[:, 1], -columns[:, 2], timeline)


def label(target):
    return f"{target:.2f}".replace(".", "p")


def trimmed_codes(table, targets=LINE_TARGETS):
    """The codes that the search trims to each target in a model sweep, by label."""
    return {label(target): trim_search(lambda coarse, medium, fine: table[coarse, medium, fine], target)[:3]
            for target in targets}


def make_model(directory, temperatures=TEMPERATURES):
    """Block simulations at the corner of the SIGNOFF_* environment, fit, card and compiled model.

    The tables come first. A sweep of that model gives the 0.80 V code, where the settling run takes
    the settling, supply current and line, and the card is then written again with them.
    """
    os.makedirs(directory, exist_ok=True)
    vdd = float(environment("SIGNOFF_VDD"))
    corner = float(environment("SIGNOFF_TEMP"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    session = open_session(os.path.join(directory, "model.log"))
    points = block_points(directory, header, netlist, vdd, temperatures, session, corner)
    points.tables["buffer"][:] = buffer_points(directory, header, netlist, vdd, temperatures, session)
    points.complete()
    card = os.path.join(directory, f"{MODEL}.model")
    write_card(card, fit_parameters(points))
    osdi = compile_model(directory)
    model = Model(directory, osdi, card, vdd, points, None, session)

    table = model.sweep(corner)
    model.codes = trimmed_codes(table)
    model.transistors = settling_run(directory, header, netlist, vdd, model.codes,
                                     float(table[model.codes[CENTRE_NAME]]), corner, session)
    model.parameters = fit_parameters(points, behaviour_parameters(model.transistors, vdd))
    write_card(card, model.parameters)
    return model
