"""Figures of the Nisref benches, computed from simulated points."""

import math

import numpy as np

FINE_START = 32
CODE_BITS = {"coarse": 3, "medium": 6, "fine": 6}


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

    # COARSE: lowest code with vref above the target
    low, high = 0, 7
    codes["coarse"] = 3
    while True:
        trial = codes["coarse"]
        if compare():
            high = trial
        else:
            low = trial + 1
        if low == high:
            codes["coarse"] = low
            break
        codes["coarse"] = _midpoint(low, high, False)

    # MEDIUM: lowest code with vref below the target
    low, high = 0, 63
    codes["medium"] = 31
    while True:
        trial = codes["medium"]
        if not compare():
            high = trial
        else:
            low = trial + 1
        if low == high:
            codes["medium"] = low
            break
        codes["medium"] = _midpoint(low, high, False)

    # FINE: highest code with vref below the target
    low, high = 0, 63
    while True:
        trial = codes["fine"]
        if not compare():
            low = trial
        else:
            high = trial - 1
        if low == high:
            codes["fine"] = low
            break
        codes["fine"] = _midpoint(low, high, True)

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
