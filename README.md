# Nisref

Nisref is a self-calibrating nanopower programmable voltage reference for SKY130. A beta-multiplier bias sets a current of about 40 nA through a programmable diode matrix, and a unity-gain Miller buffer drives the matrix voltage onto a 5 pF load. At power-up a search logic compares the buffered output with a target fed in through 10 kOhm, trims the matrix in coarse, medium and fine segments, and then powers the comparator down. The output stays within 10 mV of the target, and the IP draws at most 400 nA.

## Results

The datasheet (doc/datasheet.md) gives the pins, code map, power-up sequence, tracking mode, stored code and known limits. Its main results, from `signoff run` in `bash .ci/run` on a fresh clone of commit 90385e1, whose circuit is that of commit 9e538d5, with every analog block extracted. Typical values are the tt figures, where a row prints one.

| Parameter | Min | Max | Unit | Specification | Source |
|---|---|---|---|---|---|
| Calibrated error at 0.50, 0.80 and 1.05 V, with 5 mismatch samples | 0.037 | 2.77 | mV | at most 10 | transistors |
| Start-up, supply at 1.62 V to done and settled | 1.777 | 1.797 | ms | at most 2 | transistors |
| Supply current after calibration, tt | 296.5 | 307.4 | nA | at most 400 | transistors |
| Drift at the 0.80 V code, res_xhigh_po without temperature coefficient (sign-off models) | 2.7 | 123.9 | ppm/C | at most 200 | transistors |
| The same, 5 mismatch samples (own row, open) | 7.0 | 215.5 | ppm/C | at most 200 | transistors |
| Drift at the 0.80 V code, kit's ngspice coefficient of res_xhigh_po, tc1 = -1.47e-3/K (own row) | 23.7 | 154.1 | ppm/C | at most 200 | transistors |
| Line regulation | 1.57 | 5.59 | mV/V | at most 12 | transistors |
| Adjacent-code step over 0.50 to 1.05 V | 0.44 | 6.72 | mV | 0 to 8 | model |
| Largest medium step at 0 C and at 70 C (own rows) | 5.34 | 7.06 | mV | at most 8 | model |
| Model against transistors at the 0.80 V code | 0.004 | 0.61 | mV | at most 3 | model |
| Buffer phase margin | 72.0 | 78.5 | deg | at least 60 | transistors |
| Bias start-up from the supply ramp | 68.9 | 98.8 | us | at most 250 | transistors |
| Move of vref after a 1 us supply step across the range (stretch row) | 122.4 | 262.4 | mV | 10 | transistors |
| Recovery within 1 mV after that step (own row, open) | 66.5 | 124.9 | us | at most 100 | transistors |
| Tracking error after a 2 mV move of the target (own row) | 0.42 | 0.46 | mV | at most 10 | transistors |
| Move of vref at a tracking wake-up (own row, open) | 3.84 | 4.28 | mV | at most 0.5 | transistors |
| Search logic: bench failures, unknown outputs after reset, route violations | 0 | 0 | | 0 | model, Icarus, flow |
| Search logic hold slack at slow and fast, 5 % derate | 0.18 | 0.41 | ns | at least 0 | flow |

Min and max are over tt, slow and fast, and over the mismatch samples where a row asks for them. Each drift figure is for the code that the comparator finds at the corner's own temperature (27 C at tt, 0 C at slow, 70 C at fast); a code found at the other end of the temperature range drifts more, and the drift benches, which trim at the corner's own temperature only, give no figure for it. The bias's restart rows and the comparator's rows are judged in the blocks' own configurations (signoff/nisref_bias.toml, signoff/nisref_comparator.toml), which passed in the same run. signoff/pending holds what is not met: drift with mismatch and the supply-step recovery, both at slow since the core is drawn, the wake-up move of vref in tracking, and two settling items.

## Blocks

| Block | File | Contents |
|---|---|---|
| nisref_bias | spice/nisref_bias.spice, layout/nisref_bias.tcl | Cascoded beta multiplier with a capacitive start-up and a static restart path, outputs for the matrix source, buffer and comparator |
| nisref_matrix | spice/nisref_matrix.spice, layout/nisref_matrix.tcl | Current source, cornerstone and 63 parallel diodes, fine string, two coarse diodes, five resistor segments, switches and their drivers |
| nisref_buffer | spice/nisref_buffer.spice, layout/nisref_buffer.tcl | Two-stage Miller OTA in unity gain |
| nisref_comparator | spice/nisref_comparator.spice, layout/nisref_comparator.tcl | Continuous-time comparator with power-down, a slow start and a starved-tail detector |
| nisref_core | spice/nisref_core.spice | The four blocks wired together, included by the benches |
| nisref_search | rtl/nisref_search.sv, rtl/nisref_ripple_divider.sv | Search state machine with a settling state, tracking states, loads of a stored code and its readback, thermometer decoders, clock gates and the ripple divider of the tracking interval |
| nisref_matrix_buffer | model/nisref_matrix_buffer.va | Verilog-A table model of the matrix and buffer, written by its generator |

Every analog block is drawn by its own Magic script from the kit's device generators (doc/nisref_bias_layout.png, nisref_matrix_layout.png, nisref_buffer_layout.png and nisref_comparator_layout.png, made by `make layout-png`). Each is clean in DRC under KLayout and Magic and matches its schematic in LVS, and every bench simulates the capacitance-only extractions, with parallel unit fingers merged into one device each (`make extract`). The core keeps its estimated wire loads between the blocks. Each block has a configuration of its own: signoff/nisref_bias.toml and signoff/nisref_buffer.toml with the locked bias_startup and buffer_stability rows, signoff/nisref_matrix.toml with the locked matrix_step_max row and the matrix's own DC rows, and signoff/nisref_comparator.toml with the comparator's delay and off-current rows.

The Verilog-A model of the matrix and buffer (model/nisref_matrix_buffer.va, written by model/nisref_matrix_buffer_va.py) holds 64 bank, 8 coarse and 64 fine entries and the buffer's transfer, taken from transistor runs at the corner by the model bench. It also settles through a matrix pole and a buffer pole, draws the IP's supply current with the comparator off or on (its cmp_en pin), and follows the supply, each from a transistor run at the same corner. The search logic's own bench runs the co-simulated RTL around that model, with the corner's settling and with the matrix pole swept up to 30 us, its reset test runs in Icarus, and its flow takes it through the stock OpenROAD flow on sky130_fd_sc_hd. Five planted faults are caught by the rows they aim at: the Miller capacitor on the buffer's mirror node, in the schematic and the layout (buffer_stability), the gate of switch 17 left off its driver in the layout (LVS), a slipped width of parallel diode 5 (code_step_max), a swapped comparator sense in the fine search (logic_bench) and a swapped comparator sense in tracking, which steps the code away from the target (logic_bench).

The design notes (doc/design_notes.md) keep each design failure with its cause and fix, and doc/design_review.rst keeps the review of the plan, of the first cut, of the model and logic, and of the built specification.

## Commands

| Command | Does |
|---|---|
| `make` | Builds the co-simulation library and calibrates the whole circuit to 0.50, 0.80 and 1.05 V at the typical corner |
| `bash .ci/run` | Installs the Python packages, lints the logic, builds the co-simulation library, runs the pytest tests, draws and extracts the matrix, and runs `signoff run` on every configuration in signoff/ |
| `make layout`, `make extract` | Draws every block that has a script in layout/ into build/layout, then extracts each through its own configuration and merges its parallel devices into build/extracted |
| `make crossings` | Runs each block's bench and the calibration at 0.80 V at the crossing corners (outside CI) |
| `make decks` | Rewrites benches/matrix_dc.sp and model/nisref_matrix_buffer.va from their generators |
| `make calibration-ramp` | Calibrates to 0.80 V after a 100 ms supply ramp at tt, slow and fast (outside CI, about 15 minutes) |
| `make logic-reset`, `make logic-flow` | Runs the search logic's reset test in Icarus, or its OpenROAD flow (about 3 minutes) |
| `make plots` | Redraws the datasheet's plots from the run folders of the last `signoff run signoff/nisref.toml` (outside CI, needs matplotlib) |

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45 with its shared library, Verilator, Icarus Verilog, OpenVAF, Yosys, OpenROAD with the stock flow under `FLOW_HOME`, Magic and the SKY130 PDK under `PDK_ROOT`. The measurement code needs Python 3 with NumPy, its tests need pytest, and the plots need matplotlib. A whole run of `bash .ci/run` on a fresh clone with an empty HOME takes about 40 minutes of wall time on an 8-core machine (40 min 26 s for commit 9e538d5). The whole-IP configuration, signoff/nisref.toml, takes 29 minutes of spec rows and 10.5 of planted faults. The matrix configuration takes 16 minutes and runs beside it, and the bias, buffer and comparator configurations take under 90 s each. Only SIGNOFF PASS, the last line of `signoff run`, counts as signed off.
