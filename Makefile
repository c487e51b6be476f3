# seisense build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

LEAVES := bitcell column_io addr_buf nand3 nand4 nor2 wl_driver access_control sae_delay sense_amp
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists cosim model array-check test macro-mismatch phase-sweep pattern-straight crossings flow clean

all: netlists cosim model array-check

# Netlist leaf schematics
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

# Check that the committed array and core netlists, the far words' preset and the 64-row decoder are their
# generators' output
GENERATED := bitcell_array.spice seisense_core.spice seisense_core_straight.spice far_words_preset.spice row_decoder64.spice

array-check: $(GENERATED:%=$(BUILD)/gen/%)
	@for file in $(GENERATED); do echo "cmp $(BUILD)/gen/$$file spice/$$file"; cmp $(BUILD)/gen/$$file spice/$$file || exit 1; done

$(BUILD)/gen/bitcell_array.spice: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py --out $(@D)

$(BUILD)/gen/seisense_core.spice $(BUILD)/gen/seisense_core_straight.spice: $(BUILD)/gen/bitcell_array.spice ;

$(BUILD)/gen/row_decoder64.spice: scripts/gen_decoder64.py
	$(PYTHON) scripts/gen_decoder64.py --out $(@D)

# Words 14 and 15 of the calibration pattern in the twisted core of the macro benches
$(BUILD)/gen/far_words_preset.spice: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py preset --core seisense_core --prefix xdut.xcore. --file $@ 14=0xFFFF 15=0x0000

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
# Each ngspice run of the extracted core holds about 2 GB and streams it from memory. signoff runs the benches
# in the order of the rows, so the five macro corners start first. The macro's configuration gets six jobs:
# the five macro corners, and one slot in which the block benches, the model, the logic and the flow run one
# after another beside them. The core's own configuration gets two.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS_seisense ?= 6
JOBS_seisense_core ?= 2

test: all
	$(PYTHON) -m pytest -q tests
	@mkdir -p $(BUILD)/logs
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config (log in $(BUILD)/logs/$$name.log)"; \
	    jobs=$(JOBS_seisense); [ $$name = seisense_core ] && jobs=$(JOBS_seisense_core); \
	    signoff run $$config -j $$jobs > $(BUILD)/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "==== signoff run $$config"; cat $(BUILD)/logs/$$name.log; \
	done; \
	exit $$status

# Run the macro bench with three fixed-seed mismatch samples at ss and at sf, beside the run without mismatch
# at each, all eight at once. With eight at once on this machine two ss runs once passed the bench's
# time-out, then 65 minutes with 6.5 ns host cycles; it is 100 minutes now, with 5 ns cycles.
MISMATCH_JOBS ?= 8

macro-mismatch: all
	signoff sim signoff/seisense.toml macro --corner ss,sf --samples 3 -j $(MISMATCH_JOBS) --out $(BUILD)/macro_mismatch
	$(PYTHON) scripts/sample_table.py $(BUILD)/macro_mismatch macro errors first_pass_code bl_diff_mv

# Read the far words at every aggressor phase, in 0.1 ns steps over one period, at the calibrated code
# The deck's walk gives each word all 205 phases in 205 pairs of reads; eight runs at once read PHASE_PAIRS each.
# PHASE_CODES pairs each corner with the code that calibration settles on in its macro bench run.
PHASE_CODES ?= tt:5 ss:6
PHASE_PAIRS := 26
PHASE_FIRSTS := $(shell seq -s, 0 $(PHASE_PAIRS) 204)
PHASE_JOBS ?= 8
PHASE_FOLDERS := $(foreach pair,$(PHASE_CODES),$(BUILD)/phase_$(firstword $(subst :, ,$(pair))))

phase-sweep: all
	@for pair in $(PHASE_CODES); do \
	    corner=$${pair%%:*}; code=$${pair#*:}; \
	    echo "== phase sweep at $$corner, code $$code"; \
	    signoff sim sweeps/phase.toml phase_sweep --corner $$corner --at first=$(PHASE_FIRSTS) --at pairs=$(PHASE_PAIRS) --at code=$$code \
	        -j $(PHASE_JOBS) --out $(BUILD)/phase_$$corner > $(BUILD)/phase_$$corner.log 2>&1; \
	    tail -3 $(BUILD)/phase_$$corner.log; \
	done
	$(PYTHON) scripts/plot_phase.py $(PHASE_FOLDERS) --png doc/figures/phase_sweep.png

# Run the model bench on the straight core at every corner, for its capacitances and its pattern reads beside
# those of the twisted core in the macro's own model runs; two at once, since each holds a whole macro
PATTERN_JOBS ?= 2

pattern-straight: all
	signoff sim sweeps/pattern.toml model_straight --corner tt,ss,ff,sf,fs -j $(PATTERN_JOBS) --out $(BUILD)/pattern_straight

# Take the controller through the OpenROAD flow and time it at the slow and fast corners
flow:
	flow/run.sh

clean:
	rm -rf $(BUILD)

# Draw the twisted and the straight core (bitcell, column_io and the 16 x 16 array) in Magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORES := seisense_core seisense_core_straight
LAYOUT_CELLS := bitcell column_io $(CORES)

.PHONY: layout
all: layout
layout: $(BUILD)/layout/seisense_core.mag

$(BUILD)/layout/seisense_core.mag: layout/seisense_core.tcl
	rm -f $(LAYOUT_CELLS:%=$(BUILD)/layout/%.mag) $(CORES:%=$(BUILD)/layout/%.gds)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/seisense_core.tcl < /dev/null
	@for cell in $(LAYOUT_CELLS); do test -s $(BUILD)/layout/$$cell.mag || exit 1; done
	@for cell in $(CORES); do test -s $(BUILD)/layout/$$cell.gds || exit 1; done

# Run each block's shortest bench once at the crossings of the ranges: ss 125 C, ff -40 C, ff 1.62 V 125 C
CROSSINGS := ss_hot:--corner=ss:--at=temp=125 ff_cold:--corner=ff:--at=temp=-40 ff_low_hot:--corner=ff:--at=vdd=1.62:--at=temp=125

crossings: all
	@mkdir -p $(BUILD)/crossings
	@for crossing in $(CROSSINGS); do \
	    name=$${crossing%%:*}; flags=$$(echo $${crossing#*:} | tr ':' ' '); \
	    for bench in sense_offset bitcell_snm; do \
	        echo "== $$bench at $$name"; \
	        signoff sim sweeps/crossings.toml $$bench $$flags --samples 30 -j 2 --out $(BUILD)/crossings/$$name-$$bench | tail -4; \
	    done; \
	    for bench in leakage sae_delay write_read; do \
	        echo "== $$bench at $$name"; \
	        signoff sim sweeps/crossings.toml $$bench $$flags --out $(BUILD)/crossings/$$name-$$bench | tail -4; \
	    done; \
	done
