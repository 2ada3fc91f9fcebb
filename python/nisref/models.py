import os
import re

COMBINED_RESISTORS = "models_resistors.spice"
KIT_RESISTORS = (
    "libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__res_po.model.spice",
    "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po.model.spice",
)
RESISTOR_CORNERS = {"typical": 0.0, "high": 0.15, "low": -0.15}
PASSIVE_CORNER = re.compile(r"rescap/res_(typical|high|low)__cap_(typical|high|low)\.spice")

# The combined set's high-capacitance file lacks the precision poly parameters that the
# kit's parasitic model reads, so they are set here from the ngspice library's res_high__cap_high
HIGH_CAP_PARAMETERS = ".param crpf_precision=1.39e-04 crpfsw_precision_1_1=5.59e-11"


def _included(line):
    words = line.split()
    if len(words) < 2 or words[0].lower() != ".include":
        return None
    return words[1].strip("\"'")


def kit_resistor_header(text, exists=os.path.isfile):
    """Sign-off's header with res_xhigh_po taken from the kit's ngspice library.

    The combined set's resistor file is left out and the kit's res_xhigh_po model with its
    parasitic model and corner parameter is included in its place, so that only this
    resistor changes and it keeps its temperature coefficient. ngspice ignores a second
    definition of a subcircuit, so the first file cannot simply be overridden.
    """
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines)
             if (_included(line) or "").endswith("/" + COMBINED_RESISTORS)]
    if len(found) != 1:
        raise ValueError(f"header includes {COMBINED_RESISTORS} {len(found)} times, expected once")
    index = found[0]

    corners = set(PASSIVE_CORNER.findall(text))
    if len(corners) != 1:
        raise ValueError(f"header names {len(corners)} passive corners, expected one")
    resistor, capacitor = corners.pop()

    # libs.tech/combined/continuous/models_resistors.spice gives the kit's root
    dropped = _included(lines[index])
    kit = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(dropped))))
    paths = [os.path.join(kit, relative) for relative in KIT_RESISTORS]
    for path in paths:
        if not exists(path):
            raise ValueError(f"kit model {path} not found")

    added = [f".param sky130_fd_pr__res_xhigh_po__var_mult={RESISTOR_CORNERS[resistor]}"]
    if capacitor == "high":
        added.append(HIGH_CAP_PARAMETERS)
    added += [f".include {path}" for path in paths]
    return "\n".join(lines[:index] + added + lines[index + 1:]) + "\n"
