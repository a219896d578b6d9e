# Sumskew build, benches and sign-off

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup logic model benches layout layout-picture test run plots clean

all: logic

# Logic
logic: build/logic/decoder.spice build/logic/decoder_cosim.vvp

# Link the Liberty because Yosys scripts do not expand PDK_ROOT
build/logic/decoder.v: logic/decoder.sv logic/synth.ys
	mkdir -p build/logic
	ln -sf $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/logic/sky130_fd_sc_hd.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s logic/synth.ys

build/logic/decoder.spice: build/logic/decoder.v tools/spice_netlist.py
	$(PYTHON) tools/spice_netlist.py build/logic/decoder.v decoder > $@.tmp
	mv $@.tmp $@

build/logic/decoder_cosim.vvp: logic/decoder.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ logic/decoder.sv

# Timed model
model: build/model/sweep.vvp
all: model

build/model/sweep.vvp: model/sumskew.sv model/sweep_tb.sv logic/decoder.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

# Decoder through the stock flow
.PHONY: flow
flow:
	bash logic/flow.sh

# Run the transistor-level decoder checks
.PHONY: decoder-check
decoder-check: build/logic/decoder.spice build/logic/decoder_cosim.vvp
	tools/simulate benches/decoder.sp ss_cold
	tools/simulate benches/blocks/decoder_cosim.sp tt

# Set-up
setup:
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q pytest

# Whole circuit at the typical corner
run: all
	tools/run_function

# Datasheet curves from the last sign-off run
plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) tools/plots.py build/signoff/sumskew/spec doc/img

# Tests
test: setup all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# Bench inputs
BENCH_INPUTS := $(foreach name,function duty supply_step power interp tap_inl core_path history,build/benches/$(name)_stimulus.spice)
benches: $(BENCH_INPUTS)
all: benches

build/benches/%_stimulus.spice: tools/stimulus.py tools/sequences.py tools/decode.py
	mkdir -p build/benches
	$(PYTHON) tools/stimulus.py $* > $@.tmp
	mv $@.tmp $@

# Drawn core
# klayout.db is in the EDA Python, not in the one that runs the other tools.
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

layout: build/layout/sumskew_core.gds
all: layout

build/layout/sumskew_core.gds: layout/core.py
	@mkdir -p $(dir $@)
	$(KLAYOUT_PYTHON) layout/core.py $@

layout-picture: build/layout/sumskew_core.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/sumskew_core.gds doc/img/core_layout.png
