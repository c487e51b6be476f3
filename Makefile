# seisense build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

LEAVES := bitcell column_io addr_buf nand3 nor2 wl_driver access_control sae_delay sense_amp
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists cosim model array-check test macro-mismatch phase-sweep clean

all: netlists cosim model array-check

# Netlist leaf schematics
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

# Check that the committed array and core netlists are their generator's output
array-check: $(BUILD)/gen/bitcell_array.spice
	cmp $(BUILD)/gen/bitcell_array.spice spice/bitcell_array.spice
	cmp $(BUILD)/gen/seisense_core.spice spice/seisense_core.spice

$(BUILD)/gen/bitcell_array.spice: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py --out $(@D)

# Compile the macro bench's controller and host for d_cosim
cosim: $(BUILD)/cosim/macro_cosim.vvp

$(BUILD)/cosim/macro_cosim.vvp: rtl/sense_cal.sv rtl/seisense_ctrl.sv benches/cosim/macro_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Compile the read-path model with the model bench's top
model: $(BUILD)/model/read_path.vvp

$(BUILD)/model/read_path.vvp: model/read_path.sv benches/model_read_path.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Unit tests, then every signoff configuration at once
# Each run writes its own log, printed whole when both have ended, so that the two outputs do not interleave.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -q tests
	@mkdir -p $(BUILD)/logs
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config (log in $(BUILD)/logs/$$name.log)"; \
	    signoff run $$config > $(BUILD)/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "==== signoff run $$config"; cat $(BUILD)/logs/$$name.log; \
	done; \
	exit $$status

# Run the macro bench with three fixed-seed mismatch samples at ss and at sf
macro-mismatch: all
	signoff sim signoff/seisense.toml macro --corner ss,sf --samples 3 -j 6 --out $(BUILD)/macro_mismatch
	$(PYTHON) scripts/sample_table.py $(BUILD)/macro_mismatch macro errors first_pass_code bl_diff_mv

# Read the far words at every aggressor phase, in 0.1 ns steps, at tt and at ss
# CODE_TT and CODE_SS are the codes that calibration settles on in the macro bench at those corners.
CODE_TT ?= 4
CODE_SS ?= 4
PHASES := $(shell seq -s, 0 0.1 19.9)

phase-sweep: all
	signoff sim sweeps/phase.toml phase_sweep --corner tt --at phase=$(PHASES) --at code=$(CODE_TT) -j 8 --out $(BUILD)/phase_tt
	signoff sim sweeps/phase.toml phase_sweep --corner ss --at phase=$(PHASES) --at code=$(CODE_SS) -j 8 --out $(BUILD)/phase_ss
	$(PYTHON) scripts/plot_phase.py $(BUILD)/phase_tt $(BUILD)/phase_ss --png doc/figures/phase_sweep.png

clean:
	rm -rf $(BUILD)

# Draw the core (bitcell, column_io and the 16 x 16 array) in Magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := bitcell column_io seisense_core

.PHONY: layout
all: layout
layout: $(BUILD)/layout/seisense_core.mag

$(BUILD)/layout/seisense_core.mag: layout/seisense_core.tcl
	rm -f $(LAYOUT_CELLS:%=$(BUILD)/layout/%.mag) $(BUILD)/layout/seisense_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/seisense_core.tcl < /dev/null
	@for cell in $(LAYOUT_CELLS); do test -s $(BUILD)/layout/$$cell.mag || exit 1; done
