# Nisref

Nisref is a self-calibrating nanopower programmable voltage reference for SKY130. A bias current of about 20 nA flows through a programmable diode matrix, a unity-gain Miller buffer drives the matrix voltage onto a 5 pF load, and a search logic trims the output to within 10 mV of a target at power-up while the IP draws at most 400 nA.

So far the project contains the locked limits and the search logic in SystemVerilog with its d_cosim wrapper. The analog blocks, benches, model and layout are not built yet, and every row stands in `signoff/pending`. No figure has been measured, so there is no table of results yet.

## Commands

| Command | Does |
|---|---|
| `make cosim` | Builds the search logic for ngspice's d_cosim with Verilator (the main job until the calibration bench exists) |
| `bash .ci/run` | Lints the logic, builds the co-simulation library and runs `signoff run signoff/nisref.toml` |

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45, Verilator and the SKY130 PDK under `PDK_ROOT`. Only SIGNOFF PASS, the last line of `signoff run`, counts as signed off. At this stage the verdict is SIGNOFF OPEN.
