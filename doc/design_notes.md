# Design notes

## Search logic co-simulation

- ngspice's Verilator shim reads and writes each port with an `int` shift, so a port wider than 31 bits is read wrongly. We pack the 79 outputs of the matrix pins, cmp_en, done and range_error into three words of 31, 31 and 17 bits in a fixed order, and code_out comes out as a fourth word of 15 bits. The cosim target compares the generated `outputs.h` and `inputs.h` with that order, so a reordering breaks the build.
- The wrapper declares code_out's word last, but the first build with it failed that comparison: `outputs.h` listed it first. Verilator writes the model's ports grouped by their C type (8, 16, then 32 bits), and the shim reads them in header order, so the 15-bit word comes ahead of the three 31-bit words. We kept the word at 15 bits, and every d_cosim output list now begins with code_out14 to code_out0. The cosim target checks that order.
- vlnggen takes its output name from the first source ending in `.v`. With SystemVerilog sources only it writes a library named `.so`, so the cosim target renames it.

## Search logic

The search spends 9 periods in WAIT, 9 in COARSE, 18 in MEDIUM and 18 in FINE. It then applies the last fine code, drops cmp_en and keeps the clock running for 3 periods in SETTLE before it raises done and gates the clock. With the two-flop synchroniser, done comes 59 periods after the release of rst_n at every corner. range_error is raised with done when the fine code ends at 0 or 63.

- In the first cut cmp_en fell on the same edge that raised done, and the comparator's power-down kicked vbp by 10 mV. vref was 32 mV off just after done and more than 10 mV off for about 18 us (calibration at tt and 0.80 V, schematic). The kick is now fixed in the bias (see Comparator), and SETTLE lets what remains die away before done. At 0.80 V the largest error from done onward is 0.016 mV at tt, 0.19 mV at slow and 0.48 mV at fast, and the largest error inside SETTLE is 4.0, 3.8 and 3.7 mV (calibration, schematic).
- Below about 0.3 V of common mode at the slow corner the comparator's tail sink leaves saturation. Its decisions then take longer than a trial and shift with mismatch, and the search can end on an inner fine code far from the target. A target of 0.22 V at slow ended with range_error low and 12.3 mV of error in one of three mismatch samples (medium 63, fine 15). The comparator now reads vref above the target whenever its tail starves (see Comparator), so every such target runs to fine code 0 and is flagged. The nominal run and the same three samples at 0.22 V all end on fine code 0 with range_error high (calibration, slow, schematic).
- cmp went straight from the comparator to every search register, so a change of cmp at the decision edge could be taken one way by the code registers and the other way by the bounds of the binary search, and a search whose bounds cross never ends. One flop now takes cmp on the falling edge in the last period of each trial, and every register decides on that copy at the next rising edge. This costs half a period of settling, leaving 76 us before the sample. The calibration at 0.80 V at tt was unchanged at 0.42 mV (calibration, extracted matrix).
- The reachable range seen by the search is 0.109 to 1.396 V at tt (calibration at 0.05 and 1.45 V, schematic). At slow the comparator's floor sets the bottom, so targets at 0.30 V and below are flagged, while 0.50, 1.15 and 1.40 V calibrate to 0.27, 0.28 and 0.09 mV (calibration, slow, schematic).

## Periodic recalibration

With recal_en high, the search leaves DONE once every interval for a single comparator trial and moves the code by one step toward the target, so that vref follows the target for as long as it is present. done stays high throughout, and range_error keeps the value that the power-up search gave it. The interval comes from a 16-stage ripple divider of clk behind its own clock gate, which runs only in DONE with recal_en high (R40).

| Pin | Direction | Description |
|---|---|---|
| recal_en | input | High lets the divider run in DONE and wake the search. Low stops the divider, and DONE is as without the mode. |
| recal_sel[1:0] | input | Interval in DONE of 2^15 (0, about 1 s), 2^12 (1), 2^9 (2) or 2^6 (3) periods. Set while rst_n is low and held. |

The co-simulation wrapper takes the inputs as one vector {code_in, load_search, load, recal_sel, recal_en, cmp, rst_n, clk} of 23 bits, so the d_cosim input list is [code_in14 ... code_in0 load_search load recal_sel1 recal_sel0 recal_en cmp rst_n clk]. The calibration deck ties recal_en, recal_sel1 and recal_sel0 low through their own sources, and a deck that tracks drives those nodes instead. Decks that load no stored code tie code_in, load_search and load to one node (strap_low) through one bridge and leave code_out's digital nodes unread.

A trial runs as below, counted in clk periods from the rising edge E0 at which the search leaves DONE.

| Event | Time |
|---|---|
| Selected divider stage toggles (interval edge) | just after E0 − 1 |
| cmp_en rises (TRACK) | E0 |
| cmp sampled on the falling edge | E0 + 5.5 |
| Code moves one step and cmp_en falls (TRACK_SETTLE) | E0 + 6 |
| Back in DONE, divider counting again | E0 + 9 |

The divider counts only in DONE, and it also counts the wake edge itself, so the first wake-up comes 2^N + 1 periods after done rises and every later one 2^N + 9 periods after the one before. At the shortest setting that is 73 periods (2.23 ms).

The step follows the sampled comparator. With vref below the target fine rises by one, and above it fine falls by one. Fine at 63 that must rise becomes 63 − 10 while medium falls by one on the same edge, and fine at 0 that must fall becomes 10 while medium rises by one. At medium 0 going up, or medium 63 going down, nothing moves, and coarse never changes.

- The carry trades one medium step for CARRY_STEPS = 10 fine steps. In the model's table at tt the medium steps are 3.9 to 6.7 mV and the fine steps 0.38 to 0.62 mV at 27 C. Over every coarse and medium code the largest move at a carry is 3.4, 3.0, 2.55 and 2.8 mV for 8, 9, 10 and 11 fine steps, each taken at its worst of 0, 27 and 70 C, so we took 10. logic_bench prints carry_step_max_mv = 1.709 at 27 C and carry_step_max_0_70c_mv = 2.553 (model at tt, extracted matrix).
- cmp_en, done and range_error were first decoded from the state. In Icarus both cmp_en and done pulsed for zero time when TRACK_SETTLE (7) went to DONE (5), and gates can glitch the same way, while done must stay high in tracking and cmp_en drives the bias. All three are now registers.
- A wake-up is due whenever the selected stage differs from a copy taken at the last wake-up, so no register is clocked while the divider runs. rst_n clears the divider directly, since its clock stays gated until long after the release.
- recal_en and recal_sel are not synchronised, which would need a register clocked in DONE. recal_en reaches only the divider's clock gate, where a change next to an edge costs the interval at most one count. recal_sel selects the tap that feeds the wake-up, so a change in operation can start a trial at any instant, and it is set while rst_n is low.
- The comparator is woken 5.5 periods (168 us) before the sample so that its wake-up kick on vbp (R37) can die away. The model has no such kick, so that margin is untested until a transistor run tracks.

The logic bench's tracking cases run on the shortest interval (logic_bench at tt, model from the extracted matrix, all pass):

| Case | Target (V) | Search ends on | Trials | Vref move at carries (mV) | Ends on | Final error (mV) |
|---|---|---|---|---|---|---|
| recal_track_up | 0.62521 ramped to 0.63021 | 2/18/33 | 18 | | 2/18/43 | 0.308 |
| recal_track_down | 0.87368 ramped to 0.86868 | 4/21/40 | 18 | | 4/21/30 | 0.257 |
| recal_carry_up | 0.75421 to 0.76762 | 3/19/41 | 33 | +0.038 | 3/18/59 | 0.239 |
| recal_carry_down | 0.74975 to 0.73075 | 3/19/32 | 43 | −0.124 | 3/20/4 | 0.239 |
| recal_end_top | 0.84397 to 0.86140 | 3/1/40 | 41 | −0.646 | 3/0/63 | 2.000 |
| recal_end_below | 0.04887 | 0/63/0 (flagged) | 3 | | 0/63/0 | 60.000 |
| recal_off | 0.81171 to 0.81671 | 3/7/36 | 0 | | 3/7/36 | 5.239 |

The two reset cases (rst_n asserted in TRACK and in TRACK_SETTLE) restart the search, which ends on its expected code at the usual 59 periods. With the tracker's comparator sense swapped (the planted fault on the tracking step) the six cases that track miss and the rest pass.

## Stored code

A system that keeps the code found at power-up can apply it again through code_in, load and load_search. These are straps, set while rst_n is low and held until done, and the logic reads them once, at the end of WAIT. With load low the search runs as before. A code holds only at the temperature where it was found, except near 0.80 V (see Drift at every code), so there are two ways to use it.

- With the target present, load_search high keeps the stored coarse code and runs MEDIUM and FINE from medium 31 and fine 32, as after COARSE. The result is right at the present temperature and done comes 9 periods sooner.
- Without a target, load_search low applies the whole stored code at the end of WAIT, drops cmp_en on the same edge and runs SETTLE. done rises with no comparator trial, and vref is off by the code's slope times the change of temperature.

| Pin | Direction | Description |
|---|---|---|
| code_out[14:0] | output | {coarse[2:0], medium[5:0], fine[5:0]} of the code on the matrix, valid while done is high. It follows the code in tracking. |
| code_in[14:0] | input | Stored code in the same format. Set while rst_n is low and held until done. |
| load | input | High takes code_in at the end of WAIT instead of the whole search. Set while rst_n is low and held until done. |
| load_search | input | With load high, high keeps the stored coarse code and searches medium and fine, and low applies the whole stored code. |

Counted in clock periods from the release of rst_n:

| Mode | Code applied | cmp_en falls | done rises |
|---|---|---|---|
| Search (load low) | 11 (first coarse trial) | 56 | 59 |
| Searched load | 11 (stored coarse, medium 31) | 47 | 50 |
| Direct load | 11 (whole stored code) | 11 | 14 |

code_out is the code registers themselves, so it needs no register of its own, and the straps are read by the registers that WAIT already clocks. The logic therefore has the same flip-flops as before (61 in a generic synthesis of the old and new RTL), and nothing new is clocked in DONE. range_error keeps its rule, judged at the end of SETTLE on the fine code. After a searched load it means that FINE ended at 0 or 63, so that the target lies outside the stored coarse window. After a direct load it means only that the stored fine code is 0 or 63, since no target is compared. Tracking runs after either load as after a search.

- The first medium trial of a searched load follows the step from the reset code (0/0/32, 0.454 V at tt) to the stored window, up to about 0.75 V at coarse 7, where a full search has come near the target in its coarse trials. At the model's 18.4 us matrix pole that trial is unsettled when cmp is sampled. In the middle of windows 0, 4, 5 and 6 the settling prediction ends one or two medium codes off the search around outputs that settle at once, by up to 6.4 mV at the sample, and fine makes up the difference. Those cases end 0.27 to 0.37 mV from the target, against 0.24 to 0.25 mV around outputs that settle at once (logic_bench at tt, model). Since FINE covers about 16 mV either way, a wrong first medium decision costs at most one medium step and is corrected.
- A direct load moves vref from the reset code's output to the stored code in SETTLE's 3 periods. Around the model's poles vref is still 7.57 mV from its final value when done rises after a load of 7/0/63, a step of 0.94 V (logic_bench at tt, model). On transistors the same load settles far sooner: vref stayed within 0.11 mV of its final 1.3895 V from done onward, and within 10 mV from 31 us after the load (a one-off calibration deck at tt with the straps driven, extracted matrix and comparator, not kept). The model's linear pole overstates a large step. The logic bench checks that vref stays within 10 mV of its final value from done after every direct load.

The logic bench covers both modes (logic_bench at tt, model, all pass):

| Cases | Count | Checks |
|---|---|---|
| Searched load of each coarse code, target in the middle of its window | 8 | code of the settling search with coarse fixed, coarse held from the end of WAIT, done at 50 periods |
| Searched load of coarse 0, 3 and 7, target 20 mV beyond either end of the window | 6 | ends on medium 0 and fine 63, or medium 63 and fine 0, with range_error |
| Direct load of eight codes that set every code_in bit both ways, and of the eight codes with every segment at an end | 16 | applied code equals code_in from the end of WAIT, cmp_en low from then on, done at 14 periods, range_error at a fine end, vref within 10 mV of its final value from done |
| Reset in WAIT, MEDIUM, FINE and DONE of a searched load, and in WAIT, SETTLE and DONE of a direct load, with a new stored code set during the reset | 7 | outputs of the state, reset values, then the second load's result |
| Tracking after a direct load six fine steps below the target's code, and after a searched load one window above the search's | 2 | each trial's step, final error within a fine step |

Every case, old and new, also checks that code_out equals the code on the matrix pins whenever done is high. A difference that lasts longer than 1 us counts, since both change on one clock edge through bridges of equal delay.

## Buffer

- The fast corner first gave 63.4 degrees of phase margin. At 70 C the second-stage gm falls and the second pole moves down, and with 500 kOhm the nulling zero sat too high to help. The resistor is now about 700 kOhm (l = 95 um), which gives 66.8 degrees at fast and 71 to 72 at tt (buffer_loop, schematic).
- The supply current was 299 nA against 260 nA budgeted, because the L = 3 um sink rose with the output voltage. The nMOS mirrors are now L = 6 um. The buffer draws about 278 nA on a 10.4 nA stand-in bias at 0.8 V (a block run at tt with follower instances, schematic, not kept), still a few percent over its budget.
- The IP drew 357 to 371 nA at tt, and the second stage's 220 nA was most of it. Its sink is now 16 fingers of the 10 nA reference (160 nA) and XM5 eight units of XM3, so XM5 runs at the mirror's current density. The nulling resistor grew from 95 to 160 um (about 1.2 MOhm) to follow the lower gm. The phase margin is 72.6 to 73.7 degrees at tt, 76.6 to 77.8 at slow and 70.3 to 71.0 at fast (buffer_loop, extracted buffer), the unity-gain frequency falls from 61 to 65 kHz to 56 to 61 kHz, and a 7 mV step settles within 0.2 mV in 6.2 us at tt, against 5.9 us before (a block deck, schematic, not kept). The IP draws 302.4 nA at tt and 0.80 V (calibration, extracted buffer and comparator). A 30 nA tail slowed the unity gain to 46 to 49 kHz and raised the supply kick, and was not taken.
- A supply step after done kicks vref by about 120 mV (line_transient at tt, 1.80 to 1.62 V and back in 1 us: 118.7 and 129.2 mV on the old buffer). vbp follows the supply within 12 mV and vmat moves by 47 mV, so most of the kick is in the buffer. The Miller capacitor holds n1 to the output while the supply steps, so XM5's source-gate voltage changes by the whole step, and its current collapses or surges until the first stage has recharged n1 (probed in a copy of the deck at tt, not kept). A capacitor from n1 to vdd did not reduce the kick and cost 6 degrees of phase margin at 0.2 pF, and was not taken. The lower second-stage current trims the kick to 106.6 and 119.3 mV, and vref is back within 1 mV after 43.3 and 37.2 us (line_transient at tt, extracted buffer and comparator). The recovery is set by vmat and the bias, since it did not move with the buffer's current.
- The drawn buffer first had XM3's and XM4's sources open, because the loop that ties sources to the rail stopped one contact short on single-finger devices (LVS). The MIM capacitor also broke its spacing to metal 3 of the array's top tracks and the vdd bus (1.2 um under KLayout, 1.34 um under Magic), so the two were moved apart.

## Comparator

- The off current was 0.55 nA. The lvt second-stage device leaked with 1.8 V across it and the minimum-length logic added as much again. A standard-threshold head switch now opens the second stage, and the logic is at L = 0.5 um, for 0.07 nA (comparator bench at tt, schematic).
- With a fixed second-stage sink the trip point sat 1.6 mV below the target, since the first stage has a gain of only about 100, so a step to 1 mV below never switched the output. The sink now copies a replica branch whose gate is on the mirror node, so the second stage trips when the first stage is balanced. The systematic offset is 0.01 mV.
- The comparator's leg in the bias first switched its current below a cascode on vbc. When cmp_en fell, the cascode's source and drain rose to vdd and its channel charge moved vbc, and through R_X vbp, up by 10.6 mV, which cut the matrix current by about a quarter for tens of microseconds. In one-off bias runs (not kept) a device on vbp whose source drops by 0.3 V moved vbp by 15 mV, while a drain step of 0.5 V moved it by only 0.5 mV. The leg now has no cascode and is gated at its own mirror gate. A minimum nMOS pass connects that gate to vbp, and a pMOS pulls it to vdd while cmp_en is low. The kick on vbp is now 0.2 mV at tt, slow and fast (same runs).
- When cmp_en rises again, the leg's gate charge is shared onto vbp. With the 100 nA leg this lifted vbp by 170 mV, close to the bias's zero-current state, although it recovered at every corner. The leg is now a single W=5 um, L=4 um device of about 30 nA (26 to 38 nA over the corners), which lifts vbp by 41 mV, and the comparator's tail mirror is 16 units of its reference to keep the tail near 480 nA at tt (comparator bench, schematic).
- That 41 mV kick returned at every wake-up, which a periodic recalibration cannot accept. The leg's gate now stays on vbp, and an nMOS switch opens it in its drain. XPK1's channel and drain overlap still pull vbp down when the switch closes, and the kick grows with XPK1's gate area. It was 0.27 mV for W=1.25 um, L=1 um (111 nA), 0.10 mV for W=0.42 um, L=1 um (94 nA) and 0.28 mV for W=0.42 um, L=3 um (33 nA), all with 1 us edges on cmp_en (bias_startup at tt, schematic). The short devices carry too much current, so XPK1 is W=0.42 um, L=3 um and a dummy pMOS XPKD with its source and drain on cmp_en returns the charge. XPKD inverts at the same gate drive as XPK1, so the two track over the corners. With L=1 um it overcompensated and left vbp 0.13 mV high after the edge, and with L=0.5 um 0.03 mV (same bench).
- The supply-side meter of the matrix copy also carries the gate current of the copy while vbp moves, and with 10 ns edges it read a 72 % peak. The excursion is now read at the load. Even there a spike of 2 to 3 % lasting about 10 ns remains at each edge, which carries almost no charge. The peak is therefore printed only, and the row is on the area of the excursion.
- The area limit follows from the matrix. A current excursion of area A moves vmat by about S·A/τ, where S is the change of vmat per unit of ln(I) and τ is the time constant at vmat. At the 1.05 V code S is under 0.7 V (about 0.65 V of resistor segments and one diode's n·Vt), and we take τ as 9.4 us, the shortest in the crossings table. A limit of 0.5 %·us then moves vref by at most 0.37 mV, under the 0.5 mV fine step. The transistor recalibration run named in the review remains the check on vref itself.

| Figure (bias_startup, schematic) | tt | slow | fast |
|---|---|---|---|
| Area after cmp_en rises (%·us) | 0.20 | 0.36 | 0.088 |
| Area after cmp_en falls (%·us) | 0.30 | 0.44 | 0.18 |
| Peak after cmp_en rises (%) | 2.62 | 2.59 | 1.89 |
| vbp kick after cmp_en rises (mV) | 0.29 | 0.22 | 0.29 |
| Comparator leg current (nA) | 33.1 | 33.3 | 33.6 |

- The comparator's own bench on the new leg gives delays of 0.83 and 1.03 us and an off current of 0.073 nA at tt, and buffer_loop gives 70.7 to 71.3 degrees at tt (schematic).
- The first recalibration run on the whole circuit showed that the bias was no longer the problem. vref dipped by 7.0 mV for about 3 us at every wake-up and rose by 3.6 mV when cmp_en fell (recalibration at tt, extracted matrix, other blocks schematic). The comparator's tail fell by 0.43 V and n1 by 0.6 V within 2 us of the wake-up, and the input pair's gates pulled about 35 fC out of the 5 pF load, far faster than the 70 kHz buffer could return it. A one-off deck of the core with a fixed code and cmp_en pulsed (not kept, same models) gave these figures.

| Comparator change (one-off wake deck, tt) | Dip at wake-up (mV) | Overshoot after it (mV) | Rise when cmp_en falls (mV) |
|---|---|---|---|
| As landed | 6.83 | 2.27 | 3.60 |
| 3 pF on the tail mirror's gate | 0.62 | 1.44 | 3.57 |
| 3 pF, the loads' pull-ups removed | 0.61 | 1.32 | 3.52 |
| 3 pF, the gate's pull-down removed | 0.65 | 1.42 | 0.62 |
| 6 pF on the tail mirror's gate | 0.35 | 0.69 | 3.51 |
| 6 pF, the gate's pull-down removed | 0.36 | 0.68 | 0.58 |
| 6 pF, the gate's pull-down at W=0.42 um, L=20 um | 0.35 | 0.69 | 2.73 |
| 6 pF as two kit MIM capacitors | 0.35 | 0.70 | 3.53 |

The capacitors were ideal except in the last line.

- The comparator now has 6 pF of MIM on its tail mirror's gate, so the tail comes on over tens of microseconds and the buffer supplies the charge as it is drawn. The delays stay at 0.82 and 1.03 us and the off current at 0.072 nA (comparator at tt, schematic). The kick when cmp_en falls is not mended. Without the hard pull-down the mirror gate decays through its own diode as C·n·Vt/t, which leaves tens of nanoamperes in the tail 50 us after cmp_en falls and breaks the off-current row, and no sink of about 100 nA exists in the comparator to empty 6 pF over 30 us. A second enable that removes the leg current before the gate is pulled down would need another pin from the logic.
- At a low common mode the tail sink leaves saturation and the comparator slows down before it stops. At slow it drew 28 nA at 0.3 V (531 nA at 0.8 V) with a delay of 11 us, and at 0.2 V it drew 0.4 nA and its output stayed high (comparator, slow, schematic). Targets in between could be decided wrongly (see Search logic). A pair of W/L 20 on a quarter of the tail current was tried first: at 0.25 V it still drew only 13 nA with a delay of 20 us, so the floor cannot be moved far with this input pair. A starved-tail detector now compares half the current of XM2 with one reference unit and pulls stage2 high when XM2 carries less than two units. That reading is correct whenever vref is well above the target, and it sends a starved search to fine code 0. At slow the output now stays high at 0.3 V and below, and at 0.35, 0.4 and 0.5 V the delays are 3.3, 1.5 and 1.0 us with offsets under 0.5 mV (comparator, slow, schematic).
- The comparator's power-down still moves vref by about 3.5 mV for a few microseconds, because the input pair's tail node rises when its current stops. It is gone long before SETTLE ends.
- Drawn, the comparator is about three times slower than its schematic: 2.70 and 3.30 us at tt for a rising and a falling 1 mV overdrive, against 0.82 and 0.98 us (comparator bench, extracted comparator, schematic bias). The wiring adds about 42 fF on n1 and 34 fF on stage2, as much again as the devices. Moving the n1, mirror and tail columns beside the pair took the delays from 2.85 and 3.48 us to these figures, which leave at least 2.7 times margin at every corner against 10 us.
- The first drawing broke metal-1 spacing at the substrate taps, since 0.30 um tracks met 0.32 um pads. Tracks are now 0.32 um wide. The middle units of the input pair lay about 16 um from a substrate tap (Magic's latch-up rule), and a tap now sits in the middle of each pair row, placed symmetrically so that it moves no centroid. Two nets crossing in one routing gap and two stubs of ibias 5 nm apart broke metal-2 spacing, so the script orders its tracks from the stub positions, joins close stubs of one net, and stops with an error on any collision.
- The kit's MIM generator clamps a side to 30 um unless wmax and lmax are raised, and it always draws a metal-4 strip along one edge of the bottom plate, which shorted the link between the two capacitors. The first capacitor is mirrored so that both strips face outwards.

## Bias

- The reference leg of the bias is an exact copy of the matrix source pair (now W=12.3 L=5.5 under W=8 L=1, see Mismatch of the matrix-current pair) at the full 40 nA. Two sinks below it add up to I_M: the PTAT sink through R_B and a CTAT follower into R_C. A first version put R_C across the PTAT diode, which only moved current inside the loop and added no CTAT share, because I·R_B stayed set by n·Vt·ln(K).
- Two W=8 L=4 devices in series carried 1/1.66 of one device, not 1/2, because the upper one sees reverse body bias. Exact ratios are therefore used only for the matrix copy, and inexact ones only where the error is harmless (leg B inside ln(K), ibuf and icmp).
- With regular-threshold diodes in the PTAT pair the NMOS cascodes had only 0.16 V at 1.62 V. The pair is now nfet_01v8_lvt, which leaves 0.29 V at tt and 0.17 V at the slow corner.
- A static pull-up on the start-up sense node fell in another model bin, kept the start-up device on in operation and cost 3 %/V of line sensitivity. The start-up is now a 200 fF MIM capacitor that lifts the sense node with the supply ramp and is released by the loop's own current. It leaks 0.03 pA at tt and 0.8 pA at the fast corner (bias_startup, schematic).
- The PTAT pair is wide so that it stays deep in weak inversion (see the temperature slope). XN2 now has 2,304 um² of gate, and the start-up must charge it, so the bias starts in 74 us at tt, 86 us at slow and 61 us at fast (bias_startup, schematic), against 22 to 27 us before. The row allows 250 us, and WAIT lasts 275 us. The bias core draws 45 nA at tt, with 5.3 nA in leg B.
- The capacitive start-up acts on the supply ramp alone, so a loop held at zero current with the supply already up was never restarted. A static pull-up on the 200 fF sense node cannot fix this, because it would need about 0.8 nA at slow to start within 250 us and would then draw several nA at fast. The static path therefore has nodes of its own. With no loop current, XRL's leakage holds running low, so XRP lifts restart (a few fF) within nanoseconds and XRS pulls vbp down. The first loop current through XRH lifts running to vdd and turns XRP off, and restart stays high until leg B turns XRN on. In operation restart sits at ground and running at vdd, so only leakage flows. The capacitive start-up is kept for fast ramps.
- In the first version running rose with the supply ramp through the well junction of XRH's drain, to 0.19 V at 30 us and 0.38 V at 40 us of the 100 us ramp, which held XRP off during the ramp (a one-off bias_startup run at tt, schematic, not kept). A 35 fF MIM capacitor on running now keeps it under 0.05 V until the loop runs.
- The restart bench holds the supply at its value from t = 0 and starts every bias node at its zero-current level with .ic and uic. The old bias stayed dead in this bench, with 0.13 pA of matrix current at 1 ms (bias_restart at tt, schematic, run once with the old netlist). The new bias restarts as follows (bias_restart, schematic):

| Corner | restart_us at the corner's supply | at 1.62 V | at 1.98 V |
|---|---|---|---|
| tt | 84.7 | 86.1 | 84.2 |
| slow | 95.1 | 95.1 | 91.8 |
| fast | 75.9 | 76.7 | 75.9 |

- The restart time is set by the slow decay of the loop's overshoot on ngate, not by the restart path, which pulls vbp down within a microsecond. With the new path the start-up from a supply ramp is unchanged (72.75 us at tt, 84.25 us at slow and 59.93 us at fast), and the start-up draws 9e-5 nA at tt, 6e-6 nA at slow and 0.0026 nA at fast in operation. The matrix current's line sensitivity is 0.090, 0.094 and 0.104 %/V (bias_startup, schematic). At tt, statics still gives 21.2 ppm/C of drift and 1.89 mV/V of line regulation (statics, tt, extracted matrix). Ramps much slower than 100 us have not been simulated.

- Drawn, the bias has a port of its own, vss_start, for the sources of XST, XRS, XRL and XRN, which the core ties to vss. bias_startup reads the start-up's draw through a meter on it, since device currents cannot be read by name on an extraction, and no longer prints I_P and leg B. statics prints the bias currents and their exponents only where the bias is simulated from its schematic.
- In the first drawing cmp_en and pdrain_k ran in the wiring channel beside the bias nodes. 24 fF from cmp_en onto restart moved vbp by 106 mV at a wake-up, and the matrix current's excursion reached 1,640 %·us (bias_startup at tt, extracted bias). Keeping cmp_en short and away from restart left 0.42 mV and 3.5 %·us, and the rest was pdrain_k coupling into ncasc, which lifted vbc by 4 mV. XPKD, XPK1 and XPK2 now sit together at the left end, with no channel column for their nets, and the wake-up moves vbp by 0.15 mV with an area of 0.19 %·us.
- The first script broke 22 of Magic's rules: a diode tie that missed its gate strip, close via pads on the ngate spine and an nsource column, and pMOS diffusion more than 15 um from an n-tap. Every working device now has a gate strip, the straps moved, and a second n-tap strip runs along the top of the n-well.
- Magic's own extraction after `gds write` read the xhigh_po bodies as plain wires, even from the flattened GDS read back. signoff's extraction reads them as resistors, so LVS is taken from `signoff extract` and `signoff run`.
- Drawn, XRX and XRB are series segments of 45 and 47 um. statics then saw an operating point diverge through their voltage-dependent bodies ("1.57e+281 out of range" in the resistor model) while trimming 1.05 V at tt. A solve that fails is now retried with gmin and source stepping, as a false point is.

## Temperature slope at the 0.80 V code

The 0.80 V code is one diode (the cornerstone with g parallel diodes) under the fine string and three resistor segments, all on the matrix current I_M, which rises as T^α. The segment and fine drops are ratios to R_B, so they rise by α·V_R/T. The bank falls by (V_GS − V_G0)/T at a fixed current and rises by α·n·k/q with the current. At 27 C the slope is therefore near

S = [V_out − V_G0 − (1 − α)·V_R]/T + α·n·k/q

with V_G0 the bank's extrapolated voltage at a fixed current and V_R the resistor part (about 0.41 V). One unit of α moves S by about V_R/T + n·k/q, that is 1.5 mV/K.

- The cornerstone under three segments, fed with a PTAT 40 nA, extrapolates to V_G0 = 0.745 V at tt, 0.762 V at ss and 0.728 V at ff (tangent at 27 C, schematic). That block run was made once while sizing the matrix and its deck is not kept in the project. The resistor corner scales the stack voltage but leaves V_G0 where it is, because a PTAT drop extrapolates to zero.
- First attempt. The matrix at the 0.80 V code, fed by an ideal current that rises by α per kelvin, needs α of about 0.28 %/K for a slope of −40 uV/K (a one-off schematic run at tt, not kept). The first bias, with a CTAT share of 15 %, gave α = 0.16 %/K, and statics read 742 ppm/C at tt.
- Second attempt. The bias's own PTAT current rises by only 0.27 %/K (α = 0.80), and a CTAT share lowers it further because the density ratio of the PTAT pair moves with that share. The CTAT leg was taken out and R_B shortened to 180 um. statics read 343 ppm/C at slow, 158 at tt and 30 at fast, and statics_kit_tc 230, 62 and 61.

### Breakdown of the second attempt

statics and statics_kit_tc print the least-squares slope of each part of the stack over 0 to 70 C, the bias current at each temperature and its exponent. On the second attempt (statics, schematic):

| | slow | tt | fast |
|---|---|---|---|
| Trimmed code (coarse, medium, fine) | 3, 17, 40 | 3, 10, 42 | 3, 4, 34 |
| Bank (uV/K) | −1352 | −1223 | −1101 |
| Fine string (uV/K) | +54 | +56 | +45 |
| Segments (uV/K) | +1027 | +1039 | +1029 |
| Buffer offset (uV/K) | +2 | +3 | +9 |
| vref (uV/K) | −270 | −125 | −18 |
| Current exponent α | 0.785 | 0.800 | 0.816 |
| I_M at 27 C (nA) | 35.8 | 40.0 | 45.8 |

The search picks coarse code 3 at every corner, so the stack always holds one diode and only g changes. The whole spread sits in the bank. The matrix alone on an ideal 40 nA reference (a one-off run of nisref_matrix with a copy of the bias's reference leg at 0, 27 and 70 C for g from 0 to 30, schematic, not kept) gives a fixed-current V_G0 of 0.804 V at ss, 0.787 V at tt and 0.768 V at ff, the same within 2 mV for every g. Each parallel diode adds a PTAT step of about −17 uV/K and nothing more, so neither the narrow parallel diodes nor the medium code the trim picks is at fault.

Between slow and fast, the −250 uV/K splits as follows (tangents at 27 C from the formula above, with the measured figures):

| Term | slow − fast (uV/K) |
|---|---|
| Diode V_G0 at a fixed current, 36 mV apart | −120 |
| Current exponent, 0.785 against 0.816 | −46 |
| Current level set by the resistor corner, 35.8 against 45.8 nA | −29 |
| Trim temperature, since the code trimmed at 0 C sits 8 mV lower at 27 C than the one trimmed at 70 C | −26 |
| Buffer offset and fine string | +2 |
| Curvature over the fitted span (remainder) | about −30 |

One-off runs of nisref_bias with the loads of bias_startup at 0, 27 and 70 C (schematic, not kept) split the exponent as α = 1 + d ln(ln K)/d ln T + d ln(n_eff)/d ln T, where V_RB = n_eff·Vt·ln K. The density ratio K falls as T^−0.14 at every corner, since leg B's series pair of L = 16 um devices does not track the L = 4 um mirror, and costs 0.077 of α everywhere. n_eff falls as T^−0.140 at ss, −0.125 at tt and −0.110 at ff, and this part carries the corner spread. XN1 ran at 5 nA in W/L = 1.5/4, only about three times n·Vt below its threshold, so the pair leaned towards moderate inversion, most at ss where the mobility is lowest.

- XN2's body tied to its source raised α by 0.026 at every corner but left the spread of 0.03.
- XN1 and XN2 four times wider gave α = 0.847, 0.848 and 0.848 at ss, tt and ff, with no spread.
- With XN2 twice that again (K near 13, ln K larger, so K's own drift costs less), α = 0.871, 0.870 and 0.868.

### Third attempt

The PTAT pair is now XN1 of four fingers against XN2 of 384 (96 times XN1, K near 13), and R_B is 235 um for 39.85 nA at 27 C and tt. α is 0.878, 0.877 and 0.875 at slow, tt and fast (statics, schematic), which takes out the 46 uV/K of exponent spread. The slope moves by +168 uV/K at slow, +120 at tt and +72 at fast, since the exponent rose most where it was lowest.

| Corner | drift (statics) | Slope | drift_kit_tc (statics_kit_tc) | Slope |
|---|---|---|---|---|
| slow, 1.62 V, trimmed at 0 C | 123 ppm/C | −102 uV/K | 43 ppm/C | −25 uV/K |
| tt, 1.8 V, trimmed at 27 C | 20 ppm/C | −5 uV/K | 81 ppm/C | +62 uV/K |
| fast, 1.98 V, trimmed at 70 C | 72 ppm/C | +54 uV/K | 142 ppm/C | +110 uV/K |

Both rows hold at every corner on the schematic. The coefficient adds +77, +67 and +56 uV/K. The spread left between slow and fast, about 156 uV/K, is the diode's V_G0 and the current level of the resistor corner, which no exponent common to the corners can take out. The tightest cases are fast with the coefficient (29 % margin) and slow on sign-off's models (39 %).

- statics_kit_tc at slow first stopped on its own current check at 55 C, with 370 nA at the operating point against 304 nA after the ramp. The ramp's operating point at t = 0, with the supply at zero, left the stack's nodes floating (bank at 6.9 V, fine6 at −0.65 V), and the transient kept that state. The ramp now starts from all nodes at zero (uic). The sign-off figures did not change.

### Mismatch of the matrix-current pair

The matrix current is copied from XPA1 in the bias by Xmirror in the matrix, two devices in different cells about 387 um apart. In weak inversion a threshold offset ΔV between them changes the exponent of the matrix current by about ΔV/(n·Vt). At W=8 L=4 um (32 um² each) the pair's sigma is about 1.5 mV, some 79 ppm/C per sigma at the 0.80 V code. The drift_mismatch row judges statics with five mismatch samples at every corner. On the old pair statics read 133.6 ppm/C at slow and 163.3, 173.8, 219.0, 97.3 and 106.2 ppm/C in the five samples (statics, slow, extracted matrix, with the bench repaired as described under Benches).

We grew both devices rather than moving the matrix's source pair into the bias. Moving it would change the matrix's ports and put the wire between the blocks on vmat, whose time constant was 18.6 us against the 20 us of matrix_settling (matrix_step, tt, extracted).

- Growing at W/L = 2 does not keep the loop as it was. At W=16 L=8 um the loop current rose by 7.5 % at tt (42.86 nA at 27 C), because the longer channel shifts the threshold against the other devices on vbp. The current's exponent also rose, from 0.877 to 0.918 at tt, because a longer XPA1 tracks leg B's L = 16 um devices better. The exponent of I_P over leg B fell from 0.146 to 0.048 at slow. The slope at the 0.80 V code rose by 31 to 56 uV/K, which lowered the drift at slow and raised it at tt and fast (table below), and statics_kit_tc at fast read 181.5 ppm/C.
- A wider XPA1 brings the current back but not the exponent. At W=19.5 L=8 um the current was 39.86 nA at tt (bias_startup, tt, schematic) and statics_kit_tc at fast read 195.5 ppm/C, 2 % under its limit.
- The exponent follows the mirror's length alone. One-off bias runs at tt (not kept) gave 0.880 at L=4, 0.892 at L=5, 0.898 at L=5.5, 0.902 at L=6 and 0.915 at L=8 um, each at the width that keeps 39.9 nA. Leg B cannot follow at W/L = 0.5, since a shorter leg B falls into the narrow-width bins, which moved the exponent to 0.76 to 0.79 and the current by 12 to 31 % (one-off runs at slow, not kept). Leg B is therefore unchanged.
- The pair is now W=12.3 L=5.5 um (68 um² each, 0.69 of the old sigma), the length that balances the slow corner with mismatch against statics_kit_tc at fast. W/L is 2.24 because that width keeps 39.83 nA at tt (bias_startup, tt, schematic).

| Run (statics, extracted matrix) | slow | tt | fast | statics_kit_tc, fast |
|---|---|---|---|---|
| W=8 L=4, nominal | 133.6 | 21.2 | 72 | 142 |
| W=16 L=8, nominal | 63.8 | 47.9 | 109.4 | 181.5 |
| W=16 L=8, five samples | 54.1 to 114.2 | | | |
| W=19.5 L=8, nominal | 60.8 | | | 195.5 |
| W=19.5 L=8, five samples | 52.7 to 107.1 | | | |
| W=12.3 L=5.5, nominal | 97.7 | 23.5 | 91.6 | 167.7 |
| W=12.3 L=5.5, five samples | 80.5 to 157.7 | 14.7 to 40.4 | 39.5 to 112.7 | |

Figures are in ppm/C. The W=8 L=4 figures at tt, at fast and for statics_kit_tc are those given above, the last two on the schematic matrix. The drift_mismatch row now holds at every corner, with 21 % margin in the worst sample at slow. statics_kit_tc at fast keeps 16 % (29 % before), and it remains the tightest figure.

- The growth costs settling at vmat. matrix_settling reads 19.12 us at tt and 18.84 us at slow against 18.59 us at tt for the old pair (matrix_step, extracted). In that bench the stand-in diode on vbp now carries twice the gate area at 40 nA, and a step at vmat reaches vbp through Xmirror. With vbp held by a voltage source the bench gave 18.33 us at W=19.5 L=8 (a one-off run, not kept), against 19.55 us with the diode.
- The bias is otherwise unchanged at tt: start-up 73.75 us, restart 85.7, 86.8 and 85.0 us at 1.8, 1.62 and 1.98 V, wake-up area 0.21 %·us, line sensitivity 0.096 %/V, buffer share 10.08 nA and comparator leg 33.1 nA (bias_startup and bias_restart, tt, schematic). buffer_loop gives 70.6 to 71.3 degrees, and the comparator 0.83 and 1.04 us of delay with 0.073 nA off (tt, schematic).

## Matrix

- A long, narrow cornerstone sits at 0.53 to 0.62 V at 40 nA in this kit, not at 0.45 V, and the top of coarse code 0 must stay under 0.50 V. The cornerstone is nfet_01v8 W=5 L=0.5 um at 0.437 V.
- In nfet_01v8 the bank would need about 22,000 um of width (about 40 pF and a time constant near 36 us), because the device carries only about 2 pA per um at 0.12 V, and a shorter channel carries no more. Parallel diodes 31 to 63 and both coarse diodes are therefore nfet_01v8_lvt, which carries about eight times the current per width. Diodes 1 to 30 and the cornerstone stay nfet_01v8, so the 0.80 V code uses nfet_01v8 diodes alone. The time constant at vmat after a medium step from coarse 7 and g = 63 is 14.1 us at tt (matrix_step, schematic).
- The kit's p-well to deep n-well diode has a series resistance under 1 pOhm, and its internal node lost tens of nanoamperes, so the stack settled at −0.6 V. Each isolated p-well is loaded with a 560 fF capacitor instead (its junction capacitance at 1.4 V of reverse bias), and its femtoampere leakage is left out.
- `.op` and the initial point of a transient found false solutions of the stack, and a transient over all codes did not finish in 20 minutes. matrix_dc is one dc sweep that ramps the supply and the bias first and then steps the codes, so every point starts from the one before. When several fine bits switched at once, a point sometimes landed with the bank near 18 V, so fine codes are visited in Gray order and sorted back.
- With the first parallel diode at W=0.86 um, next to an outlier bin, the first step was 7.1 mV at ff and 70 C. At W=0.62 um it is 4.3 mV at tt and 6.1 mV at ff.
- A current model of the lvt diodes taken from one 1 um device was up to 20 % low near 0.28 V and gave steps up to 6.3 mV around diode 33. Each diode was rescaled by its measured step, and the medium steps at tt are 4.3 to 5.6 mV (matrix_dc, schematic).
- With the second bias the slope at the 0.80 V code spread over the corners (343 ppm/C at slow, 158 at tt and 30 at fast, statics). The third attempt in the bias brought the slow corner within the drift row (see Temperature slope at the 0.80 V code).
- For the drawn bank every lvt diode is a whole, even number of 2 um units (see Layout), and the coarse diodes use 10 um fingers. The medium steps at tt are 3.9 to 6.6 mV (matrix_dc, schematic), the largest at diode 35, which grew by 22 %.
- The step into the first lvt diode grew at low temperature: 8.86 mV at fast and 0 C across diodes 30 and 31, against 7.21 mV at 27 C (model bench, extracted matrix). An lvt unit gains about 40 % on an nfet_01v8 diode from 27 to 0 C at ff, and the first lvt diode was already a large step, since two units are the smallest pair the common-centroid array places. Diodes 31 to 33 are now nfet_01v8 (49.5, 58.38 and 68.75 um, the progression continued), the lvt diodes start at 34 with two units, and the array keeps its 1508 units, shifted to the larger diodes. The largest step at fast is now 7.06 mV at 0 C (diode 37, where the units go from two to four) and 6.72 mV at 70 C, the boundary step is 5.86 mV at 0 C, and the span and the 0.80 V code (3/7/38, 91.4 ppm/C) are unchanged (model bench at fast, extracted matrix).

## Model

model/nisref_matrix_buffer.va is written by model/nisref_matrix_buffer_va.py (`make decks`). It holds 64 bank, 8 coarse and 64 fine entries, a compliance point and a 161-point buffer transfer, each with a quadratic in temperature through its values at 0, 27 and 70 C. benches/model.py makes those points on the extracted matrix at the corner, compiles the model with OpenVAF and runs it over all 32,768 codes at 0, 27 and 70 C. With the settling run and the drift codes below it takes 336 s of CPU time at tt, 406 s at slow and 507 s at fast.

### Settling, supply current and line

The model also settles, draws the IP's supply current and follows the supply. Its parameters come from one more transient of bias, matrix, buffer and comparator at the corner's temperature (the settling run), which visits the trimmed 0.50, 0.80 and 1.05 V codes in rising medium order and ends on the matrix's slowest medium step.

| Behaviour | In the model | Taken from |
|---|---|---|
| Matrix settling | pole at vmat, `tau` (an instance parameter, so a testbench can override it) | vmat after the step from coarse 7, g = 63 to 62, the matrix_settling case |
| Buffer settling | pole at vref, `tau_buffer` | vref less vmat time constant after the medium step into the 0.80 V code |
| Supply current | `idd_off`, plus `idd_comparator` while cmp_en is high, plus `idd_line` per volt | mean supply current at the 0.80 V code, the comparator on with vref 20 mV above and then below its target |
| Line | a slope below and one above the corner's supply at each of three output levels, interpolated in the output and held beyond | a supply step to each end of the range at the 0.50, 0.80 and 1.05 V codes, measured against the mean of the output before and after |

The model's supply current is that of the whole analog IP (bias, matrix, buffer and comparator), since the model stands for it in a top-level simulation. It does not follow temperature or the code. The comparator's current depends on its decision, and the model carries the mean of both.

The bench repeats the settling run on the compiled model and prints each figure against the transistors at the same corner:

| Row | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| model_supply_off | idd_off_error_pct, worst over the 0.50, 0.80 and 1.05 V codes | ±5 % | 2.21 | 2.50 | 1.90 |
| model_supply_on | idd_on_error_pct, against the mean of both decisions | ±5 % | 0.00 | 0.00 | 0.00 |
| model_settling | tau_error_pct, vref after the slowest step | ±20 % | 2.58 | 2.37 | 1.19 |
| model_line | line_error_mv_per_v, worst over every supply step | ±1 mV/V | −0.20 | −0.29 | −0.96 |

The limits are ours. 5 % on the currents is 18 nA at tt, about half the margin between the typical current and the specification's 400 nA. 20 % on the time constant keeps a model at the 20 us of matrix_settling under 24 us, where the predicted settling misses at tt are still few (see Logic bench). 1 mV/V is a twelfth of the specification's line limit and a fifth of the largest transistor slope.

Transistor figures of the settling run (model bench, extracted matrix):

| Figure | tt | slow | fast |
|---|---|---|---|
| vmat time constant, slowest step (us) | 18.4 | 21.4 | 11.2 |
| vref time constant, slowest step (us) | 20.8 | 24.3 | 13.4 |
| vref time constant, step into the 0.80 V code (us) | 10.7 | 12.9 | 9.1 |
| Supply current, comparator off (nA) | 365.6 | 311.6 | 459.3 |
| Supply current, comparator on, vref above and below its target (nA) | 1165, 1052 | 972, 894 | 1480, 1320 |
| Line at 0.80 V, to 1.62 and 1.98 V (mV/V) | −3.72, +0.09 | —, −5.67 | +0.26, — |

- The first model took one line slope, at the 0.80 V code, from a step to 1.62 V at tt. It read −3.72 mV/V there, but +1.00 mV/V at the slowest step's code (about 1.06 V), so the model missed by 4.7 mV/V. The slope changes sign with the code, and at tt it is steep below 1.8 V and flat above (+0.09 mV/V), which is how statics reads only 1.9 mV/V over the whole range. The model now holds slopes on both sides at three output levels (model bench at tt, extracted matrix). At fast the interpolation still misses the slowest step's code (about 1.0 V, coarse 7) by 0.96 mV/V, close to its limit, because the slope follows the coarse code more than the output voltage there.
- The model has one matrix pole for every code, the slowest step's, so it settles about twice as slowly as the transistors at the 0.80 V code (21.3 against 10.7 us at tt). This is deliberate, since the logic bench must see the worst case. The table run shows the dependence on the medium code at coarse 3 (without the buffer): 7.2 us up to g = 30, falling to 2.2 us near g = 62 at tt.
- The settling run at slow first failed its rail check. After the step to 1.98 V the powered-down comparator's starve node, which nothing drives, stood at 2.026 V. Such a node follows a supply step and keeps it, so the settling run allows the step size on top of the 10 mV margin at its samples (model bench at slow).
- At slow the vmat time constant of the slowest step is 21.4 us with the bias's own current, against the 20 us of the matrix_settling row, which matrix_step judges on a fixed 40 nA. The bias gives less at slow and 0 C.

### Drift at every code

The agreement run also holds the centre code of every coarse window (medium 32, fine 32), so the bench prints the box drift over 0, 27, 45 and 70 C at eight window centres and at the three trimmed codes, and writes them to model_drift.csv for the datasheet. All figures are on transistors (model bench, extracted matrix).

| Code | tt: vref at 27 C (V), drift (ppm/C) | slow | fast |
|---|---|---|---|
| coarse 0 | 0.293, 5190 | 0.308, 5028 | 0.280, 5316 |
| coarse 1 | 0.424, 2579 | 0.439, 2539 | 0.409, 2583 |
| coarse 2 | 0.554, 1256 | 0.570, 1252 | 0.538, 1237 |
| coarse 3 | 0.684, 452 | 0.701, 463 | 0.667, 426 |
| coarse 4 | 0.814, 89 | 0.833, 49 | 0.796, 115 |
| coarse 5 | 0.944, 478 | 0.963, 462 | 0.925, 502 |
| coarse 6 | 1.079, 1068 | 1.118, 1060 | 1.042, 1049 |
| coarse 7 | 1.214, 2296 | 1.272, 2238 | 1.159, 2314 |
| 0.50 V trimmed | 0.500, 1844 | 0.471, 2294 | 0.531, 1391 |
| 0.80 V trimmed | 0.800, 21 | 0.796, 132 | 0.797, 66 |
| 1.05 V trimmed | 1.050, 679 | 1.068, 670 | 1.020, 654 |

Drift is lowest in window 4, next to the 0.80 V code, and reaches 2200 to 5300 ppm/C in the outer windows at every corner.

- A dc sweep of the whole stack on the extracted matrix fell back to gmin stepping at most codes above coarse 5 and cost seconds a point. Every table point is therefore the settled end of one code in a transient that starts with the supply ramp, so the bias starts as at power-up and no operating point is solved. Each entry must settle within 50 uV, every node must stay within 10 mV of the rails and the bias current within 20 % of its start, or the bench fails.
- With 1 us edges on the code lines the fast corner at 0 C twice jumped to a false state (the buffer's zero node near 900 V). The table run switches its lines in 10 ns and splits large code moves into small steps, and this has not recurred.
- In CI the planted fault that widens parallel diode 5 voided the model bench at tt instead of failing its row: in the table run the buffer's zero node blew up to 37 MV, and on a second try the same happened in the agreement run. The table run now leaves the buffer out (its bias diode stays as the load of ibuf), which changed no table entry at any corner, and both runs solve without KLU. The patched matrix then gives a largest step of 11.7 mV at tt, and the clean design the same figures as before, at about twice the CPU time (model bench, extracted matrix).
- Below its floor the buffer takes milliseconds to follow its input, so its transfer is taken from a dc sweep of the bias and buffer, steered into the running state with .nodeset.
- The coarse ladder's drop is not exactly additive at slow. Near 0.85 V neither half of the bypass gates over segments 4 and 5 conducts well, so in window 3 at 0 C the ladder drops 5.9 mV more at medium 0 than at medium 63. Taken at medium 63 the agreement at slow was 2.2 mV; the coarse entries are now taken at medium 16, where it is 0.53 mV. Near the top of window 3 at slow the model can still be about 4 mV off. A coarse table indexed by the medium code as well would remove this.
- The model's output has no derivative with respect to the code pins, and at the default reltol a dc point kept the previous code's output. The model sweeps run at reltol 1e-7.
- Off branches let their legs float up slowly, so bank entries read up to about 14 uV under their operating point. This was not compared with operating points at every code.
- At the fast corner and 0 C the step across diodes 30 and 31 was 8.86 mV in the model, above the 8 mV of the step rows, and no row judged the fast corner at 0 C. The lvt diodes now start at 34 (see Matrix), and step_max_0c and step_max_70c judge every corner at both ends of the range.

## Logic bench, reset test and flow

- logic_reset runs the RTL in Icarus from an all-unknown start, with the recalibration and stored-code pins unknown until the first reset, then with rst_n asserted in every state including TRACK and TRACK_SETTLE (tracking on the shortest interval) with cmp both ways, at both clock phases and at random times. It then asserts rst_n in every state of a searched and of a direct load, each after a random stored code set during a reset, and finally runs three tracking trials. It counts unknown outputs, code_out included.
- logic_flow runs the stock OpenROAD flow on sky130_fd_sc_hd in about 3 minutes on two threads. The kit has Liberty at ss 100 C 1.60 V and ff −40 C 1.95 V, the nearest to the corners, and the typical corner comes first because OpenSTA takes the flip-flops' leakage from the first corner of a session (about 9 nW a flip-flop at typical when slow came first). Most of the power in DONE is the clock tree on the ungated branch, which is built from small clock buffers for that reason. Hold repair added 87 buffers, most of them on cmp, while cmp fed the search registers directly and the constraints let it change at the clock edge. With cmp taken into one flop on the falling edge it adds one.
- With the divider and the stored-code pins the flow gives the figures below (logic_flow). The power with tracking is averaged over a 1 s interval, as 2^15 periods in DONE with the divider running and 9 periods with the search clock running. Before the stored-code pins it gave 15.96, 22.46 and 106.7 nW with 2.42 nW of leakage.

| Figure | Value |
|---|---|
| Route violations | 0 |
| Setup slack, slow and fast | 5258.47 and 5258.78 ns |
| Hold slack, slow and fast | 0.412 and 0.178 ns |
| Power in DONE, recal_en low (logic_power_nw) | 14.80 nW |
| Power with tracking at the 1 s interval (logic_recal_power_nw) | 20.83 nW |
| Power with the search clock running (logic_search_power_nw) | 104.5 nW |
| Leakage | 2.65 nW |
| Standard cells, synthesised and after placement with port buffers and tap cells | 4,736 and 6,146 um² |

- The straps are constrained as false paths, as recal_sel is, since they are read once at the end of WAIT and held. The flow buffers every port, so the 32 new pins add 32 port buffers.

- OpenSTA never returned (the flow ran out of its 20 minutes in floorplan) with the divider's first clock sourced at its gate's output. It is sourced at the clk port.
- Clock tree synthesis then ran out of the 20 minutes while balancing latency across the sixteen generated clocks, after it had built a tree on every stage output. The stage nets are now skipped by a hook before clock tree synthesis.
- With the second gate beside the search's, latency balancing put eight clkbuf_4 delay buffers on the ungated branch, and DONE drew 36.4 nW. The tree is now built without insertion delay, and hold repair mends the static reset and tap paths. DONE draws 16.0 nW, below the 22.2 nW of the single-gate design, whose tree we did not take apart.
- Constrained at their true rates (up to 2^16 periods), the divider's clocks put edges up to 2 s out, where OpenSTA's single-precision times resolve tens of nanoseconds, and hold read −14.9 ns at slow and fast on a path with nanoseconds of margin. Every stage is now constrained at half the clk rate. Every edge follows a rising edge of clk in both models, so the checks pair the same edges.
- Defined on the stage outputs, the generated clocks took their source latency from one corner (3.4 ns) into the slow scene, against 11.5 ns of capture latency, and the divider's own toggles read down to −8.7 ns of hold at slow. The clocks are now defined on the clock pins of the next stages, so that every stage output is data timed through its clock-to-output delay.
- logic_bench builds the model at tt, takes every expected code and flag from its sweep and reachable range, and runs 141 short transients of the co-simulated logic, the model into 5 pF and a comparator of its own: 16 off-grid targets across the range, 32 targets 2 mV inside and outside every coarse window's ends, 6 outside the range, 57 contract targets from 0.05 to 1.45 V, 6 resets, one in each state, and 24 settling cases, followed by nine tracking cases of up to 98 ms (see Periodic recalibration). With the stored code it runs 37 more short cases and two more tracking cases, 189 in all (see Stored code), in about 15 minutes with the model's own runs.
- The model now settles with the corner's poles (18.4 and 2.7 us at tt), and the expected codes taken from a sweep no longer held: a target 2 mV above a window's top, for example, ends one coarse window lower with the same output, because the previous coarse trial has not settled when the comparator is sampled. Each expected code now comes from a search in Python around the model's two poles, with the trial of 3 periods, the sample 2.5 periods into it and the bench comparator's 1.2 us. A case whose sampled trials come within 20 uV of its target is judged on its contract alone. Around the model this prediction and the co-simulated logic agreed on every case at tt.
- The settling cases are six targets halfway between fine outputs, each at a matrix pole of 10, 20, 25 and 30 us (the buffer pole stays the corner's). Four are those that the predicted search misses by most at 30 us, one in each of four coarse windows, and two lie at 30 and 70 % of the range. A settling case misses when it ends at least half a fine step further from its target than a search around outputs that settle at once. Misses up to the matrix_settling limit of 20 us count as failures, and those above it are printed as settling_misses_beyond_limit.

Settling at tt (logic_bench, model):

| Matrix pole | Predicted misses of 2487 halfway targets | Worst predicted loss (mV) | Settling cases missed |
|---|---|---|---|
| 10 us | 0 | 0 | 0 of 6 |
| 18.4 us (corner) | 3 | 0.34 | |
| 20 us | 3 | 0.34 | 0 of 6 |
| 25 us | 70 | 0.60 | 0 of 6 |
| 30 us | 287 | 6.01 | 4 of 6 |

At 30 us the four hardest targets (0.313, 0.606, 0.833 and 1.097 V) end 2.3 to 6.0 mV from the settled result, on fine code 63 with range_error raised although they lie inside the range: an unsettled coarse or medium trial sends the search into a window that fine cannot correct. The sample timing has not been changed. Predicted over the same targets at 30 us, taking cmp on the last rising edge of a trial (91.5 us) leaves 70 misses of at most 0.60 mV, and trials of four periods leave 6 of at most 0.42 mV, but four-period trials add 15 periods (458 us) to a start-up of 1.81 ms against the 2 ms row, and four-period coarse and fine trials alone (+275 us) still leave 21 misses of up to 3.3 mV.

## Layout

layout/nisref_matrix.tcl draws nisref_matrix in one Magic batch run from the kit's device generators, with straight wires and no router (`make layout`, about 15 s). The cell was 387 by 204 um, and with diodes 31 to 33 in the nfet_01v8 row it is 89,841 um² (signoff run of the matrix configuration in `bash .ci/run` on commit 9e538d5). From left to right it holds the lvt bank array with the nfet_01v8 row below it, three columns of 21 bit cells (leg switch and inverter pair), and the stack: 13 driver cells for the coarse and fine bits, a column of vertical net lines, the fine and segment resistors, the two coarse diodes in their deep n-wells and the current source. vss runs in metal 3 along the bottom and vdd along the top. `make layout-png` draws doc/nisref_matrix_layout.png.

- Diodes 34 to 63 (31 to 63 before the boundary moved, see Matrix) are 1508 nfet_01v8_lvt units of 2 by 0.5 um in 58 rows of 26 columns. The units come in pairs placed point-symmetrically about the array's centre, so the centroid of every diode lies at the centre in both directions. Pairs are dealt column by column from the centre outwards, the first lvt diode first, so a column carries few diodes. Each diode in a column has its own vertical metal-2 track there, which meets the diode's leg line in metal 3.
- A ring of dummy units surrounds the array. Each dummy has every terminal on vss and shares no diffusion with a bank unit, so it draws nothing from the bank. The cornerstone and diodes 1 to 33 sit in one nfet_01v8 row below the array, with a dummy at each end, and the lvt units fill rows of their own.
- Point symmetry needs whole pairs, so every lvt diode is now an even number of units. Each was rounded so that the running total of the bank stays nearest the landed one. Diodes 31 to 40 moved by up to 29 % (diode 34 from 5.6 to 4 um), the others by under 10 %.
- The finger widths of diodes 1 to 30 are on the 10 nm grid (changes under 0.5 %). The generator rounds a width such as 1.334 um to 1.33 um, and the drain ties first stopped 4 nm short of the contact, which LVS showed as open diodes.
- Both coarse diodes are four generator instances of 39 fingers of 10 um. With 2 um fingers the extracted matrix held 3,748 devices, and matrix_dc on it had not finished after 30 minutes at tt (4.5 s a sweep point, most of it in the sparse matrix reordering). With 10 um fingers it holds 2,500, and matrix_dc on Magic's own netlist takes 16 to 26 minutes a corner on one thread. Both configurations therefore simulate the extraction with the parallel unit fingers merged into one device each (layout/merge_parallel.py, `make extract`), which holds 456 devices and every extracted capacitor, and on which matrix_dc takes about 5 minutes a corner and a calibration transient about 90 s against 5 min 42 s (tt).
- At the default reltol of 1e-3, matrix_dc on Magic's own netlist landed on false points (vmat at −0.69 V, bank at 18.8 V) at four of its 144 samples at tt and at one at slow. A reltol of 1e-4 cleared them there. On the merged netlist the sweep is clean at tt and fast, but at slow one fine code still landed on a false point. The whole deck at a reltol of 1e-4 ran more than 17 minutes at slow on the merged netlist without finishing, so the deck now solves only a false point again at that reltol (see Benches).
- Every port is labelled on metal in the top cell and numbered in the schematic's order. The bank, source, leg1 to leg63 and the gate lines of every switch and driver (m1_on, m1_bar and so on) are labelled as well.
- Each segment is one folded generator resistor of seven legs of 62.95 um. Magic reads its body as 442.6 um, 0.45 % above the schematic's 440.65 um.
- Magic's full rules include the latch-up distance of 15 um from any n-diffusion to a p-tap, which the array and the coarse diodes broke. Taps without metal now sit between the units and between the coarse diodes' rows.
- Gate straps of the multi-finger diodes first drawn as solid metal-1 blocks broke the wide-metal spacing rule (met1.3). Narrow risers replaced them.
- The generator's folded resistor carries no metal on its terminals, so the five segments were first left open. The script adds the contact.
- The current source's mirror is one finger. At W=16 um its top end lay more than 15 um from the n-tap below it and broke the latch-up distance (LU.3), which a second tap above it cleared. At the final W=12.3 um the tap below suffices.

The schematic lost its estimated wire loads and ideal capacitors (Cvmat, Cbank, Cwell6, Cwell7, Cdeep6, Cdeep7), since LVS refuses ideal elements. Magic extracts the p-well over deep n-well as a plain capacitance of 120 aF/um² and no pw2dn diode, so the diode's internal node, which wrecked the first cut's operating point, does not arise. Each isolated p-well reads about 214 fF to vdd (coarse6 and fine6) against the 560 fF the schematic carried at 1.4 V of reverse bias, because the wells are smaller than the 2,600 um² assumed and Magic's linear figure is a third of the kit's at zero bias. The deep n-wells, their rings and the other n-wells read 1.05 pF from vdd to vss, and the wiring adds 7.3 pF in all (extraction of the drawn matrix).

### Leakage

benches/matrix_leakage.sp feeds an ideal 40 nA into vmat with the matrix's own source off, every coarse and fine element bypassed and every parallel branch off. A copy of the cornerstone held at the bank's voltage gives the current that the drawn cornerstone carries, and the rest of the 40 nA leaks elsewhere.

| Run | Leakage (pA) |
|---|---|
| matrix_leakage, fast (70 C), extracted | 789 |
| matrix_leakage, fast (70 C), schematic | 788 |

The 200 pA budget is not met. The off switches carry only 22 pA of it and the dummies nothing. The rest is the junction leakage of the bank's drains and of the legs' sources, which the diodes feed from the bank: diode 63 alone leaks about 50 pA from each side (device currents in a schematic run at fast, not kept). The budget counted the switches alone. Separate units carry twice the drain area of a shared-drain layout, but shared drains would still leave about 600 pA.

## Benches

- A slow-corner mismatch sample of the calibration deck stopped with a timestep too small at a coarse-code edge, where 200 ps bridge edges drive the matrix's local inverters. Both Gear integration and 1 ns edges cleared it. The deck uses Gear and keeps the cells' real edges.
- The first buffer_loop deck checked the bias current after the AC analysis, where the vector from the operating point is no longer in the current plot, so the check could not run. The check now sets a flag before the AC analysis, and the loop figures are printed only when it holds.
- bias_startup read inner device currents (@m...[id]) for I_P, leg B and the start-up's draw, names that hold only on the schematic. The drawn bias meters the start-up's draw on its vss_start port instead (see Bias), and I_P and leg B are no longer printed.
- A target above the reachable range voided the calibration run, because the settling measure (a crossing of 10 mV) found nothing and every figure rested on it. The deck now takes every figure from minima, maxima, averages and values at a time, so each run prints error_mv, done_error_mv, startup_ms, idd_na and range_error for any target. A figure that needs done reads 1e4 when done has not risen, and for a flagged target startup_ms is the time of done. It also prints the final codes and settle_error_mv, the largest error inside SETTLE.
- The calibration deck fed its clock and reset from ideal sources. Both now come through 1 kOhm with 5 ns edges.
- Both bias benches use Gear integration. Under the trapezoidal rule the meter currents alternated by tens of percent from one time point to the next after a fast edge, and bias_restart read 1000 us at 1.62 and 1.98 V on a bias that had restarted (tt, schematic). The first restart deck also left the supply nets out of its .ic list. Under uic they started at 0 V, so the supply stepped within nanoseconds at t = 0 and the bench did not start from the zero-current state. The supply nets are now set too.
- buffer_loop and the comparator bench fed their blocks from ideal currents into pMOS mirrors. buffer_loop now runs on nisref_bias, steered into its running state with .nodeset, and the comparator bench runs on nisref_bias from the supply ramp. The first check of the bias against a fixed 10 nA failed at fast, where the buffer's share is 12.65 nA, because the current is PTAT and 70 C is 343 K. The check now compares it with 10 nA scaled by the absolute temperature (11.43 nA at fast, 9.10 nA at slow).
- matrix_dc on the extracted matrix at the slow corner landed in a false DC solution at one fine code (sample 132, bank at 18.2 V and vmat at −0.71 V), so the fine steps at slow read −1518 and +1520 mV. Spreading each code change over three sweep points instead of one moved the false solution to other codes (medium at slow, fine at tt), so the deck keeps one step per change. The deck now checks every sample against the supply, and solves a false one again with a sweep in steps of 0.05 from the code before it at a reltol of 1e-4. At slow the one false sample came back at 0.809 V with the bank at 0.339 V, and the fine steps read 0.557 to 0.715 mV (`signoff sim signoff/nisref_matrix.toml matrix_dc --corner slow`, extracted matrix, 6 min 38 s). A sample that is still false after this stays in, so its figures fail.
- statics at slow failed in the bench in three of five mismatch samples on the old pair. Twice the ramp that gives the reference current ended in no state of the circuit (in sample 1 at 0 C, vref at −0.84 V with the supply sinking 0.95 mA), and the bench blamed the operating point that followed. Once an operating point landed on a false point of the stack (sample 2 at code 5, 13, 32, vmat at −0.71 V and the bank at 17.9 V, 78.7 nA against 324 nA). The ramps now run under Gear integration, which cleared sample 1, and a ramp that ends outside the rails or with a reversed supply current is repeated with a 0.1 us step and then refused. Every operating point is checked against the rails and the ramp's current. A false one is solved again with gmin stepping and then with source stepping, and refused with its figures if both fail. Gmin stepping starts from the last solution and once returned to the same false point (vmat at 2.0 V, slow sample 3 of the W=19.5 L=8 pair at 20 C), which source stepping cleared. Each retry is printed to the bench's log. The three failed samples then read 163.3, 173.8 and 97.3 ppm/C (statics, slow, extracted matrix). In the final runs at slow, tt and fast, four operating points and one ramp at fast were solved again, and none was refused.
- The first 100 ms ramp at slow voided the calibration run. tstop is an expression, and at 102.2 ms it rounded past the last time point, so every value taken at tstop failed as "out of interval". The end values are now read 2 us before tstop. The same run at tt and fast, and every 100 us ramp, had not shown it (calibration, `make calibration-ramp`).
- With the settling model and the tracking cases merged, three tracking cases missed at tt because their expected power-up codes came from a search around outputs that settle at once. The settled search took the carry cases' targets one medium code lower and the end-of-medium case one coarse window higher. Every tracking case now takes its expected code from the search around the model's two poles, and the end-of-medium walk starts on the first medium code near the top of its window on which that search can end (medium 2 of coarse 3 at tt). logic_bench then passed all 150 cases at tt.
- The whole-IP configuration took 54 minutes of spec rows and 13 of faults in the CI run of commit 063514a, against 45 minutes for all of CI. Every configuration now solves with KLU: the line-transient deck at tt ran in 77 s against 110 s with the sparse solver, with the same figures to 0.01 mV, and a calibration at tt takes 64 s (signoff sim, schematic bias and buffer). The drift_mismatch row's fifteen samples run statics with --drift-only, which trims the 0.80 V code alone and skips the line sweep, in 1 min 55 s against 5 min 8 s at tt. The matrix's own DC rows are judged in its own configuration only, since both ran matrix_dc at every corner (10 min at tt with KLU on the merged extraction). The line-transient deck first stepped at 0.2 us, which forced 17,936 time points, and at 1 us it reads the same peaks within 1.1 mV.
- With every block drawn, KLU let three operating points diverge through the bias resistors' voltage-dependent bodies, which are now series segments ("7.05e+215 out of range" in the resistor model): buffer_loop at fast and vcm = 0.5 V in both configurations, and the calibration's initial point at slow in mismatch sample 4 at 0.50 and 0.80 V (`bash .ci/run` on commit d4bb3f7). The sparse solver and a start with every node at 0 V each solved the calibration sample again (2.63 and 2.61 mV, copies of the run at slow, not kept), and the sparse solver the loop bench (72.0 degrees). The whole-IP transients, whose supply ramps from 0 V, now start from 0 V with uic and keep KLU, and buffer_loop solves with the sparse solver.
- That run took 40 min 29 s for all of CI on 8 cores. The whole-IP spec rows took 27.7 minutes and its planted faults 11.9, the matrix configuration 16 minutes beside them, and the other three configurations under 90 s each.
- The blocks' configurations run beside the whole-IP one in `make signoff`, so their runs fill the cores that its last long runs leave idle, and their reports follow its own.

## Crossings

We ran each block's own bench, and the whole calibration at 0.80 V, once at the corners that the supply, temperature and passive ranges allow beyond the three signed-off ones (`make crossings`, schematic, nominal, no mismatch). The crossings are the slow corner itself (ss, 1.62 V, 0 C, high passives), fast transistors hot at the low supply (ff, 1.62 V, 70 C, low passives), slow transistors with low passives (ss, 1.62 V, 0 C) and fast transistors with high passives (ff, 1.98 V, 70 C).

| Figure | slow, cold | fast, hot, 1.62 V | slow, low passives | fast, high passives |
|---|---|---|---|---|
| Bias start-up (us) | 84.3 | 54.3 | 61.3 | 84.4 |
| Matrix current (nA) | 32.2 | 52.4 | 43.8 | 38.6 |
| Buffer phase margin at 0.50 V (deg) | 74.5 | 68.5 | 67.7 | 74.9 |
| Comparator delay, rise and fall (us) | 0.91, 1.14 | 0.80, 1.01 | 0.74, 0.91 | 1.01, 1.30 |
| Comparator off current (nA) | 0.068 | 0.094 | 0.068 | 0.099 |
| Largest medium step at coarse 3, 40 nA (mV) | 5.37 | 6.75 | 5.19 | 6.76 |
| Smallest coarse overlap (mV) | 86 | 233 | 87 | 195 |
| Time constant at vmat (us) | 13.9 | 9.4 | 12.8 | 10.8 |
| Calibration at 0.80 V: error, done error (mV) | 0.044, 0.045 | 0.15, 0.15 | 0.17, 0.17 | 0.47, 0.47 |
| Calibration at 0.80 V: start-up (ms), supply (nA) | 1.797, 312 | 1.797, 459 | 1.797, 424 | 1.785, 340 |

Every block works at every crossing, and every figure that has a row holds there. Two results need a note.

- With slow transistors and low passives the bias current is 25 % above its design value scaled to the temperature (11.4 nA against 9.1 nA for the buffer's share), so buffer_loop's own check refused to print its loop figures. The loop was still analysed in that run, and its measures give 83 kHz of unity gain with 67.7 degrees of phase margin. The check does not know the resistor corner, which moves the PTAT current by the resistor's spread. It stands as it is, because every signed-off corner pairs slow transistors with high resistors.
- At fast transistors, 70 C and low passives, the coarse diodes drop only 44 mV each, so with the fixed 40 nA of matrix_dc the matrix tops out at 1.015 V. In the circuit the bias gives 52 nA there, which raises every segment by the same ratio, and the calibration at 1.05 V at this crossing ends on coarse code 5 with 0.056 mV of error (0.25 mV at slow transistors with low passives, same bench).
