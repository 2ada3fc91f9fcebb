#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from nisref.model import make_model  # noqa: E402
from nisref.ngspice import SimulationError  # noqa: E402
from nisref.search_check import (  # noqa: E402
    CaseError, Schedule, Settling, SettlingCase, Timing, Waves, build_cases, build_recal_cases, build_settling_cases,
    build_load_cases, carry_moves, checked_table, code_out_pins, code_pins, expect_settling, expected_code, halfway_targets, judge,
    judge_recal, logic_inputs, logic_outputs, recal_stimulus, settling_loss, stimulus, strap_levels,
)

CASES = os.path.join(ROOT, "tests", "cases", "logic_bench.toml")
COSIM = os.path.join(ROOT, "build", "cosim", "nisref_search_cosim.so")
PERIOD = 1 / 32768
CLOCK_DELAY = 5e-6
START = 10e-6
RUN_SECONDS = 120
RUN_SECONDS_PER_MS = 2
CARRY_TEMPERATURES = (0.0, 27.0, 70.0)
TRIAL_PERIODS = 3
SAMPLE_PERIODS = 2.5     # cmp is taken on the falling edge in the last period of a trial
COMPARATOR_DELAY = 1.2e-6  # the bench comparator's 1 us output RC to 30 or 70 % of the supply
SETTLING_LIMIT = 20e-6     # matrix_settling row
FAILED_RUN = re.compile(r"^\s*error\b|\berror:|timestep too small|simulation interrupted|could not|cannot|"
                        r"unknown (subckt|model|device)|no such vector", re.IGNORECASE | re.MULTILINE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CaseError(f"{name} is not set")
    return value


def sum_of_lines(lines, weights=None):
    weights = weights or [1] * len(lines)
    return " + ".join(f"{weight}*(v({line}) > vdd/2)" for weight, line in zip(weights, lines))


def breaks(lines):
    return " + ".join(f"(v({upper}) > vdd/2)*(v({lower}) < vdd/2)" for lower, upper in zip(lines, lines[1:]))


def strap_lines(case, run, vdd):
    """Sources of the stored-code straps, or one tie node where the case loads nothing."""
    if getattr(case, "load", None) is None:
        return ["vstrap_low strap_low 0 0", "atie [strap_low] [d_strap_low] to_digital"], {}
    lines, nodes = [], {}
    for name, (before, after) in strap_levels(case).items():
        if before == after:
            lines.append(f"v{name} {name} 0 {vdd * after}")
        else:
            lines.append(f"v{name} {name} 0 pwl(0 {vdd * before} {run.switch} {vdd * before} "
                         f"{run.switch + 5e-9} {vdd * after})")
        nodes[name] = f"d_{name}"
    lines += continued("atie [ ", list(nodes) + ["]"])
    lines += continued("+ [ ", list(nodes.values()) + ["]"])
    lines.append("+ to_digital")
    return lines, nodes


def continued(prefix, words, width=16):
    rows = [" ".join(words[index:index + width]) for index in range(0, len(words), width)]
    return [prefix + rows[0]] + ["+ " + row for row in rows[1:]]


def deck(case, run, model, vdd, waves_file, select=None):
    """Deck of one case. With select given the case tracks, at that recal_sel and the case's recal_en."""
    pins = code_pins()
    outputs = logic_outputs()
    reset = f"pwl(0 0 {run.start} 0 {run.start + 5e-9} {{vdd}})"
    target = f"dc {case.target}"
    if run.reset is not None:
        reset = (f"pwl(0 0 {run.start} 0 {run.start + 5e-9} {{vdd}} {run.reset} {{vdd}} {run.reset + 5e-9} 0 "
                 f"{run.release} 0 {run.release + 5e-9} {{vdd}})")
    if select is not None:
        target = "pwl(" + " ".join(f"{time:.9g} {volts:.9g}" for time, volts in run.target) + ")"
    elif case.state is not None:
        target = f"pwl(0 {case.first_target} {run.switch} {case.first_target} {run.switch + 1e-6} {case.target})"
    enable = case.enable if select is not None else 0
    select = select or 0
    coarse, medium, fine = pins[:7], pins[7:70], pins[70:]
    read = code_out_pins()
    straps, strap_nodes = strap_lines(case, run, vdd)
    inputs = [strap_nodes.get(name, "d_strap_low") if name.startswith(("code_in", "load")) else f"d_{name}"
              for name in logic_inputs()]
    lines = [
        f"Nisref search logic around the model, case {case.name}",
        f".param vdd={vdd}",
        f".param period={PERIOD}",
        ".options gmin=1e-15 abstol=1e-15",
        "",
        "* SUPPLY, CLOCK AND RESET",
        "* Clock and reset come from logic drivers with about 1 kOhm of output resistance and 5 ns edges.",
        "vsupply vdd 0 {vdd}",
        f"vclock clock_source 0 pulse(0 {{vdd}} {CLOCK_DELAY} 5n 5n {{period/2-5n}} {{period}})",
        "rclock clock_source clk 1k",
        f"vreset reset_source 0 {reset}",
        "rreset reset_source rst_n 1k",
        "cpin_clk clk 0 2f",
        "cpin_reset rst_n 0 2f",
        "",
        "* RECALIBRATION PINS",
        f"vrecal_en recal_en 0 {vdd * enable}",
        f"vrecal_sel1 recal_sel1 0 {vdd * (select >> 1)}",
        f"vrecal_sel0 recal_sel0 0 {vdd * (select & 1)}",
        "",
        "* STORED CODE",
        *straps,
        "",
        "* TARGET AND LOAD",
        f"vtarget target 0 {target}",
        "rsource target vtarget 10k",
        "cload vref 0 5p",
        "",
        "* MATRIX AND BUFFER MODEL",
        f".include {model.card}",
        model.instance(name="Nmodel", vdd="vdd", vss="0", vref="vref", pins=pins, tau=getattr(case, "tau", None)),
        "",
        "* COMPARATOR",
        "* Resolves a few microvolts with a 1 us output edge, so that every trial's decision is the model's",
        "bcompare decision 0 v='vdd/2*(1+tanh((v(vref)-v(vtarget))/1u))'",
        "rcompare decision cmp 100k",
        "ccompare cmp 0 10p",
        "",
        "* SEARCH LOGIC",
        "* Bridges switch at 30 and 70 percent of the supply and drive the supply, as in the calibration bench",
        "asample [recal_sel1 recal_sel0 recal_en cmp rst_n clk]",
        "+ [d_recal_sel1 d_recal_sel0 d_recal_en d_cmp d_rst_n d_clk] to_digital",
        ".model to_digital adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p",
        *continued("alogic [ ", inputs + ["]"]),
        *continued("+ [ ", [f"d_{name}" for name in outputs] + ["]"]),
        "+ search",
        f'.model search d_cosim simulation="{COSIM}"',
        "adrive",
        *continued("+ [ ", [f"d_{name}" for name in outputs] + ["]"]),
        *continued("+ [ ", outputs + ["]"]),
        "+ to_analog",
        ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p",
        "",
        "* CODES",
        f"bcoarse coarse_code 0 v='{sum_of_lines(coarse)}'",
        f"bmedium medium_code 0 v='{sum_of_lines(medium)}'",
        f"bfine fine_code 0 v='{sum_of_lines(fine, [1 << bit for bit in range(6)])}'",
        f"bcoarse_breaks coarse_breaks 0 v='{breaks(coarse)}'",
        f"bmedium_breaks medium_breaks 0 v='{breaks(medium)}'",
        f"bread_fine read_fine 0 v='{sum_of_lines(read[0:6], [1 << bit for bit in range(6)])}'",
        f"bread_medium read_medium 0 v='{sum_of_lines(read[6:12], [1 << bit for bit in range(6)])}'",
        f"bread_coarse read_coarse 0 v='{sum_of_lines(read[12:15], [1 << bit for bit in range(3)])}'",
        "",
        ".control",
        f"pre_osdi {model.osdi}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1u {run.stop}",
        "wrdata " + waves_file + " " + " ".join(f"v({name})" for name in (
            "vref", "vtarget", "rst_n", "done", "range_error", "cmp_en", "coarse_code", "medium_code",
            "fine_code", "coarse_breaks", "medium_breaks", "read_coarse", "read_medium", "read_fine")),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(case, run, model, vdd, directory, select=None):
    """One transient of a case, returning its waveforms. Raises CaseError when the run fails."""
    folder = os.path.join(directory, case.name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deck.sp"), "w") as target:
        target.write(deck(case, run, model, vdd, "waves.txt", select))
    limit = max(RUN_SECONDS, RUN_SECONDS_PER_MS * run.stop * 1e3)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=limit)
    except subprocess.TimeoutExpired:
        raise CaseError(f"ngspice ran past {limit:.0f} s") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as target:
        target.write(log)
    if result.returncode != 0:
        raise CaseError(f"ngspice exits with {result.returncode}")
    failure = FAILED_RUN.search(log)
    if failure:
        raise CaseError(f"ngspice reports '{failure.group(0).strip()}'")
    waves = os.path.join(folder, "waves.txt")
    if not os.path.isfile(waves):
        raise CaseError("ngspice wrote no waveforms")
    return Waves.read(waves), waves


def main():
    directory = os.path.abspath(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))
    if not os.path.isfile(COSIM):
        raise CaseError(f"{COSIM} is missing; make cosim builds it")
    with open(CASES, "rb") as source:
        definition = tomllib.load(source)

    # MODEL AT THE CORNER
    model = make_model(os.path.join(directory, "model"))
    table = checked_table(model.sweep(temperature))
    reachable = model.reachable(temperature)
    print(f"reachable_low_v = {reachable[0]:.5f}")
    print(f"reachable_high_v = {reachable[1]:.5f}")

    settling = Settling(model.parameters["tau"], model.parameters["tau_buffer"], TRIAL_PERIODS * PERIOD,
                        SAMPLE_PERIODS * PERIOD - COMPARATOR_DELAY)
    print(f"tau_us = {settling.tau * 1e6:.3f}")
    print(f"tau_buffer_us = {settling.tau_buffer * 1e6:.3f}")

    # CASES
    # Every expected code is that of a search around the model as it settles, so a case at the corner's
    # time constant may end on another code than around outputs that settle at once.
    schedule = Schedule(definition["schedule"])
    timing = Timing(PERIOD, CLOCK_DELAY)
    cases = build_cases(definition, table, reachable) + build_settling_cases(definition, table, reachable, settling) \
        + build_load_cases(definition, table, reachable)
    margin = float(definition["settling"]["margin_uv"]) * 1e-6
    cases = expect_settling(cases, table, settling, margin)
    print(f"cases_on_contract_only = {sum(case.code is None for case in cases)}")

    # PREDICTED SETTLING LOSS
    # Every target halfway between fine outputs, searched in Python around the model's two poles
    halfway = halfway_targets(table, reachable, float(definition["range_margin_mv"]) * 1e-3,
                              float(definition["trial_margin_uv"]) * 1e-6)
    step = float(np.median(np.diff(table, axis=2)))
    for tau in [settling.tau] + [float(value) * 1e-6 for value in definition["settling"]["tau_us"]]:
        lost = [settling_loss(table, target, settling.search(table, target, tau)[0], expected_code(table, target))
                for target in halfway]
        name = "corner" if tau == settling.tau else f"{tau * 1e6:g}us"
        print(f"predicted_misses_{name} = {sum(loss > step / 2 for loss in lost)}")
        print(f"predicted_loss_{name}_mv = {max(lost) * 1e3:.3f}")
    print(f"predicted_targets = {len(halfway)}")
    losses, offsets = {}, {}
    misses, unjudged = {}, []
    for case in cases:
        run = stimulus(case, timing, schedule, START)
        try:
            waves, waves_file = simulate(case, run, model, vdd, directory)
            reasons, result = judge(case, waves, timing, schedule, vdd, run)
        except CaseError as failure:
            misses[case.name] = [f"not judged: {failure}"]
            unjudged.append(case.name)
            print(f"case {case.name}: target {case.target:.5f} V, not judged ({failure})")
            continue
        expected = "-" if case.code is None else "/".join(map(str, case.code))
        loaded = "" if case.load is None else f", {case.load} load of {'/'.join(map(str, case.code_in))}"
        print(f"case {case.name}: target {case.target:.5f} V{loaded}, code {'/'.join(map(str, result['code']))} "
              f"(expected {expected}), range_error {result['flag']} (expected "
              f"{'-' if case.flag is None else case.flag}), error {result['error'] * 1e3:.3f} mV, "
              f"done after {result['done_periods']:.2f} periods, {'miss' if reasons else 'pass'}")
        if case.load is not None:
            offsets.setdefault(case.load, []).append(abs(result["done_offset"]))
        if isinstance(case, SettlingCase):
            losses[case.name] = (case.tau, settling_loss(table, case.target, result["code"], case.settled))
        if reasons:
            misses[case.name] = reasons
        else:
            # Waveforms are kept for missed cases only, since the whole set takes over 100 MB
            os.remove(waves_file)

    # CARRY MOVES
    # The carry trades one medium step for a fixed count of fine steps, so vref jumps by their difference
    # The power-up search of each tracking case runs around the model as it settles, so its code is predicted so
    def settled_code(target, coarse=None):
        code, _, closest = settling.search(table, target, coarse=coarse)
        return code if closest >= margin else None

    recal, recal_cases = build_recal_cases(definition["recal"], table, reachable,
                                           float(definition["range_margin_mv"]) * 1e-3,
                                           float(definition["trial_margin_uv"]) * 1e-6, settled_code)
    worst = {}
    for corner_temperature in sorted(set(CARRY_TEMPERATURES) | {temperature}):
        outputs = table if corner_temperature == temperature else checked_table(model.sweep(corner_temperature))
        worst[corner_temperature] = max(float(np.abs(moves).max()) for moves in carry_moves(outputs, recal.carry_steps))
    print(f"carry_step_max_mv = {worst[temperature] * 1e3:.3f}")
    print(f"carry_step_max_0_70c_mv = {max(worst.values()) * 1e3:.3f}")

    # TRACKING CASES
    for case in recal_cases:
        run = recal_stimulus(case, timing, schedule, recal, START)
        try:
            waves, waves_file = simulate(case, run, model, vdd, directory, recal.select)
            reasons, result = judge_recal(case, waves, timing, schedule, recal, table, vdd, run)
        except CaseError as failure:
            misses[case.name] = [f"not judged: {failure}"]
            unjudged.append(case.name)
            print(f"case {case.name}: target {case.first_target:.5f} to {case.target:.5f} V, not judged ({failure})")
            continue
        if case.kind == "reset":
            detail = f"code {'/'.join(map(str, result['code']))} (expected {'/'.join(map(str, case.code))})"
        else:
            carries = ", ".join(f"{move * 1e3:+.3f}" for move in result["carries"]) or "none"
            detail = (f"search {'/'.join(map(str, result['power_up_code']))}, {result['trials']} trials, "
                      f"carries {carries} mV, ends {'/'.join(map(str, result['code']))}")
        print(f"case {case.name}: target {case.first_target:.5f} to {case.target:.5f} V, {detail}, "
              f"error {result['error'] * 1e3:.3f} mV, {'miss' if reasons else 'pass'}")
        if reasons:
            misses[case.name] = reasons
        else:
            os.remove(waves_file)

    # SUMMARY
    # A settling case misses when it ends at least half a fine step further from its target than a search
    # around outputs that settle at once. Time constants above the matrix_settling limit are not counted
    # as failures and are listed on their own.
    late = {name: loss for name, (tau, loss) in losses.items() if loss > step / 2}
    for name in late:
        if losses[name][0] <= SETTLING_LIMIT * (1 + 1e-9):
            misses.setdefault(name, []).append(f"ends {late[name] * 1e3:.3f} mV further from the target than settled")
    beyond = sorted(name for name in late if losses[name][0] > SETTLING_LIMIT * (1 + 1e-9))
    # vref at done against its final value, which after a direct load shows the step from the reset code
    for mode, values in sorted(offsets.items()):
        print(f"load_{mode}_done_offset_mv = {max(values) * 1e3:.3f}")
    print(f"cases = {len(cases) + len(recal_cases)}")
    print(f"failures = {len(misses)}")
    for name, reasons in misses.items():
        print(f"miss {name}: " + "; ".join(reasons))
    for tau in sorted({tau for tau, _ in losses.values()}):
        worst = max(loss for value, loss in losses.values() if value == tau)
        count = sum(1 for name in late if losses[name][0] == tau)
        print(f"settling_misses_{tau * 1e6:g}us = {count}")
        print(f"settling_loss_{tau * 1e6:g}us_mv = {worst * 1e3:.3f}")
    print(f"settling_misses_beyond_limit = {len(beyond)}")
    for name in beyond:
        print(f"settling miss {name}: ends {late[name] * 1e3:.3f} mV further from the target than settled")
    if unjudged:
        print(f"logic_bench: {len(unjudged)} cases could not be judged", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (CaseError, SimulationError, ValueError, OSError, KeyError) as failure:
        print(f"logic_bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
