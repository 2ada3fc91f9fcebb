#!/usr/bin/env python3
import os
import sys

COARSE_LINES = 7
MEDIUM_LINES = 63
FINE_BITS = 6
BUFFER_POINTS = 161
LINE_POINTS = 3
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
    ports = ["vdd", "vss", "vref", "cmp_en"] + pins()
    emit("module nisref_matrix_buffer(" + ", ".join(ports) + ");")
    emit("    inout vdd, vss, vref;")
    inputs = ports[3:]
    out.extend(wrapped([name + "," for name in inputs[:-1]] + [inputs[-1] + ";"], "    input ", " " * 10))
    out.extend(wrapped([name + "," for name in ports[:-1]] + [ports[-1] + ";"], "    electrical ", " " * 15))
    emit("    electrical settled, buffered;")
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
    emit("")
    emit("    // SETTLING")
    emit("    // tau is also an instance parameter, so that a testbench can override the corner's value.")
    emit('    (*type="instance"*) parameter real tau = 20e-6 from (0:inf);  // matrix pole at vmat')
    emit("    parameter real tau_buffer = 2e-6 from [0:inf);  // buffer pole at vref")
    emit("")
    emit("    // SUPPLY")
    emit("    parameter real vdd_nominal = 1.8 from (0:inf);  // supply of the tables")
    emit("    // Output change per volt of supply below and above vdd_nominal, at LINE_POINTS output levels")
    for point in range(1, LINE_POINTS + 1):
        emit(f"    parameter real line_level_{point} = {0.5 * point:.1f}; "
             f"parameter real line_low_{point} = 0.0; parameter real line_high_{point} = 0.0;")
    emit("    parameter real idd_off = 0.0;  // comparator off")
    emit("    parameter real idd_comparator = 0.0;  // added while cmp_en is high")
    emit("    parameter real idd_line = 0.0;  // current change per volt of supply")
    for name, count in TABLES:
        emit("")
        emit(f"    // {name.upper()} TABLE")
        for index in range(count):
            entry = f"{name}_{index}"
            emit(f"    parameter real {entry} = 0.0; parameter real {entry}_t1 = 0.0; parameter real {entry}_t2 = 0.0;")
    emit("")
    emit("    integer coarse_code, medium_code, fine_code, index;")
    emit("    real threshold, dt, bank_voltage, ladder_voltage, string_voltage, vmat, ceiling, position, low, high,")
    emit("         supply_offset, level, share, line_low, line_high;")
    emit("")
    emit("    analog begin")
    emit("        threshold = 0.5 * V(vdd, vss);")
    emit("        dt = $temperature - 273.15 - tnom;")
    emit("        supply_offset = V(vdd, vss) - vdd_nominal;")
    emit("")
    emit("        // CODE PINS")
    emit("        // vref has no derivative with respect to these pins, so at the default reltol a dc point can keep")
    emit("        // the previous code's output when a step moves vref by less than reltol times vref.")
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
    emit("        // MATRIX POLE")
    emit("        I(settled, vss) <+ V(settled, vss) - vmat;")
    emit("        I(settled, vss) <+ tau * ddt(V(settled, vss));")
    emit("")
    emit("        // BUFFER TRANSFER")
    emit(f"        position = min(max(V(settled, vss) / buffer_step, 0.0), {BUFFER_POINTS - 1}.0);")
    emit(f"        index = min(floor(position), {BUFFER_POINTS - 2});")
    emit("        case (index)")
    for index in range(BUFFER_POINTS - 1):
        emit(f"            {index}: begin low = {fitted(f'buffer_{index}')}; "
             f"high = {fitted(f'buffer_{index + 1}')}; end")
    emit("        endcase")
    emit("")
    emit("        // BUFFER POLE")
    emit("        I(buffered, vss) <+ V(buffered, vss) - (low + (position - index) * (high - low));")
    emit("        I(buffered, vss) <+ tau_buffer * ddt(V(buffered, vss));")
    emit("")
    emit("        // LINE")
    emit("        // Interpolated in the output level between the line points and held beyond them")
    emit("        level = V(buffered, vss);")
    emit("        if (level <= line_level_1) begin")
    emit("            line_low = line_low_1;")
    emit("            line_high = line_high_1;")
    for point in range(2, LINE_POINTS + 1):
        emit(f"        end else if (level <= line_level_{point}) begin")
        emit(f"            share = (level - line_level_{point - 1}) / (line_level_{point} - line_level_{point - 1});")
        emit(f"            line_low = line_low_{point - 1} + share * (line_low_{point} - line_low_{point - 1});")
        emit(f"            line_high = line_high_{point - 1} + share * (line_high_{point} - line_high_{point - 1});")
    emit("        end else begin")
    emit(f"            line_low = line_low_{LINE_POINTS};")
    emit(f"            line_high = line_high_{LINE_POINTS};")
    emit("        end")
    emit("        V(vref, vss) <+ level + line_low * min(supply_offset, 0.0) + line_high * max(supply_offset, 0.0);")
    emit("")
    emit("        // SUPPLY CURRENT")
    emit("        I(vdd, vss) <+ idd_off + idd_comparator * (V(cmp_en, vss) > threshold) + idd_line * supply_offset;")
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
