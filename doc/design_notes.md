# Design notes

## Search logic co-simulation

- ngspice's Verilator shim reads and writes each port with an `int` shift, so a port wider than 31 bits is read wrongly. We pack the 79 outputs into three words of 31, 31 and 17 bits in a fixed order, and the cosim target compares the generated `outputs.h` with that order, so a reordering breaks the build.
- vlnggen takes its output name from the first source ending in `.v`. With SystemVerilog sources only it writes a library named `.so`, so the cosim target renames it.
