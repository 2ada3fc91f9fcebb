SHELL := /bin/bash

RTL := rtl/nisref_search_cosim.sv rtl/nisref_search.sv rtl/nisref_clock_gate.sv rtl/nisref_ripple_divider.sv
COSIM_DIR := build/cosim
PDK_ROOT ?= /opt/pdk

.PHONY: all lint cosim calibration calibration-ramp decks crossings pytest test signoff layout layout-png extract plots logic-reset logic-flow

all: calibration

lint:
	verilator --lint-only -Wall --top-module nisref_search_cosim $(RTL)

# vlnggen names the library ".so" when no source ends in .v, so it is renamed here.
# The shim reads ports in header order, which the d_cosim node lists rely on. Verilator writes the ports grouped
# by their C type, so the 15-bit code word comes ahead of the 31-bit words that are declared before it.
cosim: $(COSIM_DIR)/nisref_search_cosim.so

$(COSIM_DIR)/nisref_search_cosim.so: $(RTL)
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module nisref_search_cosim $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1
	printf 'VL_DATA(16,outputs_code,14,0)\nVL_DATA(,outputs_low,30,0)\nVL_DATA(,outputs_mid,30,0)\nVL_DATA(,outputs_high,16,0)\n' | diff - <(grep VL_DATA $(COSIM_DIR)/_obj_dir/outputs.h)
	printf 'VL_DATA(,inputs,22,0)\n' | diff - <(grep VL_DATA $(COSIM_DIR)/_obj_dir/inputs.h)
	mv $(COSIM_DIR)/.so $@

# One calibration at the typical corner for each target, no mismatch
calibration: cosim
	signoff sim signoff/nisref.toml calibration --corner tt --samples 0

# Calibration to 0.80 V after a 100 ms supply ramp at tt, slow and fast, outside CI
RAMP_CORNERS := tt slow fast

calibration-ramp: cosim
	mkdir -p build/ramp
	for corner in $(RAMP_CORNERS); do echo $$corner; done | xargs -P 3 -I{} sh -c 'signoff sim signoff/nisref.toml calibration --corner {} --samples 0 --at target=0.8 --at ramp=100m --out build/ramp/{} > build/ramp/{}.txt 2>&1; echo "{} exit $$?"'
	grep -h "^calibration " build/ramp/*.txt

# The search logic's reset test in Icarus, and its OpenROAD flow (about 3 minutes on two threads)
logic-reset:
	signoff sim signoff/nisref.toml logic_reset

logic-flow:
	signoff sim signoff/nisref.toml logic_flow

# benches/matrix_dc.sp and the model's Verilog-A are written by their generators
decks:
	python3 benches/matrix_dc.py > benches/matrix_dc.sp
	python3 model/nisref_matrix_buffer_va.py

# Every block with a script in layout/ is drawn, extracted and merged. A script error leaves Magic without a
# GDS to write, so the file's presence is the check.
BLOCKS := $(patsubst layout/%.tcl,%,$(wildcard layout/nisref_*.tcl))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build/layout
	printf '%s\n' $(BLOCKS) | xargs -P 4 -I{} sh -c 'rm -f build/layout/{}.gds; $(MAGIC) layout/{}.tcl < /dev/null > build/layout/{}.log 2>&1; test -s build/layout/{}.gds || { echo "{}: no GDS, see build/layout/{}.log"; exit 1; }'

layout-png: layout
	for block in $(BLOCKS); do $(PYTHON_EXE) layout/layout_png.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; done

# Magic's extraction, with its parallel unit fingers merged, is the netlist that every configuration simulates.
# Each block is extracted through its own configuration, with its extracted key cleared to take Magic's netlist.
extract: layout
	mkdir -p build/extracted
	for block in $(BLOCKS); do \
	  rm -f build/extracted/$$block.spice build/extracted/$${block}_merged.spice; \
	  signoff extract signoff/$$block.toml -D extracted= $$block || exit 1; \
	  python3 layout/merge_parallel.py build/extracted/$$block.spice build/extracted/$${block}_merged.spice || exit 1; \
	done

# Every configuration in signoff/. The blocks' own configurations run beside the whole-IP one, which keeps the
# cores busy while its last long runs finish, and their reports follow its own.
BLOCK_CONFIGS := $(filter-out signoff/nisref.toml,$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

signoff:
	mkdir -p build/signoff_logs
	status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	  signoff run $$config > build/signoff_logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/nisref.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do cat build/signoff_logs/$$(basename $$config .toml).log; done; \
	exit $$status

pytest:
	python3 -m pytest -q tests

test: lint cosim pytest extract signoff

# Each block's bench once at the crossings that the supply, temperature and passive ranges allow, outside CI
CROSSING_CORNERS := slow_cold fast_hot_low_supply slow_low_passives fast_high_passives
CROSSING_BENCHES := bias_startup buffer_loop comparator matrix_dc matrix_step calibration

crossings: cosim
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo "$$corner $$bench"; done; done \
	  | xargs -P 4 -n 2 sh -c 'signoff sim crossings/nisref_crossings.toml $$1 --corner $$0 --samples 0 --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.txt 2>&1; echo "$$0 $$1 exit $$?"'
	cat build/crossings/*.txt | grep -E "^[a-z_]+ [a-z_]+: " > build/crossings/summary.txt
	cat build/crossings/summary.txt

# The datasheet's plots, from the run folders of the last `signoff run signoff/nisref.toml` (outside CI).
# The calibration plot reruns the three 0.80 V runs with their waveforms written out.
RUN_NAME ?= signoff run signoff/nisref.toml, commit $(shell git rev-parse --short HEAD)

plots:
	python3 doc/plots.py calibration --run "$(RUN_NAME)" --output doc/nisref_calibration.png
	python3 doc/plots.py temperature --run "$(RUN_NAME)" --output doc/nisref_drift.png
	python3 doc/plots.py codes --run "$(RUN_NAME)" --output doc/nisref_codes.png
	python3 doc/plots.py drift --run "$(RUN_NAME)" --output doc/nisref_drift_codes.png
