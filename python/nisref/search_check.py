import math
from dataclasses import dataclass, replace

import numpy as np

from nisref.measure import FINE_START, trim_search

TABLE_SHAPE = (8, 64, 64)
STATES = ("WAIT", "COARSE", "MEDIUM", "FINE", "SETTLE", "DONE")
CONTRACT_ERROR = 0.010
RESET_CODE = (0, 0, FINE_START)
EDGE_TOLERANCE = 1e-6
CODE_VECTORS = ("coarse_code", "medium_code", "fine_code")
READ_VECTORS = ("read_coarse", "read_medium", "read_fine")  # code_out's fields
VECTORS = ("vref", "vtarget", "rst_n", "done", "range_error", "cmp_en") + CODE_VECTORS + (
    "coarse_breaks", "medium_breaks") + READ_VECTORS
LOAD_MODES = ("search", "direct")


class CaseError(ValueError):
    """A case that cannot be judged."""


def checked_table(table):
    array = np.asarray(table, dtype=float)
    if array.shape != TABLE_SHAPE:
        raise ValueError(f"code table has shape {array.shape}, expected {TABLE_SHAPE}")
    if not np.all(np.isfinite(array)):
        raise ValueError("code table holds a non-finite output")
    return array


def code_pins():
    return [f"c{index}" for index in range(1, 8)] + [f"m{index}" for index in range(1, 64)] + \
        [f"f{bit}" for bit in range(6)]


def code_out_pins():
    """code_out from its least significant bit: fine 0 to 5, medium 0 to 5, coarse 0 to 2."""
    return [f"code_out{bit}" for bit in range(15)]


def code_in_pins():
    return [f"code_in{bit}" for bit in range(15)]


def logic_outputs():
    """Output nodes of the co-simulation wrapper in d_cosim's order, most significant bit of each word first.

    Verilator's header groups the ports by their C type, so the 15-bit code word comes ahead of the three
    31-bit words although the wrapper declares it last.
    """
    bits = ["cmp_en", "done", "range_error"] + code_pins()
    words = (code_out_pins(), bits[0:31], bits[31:62], bits[62:79])
    return [name for word in words for name in reversed(word)]


def logic_inputs():
    """Input nodes of the co-simulation wrapper in d_cosim's order, most significant bit first."""
    bits = ["clk", "rst_n", "cmp", "recal_en", "recal_sel0", "recal_sel1", "load", "load_search"] + code_in_pins()
    return list(reversed(bits))


# EXPECTED RESULT OF A SEARCH

def expected_code(table, target, coarse=None):
    """The code that the search must end on, read from the model's outputs.

    Coarse is the lowest code whose window top (medium 0, fine at mid-scale) lies above
    the target, medium the lowest code not above it and fine the highest code not above it. A
    segment with no such code ends on the extreme that its binary search leaves untested.
    With coarse given, as after a searched load, only medium and fine are found.
    """
    table = checked_table(table)
    if not math.isfinite(target):
        raise ValueError("target is not finite")
    if coarse is None:
        above = np.flatnonzero(table[:, 0, FINE_START] > target)
        coarse = int(above[0]) if above.size else 7
    elif not 0 <= coarse < table.shape[0]:
        raise ValueError(f"coarse code {coarse} out of range")
    below = np.flatnonzero(~(table[coarse, :, FINE_START] > target))
    medium = int(below[0]) if below.size else 63
    below = np.flatnonzero(~(table[coarse, medium, :] > target))
    fine = int(below[-1]) if below.size else 0
    return coarse, medium, fine


def code_flag(code):
    return int(code[2] in (0, 63))


def trial_margin(table, target, coarse=None):
    """Smallest distance between the target and the output of any trial of the search."""
    table = checked_table(table)
    trials = trim_search(lambda coarse, medium, fine: table[coarse, medium, fine], target, coarse)[4]
    return min(abs(vref - target) for *_, vref in trials)


def off_grid_target(table, nominal, min_margin, shifts=3, coarse=None):
    """A target near nominal, halfway between two fine outputs, that no trial comes near."""
    table = checked_table(table)
    coarse, medium, fine = expected_code(table, nominal, coarse)
    row = table[coarse, medium]
    for shift in sorted(range(-shifts, shifts + 1), key=lambda step: (abs(step), step)):
        low = fine + shift
        if 0 <= low < 63:
            target = float(row[low] + row[low + 1]) / 2
            if trial_margin(table, target, coarse) >= min_margin:
                return target
    raise CaseError(f"no target near {nominal:.5f} V clears every trial by {min_margin * 1e6:.0f} uV")


def range_flag(reachable, target, margin):
    """range_error expected from the reachable range, or None within margin of either end."""
    low, high = (float(value) for value in reachable)
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise ValueError(f"reachable range {low} to {high} is not a range")
    if target < low - margin or target > high + margin:
        return 1
    if low + margin <= target <= high - margin:
        return 0
    return None


# SCHEDULE AND TIMING

class Schedule:
    """Clock edges of each state, counted from the first edge after the reset release as 1."""

    def __init__(self, periods):
        missing = [name for name in ("synchroniser",) + STATES[:-1] if name not in periods]
        if missing:
            raise ValueError("schedule lacks " + ", ".join(missing))
        self.periods = dict(periods)
        self.begin = {}
        edge = int(periods["synchroniser"])
        for state in STATES:
            self.begin[state] = edge
            edge += int(periods.get(state, 0))
        self.done_edge = self.begin["DONE"]

    def loaded(self, mode):
        """The schedule after a load: a searched load skips COARSE, and a direct load every search."""
        if mode is None:
            return self
        if mode not in LOAD_MODES:
            raise ValueError(f"unknown load mode {mode}")
        skipped = ("COARSE",) if mode == "search" else ("COARSE", "MEDIUM", "FINE")
        return Schedule(dict(self.periods, **{state: 0 for state in skipped}))

    def middle_edge(self, state):
        index = STATES.index(state)
        end = self.begin[STATES[index + 1]] if index + 1 < len(STATES) else self.done_edge + 6
        return (self.begin[state] + end) // 2


class Timing:
    def __init__(self, period, clock_delay):
        self.period = period
        self.clock_delay = clock_delay

    def first_edge(self, release):
        """Time of the first rising clock edge after release."""
        count = math.floor((release - self.clock_delay) / self.period) + 1
        return self.clock_delay + max(count, 0) * self.period

    def edge(self, release, number):
        return self.first_edge(release) + (number - 1) * self.period

    def reset_time(self, release, schedule, state):
        """A quarter period after the middle edge of state, clear of every clock edge."""
        return self.edge(release, schedule.middle_edge(state)) + self.period / 4


# CASES

@dataclass
class Case:
    name: str
    target: float
    code: tuple = None          # expected final code, None where only the contract is judged
    flag: int = None            # expected range_error, None where the target is near an end of the range
    first_target: float = None  # target before the reset
    state: str = None           # state in which rst_n is asserted
    load: str = None            # load mode, search or direct, where the case loads a stored code
    code_in: tuple = None       # stored code, from the last release of rst_n
    first_code_in: tuple = None  # stored code before the reset


@dataclass
class Stimulus:
    start: float                # first release of rst_n
    release: float              # last release of rst_n
    stop: float
    reset: float = None         # rst_n falls
    switch: float = None        # target steps from first_target to target


def stimulus(case, timing, schedule, start, reset_periods=2, end_periods=3):
    """Reset and target timing of a case, with the run ending end_periods after done is due."""
    schedule = schedule.loaded(case.load)
    if case.state is None:
        release, reset, switch = start, None, None
    else:
        reset = timing.reset_time(start, schedule, case.state)
        release = reset + reset_periods * timing.period
        switch = reset + timing.period / 2
    stop = timing.edge(release, schedule.done_edge + end_periods)
    return Stimulus(start, release, stop, reset, switch)


# WAVEFORMS

class Waves:
    def __init__(self, names, data):
        self.columns = {}
        data = np.asarray(data, dtype=float)
        if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
            raise CaseError("waveform file has no data or a column count unlike its header")
        if not np.all(np.isfinite(data)):
            raise CaseError("waveform file holds a non-finite value")
        for index, name in enumerate(names):
            self.columns[name] = data[:, index]
        if "time" not in self.columns:
            raise CaseError("waveform file has no time column")
        self.time = self.columns["time"]
        if np.any(np.diff(self.time) < 0):
            raise CaseError("waveform time runs backwards")

    @classmethod
    def read(cls, path):
        with open(path) as source:
            header = source.readline().split()
            names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in header]
            rows = [line.split() for line in source if line.strip()]
        try:
            data = [[float(value) for value in row] for row in rows]
        except ValueError as garbled:
            raise CaseError(f"waveform file {path} is garbled: {garbled}") from None
        if any(len(row) != len(names) for row in data):
            raise CaseError(f"waveform file {path} has a short row")
        return cls(names, data)

    def vector(self, name):
        if name not in self.columns:
            raise CaseError(f"no vector {name}")
        return self.columns[name]

    def at(self, name, time):
        if not self.time[0] <= time <= self.time[-1]:
            raise CaseError(f"{name} is not simulated at {time * 1e6:.1f} us")
        return float(np.interp(time, self.time, self.vector(name)))

    def first_rise(self, name, level, after):
        """Time at which name first crosses level upwards after the given time, or None."""
        values = self.vector(name)
        high = values > level
        for index in np.flatnonzero(high[1:] & ~high[:-1]) + 1:
            before, now = values[index - 1], values[index]
            step = self.time[index] - self.time[index - 1]
            crossing = self.time[index - 1] + (level - before) / (now - before) * step
            if crossing > after:
                return float(crossing)
        return None


def _code(waves, time):
    return tuple(int(round(waves.at(name, time))) for name in ("coarse_code", "medium_code", "fine_code"))


def _logic(waves, name, time, level):
    return int(waves.at(name, time) > level)


def _state_seen(state, code, cmp_en, done):
    """Whether the outputs at a moment fit the state at the middle of its schedule."""
    coarse, medium, fine = code
    return {
        "WAIT": code == RESET_CODE and cmp_en and not done,
        "COARSE": coarse != 0 and medium == 0 and fine == FINE_START and cmp_en and not done,
        "MEDIUM": medium != 0 and fine == FINE_START and cmp_en and not done,
        "FINE": fine != FINE_START and cmp_en and not done,
        "SETTLE": not cmp_en and not done,
        "DONE": not cmp_en and done,
    }[state]


def _show(code):
    return "/".join(str(value) for value in code)


def _done_rise(waves, timing, schedule, release, level, misses):
    """Time at which done rises after the release, adding a miss when it is off its edge or falls again."""
    done_at = waves.first_rise("done", level, release)
    if done_at is None:
        raise CaseError("done never rises")
    due = timing.edge(release, schedule.done_edge)
    if abs(done_at - due) > EDGE_TOLERANCE:
        misses.append(f"done at {(done_at - release) / timing.period:.2f} periods after release, "
                      f"due at {(due - release) / timing.period:.2f}")
    after = waves.time >= done_at + EDGE_TOLERANCE
    if np.any(waves.vector("done")[after] < level):
        misses.append("done falls")
    return done_at


def readback_misses(waves, level):
    """Misses of code_out against the code on the matrix pins, wherever done is high.

    Both change on one clock edge through bridges of equal delay, so a difference that lasts no longer
    than EDGE_TOLERANCE is that edge and is left out.
    """
    pins = np.rint(np.column_stack([waves.vector(name) for name in CODE_VECTORS]))
    read = np.rint(np.column_stack([waves.vector(name) for name in READ_VECTORS]))
    wrong = np.flatnonzero((waves.vector("done") > level) & np.any(pins != read, axis=1))
    if not wrong.size:
        return []
    gaps = np.flatnonzero(np.diff(wrong) > 1)
    firsts = np.concatenate([wrong[:1], wrong[gaps + 1]])
    lasts = np.concatenate([wrong[gaps], wrong[-1:]])
    spans = []
    for first, last in zip(firsts, lasts):
        stop = waves.time[min(last + 1, waves.time.size - 1)]
        if stop - waves.time[first] > EDGE_TOLERANCE:
            spans.append(first)
    if not spans:
        return []
    first = spans[0]
    shown = [tuple(int(value) for value in row) for row in (read[first], pins[first])]
    return [f"code_out {_show(shown[0])} while the pins show {_show(shown[1])} at "
            f"{waves.time[first] * 1e3:.4f} ms, {len(spans)} such stretches"]


def _load_misses(case, waves, timing, schedule, release, done_at, level):
    """Misses of a load: the stored coarse code kept from the end of WAIT, and for a direct load the whole
    stored code applied there with the comparator off, and vref settled within the contract at done."""
    misses = []
    taken = timing.edge(release, schedule.begin["WAIT"] + int(schedule.periods["WAIT"]))
    after = waves.time > taken + EDGE_TOLERANCE
    coarse = np.rint(waves.vector("coarse_code")[after])
    if np.any(coarse != case.code_in[0]):
        misses.append(f"coarse leaves the stored code {case.code_in[0]} after WAIT")
    if case.load != "direct":
        return misses
    applied = _code(waves, taken + EDGE_TOLERANCE)
    if applied != tuple(case.code_in):
        misses.append(f"applies {_show(applied)} at the end of WAIT, stored {_show(case.code_in)}")
    if np.any(waves.vector("cmp_en")[after] > level):
        misses.append("cmp_en high after WAIT")
    settled = waves.time >= done_at
    offset = float(np.max(np.abs(waves.vector("vref")[settled] - waves.at("vref", waves.time[-1]))))
    if offset > CONTRACT_ERROR:
        misses.append(f"vref {offset * 1e3:.2f} mV from its final value after done")
    return misses


def judge(case, waves, timing, schedule, vdd, run):
    """Reasons why a case fails, empty when it passes. Raises CaseError when it cannot be judged."""
    level = vdd / 2
    schedule = schedule.loaded(case.load)
    misses = []
    for name in VECTORS:
        waves.vector(name)
    release = run.release
    if waves.time[-1] < run.stop * (1 - 1e-6):
        raise CaseError(f"simulation ends at {waves.time[-1] * 1e3:.3f} ms, before {run.stop * 1e3:.3f} ms")

    # RESET
    if case.state is not None:
        asserted = run.reset
        seen = _code(waves, asserted - EDGE_TOLERANCE), _logic(waves, "cmp_en", asserted - EDGE_TOLERANCE, level), \
            _logic(waves, "done", asserted - EDGE_TOLERANCE, level)
        if not _state_seen(case.state, *seen):
            misses.append(f"outputs {_show(seen[0])}, cmp_en {seen[1]}, done {seen[2]} do not show {case.state} "
                          "when rst_n falls")
        held = release - EDGE_TOLERANCE
        reset_outputs = (_code(waves, held), _logic(waves, "cmp_en", held, level), _logic(waves, "done", held, level),
                         _logic(waves, "range_error", held, level))
        if reset_outputs != (RESET_CODE, 1, 0, 0):
            misses.append(f"in reset: code {_show(reset_outputs[0])}, cmp_en {reset_outputs[1]}, "
                          f"done {reset_outputs[2]}, range_error {reset_outputs[3]}")

    # DONE
    done_at = _done_rise(waves, timing, schedule, release, level, misses)
    flagged_early = (waves.vector("range_error") > level) & (waves.vector("done") < level)
    if np.any(flagged_early[waves.time > release]):
        misses.append("range_error without done")

    # RESULT
    end = waves.time[-1]
    code = _code(waves, end)
    flag = _logic(waves, "range_error", end, level)
    if _code(waves, done_at + EDGE_TOLERANCE) != code:
        misses.append(f"code moves after done, from {_show(_code(waves, done_at + EDGE_TOLERANCE))} to {_show(code)}")
    if _logic(waves, "cmp_en", end, level):
        misses.append("comparator left on")
    if waves.at("coarse_breaks", end) > 0.5 or waves.at("medium_breaks", end) > 0.5:
        misses.append("thermometer lines out of order")
    if case.code is not None and code != tuple(case.code):
        misses.append(f"code {_show(code)}, expected {_show(case.code)}")
    if case.flag is not None and flag != case.flag:
        misses.append(f"range_error {flag}, expected {case.flag}")
    error = abs(waves.at("vref", end) - waves.at("vtarget", end))
    if error > CONTRACT_ERROR and not flag:
        misses.append(f"error {error * 1e3:.2f} mV with no range_error")

    # STORED CODE AND READBACK
    if case.load is not None:
        misses += _load_misses(case, waves, timing, schedule, release, done_at, level)
    misses += readback_misses(waves, level)
    return misses, {"code": code, "flag": flag, "error": error, "done_periods": (done_at - release) / timing.period,
                    "done_offset": waves.at("vref", done_at) - waves.at("vref", end)}


# CASES FROM THEIR DEFINITION

def _expected(table, reachable, target, range_margin):
    code = expected_code(table, target)
    flag = range_flag(reachable, target, range_margin)
    return code, code_flag(code) if flag is None else flag


def _label(volts):
    return f"{volts:.3f}".replace(".", "p")


def build_cases(definition, table, reachable):
    """Cases with their targets and expected results, from the model's outputs and range."""
    table = checked_table(table)
    low, high = (float(value) for value in reachable)
    range_margin = float(definition["range_margin_mv"]) * 1e-3
    min_margin = float(definition["trial_margin_uv"]) * 1e-6
    span = high - low - 2 * range_margin
    if span <= 0:
        raise ValueError(f"reachable range {low:.3f} to {high:.3f} V is narrower than its margins")
    cases = []

    def snapped(nominal):
        return off_grid_target(table, nominal, min_margin)

    def add(name, target, **fields):
        code, flag = _expected(table, reachable, target, range_margin)
        cases.append(Case(name, target, code, flag, **fields))

    # ACROSS THE RANGE
    count = int(definition["sweep"]["count"])
    if count < 2:
        raise ValueError("the sweep needs at least two targets")
    for index in range(count):
        add(f"sweep_{index:02d}", snapped(low + range_margin + span * index / (count - 1)))

    # COARSE WINDOW EDGES
    offset = float(definition["edges"]["offset_mv"]) * 1e-3
    for coarse in range(8):
        for edge, medium in (("top", 0), ("bottom", 63)):
            corner = float(table[coarse, medium, FINE_START])
            for side, sign in (("below", -1), ("above", 1)):
                name, nominal = f"edge_{edge}{coarse}_{side}", corner + sign * offset
                try:
                    add(name, snapped(nominal))
                except CaseError:
                    # Where the buffer's floor flattens the outputs, no target clears every trial
                    # and the case is judged on its contract alone
                    cases.append(Case(name, nominal, None, range_flag(reachable, nominal, range_margin)))

    # OUTSIDE THE RANGE
    for beyond in definition["outside"]["beyond_mv"]:
        add(f"outside_above_{int(beyond)}mv", high + beyond * 1e-3)
        add(f"outside_below_{int(beyond)}mv", low - beyond * 1e-3)
    for target in definition["outside"]["targets"]:
        add(f"outside_{_label(target)}", float(target))
    for case in cases:
        if case.name.startswith("outside") and trial_margin(table, case.target) < min_margin:
            raise CaseError(f"{case.name}: {case.target:.5f} V lies within {min_margin * 1e6:.0f} uV of a trial")

    # RANGE CONTRACT
    contract = definition["contract"]
    first, last, step = (float(contract[key]) for key in ("first", "last", "step"))
    for index in range(int(round((last - first) / step)) + 1):
        target = round(first + index * step, 6)
        cases.append(Case(f"contract_{_label(target)}", target, None, range_flag(reachable, target, range_margin)))

    # RESET IN EVERY STATE
    for reset in definition["reset"]:
        state = reset["state"]
        if state not in STATES:
            raise ValueError(f"unknown state {state}")
        before = snapped(low + range_margin + span * float(reset["before"]))
        after = snapped(low + range_margin + span * float(reset["after"]))
        add(f"reset_{state.lower()}", after, first_target=before, state=state)
    return cases


# STORED CODE

LOAD_STATES = {"search": ("WAIT", "MEDIUM", "FINE", "SETTLE", "DONE"), "direct": ("WAIT", "SETTLE", "DONE")}


def pack_code(code):
    """code_in or code_out of a code, {coarse, medium, fine} as one number."""
    coarse, medium, fine = (int(value) for value in code)
    if not (0 <= coarse <= 7 and 0 <= medium <= 63 and 0 <= fine <= 63):
        raise ValueError(f"code out of range: {_show(code)}")
    return coarse << 12 | medium << 6 | fine


def strap_levels(case):
    """Logic level of every strap pin before and after the reset, by pin name."""
    if case.load not in LOAD_MODES:
        raise ValueError(f"{case.name} loads no stored code")
    after = pack_code(case.code_in)
    before = after if case.first_code_in is None else pack_code(case.first_code_in)
    levels = {f"code_in{bit}": (before >> bit & 1, after >> bit & 1) for bit in range(15)}
    levels["load"] = (1, 1)
    levels["load_search"] = (int(case.load == "search"),) * 2
    return levels


def window(table, coarse):
    """Lowest and highest output of a coarse code, at medium 63 with fine 0 and at medium 0 with fine 63."""
    table = checked_table(table)
    return float(table[coarse, 63, 0]), float(table[coarse, 0, 63])


def _code_of(values):
    code = tuple(int(value) for value in values)
    pack_code(code)
    return code


def build_load_cases(definition, table, reachable):
    """Cases that load a stored code, with their targets and expected results, from the model's outputs.

    A searched load expects the code of a search with coarse fixed at the stored code, and a direct load the
    stored code itself, on a target at that code's output.
    """
    table = checked_table(table)
    section = definition["load"]
    low, high = (float(value) for value in reachable)
    range_margin = float(definition["range_margin_mv"]) * 1e-3
    min_margin = float(definition["trial_margin_uv"]) * 1e-6
    stored = tuple(int(value) for value in section["stored"])
    cases = []

    def inside(coarse, fraction):
        bottom, top = window(table, coarse)
        bottom, top = max(bottom, low + range_margin), min(top, high - range_margin)
        if top <= bottom:
            raise CaseError(f"coarse window {coarse} lies outside the reachable range less its margins")
        return off_grid_target(table, bottom + (top - bottom) * float(fraction), min_margin, coarse=coarse)

    def searched(name, target, coarse, **fields):
        code = expected_code(table, target, coarse)
        cases.append(Case(name, target, code, code_flag(code), load="search", code_in=_code_of((coarse,) + stored),
                          **fields))

    def direct(name, code, **fields):
        cases.append(Case(name, float(table[code]), code, code_flag(code), load="direct", code_in=code, **fields))

    # SEARCHED LOAD IN EVERY WINDOW
    for coarse in range(8):
        searched(f"load_search_c{coarse}", inside(coarse, section["window_fraction"]), coarse)

    # SEARCHED LOAD BEYOND THE STORED WINDOW
    beyond = float(section["beyond_mv"]) * 1e-3
    for coarse in section["beyond_coarse"]:
        bottom, top = window(table, int(coarse))
        for side, target in (("below", bottom - beyond), ("above", top + beyond)):
            if trial_margin(table, target, int(coarse)) < min_margin:
                raise CaseError(f"{target:.5f} V lies within {min_margin * 1e6:.0f} uV of a trial at coarse {coarse}")
            searched(f"load_search_c{coarse}_{side}", target, int(coarse))

    # DIRECT LOADS
    for code in section["direct"]:
        code = _code_of(code)
        direct("load_direct_" + "_".join(str(value) for value in code), code)

    # RESET IN EVERY STATE OF A LOAD
    # The stored code changes while rst_n is low, so the second load must take the new one
    for reset in section["reset"]:
        state, mode = reset["state"], reset["mode"]
        if mode not in LOAD_MODES or state not in LOAD_STATES[mode]:
            raise ValueError(f"a {mode} load does not pass through {state}")
        name = f"reset_load_{mode}_{state.lower()}"
        if mode == "search":
            first_coarse, coarse = (int(value) for value in reset["coarse"])
            searched(name, inside(coarse, reset["after"]), coarse, state=state,
                     first_target=inside(first_coarse, reset["before"]),
                     first_code_in=_code_of((first_coarse,) + stored))
        else:
            first, code = _code_of(reset["before"]), _code_of(reset["after"])
            direct(name, code, state=state, first_target=float(table[first]), first_code_in=first)
    return cases


# RECALIBRATION

TRACK_STATES = ("TRACK", "TRACK_SETTLE")
FINE_TOP = 63
MEDIUM_TOP = 63


def track_step(code, up, carry_steps):
    """Code after one tracking trial: a fine step, a carry into medium past a fine end, or no move at a medium end."""
    coarse, medium, fine = code
    if up:
        if fine < FINE_TOP:
            return coarse, medium, fine + 1
        if medium > 0:
            return coarse, medium - 1, FINE_TOP - carry_steps
    else:
        if fine > 0:
            return coarse, medium, fine - 1
        if medium < MEDIUM_TOP:
            return coarse, medium + 1, carry_steps
    return tuple(code)


def carry_moves(table, carry_steps):
    """vref after a carry less vref before it, upward from (c, m, 63) and downward from (c, m, 0), over the table."""
    table = checked_table(table)
    if not 0 < carry_steps < FINE_TOP:
        raise ValueError(f"a carry of {carry_steps} fine steps does not fit the fine string")
    up = table[:, :-1, FINE_TOP - carry_steps] - table[:, 1:, FINE_TOP]
    down = table[:, 1:, carry_steps] - table[:, :-1, 0]
    return up, down


def fine_step(table, code):
    """Largest output step between a code and its fine neighbours."""
    coarse, medium, fine = code
    row = checked_table(table)[coarse, medium]
    neighbours = [index for index in (fine - 1, fine + 1) if 0 <= index <= FINE_TOP]
    return max(abs(float(row[index] - row[fine])) for index in neighbours)


def window_target(table, coarse, medium, highest, min_margin, search=None):
    """An off-grid target on which the search ends at coarse and medium with fine as high, or as low, as it can.

    search gives the code on which the search ends for a target, by default around outputs that settle at once.
    """
    table = checked_table(table)
    search = search or (lambda target: expected_code(table, target))
    row = table[coarse, medium]
    fines = range(FINE_TOP - 1, -1, -1) if highest else range(FINE_TOP)
    for fine in fines:
        target = float(row[fine] + row[fine + 1]) / 2
        if (expected_code(table, target) == (coarse, medium, fine) and search(target) == (coarse, medium, fine)
                and trial_margin(table, target) >= min_margin):
            return target, fine
    raise CaseError(f"no target ends the search at coarse {coarse} and medium {medium}")


class Recal:
    """Tracking timing at one interval setting, in clock periods."""

    def __init__(self, definition):
        self.select = int(definition["select"])
        self.interval = int(definition["interval_periods"])
        self.track = int(definition["track_periods"])
        self.settle = int(definition["settle_periods"])
        self.carry_steps = int(definition["carry_steps"])
        self.decision_margin = float(definition["decision_margin_uv"]) * 1e-6
        if not 0 <= self.select <= 3 or self.interval != 2 ** (15 - 3 * self.select):
            raise ValueError(f"recal_sel {self.select} does not give an interval of {self.interval} periods")
        if self.track < 2 or self.settle < 1:
            raise ValueError("a trial needs at least two periods and its settling one")

    @property
    def cycle(self):
        return self.interval + self.track + self.settle

    def wake_edges(self, done_edge, count):
        """Edges at which cmp_en rises. The divider counts the wake edge itself, so only the first interval
        after done is one period longer than the steady cycle."""
        first = done_edge + self.interval + 1
        return [first + index * self.cycle for index in range(count)]


@dataclass
class RecalCase:
    name: str
    kind: str                   # track, carry, end, off or reset
    first_target: float         # target of the power-up search
    target: float               # target once it has moved, or after the reset
    code: tuple                 # expected code of the power-up search, or of the search after the reset
    flag: int
    intervals: int = 0          # tracking trials that the run covers
    ramp_intervals: int = 0     # the target moves as a ramp over these intervals, or as a step at zero
    enable: int = 1
    final_code: tuple = None    # code on which a walk must end
    state: str = None           # state in which rst_n is asserted
    load: str = None            # load mode, search or direct, where the power-up loads a stored code
    code_in: tuple = None
    first_code_in: tuple = None


@dataclass
class RecalStimulus:
    start: float
    release: float
    stop: float
    target: list                # (time, volts) points
    wakes: list                 # times at which cmp_en must rise
    reset: float = None


def recal_stimulus(case, timing, schedule, recal, start, end_periods=2):
    period = timing.period
    schedule = schedule.loaded(case.load)
    if case.state is not None:
        if case.state not in TRACK_STATES:
            raise ValueError(f"unknown tracking state {case.state}")
        wake = recal.wake_edges(schedule.done_edge, 1)[0]
        middle = wake + recal.track // 2 if case.state == "TRACK" else wake + recal.track + recal.settle // 2
        reset = timing.edge(start, middle) + period / 4
        release = reset + 2 * period
        switch = reset + period / 2
        stop = timing.edge(release, schedule.done_edge + 3)
        target = [(0.0, case.first_target), (switch, case.first_target), (switch + 1e-6, case.target)]
        return RecalStimulus(start, release, stop, target, [timing.edge(start, wake)], reset)

    edges = recal.wake_edges(schedule.done_edge, case.intervals)
    stop = timing.edge(start, edges[-1] + recal.track + recal.settle + end_periods)
    move = timing.edge(start, schedule.done_edge) + period / 2
    ramp = max(case.ramp_intervals * recal.cycle * period, 1e-6)
    target = [(0.0, case.first_target), (move, case.first_target), (move + ramp, case.target)]
    wakes = [timing.edge(start, edge) for edge in edges] if case.enable else []
    return RecalStimulus(start, start, stop, target, wakes)


def pulses(waves, name, level, after):
    """(rise, fall) times of every high pulse of name that rises after the given time; fall is None if it stays high."""
    found, time = [], after
    while True:
        rise = waves.first_rise(name, level, time)
        if rise is None:
            return found
        values = waves.vector(name)
        low = np.flatnonzero((waves.time > rise) & (values < level))
        fall = None
        if low.size:
            index = low[0]
            before, now = values[index - 1], values[index]
            step = waves.time[index] - waves.time[index - 1]
            fall = float(waves.time[index - 1] + (before - level) / (before - now) * step)
        found.append((rise, fall))
        if fall is None:
            return found
        time = fall


def trial_misses(trials, recal, table):
    """Misses of tracking trials, each given as (sample time, code before, code after, vref - vtarget at the sample)."""
    misses, carries = [], []
    for index, (sample, before, after, difference) in enumerate(trials):
        allowed = set()
        if difference < recal.decision_margin:
            allowed.add(track_step(before, True, recal.carry_steps))
        if difference > -recal.decision_margin:
            allowed.add(track_step(before, False, recal.carry_steps))
        if tuple(after) not in allowed:
            misses.append(f"trial {index + 1} at {sample * 1e3:.3f} ms moves {_show(before)} to {_show(after)} "
                          f"with vref {difference * 1e3:+.3f} mV from the target")
        if after[1] != before[1]:
            carries.append(float(table[tuple(after)] - table[tuple(before)]))
    return misses, carries


def _reset_in_tracking(case, waves, run, level, period):
    misses = []
    asserted = run.reset - EDGE_TOLERANCE
    cmp_en, done = _logic(waves, "cmp_en", asserted, level), _logic(waves, "done", asserted, level)
    woken = _logic(waves, "cmp_en", asserted - 2 * period, level)
    seen = done and (cmp_en if case.state == "TRACK" else not cmp_en and woken)
    if not seen:
        misses.append(f"cmp_en {cmp_en}, done {done} do not show {case.state} when rst_n falls")
    held = run.release - EDGE_TOLERANCE
    outputs = (_code(waves, held), _logic(waves, "cmp_en", held, level), _logic(waves, "done", held, level),
               _logic(waves, "range_error", held, level))
    if outputs != (RESET_CODE, 1, 0, 0):
        misses.append(f"in reset: code {_show(outputs[0])}, cmp_en {outputs[1]}, done {outputs[2]}, "
                      f"range_error {outputs[3]}")
    return misses


def judge_recal(case, waves, timing, schedule, recal, table, vdd, run):
    """Reasons why a tracking case fails, empty when it passes. Raises CaseError when it cannot be judged."""
    level = vdd / 2
    period = timing.period
    schedule = schedule.loaded(case.load)
    for name in VECTORS:
        waves.vector(name)
    if waves.time[-1] < run.stop * (1 - 1e-6):
        raise CaseError(f"simulation ends at {waves.time[-1] * 1e3:.3f} ms, before {run.stop * 1e3:.3f} ms")

    # RESET IN A TRACKING STATE, THEN A WHOLE SEARCH
    if case.state is not None:
        misses = _reset_in_tracking(case, waves, run, level, period)
        if not any(abs(rise - run.wakes[0]) <= EDGE_TOLERANCE for rise, _ in pulses(waves, "cmp_en", level, 0)):
            misses.append("no wake-up before the reset")
        after = Case(case.name, case.target, case.code, case.flag)
        search = Stimulus(run.start, run.release, run.stop)
        more, result = judge(after, waves, timing, schedule, vdd, search)
        return misses + more, result

    # POWER-UP SEARCH OR LOAD
    misses = readback_misses(waves, level)
    done_at = _done_rise(waves, timing, schedule, run.release, level, misses)
    after = waves.time >= done_at + EDGE_TOLERANCE
    code = _code(waves, done_at + EDGE_TOLERANCE)
    if code != tuple(case.code):
        misses.append(f"search ends on {_show(code)}, expected {_show(case.code)}")
    flags = waves.vector("range_error")[after] > level
    if np.any(flags != bool(case.flag)):
        misses.append(f"range_error leaves {case.flag} after done")

    # TRIAL TIMING
    found = pulses(waves, "cmp_en", level, done_at)
    if len(found) != len(run.wakes):
        misses.append(f"{len(found)} wake-ups after done, expected {len(run.wakes)}")
    trials = []
    for (rise, fall), wake in zip(found, run.wakes):
        if abs(rise - wake) > EDGE_TOLERANCE:
            misses.append(f"cmp_en rises at {rise * 1e3:.4f} ms, due at {wake * 1e3:.4f} ms")
        if fall is None or abs(fall - rise - recal.track * period) > EDGE_TOLERANCE:
            misses.append(f"cmp_en rising at {rise * 1e3:.4f} ms is not high for {recal.track} periods")
            continue
        sample = rise + (recal.track - 0.5) * period
        trials.append((sample, _code(waves, rise + EDGE_TOLERANCE), _code(waves, fall + EDGE_TOLERANCE),
                       waves.at("vref", sample) - waves.at("vtarget", sample)))

    # STEPS
    more, carries = trial_misses(trials, recal, table)
    misses += more
    held = code
    for _, before, moved, _ in trials:
        if before != held:
            misses.append(f"code moves from {_show(held)} to {_show(before)} between trials")
        held = moved
    end = waves.time[-1]
    final = _code(waves, end)
    if final != held:
        misses.append(f"code moves from {_show(held)} to {_show(final)} after the last trial")
    error = abs(waves.at("vref", end) - waves.at("vtarget", end))

    # RESULT OF EACH KIND
    if case.kind in ("track", "carry"):
        step = fine_step(table, final)
        if error > step + recal.decision_margin:
            misses.append(f"error {error * 1e3:.3f} mV at the end, over the fine step of {step * 1e3:.3f} mV")
    if case.kind == "carry":
        wanted = np.sign(case.target - case.first_target)
        if not any(np.sign(moved[1] - before[1]) == -wanted for _, before, moved, _ in trials):
            misses.append("no carry")
    if case.final_code is not None and final != tuple(case.final_code):
        misses.append(f"ends on {_show(final)}, expected {_show(case.final_code)}")
    if case.kind == "off" and final != code:
        misses.append(f"code moves from {_show(code)} to {_show(final)} with recal_en low")
    return misses, {"code": final, "flag": int(flags[-1]) if flags.size else None, "error": error,
                    "trials": len(trials), "carries": carries, "power_up_code": code}


# TRACKING CASES FROM THEIR DEFINITION

def build_recal_cases(definition, table, reachable, range_margin, min_margin, search=None):
    """Tracking cases with their targets, intervals and expected results, from the model's outputs and range.

    search gives the code on which the power-up search ends for a target, and with coarse given the code of
    a searched load, by default around outputs that settle at once. Targets whose search it cannot predict
    are moved to the next fine output.
    """
    table = checked_table(table)
    search = search or (lambda target, coarse=None: expected_code(table, target, coarse))
    recal = Recal(definition)
    low, high = (float(value) for value in reachable)
    span = high - low - 2 * range_margin
    spare = int(definition["spare_intervals"])
    beyond = int(definition["carry"]["steps_beyond"])
    if not 0 < beyond < recal.carry_steps:
        raise ValueError("a walk must end between the carry and the fine end")
    cases = []

    def at(fraction):
        target = off_grid_target(table, low + range_margin + span * float(fraction), min_margin)
        for _ in range(8):
            if search(target) is not None:
                return target
            target = off_grid_target(table, target + float(np.median(np.diff(table, axis=2))), min_margin)
        raise CaseError(f"no predictable target near {target:.5f} V")

    def flag(target):
        return _expected(table, reachable, target, range_margin)[1]

    def row_target(coarse, medium, fine):
        return float(table[coarse, medium, fine] + table[coarse, medium, fine + 1]) / 2

    # TARGET MOVING BY A FEW MILLIVOLTS
    track = definition["track"]
    for start, move in zip(track["starts"], track["move_mv"]):
        first = at(start)
        name = f"recal_track_{'up' if move > 0 else 'down'}"
        cases.append(RecalCase(name, "track", first, first + move * 1e-3, search(first), flag(first),
                               int(track["intervals"]), int(track["ramp_intervals"])))

    # CARRY EACH WAY
    coarse, medium, _ = search(at(definition["carry"]["start"]))
    first, fine = window_target(table, coarse, medium, True, min_margin, search)
    target = row_target(coarse, medium - 1, FINE_TOP - recal.carry_steps + beyond)
    cases.append(RecalCase("recal_carry_up", "carry", first, target, (coarse, medium, fine), flag(first),
                           FINE_TOP - fine + beyond + 2 + spare))
    first, fine = window_target(table, coarse, medium, False, min_margin, search)
    target = row_target(coarse, medium + 1, recal.carry_steps - beyond - 1)
    cases.append(RecalCase("recal_carry_down", "carry", first, target, (coarse, medium, fine), flag(first),
                           fine + beyond + 2 + spare))

    # MEDIUM AT AN END
    end = definition["end"]
    trials = int(end["trials"])
    # A settling search may leave the top rows of a window for the window above, so the walk starts on the first
    # medium code that a search can end on, and carries once for each medium code above 0
    for start_medium in range(1, 9):
        try:
            first, fine = window_target(table, coarse, start_medium, True, min_margin, search)
            break
        except CaseError:
            continue
    else:
        raise CaseError(f"no target ends the search near the top of coarse window {coarse}")
    target = float(table[coarse, 0, FINE_TOP]) + float(end["above_mv"]) * 1e-3
    cases.append(RecalCase("recal_end_top", "end", first, target, (coarse, start_medium, fine), flag(first),
                           FINE_TOP - fine + start_medium * (1 + recal.carry_steps) + trials + spare,
                           final_code=(coarse, 0, FINE_TOP)))
    first = low - float(end["below_mv"]) * 1e-3
    code = expected_code(table, first)
    cases.append(RecalCase("recal_end_below", "end", first, first, code, flag(first), trials, final_code=code))

    # RECALIBRATION OFF
    off = definition["off"]
    first = at(off["start"])
    cases.append(RecalCase("recal_off", "off", first, first + float(off["move_mv"]) * 1e-3,
                           search(first), flag(first), int(off["intervals"]), enable=0))

    # AFTER A LOAD
    # A direct load of a code some fine steps below the target's, and a searched load in the window above the
    # one that the search picks, with the target ramping as in the tracking cases
    if "load" in definition:
        load = definition["load"]
        first = at(load["direct_start"])
        coarse, medium, fine = search(first)
        steps = int(load["direct_steps"])
        if fine < steps:
            raise CaseError(f"the search ends on fine {fine}, fewer than {steps} steps above 0")
        stored = (coarse, medium, fine - steps)
        cases.append(RecalCase("recal_load_direct", "track", first, first, stored, code_flag(stored),
                               steps + spare, load="direct", code_in=stored))
        first = at(load["search_start"])
        coarse = search(first)[0] + 1
        if coarse > 7:
            raise CaseError(f"no coarse window above the one that {first:.5f} V takes")
        code = search(first, coarse=coarse)
        if code is None or code_flag(code):
            raise CaseError(f"the searched load at coarse {coarse} ends unpredictably or flagged for {first:.5f} V")
        move = float(load["search_move_mv"]) * 1e-3
        cases.append(RecalCase("recal_load_search", "track", first, first + move, code, 0, int(track["intervals"]),
                               int(track["ramp_intervals"]), load="search", code_in=(coarse,) + code[1:]))

    # RESET IN EACH TRACKING STATE
    for reset in definition["reset"]:
        state = reset["state"]
        if state not in TRACK_STATES:
            raise ValueError(f"unknown tracking state {state}")
        before, after = at(reset["before"]), at(reset["after"])
        code, expected_flag = _expected(table, reachable, after, range_margin)
        code = search(after)
        cases.append(RecalCase(f"recal_reset_{state.lower()}", "reset", before, after, code, expected_flag,
                               1, state=state))
    return recal, cases

# SETTLING CASES

def _approach(state, output, tau, tau_buffer, elapsed):
    """Matrix node and vref after elapsed seconds of a step towards output, from state (matrix, vref)."""
    matrix, vref = state
    decay = math.exp(-elapsed / tau)
    moved = output + (matrix - output) * decay
    if tau_buffer <= 0:
        return moved, moved
    follow = math.exp(-elapsed / tau_buffer)
    if abs(tau - tau_buffer) < 1e-12 * tau:
        return moved, output + (vref - output + (matrix - output) * elapsed / tau) * decay
    share = (matrix - output) * tau / (tau - tau_buffer)
    return moved, output + share * decay + (vref - output - share) * follow


def settled_search(table, target, tau, tau_buffer, trial, sample, coarse=None):
    """Final code of a search whose vref follows two poles, with its least and its closest settling margin (V).

    With coarse given, the search starts on MEDIUM at that coarse code, as after a searched load.

    Each trial applies its code for trial seconds and the comparator decides sample seconds into it.
    The margin of a trial is the distance of the sampled vref from the target, negative where it lies
    on the other side from the settled output, so that the decision differs from a settled search.
    """
    table = checked_table(table)
    if not (tau > 0 and tau_buffer >= 0 and 0 < sample <= trial):
        raise ValueError("settling needs tau > 0, tau_buffer >= 0 and 0 < sample <= trial")
    start = float(table[RESET_CODE])
    state = [(start, start)]
    margins = []

    def evaluate(coarse, medium, fine):
        output = float(table[coarse, medium, fine])
        sampled = _approach(state[0], output, tau, tau_buffer, sample)[1]
        state[0] = _approach(state[0], output, tau, tau_buffer, trial)
        margins.append((sampled - target) * (1 if output > target else -1))
        return sampled

    coarse, medium, fine, _, _ = trim_search(evaluate, target, coarse)
    return (coarse, medium, fine), min(margins), min(abs(margin) for margin in margins)


def halfway_targets(table, reachable, range_margin, min_margin):
    """Every target halfway between two fine outputs that the search must end on, inside the range."""
    table = checked_table(table)
    low, high = (float(value) for value in reachable)
    targets = []
    for coarse in range(table.shape[0]):
        for medium in range(table.shape[1]):
            row = table[coarse, medium]
            for fine in range(table.shape[2] - 1):
                target = float(row[fine] + row[fine + 1]) / 2
                if not low + range_margin <= target <= high - range_margin:
                    continue
                if expected_code(table, target) != (coarse, medium, fine):
                    continue
                if trial_margin(table, target) >= min_margin:
                    targets.append(target)
    return targets


@dataclass
class SettlingCase(Case):
    tau: float = None           # matrix pole of the model (s), the corner's where None
    settled: tuple = None       # code of a search around outputs that settle at once


@dataclass
class Settling:
    """The model's poles and the moments of a trial at which its code is applied and decided."""
    tau: float
    tau_buffer: float
    trial: float
    sample: float

    def search(self, table, target, tau=None, coarse=None):
        return settled_search(table, target, tau or self.tau, self.tau_buffer, self.trial, self.sample, coarse)


def expect_settling(cases, table, settling, margin):
    """Cases with the code that the search reaches around outputs that settle, at each case's tau.

    A case whose sampled trials come within margin of the target keeps no expected code and is
    judged on its contract alone, since a comparator delay off by a little would decide it otherwise.
    A settling case and a searched load expect the flag of their predicted code, and a direct load
    keeps the stored code, which no comparator decides.
    """
    updated = []
    for case in cases:
        if case.code is None or case.load == "direct":
            updated.append(case)
            continue
        coarse = case.code_in[0] if case.load == "search" else None
        code, _, closest = settling.search(table, case.target, getattr(case, "tau", None), coarse)
        code = code if closest >= margin else None
        if isinstance(case, SettlingCase) or case.load == "search":
            # A settling case may end on a fine extreme and raise range_error, which its loss then shows
            updated.append(replace(case, code=code, flag=None if code is None else code_flag(code)))
        else:
            updated.append(replace(case, code=code))
    return updated


def settling_loss(table, target, code, settled):
    """How much further from the target the code's output lies than the settled search's (V)."""
    table = checked_table(table)
    return abs(float(table[tuple(code)]) - target) - abs(float(table[tuple(settled)]) - target)


def build_settling_cases(definition, table, reachable, settling):
    """Targets halfway between fine outputs, each with the model's matrix pole at every time constant.

    The hardest targets are those whose predicted search at the longest time constant ends furthest
    from the target, one in each coarse window; the others lie at fractions of the range as the sweep's.
    """
    table = checked_table(table)
    section = definition["settling"]
    taus = [float(value) * 1e-6 for value in section["tau_us"]]
    if not taus or min(taus) <= 0:
        raise ValueError("settling cases need positive time constants")
    range_margin = float(definition["range_margin_mv"]) * 1e-3
    min_margin = float(definition["trial_margin_uv"]) * 1e-6
    low, high = (float(value) for value in reachable)

    candidates = []
    for target in halfway_targets(table, reachable, range_margin, min_margin):
        settled = expected_code(table, target)
        code, _, _ = settling.search(table, target, max(taus))
        candidates.append((settling_loss(table, target, code, settled), target, settled))
    chosen, windows = [], set()
    for loss, target, settled in sorted(candidates, reverse=True):
        if len(chosen) == int(section["hardest"]):
            break
        if settled[0] not in windows:
            windows.add(settled[0])
            chosen.append(target)
    span = high - low - 2 * range_margin
    chosen += [off_grid_target(table, low + range_margin + span * float(fraction), min_margin)
               for fraction in section["fractions"]]

    cases = []
    for target in chosen:
        settled = expected_code(table, target)
        for tau in taus:
            name = f"settling_{_label(target)}_{tau * 1e6:g}us"
            cases.append(SettlingCase(name, target, settled, code_flag(settled), tau=tau, settled=settled))
    return cases
