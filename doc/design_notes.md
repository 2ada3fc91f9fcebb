# Design notes

## Search logic co-simulation

- ngspice's Verilator shim reads and writes each port with an `int` shift, so a port wider than 31 bits is read wrongly. We pack the 79 outputs into three words of 31, 31 and 17 bits in a fixed order, and the cosim target compares the generated `outputs.h` with that order, so a reordering breaks the build.
- vlnggen takes its output name from the first source ending in `.v`. With SystemVerilog sources only it writes a library named `.so`, so the cosim target renames it.

## Buffer

- The fast corner first gave 63.4 degrees of phase margin. At 70 C the second-stage gm falls and the second pole moves down, and with 500 kOhm the nulling zero sat too high to help. The resistor is now about 700 kOhm (l = 95 um), which gives 66.8 degrees at fast and 71 to 72 at tt (buffer_loop, schematic).
- The supply current was 299 nA against 260 nA budgeted, because the L = 3 um sink rose with the output voltage. The nMOS mirrors are now L = 6 um. The buffer draws about 278 nA on a 10.4 nA stand-in bias at 0.8 V (a block run at tt with follower instances, schematic, not kept), still a few percent over its budget.

## Comparator

- The off current was 0.55 nA. The lvt second-stage device leaked with 1.8 V across it and the minimum-length logic added as much again. A standard-threshold head switch now opens the second stage, and the logic is at L = 0.5 um, for 0.07 nA (comparator bench at tt, schematic).
- With a fixed second-stage sink the trip point sat 1.6 mV below the target, since the first stage has a gain of only about 100, so a step to 1 mV below never switched the output. The sink now copies a replica branch whose gate is on the mirror node, so the second stage trips when the first stage is balanced. The systematic offset is 0.01 mV.

## Bias

- The reference leg of the bias is an exact copy of the matrix source pair (W=8 L=4 under W=8 L=1) at the full 40 nA. Two sinks below it add up to I_M: the PTAT sink through R_B and a CTAT follower into R_C. A first version put R_C across the PTAT diode, which only moved current inside the loop and added no CTAT share, because I·R_B stayed set by n·Vt·ln(K).
- Two W=8 L=4 devices in series carried 1/1.66 of one device, not 1/2, because the upper one sees reverse body bias. Exact ratios are therefore used only for the matrix copy, and inexact ones only where the error is harmless (leg B inside ln(K), ibuf and icmp).
- With regular-threshold diodes in the PTAT pair the NMOS cascodes had only 0.16 V at 1.62 V. The pair is now nfet_01v8_lvt, which leaves 0.29 V at tt and 0.17 V at the slow corner.
- A static pull-up on the start-up sense node fell in another model bin, kept the start-up device on in operation and cost 3 %/V of line sensitivity. The start-up is now a 200 fF MIM capacitor that lifts the sense node with the supply ramp and is released by the loop's own current. It leaks 0.03 pA at tt and 0.8 pA at the fast corner (bias_startup, schematic).
- The start-up acts on the supply ramp alone. A loop held at zero with the supply already up is not restarted, and ramps much slower than 100 us have not been simulated. Benches that take an operating point check the bias current first for this reason.

## Temperature slope at the 0.80 V code

- The cornerstone under three segments, fed with a PTAT 40 nA, extrapolates to V_G0 = 0.745 V at tt, 0.762 V at ss and 0.728 V at ff (tangent at 27 C, schematic). That block run was made once while sizing the matrix and its deck is not kept in the project. The resistor corner scales the stack voltage but leaves V_G0 where it is, because a PTAT drop extrapolates to zero.
- The matrix at the 0.80 V code, fed by an ideal current that rises by α per kelvin, needs α of about 0.28 %/K for a slope of −40 uV/K (a one-off schematic run at tt, not kept). The first bias, with a CTAT share of 15 %, gave α = 0.16 %/K, and statics read 742 ppm/C at tt.
- The bias's own PTAT current rises by only 0.27 %/K (one-off bias runs at 0, 27 and 70 C at tt, schematic, not kept), short of 1/T, and a CTAT share lowers it further because the density ratio of the PTAT pair moves with that share. The CTAT leg is therefore taken out, and R_B is shortened to 180 um to bring I_M back to 40 nA. Statics at tt now reads 158 ppm/C (−126 uV/K) and 1.8 mV/V.
- The slope is still short of the −40 uV/K that leaves room for the resistor coefficient ngspice drops. The lever is a PTAT current closer to 1/T, from a density ratio that holds over temperature.

## Matrix

- A long, narrow cornerstone sits at 0.53 to 0.62 V at 40 nA in this kit, not at 0.45 V, and the top of coarse code 0 must stay under 0.50 V. The cornerstone is nfet_01v8 W=5 L=0.5 um at 0.437 V.
- In nfet_01v8 the bank would need about 22,000 um of width (about 40 pF and a time constant near 36 us), because the device carries only about 2 pA per um at 0.12 V, and a shorter channel carries no more. Parallel diodes 31 to 63 and both coarse diodes are therefore nfet_01v8_lvt, which carries about eight times the current per width. Diodes 1 to 30 and the cornerstone stay nfet_01v8, so the 0.80 V code uses nfet_01v8 diodes alone. The time constant at vmat after a medium step from coarse 7 and g = 63 is 14.1 us at tt (matrix_step, schematic).
- The kit's p-well to deep n-well diode has a series resistance under 1 pOhm, and its internal node lost tens of nanoamperes, so the stack settled at −0.6 V. Each isolated p-well is loaded with a 560 fF capacitor instead (its junction capacitance at 1.4 V of reverse bias), and its femtoampere leakage is left out.
- `.op` and the initial point of a transient found false solutions of the stack, and a transient over all codes did not finish in 20 minutes. matrix_dc is one dc sweep that ramps the supply and the bias first and then steps the codes, so every point starts from the one before. When several fine bits switched at once, a point sometimes landed with the bank near 18 V, so fine codes are visited in Gray order and sorted back.
- With the first parallel diode at W=0.86 um, next to an outlier bin, the first step was 7.1 mV at ff and 70 C. At W=0.62 um it is 4.3 mV at tt and 6.1 mV at ff.
- A current model of the lvt diodes taken from one 1 um device was up to 20 % low near 0.28 V and gave steps up to 6.3 mV around diode 33. Each diode was rescaled by its measured step, and the medium steps at tt are 4.3 to 5.6 mV (matrix_dc, schematic).
- With that bias the slope at the 0.80 V code spreads over the corners: statics reads 343 ppm/C at slow (−270 uV/K), 158 at tt and 30 at fast. The slow corner misses the drift row after these two attempts.
- For the drawn bank every lvt diode is a whole, even number of 2 um units (see Layout), and the coarse diodes use 10 um fingers. The medium steps at tt are 3.9 to 6.6 mV (matrix_dc, schematic), the largest at diode 35, which grew by 22 %.

## Layout

layout/nisref_matrix.tcl draws nisref_matrix in one Magic batch run from the kit's device generators, with straight wires and no router (`make layout`, about 15 s). The cell is 387 by 204 um. From left to right it holds the lvt bank array with the nfet_01v8 row below it, three columns of 21 bit cells (leg switch and inverter pair), and the stack: 13 driver cells for the coarse and fine bits, a column of vertical net lines, the fine and segment resistors, the two coarse diodes in their deep n-wells and the current source. vss runs in metal 3 along the bottom and vdd along the top. `make layout-png` draws doc/nisref_matrix_layout.png.

- Diodes 31 to 63 are 1508 nfet_01v8_lvt units of 2 by 0.5 um in 58 rows of 26 columns. The units come in pairs placed point-symmetrically about the array's centre, so the centroid of every diode lies at the centre in both directions. Pairs are dealt column by column from the centre outwards, diode 31 first, so a column carries few diodes. Each diode in a column has its own vertical metal-2 track there, which meets the diode's leg line in metal 3.
- A ring of dummy units surrounds the array. Each dummy has every terminal on vss and shares no diffusion with a bank unit, so it draws nothing from the bank. The cornerstone and diodes 1 to 30 sit in one nfet_01v8 row below the array, with a dummy at each end, and the lvt units fill rows of their own.
- Point symmetry needs whole pairs, so every lvt diode is now an even number of units. Each was rounded so that the running total of the bank stays nearest the landed one. Diodes 31 to 40 moved by up to 29 % (diode 34 from 5.6 to 4 um), the others by under 10 %.
- The finger widths of diodes 1 to 30 are on the 10 nm grid (changes under 0.5 %). The generator rounds a width such as 1.334 um to 1.33 um, and the drain ties first stopped 4 nm short of the contact, which LVS showed as open diodes.
- Both coarse diodes are four generator instances of 39 fingers of 10 um. With 2 um fingers the extracted matrix held 3,748 devices, and matrix_dc on it had not finished after 30 minutes at tt (4.5 s a sweep point, most of it in the sparse matrix reordering). With 10 um fingers it holds 2,500.
- Every port is labelled on metal in the top cell and numbered in the schematic's order. The bank, source, leg1 to leg63 and the gate lines of every switch and driver (m1_on, m1_bar and so on) are labelled as well.
- Each segment is one folded generator resistor of seven legs of 62.95 um. Magic reads its body as 442.6 um, 0.45 % above the schematic's 440.65 um.
- Magic's full rules include the latch-up distance of 15 um from any n-diffusion to a p-tap, which the array and the coarse diodes broke. Taps without metal now sit between the units and between the coarse diodes' rows.
- Gate straps of the multi-finger diodes first drawn as solid metal-1 blocks broke the wide-metal spacing rule (met1.3). Narrow risers replaced them.
- The generator's folded resistor carries no metal on its terminals, so the five segments were first left open. The script adds the contact.

The schematic lost its estimated wire loads and ideal capacitors (Cvmat, Cbank, Cwell6, Cwell7, Cdeep6, Cdeep7), since LVS refuses ideal elements. Magic extracts the p-well over deep n-well as a plain capacitance of 120 aF/um² and no pw2dn diode, so the diode's internal node, which wrecked the first cut's operating point, does not arise. Each isolated p-well reads about 350 fF to vdd (coarse6 and fine6) against the 560 fF the schematic carried at 1.4 V of reverse bias, and the two deep n-wells with their rings read 1.3 pF from vdd to vss (extraction of the drawn matrix).

### Leakage

benches/matrix_leakage.sp feeds an ideal 40 nA into vmat with the matrix's own source off, every coarse and fine element bypassed and every parallel branch off. A copy of the cornerstone held at the bank's voltage gives the current that the drawn cornerstone carries, and the rest of the 40 nA leaks elsewhere.

| Run | Leakage (pA) |
|---|---|
| matrix_leakage, fast (70 C), extracted | 786 |
| matrix_leakage, fast (70 C), schematic | 788 |

The 200 pA budget is not met. The off switches carry only 22 pA of it and the dummies nothing. The rest is the junction leakage of the bank's drains and of the legs' sources, which the diodes feed from the bank: diode 63 alone leaks about 50 pA from each side (device currents in a schematic run at fast, not kept). The budget counted the switches alone. Separate units carry twice the drain area of a shared-drain layout, but shared drains would still leave about 600 pA.

## Benches

- A slow-corner mismatch sample of the calibration deck stopped with a timestep too small at a coarse-code edge, where 200 ps bridge edges drive the matrix's local inverters. Both Gear integration and 1 ns edges cleared it. The deck uses Gear and keeps the cells' real edges.
- The first buffer_loop deck checked the bias current after the AC analysis, where the vector from the operating point is no longer in the current plot, so the check could not run. The check now sets a flag before the AC analysis, and the loop figures are printed only when it holds.
- bias_startup reads inner device currents (@m...[id]) for I_P, leg B and the start-up leakage. These names hold only on the schematic and will need labelled nets once the bias is drawn.
