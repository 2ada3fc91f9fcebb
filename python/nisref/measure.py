import math

import numpy as np

FINE_START = 32


def _checked(values, name, count=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < count:
        raise ValueError(f"{name}: need at least {count} points, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: non-finite value")
    return array


def box_drift_ppm(temperatures, voltages, nominal):
    """Box-method drift: full output spread over the full temperature span."""
    temperatures = _checked(temperatures, "temperatures")
    voltages = _checked(voltages, "voltages")
    if temperatures.size != voltages.size:
        raise ValueError("temperatures and voltages differ in length")
    span = temperatures.max() - temperatures.min()
    if span <= 0 or nominal <= 0 or not math.isfinite(nominal):
        raise ValueError("drift needs a temperature span and a positive nominal voltage")
    return (voltages.max() - voltages.min()) / (nominal * span) * 1e6


def line_regulation_mv_per_v(supplies, voltages):
    """Output spread over the supply span, in mV/V."""
    supplies = _checked(supplies, "supplies")
    voltages = _checked(voltages, "voltages")
    if supplies.size != voltages.size:
        raise ValueError("supplies and voltages differ in length")
    span = supplies.max() - supplies.min()
    if span <= 0:
        raise ValueError("line regulation needs a supply span")
    return (voltages.max() - voltages.min()) / span * 1e3


def _midpoint(low, high, round_up):
    return (low + high + int(round_up)) >> 1


def _search(codes, segment, first, accept, keep_highest, compare):
    """One binary search over a 0..63 (or 0..7) range, keeping its last code untested."""
    low, high = 0, 7 if segment == "coarse" else 63
    codes[segment] = first
    while True:
        trial = codes[segment]
        accepted = accept(compare())
        if keep_highest:
            low, high = (trial, high) if accepted else (low, trial - 1)
        else:
            low, high = (low, trial) if accepted else (trial + 1, high)
        if low == high:
            codes[segment] = low
            return
        codes[segment] = _midpoint(low, high, keep_highest)


def trim_search(evaluate, target):
    """Coarse, medium and fine binary searches as the search logic runs them.

    evaluate(coarse, medium, fine) returns vref. Each search keeps its last
    code without a trial of its own, as the logic does.
    """
    codes = {"coarse": 0, "medium": 0, "fine": FINE_START}
    trials = []

    def compare():
        vref = float(evaluate(codes["coarse"], codes["medium"], codes["fine"]))
        if not math.isfinite(vref):
            raise ValueError("evaluate returned a non-finite vref")
        trials.append((codes["coarse"], codes["medium"], codes["fine"], vref))
        return vref > target

    # Coarse keeps the lowest code with vref above the target, medium the lowest
    # and fine the highest with vref below it
    _search(codes, "coarse", 3, lambda above: above, False, compare)
    _search(codes, "medium", 31, lambda above: not above, False, compare)
    _search(codes, "fine", FINE_START, lambda above: not above, True, compare)

    range_error = codes["fine"] in (0, 63)
    return codes["coarse"], codes["medium"], codes["fine"], range_error, trials


def control_levels(coarse, medium, fine, high):
    """Pin voltages of the thermometer and binary control lines for one code."""
    if not (0 <= coarse <= 7 and 0 <= medium <= 63 and 0 <= fine <= 63):
        raise ValueError(f"code out of range: {coarse}, {medium}, {fine}")
    levels = {}
    for index in range(1, 8):
        levels[f"c{index}"] = high if index <= coarse else 0.0
    for index in range(1, 64):
        levels[f"m{index}"] = high if index <= medium else 0.0
    for bit in range(6):
        levels[f"f{bit}"] = high if (fine >> bit) & 1 else 0.0
    return levels
