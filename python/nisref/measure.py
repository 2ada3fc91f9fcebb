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


def trim_search(evaluate, target, coarse=None):
    """Coarse, medium and fine binary searches as the search logic runs them.

    evaluate(coarse, medium, fine) returns vref. Each search keeps its last
    code without a trial of its own, as the logic does. With coarse given, the
    coarse search is skipped and medium and fine are searched at that code, as
    after a load of a stored code with load_search high.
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
    if coarse is None:
        _search(codes, "coarse", 3, lambda above: above, False, compare)
    elif 0 <= coarse <= 7:
        codes["coarse"] = int(coarse)
    else:
        raise ValueError(f"coarse code {coarse} out of range")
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


KELVIN = 273.15


def linear_slope(temperatures, values):
    """Least-squares slope of values against temperature, per kelvin."""
    temperatures = _checked(temperatures, "temperatures")
    values = _checked(values, "values")
    if temperatures.size != values.size:
        raise ValueError("temperatures and values differ in length")
    if np.ptp(temperatures) <= 0:
        raise ValueError("a slope needs a temperature span")
    return float(np.polyfit(temperatures, values, 1)[0])


def power_exponent(temperatures, values):
    """Exponent a of values proportional to T^a, T in kelvin, by a log-log fit."""
    values = _checked(values, "values")
    if np.any(values <= 0):
        raise ValueError("an exponent needs positive values")
    kelvins = _checked(temperatures, "temperatures") + KELVIN
    if np.any(kelvins <= 0):
        raise ValueError("temperature below absolute zero")
    return linear_slope(np.log(kelvins), np.log(values))


def slope_breakdown(temperatures, points):
    """Slope of each part of the stack at one code, and the bias current's exponent.

    points holds one dict per temperature with vref, vmat, fine_top, bank (V)
    and the bias's reference and leg B currents (A). fine_top, bank and the currents may be
    None where the netlist does not name them; those figures are returned as missing.
    """
    if len(points) != len(temperatures):
        raise ValueError("one point per temperature is needed")

    def column(name):
        values = [point.get(name) for point in points]
        return None if any(value is None for value in values) else np.asarray(values, dtype=float)

    vref, vmat, fine_top, bank = (column(name) for name in ("vref", "vmat", "fine_top", "bank"))
    reference, leg_b = column("reference"), column("leg_b")
    if vref is None or vmat is None:
        raise ValueError("vref and vmat are needed at every temperature")

    parts = {
        "slope_vref_uv_per_k": vref,
        "slope_buffer_uv_per_k": vref - vmat,
        "slope_segments_uv_per_k": None if fine_top is None else vmat - fine_top,
        "slope_fine_uv_per_k": None if fine_top is None or bank is None else fine_top - bank,
        "slope_bank_uv_per_k": bank,
    }
    figures, missing = {}, []
    for name, values in parts.items():
        if values is None:
            missing.append(name)
        else:
            figures[name] = linear_slope(temperatures, values) * 1e6
    if reference is None:
        missing.append("current_exponent")
    else:
        figures["current_exponent"] = power_exponent(temperatures, reference)
    if reference is None or leg_b is None:
        missing.append("leg_ratio_exponent")
    else:
        figures["leg_ratio_exponent"] = power_exponent(temperatures, reference / leg_b)
    return figures, missing
