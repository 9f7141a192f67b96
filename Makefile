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
CTRL_SPICE := $(BUILD)/synth/ttd_ctrl.spice
STIMULUS   := benches/function_stimulus.inc
CORE_GDS   := $(BUILD)/layout/ttd_fine_core.gds
CORE_PEX   := $(BUILD)/layout/ttd_fine_core.pex.spice
CORE_RC    := $(BUILD)/layout/ttd_fine_core.rc.spice
CORE_PINS  := $(BUILD)/layout/ttd_fine_core.pins

.PHONY: all setup test test-measure test-ctrl states bits bits-corners crossings signoff layout-png clean

all: $(BUILD)/ttd_ctrl.vvp $(CTRL_SPICE) $(CORE_GDS) $(CORE_PEX) $(CORE_RC)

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

$(STIMULUS): khudel/stimulus.py
	$(PYTHON) -m khudel.stimulus $@

# CONTROL REGISTER AT TRANSISTOR LEVEL
# The idd bench holds ttd_ctrl as yosys maps it on sky130_fd_sc_hd (tt Liberty), written as
# SPICE on the kit's cell subcircuits. The kit's .subckt pin order differs from the Liberty
# order, so cells_spice writes each instance in its .subckt order.
HD_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL_LIB   := $(HD_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_JSON  := $(BUILD)/synth/ttd_ctrl.json
CTRL_PINS  := SCLK SDI LE RST_N SDO D0 D1 D2 D3 D4 D5
IDD_STIMULUS := benches/idd_stimulus.inc

$(CTRL_JSON): $(CTRL_RTL)
	mkdir -p $(dir $@)
	yosys -q -l $(BUILD)/synth/yosys.log -p "read_slang $(CTRL_RTL) --top ttd_ctrl; \
	  synth -top ttd_ctrl -flatten; \
	  dfflibmap -liberty $(CTRL_LIB); \
	  abc -liberty $(CTRL_LIB) -dont_use *lpflow* -dont_use *probe*; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean -purge; \
	  tee -o $(BUILD)/synth/stat.txt stat -liberty $(CTRL_LIB); \
	  write_json $@"

$(CTRL_SPICE): $(CTRL_JSON) khudel/cells_spice.py
	$(PYTHON) -m khudel.cells_spice $< $(HD_CELLS)/spice/sky130_fd_sc_hd.spice $@ --pins "$(CTRL_PINS)"

$(IDD_STIMULUS): khudel/stimulus.py
	$(PYTHON) -m khudel.stimulus $@ --codes 0,63,21,42 --idle 10 --source-ohms 1000

# DRAWN CORE
# PYTHON_EXE is the interpreter that has the klayout module.
# The script writes each pin's place beside the GDS.
$(CORE_GDS): layout/ttd_fine_core.py layout/merge_fingers.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/ttd_fine_core.py $@

$(CORE_PINS): $(CORE_GDS) ;

# Magic's C-only extraction with the fingers joined into the schematic's instances, so that the
# whole-line transients stay within their time limit, and Magic's met4 over met3 count under the MIMs
# taken off
$(CORE_PEX): $(CORE_GDS) layout/merge_fingers.py layout/extract.toml circuits/ttd_fine_core.spice circuits/ttd_spdt.spice
	$(SIGNOFF) extract layout/extract.toml ttd_fine_core
	$(PYTHON) layout/merge_fingers.py build/extracted/ttd_fine_core.spice $@

# Magic's rc extraction with the fingers' contacts counted once and as drawn and the ground joined at
# every VSS pin, for the core's rc row. The join reads Magic's own network and node places, which
# signoff extract leaves in its run folder.
CORE_RC_RUN := $(BUILD)/extracted_rc/run
$(CORE_RC): $(CORE_GDS) $(CORE_PINS) layout/rc_contacts.py layout/merge_fingers.py layout/extract_rc.toml circuits/ttd_fine_core.spice circuits/ttd_spdt.spice
	$(SIGNOFF) extract layout/extract_rc.toml ttd_fine_core --to $(BUILD)/extracted_rc --out $(CORE_RC_RUN)
	$(PYTHON) layout/rc_contacts.py $(BUILD)/extracted_rc/ttd_fine_core.spice \
	  $(CORE_RC_RUN)/cells/ttd_fine_core/rc $(CORE_PINS) $@

layout-png: $(CORE_GDS)
	$(PYTHON_EXE) layout/core_png.py $< doc/ttd_fine_core.png

# TESTS
test: test-measure test-ctrl

test-measure: setup
	$(PYTHON) -m unittest discover -s tests -v

# The same bench as ctrl_bench, failing here on any failed check
test-ctrl:
	$(PYTHON) -m khudel.ctrl_bench --out $(BUILD)/ctrl_bench --strict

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

# SOURCE REVISION
# The commit that a run was made from, marked -dirty when the tree held changes or files
# that are not committed. It is taken when make starts, before any run.
REVISION := $(shell git rev-parse --short=12 HEAD 2>/dev/null)$(shell test -n "$$(git status --porcelain 2>/dev/null)" && echo -dirty)

.PHONY: revision
revision:
	@test -n "$(REVISION)" || { echo "error: no git revision (not a checkout?)" >&2; exit 1; }
	@echo $(REVISION)

# MODEL
# model: the real-number model against the whole line at one corner, its figures, and the
# parameter file delivered to build/model/ttd_model_CORNER.par with the run named in its
# first lines. The sign-off run folder is emptied by the next run, so the file is copied out.
.PHONY: model model-corners

MODEL_RUN = $(BUILD)/signoff/khudel.sim.model/spec/model/$(CORNER)
MODEL_FILE = $(BUILD)/model/ttd_model_$(CORNER).par

model: setup all revision
	rm -f $(MODEL_FILE)
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)
	cat $(MODEL_RUN)/command.log
	grep -q "^# corner $(CORNER)\b" $(MODEL_RUN)/ttd_model.par
	mkdir -p $(dir $(MODEL_FILE))
	{ echo "# KHUDEL real-number model parameters, corner $(CORNER)"; \
	  echo "# source revision $(REVISION)"; \
	  echo "# run: $(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) (make model CORNER=$(CORNER))"; \
	  cat $(MODEL_RUN)/ttd_model.par; } > $(MODEL_FILE).tmp
	mv $(MODEL_FILE).tmp $(MODEL_FILE)
	@echo "wrote $(MODEL_FILE)"

model-corners: setup all
	for corner in tt slow_cold fast_hot; do $(MAKE) --no-print-directory model CORNER=$$corner || exit 1; done

# CROSSINGS
# The shortest bench of each block once at each crossing, outside CI. Every run's
# table and figures go to build/crossings/summary.md, and a missed row or a failed
# run makes the target fail after all runs are done.
CROSSINGS_CONFIG  := signoff/crossings/khudel_crossings.toml
CROSSINGS         := ss_cold_cap_low ff_hot_cap_high ff_hot_low_vdd ss_hot_low_vdd
CROSSING_BENCHES  ?= states bits idd driver p1db
CROSSINGS_SUMMARY := $(BUILD)/crossings/summary.md

crossings: setup all
	rm -rf $(BUILD)/crossings
	mkdir -p $(BUILD)/crossings
	status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    run=$(BUILD)/crossings/$$bench.$$corner; \
	    echo "$$bench at $$corner"; \
	    $(SIGNOFF) sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --out $$run -j 2 \
	      > $$run.log 2>&1 || { status=1; echo "  failed, see $$run.log"; }; \
	    { echo "## $$bench at $$corner"; echo; \
	      cat $$run/spec/table.md 2>/dev/null || echo "no table"; echo; echo '```'; \
	      cat $$run/spec/$$bench/$$corner/post.log 2>/dev/null \
	        || grep -E '^[a-z0-9_]+ += ' $$run/spec/$$bench/$$corner/run.log \
	        || echo "no figures"; \
	      echo '```'; echo; } >> $(CROSSINGS_SUMMARY); \
	  done; \
	done; \
	cat $(CROSSINGS_SUMMARY); \
	exit $$status

# signoff: the whole run, with its source revision kept beside its values even when it fails
SIGNOFF_VALUES = $(BUILD)/signoff/$(notdir $(CONFIG:.toml=))/spec

# STUDIES
# The benches behind the figures of the MIM corner analysis, zero-bias, switch body, supply and core
# extraction notes, outside CI. Every run keeps its own folder under build/studies, and its figures go
# to build/studies/summary.md.
STUDIES_CONFIG  := signoff/studies/khudel_studies.toml
STUDIES_RUNS    := ladders:tt ladders:slow_cold ladders:fast_hot ladders_split:tt \
                   spdt_cap:tt spdt_cap:slow_cold spdt_cap:fast_hot \
                   zero_bias:tt zero_bias:slow_cold zero_bias:fast_hot zero_bias:tt:schematic \
                   body:tt \
                   supply_sweep:tt supply_sweep:slow_cold supply_sweep:fast_hot \
                   junction:tt junction:slow_cold junction:fast_hot
STUDIES_SUMMARY := $(BUILD)/studies/summary.md

.PHONY: studies
studies: setup all revision
	rm -rf $(BUILD)/studies
	mkdir -p $(BUILD)/studies
	echo "# Studies at revision $(REVISION)" > $(STUDIES_SUMMARY)
	status=0; \
	for entry in $(STUDIES_RUNS); do \
	  bench=$${entry%%:*}; rest=$${entry#*:}; corner=$${rest%%:*}; \
	  case $$entry in *:schematic) flag=--schematic; name=$$bench.$$corner.schematic ;; \
	                  *) flag=; name=$$bench.$$corner ;; esac; \
	  run=$(BUILD)/studies/$$name; \
	  echo "$$bench at $$corner $$flag"; \
	  $(SIGNOFF) sim $(STUDIES_CONFIG) $$bench --corner $$corner $$flag --out $$run \
	    > $$run.log 2>&1 || { status=1; echo "  failed, see $$run.log"; }; \
	  { echo; echo "## $$bench at $$corner $$flag"; echo; echo '```'; \
	    grep -hE '^[a-z0-9_]+ += ' $$run/spec/$$bench/$$corner/run.log $$run/spec/$$bench/$$corner/post.log \
	      2>/dev/null || echo "no figures"; \
	    echo '```'; } >> $(STUDIES_SUMMARY); \
	done; \
	cat $(STUDIES_SUMMARY); \
	exit $$status

signoff: setup all revision
	status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	mkdir -p $(SIGNOFF_VALUES); \
	printf 'revision %s\ncommand %s\n' "$(REVISION)" "$(SIGNOFF) run $(CONFIG)" > $(SIGNOFF_VALUES)/revision.txt; \
	exit $$status

# PLOTS, TOUCHSTONE AND DATASHEET TABLE
# plots: the datasheet's PNGs in doc/ from fresh states runs at the three corners and a
# p1db run at tt. touchstone: khudel_code_NN.s2p of every code from a states run at CORNER.
# datasheet-table: the table of locked rows in doc/datasheet.md from the last signoff run,
# at the revision kept beside its values.
# signoff sim also exits non-zero for a missed row (rms_delay_error at slow_cold and
# fast_hot), so a run counts once its values.csv holds figures at its corner.
.PHONY: plots touchstone datasheet-table

PLOTS_RUNS := $(BUILD)/plots
PLOT_BENCHES := states_tt states_slow_cold states_fast_hot p1db_tt
TOUCHSTONE_RUN = $(BUILD)/touchstone/states_$(CORNER)

plots: setup all
	for run in $(PLOT_BENCHES); do \
	  corner=$${run#*_}; \
	  $(SIGNOFF) sim $(CONFIG) $${run%%_*} --corner $$corner --out $(PLOTS_RUNS)/$$run -j 2; \
	  grep -q "^[a-z0-9_]*,$$corner,[^,]*,[^,]*,configured" $(PLOTS_RUNS)/$$run/spec/values.csv \
	    || { echo "$$run gave no figures"; exit 1; }; \
	done
	$(PYTHON) -m khudel.plots $(PLOTS_RUNS) doc

touchstone: setup all revision
	-$(SIGNOFF) sim $(CONFIG) states --corner $(CORNER) --out $(TOUCHSTONE_RUN) -j 2
	grep -q "^[a-z0-9_]*,$(CORNER),[^,]*,[^,]*,configured" $(TOUCHSTONE_RUN)/spec/values.csv
	$(PYTHON) -m khudel.touchstone $(TOUCHSTONE_RUN)/spec/states/$(CORNER) $(BUILD)/touchstone/$(CORNER) \
	  --corner $(CORNER) --revision $(REVISION)

# The table names the revision that make signoff or CI kept beside the values, and fails without it.
datasheet-table:
	$(PYTHON) -m khudel.datasheet $(BUILD)/signoff/khudel/spec/values.csv

clean:
	rm -rf $(BUILD)

$(BUILD):
	mkdir -p $@
