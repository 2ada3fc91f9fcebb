#!/usr/bin/env python3
COARSE_LINES = 7
MEDIUM_LINES = 63
FINE_BITS = 6
FINE_MID = 32
COARSE_FOR_STEPS = 3
MEDIUM_FOR_FINE = 32

RAMP_END = 10          # sweep value at which the supply and the bias are up
FIRST_SAMPLE = 11      # one code per unit of sweep from here on
SWEEP_STEP = 0.25
LINE_EDGE = (0.325, 0.425)   # a code change sits between two sweep points after its sample
SWEEP_TAIL = 164
REPAIR_STEP = 0.05


def gray(index):
    return index ^ (index >> 1)


def schedule():
    """Codes in the order that the sweep visits them, with the section that each belongs to."""
    codes = []
    for coarse in range(COARSE_LINES + 1):
        codes.append(("top", coarse, 0, FINE_MID))
    for coarse in reversed(range(COARSE_LINES + 1)):
        codes.append(("low", coarse, MEDIUM_LINES, FINE_MID))
    for medium in range(MEDIUM_LINES + 1):
        codes.append(("medium", COARSE_FOR_STEPS, medium, FINE_MID))
    for index in range(2 ** FINE_BITS):
        codes.append(("fine", COARSE_FOR_STEPS, MEDIUM_FOR_FINE, gray(index)))
    return codes


def line_levels(code):
    _, coarse, medium, fine = code
    levels = {f"c{k}": int(k <= coarse) for k in range(1, COARSE_LINES + 1)}
    levels.update({f"m{k}": int(k <= medium) for k in range(1, MEDIUM_LINES + 1)})
    levels.update({f"f{bit}": (fine >> bit) & 1 for bit in range(FINE_BITS)})
    return levels


def pwl(levels):
    """Breakpoints of one control line: its level at every sample, with an edge only where it changes."""
    points = [(-1, levels[0])]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            edge = FIRST_SAMPLE + n - 1
            points.append((edge + LINE_EDGE[0], levels[n - 1]))
            points.append((edge + LINE_EDGE[1], levels[n]))
    points.append((SWEEP_TAIL, levels[-1]))
    return ", ".join(f"{position:g},{level}" for position, level in points)


def sample_index(n):
    return round((FIRST_SAMPLE + n) / SWEEP_STEP)


def main():
    codes = schedule()
    per_code = [line_levels(code) for code in codes]
    lines = [f"c{k}" for k in range(1, COARSE_LINES + 1)]
    lines += [f"m{k}" for k in range(1, MEDIUM_LINES + 1)]
    lines += [f"f{bit}" for bit in range(FINE_BITS)]
    sections = [code[0] for code in codes]
    first = {name: sections.index(name) for name in ("top", "low", "medium", "fine")}
    count = len(codes)
    ramp = f"min(max(V(sweep)/{RAMP_END},0),1)"
    pins = " ".join(lines[COARSE_LINES:COARSE_LINES + MEDIUM_LINES])

    out = []
    emit = out.append
    emit("matrix dc transfer, codes stepped in one continuation sweep")
    emit("* Written by benches/matrix_dc.py, which holds the code schedule; edit that and rerun it.")
    emit("")
    emit("* SWEEP")
    emit("* One dc sweep first raises the supply and the bias currents, then steps through the codes, so that every point")
    emit("* starts from the solution of the one before. An operating point from scratch can converge to a false solution here.")
    emit("Vsweep sweep 0 0")
    emit("")
    emit("* SUPPLY AND BIAS STAND-IN")
    emit(f"Bsupply supply 0 V = {{vdd}}*{ramp}")
    emit("Rsupply supply vdd 1")
    emit("Vmeter vdd vdd_matrix 0")
    emit(f"Bbias vbp 0 I = 40n*{ramp}")
    emit("Xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.3 l=5.5 ad=3.567 as=3.567 pd=25.18 ps=25.18")
    emit(f"Bcascode vbc 0 I = 40n*{ramp}")
    emit("Xcascode vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    emit("")
    emit("* BUFFER INPUT STAND-IN")
    emit("Xinput vdd vmat tail 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58")
    emit(f"Btail tail 0 I = 20n*{ramp}")
    emit("")
    emit("* CONTROL LINES")
    emit("* Every code change falls between two sweep points, so that no point sees a control line at mid-supply. Several fine")
    emit("* bits switching at once have led the solver to a false solution (bank near 18 V), hence the Gray order below.")
    for name in lines:
        levels = [code[name] for code in per_code]
        emit(f"B{name} line_{name} 0 V = {{vdd}}*{ramp}*pwl(V(sweep), {pwl(levels)})")
        emit(f"R{name} line_{name} {name} 1k")
    emit("")
    emit("Xdut vdd_matrix 0 vbp vbc vmat " + " ".join(lines[:COARSE_LINES]))
    medium_pins = pins.split()
    for start in range(0, len(medium_pins), 21):
        emit("+ " + " ".join(medium_pins[start:start + 21]))
    emit("+ " + " ".join(lines[COARSE_LINES + MEDIUM_LINES:]) + " nisref_matrix")
    emit("")
    emit("* More Newton iterations per point before gmin stepping, which has landed on a false solution (bank at 18 V) at ss.")
    emit(".option itl1=500 itl2=500")
    emit("")
    emit(".save v(vmat) v(xdut.bank) v(xdut.source) v(vdd_matrix) i(vmeter)")
    emit("")
    emit(".control")
    emit(f"dc vsweep 0 {FIRST_SAMPLE + count - 1} {SWEEP_STEP}")
    emit("")
    emit(f"* SUPPLY CURRENT AT COARSE {COARSE_FOR_STEPS}, MEDIUM 0")
    current_index = sample_index(first["top"] + COARSE_FOR_STEPS)
    emit(f"let idd_na = i(vmeter)[{current_index}]*1e9")
    emit(f"let mirror_vds_v = v(vdd_matrix)[{current_index}] - v(xdut.source)[{current_index}]")
    emit("echo idd_na = $&idd_na")
    emit("echo mirror_vds_v = $&mirror_vds_v")
    emit("")
    emit("* SAMPLES AT EVERY CODE")
    emit("set sweep_plot = $curplot")
    emit(f"let sample = vector({count})")
    emit(f"let bank = vector({count})")
    emit("let n = 0")
    emit(f"while n lt {count}")
    emit(f"  let index = {sample_index(0)} + {round(1 / SWEEP_STEP)}*n")
    emit("  let sample[n] = v(vmat)[index]")
    emit("  let bank[n] = v(xdut.bank)[index]")
    emit("  let n = n + 1")
    emit("end")
    emit("")
    emit("* FALSE POINTS")
    emit("* A point with a node outside the supply is a false solution. It is solved again by a finer sweep from the")
    emit("* code before it at a tighter reltol, which clears it. One that is still false stays in and spoils its figures.")
    emit("let supply = v(vdd_matrix)[length(v(vdd_matrix)) - 1]")
    emit("let n = 1")
    emit(f"while n lt {count}")
    emit("  let value = sample[n]")
    emit("  let inner = bank[n]")
    emit("  if (inner > supply) | (value < 0) | (value > supply)")
    emit("    set redo = $&n")
    emit(f"    let start = {FIRST_SAMPLE} + n - 1")
    emit(f"    let stop = {FIRST_SAMPLE} + n")
    emit("    option reltol=1e-4")
    emit(f"    dc vsweep $&start $&stop {REPAIR_STEP}")
    emit("    option reltol=1e-3")
    emit("    let repaired = v(vmat)[length(v(vmat)) - 1]")
    emit("    let repaired_bank = v(xdut.bank)[length(v(vmat)) - 1]")
    emit("    set repaired = $&repaired")
    emit("    set repaired_bank = $&repaired_bank")
    emit("    setplot $sweep_plot")
    emit("    let sample[$redo] = $repaired")
    emit("    let bank[$redo] = $repaired_bank")
    emit("    echo false point at sample $redo solved again, vmat $repaired V and bank $repaired_bank V")
    emit("  end")
    emit("  let n = n + 1")
    emit("end")
    emit("")
    emit("* COARSE WINDOWS")
    top, low = first["top"], first["low"]
    emit(f"let top = sample[{top},{top + COARSE_LINES}]")
    emit(f"let low = vector({COARSE_LINES + 1})")
    emit("let k = 0")
    emit(f"while k lt {COARSE_LINES + 1}")
    emit(f"  let low[k] = sample[{low + COARSE_LINES}-k]")
    emit("  let value = top[k]")
    emit("  echo v_c{$&k} = $&value")
    emit("  let k = k + 1")
    emit("end")
    for coarse in (1, 3, 5):
        emit(f"let v_c{coarse}_g63 = low[{coarse}]")
        emit(f"echo v_c{coarse}_g63 = $&v_c{coarse}_g63")
    emit(f"let gaps = top[0,{COARSE_LINES - 1}] - low[1,{COARSE_LINES}]")
    emit("let coarse_overlap_min_mv = 1000*vecmin(gaps)")
    emit("echo coarse_overlap_min_mv = $&coarse_overlap_min_mv")
    emit("")
    emit(f"* MEDIUM CODES AT COARSE {COARSE_FOR_STEPS}")
    medium = first["medium"]
    emit(f"let medium = sample[{medium},{medium + MEDIUM_LINES}]")
    emit(f"let steps = medium[0,{MEDIUM_LINES - 1}] - medium[1,{MEDIUM_LINES}]")
    emit("let step_max_mv = 1000*vecmax(steps)")
    emit("let step_min_mv = 1000*vecmin(steps)")
    emit("let v_g0 = medium[0]")
    emit(f"let v_g63 = medium[{MEDIUM_LINES}]")
    for name in ("step_max_mv", "step_min_mv", "v_g0", "v_g63"):
        emit(f"echo {name} = $&{name}")
    emit("")
    emit(f"* FINE CODES AT COARSE {COARSE_FOR_STEPS}, MEDIUM {MEDIUM_FOR_FINE}")
    emit("* The fine codes are visited in Gray order, one line at a time, and sorted back here.")
    fine_count = 2 ** FINE_BITS
    emit(f"let fine = vector({fine_count})")
    visit = {gray(position): position for position in range(fine_count)}
    for value in range(fine_count):
        emit(f"let fine[{value}] = sample[{first['fine'] + visit[value]}]")
    emit(f"let lsb = fine[1,{fine_count - 1}] - fine[0,{fine_count - 2}]")
    emit("let fine_lsb_mv_min = 1000*vecmin(lsb)")
    emit("let fine_lsb_mv_max = 1000*vecmax(lsb)")
    emit("echo fine_lsb_mv_min = $&fine_lsb_mv_min")
    emit("echo fine_lsb_mv_max = $&fine_lsb_mv_max")
    emit("")
    emit("* CODE TABLE")
    emit("let n = 0")
    emit(f"while n lt {count}")
    emit("  let value = sample[n]")
    emit("  let inner = bank[n]")
    emit("  echo sample_row $&n $&value $&inner")
    emit("  let n = n + 1")
    emit("end")
    emit(".endc")
    emit(".end")
    print("\n".join(out))


if __name__ == "__main__":
    main()
