#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

import numpy as np  # noqa: E402

from nisref.recalibration import WaveError, errors_after, target_moves, wake_excursion, wake_windows  # noqa: E402

WAVES = "recalibration_waves.txt"
COLUMNS = ("v(vref)", "v(target)", "v(done)", "v(range_error)", "v(cmp_en)", "v(code)", "v(medium_code)",
           "v(fine_code)")
GUARD = 5e-6      # before the next wake-up, where the previous step has settled
MOVE = 1e-6         # any change of the target between two points


def read_waves(path):
    if not os.path.isfile(path):
        raise WaveError(f"no waveforms in {path}")
    with open(path) as source:
        header = source.readline().split()
        if header[1:] != list(COLUMNS):
            raise WaveError(f"unexpected columns in {path}: {header}")
        data = np.loadtxt(source, ndmin=2)
    if data.shape[1] != len(COLUMNS) + 1 or data.shape[0] < 100:
        raise WaveError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    return data[:, 0], {name[2:-1]: data[:, index + 1] for index, name in enumerate(COLUMNS)}


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, waves = read_waves(os.path.join(os.environ["SIGNOFF_DIR"], WAVES))
    level = vdd / 2
    end = time[-1]

    windows = wake_windows(time, waves["cmp_en"], waves["done"], level)
    if not windows:
        raise WaveError("no wake-up after done")
    excursions = wake_excursion(time, waves["vref"], waves["code"], windows, end)
    moves = target_moves(time, waves["target"], MOVE)
    errors = errors_after(time, waves["vref"], waves["target"], windows, end, GUARD, moves)
    settled = [error for (_, fall), error, following in zip(windows, errors, windows[1:] + [(end, end)])
               if any(fall < move < following[0] for move in moves) or following[0] == end]

    # FIGURES
    print(f"wakes = {len(windows)}")
    for index, ((rise, _), excursion, error) in enumerate(zip(windows, excursions, errors), start=1):
        medium = int(round(np.interp(rise + GUARD, time, waves["medium_code"])))
        fine = int(round(np.interp(rise + GUARD, time, waves["fine_code"])))
        print(f"wake_{index}_ms = {rise * 1e3:.4f}")
        print(f"wake_{index}_code = {medium * 64 + fine}")
        print(f"wake_{index}_excursion_mv = {excursion * 1e3:.4f}")
        print(f"recal_{index}_error_mv = {error * 1e3:.4f}")
    print(f"wake_excursion_mv = {max(excursions) * 1e3:.4f}")
    print(f"recal_error_mv = {max(settled) * 1e3:.4f}")
    print(f"done_low = {int(np.min(waves['done'][time >= windows[0][0]]) < level)}")
    print(f"range_error_final = {int(waves['range_error'][-1] > level)}")


if __name__ == "__main__":
    try:
        main()
    except (WaveError, ValueError, KeyError, OSError) as failure:
        print(f"recalibration failed: {failure}", file=sys.stderr)
        sys.exit(1)
