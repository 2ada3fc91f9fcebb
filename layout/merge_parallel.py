#!/usr/bin/env python3
import re
import sys
from collections import OrderedDict

NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(words):
    values = OrderedDict()
    for word in words:
        if "=" not in word:
            raise NetlistError(f"expected name=value, found {word}")
        name, value = word.split("=", 1)
        values[name.lower()] = number(value)
    return values


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line with nothing before it")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


# Magic extracts every unit finger of the bank and the coarse diodes as a device of its own, about 2,500 in all,
# and ngspice then spends most of a transient evaluating them. Devices of one model, length and finger width whose
# gate, body and pair of diffusion nets agree become one device with their fingers, widths and junctions added, as
# the schematic writes them. Capacitors between the same two nets are added. Nothing else changes.
def merge(lines):
    lines = join_continuations(lines)
    header, body, footer = [], [], []
    section = header
    for line in lines:
        if section is header:
            header.append(line)
            if line.lower().startswith(".subckt"):
                section = body
        elif line.lower().startswith(".ends"):
            footer.append(line)
            section = footer
        elif section is body:
            body.append(line)
        else:
            footer.append(line)
    if not body or not footer:
        raise NetlistError("no .subckt ... .ends block")

    transistors = OrderedDict()
    capacitors = OrderedDict()
    others = []
    for line in body:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "X" and len(words) > 5 and "fet" in words[5]:
            drain, gate, source, bulk, model = words[1:6]
            values = parameters(words[6:])
            if "w" not in values or "l" not in values:
                raise NetlistError(f"transistor without w or l: {line}")
            fingers = values.pop("nf", 1.0)
            finger_width = round(values["w"] / fingers, 6)
            diffusions = tuple(sorted((drain, source)))
            key = (model, gate, bulk, diffusions, values["l"], finger_width)
            if key in transistors:
                entry = transistors[key]
                entry["nf"] += fingers
                for name in SUMMED:
                    entry[name] = entry.get(name, 0.0) + values.get(name, 0.0)
            else:
                entry = dict(values)
                entry["nf"] = fingers
                transistors[key] = entry
        elif kind == "C" and len(words) == 4:
            nets = tuple(sorted(words[1:3]))
            capacitors[nets] = capacitors.get(nets, 0.0) + number(words[3])
        else:
            others.append(line)

    out = list(header)
    for index, (key, values) in enumerate(transistors.items()):
        model, gate, bulk, (drain, source), length, _ = key
        fields = [f"{name}={values[name]:.6g}" for name in SUMMED if name in values]
        fields += [f"l={length:.6g}", f"nf={int(round(values['nf']))}"]
        out.append(f"Xm{index} {drain} {gate} {source} {bulk} {model} " + " ".join(fields))
    out.extend(others)
    for index, (nets, value) in enumerate(capacitors.items()):
        out.append(f"Cm{index} {nets[0]} {nets[1]} {value:.6g}")
    out.extend(footer)
    return out


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_parallel.py IN.spice OUT.spice")
    with open(sys.argv[1]) as netlist:
        merged = merge(netlist.readlines())
    with open(sys.argv[2], "w") as netlist:
        netlist.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as failure:
        print(f"merge_parallel: {failure}", file=sys.stderr)
        sys.exit(1)
