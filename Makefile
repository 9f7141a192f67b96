IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= python3
PYTHON_EXE ?= python3
SIGNOFF  ?= signoff
BUILD    ?= build
CORNER   ?= tt

IVERILOG_FLAGS := -g2012 -Wall

CONFIG     := signoff/khudel.toml
CTRL_RTL   := rtl/ttd_ctrl.sv
CTRL_TB    := tests/tb_ttd_ctrl.sv
STIMULUS   := benches/function_stimulus.inc
CORE_GDS   := $(BUILD)/layout/ttd_fine_core.gds

.PHONY: all setup test test-measure test-ctrl states bits bits-corners signoff layout-png clean

all: $(BUILD)/ttd_ctrl.vvp $(CORE_GDS)

# PYTHON PACKAGES
setup: $(BUILD)/setup.stamp

$(BUILD)/setup.stamp: requirements.txt | $(BUILD)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# CONTROL REGISTER
# The co-simulation image holds ttd_ctrl alone because the ngspice Icarus shim
# (d_cosim, simulation="ivlng") takes the first top-level module as the device.
$(BUILD)/ttd_ctrl.vvp: $(CTRL_RTL) | $(BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s ttd_ctrl -o $@ $(CTRL_RTL)

$(BUILD)/tb_ttd_ctrl.vvp: $(CTRL_TB) $(CTRL_RTL) | $(BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s tb_ttd_ctrl -o $@ $(CTRL_TB) $(CTRL_RTL)

$(STIMULUS): khudel/stimulus.py
	$(PYTHON) -m khudel.stimulus $@

# DRAWN CORE
# PYTHON_EXE is the interpreter that has the klayout module.
$(CORE_GDS): layout/ttd_fine_core.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/ttd_fine_core.py $@

layout-png: $(CORE_GDS)
	$(PYTHON_EXE) layout/core_png.py $< doc/ttd_fine_core.png

# TESTS
test: test-measure test-ctrl

test-measure: setup
	$(PYTHON) -m unittest discover -s tests -v

test-ctrl: $(BUILD)/tb_ttd_ctrl.vvp
	$(VVP) -n $<

# SIMULATIONS
# states: the 64-code sweep, with the table of its rows
states: setup all
	$(SIGNOFF) sim $(CONFIG) states --corner $(CORNER)
	cat $(BUILD)/signoff/khudel.sim.states/spec/table.md

# bits: each bit as a two-port and the line cascaded from the bit runs, with each
# bit's step against frequency and its Touchstone files in build/bits/CORNER
BITS_RUN = $(BUILD)/signoff/khudel.sim.bits/spec/bits

bits: setup
	$(SIGNOFF) sim $(CONFIG) bits --corner $(CORNER)
	mkdir -p $(BUILD)/bits/$(CORNER)
	cp $(BITS_RUN)/$(CORNER)/steps.csv $(BITS_RUN)/$(CORNER)/touchstone/*.s2p $(BUILD)/bits/$(CORNER)/

bits-corners: setup
	for corner in tt slow_cold fast_hot; do $(MAKE) --no-print-directory bits CORNER=$$corner || exit 1; done

signoff: setup all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)

$(BUILD):
	mkdir -p $@
