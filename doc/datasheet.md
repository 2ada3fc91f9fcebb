# Nisref datasheet

Nisref is a nanopower programmable voltage reference for SKY130 that trims itself at power-up. A beta-multiplier bias drives about 40 nA through a programmable diode matrix, and a unity-gain two-stage Miller buffer copies the matrix voltage onto vref, which is loaded with 5 pF. After reset the search logic compares vref with a target fed in through 10 kOhm and sets the matrix in three segments (coarse, medium and fine). It then powers the comparator down, holds the code, gates its own clock and raises done. The output stays within 10 mV of the target while the analog core draws under 400 nA at the typical corner.

The analog blocks are hand-written SPICE on the kit's devices, each drawn in Magic, and the search logic is synthesisable SystemVerilog. Every figure below names the run that made it and says whether it comes from the schematic, an extraction or the Verilog-A model. In the runs of commits 27c8d72, 857daa2 and 063514a, which the older tables of Electrical characteristics, the Tracking section and the table of Drift against the output voltage name, the matrix is extracted and the bias, buffer and comparator are schematics with estimated wire loads.

## Functions and modes

| Mode | Entered by | Behaviour |
|---|---|---|
| Reset | rst_n low | The search logic is cleared, the code is coarse 0, medium 0, fine 32, and the comparator is enabled |
| Calibration | rst_n released | WAIT, COARSE, MEDIUM, FINE and SETTLE run on clk (59 periods from the release to done) |
| Searched load | rst_n released with load and load_search high | The stored coarse code is kept, and MEDIUM, FINE and SETTLE run (50 periods to done) |
| Direct load | rst_n released with load high and load_search low | The whole stored code is applied at the end of WAIT with the comparator off, and SETTLE runs (14 periods to done) |
| Hold | done high, recal_en low | The code is held, the comparator is off, and the logic's clock is gated |
| Tracking | done high, recal_en high | Once every interval the comparator wakes for one trial and the fine code moves one step toward the target |
| Out of range | done and range_error high | The fine search ended on code 0 or 63, so the target lies outside the reachable range and vref rests at the nearest end |

Releasing rst_n restarts the search from any state, the tracking states included. code_out reads the code back while done is high, and code_in applies a stored one (see Stored code).

## Tracking

A code holds vref only at the temperature where it was found, except near 0.80 V on the sign-off models (see Drift against the output voltage). With recal_en high and the target still applied, the logic keeps vref within about a fine step of the target as the temperature moves. A ripple divider of clk counts while the logic is in DONE. Each time the selected stage toggles, the logic wakes the comparator for one trial of six periods, takes cmp on the falling edge of the last period as the power-up search does, and moves the fine code by one step (up when vref is below the target, down when above). The comparator is then powered down and the logic waits three periods before the divider counts again.

| recal_sel | Interval in DONE (periods) | Wake-up every |
|---|---|---|
| 0 | 32768 | 1.000 s |
| 1 | 4096 | 125.3 ms |
| 2 | 512 | 15.9 ms |
| 3 | 64 | 2.23 ms |

The wake-up period adds the nine periods of the trial to the interval. When the fine code must move past 63, medium falls by one and fine is set to 53 on the same edge, and past 0 medium rises by one and fine is set to 10. A carry therefore trades one medium step for ten fine steps, and vref moves by the difference of the two (see the logic bench's carry figures below). At medium 0 or 63 nothing moves. The coarse code never changes while tracking.

done stays high through tracking, and the code is valid whenever done is high. range_error keeps its power-up meaning. It is set when the power-up search ends on fine 0 or 63 and is not changed by tracking, even when tracking takes the fine code to an end.

A wake-up disturbs vref. The comparator's tail starts slowly, so the wake-up itself moves vref by under 0.4 mV, but when cmp_en falls the tail stops at once and vref rises by up to 3.6 to 3.9 mV over the corners for a few microseconds before it settles on the new code. This is more than the one fine step that the mode aims at (see Known limits). After the target moved by 2 mV and back, tracking brought vref to within 0.25 to 0.49 mV of it (recalibration, extracted matrix, tt, slow and fast, `signoff run signoff/nisref.toml` in `bash .ci/run` on commit 063514a).

## Stored code

The code on the matrix can be read on code_out[14:0] as {coarse[2:0], medium[5:0], fine[5:0]}. It is valid while done is high and follows the code in tracking. A stored code is applied through code_in[14:0] in the same format, with load high. code_in, load and load_search must be set while rst_n is low and held until done. The logic reads them at the end of WAIT.

A code holds vref only at the temperature where it was found (see Drift against the output voltage). With the target present, load_search high keeps the stored coarse code and searches medium and fine again, so that the result is right at the present temperature. Without the target, load_search low applies the whole code, and vref is then off by the code's slope times the change of temperature.

| Step | Search, periods | Searched load, periods | Direct load, periods |
|---|---|---|---|
| Reset synchroniser | 2 | 2 | 2 |
| WAIT | 9 | 9 | 9 |
| COARSE | 9 | | |
| MEDIUM | 18 | 18 | |
| FINE | 18 | 18 | |
| SETTLE, comparator off | 3 | 3 | 3 |
| Release to done | 59 (1801 us) | 50 (1526 us) | 14 (427 us) |

A direct load applies the stored code and drops cmp_en on the same edge, 11 periods after the release, so the comparator is never on after WAIT. range_error rises with done when the fine code is 0 or 63 at the end, which after a searched load means that the target lies outside the stored coarse window, and after a direct load only that the stored fine code is at an end. Tracking runs after either load as after a search.

After a direct load of 7/0/63 (a step of 0.94 V from the reset code), vref stayed within 0.11 mV of its final value from done onward (a one-off calibration deck at tt with the straps driven, extracted matrix and comparator). The table model, whose matrix pole is linear, leaves 7.6 mV at done for the same load (logic_bench at tt).

## Drift against the output voltage

The matrix's PTAT resistor segments cancel the diodes' negative slope near one output only, which the trim places at the 0.80 V code. The table and that cancellation are on the sign-off models, in which res_xhigh_po has no temperature coefficient; the kit's ngspice coefficient of res_xhigh_po (tc1 = -1.47e-3/K) raises the slope of every code. Other codes drift, negatively below 0.80 V and positively above it. The table gives the box drift over 0 to 70 C of fixed codes, on transistors at each corner: the centre of every coarse window (medium 32, fine 32) and the codes trimmed to 0.50, 0.80 and 1.05 V. Tracking holds any code within about a fine step of the target while the target is present. Without the target, a code read at one temperature and used at another is off by its slope times the temperature change.

| Code | tt vref (V), drift (ppm/C), spread (mV/K) | slow vref (V), drift (ppm/C), spread (mV/K) | fast vref (V), drift (ppm/C), spread (mV/K) |
|---|---|---|---|
| 0.50 V code | 0.500, 1823, 0.90 | 0.500, 2266, 1.05 | 0.500, 1374, 0.72 |
| 0.80 V code | 0.800, 23, 0.02 | 0.800, 93, 0.07 | 0.800, 92, 0.07 |
| 1.05 V code | 1.050, 718, 0.76 | 1.050, 711, 0.76 | 1.050, 694, 0.71 |
| coarse 0, medium 32, fine 32 | 0.293, 5180, 1.45 | 0.347, 5022, 1.48 | 0.218, 5301, 1.42 |
| coarse 1, medium 32, fine 32 | 0.424, 2554, 1.06 | 0.468, 2522, 1.08 | 0.365, 2549, 1.02 |
| coarse 2, medium 32, fine 32 | 0.554, 1224, 0.67 | 0.588, 1228, 0.69 | 0.511, 1195, 0.64 |
| coarse 3, medium 32, fine 32 | 0.683, 415, 0.28 | 0.709, 434, 0.30 | 0.657, 381, 0.25 |
| coarse 4, medium 32, fine 32 | 0.813, 129, 0.11 | 0.830, 83, 0.07 | 0.803, 163, 0.13 |
| coarse 5, medium 32, fine 32 | 0.943, 520, 0.49 | 0.949, 497, 0.48 | 0.948, 553, 0.51 |
| coarse 6, medium 32, fine 32 | 1.079, 1029, 1.10 | 1.148, 1031, 1.14 | 1.001, 999, 1.03 |
| coarse 7, medium 32, fine 32 | 1.214, 2260, 2.69 | 1.346, 2213, 2.76 | 1.053, 2265, 2.58 |

The spread is the box spread of vref over 0 to 70 C divided by 70 K, without sign. The 0.50, 0.80 and 1.05 V codes are found at the corner's own temperature; a code found at the other end of the temperature range drifts more, and no bench gives a figure for it. Below the 0.80 V code vref falls as the temperature rises, and above it vref rises (the transistor points of the model bench at 0, 27, 45 and 70 C, extracted matrix, `signoff run signoff/nisref.toml` in `bash .ci/run` on commit 063514a; table by `python3 doc/plots.py drifttable`).

![Drift against the output voltage](nisref_drift_codes.png)

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | Analog core and logic supply |
| vss | ground | 0 V | |
| clk | digital input | CMOS at vdd | 32.768 kHz, always running |
| rst_n | digital input | CMOS at vdd, active low | Low holds the search in reset. Its release starts calibration |
| recal_en | digital input | CMOS at vdd | High lets the logic track the target after done |
| recal_sel[1:0] | digital input | CMOS at vdd | Tracking interval (see Tracking) |
| load | digital input | CMOS at vdd | High applies code_in at the end of WAIT instead of the whole search. Set while rst_n is low and held until done |
| load_search | digital input | CMOS at vdd | With load high, high keeps the stored coarse code and searches medium and fine, and low applies the whole stored code |
| code_in[14:0] | digital input | CMOS at vdd | Stored code {coarse, medium, fine}. Set while rst_n is low and held until done |
| vtarget | analog input | 0.50 to 1.05 V for a specified trim | Calibration target, from a source of 10 kOhm |
| vref | analog output | 0.11 to 1.39 V reachable at tt | Reference output, 5 pF load |
| done | digital output | CMOS at vdd | High once the code is held and the comparator is off |
| range_error | digital output | CMOS at vdd | High with done when the target lies outside the reachable range |
| code_out[14:0] | digital output | CMOS at vdd | Code on the matrix {coarse, medium, fine}, valid while done is high |

The benches switch the digital inputs between 0.3 and 0.7 of vdd and drive the logic's outputs to vdd.

## Power-up sequence

The supply ramps to its final value in 100 us, and the bias starts from the ramp. rst_n must be released once vdd has passed 1.62 V, and the benches release it at that instant.

| Step | Clock periods | Time (us) |
|---|---|---|
| Reset synchroniser | 2 | 61 |
| WAIT, bias, matrix and buffer settle | 9 | 275 |
| COARSE, 3 trials | 9 | 275 |
| MEDIUM, 6 trials | 18 | 549 |
| FINE, 6 trials | 18 | 549 |
| SETTLE, comparator off, clock running | 3 | 92 |
| Total, release to done | 59 | 1801 |

Each trial sets its code on a rising clock edge, and the comparator output is taken into one flop on the falling edge in the last period of the trial, 76 us later. The bias starts within 60 to 85 us of the ramp (bias_startup), well inside WAIT.

The bias leaves its zero-current state from DC as well, so a supply of any slope works, and so does a bias that has stopped with the supply up. A leakage pull-down holds a small node low while no loop current flows, which lets a pMOS lift the restart node and start the loop. The first loop current then switches that pull-up off, and in operation the path draws under 0.003 nA. From the zero-current state with the supply already up, the matrix current is within 5 % of its final value after 75.9 to 95.1 us at any corner and at 1.62 and 1.98 V (bias_restart, schematic). After a 100 ms supply ramp the search calibrates 0.80 V to 0.059, 0.27 and 0.19 mV at tt, slow and fast (`make calibration-ramp`, extracted matrix, run with the static restart path in place but before the matrix-current pair was grown, and at tt and fast before the comparator's slow start). rst_n is released when vdd passes 1.62 V in those runs, 90 to 100 ms after the ramp starts.

## Code map

The matrix is a stack of the bank (cornerstone and 63 switched parallel diodes, medium code g), a 6-bit fine string of res_xhigh_po, two coarse diodes and five coarse resistor segments. Seven thermometer lines set the coarse code k, 63 thermometer lines the medium code and six binary lines the fine code. Each added parallel diode lowers vref by about 5 mV, each fine code raises it by about 0.5 mV, and each coarse code lifts the whole window.

The windows below are the lowest and highest output of each coarse code (medium 63 with fine 0, and medium 0 with fine 63), from the table model at each corner (model bench, every analog block extracted, `signoff run signoff/nisref.toml` in `bash .ci/run` on a fresh clone of commit 90385e1). The search picks the lowest window whose top clears the target, so 0.50, 0.80 and 1.05 V land on coarse codes 1, 3 and 5 at every corner.

| Coarse code | tt window (V) | slow window (V) | fast window (V) |
|---|---|---|---|
| 0 | 0.109 to 0.469 | 0.179 to 0.508 | 0.003 to 0.418 |
| 1 | 0.245 to 0.599 | 0.303 to 0.629 | 0.178 to 0.564 |
| 2 | 0.376 to 0.729 | 0.424 to 0.749 | 0.327 to 0.710 |
| 3 | 0.506 to 0.859 | 0.546 to 0.871 | 0.472 to 0.855 |
| 4 | 0.636 to 0.989 | 0.667 to 0.992 | 0.618 to 1.001 |
| 5 | 0.766 to 1.119 | 0.785 to 1.110 | 0.763 to 1.146 |
| 6 | 0.901 to 1.255 | 0.984 to 1.309 | 0.816 to 1.199 |
| 7 | 1.037 to 1.390 | 1.182 to 1.500 | 0.868 to 1.251 |

Inside 0.50 to 1.05 V the steps are:

| Corner | Medium step (mV) | Fine step (mV) | Range with every step in bounds (V) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 3.05 to 5.83 | 0.477 to 0.575 | 0.109 to 1.390 |
| slow, 1.62 V, 0 C | 2.86 to 5.34 | 0.438 to 0.551 | 0.179 to 1.500 |
| fast, 1.98 V, 70 C | 3.00 to 6.72 | 0.535 to 0.643 | 0.128 to 1.251 |

The medium steps are taken at fine code 32 and the fine steps at medium code 32, for every coarse code (`python3 doc/plots.py codemap` on the same runs). Diodes 1 to 33 of the bank are nfet_01v8, and from diode 34 on they are nfet_01v8_lvt. The largest medium step at tt and slow is that of diode 33, the last nfet_01v8 diode, and at fast that of diode 2. The smallest at every corner is that of diode 36, among the first lvt diodes. The step of diode 34, the first lvt diode, on coarse code 3 is 4.53, 3.70 and 2.87 mV at tt for 0, 27 and 70 C, 3.48, 2.90 and 2.32 mV at slow, and 5.86, 4.70 and 3.53 mV at fast (the model bench's boundary figures). At 0 C, below the fast corner's own 70 C, the largest medium step at fast is 7.06 mV, that of diode 37, within the 8 mV of the step_max_0c row (the diode from the same run's 0 C sweep deck).

![Model code sweep](nisref_codes.png)

## Electrical characteristics

With every analog block drawn and extracted, `signoff run signoff/nisref.toml` in `bash .ci/run` on a fresh clone of commit 90385e1, whose circuit is that of commit 9e538d5, gives: calibrated error 0.037 to 2.77 mV with five mismatch samples at 0.50, 0.80 and 1.05 V, start-up 1.777 to 1.797 ms, 296.5 to 307.4 nA at tt, drift at the 0.80 V code with res_xhigh_po without temperature coefficient (sign-off models) 2.7 to 123.9 ppm/C nominal and up to 215.5 ppm/C with mismatch at slow, and with the kit's ngspice coefficient of res_xhigh_po, tc1 = -1.47e-3/K, 23.7 to 154.1 ppm/C, line regulation 1.57 to 5.59 mV/V, buffer phase margin 72.0 to 78.5 degrees, bias start-up 68.9 to 98.8 us, and medium steps within 7.06 mV at 0 C and 6.72 mV at 70 C (model). Every drift figure in this section, those of the two tables below included, is for the code that the comparator finds at the corner's own temperature (27 C at tt, 0 C at slow, 70 C at fast); a code found at the other end of the temperature range drifts more, and the drift benches give no figure for it. The tables below are from earlier runs, with the matrix alone extracted, and name them.

Conditions: the corners of the specification, tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high resistors and capacitors) and fast (ff, 1.98 V, 70 C, low resistors and capacitors), with 5 pF on vref and the target through 10 kOhm. Min and max are over the three corners and, where a sample count is given, over five fixed-seed mismatch samples as well. Every figure is from `signoff run signoff/nisref.toml` in `bash .ci/run` on a fresh clone of commit 857daa2, with the matrix extracted and the other blocks on schematic, unless the source says model. The calibration and drift plots come from the same run of the commit before it, 27c8d72, which gave the same transistor figures.

| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Specification | Bench, source |
|---|---|---|---|---|---|---|---|
| Calibrated error | 0.50, 0.80 and 1.05 V, nominal | 0.042 | 0.42 | 0.42 | mV | at most 10 | calibration, transistors |
| Calibrated error | the same, 5 mismatch samples each | 0.23 | 1.31 at most | 1.34 | mV | at most 10 | calibration, transistors |
| Error from done onward | the same, with mismatch | 0.047 | 0.42 | 1.34 | mV | own row, at most 10 | calibration, transistors |
| Start-up, supply at 1.62 V to done and settled | every target | 1.777 | 1.777 | 1.797 | ms | at most 2 | calibration, transistors |
| Supply current after calibration, comparator off | tt, 0.50 to 1.05 V | 358 | 366 | 372 | nA | at most 400 at tt | calibration, transistors |
| Drift at the 0.80 V code, res_xhigh_po without temperature coefficient (sign-off models) | box method, 0 to 70 C | 21 | 21 | 134 | ppm/C | at most 200 | statics, transistors |
| Drift at the 0.80 V code, kit's ngspice coefficient of res_xhigh_po, tc1 = -1.47e-3/K | the same | 48 | 74 | 136 | ppm/C | own row, at most 200 | statics_kit_tc, transistors |
| Line regulation | 1.62 to 1.98 V, at 0.50, 0.80 and 1.05 V | 1.5 | 1.9 | 5.7 | mV/V | at most 12 | statics, transistors |
| Adjacent-code step | 0.50 to 1.05 V | 0.44 | 0.48 to 6.62 | 6.73 | mV | 0 to 8 | model |
| Lowest output with steps in bounds | | 0.109 | 0.109 | 0.179 | V | at most 0.50 | model |
| Highest output with steps in bounds | | 1.249 | 1.390 | 1.503 | V | at least 1.05 | model |
| Model against transistors | 0.80 V code | 0.0016 | 0.033 | 0.53 | mV | at most 3 | model |
| Buffer phase margin | unity gain, 5 pF, vcm 0.50 and 1.05 V | 68.5 | 70.7 | 75.2 | deg | at least 60 | buffer_loop, transistors |
| Bias start-up | current within 5 % of final | 59.9 | 72.8 | 84.3 | us | at most 250 | bias_startup, transistors |
| Comparator delay, 1 mV overdrive | rising, falling | 0.83, 1.04 | 0.88, 1.11 | 0.91, 1.14 | us | own rows, at most 10 | comparator, transistors |
| Comparator off current | cmp_en low | 0.068 | 0.073 | 0.099 | nA | own row, at most 1 | comparator, transistors |
| Time constant at vmat | one medium step from coarse 7, g = 63 | 12.6 | 18.6 | 18.6 | us | own row, at most 20 | matrix_step, extracted |
| Medium step on transistors | coarse 3, fixed 40 nA | 2.85 | 3.88 to 6.63 | 6.77 | mV | own row, 0 to 8 | matrix_dc, extracted |
| Fine step on transistors | coarse 3, g = 32, fixed 40 nA | 0.40 | 0.47 to 0.57 | 0.72 | mV | own row, 0 to 8 | matrix_dc, extracted |

At the typical corner the nominal calibrations give 0.066, 0.42 and 0.36 mV at 0.50, 0.80 and 1.05 V, with 358, 366 and 372 nA. The slow corner gives 0.16, 0.30 and 0.059 mV with 304 to 318 nA, and the fast corner 0.24, 0.12 and 0.042 mV with 451 to 466 nA; the supply current is judged at tt only. Outside the 0.50 to 1.05 V targets the range_error contract holds: 1.45 V and 0.05 V at tt end flagged, 0.22 and 0.30 V at slow end flagged, and 1.15 and 1.40 V at slow calibrate to 0.23 and 0.057 mV (calibration, transistors).

The search logic meets its own rows: logic_bench finds no failure in 117 cases around the model at tt, Icarus leaves no output unknown after reset, and the routed logic has no violation, a setup slack of 5.26 us at both corners and a hold slack of 0.67 ns at slow and 0.20 ns at fast with a 5 % derate (logic_flow, sky130_fd_sc_hd at ss 100 C 1.60 V and ff −40 C 1.95 V).

The table above is from the run of commit 857daa2, before the static restart path, the comparator's slow start and the larger matrix-current pair. The run of commit 063514a in `bash .ci/run` (matrix extracted, other blocks on schematic) gives these figures for the changed design and its added rows:

| Parameter | Conditions | Min | Max | Unit | Limit | Bench, source |
|---|---|---|---|---|---|---|
| Calibrated error | 0.50, 0.80 and 1.05 V, 5 mismatch samples | 0.0035 | 1.18 | mV | at most 10 | calibration, transistors |
| Supply current after calibration | tt, 0.50 to 1.05 V | 357 | 371 | nA | at most 400 at tt | calibration, transistors |
| Drift at the 0.80 V code, res_xhigh_po without temperature coefficient (sign-off models) | nominal | 23.5 | 97.7 | ppm/C | at most 200 | statics, transistors |
| Drift at the 0.80 V code, res_xhigh_po without temperature coefficient (sign-off models) | 5 mismatch samples | 14.3 | 154.9 | ppm/C | own row, at most 200 | statics, transistors |
| Drift at the 0.80 V code, kit's ngspice coefficient of res_xhigh_po, tc1 = -1.47e-3/K | nominal | 17.1 | 167.7 | ppm/C | own row, at most 200 | statics_kit_tc, transistors |
| Line regulation | 1.62 to 1.98 V | 1.56 | 5.62 | mV/V | at most 12 | statics, transistors |
| Bias start-up from the ramp | | 59.4 | 86.8 | us | at most 250 | bias_startup, transistors |
| Bias restart from zero current | corner supply, 1.62 and 1.98 V | 75.0 | 97.5 | us | own rows, at most 250 | bias_restart, transistors |
| Restart path current in operation | | 6.4e-6 | 0.0026 | nA | own row, at most 1 | bias_startup, transistors |
| Matrix current excursion at a wake-up | area | 0.095 | 0.37 | %·us | own row, at most 0.5 | bias_startup, transistors |
| Move of vref at a tracking wake-up | beyond the fine step taken | 3.60 | 3.92 | mV | own row, at most 0.5, open | recalibration, transistors |
| Error after tracking a 2 mV move | 0.80 V | 0.25 | 0.49 | mV | own row, at most 10 | recalibration, transistors |
| Time constant at vmat | one medium step from coarse 7, g = 63 | 12.7 | 19.1 | us | own row, at most 20 | matrix_step, extracted |
| Model supply current, comparator off | against transistors | 1.90 | 2.50 | % | own row, ±5 | model |
| Model settling time constant | against transistors | 0.49 | 2.86 | % | own row, ±20 | model |
| Model line sensitivity | against transistors | −0.91 | −0.20 | mV/V | own row, ±1 | model |

![Calibration transient](nisref_calibration.png)

![Drift at the 0.80 V code](nisref_drift.png)

## Supply current

| Part | Current at tt, 1.8 V, 27 C | Source |
|---|---|---|
| Analog core after calibration, 0.80 V | 302.5 nA | calibration, `signoff sim` at tt, every block extracted |
| Search logic in DONE, clock gated, recal_en low | 14.80 nW in all, 2.65 nW of it leakage, about 8.2 nA at 1.8 V | logic_flow, typical Liberty |
| Total | about 311 nA | sum of the two |

The buffer's second stage runs on 160 nA, down from 220 nA, which brought the core from 365.0 nA to 302.5 nA at 0.80 V.

The specification's 400 nA row judges the analog core, in which the logic is not simulated. The logic's figure comes from OpenSTA's power report on the routed netlist with every input static and the gated clock stopped, so only the ungated clock branch toggles. During calibration the comparator adds about 0.7 uA for 1.8 ms.

With tracking on, the comparator is awake for six periods (183 us) in every interval, and the logic's divider runs. The comparator adds 742 nA while awake at tt (the model bench's transistor runs give 1108 nA for the whole IP with the comparator on, mean of both decisions, against 365.6 nA with it off), so averaged over the interval it adds:

| recal_sel | Wake-up every | Comparator, averaged | Logic |
|---|---|---|---|
| 0 | 1.000 s | 0.14 nA | 20.83 nW (logic_flow) |
| 1 | 125.3 ms | 1.1 nA | |
| 2 | 15.9 ms | 8.5 nA | |
| 3 | 2.23 ms | 61 nA | |

The logic's power with tracking is given at the 1 s interval only. It is averaged over 2^15 periods in DONE with the divider running and nine periods with the search clock running (104.5 nW).

## Layout

Every analog block is drawn from the kit's device generators by one Magic script, with straight wires and no router. Each is clean in DRC under KLayout and Magic and matches its schematic in LVS (`signoff run` on the block's configuration), and the benches simulate the capacitance-only extractions. The areas are those that signoff reports for each block in `bash .ci/run` on commit 9e538d5, where every block passed DRC and LVS.

| Block | Size | Matching |
|---|---|---|
| nisref_bias | 177.1 by 85.2 um (15,090 um²) | XN2 folded into 13 rows of one 1.5 by 4 um finger, with XN1's four fingers at the array's centre and dummies at every row end. XPA1 among the vbp mirrors in one n-well, sized as its copy in the matrix |
| nisref_matrix | 89,841 um² | The lvt diodes 34 to 63 as a point-symmetric common-centroid array of 1508 units of 2 by 0.5 um in a ring of dummies, with the cornerstone and diodes 1 to 33 in one row below it |
| nisref_buffer | about 77 by 50 um (3,827 um²) | Input pair interdigitated with dummies, mirror pair side by side, and the bias mirror as three rows of one 2 by 6 um unit with XMNB at the centre |
| nisref_comparator | 93.2 by 108.6 um (10,115 um²) | Input pair cross-coupled in two rows (ABBA over BAAB) in a ring of dummies, loads, replica pair and tail mirror each from one unit |

The search logic, placed and routed with sky130_fd_sc_hd, occupies 6,146 um² after placement (logic_flow).

![Drawn bias](nisref_bias_layout.png)

![Drawn matrix](nisref_matrix_layout.png)

![Drawn buffer](nisref_buffer_layout.png)

![Drawn comparator](nisref_comparator_layout.png)

## Supply transients

After calibration the supply is stepped across its range in 1 us and back 300 us later: 1.80 to 1.62 V at tt, 1.62 to 1.98 V at slow and 1.98 to 1.78 V at fast. At tt vref moves by 113.0 mV on the falling edge and 122.4 mV on the rising one, and it is back within 1 mV of its new value 71.8 and 65.8 us after the edge (line_transient, `signoff sim` at tt, every block extracted). Most of the kick is in the buffer. Its Miller capacitor holds the second stage's gate to the output while the supply moves, so the output device's source-gate voltage changes by the whole step until the first stage has recharged the gate. The recovery is set by the matrix and the bias. At every corner, in `bash .ci/run` on commit d4bb3f7 (every block extracted):

| Corner | Step | Move on the first edge | Back within 1 mV | Move on the return edge | Back within 1 mV |
|---|---|---|---|---|---|
| tt | 1.80 to 1.62 V and back | 113.0 mV | 71.8 us | 122.4 mV | 65.8 us |
| slow | 1.62 to 1.98 V and back | 262.4 mV | 112.5 us | 242.5 mV | 124.9 us |
| fast | 1.98 to 1.78 V and back | 115.7 mV | 66.5 us | 137.0 mV | 62.7 us |

The slow corner steps by 0.36 V, twice the others. An own row holds the recovery at 100 us at every corner, which slow misses (see Open items), and the kick is compared with 10 mV as a stretch row.

## Known limits

- With every block extracted, the drift at the 0.80 V code on the sign-off models reads 123.9 ppm/C at slow, above the 100 ppm/C stretch row, and one of five mismatch samples at slow reads 215.5 ppm/C, above the 200 ppm/C own row (statics and statics_drift in `bash .ci/run` on commit d4bb3f7, see Open items). With the matrix alone extracted the slow corner read 97.7 ppm/C.
- After a supply step vref takes up to 124.9 us at slow to return within 1 mV, above the 100 us own row (line_transient, the same run).
- With every parallel branch off, the drawn bank leaks 786 pA at the fast corner and 70 C, against the 200 pA that the drift budget carried. The switches leak 22 pA and the dummies nothing. The rest is junction leakage of the bank's drains and legs, which the budget left out. The drift row at fast holds with it.
- The time constant at vmat is 18.6 us at tt on the extraction, against 20 us. Magic extracts the deep n-well p-wells at about a third of the kit's zero-bias capacitance, so silicon can be about 1 us slower.
- At the slow corner the comparator's input pair starves below about 0.33 V of common mode. Targets from 0.18 to about 0.33 V lie in the model's output range at slow but end flagged on transistors.
- The table model adds its coarse entries taken at medium code 16. The coarse ladder's drop changes with the medium code by up to 5.9 mV at slow and 0 C, so the model can be about 4 mV off near the top of coarse window 3 at slow, while it agrees within 0.53 mV at the 0.80 V code.
- A supply step inside the range kicks vref by about 120 mV for some tens of microseconds (see Supply transients), far beyond the 10 mV of the calibrated error. An ADC that converts during a radio burst sees it.
- Drawn, the comparator resolves 1 mV in 2.6 to 3.7 us, about three times its schematic's delay, which still leaves over 70 us of each trial.
- A wake-up in tracking moves vref by up to 3.9 mV for a few microseconds after cmp_en falls, because the comparator's tail then stops at once. The mode aims at one fine step (0.5 mV).
- If the loop stops with the supply up while the node running is still high, running falls only by leakage through 35 fF before the restart path acts. This case has not been simulated.
- With the real bias at slow and 0 C, vmat's time constant is 21.4 us in the model bench's settling run, above the 20 us that matrix_step gives on its fixed 40 nA stand-in. With a matrix pole of 30 us the search ends up to 6 mV off for some targets (logic_bench).
- The flow times the logic at the kit's nearest Liberty corners (ss 100 C 1.60 V and ff −40 C 1.95 V), not at the analog corners.

## Open items

signoff/pending lists what is not met: the move of vref at a tracking wake-up, drift with mismatch at slow and the recovery after a supply step at slow, both since every block is drawn, the search's sample timing for matrix poles beyond 20 us, and the matrix time constant with the real bias at slow.
