# Nisref

Nisref is a self-calibrating nanopower programmable voltage reference for SKY130. A beta-multiplier bias sets a current of about 40 nA through a programmable diode matrix, and a unity-gain Miller buffer drives the matrix voltage onto a 5 pF load. At power-up a search logic compares the buffered output with a target fed in through 10 kOhm, trims the matrix in coarse, medium and fine segments, and then powers the comparator down. The output stays within 10 mV of the target, and the IP draws at most 400 nA.

The matrix is the heart of the design. Series diode-connected devices in weak inversion give the coarse steps, parallel diodes sized in an exponential sequence give medium steps of about 5 mV, and a res_xhigh_po string carrying the bias current gives 0.5 mV fine steps.

## Blocks

| Block | File | Contents |
|---|---|---|
| nisref_bias | spice/nisref_bias.spice | Cascoded beta multiplier with a capacitive start-up, outputs for the matrix source, buffer and comparator |
| nisref_matrix | spice/nisref_matrix.spice | Current source, cornerstone and 63 parallel diodes, fine string, two coarse diodes, five resistor segments, switches and their drivers |
| nisref_buffer | spice/nisref_buffer.spice | Two-stage Miller OTA in unity gain |
| nisref_comparator | spice/nisref_comparator.spice | Continuous-time comparator with power-down |
| nisref_core | spice/nisref_core.spice | The four blocks wired together, included by the benches |
| nisref_search | rtl/nisref_search.sv | Search state machine, thermometer decoders and clock gate |

Every block is a first cut on schematic, with estimated wire loads. Nothing is drawn yet. The design notes (doc/design_notes.md) keep each design failure with its cause and fix, and doc/design_review.rst keeps the review of the plan.

## Results

All figures below are from the schematic, run with `signoff sim signoff/nisref.toml BENCH --corner CORNER`. The whole circuit runs on transistors with the search logic co-simulated through d_cosim and Verilator.

Calibration bench, nominal runs:

| Corner | Target (V) | Error (mV) | Start-up (ms) | Supply current (nA) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.50 | 0.22 | 1.785 | 359 |
| tt, 1.8 V, 27 C | 0.80 | 0.015 | 1.792 | 367 |
| tt, 1.8 V, 27 C | 1.05 | 0.32 | 1.799 | 374 |
| slow, 1.62 V, 0 C | 0.50 to 1.05 | 0.19 at 0.80 | 1.822 at most | 315 to 329 |
| fast, 1.98 V, 70 C | 0.50 to 1.05 | 0.043 at 0.80 | 1.805 at most | 440 to 455 |

With five fixed-seed mismatch samples for each target, the largest calibrated error is 2.05 mV at tt, 2.10 mV at slow and 1.78 mV at fast. The supply current row is judged at tt only, as the specification sets it.

Statics bench (DC trim search on transistors, then sweeps of the trimmed codes):

| Corner | Drift at the 0.80 V code (ppm/C) | Line regulation (mV/V) |
|---|---|---|
| tt | 158 | 1.8 |
| slow | 343 | 5.8 |
| fast | 30 | 1.5 |

The drift at the slow corner misses the 200 ppm/C limit and stays in signoff/pending. The other blocks' figures are:

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| Buffer phase margin at 0.50 and 1.05 V (deg) | 71.3, 72.0 | 78.1, 79.2 | 66.8, 66.8 | buffer_loop |
| Bias start-up from the supply ramp (us) | 21.8 | 26.8 | 18.5 | bias_startup |
| Comparator delay for a 1 mV step (us) | 0.98 | 0.96 | 1.02 | comparator |
| Comparator off current (nA) | 0.070 | 0.066 | 0.091 | comparator |
| Time constant at vmat after a medium step (us) | 14.1 | 13.9 | 9.8 | matrix_step |
| Medium steps at coarse code 3, fixed 40 nA (mV) | 4.3 to 5.6 | 2.8 to 5.4 | 3.2 to 6.8 | matrix_dc |

The buffer loop bench uses a stand-in bias of ideal currents into PMOS mirrors, because an AC analysis needs an operating point and the bias start-up acts on the supply ramp alone.

Not built yet: the Verilog-A model and its bench (code steps, range and agreement rows), the logic's own bench, reset test and flow, the matrix layout, the planted faults and the datasheet. Each stands in signoff/pending.

## Commands

| Command | Does |
|---|---|
| `make` | Builds the co-simulation library and calibrates the whole circuit to 0.50, 0.80 and 1.05 V at the typical corner |
| `bash .ci/run` | Installs the Python packages, lints the logic, builds the co-simulation library, runs the pytest tests and runs `signoff run` on signoff/nisref_matrix.toml and signoff/nisref.toml |

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45 with its shared library, Verilator and the SKY130 PDK under `PDK_ROOT`. The measurement code needs Python 3 with NumPy, and its tests need pytest. A whole run of `bash .ci/run` took 5 min 43 s of wall time (36 min of CPU time) on an 8-core machine, most of it in the 54 calibration transients of about 35 s each. Only SIGNOFF PASS, the last line of `signoff run`, counts as signed off. At this stage the verdict is SIGNOFF OPEN.
