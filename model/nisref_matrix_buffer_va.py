#!/usr/bin/env python3
import os
import sys

COARSE_LINES = 7
MEDIUM_LINES = 63
FINE_BITS = 6
BUFFER_POINTS = 161
TABLES = (("bank", MEDIUM_LINES + 1), ("coarse", COARSE_LINES + 1), ("fine", 2 ** FINE_BITS), ("buffer", BUFFER_POINTS))
OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "nisref_matrix_buffer.va")


def pins():
    names = [f"c{index}" for index in range(1, COARSE_LINES + 1)]
    names += [f"m{index}" for index in range(1, MEDIUM_LINES + 1)]
    names += [f"f{bit}" for bit in range(FINE_BITS)]
    return names


def fitted(name):
    return f"{name} + dt * ({name}_t1 + dt * {name}_t2)"


def wrapped(words, first, indent, width=100):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) > width and line.strip():
            lines.append(line.rstrip())
            line = indent
        line += word + " "
    lines.append(line.rstrip())
    return lines


def level_sum(names, weights):
    terms = [f"{weight} * (V({name}, vss) > threshold)" if weight != 1 else f"(V({name}, vss) > threshold)"
             for name, weight in zip(names, weights)]
    return [term + (" +" if index < len(terms) - 1 else ";") for index, term in enumerate(terms)]


def table_case(name, count, selector, target):
    out = [f"        case ({selector})"]
    for index in range(count):
        out.append(f"            {index}: {target} = {fitted(f'{name}_{index}')};")
    out.append("        endcase")
    return out


def generate():
    out = []
    emit = out.append
    emit("// Written by model/nisref_matrix_buffer_va.py, which holds the table sizes; edit that and rerun it.")
    emit("// OpenVAF takes no array parameters, so every table entry is a scalar parameter chosen by a case.")
    emit("")
    emit('`include "disciplines.vams"')
    emit("")
    emit("module nisref_matrix_buffer(" + ", ".join(["vdd", "vss", "vref"] + pins()) + ");")
    emit("    inout vdd, vss, vref;")
    out.extend(wrapped([name + "," for name in pins()[:-1]] + [pins()[-1] + ";"], "    input ", " " * 10))
    out.extend(wrapped([name + "," for name in ["vdd", "vss", "vref"] + pins()[:-1]] + [pins()[-1] + ";"],
                       "    electrical ", " " * 15))
    emit("")
    emit("    // TEMPERATURE")
    emit("    // Every entry is value + t1*(T - tnom) + t2*(T - tnom)^2, with T in Celsius.")
    emit("    parameter real tnom = 27.0;")
    emit("")
    emit("    // SOURCE COMPLIANCE AND BUFFER GRID")
    emit("    parameter real top = 2.0;")
    emit("    parameter real top_t1 = 0.0;")
    emit("    parameter real top_t2 = 0.0;")
    emit("    parameter real buffer_step = 0.01 from (0:inf);  // vmat spacing of the buffer entries")
    for name, count in TABLES:
        emit("")
        emit(f"    // {name.upper()} TABLE")
        for index in range(count):
            entry = f"{name}_{index}"
            emit(f"    parameter real {entry} = 0.0; parameter real {entry}_t1 = 0.0; parameter real {entry}_t2 = 0.0;")
    emit("")
    emit("    integer coarse_code, medium_code, fine_code, index;")
    emit("    real threshold, dt, bank_voltage, ladder_voltage, string_voltage, vmat, ceiling, position, low, high;")
    emit("")
    emit("    analog begin")
    emit("        threshold = 0.5 * V(vdd, vss);")
    emit("        dt = $temperature - 273.15 - tnom;")
    emit("")
    emit("        // CODE PINS")
    names = pins()
    emit("        coarse_code =")
    out.extend("            " + line for line in level_sum(names[:COARSE_LINES], [1] * COARSE_LINES))
    emit("        medium_code =")
    out.extend("            " + line for line in level_sum(names[COARSE_LINES:COARSE_LINES + MEDIUM_LINES], [1] * MEDIUM_LINES))
    emit("        fine_code =")
    out.extend("            " + line for line in level_sum(names[-FINE_BITS:], [2 ** bit for bit in range(FINE_BITS)]))
    emit("")
    emit("        // MATRIX")
    out.extend(table_case("bank", MEDIUM_LINES + 1, "medium_code", "bank_voltage"))
    out.extend(table_case("coarse", COARSE_LINES + 1, "coarse_code", "ladder_voltage"))
    out.extend(table_case("fine", 2 ** FINE_BITS, "fine_code", "string_voltage"))
    emit("        vmat = bank_voltage + ladder_voltage + string_voltage;")
    emit(f"        ceiling = {fitted('top')};")
    emit("        if (vmat > ceiling)")
    emit("            vmat = ceiling;")
    emit("")
    emit("        // BUFFER TRANSFER")
    emit(f"        position = min(max(vmat / buffer_step, 0.0), {BUFFER_POINTS - 1}.0);")
    emit(f"        index = min(floor(position), {BUFFER_POINTS - 2});")
    emit("        case (index)")
    for index in range(BUFFER_POINTS - 1):
        emit(f"            {index}: begin low = {fitted(f'buffer_{index}')}; "
             f"high = {fitted(f'buffer_{index + 1}')}; end")
    emit("        endcase")
    emit("        V(vref, vss) <+ low + (position - index) * (high - low);")
    emit("    end")
    emit("endmodule")
    return "\n".join(out) + "\n"


def main():
    text = generate()
    if len(sys.argv) > 1 and sys.argv[1] == "--stdout":
        sys.stdout.write(text)
        return
    with open(OUTPUT, "w") as target:
        target.write(text)


if __name__ == "__main__":
    main()
