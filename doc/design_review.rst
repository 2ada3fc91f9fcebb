Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the specification and the plan. They worked concrete cases by hand from the kit's model files and reported only faults that they could show. A second reading found two more, and a third checked the change of the matrix current to 40 nA. Every figure in the failing cases below is a hand estimate from those readings, not a simulation, unless the last column names a run. A covering run that has not been made yet is marked as open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - R1
     - V_G0 of a weak-inversion nfet_01v8 diode is near 0.70 V, so one diode plus a PTAT resistor drop reaches 0.80 V with a slope of about +0.33 mV/K (420 ppm/C).
     - high
     - The matrix current mixes a CTAT share (V_GS/R_C, near 15 %) into the PTAT current, with R_C of the same poly. The share is set from V_G0 measured on the cornerstone and three segments at tt, ss and ff.
     - Cornerstone stack bench: V_G0 of 0.745, 0.762 and 0.728 V at tt, ss and ff. The share came out at zero (design notes). Drift row after the third attempt: 21, 134 and 66 ppm/C at tt, slow and fast (statics on the extracted matrix)
   * - R2
     - The drift budget summed to the limit, with the slow corner trimmed at 0 C and the off-switch leakage left out (about 215 ppm/C).
     - high
     - Slope budgeted at each corner's trim temperature, parallel switches in the diode sources so that an off branch limits its own leakage, and 200 pA of leakage in all at 70 C. The budget is 8.0 mV against 11.2 mV.
     - Drift row at every corner; off-switch leakage 22 pA in all at the fast corner (matrix_leakage on the extracted matrix), 786 pA with the bank's junctions
   * - R3
     - ngspice drops the temperature coefficient of res_xhigh_po, which in silicon adds about +84 uV/K at the 0.80 V code.
     - medium
     - The transistor slope is centred near −40 uV/K, and the model prints a drift with the coefficient restored, which gates nothing.
     - Superseded by R20 and R25. The coefficient is covered on transistors by statics_kit_tc and its own row, and the model carries none, so that agreement stays like for like (R4)
   * - R4
     - Restoring that coefficient around 25 C would move the fast corner's model by 4.3 mV against the 3 mV agreement row.
     - low
     - Agreement compares like for like, with no restored coefficient.
     - model_agreement row: 0.033, 0.53 and 0.0016 mV at tt, slow and fast (model bench, extracted matrix)
   * - R5
     - A medium trial sampled before the node settles leaves vref above the target, and a fine string that only adds cannot bring it down.
     - high
     - The fine string starts at mid-scale and spans ±16 mV, so it corrects medium errors in both directions.
     - Calibration at 1.05 V on the slow corner, with mismatch; the logic bench's edge cases 2 mV inside and outside every coarse window, all at their expected codes (logic_bench, 117 cases, no failure)
   * - R6
     - With 1 pF of Miller capacitance the fast corner's low MIM value leaves about 60 degrees of phase margin before the mirror doublet.
     - high
     - About 1.3 pF with a nulling resistor. The loop bench carries the mirror node, the comparator input and 5 pF.
     - buffer_stability at both common-mode ends: 68.5 degrees at the fast corner
   * - R7
     - A 20/1 um comparator pair with unsized loads has a 3 sigma offset above 5 mV.
     - medium
     - Pair of about 20/4 um and loads of at least 80 um² each, 4.5 mV budgeted.
     - calibrated_error with five mismatch samples: at most 1.34 mV at every corner
   * - R8
     - Three binary trials cannot decide nine coarse outcomes, so range_error could neither flag 1.45 V nor stay low on in-range targets.
     - medium
     - Each search keeps its last code untested, and range_error is judged on the final fine code alone (0 or 63).
     - Logic bench cases 20 and 60 mV outside the range and at every window's top, all at their expected codes and flags; calibration at 0.50, 0.80 and 1.05 V with range_error low
   * - R9
     - The default bridge threshold of 2 V is above every supply, so the logic reads unknown inputs.
     - medium
     - Bridges switch at 0.3 and 0.7 of vdd, and drive vdd.
     - Calibration bench
   * - R10
     - At the slow corner vdd ends exactly at 1.62 V, so an event keyed on crossing 1.62 V can miss.
     - low
     - t0 = 100 us·1.62/vdd is a deck parameter, and the bench releases reset at t0.
     - startup and bias_startup rows at the slow corner
   * - R11
     - A rounding compare after FINE repeats a decision already made.
     - low
     - Compare dropped, quantisation budgeted one-sided at 0.6 mV.
     - calibrated_error row
   * - R12
     - Coarse diodes on the substrate follow the bank voltage through the body effect and stretch the medium steps of codes 6 and 7.
     - low
     - Each coarse diode sits in an isolated p-well with its body on its source.
     - code_step_max from the model: 6.62, 6.27 and 6.73 mV at tt, slow and fast, with codes 6 and 7 in the sweep
   * - R13
     - A free-running clock after DONE costs about 20 nA in the flip-flops' clock pins.
     - low
     - A latch clock gate stops the clock in DONE.
     - logic_flow: 22.2 nW in all and 2.0 nW of leakage in DONE at the typical Liberty corner, with the clock gated by one sky130_fd_sc_hd__dlclkp
   * - R14
     - Calibration runs of 3 minutes make CI too long, and a circuit fault on the calibrated error reruns every sample.
     - medium
     - One run is timed first, and circuit faults are planted on the short benches.
     - Time of one calibration run, recorded in the README
   * - R15
     - res_xhigh_po carries its own capacitance. At 20 nA the stack reaches about 45 MOhm and 0.8 pF, and vmat settles with about 34 us at the slow corner, so medium ends several codes off.
     - high
     - The matrix runs on 40 nA, every trial lasts three clock periods, and the stack holds from ground the bank, the fine string, the coarse diodes and the resistor segments.
     - matrix_settling row on the extracted matrix: 18.6 us at tt and 18.3 us at slow; calibration at 1.05 V on the slow corner, with mismatch
   * - R16
     - A model that fits the bank voltage smoothly over the medium code hides a misplaced diode, so the step rows stay green over a broken matrix.
     - high
     - The model holds tables of all 64 bank, 8 coarse and 64 fine DC points from the transistors at the corner, and fits only their temperature dependence.
     - code_step_max and code_step_min from the table model. The planted fault that draws and netlists parallel diode 5 at 3.33 um instead of 1.33 um passes LVS and raises step_max_mv to 11.7 mV at tt and 10.9 mV at slow (tests/faults/diode5_width_slip.patch, caught by the faults check)
   * - R17
     - The plan named two stack orders. With the fine string on top, its switches at 1.03 V have no drive on the slow corner.
     - medium
     - One order throughout: bank, fine string, coarse diodes, resistor segments.
     - matrix_dc at every corner; calibration at 1.05 V on the slow corner
   * - R18
     - The settling estimate left out the diodes' own C·r, which does not shrink with current. At L = 1 um the bank alone reaches about 25 us.
     - medium
     - Units at L = 0.5 um with shared drains, and a limit of 20 us at the slow corner and 0 C.
     - matrix_settling row at every corner
   * - R19
     - With r = 1.16 the bank reaches below 0.10 V, so low out-of-range test targets could be inside the range, and the steps exceed 5 mV.
     - low
     - r is set from the measured slope factor, and out-of-range test targets sit 20 mV outside the range that the model reports.
     - logic_bench takes every expected flag from the model's reachable range at tt (0.109 to 1.390 V) and puts its outside cases 20 and 60 mV beyond it

Review of the first cut
-----------------------

The first cut was then read as netlists and waveforms and run in CI, and one more reader checked the changed plan. These findings are covered by runs of the schematic unless the last column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - R20
     - The sign-off's device models give res_xhigh_po no temperature coefficient, while the kit's ngspice library applies about −1.4e-3/K. The diode current rises by it in silicon, about +53 uV/K per diode at the 0.80 V code.
     - high
     - The statics bench has a twin, statics_kit_tc, with only that resistor's model swapped, and the own row drift_kit_tc holds it at 200 ppm/C at every corner.
     - drift_kit_tc row: 74, 48 and 136 ppm/C at tt, slow and fast (statics_kit_tc on the extracted matrix), beside drift at 21, 134 and 66 ppm/C (statics)
   * - R21
     - When cmp_en fell at done, the bias's mirror gate jumped by 10 mV and vref stayed more than 10 mV off for about 18 us after done.
     - medium
     - The kick came from the comparator leg's cascode on vbc. The leg is now gated at its own mirror gate through a minimum pass device, and the logic holds a SETTLE state of 3 periods with the comparator off before done.
     - done_error row at every corner with five mismatch samples. The kick on vbp is 0.22 mV at tt, slow and fast (one-off bias runs, not kept), and done_error is 0.016, 0.19 and 0.48 mV at 0.80 V (calibration at tt, slow and fast)
   * - R22
     - A target above the reachable range voided the calibration run, and a target below the buffer's input range at the slow corner ended unflagged with 12.7 mV of error.
     - medium
     - Every calibration figure is printed for any target. The comparator's tail starves near 0.3 V of common mode at the slow corner, so a detector now forces its output high there, and the search runs to fine code 0 and raises range_error.
     - range_error_above and range_error_below at tt (1.45 and 0.05 V), range_contract_low (0.22 and 0.30 V) and range_contract_high (1.15 and 1.40 V) at slow
   * - R23
     - buffer_loop fed the buffer from ideal currents into mirrors, and the calibration clock had no source impedance.
     - medium
     - buffer_loop and the comparator bench run on nisref_bias, steered with .nodeset and checked against the PTAT design current. Clock and reset go through 1 kOhm with 5 ns edges.
     - buffer_stability at both common modes and every corner: 70.8 and 71.5 degrees at tt, 75.0 and 75.8 at slow, 68.2 and 68.5 at fast
   * - R24
     - benches/matrix_dc.sp was written by a program that was not in the project.
     - low
     - benches/matrix_dc.py writes the deck, the deck names it in its first lines, and a pytest test compares the committed deck with its output.
     - tests/test_matrix_dc_deck.py
   * - R25
     - Centred for the sign-off's models alone, the fast corner reaches about 209 ppm/C with the coefficient, and a twin under the whole ngspice library would change the transistor models too.
     - high
     - One budget for both rows. The twin keeps the sign-off's header and replaces only the resistor file by the kit's ngspice-library res_xhigh_po with its parasitic model and corner parameter.
     - drift and drift_kit_tc at every corner, both met (statics and statics_kit_tc on the extracted matrix)
   * - R26
     - done came on the very edge at which cmp_en fell, so in DONE the logic could neither wait for nor sense the kick.
     - medium
     - SETTLE of 3 periods before DONE, and WAIT cut to 9 periods, so done still comes 59 periods after the release.
     - startup row: 1.777, 1.797 and 1.785 ms at 0.80 V at tt, slow and fast (calibration); done_error row
   * - R27
     - The model's reachable range left out the buffer's floor and the source's compliance, so the range rows and the logic bench's flags would overstate it.
     - medium
     - The model's output is the buffer's DC transfer applied to the matrix voltage limited by the source. At the slow corner the comparator's floor (about 0.33 V) also bounds the range. The model of the matrix and buffer leaves it out, so the contract there rests on the transistor rows.
     - Transistor calibration at the slow corner near the floor and above 1.1 V (range_contract_low and range_contract_high). The model's range comes from the buffer's transfer and the source (range_low_v 0.179 V and range_high_v 1.503 V at slow), and the logic bench's flags from the model at tt. The comparator's floor is not in the model: at slow, targets from 0.18 to about 0.33 V lie in the model's range but end flagged on transistors, which still holds the contract
   * - R28
     - The bank is drawn in two device types whose share moves over the corners, so the step at g = 31 moves by 1 to 2 mV.
     - low
     - Each device type sits in its own rows of the drawn bank, and the step across the boundary is read at every corner.
     - The drawn bank keeps the nfet_01v8_lvt units in rows of their own and the nfet_01v8 diodes in one row (layout/nisref_matrix.tcl). matrix_step_max on the extracted matrix: largest medium step 6.77 mV at fast (matrix_dc). The model bench prints the steps at 0 and 70 C: the step across diodes 30 and 31 is 6.98 and 4.52 mV at tt, 5.46 and 3.70 mV at slow, and 8.86 and 5.51 mV at fast, whose 0 C value lies outside the corners that the specification judges
   * - R29
     - Edge dummies that share a diffusion with a bank unit leak from the bank, about 20 pA each at the fast corner and 70 C.
     - medium
     - Every terminal of a dummy on vss and no diffusion shared with a bank unit. The dummies count in the leakage run on the extracted matrix.
     - matrix_leakage on the extracted matrix at fast and 70 C with every branch off: 22 pA in the off switches and none in the dummies, but 786 pA in all, because the drain and leg junctions of the bank leak a further 764 pA that the budget left out (design notes, Layout). The drift row at fast holds with it

Review of the model and logic
-----------------------------

The search logic's flow and reset test were read together with the RTL.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - R30
     - cmp comes from a continuous-time comparator and fed every search register directly. With vref within the comparator's noise of the target, cmp can change at the decision edge, so the code registers and the bounds of the binary search could take different decisions, and a search whose bounds cross never ends.
     - medium
     - One flop takes cmp on the falling clock edge in the last period of each trial, and every register decides on that copy at the next rising edge. The trial keeps 76 us of settling before the sample instead of 91 us, still four time constants of vmat.
     - Calibration at 0.80 V at tt unchanged at 0.42 mV and 1.777 ms; logic_flow setup slack 5.26 us at slow on the half-period path; logic_reset

Review of the built specification
---------------------------------

With every row of the specification met, the built design was read again and run in held-out cases that no bench had seen: slow supply ramps, a bias held at zero current with the supply up, supply steps, a reset in every state, held-out targets with another seed's mismatch, and the search logic around an ideal matrix that settles. The findings below are those that the design now covers, with the runs that cover them. Figures name their bench, and every transistor run has the matrix extracted and the other blocks on schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - R31
     - The start-up acted on the supply's slope alone. After a 100 ms ramp at tt the bias stayed at 0.20 nA, and the search ended with done and range_error high and vref 0.77 V from a 0.80 V target. A bias held at zero with the supply up stayed there at every corner.
     - high
     - A static restart path in the bias. With no loop current a leakage pull-down holds the node running low, so a small pMOS lifts restart and a device on vbp starts the loop from any supply. The first loop current lifts running and cuts the pull-up off, and leg B then empties restart. The capacitive start-up stays for speed.
     - bias_restart from the zero-current state (.ic with uic): 75.0 to 97.5 us over the corners and at 1.62 and 1.98 V (own rows, at most 250 us, CI run of commit 063514a). The bias before the change stayed at 0.13 pA in the same bench. `make calibration-ramp`, 100 ms ramp, 0.80 V: 0.059, 0.27 and 0.19 mV with 365.6, 311.6 and 459.1 nA at tt, slow and fast, against 775 mV and 0.20 nA at tt before
   * - R32
     - After done, a supply step of −10 % in 1 us moved vref by 104 to 141 mV at the edges, and it was back within 1 mV only after 50 to 100 us. Line regulation judges DC only.
     - medium
     - A line-transient bench steps the supply across its range after calibration. The kick is mostly the buffer's: the Miller capacitor holds n1 to the output while the supply moves, so the second stage's source-gate voltage changes by the whole step. A capacitor from n1 to vdd did not help and cost phase margin. The buffer's lower second-stage current trims the kick by about 9 %, and no row got worse. The datasheet gives the figures and the mechanism.
     - line_transient, 1.80 to 1.62 V and back at tt, 1.62 to 1.98 V at slow, 1.98 to 1.78 V at fast, with every block extracted (CI run of commit 9e538d5): 122.4 to 262.4 mV, back within 1 mV after 62.7 to 124.9 us. At tt on the schematic bias the buffer change took the kick from 118.7 and 129.2 mV to 106.6 and 119.3 mV. Own rows: recovery at most 100 us, which slow misses (open), and the kick against 10 mV as a stretch row
   * - R33
     - The step across diodes 30 and 31 was 8.86 mV at fast and 0 C, where the bank changes from nfet_01v8 to nfet_01v8_lvt. The rows judged fast at 70 C only.
     - medium
     - An lvt unit gains about 40 % on an nfet_01v8 diode from 27 to 0 C at ff, and the first lvt diode was already a large step, since two units are the smallest pair the array places. Diodes 31 to 33 became nfet_01v8, the lvt diodes start at 34 with two units, and the array keeps its 1508 units. The matrix was redrawn through its script, DRC and LVS clean.
     - Own rows step_max_0c and step_max_70c (model bench, at most 8 mV, every corner): 5.35 to 7.06 mV at 0 C and 6.61 to 6.73 mV at 70 C, the largest at fast (CI run of commit 9e538d5, every block extracted). The boundary step at fast and 0 C is 5.86 mV, and the 0.80 V code and its drift are unchanged
   * - R34
     - cmp is sampled 76 us into a trial. Around an ideal matrix that settles with 22 us the search ended one fine code off in 2 of 122 targets.
     - low
     - The model carries the matrix's pole and the buffer's, from its own transistor runs at the corner, and logic_bench runs the logic around it with every expected code taken from a search in Python around the same poles. Settling cases sweep the matrix pole to 30 us. The sample timing is not changed (see the open item).
     - logic_bench at tt: no miss at the corner's 18.4 us or at 10, 20 and 25 us. At 30 us, 1.5 times the matrix_settling limit, 4 of 6 settling cases end 2.3 to 6.0 mV off on fine 63 and are listed beyond the limit, and the prediction over 2487 targets gives 287 misses. The mends predicted (a later sample, four-period trials) cost start-up time against the 2 ms row and stand open
   * - R35
     - The model drove vref ideally, with no settling, supply current or supply dependence.
     - medium
     - The model gains a cmp_en pin, the supply current with the comparator off and on, a matrix pole and a buffer pole, and line slopes at three output levels, each from the model bench's own transistor runs at the corner.
     - Own rows, model against transistors at every corner (model bench): supply current off 2.21, 2.50 and 1.90 % (±5 %), on 0.00 % (±5 %), settling 2.58, 2.37 and 1.19 % (±20 %), line −0.20, −0.29 and −0.96 mV/V (±1 mV/V) at tt, slow and fast
   * - R36
     - With another seed's mismatch samples at tt, 1.08 V drew up to 390.5 nA against the 400 nA row, and the logic adds about 12 nA that the row does not see.
     - low
     - The buffer's second stage runs on 160 nA instead of 220 nA, with XM5 at the mirror's current density and a longer nulling resistor. The tail and Cc are unchanged, so the input floor and slew hold.
     - supply_current at tt: 296.5 to 307.4 nA at 0.50 to 1.05 V against 357 to 371 nA before, and buffer_loop 72.0 to 78.5 degrees over the corners and both common modes (CI run of commit 9e538d5, every block extracted)
   * - R37
     - Raising cmp_en shared the comparator leg's gate charge onto vbp, which rose by 41 mV at every wake-up.
     - high
     - The leg's gate stays on vbp and the leg is opened in its drain, with a dummy pMOS on cmp_en returning the channel charge. The logic wakes the comparator 5.5 periods before its sample. The first whole-circuit run then showed the comparator's own input pair dipping vref by 7.0 mV at a wake-up, and its tail now starts through 6 pF. The rise of vref when cmp_en falls is not mended.
     - bias_startup: vbp moves 0.22 to 0.29 mV at a wake-up, and the matrix current's excursion has an area of 0.088 to 0.36 %·us (own row, at most 0.5). recalibration on the whole circuit: the largest move of vref at a wake-up is 3.71, 3.92 and 3.60 mV at tt, slow and fast (CI run of commit 063514a), all of it after cmp_en falls, against one fine step (own row, at most 0.5 mV, open)
   * - R38
     - The pair that copies the matrix current (XPA1 in the bias, the matrix's source) was 32 um² a side in two cells, and drift with mismatch was not judged.
     - high
     - Both devices grow to W = 12.3 um, L = 5.5 um (68 um²). A longer mirror raises the current's temperature exponent, which pushed the fast corner's drift with the resistor coefficient towards 200 ppm/C at L = 8 um, so L = 5.5 um balances that against the slow corner with mismatch. Growing keeps the matrix's ports and vmat's capacitance, which moving the pair into the bias would have added to. Drift at the 0.80 V code is judged with five mismatch samples at every corner.
     - drift_mismatch (statics, five samples, own row at most 200 ppm/C): 14.3 to 40.4 ppm/C at tt, 79.4 to 154.9 at slow and 43.5 to 113.1 at fast (CI run of commit 063514a), against 216 ppm/C at slow before. statics now solves a false ramp or operating point again and refuses what stays false. With every block drawn, one slow sample reads 215.5 ppm/C (CI run of commit 9e538d5), and the row is open again
   * - R39
     - A stored code holds only at the temperature where it was found. A code read at 27 C and loaded at 70 C sits about 39 mV low at 0.50 V and 31 mV high at 1.05 V, and the code could not be read or written at all.
     - medium
     - code_out reads the code back while done is high, and code_in with load applies a stored one at the end of WAIT. With load_search high the stored coarse code is kept and MEDIUM and FINE run, so the result is right at the present temperature (50 periods to done). With load_search low the whole code is applied (14 periods), and the datasheet gives the error as the code's slope times the temperature change.
     - logic_bench at tt: 189 cases with no failure, among them searched loads in every coarse window, direct loads of codes at the ends of each segment, a reset in every state that a load passes through, and a readback check of code_out against the matrix pins in every case. logic_reset: no unknown output after 58 resets in each power-up. logic_flow: no violation, 14.80 nW in DONE and 20.83 nW tracking at the 1 s interval (runs in the branch that built the load, before the merge)
   * - R40
     - Tracking would run the fine code to an end inside the range, and a synchronous interval counter would add about 13 nA in DONE.
     - medium
     - A carry moves medium by one and fine by ten steps on one edge, range_error keeps its power-up meaning, and the interval is a ripple divider that counts only in DONE with recal_en high.
     - logic_bench tracking cases at tt: a 5 mV ramp each way, a carry each way (+0.038 and −0.124 mV), medium at an end, recal_en low and a reset in both tracking states. A carry moves vref by at most 1.71 mV at 27 C and 2.55 mV over 0 to 70 C. logic_flow: 16.0 nW in DONE and 22.5 nW tracking at the 1 s interval
   * - R41
     - A static pull-up on the 200 fF sense node cannot give both 250 us at slow and under 1 nA at fast.
     - high
     - The static path has its own nodes of a few femtofarads, and the running loop switches its pull-up off.
     - bias_startup: the restart path draws 9e-5, 6e-6 and 0.0026 nA at tt, slow and fast (own row, at most 1 nA), bias_line 0.090 to 0.104 %/V, bias_restart as in R31
   * - R42
     - Only the 0.80 V code is temperature-compensated. The 0.50 V code drifts 1376 to 2251 ppm/C and the 1.05 V code about 670 ppm/C.
     - high
     - The datasheet gives drift against the output voltage at every corner, and periodic recalibration holds any code within about a fine step while the target is present. A matrix that is flat at every code stays a later step.
     - Model bench, transistor points at 0, 27, 45 and 70 C (CI run of commit 063514a): at tt 1823, 23 and 718 ppm/C at the 0.50, 0.80 and 1.05 V codes, and 83 to 5301 ppm/C over the centres of the eight coarse windows at the three corners. The datasheet tables and plots them against the output voltage. recalibration at every corner follows a 2 mV move of the target up and back to within 0.25 to 0.49 mV (CI run of commit 063514a)
   * - R43
     - Drift figures omitted that the sign-off models drop res_xhigh_po's temperature coefficient, and the code map described the bank before diode 34.
     - medium
     - Drift rows name their models and trim temperature; code map regenerated.
     - Model bench, CI run 90385e1
