export PYTHONPATH := $(CURDIR)/python
export TMPDIR ?= /tmp

LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONTROLLER := build/rtl/controller.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MODEL := build/model/model_tb/Vmodel_tb
LOGIC := build/model/logic_tb/Vlogic_tb
VERILATOR := verilator --binary --timing --no-sched-zero-delay --timescale 1ns/1ps -j 1 -Wno-fatal

.PHONY: all deps gmid controller model layout picture test check convert signoff crossings density plots clean

all: deps gmid controller model layout

deps:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

gmid:
	python3 -m weir.gmid build

controller: $(CONTROLLER)

build/rtl/cells.lib: $(LIBERTY)
	mkdir -p build/rtl
	cp $< $@

build/rtl/controller.json: rtl/controller.sv rtl/synth.ys build/rtl/cells.lib
	yosys -q -l build/rtl/synth.log rtl/synth.ys

$(CONTROLLER): build/rtl/controller.json python/weir/netlist.py
	python3 -m weir.netlist $< controller $@

model: $(MODEL) $(LOGIC)

$(MODEL): rtl/controller.sv rtl/weir_model.sv rtl/model_tb.sv
	mkdir -p build/model
	$(VERILATOR) --top-module model_tb -Mdir $(dir $@) $^ > build/model/model_tb.log

$(LOGIC): rtl/controller.sv rtl/weir_model.sv rtl/logic_tb.sv
	mkdir -p build/model
	$(VERILATOR) --top-module logic_tb -Mdir $(dir $@) $^ > build/model/logic_tb.log

layout: build/gds/comparator_core.gds

build/gds/comparator_core.gds: layout/comparator_core.py
	mkdir -p build/gds
	python3 layout/comparator_core.py $@

picture: layout
	$(PYTHON_EXE) layout/picture.py build/gds/comparator_core.gds doc/comparator_core.png

test: deps
	python3 -m pytest -q tests

convert: all
	signoff sim signoff/weir.toml levels --corner tt

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: all test
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

CROSSING_BENCHES := cdac c2 az_loop offset noise pd_current vx_swing levels

# the crossings take the benches of the column without its locked limits, corners and faults
crossings: all
	mkdir -p build/crossings
	{ cat bench/crossings.toml; echo; awk '/^include/ {next} /^\[\[fault\]\]/ {skip = 1; next} /^\[/ {skip = 0} !skip' signoff/weir.toml; } > build/crossings.toml
	for bench in $(CROSSING_BENCHES); do \
		signoff sim build/crossings.toml $$bench --samples 0 > build/crossings/$$bench.log 2>&1; \
		tail -n 3 build/crossings/$$bench.log; \
	done

# code-density records of the model at each corner, from the model parameters of the last full run
density: model
	python3 -m weir.density

# datasheet plots from the last full run and the density records
plots:
	python3 -m weir.plots

clean:
	rm -rf build
