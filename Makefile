export PYTHONPATH := $(CURDIR)/python
export TMPDIR ?= /tmp

LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONTROLLER := build/rtl/controller.spice

.PHONY: all deps gmid controller test check convert signoff clean layout

all: deps gmid controller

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

test: deps
	python3 -m pytest -q tests

convert: all
	signoff sim signoff/weir.toml levels --corner tt

signoff: all
	signoff run signoff/weir.toml

check: all test
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/weir.toml

clean:
	rm -rf build

layout: build/gds/comparator_core.gds

build/gds/comparator_core.gds: layout/comparator_core.py layout/picture.py
	mkdir -p build/gds
	python3 layout/comparator_core.py $@
	$(PYTHON_EXE) layout/picture.py $@ doc/comparator_core.png
