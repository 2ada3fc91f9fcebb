import numpy as np


class WaveError(ValueError):
    pass


def _series(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise WaveError(f"{name}: need at least two time points")
    if values.shape != time.shape:
        raise WaveError(f"{name}: {values.size} values for {time.size} time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveError(f"{name}: non-finite value")
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{name}: time runs backwards")
    return time, values


def high_spans(time, logic, level):
    """(start, end) of every stretch above level; a stretch still high at the end ends at the last point."""
    time, logic = _series(time, logic, "logic")
    high = logic > level
    edges = np.flatnonzero(np.diff(high.astype(int)))
    spans, start = [], time[0] if high[0] else None
    for index in edges:
        if high[index + 1]:
            start = time[index + 1]
        else:
            spans.append((start, time[index + 1]))
            start = None
    if start is not None:
        spans.append((start, time[-1]))
    return spans


def wake_windows(time, cmp_en, done, level):
    """Comparator wake-ups that start while done is high: (rise, fall) of cmp_en."""
    time, done = _series(time, done, "done")
    windows = []
    for rise, fall in high_spans(time, cmp_en, level):
        if np.interp(rise, time, done) > level:
            windows.append((rise, fall))
    return windows


def code_change(time, code, start, end):
    """First time in (start, end] at which the code differs from its value at start, or None."""
    time, code = _series(time, code, "code")
    inside = (time > start) & (time <= end)
    before = np.round(np.interp(start, time, code))
    moved = np.flatnonzero(inside & (np.round(code) != before))
    return None if moved.size == 0 else float(time[moved[0]])


def _value(time, values, at):
    return float(np.interp(at, time, values))


def wake_excursion(time, vref, code, windows, end):
    """Largest disturbance of vref over each wake-up, in volts.

    Before the code moves it is the distance from vref at the rise of cmp_en. From the code change to the
    next wake-up (or end) it is the distance outside the band between vref before the wake-up and vref
    settled at that next point, so that the intended step itself is not counted.
    """
    time, vref = _series(time, vref, "vref")
    excursions = []
    for index, (rise, _) in enumerate(windows):
        stop = windows[index + 1][0] if index + 1 < len(windows) else end
        if stop <= rise:
            raise WaveError("wake-ups overlap or the run ends inside one")
        change = code_change(time, code, rise, stop)
        baseline = _value(time, vref, rise)
        first = (time >= rise) & (time < (change if change is not None else stop))
        worst = float(np.max(np.abs(vref[first] - baseline))) if np.any(first) else 0.0
        if change is not None:
            settled = _value(time, vref, stop)
            low, high = min(baseline, settled), max(baseline, settled)
            after = (time >= change) & (time <= stop)
            outside = np.maximum(vref[after] - high, low - vref[after])
            worst = max(worst, float(np.max(outside)) if np.any(after) else 0.0)
        excursions.append(worst)
    return excursions


def target_moves(time, target, threshold):
    """Times at which the target starts to move by more than threshold between two points."""
    time, target = _series(time, target, "target")
    jumps = np.flatnonzero(np.abs(np.diff(target)) > threshold)
    starts = [index for position, index in enumerate(jumps) if position == 0 or jumps[position - 1] != index - 1]
    return [float(time[index]) for index in starts]


def errors_after(time, vref, target, windows, end, guard, moves=()):
    """|vref - target| after each wake-up, read just before the next wake-up, target move or end."""
    time, vref = _series(time, vref, "vref")
    _, target = _series(time, target, "target")
    errors = []
    for index, (_, fall) in enumerate(windows):
        limits = [end] + ([windows[index + 1][0]] if index + 1 < len(windows) else [])
        limits += [move for move in moves if move > fall]
        at = min(limits) - guard
        if at <= fall:
            raise WaveError("no settled point after a wake-up")
        errors.append(abs(_value(time, vref, at) - _value(time, target, at)))
    return errors
