#!/usr/bin/env python3
import argparse
import contextlib
import os
import re
import shutil
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class PlotError(RuntimeError):
    pass


def run_folder(spec, bench, name):
    folder = os.path.join(spec, bench, name)
    if not os.path.isdir(folder):
        raise PlotError(f"no run folder {folder}; run signoff on signoff/nisref.toml first")
    return folder


def printed_figures(path):
    if not os.path.isfile(path):
        raise PlotError(f"no log {path}")
    figures = {}
    with open(path) as log:
        for line in log:
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def read_columns(path, count):
    rows = []
    with open(path) as table:
        for line in table:
            fields = line.split()
            if len(fields) != 2 * count:
                raise PlotError(f"unexpected line in {path}: {line.strip()}")
            rows.append([float(value) for value in fields[1::2]] + [float(fields[0])])
    if not rows:
        raise PlotError(f"{path} is empty")
    return list(zip(*rows))


def finish(figure, output, run_name):
    figure.text(0.01, 0.005, run_name, fontsize=7, color="grey")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


# CALIBRATION TRANSIENT

def start_wave(folder):
    """Starts a rerun of the calibration deck of one run with its waveforms written out."""
    with open(os.path.join(folder, "run.sp")) as deck:
        text = deck.read()
    end = text.rstrip().rfind("\n.end")
    if end < 0:
        raise PlotError(f"no .end in {folder}/run.sp")
    control = "\n.control\nset num_threads=1\nrun\nwrdata wave.txt v(vref) v(target) v(done)\n.endc\n.end\n"
    with open(os.path.join(folder, "wave.sp"), "w") as deck:
        deck.write(text[:end] + control)

    # ngspice takes its compatibility mode from the .spiceinit that signoff wrote beside the runs
    settings = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(folder))), "spice", ".spiceinit")
    if not os.path.isfile(settings):
        raise PlotError(f"no {settings}")
    shutil.copyfile(settings, os.path.join(folder, ".spiceinit"))
    with contextlib.suppress(FileNotFoundError):
        os.remove(os.path.join(folder, "wave.txt"))
    log = open(os.path.join(folder, "wave.log"), "w")
    return subprocess.Popen(["ngspice", "-b", "wave.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_wave(folder, process):
    if process.wait() != 0 or not os.path.isfile(os.path.join(folder, "wave.txt")):
        raise PlotError(f"rerun of {folder}/run.sp failed, see wave.log there")
    vref, target, done, time = read_columns(os.path.join(folder, "wave.txt"), 3)
    return time, vref, target, done


def plot_calibration(spec, output, run_name):
    folders = {corner: run_folder(spec, "calibration", f"{corner}_target_0.8") for corner in CORNERS}
    processes = {corner: start_wave(folder) for corner, folder in folders.items()}
    waves = {corner: finish_wave(folders[corner], process) for corner, process in processes.items()}
    figure, axes = plt.subplots(len(CORNERS), 1, figsize=(6.5, 6.5), sharex=True)
    for axis, corner in zip(axes, CORNERS):
        time, vref, target, done = waves[corner]
        milliseconds = [t * 1e3 for t in time]
        axis.plot(milliseconds, vref, color=COLOURS[corner], label="vref")
        axis.plot(milliseconds, target, color="black", linewidth=0.8, linestyle="--", label="vtarget")
        done_at = next((t for t, level in zip(milliseconds, done) if level > 0.5 * max(done)), None)
        if done_at is not None:
            axis.axvline(done_at, color="grey", linewidth=0.8)
            axis.text(done_at, 0.15, " done", color="grey", fontsize=8)
        axis.set_ylim(0.0, 1.6)
        axis.set_ylabel(f"{corner} (V)")
        axis.grid(alpha=0.3)
    axes[0].legend(loc="lower right", fontsize=8)
    axes[-1].set_xlabel("time (ms)")
    axes[0].set_title("Calibration to 0.80 V, whole circuit with the extracted matrix", fontsize=10)
    finish(figure, output, run_name)


# DRIFT AT THE 0.80 V CODE

def plot_temperature(spec, output, run_name):
    figure, axis = plt.subplots(figsize=(6.5, 3.6))
    for corner in CORNERS:
        figures = printed_figures(os.path.join(run_folder(spec, "statics", corner), "command.log"))
        points = sorted(
            (int(match.group(1)), value)
            for name, value in figures.items()
            if (match := re.fullmatch(r"vref_(\d+)c_v", name))
        )
        if len(points) < 3:
            raise PlotError(f"statics at {corner} printed {len(points)} temperature points")
        temperatures, voltages = zip(*points)
        axis.plot(temperatures, [1e3 * (v - voltages[0]) for v in voltages], "o-", color=COLOURS[corner],
                  label=f"{corner}, {voltages[0]:.4f} V at 0 C")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("vref change from 0 C (mV)")
    axis.set_title("vref at the 0.80 V code, trimmed at the corner", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    finish(figure, output, run_name)


# CODE SWEEP OF THE MODEL

def read_codes(path):
    if not os.path.isfile(path):
        raise PlotError(f"no code sweep {path}")
    table = {}
    with open(path) as sweep:
        header = sweep.readline().strip().split(",")
        if header != ["coarse", "medium", "fine", "vref_v"]:
            raise PlotError(f"unexpected header in {path}: {header}")
        for line in sweep:
            coarse, medium, fine, vref = line.strip().split(",")
            table[int(coarse), int(medium), int(fine)] = float(vref)
    if len(table) != 8 * 64 * 64:
        raise PlotError(f"{path} holds {len(table)} codes instead of 32768")
    return table


def plot_codes(spec, output, run_name):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.5, 6.5), sharex=True)
    for corner in CORNERS:
        table = read_codes(os.path.join(run_folder(spec, "model", corner), "model_codes.csv"))
        for coarse in range(8):
            levels = [table[coarse, medium, 32] for medium in range(64)]
            # Steps outside 0.50 to 1.05 V are not bounded by the step rows, so they are left out
            steps = [1e3 * (levels[g] - levels[g + 1]) if 0.50 <= levels[g + 1] and levels[g] <= 1.05
                     else float("nan") for g in range(63)]
            label = corner if coarse == 0 else None
            upper.plot(range(64), levels, color=COLOURS[corner], linewidth=0.9, label=label)
            lower.plot(range(1, 64), steps, color=COLOURS[corner], linewidth=0.7, alpha=0.8, label=label)
    upper.set_ylabel("vref at fine code 32 (V)")
    upper.set_title("Model code sweep at the corner, one curve for each coarse code", fontsize=10)
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.axhline(8.0, color="black", linewidth=0.8, linestyle="--")
    lower.axhline(0.0, color="black", linewidth=0.8, linestyle="--")
    lower.set_ylabel("medium step inside 0.50 to 1.05 V (mV)")
    lower.set_xlabel("medium code g")
    lower.grid(alpha=0.3)
    finish(figure, output, run_name)


def print_code_map(spec, output, run_name):
    """Prints the datasheet's code map: each coarse window and the medium and fine steps, per corner."""
    print(f"| Coarse code | {' | '.join(f'{corner} window (V)' for corner in CORNERS)} |")
    print("|---|" + "---|" * len(CORNERS))
    tables = {corner: read_codes(os.path.join(run_folder(spec, "model", corner), "model_codes.csv"))
              for corner in CORNERS}
    for coarse in range(8):
        cells = []
        for corner in CORNERS:
            table = tables[corner]
            cells.append(f"{table[coarse, 63, 0]:.3f} to {table[coarse, 0, 63]:.3f}")
        print(f"| {coarse} | {' | '.join(cells)} |")
    print()
    for corner in CORNERS:
        table = tables[corner]
        inside = (lambda a, b: 0.50 <= min(a, b) and max(a, b) <= 1.05)
        medium = [1e3 * (table[k, g, 32] - table[k, g + 1, 32]) for k in range(8) for g in range(63)
                  if inside(table[k, g, 32], table[k, g + 1, 32])]
        fine = [1e3 * (table[k, 32, f + 1] - table[k, 32, f]) for k in range(8) for f in range(63)
                if inside(table[k, 32, f + 1], table[k, 32, f])]
        print(f"{corner}: medium steps {min(medium):.2f} to {max(medium):.2f} mV at fine 32, "
              f"fine steps {min(fine):.3f} to {max(fine):.3f} mV at medium 32, both inside 0.50 to 1.05 V")


# DRIFT AGAINST THE OUTPUT VOLTAGE

def read_drift(path):
    if not os.path.isfile(path):
        raise PlotError(f"no drift table {path}")
    rows = []
    with open(path) as table:
        header = table.readline().strip().split(",")
        expected = ["point", "coarse", "medium", "fine", "vref_v", "drift_ppm_per_c", "drift_mv_per_k", "source"]
        if header != expected:
            raise PlotError(f"unexpected header in {path}: {header}")
        for line in table:
            point, _, _, _, vref, ppm, mv_per_k, _ = line.strip().split(",")
            rows.append((point, float(vref), float(ppm), float(mv_per_k)))
    if len(rows) < 8:
        raise PlotError(f"{path} holds {len(rows)} codes")
    return rows


def plot_drift_codes(spec, output, run_name):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.5, 5.6), sharex=True)
    for corner in CORNERS:
        rows = read_drift(os.path.join(run_folder(spec, "model", corner), "model_drift.csv"))
        centres = sorted((vref, ppm, mv_per_k) for point, vref, ppm, mv_per_k in rows if point.startswith("coarse"))
        trimmed = [(vref, ppm, mv_per_k) for point, vref, ppm, mv_per_k in rows if not point.startswith("coarse")]
        for axis, column in ((upper, 1), (lower, 2)):
            axis.plot([row[0] for row in centres], [row[column] for row in centres], "o-", color=COLOURS[corner],
                      label=f"{corner}, window centres" if column == 1 else None)
            axis.plot([row[0] for row in trimmed], [row[column] for row in trimmed], "s", color=COLOURS[corner],
                      markerfacecolor="none", markersize=8,
                      label=f"{corner}, 0.50, 0.80 and 1.05 V codes" if column == 1 else None)
    upper.axhline(200.0, color="black", linewidth=0.8, linestyle="--")
    upper.set_yscale("log")
    upper.set_ylabel("box drift, 0 to 70 C (ppm/C)")
    upper.set_title("Drift of a fixed code against its output, transistors at each corner", fontsize=10)
    upper.legend(fontsize=7, ncol=2)
    upper.grid(alpha=0.3, which="both")
    lower.set_ylabel("spread over 0 to 70 C (mV/K)")
    lower.set_xlabel("vref at the corner's temperature (V)")
    lower.grid(alpha=0.3)
    finish(figure, output, run_name)


def print_drift_table(spec, output, run_name):
    """Prints the datasheet's drift table: each code's output and drift, per corner."""
    tables = {corner: read_drift(os.path.join(run_folder(spec, "model", corner), "model_drift.csv"))
              for corner in CORNERS}
    print(f"| Code | {' | '.join(f'{corner} vref (V), drift (ppm/C), spread (mV/K)' for corner in CORNERS)} |")
    print("|---|" + "---|" * len(CORNERS))
    for index, (point, *_) in enumerate(tables[CORNERS[0]]):
        cells = []
        for corner in CORNERS:
            name, vref, ppm, mv_per_k = tables[corner][index]
            if name != point:
                raise PlotError(f"{corner} lists {name} where {CORNERS[0]} lists {point}")
            cells.append(f"{vref:.3f}, {ppm:.0f}, {mv_per_k:.2f}")
        print(f"| {point} | {' | '.join(cells)} |")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", choices=("calibration", "temperature", "codes", "codemap", "drift", "drifttable"))
    parser.add_argument("--spec", default=os.path.join(ROOT, "build", "signoff", "nisref", "spec"))
    parser.add_argument("--run", default="signoff run signoff/nisref.toml", help="the run named under the plot")
    parser.add_argument("--output", default=None)
    arguments = parser.parse_args()
    plot = {"calibration": plot_calibration, "temperature": plot_temperature, "codes": plot_codes, "codemap": print_code_map,
            "drift": plot_drift_codes, "drifttable": print_drift_table}[arguments.plot]
    try:
        plot(arguments.spec, arguments.output, arguments.run)
    except (PlotError, OSError, ValueError) as failure:
        print(f"plots: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
