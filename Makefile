# seisense build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

LEAVES := bitcell column_io addr_buf nand3 nor2 wl_driver access_control sae_delay sense_amp
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists cosim array-check test clean

all: netlists cosim array-check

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

# Unit tests, then every signoff configuration
test: all
	$(PYTHON) -m pytest -q tests
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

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
