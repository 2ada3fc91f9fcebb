# Design notes

## Search logic co-simulation

- ngspice's Verilator shim reads and writes each port with an `int` shift, so a port wider than 31 bits is read wrongly. We pack the 79 outputs into three words of 31, 31 and 17 bits in a fixed order, and the cosim target compares the generated `outputs.h` with that order, so a reordering breaks the build.
- vlnggen takes its output name from the first source ending in `.v`. With SystemVerilog sources only it writes a library named `.so`, so the cosim target renames it.

## Buffer

- The fast corner first gave 63.4 degrees of phase margin. At 70 C the second-stage gm falls and the second pole moves down, and with 500 kOhm the nulling zero sat too high to help. The resistor is now about 700 kOhm (l = 95 um), which gives 66.8 degrees at fast and 71 to 72 at tt (buffer_loop, schematic).
- The supply current was 299 nA against 260 nA budgeted, because the L = 3 um sink rose with the output voltage. The nMOS mirrors are now L = 6 um. The buffer draws about 278 nA on a 10.4 nA stand-in bias at 0.8 V (block bench at tt, schematic), still a few percent over its budget.

## Comparator

- The off current was 0.55 nA. The lvt second-stage device leaked with 1.8 V across it and the minimum-length logic added as much again. A standard-threshold head switch now opens the second stage, and the logic is at L = 0.5 um, for 0.07 nA (comparator bench at tt, schematic).
- With a fixed second-stage sink the trip point sat 1.6 mV below the target, since the first stage has a gain of only about 100, so a step to 1 mV below never switched the output. The sink now copies a replica branch whose gate is on the mirror node, so the second stage trips when the first stage is balanced. The systematic offset is 0.01 mV.
