import math

import numpy as np

COARSE_CODES = 8
MEDIUM_CODES = 64
FINE_CODES = 64
FINE_MID = 32
STEP_MIN = 0.0
STEP_MAX = 8e-3
SPAN = (0.50, 1.05)
CENTRE = 0.80


# TEMPERATURE FIT

def fit_temperature(temperatures, values, nominal):
    """Value, slope and curvature of one table entry about the nominal temperature.

    Returns (a0, a1, a2) with value(T) = a0 + a1*(T - nominal) + a2*(T - nominal)**2.
    Three temperatures give the quadratic through the points.
    """
    temperatures = np.asarray(temperatures, dtype=float)
    values = np.asarray(values, dtype=float)
    if temperatures.ndim != 1 or temperatures.shape != values.shape:
        raise ValueError("one value per temperature is needed")
    if not (np.all(np.isfinite(temperatures)) and np.all(np.isfinite(values)) and math.isfinite(nominal)):
        raise ValueError("temperature fit: non-finite input")
    if np.unique(temperatures).size < 3:
        raise ValueError("temperature fit needs three distinct temperatures")
    curvature, slope, value = np.polyfit(temperatures - nominal, values, 2)
    return float(value), float(slope), float(curvature)


def fitted_value(coefficients, temperature, nominal):
    value, slope, curvature = coefficients
    offset = temperature - nominal
    return value + offset * (slope + offset * curvature)


# CODE STEPS

def _code_table(vout):
    table = np.asarray(vout, dtype=float)
    if table.shape != (COARSE_CODES, MEDIUM_CODES, FINE_CODES):
        raise ValueError(f"code table must be {COARSE_CODES} x {MEDIUM_CODES} x {FINE_CODES}, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError("code table holds a non-finite output")
    return table


def code_steps(vout):
    """Every adjacent-code step in the order that the search moves, with the outputs at its two ends.

    vout[k, g, f] is the output at coarse k, medium g and fine f. A medium step is the drop as
    diode g + 1 is added, a fine step the rise to fine code f + 1, and a coarse step the gap from
    the top of window k (g = 0) to the bottom of window k + 1 (g = 63), both at mid-scale fine.
    A negative coarse step is an overlap. Returns {kind: (steps, one_end, other_end)}.
    """
    table = _code_table(vout)
    medium = (table[:, :-1, :] - table[:, 1:, :], table[:, :-1, :], table[:, 1:, :])
    fine = (table[:, :, 1:] - table[:, :, :-1], table[:, :, :-1], table[:, :, 1:])
    tops = table[:-1, 0, FINE_MID]
    bottoms = table[1:, MEDIUM_CODES - 1, FINE_MID]
    coarse = (bottoms - tops, tops, bottoms)
    return {"medium": medium, "fine": fine, "coarse": coarse}


def _flat(kind):
    steps, one, other = (np.ravel(part) for part in kind)
    return steps, np.minimum(one, other), np.maximum(one, other)


def _bad(kind, steps):
    if kind == "coarse":
        return steps > STEP_MAX
    return (steps < STEP_MIN) | (steps > STEP_MAX)


def step_extremes(vout, span=SPAN):
    """Largest and smallest step (V) among the steps that reach into span.

    Coarse steps only bound the largest, since adjacent windows may overlap by any amount.
    """
    low, high = span
    largest, smallest = -math.inf, math.inf
    for kind, parts in code_steps(vout).items():
        steps, bottom, top = _flat(parts)
        inside = (top >= low) & (bottom <= high)
        if not np.any(inside):
            continue
        largest = max(largest, float(steps[inside].max()))
        if kind != "coarse":
            smallest = min(smallest, float(steps[inside].min()))
    if not (math.isfinite(largest) and math.isfinite(smallest)):
        raise ValueError(f"no medium or fine step lies inside {low:.2f} to {high:.2f} V")
    return largest, smallest


def step_range(vout, centre=CENTRE):
    """Contiguous output range (V) around centre in which every step stays in bounds.

    Each step outside its bounds blocks the stretch between its two ends. The range runs from
    the nearest blocked stretch below centre to the nearest one above it, within the outputs
    that the codes reach. It is empty (centre, centre) when the codes miss centre or a blocked
    stretch covers it.
    """
    table = _code_table(vout)
    low, high = float(table.min()), float(table.max())
    if not low <= centre <= high:
        return centre, centre
    for kind, parts in code_steps(table).items():
        steps, bottom, top = _flat(parts)
        bad = _bad(kind, steps)
        for start, end in zip(bottom[bad], top[bad]):
            if start < centre < end:
                return centre, centre
            if end <= centre:
                low = max(low, float(end))
            else:
                high = min(high, float(start))
    return low, high


# AGREEMENT

def agreement_mv(model, transistors):
    """Largest difference (mV) between model and transistor outputs taken at the same codes."""
    model = np.atleast_1d(np.asarray(model, dtype=float))
    transistors = np.atleast_1d(np.asarray(transistors, dtype=float))
    if model.size == 0 or model.shape != transistors.shape:
        raise ValueError("agreement needs one transistor output for each model output")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise ValueError("agreement: non-finite output")
    return float(np.max(np.abs(model - transistors))) * 1e3
