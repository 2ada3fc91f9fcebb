# Nisref

Nisref is a self-calibrating nanopower programmable voltage reference for SKY130. A beta-multiplier bias sets a current of about 40 nA through a programmable diode matrix, and a unity-gain Miller buffer drives the matrix voltage onto a 5 pF load. At power-up a search logic compares the buffered output with a target fed in through 10 kOhm, trims the matrix in coarse, medium and fine segments, and then powers the comparator down. The output stays within 10 mV of the target, and the IP draws at most 400 nA.

The matrix is the heart of the design. Series diode-connected devices in weak inversion give the coarse steps, parallel diodes sized in an exponential sequence give medium steps of about 5 mV, and a res_xhigh_po string carrying the bias current gives 0.5 mV fine steps.

## Blocks

| Block | File | Contents |
|---|---|---|
| nisref_bias | spice/nisref_bias.spice | Cascoded beta multiplier with a capacitive start-up, outputs for the matrix source, buffer and comparator |
| nisref_matrix | spice/nisref_matrix.spice, layout/nisref_matrix.tcl | Current source, cornerstone and 63 parallel diodes, fine string, two coarse diodes, five resistor segments, switches and their drivers |
| nisref_buffer | spice/nisref_buffer.spice | Two-stage Miller OTA in unity gain |
| nisref_comparator | spice/nisref_comparator.spice | Continuous-time comparator with power-down and a starved-tail detector |
| nisref_core | spice/nisref_core.spice | The four blocks wired together, included by the benches |
| nisref_search | rtl/nisref_search.sv | Search state machine with a settling state, thermometer decoders and clock gate |

The matrix is drawn (doc/nisref_matrix_layout.png, made by `make layout-png`). It is clean in DRC under KLayout and Magic, it matches its schematic in LVS, and every bench simulates its capacitance-only extraction, with the parallel unit fingers merged into one device each (`make extract`). The bias, buffer and comparator are still schematics with estimated wire loads. The design notes (doc/design_notes.md) keep each design failure with its cause and fix, and doc/design_review.rst keeps the review of the plan and of the first cut.

## Results

Every figure below comes from the run of `bash .ci/run` on a fresh clone (`signoff run` on both configurations), with the extracted matrix and the other blocks on schematic. The whole circuit runs on transistors with the search logic co-simulated through d_cosim and Verilator.

Calibration bench, nominal runs:

| Corner | Target (V) | Error (mV) | Error from done on (mV) | Start-up (ms) | Supply current (nA) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.50 | 0.066 | 0.066 | 1.777 | 358 |
| tt, 1.8 V, 27 C | 0.80 | 0.42 | 0.42 | 1.777 | 366 |
| tt, 1.8 V, 27 C | 1.05 | 0.36 | 0.36 | 1.777 | 372 |
| slow, 1.62 V, 0 C | 0.50 | 0.16 | 0.16 | 1.797 | 304 |
| slow, 1.62 V, 0 C | 0.80 | 0.30 | 0.30 | 1.797 | 312 |
| slow, 1.62 V, 0 C | 1.05 | 0.059 | 0.061 | 1.797 | 318 |
| fast, 1.98 V, 70 C | 0.50 | 0.24 | 0.24 | 1.785 | 451 |
| fast, 1.98 V, 70 C | 0.80 | 0.12 | 0.12 | 1.785 | 459 |
| fast, 1.98 V, 70 C | 1.05 | 0.042 | 0.048 | 1.785 | 466 |

With five fixed-seed mismatch samples for each target, the largest calibrated error is 1.31 mV at tt, 1.33 mV at slow and 1.34 mV at fast, and the largest error from done onward is the same within 0.01 mV. The supply current row is judged at tt only, as the specification sets it.

Outside the 0.50 to 1.05 V targets, the search raises range_error with done. At tt a target of 1.45 V ends flagged 60 mV away and 0.05 V ends flagged 59 mV away. At slow, 0.22 and 0.30 V are flagged, because the comparator's tail starves below about 0.33 V of common mode there, while 1.15 and 1.40 V calibrate to 0.23 and 0.057 mV.

Statics benches (DC trim search on transistors, then sweeps of the trimmed codes):

| Corner | Drift at the 0.80 V code (ppm/C) | With the kit's res_xhigh_po coefficient (ppm/C) | Line regulation (mV/V) |
|---|---|---|---|
| tt | 21 | 74 | 1.9 |
| slow | 134 | 48 | 5.7 |
| fast | 66 | 136 | 1.5 |

The drift rows hold at every corner after the third attempt in the bias (design notes). The slow corner misses the 100 ppm/C stretch row, which gates nothing. The other blocks' figures are:

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| Buffer phase margin at 0.50 and 1.05 V (deg) | 70.7, 71.4 | 74.5, 75.2 | 68.5, 68.7 | buffer_loop |
| Bias start-up from the supply ramp (us) | 72.8 | 84.3 | 59.9 | bias_startup |
| Comparator delay for a 1 mV step, rise and fall (us) | 0.88, 1.11 | 0.91, 1.14 | 0.83, 1.04 | comparator |
| Comparator off current (nA) | 0.073 | 0.068 | 0.099 | comparator |
| Time constant at vmat after a medium step (us, extracted) | 18.6 | 18.3 | 12.6 | matrix_step |
| Medium steps at coarse code 3, fixed 40 nA (mV, extracted) | 3.9 to 6.6 | 2.8 to 6.6 | 3.2 to 6.8 | matrix_dc |

The drawn matrix is 387 by 204 um (78,861 um²). Its own configuration, signoff/nisref_matrix.toml, signs off with DRC, LVS, extraction and the locked largest medium step (6.77 mV at most). The crossings of the supply, temperature and passive ranges are recorded in the design notes (`make crossings`, schematic).

Still open, and listed in signoff/pending: the Verilog-A model of the matrix and buffer with its bench (code steps, range and agreement rows), the search logic's own bench, reset test and flow, the planted fault that moves a model figure, the planted logic fault, and the datasheet.

## Commands

| Command | Does |
|---|---|
| `make` | Builds the co-simulation library and calibrates the whole circuit to 0.50, 0.80 and 1.05 V at the typical corner |
| `bash .ci/run` | Installs the Python packages, lints the logic, builds the co-simulation library, runs the pytest tests, draws and extracts the matrix, and runs `signoff run` on signoff/nisref_matrix.toml and signoff/nisref.toml |
| `make layout`, `make extract` | Draws the matrix into build/layout/nisref_matrix.gds, then extracts it and merges its parallel devices into build/extracted |
| `make crossings` | Runs each block's bench and the calibration at 0.80 V at the crossing corners (outside CI) |
| `make decks` | Rewrites benches/matrix_dc.sp from its generator |

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45 with its shared library, Verilator, Magic and the SKY130 PDK under `PDK_ROOT`. The measurement code needs Python 3 with NumPy, and its tests need pytest. A whole run of `bash .ci/run` on a fresh clone took 26 min 31 s of wall time on an 8-core machine, against an aim of 30 minutes. Most of it goes to the 60 calibration transients of about 90 s each on the extracted matrix, and to matrix_dc, which both configurations run for about 5 minutes a corner. Only SIGNOFF PASS, the last line of `signoff run`, counts as signed off. signoff/nisref_matrix.toml now ends with SIGNOFF PASS, and signoff/nisref.toml with SIGNOFF OPEN for the items on the pending list.

The pending list, signoff/pending, holds in plain words:

- the model's rows (code steps, code range and agreement with the transistors), since the Verilog-A model and its bench are not built;
- the six rows of the search logic's bench, reset test and flow, which are not built;
- the Verilog-A model itself, the planted circuit fault that moves a model figure, the planted logic fault and the datasheet.
