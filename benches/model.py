#!/usr/bin/env python3
import csv
import os
import resource
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

import numpy as np  # noqa: E402

from nisref.code_map import CENTRE, FINE_MID, agreement_mv, step_extremes, step_range  # noqa: E402
from nisref.model import (  # noqa: E402
    SUPPLY_RANGE, TEMPERATURES, code_drift, environment, label, make_model, transistor_outputs,
)
from nisref.ngspice import SimulationError  # noqa: E402

TARGETS = (0.50, 0.80, 1.05)
CURVE = np.arange(0.0, 71.0, 1.0)
CHECK_TEMPERATURES = (0.0, 27.0, 45.0, 70.0)  # 45 C lies between the fitted points
BOUNDARY = (3, 33)  # coarse code and the last nfet_01v8 diode; diode 34 is the first nfet_01v8_lvt
WINDOW_CENTRES = [(coarse, 32, 32) for coarse in range(8)]
DRIFT_REFERENCE = 27.0


def write_csv(path, header, rows):
    with open(path, "w", newline="") as target:
        writer = csv.writer(target)
        writer.writerow(header)
        writer.writerows(rows)


def main():
    started = time.process_time()
    directory = environment("SIGNOFF_DIR")
    corner = float(environment("SIGNOFF_TEMP"))

    # POINTS, FIT AND MODEL
    model = make_model(directory)

    # CODE SWEEPS
    sweeps = {temperature: model.sweep(temperature) for temperature in sorted(set(TEMPERATURES) | {corner})}
    table = sweeps[corner]
    step_max, step_min = step_extremes(table)
    range_low, range_high = step_range(table, CENTRE)
    ends = {temperature: step_extremes(sweeps[temperature]) for temperature in (0.0, 70.0)}
    coarse, diode = BOUNDARY
    boundary = {temperature: sweep[coarse, diode, FINE_MID] - sweep[coarse, diode + 1, FINE_MID]
                for temperature, sweep in sweeps.items() if temperature in TEMPERATURES}

    # AGREEMENT WITH THE TRANSISTORS
    # The same run holds the centre code of every coarse window for the drift against the output voltage
    codes = {target: model.codes[label(target)] for target in TARGETS}
    temperatures = [corner] + [temperature for temperature in CHECK_TEMPERATURES if temperature != corner]
    drift_codes = {label(target): codes[target] for target in TARGETS}
    drift_codes.update({f"coarse{code[0]}": code for code in WINDOW_CENTRES})
    visited = list(dict.fromkeys(drift_codes.values()))
    outputs, currents = transistor_outputs(directory, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                                           model.vdd, visited, temperatures, model.session)
    transistors = outputs[:, [visited.index(codes[target]) for target in TARGETS]]
    modelled = [table[codes[target]] for target in TARGETS]
    agreement = {target: agreement_mv(value, transistors[0, index])
                 for index, (target, value) in enumerate(zip(TARGETS, modelled))}

    # TEMPERATURE CURVES
    curves = {target: model.temperature_curve(codes[target], CURVE) for target in TARGETS}
    positions = [np.flatnonzero(np.isclose(CURVE, temperature)) for temperature in temperatures]
    if any(position.size != 1 for position in positions):
        raise ValueError("the temperature curve misses a transistor point")
    curve_at = [curves[CENTRE][position[0]] for position in positions]
    agreement_curve = agreement_mv(curve_at, transistors[:, TARGETS.index(CENTRE)])

    # DRIFT AT EVERY WINDOW
    drift = {}
    for name, code in drift_codes.items():
        column = visited.index(code)
        ppm, mv_per_k = code_drift(temperatures, outputs[:, column])
        drift[name] = (code, outputs[0, column], outputs[temperatures.index(DRIFT_REFERENCE), column], ppm, mv_per_k)

    # SETTLING, SUPPLY CURRENT AND LINE
    transistor = model.transistors
    behaviour = model.behaviour(model.codes, corner)
    idd_off = {label(target): currents[0, visited.index(codes[target])] for target in TARGETS}
    idd_off_errors = [(behaviour["idd_off"] / value - 1) * 100 for value in idd_off.values()]
    idd_off_errors.append((behaviour["idd_off"] / transistor["idd_off"] - 1) * 100)
    idd_on_error = (behaviour["idd_on"] / transistor["idd_on"] - 1) * 100
    decision = (transistor["idd_on_above"] - transistor["idd_on_below"]) / transistor["idd_on"] / 2 * 100
    tau_error = (behaviour["tau_vref_slow"] / transistor["tau_vref_slow"] - 1) * 100
    line_errors = [(behaviour["line"][key] - value) * 1e3 for key, value in transistor["line"].items()]
    medium_tau = model.points.medium_tau

    # DATASHEET TABLES
    code_rows = [(k, g, f, f"{table[k, g, f]:.6f}") for k in range(table.shape[0])
                 for g in range(table.shape[1]) for f in range(table.shape[2])]
    write_csv(os.path.join(directory, "model_codes.csv"), ["coarse", "medium", "fine", "vref_v"], code_rows)
    curve_rows = []
    for target in TARGETS:
        curve_rows += [("model", target, *codes[target], temperature, f"{value:.6f}")
                       for temperature, value in zip(CURVE, curves[target])]
    for row, temperature in enumerate(temperatures):
        for index, target in enumerate(TARGETS):
            curve_rows.append(("transistors", target, *codes[target], temperature, f"{transistors[row, index]:.6f}"))
    write_csv(os.path.join(directory, "model_temperature.csv"),
              ["source", "target_v", "coarse", "medium", "fine", "temperature_c", "vref_v"], curve_rows)
    drift_rows = [(name, *code, f"{value:.6f}", f"{ppm:.2f}", f"{mv_per_k:.5f}", "transistors")
                  for name, (code, value, _, ppm, mv_per_k) in drift.items()]
    write_csv(os.path.join(directory, "model_drift.csv"),
              ["point", "coarse", "medium", "fine", "vref_v", "drift_ppm_per_c", "drift_mv_per_k", "source"], drift_rows)
    point_rows = []
    for name, entries in model.points.tables.items():
        for row, temperature in enumerate(model.points.temperatures):
            point_rows += [(name, index, temperature, f"{value:.7f}") for index, value in enumerate(entries[row])]
    write_csv(os.path.join(directory, "model_points.csv"), ["table", "index", "temperature_c", "value_v"], point_rows)
    sample_rows = [(temperature, *code, *(f"{point[key]:.7f}" for key in ("vmat", "bank", "fine_top")))
                   for temperature, code, point in model.points.samples]
    write_csv(os.path.join(directory, "model_samples.csv"),
              ["temperature_c", "coarse", "medium", "fine", "vmat_v", "bank_v", "fine_top_v"], sample_rows)

    # FIGURES
    print(f"step_max_mv = {step_max * 1e3:.4f}")
    print(f"step_min_mv = {step_min * 1e3:.4f}")
    print(f"range_low_v = {range_low:.5f}")
    print(f"range_high_v = {range_high:.5f}")
    print(f"agree_mv = {agreement[CENTRE]:.4f}")
    for target in TARGETS:
        name = label(target)
        coarse, medium, fine = codes[target]
        print(f"coarse_{name} = {coarse}")
        print(f"medium_{name} = {medium}")
        print(f"fine_{name} = {fine}")
        print(f"model_{name}_v = {table[codes[target]]:.6f}")
        print(f"transistor_{name}_v = {transistors[0, TARGETS.index(target)]:.6f}")
    print(f"agree_0p50_mv = {agreement[0.50]:.4f}")
    print(f"agree_1p05_mv = {agreement[1.05]:.4f}")
    print(f"agree_temperature_mv = {agreement_curve:.4f}")
    for temperature, (largest, smallest) in ends.items():
        print(f"step_max_{temperature:.0f}c_mv = {largest * 1e3:.4f}")
        print(f"step_min_{temperature:.0f}c_mv = {smallest * 1e3:.4f}")
    for temperature, value in boundary.items():
        print(f"boundary_step_{temperature:.0f}c_mv = {value * 1e3:.4f}")
    reachable = (float(table.min()), float(table.max()))
    print(f"reachable_low_v = {reachable[0]:.5f}")
    print(f"reachable_high_v = {reachable[1]:.5f}")
    for name, (_, _, reference, ppm, mv_per_k) in drift.items():
        print(f"drift_{name}_ppm = {ppm:.2f}")
        print(f"drift_{name}_mv_per_k = {mv_per_k:.5f}")
        print(f"vref_27c_{name}_v = {reference:.6f}")
    print(f"settling_code = {'/'.join(map(str, codes[0.80]))}")
    print(f"tau_us = {transistor['tau_vref_slow'] * 1e6:.3f}")
    print(f"tau_vmat_us = {transistor['tau_vmat_slow'] * 1e6:.3f}")
    print(f"model_tau_us = {behaviour['tau_vref_slow'] * 1e6:.3f}")
    print(f"tau_error_pct = {tau_error:.2f}")
    print(f"tau_0p80_us = {transistor['tau_vref'] * 1e6:.3f}")
    print(f"tau_vmat_0p80_us = {transistor['tau_vmat'] * 1e6:.3f}")
    print(f"model_tau_0p80_us = {behaviour['tau_vref'] * 1e6:.3f}")
    print(f"model_tau_matrix_us = {model.parameters['tau'] * 1e6:.3f}")
    print(f"model_tau_buffer_us = {model.parameters['tau_buffer'] * 1e6:.3f}")
    slowest = max(medium_tau, key=medium_tau.get)
    fastest = min(medium_tau, key=medium_tau.get)
    print(f"table_tau_max_us = {medium_tau[slowest] * 1e6:.3f}")
    print(f"table_tau_max_medium = {slowest}")
    print(f"table_tau_min_us = {medium_tau[fastest] * 1e6:.3f}")
    print(f"table_tau_min_medium = {fastest}")
    print(f"idd_off_na = {transistor['idd_off'] * 1e9:.2f}")
    for name, value in idd_off.items():
        print(f"idd_off_{name}_na = {value * 1e9:.2f}")
    print(f"idd_on_na = {transistor['idd_on'] * 1e9:.2f}")
    print(f"idd_on_above_na = {transistor['idd_on_above'] * 1e9:.2f}")
    print(f"idd_on_below_na = {transistor['idd_on_below'] * 1e9:.2f}")
    print(f"model_idd_off_na = {behaviour['idd_off'] * 1e9:.2f}")
    print(f"model_idd_on_na = {behaviour['idd_on'] * 1e9:.2f}")
    print(f"idd_off_error_pct = {max(idd_off_errors, key=abs):.3f}")
    print(f"idd_on_error_pct = {idd_on_error:.3f}")
    print(f"idd_on_decision_pct = {decision:.3f}")
    print(f"idd_line_na_per_v = {transistor['idd_line'] * 1e9:.2f}")
    print(f"model_idd_line_na_per_v = {behaviour['idd_line'] * 1e9:.2f}")
    for (name, end), value in transistor["line"].items():
        side = "low" if end == min(SUPPLY_RANGE) else "high"
        print(f"line_{name}_{side}_mv_per_v = {value * 1e3:.4f}")
        print(f"model_line_{name}_{side}_mv_per_v = {behaviour['line'][name, end] * 1e3:.4f}")
    print(f"line_error_mv_per_v = {max(line_errors, key=abs):.4f}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = time.process_time() - started + children.ru_utime + children.ru_stime
    print(f"model: {used:.0f} s of CPU time", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as failure:
        print(f"model failed: {failure}", file=sys.stderr)
        sys.exit(1)
